# Timed paths and mapping

Written by bin/abmis report paths from build/paths and build/mapping of run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b'. OpenSTA times each chain on the committed merged library of its corner, and ngspice runs the same chain from the kit's cell netlist with the same input ramp. The last column times the chains through einvp_1 again on a scratch copy of the library without Z's pin capacitance.

## Chains

Each stage names its cell, the pin the chain enters and the side inputs tied, with any extra load or wire capacitance on its output net.

| chain | input edges | stages |
|---|---|---|
| mixed | rise and fall | nand3_1 A (B=1 C=1), a21oi_2 B1 (A1=0 A2=0) 2 fF wire, mux2i_1 S (A0=0 A1=1), buf_8 A 20 fF load, nand3_1 B (A=1 C=1) 2 fF load |
| adder | rise and fall | fa_1 A (B=0 CIN=0), fa_1 CIN (A=1 B=0) 3 fF wire, fa_1 B (A=1 CIN=0), mux2i_1 A0 (A1=0 S=0), a21oi_2 A1 (A2=1 B1=0) 5 fF load |
| enable | fall | nand3_1 A (B=1 C=1), einvp_1 TE (A=0) 1 fF wire, buf_8 A, nand3_1 C (A=1 B=1), a21oi_2 B1 (A1=1 A2=0) 10 fF load |
| inverting | rise and fall | nand3_1 A (B=1 C=1), einvp_1 A (TE=1), mux2i_1 A1 (A0=0 S=1) 2 fF wire, nand3_1 C (A=1 B=1), buf_8 A 60 fF load |
| states | rise and fall | a21oi_2 B1 (A1=1 A2=0), a21oi_2 A2 (A1=1 B1=0), fa_1 A (B=0 CIN=1) 2 fF wire, mux2i_1 S (A0=1 A1=0), nand3_1 C (A=1 B=1) 30 fF load |

## tt_025C_1v80

Input transition 0.1 ns.

| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | limit | error without Z capacitance |
|---|---|---|---|---|---|---|---|
| mixed | rise | rise | 0.4011 | 0.3917 | +2.40% | 10% | - |
| mixed | fall | fall | 0.4511 | 0.4502 | +0.21% | 10% | - |
| adder | rise | fall | 0.8138 | 0.8047 | +1.14% | 10% | - |
| adder | fall | rise | 0.9813 | 0.9834 | -0.21% | 10% | - |
| enable | fall | rise | 0.5518 | 0.523 | +5.51% | 18% | -0.33% |
| inverting | rise | rise | 0.4588 | 0.4211 | +8.93% | 18% | -0.47% |
| inverting | fall | fall | 0.4657 | 0.4574 | +1.81% | 18% | -0.75% |
| states | rise | fall | 0.6848 | 0.6896 | -0.69% | 10% | - |
| states | fall | rise | 0.8121 | 0.8096 | +0.32% | 10% | - |

The worst path error at tt_025C_1v80 is 8.93%.

## tt_025C_0v90

Input transition 2 ns.

| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | limit | error without Z capacitance |
|---|---|---|---|---|---|---|---|
| mixed | rise | rise | 10.15 | 9.983 | +1.66% | 10% | - |
| mixed | fall | fall | 13.92 | 14.37 | -3.08% | 10% | - |
| adder | rise | fall | 22.19 | 21.79 | +1.85% | 10% | - |
| adder | fall | rise | 27.12 | 27.24 | -0.44% | 10% | - |
| enable | fall | rise | 17.47 | 16.85 | +3.62% | 18% | -4.01% |
| inverting | rise | rise | 12.19 | 11.11 | +9.76% | 18% | -2.69% |
| inverting | fall | fall | 12.82 | 13.31 | -3.69% | 18% | -4.40% |
| states | rise | fall | 16.53 | 16.84 | -1.83% | 10% | - |
| states | fall | rise | 22.99 | 23.09 | -0.46% | 10% | - |

The worst path error at tt_025C_0v90 is 9.76%.

## Three-state chains

Chains through a three-state output are held to 18%. OpenSTA adds einvp_1's Z pin capacitance to the load that the tables already hold. Measured on these chains with the libraries of run 'full build of issue 9 on 8 cores, 2026-12-20', the paths lie within 4.7% of ngspice without it and it moves a path by up to 12.5 points, so the class is held to their sum, rounded up.

## Mapping

Yosys maps synth/adder.v onto the committed library of each corner and proves the mapped netlist equal to the RTL.

| corner | einvp_1 | nand3_1 | a21oi_2 | mux2i_1 | fa_1 | buf_8 | area (um2) | proof |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4 | 1 | 2 | 4 | 4 | 1 | 182.6752 | proven |
| tt_025C_0v90 | 4 | 1 | 2 | 4 | 4 | 1 | 182.6752 | proven |
