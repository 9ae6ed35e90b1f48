# Cells: inputs, and each output's function and three_state in Liberty syntax
set cells {
    sky130_fd_sc_hd__einvp_1 {
        inputs {A TE}
        outputs {Z {function "!A" three_state "!TE"}}
    }
    sky130_fd_sc_hd__nand3_1 {
        inputs {A B C}
        outputs {Y {function "!(A&B&C)"}}
    }
    sky130_fd_sc_hd__a21oi_2 {
        inputs {A1 A2 B1}
        outputs {Y {function "!((A1&A2)|B1)"}}
    }
    sky130_fd_sc_hd__mux2i_1 {
        inputs {A0 A1 S}
        outputs {Y {function "!((A0&!S)|(A1&S))"}}
    }
    sky130_fd_sc_hd__fa_1 {
        inputs {A B CIN}
        outputs {COUT {function "(A&B)|(A&CIN)|(B&CIN)"} SUM {function "A^B^CIN"}}
    }
    sky130_fd_sc_hd__buf_8 {
        inputs {A}
        outputs {X {function "A"}}
    }
}

# Supply and bias pins, in the kit's names
set supplies {VPWR vdd VPB vdd VGND 0 VNB 0}

# Three-state disable hand calculation: the cell, the device that lets go
# of Z in the 0 to Z case, and how far the table entry may lie from it
set disable_check {
    cell sky130_fd_sc_hd__einvp_1
    device nfet_01v8
    width 0.65
    length 0.15
    limit 0.25
}
