.subckt phase_generator vdd vss clk ibias rst rst_b clamp clamp_b hold hold_b pr pr_b pt pt_b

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
