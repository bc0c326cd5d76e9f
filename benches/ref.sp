gelid-window, reference divider alone from enable to settling
.include ../cells/gw_ref.sp

.param vdd=1.8

* supply, and enable rising at 5 us
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})

xdut vdd 0 en ref gw_ref

* upper comparator's input gate, source and well near its tail voltage
vtail tail 0 {vdd-0.9}
xinput1 0 ref tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput2 0 ref tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput3 0 ref tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinput4 0 ref tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1

* enabled operating point
* this resistor can give a false operating point of hundreds of volts, so REF is judged here before the transient
op
let ref_op_v = v(ref)
let op_error = abs(v(ref)*9/v(vdd) - 1)
print ref_op_v
* a REF far from VDD/9 is judged from the operating point, and the transient is not run
if op_error > 0.05
  let ref_error_pct = (v(ref)*9/v(vdd) - 1)*100
  print ref_error_pct
else
  save ref en vdd
  tran 10n 40u 0 20n

  * settled value and ratio
  meas tran ref_settled avg v(ref) from=38u to=40u
  let ref_error_pct = (ref_settled*9/v(vdd)[0] - 1)*100

  * settling from the enable edge to the last exit from the 1 mV band
  let half = v(vdd)[0]/2
  meas tran enable_time when v(en)=$&half rise=1
  let ref_distance = abs(v(ref) - ref_settled)
  meas tran band_time when ref_distance=1e-3 cross=last
  let ref_settle_us = (band_time - enable_time)*1e6
  print ref_error_pct ref_settle_us
end
.endc
.end
