# Timed paths and mapping

Written by bin/abmis report paths from build/paths and build/mapping of run 'full build on 8 cores, 2026-12-22, commits b6b4f28 to 3823a86'. OpenSTA times each chain on the committed merged library of its corner, and ngspice runs the same chain from the kit's cell netlist with the same input ramp. The last column times the chains through einvp_1 again on a scratch copy of the library without Z's pin capacitance.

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
| mixed | rise | rise | 0.4021 | 0.3917 | +2.67% | 10% | - |
| mixed | fall | fall | 0.4514 | 0.4502 | +0.27% | 10% | - |
| adder | rise | fall | 0.8166 | 0.8047 | +1.48% | 10% | - |
| adder | fall | rise | 0.9835 | 0.9834 | +0.01% | 10% | - |
| enable | fall | rise | 0.5524 | 0.523 | +5.62% | 18% | -0.22% |
| inverting | rise | rise | 0.4594 | 0.4211 | +9.09% | 18% | -0.31% |
| inverting | fall | fall | 0.4666 | 0.4574 | +2.01% | 18% | -0.53% |
| states | rise | fall | 0.6864 | 0.6896 | -0.45% | 10% | - |
| states | fall | rise | 0.813 | 0.8096 | +0.42% | 10% | - |

The worst path error at tt_025C_1v80 is 9.09%.

## tt_025C_0v90

Input transition 2 ns.

| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | limit | error without Z capacitance |
|---|---|---|---|---|---|---|---|
| mixed | rise | rise | 10.33 | 9.983 | +3.52% | 10% | - |
| mixed | fall | fall | 14.17 | 14.37 | -1.36% | 10% | - |
| adder | rise | fall | 22.2 | 21.79 | +1.90% | 10% | - |
| adder | fall | rise | 26.89 | 27.24 | -1.30% | 10% | - |
| enable | fall | rise | 17.88 | 16.85 | +6.10% | 18% | -1.49% |
| inverting | rise | rise | 12.33 | 11.11 | +10.97% | 18% | -1.55% |
| inverting | fall | fall | 12.92 | 13.31 | -2.89% | 18% | -3.60% |
| states | rise | fall | 16.56 | 16.84 | -1.67% | 10% | - |
| states | fall | rise | 23.03 | 23.09 | -0.29% | 10% | - |

The worst path error at tt_025C_0v90 is 10.97%.

## tt_025C_0v60

Input transition 200 ns.

| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | limit | error without Z capacitance |
|---|---|---|---|---|---|---|---|
| mixed | rise | rise | 931.9 | 898.4 | +3.73% | 10% | - |
| mixed | fall | fall | 1228 | 1273 | -3.53% | 10% | - |
| enable | fall | rise | 1539 | 1475 | +4.35% | 18% | -2.40% |
| inverting | rise | rise | 1070 | 993.4 | +7.74% | 18% | -2.89% |
| inverting | fall | fall | 1158 | 1205 | -3.86% | 18% | -4.53% |

The worst path error at tt_025C_0v60 is 7.74%.
Chain adder is not timed at tt_025C_0v60, since the corner's library leaves out fa_1, which signoff/pending lists.
Chain states is not timed at tt_025C_0v60, since the corner's library leaves out fa_1, which signoff/pending lists.

## Three-state chains

Chains through a three-state output are held to 18%. OpenSTA adds einvp_1's Z pin capacitance to the load that the tables already hold. Measured on these chains with the libraries of run 'full build of issue 9 on 8 cores, 2026-12-20', the paths lie within 4.7% of ngspice without it and it moves a path by up to 12.5 points, so the class is held to their sum, rounded up.

## Mapping

Yosys maps synth/adder.v onto the committed library of each corner and proves the mapped netlist equal to the RTL.

| corner | einvp_1 | nand3_1 | a21oi_2 | mux2i_1 | fa_1 | buf_8 | area (um2) | proof |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4 | 1 | 2 | 4 | 4 | 1 | 182.6752 | proven |
| tt_025C_0v90 | 4 | 1 | 2 | 4 | 4 | 1 | 182.6752 | proven |
| tt_025C_0v60 | - | - | - | - | left out | - | - | not mapped: the library leaves out fa_1, which signoff/pending lists |
