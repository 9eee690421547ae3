.subckt excitation vdd vss vp vn top bot trim pr pr_b pt pt_b sign top_ref_b bot_ref top_pull bot_pull
+ top_return_b bot_return

* top plate: vp in reset, vn in transfer
xtop_p top top_ref_b vp vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; body at 5.5 v and 125 c sets the width
xtop_n top pt vn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bottom plate: vn in reset, vp in transfer
xbot_p bot pt_b vp vdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xbot_n bot bot_ref vn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* self-test pull to vss and return to the reference, each through a resistor so that the reset
* loop follows the plate; the four values make both plates lose the same force on their edges
xtop_pull_r top top_pull_mid vss sky130_fd_pr__res_high_po w=0.35 l=2.5  ; about 2.5 kohm, the ota sources this pull
xtop_pull top_pull_mid top_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; small beside its resistor
xtop_return_r top top_return_mid vss sky130_fd_pr__res_high_po w=0.35 l=10  ; 375 uA at most into the ota's 470 uA sink
xtop_return top_return_mid top_return_b vp vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbot_pull_r bot bot_pull_mid vss sky130_fd_pr__res_high_po w=0.35 l=13
xbot_pull bot_pull_mid bot_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot_return_r bot bot_return_mid vss sky130_fd_pr__res_high_po w=0.35 l=5
xbot_return bot_return_mid bot_return vn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sign select
xsign_p sign_b sign vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsign_n sign_b sign vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim_pg = not (sign pt + sign_b pr): the trim pmos follows bot when sign is 1
xpg_p1 pg_mid sign vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_p2 pg_mid pt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_p3 trim_pg sign_b pg_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_p4 trim_pg pr pg_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_n1 trim_pg sign pg_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg_n2 pg_n1 pt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg_n3 trim_pg sign_b pg_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg_n4 pg_n3 pr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim_ng = sign pr + sign_b pt, an aoi22 and an inverter
xng_p1 ng_mid sign vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng_p2 ng_mid pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng_p3 ng_b sign_b ng_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng_p4 ng_b pt ng_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng_n1 ng_b sign ng_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng_n2 ng_n1 pr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng_n3 ng_b sign_b ng_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng_n4 ng_n3 pt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng_ip trim_ng ng_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xng_in trim_ng ng_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim driver, sized for the 620 fF of the full offset array
xtrim_p trim trim_pg vp vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_n trim trim_ng vn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends excitation
