.subckt gw_comp vdd vss en hys0 hys1 vbp vbc inp inn out

* enable inverter
* longer than minimum to cut its leakage
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascoded tail
* eighteen fingers of the bias master's 5 um unit for about 0.85 uA in the bias bench, twice the current that the 1.5 uA budget allowed, which buys back the delay of the larger loads
* every mirror is written finger by finger as drawn, because a 5 um finger and one wide device fall in different model bins
xtail1 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail2 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail3 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail4 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail5 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail6 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail7 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail8 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail9 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail10 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail11 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail12 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail13 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail14 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail15 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail16 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail17 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail18 tailx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc1 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc2 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc3 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc4 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc5 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc6 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc7 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc8 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtailc9 tail vbc tailx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, wells on the tail
* four 5 um fingers each, 20 um2 a side for 1.3 mV of threshold mismatch, wide and short to keep the tail low at 0.2 V common mode
xinp1 a inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp2 a inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp3 a inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp4 a inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn1 b inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn2 b inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn3 b inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn4 b inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* diode loads
* one 7.6 um2 finger each, since each trip point moves with the threshold difference of a diode and the cross-coupled device on its gate
* 2.5 times the former area holds the hysteresis at 3 sigma above half its nominal value at every code
xloada a a vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=5.4 ad=0.41 as=0.41 pd=3.38 ps=3.38
xloadb b b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=5.4 ad=0.41 as=0.41 pd=3.38 ps=3.38

* cross-coupled pair
* 15% wider than the diodes for about 20 mV of hysteresis at 27 C, both widths in one model bin
xcrossa a b vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=5.4 ad=0.47 as=0.47 pd=3.8 ps=3.8
xcrossb b a vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=5.4 ad=0.47 as=0.47 pd=3.8 ps=3.8

* hysteresis code inverters
xcode0p hys0b hys0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcode0n hys0b hys0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcode1p hys1b hys1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcode1n hys1b hys1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switched cross-coupled fingers, on while hys0 is low, for half as much hysteresis again
* each gate is switched rather than its source, so that an idle finger loads a and b with its drain alone
xlowa a lowgateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowpassa lowgatea hys0b a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowoffa lowgatea hys0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowb b lowgatea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowpassb lowgateb hys0b b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlowoffb lowgateb hys0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switched cross-coupled fingers, on while hys1 is high, for about six times the hysteresis
* short, since their strength sets codes 10 and 11, whose mismatch spread is small beside 120 mV
* 0.9 um keeps code 10's trip points within the 90 mV that the code bench can ramp above the pad diode's charge step
xhigha a highgatea vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.26 as=0.26 pd=2.38 ps=2.38
xhighpassa highgatea hys1 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhighoffa highgatea hys1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhighb b highgateb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.26 as=0.26 pd=2.38 ps=2.38
xhighpassb highgateb hys1 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhighoffb highgateb hys1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage
* two 0.75 um fingers, narrow so that node a falls less far to release out and carries less of out's swing as Miller charge
xgain1 out a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
xgain2 out a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
* 0.4 uA load in eight master fingers for a faster rising out, its cascode one finger to keep the output node light
xloadx1 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx2 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx3 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx4 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx5 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx6 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx7 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadx8 loadx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadc out vbc loadx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* disable pull-down
* minimum size sinks far more than the load, which is off when disabled anyway
xoff out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up hold
* out is held low until node b carries current, because at enable the output load comes up before the tail has charged the pair's well and out would pulse
* one master finger, 50 nA, against a sense device that sinks far more once node b is up
xholdload hold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xholdsense hold b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends gw_comp
