* cds_sample_hold with its wiring and the bench's adc, switches held by static levels
.param clamp_on=0 hold_on=1 track_on=1 ac_drive=0 probe_clamp=0 probe_out=0 probe_dc=0
vdeflection deflection 0 0

* the environment's sensor is left unconnected; bench resistors give its nodes a dc level
rbench_top top 0 1g
rbench_bot bot 0 1g
rbench_mass mass 0 1g

xsample vdd 0 vcom drive out clamp clamp_b hold hold_b cds_sample_hold
vdrive drive 0 dc {vcom} ac {ac_drive}
vclamp clamp 0 {vdd*clamp_on}
vclamp_b clamp_b 0 {vdd*(1 - clamp_on)}
vhold hold 0 {vdd*hold_on}
vhold_b hold_b 0 {vdd*(1 - hold_on)}
vadc_track adc_track 0 {vdd*track_on}
vadc_track_b adc_track_b 0 {vdd*(1 - track_on)}
vadc_reset adc_reset 0 0
vadc_reset_b adc_reset_b 0 {vdd}

* probes; the 1 gohm bench resistors only give the open island a dc level
iprobe_clamp 0 xsample.clamp_node dc {probe_dc} ac {probe_clamp}
iprobe_out 0 out dc 0 ac {probe_out}
rbench_island xsample.clamp_node vcom_source 1g
rbench_out out vcom_source 1g

* wiring
cw_ota_out drive 0 {wire_ota_out}
cw_out out 0 {wire_out}
cw_clamp clamp 0 {wire_clamp}
cw_clamp_b clamp_b 0 {wire_clamp_b}
cw_hold hold 0 {wire_hold}
cw_hold_b hold_b 0 {wire_hold_b}
