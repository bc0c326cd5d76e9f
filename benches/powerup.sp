gelid-window, supply ramped from 0 to 1.62 V in 1 ms under a live 220 V line
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.62
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param vpeak={220*sqrt(2)} frequency=50 rext=940k

* supply ramp, with enable and bias following it
* the line peaks 0.5 ms into the ramp, while the supply is still below 1 V
vdd vdd 0 pwl(0 0 1m {vdd} 3m {vdd})
vload vload 0 pwl(0 0 1m {vdd} 3m {vdd})
ven en 0 pwl(0 0 1m {vdd} 3m {vdd})
ibias ibias 0 100n

* line
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 {90 - 360*frequency*0.5m})
rext mains pin {rext}
xpad pin vdd 0 pad

* hysteresis code, following the supply as enable does
vhys0 hys0 0 pwl(0 0 1m {vdd*bit0} 3m {vdd*bit0})
vhys1 hys1 0 pwl(0 0 1m {vdd*bit1} 3m {vdd*bit1})

xdut vdd 0 pin ibias en hys0 hys1 out pol gelid_window

* output load
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f
xloadpol pol 0 0 vload vload loadpol sky130_fd_sc_hd__inv_1
cloadpol pol 0 10f

.control
set num_threads=1
save pin out vdd vdd#branch
* a 0.25 us step limit keeps a short output glitch visible
tran 10n 3m 0 0.25u

* current into the supply through the pad
meas tran supply_current_ramp avg i(vdd) from=0 to=1m
let backfeed_average_ua = supply_current_ramp*1e6
let backfeed_peak_ua = vecmax(i(vdd))*1e6
let out_max_v = vecmax(v(out))
let pin_max_v = vecmax(v(pin))
print backfeed_average_ua backfeed_peak_ua out_max_v pin_max_v
.endc
.end
