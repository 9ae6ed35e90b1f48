set kit sky130A

set models libs.tech/combined/sky130.lib.spice
set cells libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
set header libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Library sections
set sections {nominal tt statistical tt_mm}
