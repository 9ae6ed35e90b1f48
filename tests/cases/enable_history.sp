* einvp_1 enable fall at 1.80 V, 1.325 ns TE slew, 1.2 fF: initial condition against disable history
* Run from this folder with PDK_ROOT set: ngspice -b enable_history.sp
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vsupply vpwr 0 1.8

* Initial condition on Z only
vte_condition te_condition 0 pwl(0 0 0.1n 0 2.3083n 1.8)
xcondition vpwr te_condition 0 0 vpwr vpwr z_condition sky130_fd_sc_hd__einvp_1
ccondition z_condition 0 1.2077f
.ic v(z_condition)=1.8

* Enabled, disabled at 1 ns, pulled up from 1.5 to 3 ns, enabled from 5 ns
vte_history te_history 0 pwl(0 1.8 1n 1.8 1.05n 0 5n 0 7.2083n 1.8)
vpull pull 0 pwl(0 0 1.5n 0 1.51n 1 3n 1 3.01n 0)
xhistory vpwr te_history 0 0 vpwr vpwr z_history sky130_fd_sc_hd__einvp_1
chistory z_history 0 1.2077f
spull z_history vpwr pull 0 pullswitch
.model pullswitch sw vt=0.5 vh=0.1 ron=6k roff=1e15

.control
tran 1p 12n 0 2p
meas tran delay_condition trig v(te_condition) val=0.9 rise=1 targ v(z_condition) val=0.9 fall=1
meas tran delay_history trig v(te_history) val=0.9 rise=1 targ v(z_history) val=0.9 fall=1
quit
.endc
.end
