.subckt cap_array vdd vss mass ota_out trim rst rst_b gain4 gain3 gain2 gain1 gain0 ofs4 ofs3 ofs2 ofs1 ofs0

* feedback base, four plates of about 0.92 pF; C_f is re-centred by their side alone
xbase0 mass ota_out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xbase1 mass ota_out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xbase2 mass ota_out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xbase3 mass ota_out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

* reset switch
xreset_p mass rst_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 nf=4  $ carries the switch at 2.5 V; sized for ss at 125 C
xreset_n mass rst ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code inverters
xgain_inv_n0 gain0_b gain0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_inv_p0 gain0_b gain0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgain_inv_n1 gain1_b gain1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_inv_p1 gain1_b gain1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgain_inv_n2 gain2_b gain2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_inv_p2 gain2_b gain2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgain_inv_n3 gain3_b gain3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_inv_p3 gain3_b gain3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgain_inv_n4 gain4_b gain4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_inv_p4 gain4_b gain4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_inv_n0 ofs0_b ofs0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_inv_p0 ofs0_b ofs0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_inv_n1 ofs1_b ofs1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_inv_p1 ofs1_b ofs1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_inv_n2 ofs2_b ofs2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_inv_p2 ofs2_b ofs2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_inv_n3 ofs3_b ofs3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_inv_p3 ofs3_b ofs3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_inv_n4 ofs4_b ofs4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_inv_p4 ofs4_b ofs4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gain bits, 34.1 fF steps, 0.8 % of the centred C_f
* switch widths keep each bit's series rc under 5 ns across the output swing
xgain_cap0 mass gain_plate0 sky130_fd_pr__cap_mim_m3_1 w=3.98 l=3.98
xgain_tg_n0 gain_plate0 gain0 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_tg_p0 gain_plate0 gain0_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_off0 gain_plate0 gain0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xgain_cap1 mass gain_plate1 sky130_fd_pr__cap_mim_m3_1 w=5.69 l=5.69
xgain_tg_n1 gain_plate1 gain1 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_tg_p1 gain_plate1 gain1_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_off1 gain_plate1 gain1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xgain_cap2 mass gain_plate2 sky130_fd_pr__cap_mim_m3_1 w=8.11 l=8.11
xgain_tg_n2 gain_plate2 gain2 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_tg_p2 gain_plate2 gain2_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xgain_off2 gain_plate2 gain2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xgain_cap3 mass gain_plate3 sky130_fd_pr__cap_mim_m3_1 w=11.53 l=11.53
xgain_tg_n3 gain_plate3 gain3 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgain_tg_p3 gain_plate3 gain3_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgain_off3 gain_plate3 gain3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xgain_cap4 mass gain_plate4 sky130_fd_pr__cap_mim_m3_1 w=16.37 l=16.37
xgain_tg_n4 gain_plate4 gain4 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain_tg_p4 gain_plate4 gain4_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xgain_off4 gain_plate4 gain4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset magnitude, 20 fF units
xunit0_0 mass offset_plate0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xofs_tg_n0 offset_plate0 ofs0 trim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_tg_p0 offset_plate0 ofs0_b trim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_off0 offset_plate0 ofs0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xunit1_0 mass offset_plate1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit1_1 mass offset_plate1 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xofs_tg_n1 offset_plate1 ofs1 trim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_tg_p1 offset_plate1 ofs1_b trim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_off1 offset_plate1 ofs1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xunit2_0 mass offset_plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit2_1 mass offset_plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit2_2 mass offset_plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit2_3 mass offset_plate2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xofs_tg_n2 offset_plate2 ofs2 trim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_tg_p2 offset_plate2 ofs2_b trim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_off2 offset_plate2 ofs2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xunit3_0 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_1 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_2 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_3 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_4 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_5 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_6 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit3_7 mass offset_plate3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xofs_tg_n3 offset_plate3 ofs3 trim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_tg_p3 offset_plate3 ofs3_b trim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_off3 offset_plate3 ofs3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xunit4_0 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_1 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_2 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_3 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_4 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_5 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_6 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_7 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_8 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_9 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_10 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_11 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_12 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_13 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_14 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xunit4_15 mass offset_plate4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xofs_tg_n4 offset_plate4 ofs4 trim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofs_tg_p4 offset_plate4 ofs4_b trim vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xofs_off4 offset_plate4 ofs4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cap_array
