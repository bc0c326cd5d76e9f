gelid-window, substrate injection collected by the comparators' n-type junctions
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
.param vpeak={220*sqrt(2)} frequency=50 rext=940k
.param fraction=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* one line cycle from the positive peak
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 90)
rext mains pin {rext}
xpad pin vdd 0 pad

xdut vdd 0 pin ibias en out gelid_window

* drawn areas in um2 of each comparator's n-type junctions at a positive potential, from the layout
.param pair_well=121.9 supply_well=444.0 drain_a=1.064 drain_b=1.108 drain_hold=0.720 drain_out=0.876
.param share={fraction/(2*(pair_well + supply_well + drain_a + drain_b + drain_hold + drain_out))}

* bench-only collection currents
* a share of the line current while the pin is negative leaves the junctions as electrons, split by area
blower_tail xdut.xlower.tail 0 i={share*pair_well*max(0, (v(pin) - v(mains))/rext)}
blower_a xdut.xlower.a 0 i={share*drain_a*max(0, (v(pin) - v(mains))/rext)}
blower_b xdut.xlower.b 0 i={share*drain_b*max(0, (v(pin) - v(mains))/rext)}
blower_hold xdut.xlower.hold 0 i={share*drain_hold*max(0, (v(pin) - v(mains))/rext)}
blower_out xdut.lo 0 i={share*drain_out*max(0, (v(pin) - v(mains))/rext)}
bupper_tail xdut.xupper.tail 0 i={share*pair_well*max(0, (v(pin) - v(mains))/rext)}
bupper_a xdut.xupper.a 0 i={share*drain_a*max(0, (v(pin) - v(mains))/rext)}
bupper_b xdut.xupper.b 0 i={share*drain_b*max(0, (v(pin) - v(mains))/rext)}
bupper_hold xdut.xupper.hold 0 i={share*drain_hold*max(0, (v(pin) - v(mains))/rext)}
bupper_out xdut.hi 0 i={share*drain_out*max(0, (v(pin) - v(mains))/rext)}
bsupply_wells vdd 0 i={2*share*supply_well*max(0, (v(pin) - v(mains))/rext)}

* output load
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save mains pin out vdd vdd#branch v.xpad.vesd#branch
* a 0.25 us step limit keeps any gap between two output pulses visible, since ngspice can step across an output edge
tran 10n 20m 0 0.25u
wrdata line.txt v(mains) v(pin) v(out) v(vdd) i(vdd) i(v.xpad.vesd)
.endc
.end
