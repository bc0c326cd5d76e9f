.subckt gw_ref vdd vss en ref

* enable inverter
* longer than minimum to cut its leakage
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable switch
* at the top, so ref falls to vss when disabled, which keeps the upper pair's gates within 1.98 V of its well with pin at its negative clamp and gives no false pulse while ref settles after enable
Xswitch1 top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.58 ps=6.58 $ four fingers, about 1 kohm, 0.1 % of a unit
Xswitch2 top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.58 ps=6.58
Xswitch3 top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.58 ps=6.58
Xswitch4 top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.58 ps=6.58

* nine equal units
* ngspice drops the model's tc1 and tc2 on this resistor, so the simulated divider current stays flat over temperature.
Xunit1 top tap1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14 $ 1 mohm at tt 27 c, narrowest width the model fits without its current-crowding term
Xunit2 tap1 tap2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit3 tap2 tap3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit4 tap3 tap4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit5 tap4 tap5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit6 tap5 tap6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit7 tap6 tap7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit8 tap7 ref vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14
Xunit9 ref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=317.14 $ equal units hold ref at vdd/9

* filter
Xfilter ref vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pf, bottom plate on vss

.ends gw_ref
