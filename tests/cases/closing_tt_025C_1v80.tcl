# Opening and closing slews and the limits of tt_025C_1v80, rounded from a
# run of abmis closing on the six cells
set result {corner tt_025C_1v80 vdd 1.80 slew 2.592e-9 reached 2.621e-9 rounds {} axis_end 2.7216e-9
    opening {reached 4.493e-12 axis_start 4.279e-12 rounds {}}
    limits {cell sky130_fd_sc_hd__nand3_1 multiple 12.545 slew 1.1957e-10 max_transition 1.5e-9}}
