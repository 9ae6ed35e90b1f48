# Pairs a size: the study runs every size of the device set, and the cell
# sizes run again at 1000 pairs for the cell prediction.
set study_pairs 200
set cell_pairs 1000

# Pairs a session, within 600 transistor instances
set session_pairs 250

# Gate ramp from 0 V to the rated supply
set gate_step 0.005

# Bias sets by rated supply: drain-source and source-body magnitudes. The
# first is the base bias, where sigma VT and kappa are read. pMOS benches
# reverse every sign.
set biases {
    1.8 {{vds 0.9 vsb 0} {vds 1.8 vsb 0} {vds 0.9 vsb 0.9} {vds 1.8 vsb 0.9}}
    5.0 {{vds 2.5 vsb 0} {vds 5.0 vsb 0} {vds 2.5 vsb 1.5} {vds 5.0 vsb 1.5}}
}

# Reading point of sigma VT, the area slope and the body-bias ratio, in A
# per square
set reference_current 1e-9

# Delvto step of the nominal kappa session, each way from the kit's own
# value
set kappa_step 0.005

# Readings and the low-pass fit start where gm/ID first reaches this share
# of its largest value. Below that the current follows junction leakage
# more than the gate. The current at zero gate voltage is no floor, since a
# low-threshold pMOS is already in weak inversion there.
set leakage_share 0.5

# Samples are split into this many groups for jackknife intervals of I0,
# the body-bias ratio and the area slope.
set jackknife_groups 10

# Checks: the truth ratio's interval, and the largest relative difference
# of gm/ID from ngspice's operating-point gm/id
set truth_level 0.999
set gm_id_limit 0.02

# The paper's figures, printed beside ours for comparison only: I0 in A per
# square, the mean body-bias ratio of sigma at 1 V of substrate bias, and
# the slope of 1/sqrt(WL)
set paper {
    corner_low 0.1e-6
    corner_high 2e-6
    body_ratio 1.5
    area_slope -0.5
}
