* supply, references behind 500 ohm, bias
.param period={1/fclk}
* supply_start and supply_ramp let a bench power up from zero
.param supply_start={vdd} supply_ramp=1u
vsupply vdd 0 pwl(0 {supply_start} 1u {supply_start} {1u+supply_ramp} {vdd})
vvp vp_source 0 {vp}
rvp vp_source vp 500
vvn vn_source 0 {vn}
rvn vn_source vn 500
vvcom vcom_source 0 {vcom}
rvcom vcom_source vcom 500
iibias vdd ibias {ibias}

* trim codes: offset_code is signed, sign bit set for negative codes
.param gain_code=16 offset_code=0
.param offset_magnitude={abs(offset_code)}
.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}
vgain4 gain4 0 {vdd*bit(gain_code, 4)}
vgain3 gain3 0 {vdd*bit(gain_code, 3)}
vgain2 gain2 0 {vdd*bit(gain_code, 2)}
vgain1 gain1 0 {vdd*bit(gain_code, 1)}
vgain0 gain0 0 {vdd*bit(gain_code, 0)}
voffset5 offset5 0 {offset_code < 0 ? vdd : 0}
voffset4 offset4 0 {vdd*bit(offset_magnitude, 4)}
voffset3 offset3 0 {vdd*bit(offset_magnitude, 3)}
voffset2 offset2 0 {vdd*bit(offset_magnitude, 2)}
voffset1 offset1 0 {vdd*bit(offset_magnitude, 1)}
voffset0 offset0 0 {vdd*bit(offset_magnitude, 0)}

.include sensor.spi

* adc sampling capacitor and its switches, whose gates move in adc_edge
.param adc_edge=5n
xadc_c0 adc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_c1 adc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_track_n out adc_track adc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_track_p out adc_track_b adc vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_reset_n vcom_source adc_reset adc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_reset_p vcom_source adc_reset_b adc vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
