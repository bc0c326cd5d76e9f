gelid-window model, lower comparator trip points of one mismatch sample at every hysteresis code
.include header.spice
.include cells.spice

* hysteresis code, stepped through 0 to 3 in the control section
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}

* the trip ramp of the lower comparator's deck, 0.5 mV/us each way at code 01, whose trip points set the allowance at PIN
* the other codes, whose samples give only their hysteresis spread, ramp at 1 mV/us to save run time
.param centre=0 slope={hys == 1 ? 500 : 1000} hold=20u
.param span={hys < 2 ? 35m : 120m}
.param stop={2*hold + 4*span/slope}
.csparam stop={stop}

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* drive through a low resistance
vdrive drive 0 pwl(0 {centre-span} {hold} {centre-span} {hold+2*span/slope} {centre+span}
+ {2*hold+2*span/slope} {centre+span} {2*hold+4*span/slope} {centre-span})
rdrive drive pin 1k

xbias vdd 0 ibias en vbc gw_bias
* hysteresis code, set before enable rises
vhys0 hys0 0 pwl(0 0 0.5u 0 0.51u {vdd*bit0})
vhys1 hys1 0 pwl(0 0 0.5u 0 0.51u {vdd*bit1})

xlower vdd 0 en hys0 hys1 ibias vbc pin 0 lo gw_comp
xand vdd 0 en lo vdd out pol gw_and

* output load
vload vload 0 {vdd}
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save pin lo out vdd

* each hysteresis code in turn
* alterparam and reset keep the sample's mismatch, so every code sees the same part
foreach code 0 1 2 3
  alterparam hys=$code
  reset
  tran 10n $&stop 0 0.1u
  wrdata trips_code{$code}.txt v(pin) v(lo) v(out) v(vdd)
end
.endc
.end
