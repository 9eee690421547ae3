* excitation with its plate load: both plates leave their references, are pulled to vss through
* their resistors, float, return through the other resistors and are taken back by the reference
* switches; the mass is held at vcom, as the reset loop holds it
.param release=1u pull_start=1.1u pull_end=4.6u return_start=4.7u return_end=8.6u stop=9u edge=2n
vdeflection deflection 0 0
vmass mass vcom_source 0

xexcitation vdd 0 vp vn top bot trim pr pr_b pt pt_b 0 top_ref_b bot_ref top_pull bot_pull top_return_b
+ bot_return excitation
vpr pr 0 {vdd}
vpr_b pr_b 0 0
vpt pt 0 0
vpt_b pt_b 0 {vdd}
vtop_ref_b top_ref_b 0 pwl(0 0 {release} 0 {release + edge} {vdd} {return_end} {vdd} {return_end + edge} 0)
vbot_ref bot_ref 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0 {return_end} 0 {return_end + edge} {vdd})
vtop_pull top_pull 0 pwl(0 0 {pull_start} 0 {pull_start + edge} {vdd} {pull_end} {vdd} {pull_end + edge} 0)
vbot_pull bot_pull 0 pwl(0 0 {pull_start} 0 {pull_start + edge} {vdd} {pull_end} {vdd} {pull_end + edge} 0)
vtop_return_b top_return_b 0 pwl(0 {vdd} {return_start} {vdd} {return_start + edge} 0 {return_end} 0
+ {return_end + edge} {vdd})
vbot_return bot_return 0 pwl(0 0 {return_start} 0 {return_start + edge} {vdd} {return_end} {vdd}
+ {return_end + edge} 0)

* the adc is parked on vcom
vadc_track adc_track 0 0
vadc_track_b adc_track_b 0 {vdd}
vadc_reset adc_reset 0 {vdd}
vadc_reset_b adc_reset_b 0 0
rbench_out out 0 1g

* the bias is not used here
vibias_sink ibias 0 0

* wiring
cw_top top 0 {wire_top}
cw_bot bot 0 {wire_bot}
cw_trim trim 0 {wire_trim}
cw_pr pr 0 {wire_pr}
cw_pr_b pr_b 0 {wire_pr_b}
cw_pt pt 0 {wire_pt}
cw_pt_b pt_b 0 {wire_pt_b}
