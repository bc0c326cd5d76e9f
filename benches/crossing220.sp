gelid-window, one falling and one rising crossing at 220 V rms 50 Hz through 940 kOhm
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param vpeak={220*sqrt(2)} frequency=50 rext=940k
* each run puts its crossing 100 us after the start, and the second run shifts the line by half a period
.param phase=178.2
* package and board capacitance at PIN beyond the pad
.param cboard=0
* -1 for the falling crossing and 1 for the rising one
.param sense=-1

* output edge windows
* the pin passes ground Rext (1.23 pF + cboard) after the line crossing, and REF earlier or later by VDD/9 over
* the line slope, and each output edge follows its pass by 0.3 to 0.65 us at every corner
* the window after ground closes before PIN reaches -0.1 V on a falling line, about 1 us after ground, where short
* steps stall on the clamp diode's charge step
* an output edge read across a step longer than 5 ns fails the edge resolution rows
.param tick=5n opens=0.15u closes=0.8u
.param slope={8*atan(1)*frequency*vpeak} ground={100u + rext*(1.23p + cboard)} reference={ground + sense*vdd/9/slope}
.param ticks={floor((closes - opens)/(3*tick))}

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* line, resistor and pad
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 {phase})
rext mains pin {rext}
xpad pin vdd 0 pad
cboard pin 0 {cboard}

* breakpoints every tick in each edge window, where the 50 ns step limit would step across the edge
vground ground_ticks 0 pulse(0 1 {ground + opens} {tick} {tick} {tick} {3*tick} {ticks})
rground ground_ticks 0 1k
vreference reference_ticks 0 pulse(0 1 {reference + opens} {tick} {tick} {tick} {3*tick} {ticks})
rreference reference_ticks 0 1k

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
save mains pin xdut.lo xdut.hi out pol vdd

* falling crossing
* a step limit of 20 ns or less stalls at slow_cold on the clamp diode's inner node, so the limit stays at 50 ns
* and the edge windows' breakpoints resolve the output edges
tran 1n 200u 0 50n
wrdata falling.txt v(mains) v(pin) v(xdut.lo) v(xdut.hi) v(out) v(pol) v(vdd)

* rising crossing
alterparam phase=358.2
alterparam sense=1
reset
tran 1n 200u 0 50n
wrdata rising.txt v(mains) v(pin) v(xdut.lo) v(xdut.hi) v(out) v(pol) v(vdd)
.endc
.end
