gelid-window, hysteresis of the lower comparator
.include ../cells/gw_bias.sp
.include ../cells/gw_comp.sp
.include ../cells/gw_and.sp
.include pad.sp

.param vdd=1.8

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* triangle of 1 mV/us through the line resistor and the pad
vramp ramp 0 pwl(0 -50m 20u -50m 120u 50m 220u -50m)
rext ramp pin 940k
xpad pin vdd 0 pad

xbias vdd 0 ibias en vbp vbc gw_bias
xlower vdd 0 en vbp vbc pin 0 lo gw_comp
xand vdd 0 en lo vdd out gw_and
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
