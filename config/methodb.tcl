# Structures: the nMOS and pMOS device of both inverters
set structures {
    B1 {n nfet_01v8 p pfet_01v8_hvt}
    B2 {n nfet_01v8 p pfet_01v8}
    B3 {n nfet_01v8_lvt p pfet_01v8}
    B4 {n nfet_g5v0d10v5 p pfet_g5v0d10v5}
}

# pfet_g5v0d10v5 is a partner only and not in the device set. It takes the
# smallest and largest size of nfet_g5v0d10v5.
set partner_sizes {pfet_g5v0d10v5 {{0.42 0.5} {3.0 1.0}}}

# Isolating sizings put the small device of one type beside a partner of
# the other type, scaled in width and length together so the inverter stays
# near balance. ns_pxl takes the pMOS partner p and nxl_ps the nMOS partner
# n. A partner may carry at most partner_share of the offset variance, from
# the delvto read back in its sessions and the nominal weights. B1's pMOS
# partner keeps L = 0.35 um, because a longer pfet_01v8_hvt lifts the
# threshold sum so near 1.8 V that the sweep keeps a single supply.
set isolating {
    B1 {n {3.0 3.0} p {8.0 0.35}}
    B2 {n {3.0 3.0} p {5.0 1.0}}
    B3 {n {3.0 3.0} p {5.0 1.0}}
    B4 {n {3.0 6.0} p {4.0 5.0}}
}
set partner_share 0.05

# Samples a sizing, and structures a session of four transistors each
set samples 200
set session_structures 100

# Supply sweep step, and input step of the stage-two transfer curves, by
# rated supply. The report prints the supplies on its own coarser grid,
# where the central fraction is also formed.
set supply_steps {1.8 0.02 5.0 0.1}
set input_steps {1.8 0.001 5.0 0.002}
set report_steps {1.8 0.1 5.0 0.5}

# A sample whose V2 lies within this share of the supply from a rail is
# censored; the paper's central fraction counts V2 between a quarter and
# three quarters of the supply.
set rail_share 0.1
set central_share 0.25

# Half-normal and sample sigma of u are formed only where fewer than this
# share of samples clip.
set clip_limit 0.02

# A supply enters the inversion when at least this many samples lie inside
# the window.
set least_inside 20

# Delvto step of the nominal weight bench, each way
set weight_step 0.005

# Section IV of the paper holds the beta term of equation (9) only above
# VDD = VT0n + VT0p + 1 V. Below that overdrive a supply enters the
# inversion with the beta term held at zero.
set beta_overdrive 1.0

# Method B against method A or the truth bench is a finding beyond this many
# combined standard errors.
set finding_level 2.0

# Checks: the gain's slope against the operating point, half-normal against
# sample sigma of u on B4's unclipped supplies, and mean u against zero on B4
set gain_limit 0.05
set half_normal_limit 0.1
set mean_level 0.999
