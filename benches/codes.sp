gelid-window, trip points of both comparators at each hysteresis code
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}

* ramp in V/s, and the span each side of a threshold, wide enough at every code for the largest code's hysteresis and 15 mV of offset, so that a code that reaches a comparator wrongly still reads
* the span stays within 100 mV, where the pad diode's charge steps and the simulation stalls
* upper=0 ends the run after the lower triangle, which is all that the mismatch rows read
* narrow sets the span of codes 00 and 01 alone, which the mismatch rows take at 40 mV to save run time
* large sets the ramp of codes 10 and 11 alone, which the mismatch rows take at 2 mV/us, since their spread lies far above half their nominal
.param slope=1e3 hold=10u upper=1
.param narrow=90m large=1e3
.param span={hys<2?narrow:90m}
.param ramp={2*span/(hys<2?slope:large)}
.param stop={upper > 0 ? 2*hold + 4*ramp : hold + 2*ramp + 2u}
.csparam stop={stop}

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* hysteresis code, set before enable rises
vhys0 hys0 0 pwl(0 0 0.5u 0 0.51u {vdd*bit0})
vhys1 hys1 0 pwl(0 0 0.5u 0 0.51u {vdd*bit1})

* a triangle round ground for the lower comparator, then one round VDD/9 for the upper, through the line resistor and the pad
vramp ramp 0 pwl(0 {-span} {hold} {-span} {hold + ramp} {span} {hold + 2*ramp} {-span}
+ {2*hold + 2*ramp} {vdd/9 - span} {2*hold + 3*ramp} {vdd/9 + span} {stop} {vdd/9 - span})
rext ramp pin 940k
xpad pin vdd 0 pad

xdut vdd 0 pin ibias en hys0 hys1 out pol gelid_window

* output loads
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f
xloadpol pol 0 0 vload vload loadpol sky130_fd_sc_hd__inv_1
cloadpol pol 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save pin out pol vdd xdut.ref

* one run a code, each with its own enable
foreach code 0 1 2 3
  alterparam hys=$code
  reset
  tran 10n $&stop 0 0.1u
  wrdata code{$code}.txt v(pin) v(out) v(pol) v(vdd) v(xdut.ref)
end
.endc
.end
