gelid-window, output gates through all eight input states
.include ../cells/gw_and.sp

.param vdd=1.8

* supplies
vdd vdd 0 {vdd}

* inputs count up every 2 us, with the comparators' slow edges on lo and hi
ven en 0 pwl(0 0 8u 0 8.01u {vdd})
vlo lo 0 pulse(0 {vdd} 4u 100n 100n 3.9u 8u)
vhi hi 0 pulse(0 {vdd} 2u 100n 100n 1.9u 4u)

xdut vdd 0 en lo hi out pol gw_and

* output loads
xload out 0 0 vdd vdd loadout sky130_fd_sc_hd__inv_1
cload out 0 10f
xloadpol pol 0 0 vdd vdd loadpol sky130_fd_sc_hd__inv_1
cloadpol pol 0 10f

.control
set num_threads=1
save out pol vdd
tran 1n 16u 0 10n

* sample each state near its end
* only en, lo and hi all high may give a high out, and only en and lo both high a high pol
let errors = 0
let pol_errors = 0
let state = 0
while state < 8
  let moment = (state + 0.9)*2e-6
  meas tran sample find v(out) at=$&moment
  let high = sample gt 0.5*v(vdd)[0]
  let wanted = state eq 7
  let errors = errors + abs(high - wanted)
  meas tran pol_sample find v(pol) at=$&moment
  let pol_high = pol_sample gt 0.5*v(vdd)[0]
  let pol_wanted = state ge 6
  let pol_errors = pol_errors + abs(pol_high - pol_wanted)
  let state = state + 1
end
print errors pol_errors
.endc
.end
