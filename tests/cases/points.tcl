# Table points that a between-point check of the build does not judge. Each
# slew and load lies off the grid of the library, or at its last slew.

set points {
    einvp_1.disable.tt_025C_0v90.2786ps {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v90 arc {TE->Z three_state_disable when A} table cell_rise
        slew 2.786e-9 load 0.5e-15
    }
    einvp_1.disable.tt_025C_0v60.229ns {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v60 arc {TE->Z three_state_disable when A} table cell_rise
        slew 229.3e-9 load 0.5e-15
    }
    einvp_1.disable.tt_025C_0v60.116ns {
        cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v60 arc {TE->Z three_state_disable when A} table cell_rise
        slew 115.8e-9 load 0.5e-15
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
