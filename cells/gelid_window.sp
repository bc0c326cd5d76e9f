.include gw_clamp.sp
.include gw_bias.sp
.include gw_ref.sp
.include gw_comp.sp
.include gw_and.sp

.subckt gelid_window vdd vss pin ibias en hys0 hys1 out pol
xclamp pin vss gw_clamp
xbias vdd vss ibias en vbc gw_bias
xref vdd vss en ref gw_ref
xlower vdd vss en hys0 hys1 ibias vbc pin vss lo gw_comp
xupper vdd vss en hys0 hys1 ibias vbc ref pin hi gw_comp
xand vdd vss en lo hi out pol gw_and

.ends gelid_window
