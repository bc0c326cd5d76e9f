gelid-window, substrate injection into the lower comparator's tail well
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

* bench-only well current
* electrons that the tail well collects leave it as a current to ground, here a fixed share of the line current while the pin is negative
bwell xdut.xlower.tail 0 i={fraction*max(0, -(v(mains) - v(pin))/rext)}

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
