# abmis

abmis measures how far random mismatch in sky130_fd_pr transistors spreads the delay of sky130_fd_sc_hd cells run near and below threshold. It characterises the cells with ngspice 45 from the kit's own netlist and writes a low-voltage Liberty corner. It measures device mismatch two ways, with the matched pairs of "Measurement of MOS Current Mismatch in the Weak Inversion Region" (method A) and with the structure of "A Self-Amplifying Four-Transistor MOSFET Mismatch Test Structure" (method B), and holds method A to a truth bench that reads back the kit's own draws. From method A's device sigmas it predicts the delay sigma of each timing group, holds the prediction to a direct Monte Carlo of the cell, and writes ocv_sigma tables into the low-voltage Liberty.

The design is kept in doc/. doc/design_review.rst tracks the review findings, doc/kit_mismatch.md records how the kit switches on mismatch, doc/three_state.md states the three-state convention, and doc/opensta_states.md records what OpenSTA does with our per-state timing groups.

## Commands

Both work from a fresh clone with no step before them. Each first runs bin/setup, which brings in what the command needs and prints nothing when all of it is there.

| command | does |
|---|---|
| `make` | measures the thresholds and the device mismatch by both methods, characterises every built cell at every built corner under build/, refreshes the committed liberty/CORNER/ from build/, then maps synth/adder.v and times the path chains on it |
| `make test` | runs every unit test (tcltest, then the scipy comparisons under pytest) and prints their counts |

| set-up | `make` | `make test` |
|---|---|---|
| Debian packages, installed with apt-get when run as root | tcl, tcllib, tclx8.4, util-linux | the same, and python3 and python3-pip |
| Python packages, installed with pip for `python3` | none | scipy 1.17.1, numpy 2.4.6 and pytest 9.2.0 |
| tools that stop the command when missing | ngspice, yosys, sta and the sky130A kit at $PDK_ROOT | the same |

A user who is not root gets the one apt-get line to run instead, and the command stops. `make signoff` installs patch and rsync for signoff's planted faults and lock and stops when signoff itself is missing. .ci/run calls these same targets, so every CI run proves the set-up on a clean clone.

Other targets are `make ci` (the CI sample: truth bench, method A, method B, einvp_1 at every built corner with its response curves, direct Monte Carlo and sigma gates at tt_025C_0v90, the disable hand check, the mapping, the path gate and the point check on the committed libraries, and the core-minutes), `make reports`, `make signoff` and `make clean`.

make runs as many jobs as the smaller of the cores and the free memory in GB. A stage runs its ngspice sessions side by side, one thread each. Under make, every session past a job's first takes a token from make's job server and returns it when it ends, so the sessions of all jobs together never outnumber make's jobs. Where make passes no job server that a stage can read, as under make -j1, each stage runs one session at a time. ABMIS_SESSIONS caps the sessions of one stage, and a stage run by hand takes one a core.

## Runs

- Before it deletes or simulates anything, a stage checks every setting of config/ and ABMIS_SESSIONS and finds its tools on PATH. A bad setting is named with its file and the range it must lie in.
- A stage then claims its run folder under build/run/ with a lock file that names the holder by pid and start time, and only then deletes its old result. A stage of many jobs takes every lock before it clears any folder. The analyses of methods A and B claim build/run/analysis/, and the Liberty stages build/run/liberty/ and build/run/merge/. A second run of the same stage stops at once with the holder's name. A lock left by a process that has ended, or whose pid a later process now holds, is taken over, and that is printed.
- An interrupt, a termination or a hangup ends the stage's ngspice sessions and its Yosys and OpenSTA runs, frees its folder and exits non-zero. Every session and tool runs under setpriv with a parent-death signal, so a stage killed outright takes them with it.
- A stage writes its result under a temporary name and renames it only after all its checks pass, and removes its old result once it holds its folder. The Makefile declares .DELETE_ON_ERROR, so make never takes a failed stage's output as built.
- A measurement is run again with a longer window only when an output has not crossed its threshold inside the window, and each retry is printed with its reason. Any other read error fails the job with its file and line.
- A table run whose output edge spans fewer than edge_steps time steps of config/nldm.tcl runs those copies again in the same window, with edge_steps points added on every input ramp over each such edge's transition, from two transitions before its crossing to two after. ngspice takes a time point at each and shortens its step after it, so a slow ramp's edge is resolved without a finer step over the whole window. Each such run is printed.
- Every field of a data file must be a decimal number that stays finite once read, so inf, NaN, hex and 1e309 fail the job with the file and line. A transition or a path delay of zero or less is a failed measurement and names its file. A selection that finds nothing, such as a gm/ID curve that never reaches the leakage share, fails and names its setting.
- `abmis budget` counts only runs that completed, names any run folder that did not, and gives the most sessions that ran at once.

## Tools

abmis needs Tcl 8.6 with tcllib and Tclx (for interrupts), setpriv from util-linux, GNU make, ngspice 45, Yosys, OpenSTA (`sta`), the sky130A kit at $PDK_ROOT, and `signoff`. The tests need Python 3 with scipy and pytest. bin/setup installs the packages among these, as the table under Commands gives. signoff is the project's sign-off: it reads every Liberty file, checks logic, re-simulates delays and slews on and between grid points, and holds the 1.80 V corner to the kit's own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every unmet figure and every part of the design not built yet.

## Stages

Every stage is a command of bin/abmis, writes under build/, and prints its core-minutes. A stage writes its result and prints no report of its own. bin/abmis prints the report from the result the stage returns, also when one of the stage's checks fails, and the procedures under lib/library/ only read results.

| command | writes | what it does |
|---|---|---|
| `abmis kit` | nothing | finds the kit and its files, or stops with the path it looked for |
| `abmis threshold` | build/threshold/supplies.tcl | constant-current thresholds of the cell devices at VDS = 50 mV, their n U_T a decade below the criterion current, the low-voltage supplies, and the check of every configured supply against them |
| `abmis truth` | build/truth/sigmas.tcl | single devices with mismatch on, 4000 at each cell size and 400 at each other size and at method B's partner size, and the pooled sigma of the delvto each drew |
| `abmis pairs [JOB ...]` | build/run/methoda/ | method A's sessions: matched pairs at every size and four bias sets, and a nominal kappa bench a device; all, or the named jobs |
| `abmis methoda` | build/methoda/result.tcl | sigma VT, kappa, I0, area slope and bias ratios, held to the truth bench and to ngspice's gm/id |
| `abmis structures [JOB ...]` | build/run/methodb/ | method B's sessions: thresholds of its devices, nominal and transfer benches a structure, and 200 samples a sizing with the delvto each transistor drew; all, or the named jobs |
| `abmis methodb` | build/methodb/result.tcl, findings.md | gain, weights and every estimator per sizing and supply, the inversion into device sigmas, and the comparison with method A and the truth bench |
| `abmis report NAME` | nothing | prints reports/method_a.md, method_b.md, findings.md, paths.md or full_build.md from the stages' results, or the kit-table medians by cell from signoff's reference entries |
| `abmis axes CELL CORNER` | build/axes/CORNER/CELL.tcl | fanout-of-four chains, pin capacitance and the 7 by 7 axes of one cell |
| `abmis closing CORNER CELL ...` | build/closing/CORNER.tcl | the corner's opening and closing slews, from every cell at its lightest and its largest load, and the corner's max_transition |
| `abmis nldm CELL CORNER` | build/nldm/CORNER/CELL.tcl | a group for every arc and side-input state on slew axes from the opening to the closing slew, refined by our between-point check, and the step check of every group |
| `abmis response CELL CORNER` | build/response/CORNER/CELL.tcl | the delay and transition of every device group stepped to the sigma nodes, at each point of the sigma template and at one validation point an arc |
| `abmis response CELL CORNER [-pair PAIR -point K]` | build/response/CORNER/CELL.tcl | the delay and transition of every timing group with each device group's delvto stepped to the sigma nodes, at the 4 by 4 sigma template and the validation points, and the step check; with -pair and -point one pin pair at one template point, for a cost measurement |
| `abmis direct CELL CORNER` | build/direct/CORNER/CELL.tcl | 200 copies of the cell with the kit's mismatch on at each arc's validation point, every transistor's delvto read back |
| `abmis sigma CELL CORNER` | build/sigma/CORNER/CELL.tcl | the sigma tables sampled from the response curves with method A's sigmas, and the arc and class gates against the direct Monte Carlo |
| `abmis liberty CELL CORNER` | build/liberty/CORNER/CELL.lib | one cell's Liberty file, with ocv_sigma tables where build/sigma has them |
| `abmis merge CORNER CELL ...` | build/liberty/CORNER/abmis_CORNER.lib, then liberty/CORNER/ | the corner's merged library, then the committed copies of it and of each cell's file |
| `abmis disable CORNER` | nothing | the three-state disable run at the largest load against a hand calculation, and the table's entry at the smallest load below it |
| `abmis points FILE` | build/points/result.tcl | the points of FILE read from the committed libraries by bilinear interpolation against transistor runs at the step check's finer count, held to the between-point bound |
| `abmis mapping CORNER` | build/mapping/CORNER.tcl | synth/adder.v mapped by Yosys onto the corner's committed library, its cell counts and area, and the proof against the RTL |
| `abmis paths CORNER` | build/paths/CORNER.tcl | the chains of config/paths.tcl timed by OpenSTA on the committed library and by ngspice on the kit's netlists, against the path gate |
| `abmis jobs` | nothing | make's job count, the smaller of cores and free memory in GB |
| `abmis budget STAGE ...` | nothing | core-minutes of the complete runs of the stages, and the most sessions at once |

## Device mismatch

The device set is in config/devices.tcl, five devices and 17 sizes, each inside a model bin of the kit. The truth bench reads back the delvto that each instance drew in the kit's tt_mm section, which gives the kit's own sigma VT. It runs 4000 instances at each of the four cell sizes, whose sigma every predicted delay sigma inherits, 400 at the other sizes and 400 at the small size of method B's partner pfet_g5v0d10v5, in sessions of 400 with a seed each. Method A runs 200 matched pairs at every size and 1000 pairs at the four cell sizes, which the cell prediction reads, with the gate ramped from 0 V to the rated supply in 5 mV steps at four bias sets. reports/method_a.md holds its tables and names its run.

Method B builds four structures (nfet_01v8 with pfet_01v8_hvt, nfet_01v8 with pfet_01v8, nfet_01v8_lvt with pfet_01v8, and the 5 V pair) in six sizings each, with 200 samples a sizing swept over the supply from the threshold sum to the rated supply. Four sizings pair the small and large nMOS with the small and large pMOS. Two isolating sizings, ns_pxl and nxl_ps, pair the small device of one type with a partner of the other type so large that it carries below 5% of the offset variance. Each sample's offset is referred to stage two's input through the inverse of the nominal stage-two curve g, as g^-1(V2) - g^-1(V1). Most 1.8 V samples clip at a rail, so the offset sigma comes from a censored-normal fit, with the paper's central fraction beside it. The paper's equation (9), generalised to unequal sizes, is inverted by non-negative least squares into a VT sigma per device size. The beta term enters only at supplies above VT0n + VT0p + 1 V, where section IV of the paper holds it, which the 5 V structure alone reaches. Method B is compared with method A once a sizing and once a size, and each isolating sizing with the truth bench. reports/method_b.md holds its tables, and reports/findings.md the comparisons beyond two standard errors with their causes, which do not gate CI.

| check | passes when |
|---|---|
| truth | method A's kit-referred sigma over the truth bench's lies inside the 99.9% interval of the F distribution for the two sample counts, at every size |
| gm/ID | our gm/ID of each device's smallest size lies within 2% of ngspice's gm/id at 1 nA per square |
| gain | the slope of method B's nominal transfer curve at its fixed point lies within 5% of -(gm_n + gm_p)/(gds_n + gds_p), at every supply |
| half-normal | on the 5 V structure's unclipped supplies, the half-normal sigma of the referred offsets u lies within 10% of their sample sigma |
| mean | on the same supplies, mean u lies inside its 99.9% interval about zero |
| partner | an isolating sizing's partner carries below 5% of the offset variance at every usable supply, from the nominal weights and the read-back delvto |

Four planted faults in signoff/abmis.toml prove that the checks bite: gm/ID taken with log10, mismatch on one transistor of each pair, the half-normal estimate without sqrt(pi/2), and unequal method B stages.

## Cells

The cells are simulated from the kit's own netlist. That netlist holds no layout parasitics, so the tables leave out the wiring inside each cell, and a laid-out cell is slower than they give. Arcs come from each output's function: one timing group for every output, related pin and sensitizing side-input state, with `when` and `sdf_cond` naming the state and the timing_sense of that state. OpenSTA picks the group from constants on the side inputs and otherwise takes the worst or best group.

| cell | function | groups |
|---|---|---|
| sky130_fd_sc_hd__einvp_1 | Z = !A, three-state while TE is low | 5: A combinational, TE three_state_enable and three_state_disable in each state of A, the two disable states written as one group |
| sky130_fd_sc_hd__nand3_1 | Y = !(A & B & C) | 3, all negative_unate |
| sky130_fd_sc_hd__a21oi_2 | Y = !((A1 & A2) \| B1) | 5, all negative_unate, B1 in three states of A1 and A2 |
| sky130_fd_sc_hd__mux2i_1 | Y = !((A0 & !S) \| (A1 & S)) | 6: A0 and A1 negative_unate in two states each, S negative_unate with A0 low and positive_unate with A0 high |
| sky130_fd_sc_hd__fa_1 | COUT majority, SUM = A ^ B ^ CIN | 18: COUT positive_unate in two states of each input, SUM in four states of each input, of alternating sense |
| sky130_fd_sc_hd__buf_8 | X = A | 1, positive_unate |

Pin capacitance is charge over swing on a ramped input held for twenty slews at each rail, less the plateau's leakage. The leakage is the mean current over the second half of each plateau, since ngspice's trapezoidal steps leave a settled pin current that alternates from one step to the next. A single sample of it put nand3_1's B rise capacitance at 0.60 V 26% high in run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b', past signoff's factor of 1.35, and moved others by up to 17% at 0.90 V.

A disable group is measured at the smallest load and repeats that delay along the load axis, as the kit's tables do, since a larger load adds only the pull resistor's RC. Its tables take a slew axis of their own, refined where the delay bends through zero and where TE's ramp ends as Z crosses (doc/three_state.md). Every group keeps its own between-point check, at 5% or 2 ps, whichever is larger, and its step check. The step check runs every group at the smallest and the largest slew of the first load band again with five times the steps of config/nldm.tcl. A difference within 0.2 ps counts as none, since some delays at the largest slew lie within a picosecond of zero. A cell that misses the step check at its corner's count takes a count of its own there in its table runs, while its axes and closing runs, which the other cells read, keep the corner's. When any state of a pin pair still misses the between-point check, every group of that pair stays out of the library and signoff/pending names it with its measured error, because a library that kept only the passing states would time the pair optimistically.

`abmis points tests/cases/points.tcl`, which CI runs, reads named points of the committed libraries, off the grid, at a slew axis end, at the middle of a disable slew interval or where a disable delay bends, and holds them to transistor runs at five times the steps. Each point that misses must stand on signoff/pending as `points:NAME` with its error, and a listed point that passes fails the stage.

The limits are design rules, as in the kit's libraries, and not the ends of the axes. The kit sets max_transition to 1.5 ns at tt_025C_1v80. Each corner takes the same multiple of the fanout-of-four transition of a reference cell, nand3_1, as config/nldm.tcl names it, so the limit follows the corner's speed. Every input and output carries that max_transition, and the header carries it as default_max_transition. Each output's max_capacitance is the load at which its transition, in its slowest state and edge, reaches max_transition at an input slew of the reference cell's fanout-of-four transition, and at most the end of its load axis. The axes reach past the limits, so that OpenSTA times a net that breaks a limit from the tables and flags it.

Each corner has an opening and a closing slew. The opening slew is the fastest output transition that any cell gives at its lightest load, and the closing slew the largest that any cell gives at its own largest load, each driven by that same slew. `abmis closing` finds both by rounds of runs of every cell at those loads, and every slew axis of the corner runs from the opening to the closing slew. `abmis merge` fails a library whose first slew index lies above the opening slew or whose tables reach past the shortest slew axis. A path of library cells therefore never leaves a table at either end. reports/full_build.md records the build that wrote liberty/, with each corner's opening and closing slews and its max_transition, and each cell's core-minutes and table wall time.

`abmis merge` publishes nothing until all its checks pass, so a refused merge leaves liberty/ as it was. It writes each cell's text again from build/nldm/ with the writer of `abmis liberty` and refuses a built cell file that differs from it anywhere but in the run named on its first line. It only checks these files and never writes them, because they are the targets of the Makefile's `abmis liberty` rule and the prerequisites of its merge rule. It also refuses a library that lacks a cell of config/cells.tcl, unless signoff/pending lists that cell as left out in a row keyed `abmis:liberty:CELL/CORNER/present`, or `abmis:liberty:CELL/*/present` for every corner. It refuses a library in which an arc edge lost its ocv tables to the arc gate, unless signoff/pending lists it in a row keyed `sigma:CELL/CORNER/ARC/EDGE`, the arc written with underscores for spaces.

## Response curves

`abmis response CELL CORNER` measures how each device group of a cell moves its delays and transitions, at the corners whose entry in config/corners.tcl has sigma 1. A device group is one transistor of the kit's netlist, or several in parallel with the same device, size, gate, body and pair of drain and source nets, as buf_8's eight output pull-downs. For every timing group and output edge we run an unshifted copy of the cell beside four copies a device group, whose members' delvto is moved together by z times the group's sigma at the nodes z of config/sigma.tcl. The sigma is method A's kit-referred sigma of the members' size from its 1000-pair cell run. Each step is set by `alter` after the netlist is read, and every stepped delvto is read back and must lie at its step from the kit's nominal value, which the result keeps for each member.

The copies run on the NLDM bench, with its ramps, three-state history, pull resistors, load bands and window retries, at the steps of config/sigma.tcl, and their delays and transitions come from the NLDM measurement. A session holds at most 600 transistors. When the copies of one timing group do not fit, they are split by device group and every part keeps an unshifted copy of its own, so that each step is read against a copy that shared its time steps. The points are the sigma template, four slews and four loads taken from the final NLDM axes with both ends kept, and one validation point an arc. Within each class of arcs the validation points alternate between template points and middles of template intervals in both axes, and the first middle lies in the last interval.

| result | holds |
|---|---|
| template | the slews and loads of the sigma template |
| groups | each device group with its members, sigma, sign, n U_T and the nominal delvto of each member |
| points | each timing group, edge and point with the unshifted delay and transition, and every group's delay and transition at each node |
| signs | the threshold shift that a delvto step gives at each device size |
| steps_check | the largest difference of a copy's delay or transition from the finer run of the step check |

The sign of a group is +1 when a positive delvto step raises the magnitude of its threshold. A session of the threshold bench measures every size before and after a step, and the stage fails when the step moves a threshold by less than half or more than twice itself. n U_T comes from the threshold stage, which reads the inverse slope of ln I against VGS one decade below its criterion current.

The step check runs the first template point of the driven timing groups and that of the disable groups again with five times the steps, alone in the window of its load band, and the stage fails when any copy's delay or transition lies further from that run than the limit of config/sigma.tcl. `abmis response CELL CORNER -pair A->COUT -point K` runs the timing groups of one pin pair at template point K alone, counted slew by slew from 0, with its own step check, and writes build/response/CORNER/CELL.A_COUT.pointK.tcl. The stage prints the core-minutes of its sign session, its step check and its curves.

## Delay sigma

Near threshold ln(delay) is not linear in a device's threshold, so the prediction is an additive model of one nonlinear curve a device group. A group is a set of parallel transistors with the same nets and size. For every timing group at every point of a 4 by 4 sigma template, taken from the NLDM axes with both ends kept, and at each arc's validation point, `abmis response` steps one group's delvto to z sigma at z = -2.8570, -1.3556, 1.3556 and 2.8570, sigma being method A's kit-referred sigma of the group's size from its 1000-pair cell run. Each curve runs through these nodes and the unshifted copy as a quartic and beyond the outer nodes as a quadratic, in ln(delay), or in the delay itself for disable arcs, whose delay can be negative. A disable group runs at the smallest load alone, in the response and in the direct Monte Carlo, and its ocv_sigma tables repeat that load's sigma along the load axis like its cell_rise and cell_fall. A parallel group is read at the equivalent shift of its members, with n U_T from the threshold stage.

`abmis sigma` pushes a million draws a group through the curves and writes the standard deviation of the delay and of the transition as the ocv_sigma tables, sigma_type early_and_late. sigma of ln(delay), the mean shift, the skewness where every group's curvature lies below 1/12, and the first-order sigma stay in build/sigma. `abmis direct` runs 200 copies of the cell with the kit's mismatch on at one validation point an arc, alternately on and between the template points, and reads back every transistor's delvto. The model, evaluated on each copy's read-back shifts, serves as a control variate, so that sigma_MC = s_MC x sigma_truth/s_draws, with sigma_truth the model's sigma at the truth bench's device sigmas.

| gate | passes when |
|---|---|
| arc | the written sigma, read from the Liberty table by bilinear interpolation, over sigma_MC lies within 1 plus or minus 9.82%, for the delay and for ln(delay), disable arcs for the delay only |
| class | the mean of ln(written/sigma_MC) over the arcs of a class and corner lies within plus or minus ln(1.0982) |

An arc that misses keeps its NLDM tables, loses the ocv tables of its edge and stands on signoff/pending with its ratios. A class that misses fails the stage. CI builds einvp_1 at tt_025C_0v90, whose arcs cover all four classes. The full build adds nand3_1, and reports/sigma.md holds both cells' gates, names its run and fails CI when it shows a class miss. A planted fault in signoff/abmis.toml feeds method A's pair sigma to the curves, a factor of 1.41. Every arc then misses the arc gate and every class the class gate, and the fault is judged on the class gate's failure, since a clean run can leave single arcs on signoff/pending.

## Mapping and timed paths

synth/adder.v is a small design of our own: a 4-bit ripple-carry adder, a 2:1 multiplexer on each sum bit and a three-state output stage. abc cannot map onto the six cells, since it finds no inverter or two-input gate among them, so `abmis mapping CORNER` takes the design to Yosys's generic gates and maps those with techmap files of our own: inverters and NAND2 from nand3_1 with tied inputs, NOR2 and AND-OR-invert from a21oi_2, the inverting multiplexer from mux2i_1, the full adder from fa_1, three-state buffers from einvp_1 and buffers from buf_8. It then runs `stat -liberty` on the corner's committed library and proves the mapped netlist equal to the RTL with a miter, once with floating outputs read as 0 and once as 1. A warning, an unmapped cell or a failed proof fails the stage.

`abmis paths CORNER` times the chains of config/paths.tcl, five a corner of five stages each, through every cell, both timing senses and the three-state enable arc, with side inputs tied in several states, light and heavy loads and wire capacitance on some nets. OpenSTA times each chain on the committed library with the tied pins as constants, so that `when` selects the group, and ngspice runs the same chain from the kit's cell netlist with the same input ramp. Every path must lie within 10% of ngspice, for both input edges at every corner. A corner whose library leaves out a cell that signoff/pending lists as left out times only the chains without it, and the mapping of that corner waits for the whole library; the result and reports/paths.md name what was left out. With a group for each side-input state, every arc in the libraries is positive or negative unate. A chain through TE is timed on the edge that enables Z only, since on the other edge Z floats and the next stage never switches.

OpenSTA adds einvp_1's Z pin capacitance to the load of the net that Z drives, although the delay tables, indexed by external load, already hold the cell's own output capacitance. The capacitance stays in the library for other drivers of the net. The stage therefore times each chain through einvp_1 a second time on a scratch copy of the library without it and prints both errors. Chains through a three-state output are held to one measured bound of config/paths.tcl, which gives its reason and may not pass twice the 10%. reports/paths.md holds every path's error and the mapped cell counts, and names its run.

## Corners

| corner | supply | purpose |
|---|---|---|
| tt_025C_1v80 | 1.80 V | proves the characteriser against the kit's shipped tables |
| tt_025C_0v90 | 0.90 V, near threshold | the sensor programme's corner |
| tt_025C_0v60 | 0.60 V, sub threshold | the sensor programme's sub-threshold corner, without fa_1 so far (signoff/pending) |

The corner names and their supplies are fixed in config/corners.tcl and signoff/abmis.toml. The threshold stage measures the thresholds of the cell devices and applies the supply rule: the largest threshold rounded up to 50 mV near threshold, and 0.7 of that rounded down to 50 mV sub threshold. It checks every configured supply against the rule. When the kit's thresholds call for another supply, the stage stops the build and names the corner, its configured supply and the supply the rule gives, and it writes no supplies file. Every later stage, `abmis disable` included, reads the measured supplies and stops when a corner's configured supply differs from them.

The kit ships no Liberty below 1.28 V, so the low-voltage corners are marked unlike_kit in signoff/abmis.toml.

## Layout

| folder | holds |
|---|---|
| bin/ | the command |
| lib/ | Tcl package abmis, one folder a part of the flow: services/ (configuration, kit, decks, sessions, waveforms, statistics and estimators), methods/ (thresholds, truth bench, methods A and B), tables/ (arcs, axes, NLDM tables and their checks, the disable hand check), sigma/ (response curves, the model, direct Monte Carlo and the sigma gates), library/ (Liberty writer and reports) and paths/ (mapping and timed paths) |
| decks/ | SPICE deck templates |
| config/ | kit, cells, corners, seeds, table and sigma settings, as Tcl |
| liberty/ | committed Liberty, generated by `make`, one folder per corner |
| signoff/ | signoff configuration, the locked limits, the pending list |
| reports/ | short reports, each naming its run |
| doc/ | design notes |
| tests/ | unit tests, cases/ (decks of our own) and faults/ (planted test bugs) |
