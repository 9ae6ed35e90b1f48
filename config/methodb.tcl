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

# Half-normal and sample sigma are printed only where fewer than this share
# of samples clip.
set clip_limit 0.02

# A supply enters the inversion when at least this many samples lie inside
# the window.
set least_inside 20

# Delvto step of the nominal weight bench, each way
set weight_step 0.005

# Checks: the gain's slope against the operating point, half-normal against
# sample sigma on B4's unclipped supplies, and mean dV against zero on B4
set gain_limit 0.05
set half_normal_limit 0.1
set mean_level 0.999
