# Table points that the build's between-point check does not judge at five
# times the table's steps. Each slew and load lies off the grid of the
# library, at its last slew, or at the middle of a disable slew interval,
# which the build judges at the table's own steps only. Two einvp_1 points
# at tt_025C_0v60 lie where its disable delay bends. At the 82 ns point Z
# crosses as TE's ramp ends. The 180 ns point lies beside the slew where
# the delay passes through zero, where the bound comes down to the absolute
# floor.

set points {
    einvp_1.disable.tt_025C_0v90.2510ps {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v90 arc {TE->Z three_state_disable when A} table cell_rise
        slew 2.5099246e-9 load 0.5e-15
    }
    einvp_1.disable.tt_025C_0v60.207ns {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v60 arc {TE->Z three_state_disable when A} table cell_rise
        slew 207.20488e-9 load 0.5e-15
    }
    einvp_1.disable.tt_025C_0v60.103ns {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v60 arc {TE->Z three_state_disable when A} table cell_rise
        slew 103.23815e-9 load 0.5e-15
    }
    einvp_1.disable.tt_025C_0v60.82ns {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v60 arc {TE->Z three_state_disable when A} table cell_rise
        slew 82.46e-9 load 0.5e-15
    }
    einvp_1.disable.tt_025C_0v60.180ns {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v60 arc {TE->Z three_state_disable when A} table cell_rise
        slew 179.6e-9 load 0.5e-15
    }
    fa_1.a_sum.tt_025C_0v90.80ns {
        cell sky130_fd_sc_hd__fa_1 corner tt_025C_0v90 arc {A->SUM combinational when B&!CIN} table rise_transition
        slew 79.958447e-9 load 0.5e-15
    }
    fa_1.a_sum.tt_025C_0v90.78ns {
        cell sky130_fd_sc_hd__fa_1 corner tt_025C_0v90 arc {A->SUM combinational when B&!CIN} table rise_transition
        slew 78e-9 load 0.51e-15
    }
    fa_1.cin_sum.tt_025C_0v90.78ns {
        cell sky130_fd_sc_hd__fa_1 corner tt_025C_0v90 arc {CIN->SUM combinational when A&!B} table rise_transition
        slew 78e-9 load 0.51e-15
    }
    fa_1.b_sum.tt_025C_0v90.78ns {
        cell sky130_fd_sc_hd__fa_1 corner tt_025C_0v90 arc {B->SUM combinational when !A&CIN} table rise_transition
        slew 78e-9 load 0.51e-15
    }
    fa_1.b_sum.tt_025C_0v90.65ns {
        cell sky130_fd_sc_hd__fa_1 corner tt_025C_0v90 arc {B->SUM combinational when !A&CIN} table rise_transition
        slew 65.49e-9 load 0.55e-15
    }
}
