* diodes sized in um2 and um

.subckt pad_right vdd vss pin
xlow vss pin sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=28.3
xhigh pin vdd sky130_fd_pr__diode_pd2nw_05v5 area = 50 perim = 28.3
xsplit vss pin sky130_fd_pr__diode_pw2nd_05v5 area={5*10}
+ perim={2*(5+10)}
xsmall vss pin sky130_fd_pr__diode_pw2nd_05v5 area=0.5 perim=3 $ area=1e12 in a comment is ignored
* xold vss pin sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
cpad pin vss 1p
.ends pad_right

.control
echo sky130_fd_pr__diode_pw2nd_05v5 area=1e12
.endc
