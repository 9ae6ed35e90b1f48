Design review findings
======================

The design review of the first plan raised twelve findings, R1 to R12. This
table keeps each one in our own words, with its severity, the fix, the test or
run that covers it and whether that test exists today. A finding whose test
comes with a later part has a row in ``signoff/pending``, which CI prints.

Method A is the matched-pair method of "Measurement of MOS Current Mismatch in
the Weak Inversion Region". Method B is the structure of "A Self-Amplifying
Four-Transistor MOSFET Mismatch Test Structure".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - At the nfet_01v8 cell sizes the spread of x = ln(I1/I2) is above one
       (about 1.2 at 0.65/0.15 and 2.1 at 0.42/0.15), where the relative
       difference delta = 2 tanh(x/2) saturates. A sigma VT read from delta
       came out at 0.80 of the read-back value at 0.65/0.15 and 0.61 to 0.66
       at 0.42/0.15, so a clean build would fail the truth check.
     - critical
     - Sigma VT comes from the standard deviation of x divided by gm/ID, as
       in section 3 of method A's paper. delta is printed beside it for
       comparison with the paper only.
     - A unit case with synthetic pairs at sigma(x) of 1.2 and 2.1. Method A
       against the truth bench at both nMOS cell sizes in CI.
     - exists now: tests/unit/methoda.test cases pair-curves-weak-1.2 and
       pair-curves-weak-2.1, and the truth check of ``bin/abmis methoda`` at
       every size in CI. reports/method_a.md prints sigma(delta) beside
       sigma(x).
   * - R2
     - For pfet_01v8_hvt at both cell sizes the log current ratio moves by
       only 0.95 of gm/ID per volt of delvto. A sigma referred through gm/ID
       is then 5% away from the kit's delvto sigma and would bias every
       pull-up arc by as much when fed back as delvto steps.
     - medium
     - A nominal session steps delvto on one device of a pair and measures
       kappa = (dx/d delvto)/(gm/ID) per size. The kit-referred sigma feeds
       the prediction and the truth comparison. The gm/ID-referred sigma is
       kept as the paper's figure.
     - kappa printed per size. The pfet_01v8_hvt sizes against the truth
       bench in CI.
     - exists now: kappa per size in reports/method_a.md, and the truth
       check of every pfet_01v8_hvt size in CI.
   * - R3
     - With an exact model and three points a class, the RMS of the point
       errors broke the 9.8% bound in 88% of simulated CI runs. Monte Carlo
       noise of a log-normal delay at 200 copies, method A's sampling error
       shared by every point and one-sided steps add up past the bound and
       do not shrink with more points.
     - critical
     - The gate takes the class mean of ln(sigma_ln predicted/sigma_ln
       Monte Carlo). The Monte Carlo uses 400 copies a point, method A runs
       1000 pairs at the four cell sizes to feed the prediction, and delvto
       steps are central. Linear sigma is compared and misses go on the
       findings list.
     - The gate itself in CI with its noise budget printed. A unit case of
       the pooled statistic with unequal point errors in both orders.
     - pending: later part, rows plan:delay_sigma and
       plan:direct_monte_carlo in signoff/pending
   * - R4
     - The gate bound came from the same code as the confidence interval of
       a parent sigma. At 95% and 200 samples that interval is 10.9% wide on
       its far side, which the tool's own 10% ceiling rejects, while the
       intended bound is the sampling interval of s/sigma.
     - high
     - The sampling bound has its own named function, tested against scipy.
       The confidence-interval function is used for reporting only.
     - pytest against scipy for both functions at n = 200 and at n just past
       a tabulated edge.
     - exists now: sampling_interval and gate_bound in lib/services/stats.tcl, apart
       from sigma_interval, checked by tests/scipy/test_stats.py. The gate
       that takes the bound is pending with the delay-sigma stage, row
       plan:delay_sigma in signoff/pending.
   * - R5
     - Every 1.8 V method B structure clips at every supply. B1 at 1.7 V
       with nMOS 0.42/0.15 and pMOS 1.0/0.15 leaves a third of its samples
       within 10% of a rail, far more than the plan allowed, so method B gave
       no figure for the cell devices. Only B4 has unclipped supplies.
     - high
     - The input-referred offset sigma is a censored-normal maximum
       likelihood fit through the nominal V2(V1) curve, with the central
       fraction of section V of method B's paper beside it. Half-normal and
       sample sigma are printed only where under 2% of samples clip.
     - pytest of the censored fit against scipy on synthetic data at 30% and
       60% censoring. B1 to B3 give estimates in CI.
     - exists now: tests/scipy/test_estimators.py, and the censored fit and
       central fraction of every sizing in reports/method_b.md, written by
       ``bin/abmis methodb`` in CI.
   * - R6
     - B1's sizings take nfet_01v8 from the smallest to the largest size,
       where the kit's sigma differs more than tenfold, yet the plan fitted
       one nMOS sigma per structure. With threshold-only mismatch and
       weights that do not change with supply, three sizings cannot give
       four size-specific sigmas.
     - high
     - Four sizings (small and large nMOS by small and large pMOS) with one
       unknown per size, weights from a delvto step on the nominal bench,
       and A against B per sizing in the input-offset domain. Case 4 of the
       second review below changes this fix.
     - A synthetic inversion with known sigmas recovered to 1%. The
       per-sizing comparison table in the method B report.
     - exists now: tests/unit/methodb.test case inversion-synthetic, and the
       comparisons of reports/method_b.md. The inversion takes one VT
       variance per device size and one combined beta variance per sizing,
       since equation (6) gives the two beta terms of a sizing the same
       coefficient. Case 4 of the second review stays pending.
   * - R7
     - With TE low and a small capacitive load, leakage holds the undriven Z
       of einvp_1 far from both rails and past 50% for one state of A. An
       enable run starts beyond the delay threshold, a disable run drifts on
       picoamps and never reaches it, and signoff's arcs check skips disable
       arcs.
     - high
     - The three-state convention of doc/three_state.md. Enable runs start Z
       at the opposite rail, reached by a disable and a switched pull so that
       the cell's inner nodes carry a real history. An initial condition on Z
       alone left the inner nMOS node at its leakage level and moved slow
       enable delays by several picoseconds against signoff's run. Disable
       runs pull Z to the opposite rail through a resistor and measure to Z
       crossing a tenth of the supply from the rail it was driven to. One
       disable entry per corner is held to a hand calculation.
     - einvp_1 characterised at tt_025C_1v80 and tt_025C_0v90 in CI.
       ``bin/abmis disable CORNER`` checks the disable entry of each of
       these corners in CI.
     - exists now at tt_025C_1v80 and tt_025C_0v90. tt_025C_0v60 is not
       built yet, row plan:corner_tt_025C_0v60 in signoff/pending.
   * - R8
     - The supply rule was to read thresholds from a nominal method A sweep
       at VDS = 50 mV, but method A runs only in tt_mm and only at VDS of
       0.9 and 1.8 V. Thresholds taken at 0.9 V (0.625 and 0.805 V) would
       have moved both low-voltage corners down by 50 mV while the rule's
       own test still passed.
     - medium
     - ``bin/abmis threshold`` is a nominal tt session at VDS = 50 mV. It
       prints the four thresholds and the supplies, and fails when
       config/corners.tcl disagrees with the rule.
     - tests/unit/threshold.test holds the rule on and just past each
       rounding edge. The threshold stage of the CI run.
     - exists now
   * - R9
     - Parse time grows as the square of the instance count, and each
       nfet_01v8 instance holds its own copy of 48 model bins. The plan's
       4000 transistors a session meant about 4 GB and 7 minutes of parse
       each, and eight parallel jobs would have needed 32 GB.
     - high
     - lib/services/session.tcl refuses a session of more than 600 transistor
       instances. make's job count is the smaller of the cores and the free
       memory in GB, printed by ``bin/abmis jobs``, and a stage runs at most
       ABMIS_SESSIONS sessions at once. Large benches are split by count
       into sessions with consecutive seeds. The characterisation stage
       already splits its tables by count, and sessions load only the FET
       part of the kit's library section.
     - tests/unit/session.test, with its case at 601 instances.
     - exists now. Method A splits its 1000-pair runs into sessions of 250
       pairs with seeds of their own, and every truth and method A session
       holds at most 600 transistor instances.
   * - R10
     - Summed from the measured unit costs, the planned CI took 183 to 202
       core-minutes, which is 91 to 101 minutes on 2 cores. The path Monte
       Carlo alone took about 70 of them.
     - high
     - Truth at 400 devices a study size and 4000 at each cell size, in
       sessions of 400, CI rebuilds einvp_1
       only since it holds all four arc classes, the path Monte Carlo moves
       to the full build, step counts are fixed, each planted fault reruns
       only what it touches, and every stage prints its core-minutes.
     - reports/budget.md, with the CI core-minutes of a CI run on a clean
       clone, against 50 minutes on 2 cores.
     - exists now. reports/budget.md is written with this issue.
   * - R11
     - The full build's sensitivity stage needed about 166 minutes on 8
       cores. fa_1 alone, with 12 edge tables of 49 points, 29 copies of 28
       transistors and 4000 steps an edge, took about 137 of them.
     - medium
     - Every device group is stepped at five points a table. A group under
       0.5% of the variance at all five is dropped at the other points, with
       the largest dropped share printed. The step count per edge is stated
       and checked against a run with five times the steps.
     - The full build's budget report and the dropped share per arc.
     - pending: later part, row plan:sensitivity in signoff/pending
   * - R12
     - Seven points an axis may not hold 5% between grid points. The kit's
       own nand3_1 transition table at ss_n40C_1v28 is 5.6 to 14% off at the
       middle of its last slew interval, depending on the interpolant, and
       the low-voltage tables are steeper.
     - medium
     - The characterisation stage checks the middle of every grid cell, not
       only the last interval, because signoff's arcs check picks its
       between point anywhere in the table. Where a table misses both 5% and
       2 ps, the middles of the intervals that hold the miss join the axes,
       for up to three rounds. A table that still misses leaves its pin
       pair out of that corner and on the pending list.
     - The between-point check on every table. signoff's arcs check at
       every built corner.
     - exists now

Review of state-dependent arcs, limits and path chains
-----------------------------------------------------

A later review of the cell characterisation, the Liberty and the paths
raised four more findings.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R13
     - signoff's arcs check takes a table's load index as the whole external
       capacitor, with the cell's own output capacitance in the netlist. A
       table indexed by total net capacitance put einvp_1's Z arcs 38 to 49%
       off there, and its lowest point would need a negative external load.
     - critical
     - Tables stay indexed by external load. OpenSTA's addition of Z's own
       capacitance is measured on the path chains through einvp_1, and their
       class may get one measured bound of at most twice the
       specification's.
     - signoff's arcs check on einvp_1 at every corner. The chains enable
       and inverting of config/paths.tcl, timed by ``bin/abmis paths`` on
       the library and on a scratch copy without Z's capacitance.
     - exists now: the arcs check, the chains, and tests/unit/paths.test
       cases without-capacitance, without-capacitance-absent,
       three-state-stages, chain-limit-bound, chain-limit-past-twice,
       chain-limit-reasonless and chain-limit-garbled.
   * - R14
     - Groups for each side-input state roughly double the edge tables, and
       fa_1's five-point sensitivity survey alone grows to about 163
       core-minutes.
     - high
     - The survey is shared by the states of one pin pair, the sigma tables
       get a coarser template of their own, and fa_1's cost is measured
       first.
     - The sigma stage's core-minutes per cell in reports/budget.md.
     - pending: the sigma stage, row plan:sensitivity in signoff/pending
   * - R15
     - On a chain through TE, the edge that disables Z passes through
       OpenSTA as an ordinary edge, while in ngspice Z floats and the next
       stage never switches, so the path gate cannot run.
     - medium
     - A chain through TE is timed on the edge that enables Z only. The
       disable arc keeps its hand calculation.
     - The chain enable of config/paths.tcl, timed on its enabling edge
       only.
     - exists now: tests/unit/paths.test case chain-edges-enable, and
       ``bin/abmis paths`` at both corners.
   * - R16
     - A library that keeps only the fast state of a pin pair is silently
       optimistic, since OpenSTA uses that group whenever the side inputs
       are not constant and signoff counts an edge as covered when any state
       has it.
     - medium
     - When any state of a pin pair misses a check, every group of that pair
       is left out and listed by name with its measured error.
     - A unit case of the writer with one state missing.
     - exists now: tests/unit/liberty.test case cell-lines-missing-state,
       and ``bin/abmis merge`` names each pair it leaves out.

The threshold stage of the CI run at the commit that adds this file printed
these constant-current thresholds.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Threshold (V)
   * - nfet_01v8
     - 0.42/0.15
     - 0.7012
   * - nfet_01v8
     - 0.65/0.15
     - 0.6938
   * - pfet_01v8_hvt
     - 0.42/0.15
     - 0.8697
   * - pfet_01v8_hvt
     - 1.0/0.15
     - 0.8970

The largest of them rounds up to a near-threshold supply of 0.90 V, and 0.7 of
that rounds down to a sub-threshold supply of 0.60 V.

Second review
-------------

A second reading of the plan raised five more cases. Nothing was simulated for
them when they were raised. Cases 1 to 4 concern parts not built yet, so each
rule goes into the description of its part and the case stays on the pending
list until that part lands. Case 5 touches the disable tables built now, and
the characterisation run shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - What goes wrong
     - Rule
     - Status
   * - 1
     - The delay-sigma gate averages signed log errors over a class. A point
       at +0.336 and another at -0.336 cancel, so a sigma 30 to 40% wrong
       at every point ships. Only three cells had validation points.
     - In the full build every cell, arc and corner of all six cells is
       gated on its own ratio to Monte Carlo. The class mean stays as an
       extra check. A miss leaves that arc out of the library and lists it.
     - exists now for einvp_1 and nand3_1 at tt_025C_0v90: ``abmis sigma``
       gates every arc on its own ratio. The other four cells and the 0.60 V
       corner stand on signoff/pending.
   * - 2
     - The gate judges sigma of ln(delay), but the Liberty carries the linear
       sigma d0 exp(s^2/2) sqrt(exp(s^2) - 1). A predicted sigma_ln of 0.87
       against 0.80 from Monte Carlo passes the log gate, while the linear
       sigma it ships is 19% high.
     - The linear sigma read back from the written Liberty is also gated
       against the Monte Carlo linear sigma, with a sample count sized for
       skewed data. A miss leaves the arc out and lists it.
     - exists now: the arc gate holds the linear sigma read from the
       written tables as well as sigma of ln(delay), tests/unit/gates.test,
       arc-gate-bound.
   * - 3
     - kappa times gm/ID is dx/d delvto, so gm/ID cancels from the
       kit-referred sigma. A log10 fault in gm/ID passes the truth check,
       while the paper's sigma VT is off by a factor of 2.3.
     - The computed gm/ID is compared with ngspice's operating-point gm/id
       at one bias for each device type. That comparison is named as the
       check that catches the log10 fault.
     - exists now: ``bin/abmis methoda`` holds the gm/ID of each device's
       smallest size to ngspice's gm/id within 2% at 1 nA per square, and
       the planted fault log10_gm_id must fail it.
   * - 4
     - Method B's four sizings give only three independent equations. Adding
       c/beta_n to both nMOS variances and taking c/beta_p from both pMOS
       variances leaves every result as it was. In weak inversion the
       weights are nearly constant, which gives the same degeneracy.
     - Sizings are added in which one device type is so large that its
       mismatch is negligible, which isolates the other type. Only the
       combined beta variance of each sizing is reported.
     - exists now: every structure has the isolating sizings ns_pxl and
       nxl_ps, whose partner must carry less than 5% of the offset
       variance, and each isolated size is compared with the truth bench.
       tests/unit/methodb.test, cases sizings-six and failures-partner.
   * - 5
     - At slow inputs a disable delay goes negative. At tt_025C_0v90 the
       nMOS releases Z as TE falls through its threshold, long before TE reaches
       50%, so ln(delay) does not exist.
     - Disable arcs take their sigma from the slope of the delay itself
       against delvto, gated against the Monte Carlo standard deviation of
       the delay. Negative disable delays are legal in the NLDM table.
     - The NLDM part holds: reports/three_state.md counts the negative
       disable entries of each built corner, and doc/three_state.md states
       the convention. Disable arcs take their sigma from curves of the
       delay itself, gated on the delay alone, tests/unit/gates.test,
       arc-gate-disable.

The measured disable delays of case 5 are in reports/three_state.md, which
names its run.

Method B repair
---------------

A reading of "A Self-Amplifying Four-Transistor MOSFET Mismatch Test
Structure" against the method B code, with runs that reproduced one sizing of
an earlier CI run, traced method B's excess over method A at the small-nMOS
sizings to the faults below and to sampling. reports/method_b.md and
reports/findings.md give the figures and name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - What went wrong
     - Fix
     - Test
   * - 1
     - Each offset was referred through g(V* + u) - V* = V2 - V1, which
       agrees with section III only where the stage-two curve g is straight.
       Near a rail the curve's slope falls to a quarter of the gain at the
       fixed point, and the censored fit read up to 10% high.
     - u = g^-1(V2) - g^-1(V1), and a clipped sample is censored at
       g^-1(window edge) - g^-1(V1). The central fraction uses the same
       inverse.
     - tests/unit/methodb.test, input-offsets-soft-rails, on a curve with
       soft rails and samples just inside and just past both window edges.
   * - 2
     - Method A took the current per square from the arithmetic mean of
       log-normal drain currents, 2.8 times the median device's current at
       nfet_01v8 0.42/0.15, while its gm/ID used the geometric mean.
     - The current per square is exp(mean ln I) over W/L. The arithmetic
       reading is reported beside it. The corner I0 moves by about 1%, so
       its rise with size is not this fault's.
     - tests/unit/methoda.test, pair-curves-two-point and
       arithmetic-reading-point, a hand calculation of a known two-point set.
   * - 3
     - The beta term of equation (9) was fitted at supply overdrives of 0.04
       to 0.42 V, below the VT0n + VT0p + 1 V that section IV requires, and
       its free unknowns absorbed errors that change with supply.
     - A supply takes the beta column only above VT0n + VT0p + 1 V. Below
       it the beta term is held at zero and the report says why beta is not
       recovered. The 5 V structure recovers both, and its beta sigmas
       measure the method's error, since the kit has no beta mismatch.
     - tests/unit/methodb.test, inversion-beta-condition, at 0.9999 and
       1.0001 V of overdrive past the threshold sum.
   * - 4
     - The comparison with method A flagged about one unbiased comparison in
       six, joined both devices' 68% ends, counted supplies of one set of
       samples as separate misses and used the 200-pair values where the
       1000-pair cell runs exist.
     - One comparison a sizing at its highest usable supply and one a size,
       as the difference over its combined standard error, with the
       1000-pair values where they exist. A finding lies beyond two standard
       errors and names its cause.
     - tests/unit/methodb.test, difference-edges, at z of 1.999 and 2.001
       in both signs.
   * - 5
     - The half-normal and sample sigma were taken on dV, whose mean on the
       5 V structure is -45 to -63 mV and whose tails the curve compresses.
     - Both estimators, and the two checks on the 5 V structure, work on the
       referred offsets u.
     - tests/unit/methodb.test, failures-half-normal and failures-mean; the
       planted faults dropped_sqrt_pi_over_2 and unequal_stages.
   * - 6
     - The half-normal test compared the function with its own formula, and
       the inversion test built its data from the inversion's own forward
       model, so neither could catch a wrong factor.
     - The half-normal estimate is compared with scipy.stats.halfnorm, and
       the inversion is fed by a forward model written apart from it, which
       solves V1 = g(V1 - s1) and never writes (|AV| + 1).
     - tests/scipy/test_estimators.py, test_half_normal;
       tests/scipy/test_methodb.py, test_inversion_forward_model.
   * - 7
     - At 400 devices the truth bench read two cell sizes 5% off the kit,
       and every predicted delay sigma inherits those values in full.
     - 4000 devices at each cell size, 400 at the study sizes and at method
       B's partner size, and method A's truth check takes its interval from
       the counts as run.
     - tests/unit/truth.test, plan-counts and pool-sessions;
       tests/unit/methoda.test, truth-check-counts.

Delay sigma
-----------

The review of the sigma stage and of the device-level repairs raised R17 to
R21. The stages that answer them are ``abmis response``, ``abmis direct`` and
``abmis sigma``, built at tt_025C_0v90 for einvp_1 in CI and for nand3_1 in
the full build. reports/sigma.md gives their gate results and names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test
   * - R17
     - A delay with a skewness of 2 makes the sample sigma of 200 copies two
       to three times noisier than the chi-squared interval assumes, so a
       class of one skewed and one normal arc failed an exact model about
       one build in eight.
     - high
     - The Monte Carlo sigma is estimated with the model as a control
       variate, sigma_MC = s_MC x sigma_truth/s_draws. The plain ratio is
       printed beside it.
     - tests/unit/gates.test, control-variate-skewed, 200 builds of two
       skewed arcs, and control-variate-hand; the arc and class gates on
       einvp_1 in CI.
   * - R18
     - A class mean of rising and falling arcs hides a device type whose
       method A sigma reads 20% high, since the gates on the same draws do
       not depend on method A.
     - high
     - The arc gate holds the written sigma, fed by method A, to sigma_MC,
       which rests on the truth bench, on every arc.
     - The planted fault pair_sigma feeds method A's pair sigma to the curves
       and must fail ``abmis sigma`` on einvp_1; tests/unit/gates.test,
       stage-pair-sigma.
   * - R19
     - A common shift of sigma/sqrt(n) for n parallel devices loses the
       weak-inversion mean shift, so buf_8's falling arcs at 0.60 V would
       read sigma_ln 11% low.
     - high
     - A parallel group's curve is read at the equivalent shift
       dV_eq = -n U_T ln((1/n) sum exp(-dV_i/(n U_T))), with n U_T from the
       threshold stage, and its draws take every member's own shift.
     - tests/unit/model.test, equivalent-shift-sum against a direct sum of
       exponentials; tests/unit/response.test, device-groups-buf8.
   * - R20
     - Five-point quadrature puts most of E[d^2] and E[d^3] of a convex
       curve past the outer node. With f = 0.35 z + 0.15 z^2 it gives the
       linear sigma 11% low and the third moment 67 times low.
     - high
     - The moments come from a million draws a group pushed through the
       curves, with a quadratic past the outer nodes. Skewness is kept only
       where every group's curvature lies below 1/12 per sigma squared.
     - tests/unit/model.test, moments-closed-c005 against the closed form,
       moments-convex-seeds, moments-third-unstable and skewness-rule at 1/12
       and just past it. moments-closed-c015 stays a listed miss in
       signoff/pending.
   * - R21
     - At the plan's unit costs fa_1's response curves and direct Monte
       Carlo needed about 1450 core-minutes at two corners, and einvp_1's
       sigma in CI 40 to 59 core-minutes against 20.
     - medium
     - CI runs einvp_1's sigma at 0.90 V only, at the fewest steps an edge
       that pass the step check, a delay and its transition share their
       runs, and fa_1's cost is measured on one pin pair before its build.
     - The response and direct rows of reports/budget.md, and fa_1's
       measured and projected cost in reports/sigma.md.

Mapping and timed paths
-----------------------

The repair that maps a design with Yosys and times whole paths against
ngspice raised five cases. Every path's error, both corners and the mapped
cell counts are in reports/paths.md, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - What goes wrong
     - Rule
     - Status
   * - 1
     - abc cannot map onto the six cells. Its genlib reader finds no
       inverter or two-input gate among them, and then cannot match both
       phases of an AIG node. The kit's own six cells fail the same way.
     - Yosys maps synth/adder.v through its generic gates and techmap files
       of our own onto the six cells, then runs ``stat -liberty`` and proves
       the mapped netlist equal to the RTL. A warning, an unmapped cell or a
       failed proof fails the stage.
     - exists now: ``bin/abmis mapping`` at both corners, and
       tests/unit/mapping.test, whose fault cases swap mux2i_1's data
       inputs and einvp_1's A and TE.
   * - 2
     - Single arcs matched to SPICE say nothing of slew passed from stage to
       stage, of ``when`` selection under constants or of wire load.
     - OpenSTA times five chains a corner of five stages through every
       cell, both timing senses and the enable arc, with side inputs tied in
       several states, light and heavy loads and wire capacitance. ngspice
       runs the same chains from the kit's netlists. Every path must lie
       within 10% for both input edges.
     - exists now: ``bin/abmis paths`` at both corners, and
       tests/unit/paths.test.
   * - 3
     - OpenSTA adds einvp_1's Z capacitance to the load of its net, although
       the tables already hold it (R13).
     - The capacitance stays in the library and the tables stay indexed by
       external load. The chains through einvp_1 are also timed on a scratch
       copy without it, and both errors are printed. Their class may get one
       measured bound, at most twice the specification's, with its reason.
     - exists now, as R13.
   * - 4
     - On the edge that disables Z, the next stage never switches (R15).
     - A chain through TE is timed on the enabling edge only.
     - exists now, as R15.
   * - 5
     - The mapping and the path gate must run where CI runs.
     - make ci runs both at both corners on the committed libraries, and
       reports/budget.md adds their core-minutes.
     - exists now.

Points off the grid
-------------------

Named table points are read from the committed libraries and held to
transistor runs by ``bin/abmis points tests/cases/points.tcl``. Cases 1
and 2 are those of the libraries of run 'full build on 8 cores,
2026-12-21, commits 340f95a to 5131d73', case 3 that of the libraries of
commit 7f73059, and case 4 that of the libraries of commit b6b4f28.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - What goes wrong
     - Rule
     - Status
   * - 1
     - einvp_1's disable tables missed the bound fourfold where the delay
       crosses zero.
     - Disable tables take their own slew axis, refined to 5% or 2 ps.
     - exists now: the einvp_1 points.
   * - 2
     - A slow ramp left fa_1's SUM edge under two steps, 8% long.
     - Coarse edges run again with ramp points around them.
     - exists now: the fa_1 points.
   * - 3
     - einvp_1's disable table at 0.60 V missed 2 ps by 62 times where its
       delay crosses zero.
     - Rounds hold an interval that changes sign at its zero crossing, and
       disable decks take tighter ngspice tolerances.
     - exists now: the 180 ns point.
   * - 4
     - einvp_1's disable table at 0.60 V read 5.5% short where Z crosses as
       TE's ramp ends, between checked middles.
     - Rounds also hold each interval where the delay equals the rest of
       TE's ramp.
     - exists now: the 82 ns point.
