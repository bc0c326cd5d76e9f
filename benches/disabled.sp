gelid-window, disabled with the 220 V line live
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param vpeak={220*sqrt(2)} frequency=50 rext=940k

* supplies and bias, enable held low
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0)

* one line cycle from the positive peak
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
save pin out pol vdd#branch xdut.ref xdut.xlower.tail xdut.xupper.tail
* a 0.25 us step limit keeps a short output glitch visible
tran 10n 20m 0 0.25u

* supply current and outputs
meas tran supply_current avg i(vdd) from=0 to=20m
let idd_disabled_ua = -supply_current*1e6
let out_max_v = vecmax(v(out))
let pol_max_v = vecmax(v(pol))
print idd_disabled_ua out_max_v pol_max_v

* gate to well of the four input devices
let lower_inp_gate_well_v = vecmax(abs(v(pin) - v(xdut.xlower.tail)))
let lower_inn_gate_well_v = vecmax(abs(v(xdut.xlower.tail)))
let upper_inp_gate_well_v = vecmax(abs(v(xdut.ref) - v(xdut.xupper.tail)))
let upper_inn_gate_well_v = vecmax(abs(v(pin) - v(xdut.xupper.tail)))
print lower_inp_gate_well_v lower_inn_gate_well_v upper_inp_gate_well_v upper_inn_gate_well_v
.endc
.end
