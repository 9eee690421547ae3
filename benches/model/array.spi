* cap_array with its wiring, reset open; each terminal is a source whose ac current reads a capacitance
.param gain_code=16 offset_code=0 ac_sum=0 ac_drive=0 ac_trim=0
.func bit(code, i) {floor(code/2**i) - 2*floor(code/2**(i+1))}
vsupply vdd 0 {vdd}
vgain4 gain4 0 {vdd*bit(gain_code, 4)}
vgain3 gain3 0 {vdd*bit(gain_code, 3)}
vgain2 gain2 0 {vdd*bit(gain_code, 2)}
vgain1 gain1 0 {vdd*bit(gain_code, 1)}
vgain0 gain0 0 {vdd*bit(gain_code, 0)}
voffset4 offset4 0 {vdd*bit(offset_code, 4)}
voffset3 offset3 0 {vdd*bit(offset_code, 3)}
voffset2 offset2 0 {vdd*bit(offset_code, 2)}
voffset1 offset1 0 {vdd*bit(offset_code, 1)}
voffset0 offset0 0 {vdd*bit(offset_code, 0)}
vrst rst 0 0
vrst_b rst_b 0 {vdd}

xarray vdd 0 sum drive trim rst rst_b gain4 gain3 gain2 gain1 gain0 offset4 offset3 offset2 offset1 offset0
+ cap_array
vsum sum 0 dc {vcom} ac {ac_sum}
vdrive drive 0 dc {vcom} ac {ac_drive}
vtrim trim 0 dc {vcom} ac {ac_trim}

* wiring outside the drawn array
cw_mass sum 0 {wire_mass}
cw_ota_out drive 0 {wire_ota_out}
cw_trim trim 0 {wire_trim}
cw_rst rst 0 {wire_rst}
cw_rst_b rst_b 0 {wire_rst_b}
