.subckt dowsecv vdd vss vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0
xcore vdd vss vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 ota_out ota_out dowsecv_core
.ends dowsecv

* the ota output pin and the net it drives are separate ports here, so that the loop bench can
* break the loop between them; dowsecv joins them
.subckt dowsecv_core vdd vss vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 ota_drive ota_out

xphase vdd vss clk ibias rst rst_b clamp clamp_b hold hold_b pr pr_b pt pt_b phase_generator
xexcitation vdd vss vp vn top bot trim pr pr_b pt pt_b offset5 excitation
xota vdd vss ibias vcom mass ota_drive ota
xarray vdd vss mass ota_out trim rst rst_b gain4 gain3 gain2 gain1 gain0 offset4 offset3 offset2 offset1 offset0
+ cap_array
xsample vdd vss vcom ota_out out clamp clamp_b hold hold_b cds_sample_hold

* estimated wire loads between the blocks; the drawn cap_array carries its own, so the nets
* that enter it keep only their share outside it
cw_mass mass vss 60f
cw_ota_out ota_out vss 200f
cw_trim trim vss 90f
cw_top top vss 100f
cw_bot bot vss 100f
cw_out out vss 100f
cw_rst rst vss 55f
cw_rst_b rst_b vss 55f
cw_clamp clamp vss 40f
cw_clamp_b clamp_b vss 40f
cw_hold hold vss 40f
cw_hold_b hold_b vss 40f
cw_pr pr vss 60f
cw_pr_b pr_b vss 60f
cw_pt pt vss 60f
cw_pt_b pt_b vss 60f
cw_ibias ibias vss 50f

.ends dowsecv_core
