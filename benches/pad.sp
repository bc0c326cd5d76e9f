.subckt pad pin vdd vss

* bond pad
Cpad pin vss 1p

* esd diodes
* rs_int gives the kit's series resistance per um2. Its default comes to about 1e-10 ohm when area is in um2, and a line transient then stops with timestep too small as pin swings negative.
Xdown vss pin sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=28.3 rs_int=981
Xup pin esd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=28.3 rs_int=600

* current from pin into vdd through the upper diode
vesd esd vdd 0

.ends pad
