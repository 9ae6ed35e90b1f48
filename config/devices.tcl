# Cell devices, with the sizes (W/L in um) that the standard cells use
set cell_devices {
    nfet_01v8 {type n sizes {{0.42 0.15} {0.65 0.15}}}
    pfet_01v8_hvt {type p sizes {{0.42 0.15} {1.0 0.15}}}
}

# Constant-current threshold
set threshold {
    vds 0.05
    current_per_square 100e-9
    sweep_step 0.001
    sweep_stop 1.8
}

# Supply rule
set supplies {
    near_round 0.05
    sub_share 0.7
    sub_round 0.05
}

# Device set of the mismatch study: type, rated supply and sizes (W/L in
# um). The cell sizes above are members, so a cell prediction never
# extrapolates a device sigma.
set device_set {
    nfet_01v8 {type n rating 1.8 sizes {{0.42 0.15} {0.65 0.15} {1.3 0.3} {2.0 0.5}}}
    pfet_01v8_hvt {type p rating 1.8 sizes {{0.42 0.15} {1.0 0.15} {2.0 0.3} {3.0 0.5}}}
    nfet_01v8_lvt {type n rating 1.8 sizes {{0.42 0.15} {0.84 0.3} {2.0 0.5}}}
    pfet_01v8 {type p rating 1.8 sizes {{0.42 0.15} {1.0 0.15} {3.0 0.5}}}
    nfet_g5v0d10v5 {type n rating 5.0 sizes {{0.42 0.5} {1.0 1.0} {3.0 1.0}}}
}
