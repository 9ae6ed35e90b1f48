* Constant-current threshold by ngspice's own measure, on the kit's whole tt section
* The criterion is 100 nA per square at VDS = 50 mV, as in config/devices.tcl.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

vgate gate 0 0
vdrain_n drain_n 0 0.05
vdrain_p drain_p gate -0.05
xnmos drain_n gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpmos drain_p 0 gate gate sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

.control
dc vgate 0 1.8 0.001
let current_n = -i(vdrain_n)
let current_p = i(vdrain_p)
meas dc threshold_n when current_n=433.333e-9
meas dc threshold_p when current_p=666.667e-9
quit
.endc
.end
