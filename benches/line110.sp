gelid-window, two line cycles at 110 V rms 60 Hz through 470 kOhm with line noise
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param vpeak={110*sqrt(2)} frequency=60 rext=470k

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* line from its positive peak, noise, resistor and pad
* 2 mV rms gaussian steps every 0.5 us make white noise of 1 MHz bandwidth
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 90)
vnoise line mains dc 0 trrandom(2 0.5u 0 2m 0)
rext line pin {rext}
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

* trapezoidal integration with damping, as in the noisy bench, since the pad diode's charge step at PIN = -0.1 V
* stopped the reworked core at slow_cold at a rising crossing that falls on a step of the noise
.options xmu=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save mains pin out pol vdd vdd#branch v.xpad.vesd#branch
* a 0.15 us step limit keeps any gap between two output pulses visible, since ngspice can step across an output edge
* 0.25 us, then 0.2 us alone or with the damping, stopped at slow_cold at 29.1655 ms with timestep too small
tran 10n 33.333m 0 0.15u
wrdata line.txt v(mains) v(pin) v(out) v(pol) v(vdd) i(vdd) i(v.xpad.vesd)
.endc
.end
