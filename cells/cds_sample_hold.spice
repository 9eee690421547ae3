.subckt cds_sample_hold vdd vss vcom ota_out out clamp clamp_b hold hold_b

* clamp capacitor, 16 pF in ten plates; bottom plates on the driven side keep their parasitic off the clamp node
xcc0 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc1 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc2 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc3 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc4 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc5 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc6 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc7 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc8 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xcc9 clamp_node ota_out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15

* clamp to vcom
xclamp_n clamp_node clamp clamp_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_p clamp_node clamp_b clamp_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* at least 10 kohm at res low keeps the clamp current out of the ota's + input through vcom's 500 ohm
xclamp_r clamp_mid vcom vss sky130_fd_pr__res_high_po w=0.35 l=14

* hold
xhold_n clamp_node hold out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_p clamp_node hold_b out vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xch out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends cds_sample_hold
