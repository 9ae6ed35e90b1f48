# Delvto shifts of a device group in units of its sigma: the nodes of
# five-point Gauss-Hermite quadrature, beside the unshifted copy at zero
set nodes {-2.8570 -1.3556 1.3556 2.8570}

# Sigma template points an axis, taken from the NLDM axes with both ends kept
set template_size 4

# Transient steps an edge of the response and direct runs, by corner. The
# response stage checks them at one template point against
# step_check_factor times as many. On einvp_1 at tt_025C_0v90, with the
# template's first slew at 0.43 ns, the largest difference was a three-state
# enable transition with the pull-down X3 stepped below its nominal
# threshold, at 2.28% with 500 steps, 1.05% with 750, 0.71% with 900 and
# 0.43% with 1000. With the slew axis down to the opening slew of 0.035 ns
# it became a three-state disable delay with X1 stepped, at 0.911% with
# 1000 steps and 0.287% with 1500. With the disable groups at the smallest
# load alone, 1000 steps put a three-state enable delay with X3 stepped
# 0.515% from the finer run.
set steps {tt_025C_0v90 1250}
set step_check_factor 5
set step_check_limit 0.005

# Delvto step of the session that finds which way delvto moves each
# device's threshold
set sign_step 0.01

# Cells and corners whose sigma tables are built so far. Every corner named
# here has sigma 1 in config/corners.tcl.
set cells {sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__nand3_1}
set corners {tt_025C_0v90}

# Sampling of the additive model
set draws 1000000
set sampling_seed 1
set curvature_limit [expr {1.0 / 12}]

# Direct Monte Carlo copies an arc, and the level of the sampling bound
set copies 200
set gate_level 0.95
