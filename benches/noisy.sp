gelid-window, ten falling and ten rising crossings under line noise, 40 us of line around each
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
* line case, 220 for 220 V rms 50 Hz through 940 kOhm or 110 for 110 V rms 60 Hz through 470 kOhm
* any other value leaves the line at zero, so that the measurement fails
.param line=220
.param frequency={line == 220 ? 50 : (line == 110 ? 60 : 0)}
.param rext={line == 110 ? 470k : 940k}
* line noise in V rms, in 1 MHz
.param noise=2m

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* line around its crossings
* the true sine within 20 us of each crossing, falling and rising windows back to back, so the line stays continuous
* 20 us holds the span in which OUT may be high, from 8 us before a falling crossing to 10.5 us after a rising one
* offset is the time from the crossing in us, held at +20 for 20 us while POL starts, then a triangle between +20 and -20
* the first crossing comes at 40 us, 39 us after EN rises, and the last at 800 us
voffset offset 0 pwl(0 20 20u 20 60u -20 100u 20) r=20u
bmains mains 0 v={line*sqrt(2)*sin(2*pi*frequency*1e-6*v(offset))}

* noise, resistor and pad
* gaussian steps every 0.5 us make white noise of 1 MHz bandwidth
vnoise noisy mains dc 0 trrandom(2 0.5u 0 {noise} 0)
rext noisy pin {rext}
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

* trapezoidal integration with damping, since the undamped rule stopped on the clamp diode's node at a step of the noise
.options xmu=0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save mains pin out pol vdd
* the line benches' 0.2 us step limit, which keeps a gap between two output pulses visible
tran 10n 820u 0 0.2u
wrdata noisy.txt v(mains) v(pin) v(out) v(pol) v(vdd)
.endc
.end
