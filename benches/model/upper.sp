gelid-window model, upper comparator trip points, delays and noise
.include header.spice
.include cells.spice

* hysteresis code, stepped through 0 to 3 in the control section
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}

* the input holds below the trip, ramps up, holds above and ramps back
* the trip ramp spans each side of the threshold what the code's hysteresis and 15 mV of offset need
.param centre={vdd/9} slope=500 hold=20u
.param span={hys < 2 ? 35m : 120m}
.param delays=0 below={delays > 0 ? 0.6 : span} above={delays > 0 ? 0.8 : span}
.param stop={2*hold + 2*(below + above)/slope}
.csparam stop={stop}

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 100n
ven en 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})

* drive through a low resistance
vdrive drive 0 dc {centre} ac 1 pwl(0 {centre-below} {hold} {centre-below} {hold+(below+above)/slope} {centre+above}
+ {2*hold+(below+above)/slope} {centre+above} {2*hold+2*(below+above)/slope} {centre-below})
rdrive drive pin 1k

xbias vdd 0 ibias en vbc gw_bias
xref vdd 0 en ref gw_ref
* hysteresis code, set before enable rises
* the dc value gives op and noise the code, where the pwl alone would give them code 0
vhys0 hys0 0 dc {vdd*bit0} pwl(0 0 0.5u 0 0.51u {vdd*bit0})
vhys1 hys1 0 dc {vdd*bit1} pwl(0 0 0.5u 0 0.51u {vdd*bit1})

xupper vdd 0 en hys0 hys1 ibias vbc ref pin hi gw_comp
xand vdd 0 en vdd hi out pol gw_and

* small-signal probe of the divider's impedance
iprobe 0 ref dc 0 ac 0

* output load
vload vload 0 {vdd}
xload out 0 0 vload vload loadout sky130_fd_sc_hd__inv_1
cload out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save pin hi ref out vdd

* each hysteresis code in turn
foreach code 0 1 2 3
  alterparam hys=$code

  * trip points from a ramp of 0.5 mV/us
  alterparam delays=0
  alterparam slope=500
  reset
  tran 10n $&stop 0 0.1u
  wrdata upper_code{$code}_trips.txt v(pin) v(hi) v(out) v(vdd)

  * delays from ramps of 30, 70 and 160 mV/us from 0.6 V below the threshold to 0.8 V above it
  alterparam delays=1
  alterparam slope=30e3
  reset
  tran 1n 140u 0 20n
  wrdata upper_code{$code}_slope30.txt v(pin) v(hi) v(out) v(vdd)

  alterparam slope=70e3
  reset
  tran 1n 80u 0 20n
  wrdata upper_code{$code}_slope70.txt v(pin) v(hi) v(out) v(vdd)

  alterparam slope=160e3
  reset
  tran 1n 60u 0 20n
  wrdata upper_code{$code}_slope160.txt v(pin) v(hi) v(out) v(vdd)

  * input noise with the input at the threshold
  op
  noise v(xupper.a, xupper.b) vdrive dec 20 50 1meg
  let input_noise_code{$code} = inoise_total
  print input_noise_code{$code}
end

* divider noise and impedance at REF, at the specified code
alterparam hys=1
reset
op
noise v(ref) vdrive dec 20 50 1meg
let reference_noise_v = onoise_total
print reference_noise_v

alter vdrive acmag=0
alter iprobe acmag=1
ac lin 1 10 10
let reference_resistance = real(v(ref))
print reference_resistance
ac lin 1 10meg 10meg
let reference_capacitance = -1/(2*pi*10e6*imag(v(ref)))
print reference_capacitance
.endc
.end
