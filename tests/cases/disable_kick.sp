* einvp_1 disable to 0 then Z at 1.80 V with A high, TE falling in 7.13 ps
* (a 4.3 ps slew), Z pulled up by 164.3 kohm, at 0.5 fF and at 97.6 fF
* Run from this folder with PDK_ROOT set: ngspice -b disable_kick.sp
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vsupply vpwr 0 1.8
vte te 0 pwl(0 1.8 10p 1.8 17.13p 0)

xlight vpwr te 0 0 vpwr vpwr z_light sky130_fd_sc_hd__einvp_1
clight z_light 0 0.5f
rlight z_light vpwr 164.3k

xheavy vpwr te 0 0 vpwr vpwr z_heavy sky130_fd_sc_hd__einvp_1
cheavy z_heavy 0 97.6f
rheavy z_heavy vpwr 164.3k

.control
tran 0.05p 3n 0 0.05p
meas tran z_before find v(z_light) at=9p
meas tran z_least min v(z_light) from=9p to=200p
meas tran delay_light trig v(te) val=0.9 fall=1 targ v(z_light) val=0.18 rise=1
meas tran delay_heavy trig v(te) val=0.9 fall=1 targ v(z_heavy) val=0.18 rise=1
quit
.endc
.end
