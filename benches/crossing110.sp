gelid-window, one falling and one rising crossing at 110 V rms 60 Hz through 470 kOhm
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param vpeak={110*sqrt(2)} frequency=60 rext=470k
* each run puts its crossing 100 us after the start, and the second run shifts the line by half a period
.param phase=177.84

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* line, resistor and pad
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 {phase})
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
save mains out pol vdd

* falling crossing
* a 50 ns step limit resolves the output edges, which ngspice otherwise steps across
* with 20 ns or less, crossing110 stalled at slow_cold on the clamp diode's inner node
tran 1n 200u 0 50n
wrdata falling.txt v(mains) v(out) v(pol) v(vdd)

* rising crossing
alterparam phase=357.84
reset
tran 1n 200u 0 50n
wrdata rising.txt v(mains) v(out) v(pol) v(vdd)
.endc
.end
