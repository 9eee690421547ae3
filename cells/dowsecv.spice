* estimated wire loads between the blocks, placed by the model's block benches too; the drawn
* cap_array, ota and cds_sample_hold carry their own, so the nets that enter them keep only their
* share outside them
.param wire_mass=40f wire_ota_out=120f wire_trim=90f wire_top=100f wire_bot=100f wire_out=90f wire_rst=55f wire_rst_b=55f wire_clamp=36f wire_clamp_b=36f wire_hold=36f wire_hold_b=36f wire_pr=60f wire_pr_b=60f wire_pt=60f wire_pt_b=60f wire_ibias=40f
+ wire_top_ref_b=60f wire_bot_ref=60f wire_top_pull=40f wire_bot_pull=40f wire_top_return_b=40f wire_bot_return=40f

.subckt dowsecv vdd vss vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down
xcore vdd vss vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down ota_out ota_out dowsecv_core
.ends dowsecv

* the ota output pin and the net it drives are separate ports here, so that the loop bench can
* break the loop between them; dowsecv joins them
.subckt dowsecv_core vdd vss vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down ota_drive ota_out

xphase vdd vss clk ibias rst rst_b clamp clamp_b hold hold_b pr pr_b pt pt_b self_test self_test_down
+ top_ref_b bot_ref top_pull bot_pull top_return_b bot_return phase_generator
xexcitation vdd vss vp vn top bot trim pr pr_b pt pt_b offset5 top_ref_b bot_ref top_pull bot_pull top_return_b
+ bot_return excitation
xota vdd vss ibias vcom mass ota_drive ota
xarray vdd vss mass ota_out trim rst rst_b gain4 gain3 gain2 gain1 gain0 offset4 offset3 offset2 offset1 offset0
+ cap_array
xsample vdd vss vcom ota_out out clamp clamp_b hold hold_b cds_sample_hold

* wire loads
cw_mass mass vss {wire_mass}
cw_ota_out ota_out vss {wire_ota_out}
cw_trim trim vss {wire_trim}
cw_top top vss {wire_top}
cw_bot bot vss {wire_bot}
cw_out out vss {wire_out}
cw_rst rst vss {wire_rst}
cw_rst_b rst_b vss {wire_rst_b}
cw_clamp clamp vss {wire_clamp}
cw_clamp_b clamp_b vss {wire_clamp_b}
cw_hold hold vss {wire_hold}
cw_hold_b hold_b vss {wire_hold_b}
cw_pr pr vss {wire_pr}
cw_pr_b pr_b vss {wire_pr_b}
cw_pt pt vss {wire_pt}
cw_pt_b pt_b vss {wire_pt_b}
cw_ibias ibias vss {wire_ibias}
cw_top_ref_b top_ref_b vss {wire_top_ref_b}
cw_bot_ref bot_ref vss {wire_bot_ref}
cw_top_pull top_pull vss {wire_top_pull}
cw_bot_pull bot_pull vss {wire_bot_pull}
cw_top_return_b top_return_b vss {wire_top_return_b}
cw_bot_return bot_return vss {wire_bot_return}

.ends dowsecv_core
