.subckt gw_clamp pin vss

* positive clamp
Xupper pin pin middle vss sky130_fd_pr__nfet_01v8 w=28 l=0.18 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ w/l 156 holds pin to 1.80 v at 331 ua in slow_cold, short l keeps the gate small
Xlower middle middle vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.18 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ matches the upper device

* negative clamp
* rs_int gives the kit's 981 ohm um2 of series resistance. Its default comes to about 1e-10 ohm when area is in um2.
Xdiode vss pin sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=13 rs_int=981 $ 2.5 by 4 um holds pin to -0.87 v at 331 ua in slow_cold, small to keep the pin capacitance down

.ends gw_clamp
