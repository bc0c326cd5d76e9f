* diodes sized in the standard-cell form, which the kit reads as um2 and um at scale=1u

.subckt pad_wrong vdd vss pin
xesd vss pin sky130_fd_pr__diode_pw2nd_05v5 area=1e12 perim=4e6
xcell vss pin sky130_fd_pr__diode_pw2nd_05v5 area=4.347e+11 perim=2.64
xmega pin vdd sky130_fd_pr__diode_pd2nw_05v5 area=1meg
+ perim={2 * 2e6}
cpad pin vss 1p
.ends pad_wrong
