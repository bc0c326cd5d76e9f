gelid-window, one falling and one rising crossing at 220 V rms 50 Hz through 940 kOhm
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
.param vpeak={220*sqrt(2)} frequency=50 rext=940k
* the falling crossing comes 100 us after the start and the rising one half a period later, and the run ends 100 us after that
.param lead=100u
.param phase={180 - 360*frequency*lead}

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* line, resistor and pad
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 {phase})
rext mains pin {rext}
xpad pin vdd 0 pad

xdut vdd 0 pin ibias en out gelid_window

* output load
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save mains out vdd
tran 10n 10.2m 0 0.5u
wrdata crossing.txt v(mains) v(out) v(vdd)
.endc
.end
