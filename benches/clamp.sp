gelid-window, clamp alone at the line peaks and at the top of the window
.include ../cells/gw_clamp.sp

.param vdd=1.8

* positive and negative peak current at the largest pin current, 400 uA
ipositive 0 pinpositive 400u
xpositive pinpositive 0 gw_clamp
inegative pinnegative 0 400u
xnegative pinnegative 0 gw_clamp

* leakage at 0.2 V
vwindow pinwindow 0 0.2
xwindow pinwindow 0 gw_clamp

* supply for the corner check only
vdd vdd 0 {vdd}
rdd vdd 0 1meg

.control
set num_threads=1
op
let clamp_positive_v = v(pinpositive)
let clamp_negative_v = v(pinnegative)
let clamp_leakage_na = -i(vwindow)*1e9
print clamp_positive_v clamp_negative_v clamp_leakage_na
.endc
.end
