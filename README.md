# abmis

abmis measures how far random mismatch in sky130_fd_pr transistors spreads the delay of sky130_fd_sc_hd cells run near and below threshold. It characterises the cells with ngspice 45 from the kit's own netlist and writes a low-voltage Liberty corner. It measures device mismatch two ways, with the matched pairs of "Measurement of MOS Current Mismatch in the Weak Inversion Region" (method A) and with the structure of "A Self-Amplifying Four-Transistor MOSFET Mismatch Test Structure" (method B), and holds method A to a truth bench that reads back the kit's own draws. Later parts add the ocv_sigma tables that the methods feed.

The design is kept in doc/. doc/design_review.rst tracks the review findings, doc/kit_mismatch.md records how the kit switches on mismatch, and doc/three_state.md states the three-state convention.

## Commands

Both work from a fresh clone with no step before them.

| command | does |
|---|---|
| `make` | measures the thresholds and the device mismatch by both methods, characterises every built cell at every built corner under build/, then refreshes the committed liberty/CORNER/ from build/ |
| `make test` | runs every unit test (tcltest, then the scipy comparisons under pytest) and prints their counts |

Other targets are `make ci` (the CI sample: truth bench, method A, method B, einvp_1 at every built corner, the disable hand check and the core-minutes), `make reports`, `make signoff` and `make clean`.

make runs as many jobs as the smaller of the cores and the free memory in GB. A stage runs its ngspice sessions side by side, one thread each. Under make, every session past a job's first takes a token from make's job server and returns it when it ends, so the sessions of all jobs together never outnumber make's jobs. ABMIS_SESSIONS caps the sessions of one stage, and a stage run by hand takes one a core.

## Runs

- A stage claims its run folder under build/run/ with a lock file that names the holder. A second run of the same stage stops at once with that name. A lock left by a process that has ended is taken over, and that is printed.
- An interrupt, a termination or a hangup ends the stage's ngspice sessions, frees its folder and exits non-zero.
- A stage writes its result under a temporary name and renames it only after all its checks pass, and removes its old result before it starts. The Makefile declares .DELETE_ON_ERROR, so make never takes a failed stage's output as built.
- A measurement is run again with a longer window only when an output has not crossed its threshold inside the window, and each retry is printed with its reason. Any other read error fails the job with its file and line.
- `abmis budget` counts only runs that completed, names any run folder that did not, and gives the most sessions that ran at once.

## Tools

abmis needs Tcl 8.6 with tcllib and Tclx (for interrupts), GNU make, ngspice 45, the sky130A kit at $PDK_ROOT, and `signoff`. The tests need Python 3 with scipy and pytest. signoff is the project's sign-off: it reads every Liberty file, checks logic, re-simulates delays and slews on and between grid points, and holds the 1.80 V corner to the kit's own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every unmet figure and every part of the design not built yet.

## Stages

Every stage is a command of bin/abmis, writes under build/, and prints its core-minutes.

| command | writes | what it does |
|---|---|---|
| `abmis kit` | nothing | finds the kit and its files, or stops with the path it looked for |
| `abmis threshold` | build/threshold/supplies.tcl | constant-current thresholds of the cell devices at VDS = 50 mV, the low-voltage supplies, and the check of every configured supply against them |
| `abmis truth` | build/truth/sigmas.tcl | 400 single devices a size with mismatch on, and the sigma of the delvto each drew |
| `abmis pairs [JOB ...]` | build/run/methoda/ | method A's sessions: matched pairs at every size and four bias sets, and a nominal kappa bench a device; all, or the named jobs |
| `abmis methoda` | build/methoda/result.tcl | sigma VT, kappa, I0, area slope and bias ratios, held to the truth bench and to ngspice's gm/id |
| `abmis structures [JOB ...]` | build/run/methodb/ | method B's sessions: thresholds of its devices, nominal and transfer benches a structure, and 200 samples a sizing; all, or the named jobs |
| `abmis methodb` | build/methodb/result.tcl, findings.md | gain, weights and every estimator per sizing and supply, the inversion into device sigmas, and the comparison with method A |
| `abmis report NAME` | nothing | prints reports/method_a.md, method_b.md or findings.md from a stage's result |
| `abmis nldm CELL CORNER` | build/nldm/CORNER/CELL.tcl | arcs from the cell's function, fanout-of-four axes, pin capacitance, 7 by 7 tables refined by our between-point check, and the step check |
| `abmis liberty CELL CORNER` | build/liberty/CORNER/CELL.lib | one cell's Liberty file |
| `abmis merge CORNER CELL ...` | build/liberty/CORNER/abmis_CORNER.lib, then liberty/CORNER/ | the corner's merged library, then the committed copies of it and of each cell's file |
| `abmis disable CORNER` | nothing | one three-state disable entry against a hand calculation |
| `abmis jobs` | nothing | make's job count, the smaller of cores and free memory in GB |
| `abmis budget STAGE ...` | nothing | core-minutes of the complete runs of the stages, and the most sessions at once |

## Device mismatch

The device set is in config/devices.tcl, five devices and 17 sizes, each inside a model bin of the kit. The truth bench reads back the delvto that each of 400 instances a size drew in the kit's tt_mm section, which gives the kit's own sigma VT. Method A runs 200 matched pairs at every size and 1000 pairs at the four cell sizes, which the cell prediction reads, with the gate ramped from 0 V to the rated supply in 5 mV steps at four bias sets. reports/method_a.md holds its tables and names its run.

Method B builds four structures (nfet_01v8 with pfet_01v8_hvt, nfet_01v8 with pfet_01v8, nfet_01v8_lvt with pfet_01v8, and the 5 V pair) in four sizings each, small and large nMOS by small and large pMOS, with 200 samples a sizing swept over the supply from the threshold sum to the rated supply. Most 1.8 V samples clip at a rail, so the input-referred offset comes from a censored-normal fit, with the paper's central fraction beside it. The paper's equation (9), generalised to unequal sizes, is inverted by non-negative least squares into a VT sigma per device size and a combined current-factor sigma per sizing. reports/method_b.md holds its tables and reports/findings.md its disagreements with method A, which do not gate CI.

| check | passes when |
|---|---|
| truth | method A's kit-referred sigma over the truth bench's lies inside the 99.9% interval of the F distribution for the two sample counts, at every size |
| gm/ID | our gm/ID of each device's smallest size lies within 2% of ngspice's gm/id at 1 nA per square |
| gain | the slope of method B's nominal transfer curve at its fixed point lies within 5% of -(gm_n + gm_p)/(gds_n + gds_p), at every supply |
| half-normal | on the 5 V structure's unclipped supplies, the half-normal sigma of dV lies within 10% of its sample sigma |
| mean | on the same supplies, mean dV lies inside its 99.9% interval about zero |

Four planted faults in signoff/abmis.toml prove that the checks bite: gm/ID taken with log10, mismatch on one transistor of each pair, the half-normal estimate without sqrt(pi/2), and unequal method B stages.

## Cells

The cells are simulated from the kit's own netlist. Arcs come from each output's function, one timing group for every output and related pin, and every table entry keeps the slowest side-input state.

| cell | function | arcs |
|---|---|---|
| sky130_fd_sc_hd__einvp_1 | Z = !A, three-state while TE is low | A combinational, TE three_state_enable and three_state_disable |
| sky130_fd_sc_hd__nand3_1 | Y = !(A & B & C) | A, B, C negative_unate |
| sky130_fd_sc_hd__a21oi_2 | Y = !((A1 & A2) \| B1) | A1, A2, B1 negative_unate |
| sky130_fd_sc_hd__mux2i_1 | Y = !((A0 & !S) \| (A1 & S)) | A0, A1 negative_unate, S non_unate |
| sky130_fd_sc_hd__fa_1 | COUT majority, SUM = A ^ B ^ CIN | COUT positive_unate, SUM non_unate, from A, B and CIN |
| sky130_fd_sc_hd__buf_8 | X = A | A positive_unate |

mux2i_1 is left out of tt_025C_1v80, and signoff/pending gives the reason and its measured error. reports/full_build.md records the build that wrote liberty/.

## Corners

| corner | supply | purpose |
|---|---|---|
| tt_025C_1v80 | 1.80 V | proves the characteriser against the kit's shipped tables |
| tt_025C_0v90 | 0.90 V, near threshold | the sensor programme's corner |
| tt_025C_0v60 | 0.60 V, sub threshold | not built yet |

The corner names and their supplies are fixed in config/corners.tcl and signoff/abmis.toml. The threshold stage measures the thresholds of the cell devices and applies the supply rule: the largest threshold rounded up to 50 mV near threshold, and 0.7 of that rounded down to 50 mV sub threshold. It checks every configured supply against the rule. When the kit's thresholds call for another supply, the stage stops the build and names the corner, its configured supply and the supply the rule gives, and it writes no supplies file. Every later stage, `abmis disable` included, reads the measured supplies and stops when a corner's configured supply differs from them.

The kit ships no Liberty below 1.28 V, so the low-voltage corners are marked unlike_kit in signoff/abmis.toml.

## Layout

| folder | holds |
|---|---|
| bin/ | the command |
| lib/ | Tcl package abmis |
| decks/ | SPICE deck templates |
| config/ | kit, cells, corners, seeds and table settings, as Tcl |
| liberty/ | committed Liberty, generated by `make`, one folder per corner |
| signoff/ | signoff configuration, the locked limits, the pending list |
| reports/ | short reports, each naming its run |
| doc/ | design notes |
| tests/ | unit tests, cases/ (decks of our own) and faults/ (planted test bugs) |
