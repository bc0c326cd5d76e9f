gelid-window, enable rising and falling near one falling crossing at 220 V rms 50 Hz through 940 kOhm and at 110 V rms 60 Hz through 470 kOhm
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
* line case, 220 for 220 V rms 50 Hz through 940 kOhm or 110 for 110 V rms 60 Hz through 470 kOhm
.param line=220
.param frequency={line == 220 ? 50 : (line == 110 ? 60 : 0)}
.param rext={line == 110 ? 470k : 940k}
* the line crosses zero falling 100 us after the start
.param crossing=100u
.param phase={180-360*frequency*crossing}
* en rises lead before the crossing and falls at fall
* the rise starts 10 ns early, so that EN crosses VDD/2 just before its full lead
* make startup sets lead for the first two runs, which take the start-up time
.param lead=20u fall=1
.param rise={crossing-lead-10n}

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 {rise} 0 {rise + 10n} {vdd} {fall} {vdd} {fall + 10n} 0)

* line, resistor and pad
vmains mains 0 sin(0 {line*sqrt(2)} {frequency} 0 0 {phase})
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
set wr_singlescale
set wr_vecnames
set numdgt=15
save mains en out pol vdd

* enable at the start-up time
tran 1n 130u 0 50n
wrdata startup_220.txt v(mains) v(en) v(out) v(pol) v(vdd)
alterparam line=110
reset
tran 1n 130u 0 50n
wrdata startup_110.txt v(mains) v(en) v(out) v(pol) v(vdd)

* enable 50 us before the crossing, the settled pulse of each line case
alterparam lead=50u
reset
tran 1n 130u 0 50n
wrdata lead50_110.txt v(mains) v(en) v(out) v(pol) v(vdd)
alterparam line=220
reset
tran 1n 130u 0 50n
wrdata lead50_220.txt v(mains) v(en) v(out) v(pol) v(vdd)

* enable 5 us before the crossing
alterparam lead=5u
reset
tran 1n 130u 0 50n
wrdata lead5_220.txt v(mains) v(en) v(out) v(pol) v(vdd)
alterparam line=110
reset
tran 1n 130u 0 50n
wrdata lead5_110.txt v(mains) v(en) v(out) v(pol) v(vdd)

* enable inside the pulse, 0.5 us after the crossing
alterparam lead=-0.5u
reset
tran 1n 130u 0 50n
wrdata inside_110.txt v(mains) v(en) v(out) v(pol) v(vdd)
alterparam line=220
reset
tran 1n 130u 0 50n
wrdata inside_220.txt v(mains) v(en) v(out) v(pol) v(vdd)

* enable falling inside the pulse, 0.5 us after the crossing
alterparam lead=99u
alterparam fall=100.5u
reset
tran 1n 130u 0 50n
wrdata falling_220.txt v(mains) v(en) v(out) v(pol) v(vdd)
alterparam line=110
reset
tran 1n 130u 0 50n
wrdata falling_110.txt v(mains) v(en) v(out) v(pol) v(vdd)
.endc
.end
