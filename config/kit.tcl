set kit sky130A

set models libs.tech/combined/sky130.lib.spice
set cells libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set lef libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
set header libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Library sections
set sections {nominal tt statistical tt_mm}

# Only the FET part of a section is loaded. The cells and benches hold
# nothing else, and the whole section takes about 4 s a session to parse
# against 0.2 s for this part, with the same FET models.
set model_includes {continuous/parameters_* continuous/models_global.spice continuous/models_fet.spice}
