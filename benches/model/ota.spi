* ota in open loop, dc feedback through a bench inductor, loaded by the sample-and-hold in transfer
vdeflection deflection 0 0

* the environment's sensor is left unconnected; bench resistors give its nodes a dc level
rbench_top top 0 1g
rbench_bot bot 0 1g
rbench_mass mass 0 1g

xota vdd 0 ibias vcom inn drive ota
lfeedback drive inn 1g
cinput input inn 1
vinput input 0 dc 0 ac 1

xsample vdd 0 vcom drive out clamp clamp_b hold hold_b cds_sample_hold
vclamp clamp 0 0
vclamp_b clamp_b 0 {vdd}
vhold hold 0 {vdd}
vhold_b hold_b 0 0
vadc_track adc_track 0 {vdd}
vadc_track_b adc_track_b 0 0
vadc_reset adc_reset 0 0
vadc_reset_b adc_reset_b 0 {vdd}
rbench_island out vcom_source 1g

* wiring
cw_ota_out drive 0 {wire_ota_out}
cw_out out 0 {wire_out}
cw_ibias ibias 0 {wire_ibias}
