.subckt gw_clamp pin vss

* positive clamp
* four fingers of 7 um a device, w/l 156 in all, hold pin to 1.83 v at the 400 ua largest pin current in slow_cold
* short l keeps the gate small, since the upper gates load pin
Xupper1 pin pin middle vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xupper2 pin pin middle vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xupper3 pin pin middle vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xupper4 pin pin middle vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xlower1 middle middle vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xlower2 middle middle vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xlower3 middle middle vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37
Xlower4 middle middle vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.18 ad=1.3 as=1.3 pd=7.37 ps=7.37

* negative clamp
* magic extracts the diode with area and perimeter only, so its series resistance is a drawn poly resistor that the schematic and the extraction share
* the resistor's body marker covers all the poly between its contact rows, so l is the drawn length
Xdiode vss cathode sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=13 $ 2.5 by 4 um, small to keep the pin capacitance down
Xseries pin cathode sky130_fd_pr__res_generic_po w=3 l=6 $ 96 ohm at tt, 3 um wide for the 400 ua peak

.ends gw_clamp
