gelid-window, pin capacitance with the pad at 0 V
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param frequency=100k

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n
ven en 0 {vdd}

* pin held at 0 V with a small-signal drive
vpin pin 0 dc 0 ac 1
xpad pin vdd 0 pad

* hysteresis code
vhys0 hys0 0 {vdd*bit0}
vhys1 hys1 0 {vdd*bit1}

xdut vdd 0 pin ibias en hys0 hys1 out pol gelid_window
cload out 0 10f
cloadpol pol 0 10f

.control
set num_threads=1
op
let ibias_below_vdd_v = v(vdd) - v(ibias)
let upper_tail_headroom_v = v(vdd) - v(xdut.xupper.tail)
print ibias_below_vdd_v upper_tail_headroom_v

ac lin 1 100k 100k
let pin_cap_pf = -imag(i(vpin))/(2*pi*100e3)*1e12
print pin_cap_pf
.endc
.end
