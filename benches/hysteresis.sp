gelid-window, hysteresis of the lower comparator
.include ../cells/gw_bias.sp
.include ../cells/gw_comp.sp
.include ../cells/gw_and.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* triangle of 1 mV/us through the line resistor and the pad
vramp ramp 0 pwl(0 -50m 20u -50m 120u 50m 220u -50m)
rext ramp pin 940k
xpad pin vdd 0 pad

xbias vdd 0 ibias en vbc gw_bias
* hysteresis code, set before enable rises
vhys0 hys0 0 pwl(0 0 0.5u 0 0.51u {vdd*bit0})
vhys1 hys1 0 pwl(0 0 0.5u 0 0.51u {vdd*bit1})

xlower vdd 0 en hys0 hys1 ibias vbc pin 0 lo gw_comp
xand vdd 0 en lo vdd out pol gw_and
cload out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save pin lo vdd
tran 10n 220u 0 0.1u
wrdata hysteresis.txt v(pin) v(lo) v(vdd)
.endc
.end
