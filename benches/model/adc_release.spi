* cds_sample_hold in the transfer half with its wiring and the bench's adc: the clamp opens, the
* ota side moves by {level}, then the adc is released with the edges of the readout benches
.param level=0.5
vdeflection deflection 0 0

* the environment's sensor is left unconnected; bench resistors give its nodes a dc level
rbench_top top 0 1g
rbench_bot bot 0 1g
rbench_mass mass 0 1g

xsample vdd 0 vcom drive out clamp clamp_b hold hold_b cds_sample_hold
vdrive drive 0 pwl(0 {vcom} 1u {vcom} 1.1u {vcom + level})
vclamp clamp 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
vclamp_b clamp_b 0 pwl(0 0 0.5u 0 0.52u {vdd})
vhold hold 0 {vdd}
vhold_b hold_b 0 0
vadc_track adc_track 0 pwl(0 {vdd} 2u {vdd} {2u + adc_edge} 0)
vadc_track_b adc_track_b 0 pwl(0 0 2u 0 {2u + adc_edge} {vdd})
vadc_reset adc_reset 0 0
vadc_reset_b adc_reset_b 0 {vdd}

* wiring
cw_ota_out drive 0 {wire_ota_out}
cw_out out 0 {wire_out}
cw_clamp clamp 0 {wire_clamp}
cw_clamp_b clamp_b 0 {wire_clamp_b}
cw_hold hold 0 {wire_hold}
cw_hold_b hold_b 0 {wire_hold_b}
