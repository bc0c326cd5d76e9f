gelid-window, one line cycle at 253 V rms 50 Hz through 940 kOhm
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
* 230 V rms 10% high gives 381 uA peak into the pin
.param vpeak={253*sqrt(2)} frequency=50 rext=940k

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* line from its positive peak, resistor and pad
* no line noise, since this bench holds the pin's extremes and its current into vdd at the peaks,
* and the breakpoints of the noise's 0.5 us steps took most of its run time
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 90)
rext mains pin {rext}
xpad pin vdd 0 pad

* hysteresis code, set before enable rises
vhys0 hys0 0 pwl(0 0 0.5u 0 0.51u {vdd*bit0})
vhys1 hys1 0 pwl(0 0 0.5u 0 0.51u {vdd*bit1})

xdut vdd 0 pin ibias en hys0 hys1 out pol gelid_window

* output load
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f
xloadpol pol 0 0 vload vload loadpol sky130_fd_sc_hd__inv_1
cloadpol pol 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save mains pin out pol vdd vdd#branch v.xpad.vesd#branch
* a 0.25 us step limit keeps any gap between two output pulses visible, since ngspice can step across an output edge
tran 10n 20m 0 0.25u
wrdata line.txt v(mains) v(pin) v(out) v(pol) v(vdd) i(vdd) i(v.xpad.vesd)
.endc
.end
