.subckt gw_bias vdd vss ibias en vbp vbc

* enable inverter
* longer than minimum to cut its leakage
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* master diode
* four 5 um fingers, wide and short, so 100 nA needs no more than 1.0 V below vdd at slow_cold
* every mirror is written finger by finger as drawn, because a 5 um finger and one wide device fall in different model bins
xmaster1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmaster2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmaster3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmaster4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbp pass gate and pull-ups
* ibias keeps flowing when disabled, so the mirror gate is cut from it and pulled to vdd
* minimum switches, since they carry no current once the gates have settled
xpassn ibias en vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassp ibias enb vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode bias branch
* one master finger, 25 nA, turned into an nmos sink for the vbc diode
xcopy nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink vbc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow long hvt diode sits about 0.2 V deeper than the master, which leaves the mirror drains that much headroom
xcascdiode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbc vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gw_bias
