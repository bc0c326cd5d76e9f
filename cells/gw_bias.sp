.subckt gw_bias vdd vss ibias en vbc

* master diode
* two 5 um fingers, wide and short, which hold 100 nA 1.02 V below vdd at slow_cold in the bias bench
* 50 nA a finger doubles every mirror, and two more fingers are drawn beside them as dummies
* every mirror is written finger by finger as drawn, because a 5 um finger and one wide device fall in different model bins
* its gate is every mirror's vbp, and stays settled while EN is low, since IBIAS flows anyway and the branches are cut where they run
xmaster1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmaster2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias branch
* two master fingers, 100 nA, turned into an nmos sink for the vbc diode
* the larger this current, the sooner the cascode gates come down from the rail after enable
xcopy1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcopy2 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkref nbias nbias sinks vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink vbc nbias sinks vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two narrow long hvt diode fingers sit about 0.2 V deeper than the master, which keeps the mirror drains out of triode under the cascodes
xcascdiode1 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascdiode2 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable
* the sinks' common source opens and vbc rises to vdd, which turns off every cascoded branch of the comparators
xswitch sinks en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffbc vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gw_bias
