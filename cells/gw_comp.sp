.subckt gw_comp vdd vss en vbp vbc inp inn out

* enable inverter
* longer than minimum to cut its leakage
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascoded tail
* three master widths for 0.3 uA, since the trip delay falls only as the square root of the tail current
xtail tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xtailc tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* input pair, wells on the tail
* 20 um2 each for 1.3 mV of threshold mismatch, wide and short to keep the tail low at 0.2 V common mode
xinp a inp tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn b inn tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* diode loads
* 6 um2 each, small because their gates set the trip delay, yet large enough to keep the midpoint within 9 mV at 3 sigma
xloada a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb b b vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
* 15% wider than the diodes for about 20 mV of hysteresis at 27 C
xcrossa a b vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=3 ad=0.67 as=0.67 pd=5.18 ps=5.18
xcrossb b a vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=3 ad=0.67 as=0.67 pd=5.18 ps=5.18

* second stage
* short and small on node a, yet it sinks several times the load once node a is up
xgain out a vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.1 uA load at the master's size, its cascode narrow to keep the output node light
xloadx loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadc out vbc loadx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* disable pull-down
* minimum size sinks far more than the load, which is off when disabled anyway
xoff out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up hold
* out is held low until node b carries current, because at enable the output load comes up before the tail has charged the pair's well and out would pulse
* a quarter of the master current, against a sense device that sinks far more once node b is up
xholdload hold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xholdsense hold b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gw_comp
