gelid-window, substrate injection collected by the n-type junctions of every block
.include ../cells/gelid_window.sp
.include pad.sp

.param vdd=1.8
* hysteresis code, 1 for the specified hysteresis
.param hys=1 bit0={hys-2*floor(hys/2)} bit1={floor(hys/2)}
.param vpeak={220*sqrt(2)} frequency=50 rext=940k
.param fraction=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias ibias 0 100n
ven en 0 pwl(0 0 1u 0 1.01u {vdd})

* one line cycle from the positive peak
vmains mains 0 sin(0 {vpeak} {frequency} 0 0 90)
rext mains pin {rext}
xpad pin vdd 0 pad

* hysteresis code, set before enable rises
vhys0 hys0 0 pwl(0 0 0.5u 0 0.51u {vdd*bit0})
vhys1 hys1 0 pwl(0 0 0.5u 0 0.51u {vdd*bit1})

xdut vdd 0 pin ibias en hys0 hys1 out pol gelid_window

* drawn areas in um2 of the n-type junctions at a positive potential, a set for each block
* wells are the n-well area of each node and drains the nfet diffusion on each node, from Magic's extraction of each drawn block
* the enable inverters' outputs, the bias sinks' common source and the idle code gates sit at ground while enabled at code 01 and are left out
.param bias_well=175.88 bias_nbias=2.380 bias_vbc=2.090
.param ref_well=73.15
.param comp_tail=121.91 comp_well=643.93 comp_a=1.308 comp_b=1.308 comp_hold=0.720 comp_out=0.606 comp_code=0.137
.param and_well=42.36 and_nand=0.290 and_stack1=0.336 and_stack2=0.336 and_out=0.273
.param and_polnand=0.145 and_polstack=0.168 and_pol=0.273
.param bias_total={bias_well + bias_nbias + bias_vbc}
.param comp_total={comp_tail + comp_well + comp_a + comp_b + comp_hold + comp_out + comp_code}
.param and_total={and_well + and_nand + and_stack1 + and_stack2 + and_out + and_polnand + and_polstack + and_pol}
.param total={bias_total + ref_well + 2*comp_total + and_total}

* line current while the pin is negative, in uA
belectrons electrons 0 v={1e6*max(0, (v(pin) - v(mains))/rext)}
.param share={1e-6*fraction/total}

* bench-only collection currents, each junction taking the share of its area
bbias_well vdd 0 i={share*bias_well*v(electrons)}
bbias_nbias xdut.xbias.nbias 0 i={share*bias_nbias*v(electrons)}
bbias_vbc xdut.vbc 0 i={share*bias_vbc*v(electrons)}

bref_well vdd 0 i={share*ref_well*v(electrons)}

blower_tail xdut.xlower.tail 0 i={share*comp_tail*v(electrons)}
blower_well vdd 0 i={share*comp_well*v(electrons)}
blower_a xdut.xlower.a 0 i={share*comp_a*v(electrons)}
blower_b xdut.xlower.b 0 i={share*comp_b*v(electrons)}
blower_hold xdut.xlower.hold 0 i={share*comp_hold*v(electrons)}
blower_out xdut.lo 0 i={share*comp_out*v(electrons)}
blower_code xdut.xlower.hys1b 0 i={share*comp_code*v(electrons)}

bupper_tail xdut.xupper.tail 0 i={share*comp_tail*v(electrons)}
bupper_well vdd 0 i={share*comp_well*v(electrons)}
bupper_a xdut.xupper.a 0 i={share*comp_a*v(electrons)}
bupper_b xdut.xupper.b 0 i={share*comp_b*v(electrons)}
bupper_hold xdut.xupper.hold 0 i={share*comp_hold*v(electrons)}
bupper_out xdut.hi 0 i={share*comp_out*v(electrons)}
bupper_code xdut.xupper.hys1b 0 i={share*comp_code*v(electrons)}

band_well vdd 0 i={share*and_well*v(electrons)}
band_nand xdut.xand.nand 0 i={share*and_nand*v(electrons)}
band_stack1 xdut.xand.stack1 0 i={share*and_stack1*v(electrons)}
band_stack2 xdut.xand.stack2 0 i={share*and_stack2*v(electrons)}
band_out out 0 i={share*and_out*v(electrons)}
band_polnand xdut.xand.polnand 0 i={share*and_polnand*v(electrons)}
band_polstack xdut.xand.polstack 0 i={share*and_polstack*v(electrons)}
band_pol pol 0 i={share*and_pol*v(electrons)}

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
save mains pin out pol vdd vdd#branch v.xpad.vesd#branch
* a 0.25 us step limit keeps any gap between two output pulses visible, since ngspice can step across an output edge
tran 10n 20m 0 0.25u
wrdata line.txt v(mains) v(pin) v(out) v(pol) v(vdd) i(vdd) i(v.xpad.vesd)
.endc
.end
