.subckt phase_generator vdd vss clk ibias rst rst_b clamp clamp_b hold hold_b pr pr_b pt pt_b
+ self_test self_test_down top_ref_b bot_ref top_pull bot_pull top_return_b bot_return

* clock input
xclock_in_n clock_b clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_in_p clock_b clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclock_out_n clock clock_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_out_p clock clock_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* local bias
* the sink drains kick their gates at every edge, so a poly and mim low-pass keeps the kicks off the shared ibias line
xfilter ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=120
xfilter_cap bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* settle timer
xtimer_precharge ramp clock_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_switch ramp clock_b ramp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* quarter of the reference, 2.5 uA
xtimer_sink ramp_tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls the ramp down once the sense trips, so the settle edge stays sharp
xtimer_snap ramp_tail settled vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate-oxide capacitors, because the oxide does not move with the corners as the mim does
xtimer_cap0 vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=21.65 l=20 ad=6.2785 as=6.2785 pd=44.38 ps=44.38
xtimer_cap1 vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=21.65 l=20 ad=6.2785 as=6.2785 pd=44.38 ps=44.38
* the ramp trips one pmos source-gate voltage below vdd, so vdd does not move the delay; at
* 2.5 uA this size sits near its zero temperature coefficient (1.84 to 2.00 V over the corners)
xtimer_sense_p settle_raw ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtimer_sense_load settle_raw bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer_sharpen_n settle_b settle_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_sharpen_p settle_b settle_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtimer_out_n settled settle_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer_out_p settled settle_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* reset half stretched to the settle time
xstretch_na early clock_b stretch_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstretch_nb stretch_stack settled vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstretch_pa early clock_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstretch_pb early settled vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* drain timer, started by early and reset through the transfer window
xdrain_precharge drain_ramp early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrain_switch drain_ramp early drain_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrain_sink drain_tail bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrain_snap drain_tail drained vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.8 times the settle timer's capacitance puts t_drain near 45 % of an 8 us high time
xdrain_cap0 vss drain_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
xdrain_cap1 vss drain_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
xdrain_cap2 vss drain_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
xdrain_cap3 vss drain_ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.7 l=20 ad=5.713 as=5.713 pd=39.98 ps=39.98
xdrain_sense_p drain_raw drain_ramp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrain_sense_load drain_raw bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrain_sharpen_n drained_b drain_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_sharpen_p drained_b drain_raw vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdrain_out_n drained drained_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_out_p drained drained_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* first delay
* a starved stage slows only its falling output, so the second one sits behind an inverter pair
* and takes the other edge; 5 uA into each mim gives about 40 ns a delay
xfirst_starve_a_p first_slow_a early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_starve_a_n first_slow_a early first_tail_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_sink_a first_tail_a bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_cap_a first_slow_a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xfirst_restore_a_n first_fast_a first_slow_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_restore_a_p first_fast_a first_slow_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfirst_invert_n first_fast_b first_fast_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_invert_p first_fast_b first_fast_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfirst_starve_b_p first_slow_b first_fast_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_starve_b_n first_slow_b first_fast_b first_tail_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_sink_b first_tail_b bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfirst_cap_b first_slow_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xfirst_restore_b_n first_fast_c first_slow_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_restore_b_p first_fast_c first_slow_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfirst_out_n middle first_fast_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirst_out_p middle first_fast_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second delay
xsecond_starve_a_p second_slow_a middle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_starve_a_n second_slow_a middle second_tail_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_sink_a second_tail_a bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_cap_a second_slow_a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsecond_restore_a_n second_fast_a second_slow_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_restore_a_p second_fast_a second_slow_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecond_invert_n second_fast_b second_fast_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_invert_p second_fast_b second_fast_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecond_starve_b_p second_slow_b second_fast_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_starve_b_n second_slow_b second_fast_b second_tail_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_sink_b second_tail_b bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_cap_b second_slow_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsecond_restore_b_n second_fast_c second_slow_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_restore_b_p second_fast_c second_slow_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecond_out_n late second_fast_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_out_p late second_fast_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* third delay, opens the self-test window
xthird_starve_a_p third_slow_a late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_starve_a_n third_slow_a late third_tail_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_sink_a third_tail_a bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthird_cap_a third_slow_a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xthird_restore_a_n third_fast_a third_slow_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_restore_a_p third_fast_a third_slow_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xthird_invert_n third_fast_b third_fast_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_invert_p third_fast_b third_fast_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xthird_starve_b_p third_slow_b third_fast_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_starve_b_n third_slow_b third_fast_b third_tail_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_sink_b third_tail_b bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthird_cap_b third_slow_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xthird_restore_b_n third_fast_c third_slow_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_restore_b_p third_fast_c third_slow_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xthird_out_n third third_fast_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthird_out_p third third_fast_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* window delay
xlate_starve_a_p late_slow_a window vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_starve_a_n late_slow_a window late_tail_a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_sink_a late_tail_a bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_cap_a late_slow_a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlate_restore_a_n late_fast_a late_slow_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_restore_a_p late_fast_a late_slow_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlate_invert_n late_fast_b late_fast_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_invert_p late_fast_b late_fast_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlate_starve_b_p late_slow_b late_fast_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_starve_b_n late_slow_b late_fast_b late_tail_b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_sink_b late_tail_b bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_cap_b late_slow_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlate_restore_b_n late_fast_c late_slow_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_restore_b_p late_fast_c late_slow_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xlate_out_n window_late late_fast_c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate_out_p window_late late_fast_c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phase logic
* the hold closes once the drain timer trips and stays closed through the clamp opening
xhold_logic_pa hold_decoded early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhold_logic_pb hold_decoded drained_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhold_logic_na hold_decoded early hold_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_logic_nb hold_logic_stack drained_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtransfer_logic_pa transfer_decoded middle transfer_logic_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtransfer_logic_pb transfer_logic_stack late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtransfer_logic_na transfer_decoded middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtransfer_logic_nb transfer_decoded late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplates_logic_na plates_decoded_b middle plates_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplates_logic_nb plates_logic_stack late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplates_logic_pa plates_decoded_b middle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xplates_logic_pb plates_decoded_b late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclamp_logic_na clamp_decoded_b early clamp_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_logic_nb clamp_logic_stack late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_logic_pa clamp_decoded_b early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclamp_logic_pb clamp_decoded_b late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreset_logic_na reset_decoded_b clock reset_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_logic_nb reset_logic_stack late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_logic_pa reset_decoded_b clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreset_logic_pb reset_decoded_b late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* self-test pins, taken at clk falling by master-slave flip-flops so that no window changes
* inside a period. each stage keeps its bit on 200 fF and is rewritten every period, because
* static latches flipped in ngspice's long steps across the drain timer's trip. a stored 0 is off,
* so that a stage left floating at power-up or in an operating point reads self-test off
* the masters follow the pins from t_nov after clk rises until clk falls, the slaves from t_settle
* after clk falls until clk rises, so that the outputs never move near a window
xload_logic_p1 load_b clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_logic_p2 load_b middle vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_logic_n1 load_b clock load_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_logic_n2 load_logic_stack middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_inv_n load load_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_inv_p load load_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xearly_inv_n early_b early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_inv_p early_b early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xenabled_master_n self_test load enabled_master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_master_p self_test load_b enabled_master vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_master_store enabled_master vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xenabled_master_inv_n enabled_master_b enabled_master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_master_inv_p enabled_master_b enabled_master vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xenabled_master_out_n enabled_master_buffered enabled_master_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_master_out_p enabled_master_buffered enabled_master_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xenabled_slave_n enabled_master_buffered early_b enabled_slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_slave_p enabled_master_buffered early enabled_slave vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_slave_store enabled_slave vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xenabled_slave_inv_n enabled_b enabled_slave vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_slave_inv_p enabled_b enabled_slave vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xenabled_out_n enabled enabled_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenabled_out_p enabled enabled_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdownward_master_n self_test_down load downward_master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_master_p self_test_down load_b downward_master vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_master_store downward_master vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdownward_master_inv_n downward_master_b downward_master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_master_inv_p downward_master_b downward_master vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdownward_master_out_n downward_master_buffered downward_master_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_master_out_p downward_master_buffered downward_master_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdownward_slave_n downward_master_buffered early_b downward_slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_slave_p downward_master_buffered early downward_slave vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_slave_store downward_slave vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdownward_slave_inv_n downward_b downward_slave vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_slave_inv_p downward_b downward_slave vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdownward_out_n downward downward_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownward_out_p downward downward_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* direction
xup_decode_p1 up_b enabled vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xup_decode_p2 up_b downward_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xup_decode_n1 up_b enabled up_decode_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_decode_n2 up_decode_stack downward_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_inv_n up up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_inv_p up up_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdown_decode_p1 down_b enabled vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdown_decode_p2 down_b downward vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdown_decode_n1 down_b enabled down_decode_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown_decode_n2 down_decode_stack downward vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdown_inv_n down down_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_inv_p down down_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* self-test window from 3 t_nov to t_drain, made in both modes; the plate is tied to vss from
* t_nov after it opens until it closes
xwindow_logic_p1 window_b early vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xwindow_logic_p2 window_b third vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xwindow_logic_p3 window_b drained_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xwindow_logic_n1 window_b early window_logic_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_logic_n2 window_logic_stack1 third window_logic_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_logic_n3 window_logic_stack2 drained_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwindow_inv_n window window_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv_p window window_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xforce_logic_p1 force_b window vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xforce_logic_p2 force_b window_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xforce_logic_n1 force_b window force_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce_logic_n2 force_logic_stack window_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pulled plate returns through its resistor from t_nov after the window until clk falls
xlate_inv_n window_late_b window_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_inv_p window_late_b window_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreturning_logic_p1 returning_b clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreturning_logic_p2 returning_b drained vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreturning_logic_p3 returning_b window_late_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreturning_logic_n1 returning_b clock returning_logic_stack1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturning_logic_n2 returning_logic_stack1 drained returning_logic_stack2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturning_logic_n3 returning_logic_stack2 window_late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturning_inv_n returning returning_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreturning_inv_p returning returning_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* the pulling plate's reference switch stays open from the window until clk falls
xspan_logic_p1 span_b clock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xspan_logic_p2 span_b third vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xspan_logic_n1 span_b clock span_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspan_logic_n2 span_logic_stack third vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspan_inv_n span span_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspan_inv_p span span_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* top plate
xtop_pull_logic_p1 top_pull_logic_stack force_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop_pull_logic_p2 top_pull up_b top_pull_logic_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtop_pull_logic_n1 top_pull force_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_pull_logic_n2 top_pull up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_return_logic_p1 top_return_b returning vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtop_return_logic_p2 top_return_b up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtop_return_logic_n1 top_return_b returning top_return_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_return_logic_n2 top_return_logic_stack up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_release_logic_p1 top_release_b span vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtop_release_logic_p2 top_release_b up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtop_release_logic_n1 top_release_b span top_release_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_release_logic_n2 top_release_logic_stack up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_ref_logic_p1 top_ref_b pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_ref_logic_p2 top_ref_b top_release_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_ref_logic_n1 top_ref_b pr top_ref_logic_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtop_ref_logic_n2 top_ref_logic_stack top_release_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bottom plate
xbot_pull_logic_p1 bot_pull_logic_stack force_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot_pull_logic_p2 bot_pull down_b bot_pull_logic_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot_pull_logic_n1 bot_pull force_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_pull_logic_n2 bot_pull down_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_return_logic_p1 bot_return_logic_stack returning_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot_return_logic_p2 bot_return down_b bot_return_logic_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot_return_logic_n1 bot_return returning_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_return_logic_n2 bot_return down_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_release_logic_p1 bot_release_logic_stack span_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot_release_logic_p2 bot_release down_b bot_release_logic_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot_release_logic_n1 bot_release span_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_release_logic_n2 bot_release down_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot_ref_logic_p1 bot_ref_logic_stack pr_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbot_ref_logic_p2 bot_ref bot_release bot_ref_logic_stack vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbot_ref_logic_n1 bot_ref pr_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbot_ref_logic_n2 bot_ref bot_release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output drivers
* the pass gate stands in for the split inverter's delay so that each pair switches together
xhold_split_n hold_split hold_decoded vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_split_p hold_split hold_decoded vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhold_pass_n hold_decoded vdd hold_pass vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_pass_p hold_decoded vss hold_pass vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xhold_drive_n hold hold_split vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold_drive_p hold hold_split vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_b_drive_n hold_b hold_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold_b_drive_p hold_b hold_pass vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtransfer_split_n transfer_split transfer_decoded vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtransfer_split_p transfer_split transfer_decoded vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtransfer_pass_n transfer_decoded vdd transfer_pass vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtransfer_pass_p transfer_decoded vss transfer_pass vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpt_drive_n pt transfer_split vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpt_drive_p pt transfer_split vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt_b_drive_n pt_b transfer_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpt_b_drive_p pt_b transfer_pass vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplates_split_n plates_split plates_decoded_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplates_split_p plates_split plates_decoded_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xplates_pass_n plates_decoded_b vdd plates_pass vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplates_pass_p plates_decoded_b vss plates_pass vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpr_b_drive_n pr_b plates_split vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr_b_drive_p pr_b plates_split vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr_drive_n pr plates_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpr_drive_p pr plates_pass vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp_split_n clamp_split clamp_decoded_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_split_p clamp_split clamp_decoded_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclamp_pass_n clamp_decoded_b vdd clamp_pass vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_pass_p clamp_decoded_b vss clamp_pass vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xclamp_b_drive_n clamp_b clamp_split vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclamp_b_drive_p clamp_b clamp_split vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_drive_n clamp clamp_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xclamp_drive_p clamp clamp_pass vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_split_n reset_split reset_decoded_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_split_p reset_split reset_decoded_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xreset_pass_n reset_decoded_b vdd reset_pass vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_pass_p reset_decoded_b vss reset_pass vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrst_b_drive_n rst_b reset_split vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrst_b_drive_p rst_b reset_split vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrst_drive_n rst reset_pass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrst_drive_p rst reset_pass vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends phase_generator
