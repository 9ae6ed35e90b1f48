# Chains of library cells timed by OpenSTA and simulated by ngspice. Each
# stage names its cell, the pin the chain enters, its output, the side
# inputs it ties and the extra load on its output net: a capacitor in
# farads, or a net wire capacitance, which OpenSTA takes by set_load on the
# net.
set chains {
    mixed {
        stages {
            {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__a21oi_2 pin B1 output Y ties {A1 0 A2 0} load 0 wire 2e-15}
            {cell sky130_fd_sc_hd__mux2i_1 pin S output Y ties {A0 0 A1 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__buf_8 pin A output X ties {} load 20e-15 wire 0}
            {cell sky130_fd_sc_hd__nand3_1 pin B output Y ties {A 1 C 1} load 2e-15 wire 0}
        }
        edges {rise fall}
    }
    adder {
        stages {
            {cell sky130_fd_sc_hd__fa_1 pin A output SUM ties {B 0 CIN 0} load 0 wire 0}
            {cell sky130_fd_sc_hd__fa_1 pin CIN output SUM ties {A 1 B 0} load 0 wire 3e-15}
            {cell sky130_fd_sc_hd__fa_1 pin B output COUT ties {A 1 CIN 0} load 0 wire 0}
            {cell sky130_fd_sc_hd__mux2i_1 pin A0 output Y ties {A1 0 S 0} load 0 wire 0}
            {cell sky130_fd_sc_hd__a21oi_2 pin A1 output Y ties {A2 1 B1 0} load 5e-15 wire 0}
        }
        edges {rise fall}
    }
    enable {
        stages {
            {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__einvp_1 pin TE output Z ties {A 0} load 0 wire 1e-15}
            {cell sky130_fd_sc_hd__buf_8 pin A output X ties {} load 0 wire 0}
            {cell sky130_fd_sc_hd__nand3_1 pin C output Y ties {A 1 B 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__a21oi_2 pin B1 output Y ties {A1 1 A2 0} load 10e-15 wire 0}
        }
        edges {fall}
    }
    inverting {
        stages {
            {cell sky130_fd_sc_hd__nand3_1 pin A output Y ties {B 1 C 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__einvp_1 pin A output Z ties {TE 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__mux2i_1 pin A1 output Y ties {A0 0 S 1} load 0 wire 2e-15}
            {cell sky130_fd_sc_hd__nand3_1 pin C output Y ties {A 1 B 1} load 0 wire 0}
            {cell sky130_fd_sc_hd__buf_8 pin A output X ties {} load 60e-15 wire 0}
        }
        edges {rise fall}
    }
    states {
        stages {
            {cell sky130_fd_sc_hd__a21oi_2 pin B1 output Y ties {A1 1 A2 0} load 0 wire 0}
            {cell sky130_fd_sc_hd__a21oi_2 pin A2 output Y ties {A1 1 B1 0} load 0 wire 0}
            {cell sky130_fd_sc_hd__fa_1 pin A output COUT ties {B 0 CIN 1} load 0 wire 2e-15}
            {cell sky130_fd_sc_hd__mux2i_1 pin S output Y ties {A0 1 A1 0} load 0 wire 0}
            {cell sky130_fd_sc_hd__nand3_1 pin C output Y ties {A 1 B 1} load 30e-15 wire 0}
        }
        edges {rise fall}
    }
}

# The chain input is a straight ramp of this transition between the
# library's slew thresholds, per corner.
set input_transition {tt_025C_1v80 100e-12 tt_025C_0v90 2e-9 tt_025C_0v60 200e-9}

# Every path must agree with ngspice within this share, both input edges
set limit 0.10

# Measured bound of chains through a three-state output
set three_state_bound {
    limit 0.18
    reason "OpenSTA adds einvp_1's Z pin capacitance to the load that the tables already hold. Measured on these chains with the libraries of run 'full build of issue 9 on 8 cores, 2026-12-20', the paths lie within 4.7% of ngspice without it and it moves a path by up to 12.5 points, so the class is held to their sum, rounded up."
}

# Transient steps a path simulation, and its window in path delays
set steps 20000
