gelid-window model, pin current and capacitance with the pad
.include header.spice
.include cells.spice
.include top.spice
.include pad.sp

* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n
ven en 0 {vdd}

* pin driven by a source, with a small-signal drive for the capacitance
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
set wr_singlescale
set wr_vecnames
set numdgt=15

* operating point
* the divider's resistor can give a false operating point of hundreds of volts, so REF is printed and judged
op
let reference_v = v(xdut.ref)
print reference_v

* current into the pin over its whole swing
dc vpin -1.0 2.3 5m
let pin_current = -i(vpin)
wrdata current.txt pin_current

* capacitance at a few pin voltages around the two thresholds
foreach level -0.2 -0.1 0 0.05 0.1 0.15 0.2 0.25 0.3 0.4
  alter vpin dc = $level
  ac lin 1 100k 100k
  let capacitance = -imag(i(vpin))/(2*pi*100e3)
  echo pin_capacitance $level $&capacitance
end
.endc
.end
