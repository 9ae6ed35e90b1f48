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
