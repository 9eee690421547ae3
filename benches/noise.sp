dowsecv noise estimate in the transfer phase

.include ../cells/dowsecv.spice
.include environment.spi

* static transfer phase: clk low, adc tracking
* the clock runs only in the closing transient; it starts low, so every operating point is the transfer phase
vclk clk_source 0 pulse(0 {vdd} {period/2} 20n 20n {period/2-20n} {period})
rclk clk_source clk 1k
vadc_track adc_track 0 {vdd}
vadc_track_b adc_track_b 0 0
vadc_reset adc_reset 0 0
vadc_reset_b adc_reset_b 0 {vdd}
vdeflection deflection 0 0
vperiod period_level 0 {period}
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv

* the summing node and the clamp island have no dc path in transfer; these noiseless bench
* resistors give them one far below the band
rbench_feedback mass xdut.ota_out 1g noisy=0
rbench_island out vcom_source 1g noisy=0

* .noise needs an input with an ac value; the figure uses only the output
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1meg noisy=0

* test charge and island probe, each switched on in its own pass
.param test_charge=0 island_probe=0
vtest test_drive 0 dc 0 ac {test_charge*(vp - vn)}
ctest test_drive mass {test_charge*1p}
iisland 0 xdut.xcore.xsample.clamp_node dc 0 ac {island_probe*1u}

* the kit gives a fully-on nfet_g5v0d10v5 negative channel noise; a 1 A injection across each
* such switch in the signal path gives the transimpedance to the ota output, so that the
* estimate can put 4kT gds in its place.
.param switch0=0 switch1=0 switch2=0 switch3=0 switch4=0 switch5=0 switch6=0 switch7=0 switch8=0 switch9=0 switch10=0 switch11=0 switch12=0 switch13=0
iswitch0 top vn dc 0 ac {switch0}
iswitch1 xdut.xcore.trim vn dc 0 ac {switch1}
iswitch2 xdut.xcore.xsample.clamp_node out dc 0 ac {switch2}
iswitch3 out adc dc 0 ac {switch3}

* the drawn blocks' extraction renumbers their devices, so their switches are named by their nets
* (the estimate finds each one in the netlist) and their gds is read from a replica at the same
* bias, drain and source shorted so that it adds no channel noise
iswitch4 xdut.xcore.xarray.gain_plate4 xdut.ota_out dc 0 ac {switch4}
iswitch5 xdut.xcore.xarray.gain_plate0 0 dc 0 ac {switch5}
iswitch6 xdut.xcore.xarray.gain_plate1 0 dc 0 ac {switch6}
iswitch7 xdut.xcore.xarray.gain_plate2 0 dc 0 ac {switch7}
iswitch8 xdut.xcore.xarray.gain_plate3 0 dc 0 ac {switch8}
iswitch9 xdut.xcore.xarray.offset_plate0 0 dc 0 ac {switch9}
iswitch10 xdut.xcore.xarray.offset_plate1 0 dc 0 ac {switch10}
iswitch11 xdut.xcore.xarray.offset_plate2 0 dc 0 ac {switch11}
iswitch12 xdut.xcore.xarray.offset_plate3 0 dc 0 ac {switch12}
iswitch13 xdut.xcore.xarray.offset_plate4 0 dc 0 ac {switch13}
xreplica0 xdut.xcore.xarray.gain_plate4 gain4 xdut.xcore.xarray.gain_plate4 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreplica1 xdut.xcore.xarray.gain_plate0 xdut.xcore.xarray.gain0_b xdut.xcore.xarray.gain_plate0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica2 xdut.xcore.xarray.gain_plate1 xdut.xcore.xarray.gain1_b xdut.xcore.xarray.gain_plate1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica3 xdut.xcore.xarray.gain_plate2 xdut.xcore.xarray.gain2_b xdut.xcore.xarray.gain_plate2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica4 xdut.xcore.xarray.gain_plate3 xdut.xcore.xarray.gain3_b xdut.xcore.xarray.gain_plate3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica5 xdut.xcore.xarray.offset_plate0 xdut.xcore.xarray.ofs0_b xdut.xcore.xarray.offset_plate0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica6 xdut.xcore.xarray.offset_plate1 xdut.xcore.xarray.ofs1_b xdut.xcore.xarray.offset_plate1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica7 xdut.xcore.xarray.offset_plate2 xdut.xcore.xarray.ofs2_b xdut.xcore.xarray.offset_plate2 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica8 xdut.xcore.xarray.offset_plate3 xdut.xcore.xarray.ofs3_b xdut.xcore.xarray.offset_plate3 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica9 xdut.xcore.xarray.offset_plate4 xdut.xcore.xarray.ofs4_b xdut.xcore.xarray.offset_plate4 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica10 xdut.xcore.xsample.clamp_node xdut.xcore.hold xdut.xcore.xsample.clamp_node 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let level = v(xdut.ota_out) - v(vcom_source)
let level_mv = level*1000
echo "ota_level_mv = $&level_mv"
if abs(level) > 0.2
  echo "Error: ota output sits $&level V from vcom, the noise figure would be meaningless"
  quit 1
end
set filetype=ascii
set sqrnoise
noise v(xdut.ota_out) vnoise_input dec 20 10 100meg 1
setplot noise1
write noise.raw all

alterparam switch0=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xdut.xcore.xexcitation.xtop_n.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xexcitation.xtop_n.raw h2 gds
alterparam switch0=0

alterparam switch1=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xdut.xcore.xexcitation.xtrim_n.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xexcitation.xtrim_n.raw h2 gds
alterparam switch1=0

alterparam switch2=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica10.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xsample~cds_sample_hold~clamp_node~out~hold.raw h2 gds
alterparam switch2=0

alterparam switch3=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xadc_track_n.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xadc_track_n.raw h2 gds
alterparam switch3=0

alterparam switch4=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica0.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~gain_plate4~ota_out~gain4.raw h2 gds
alterparam switch4=0

alterparam switch5=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica1.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~gain_plate0~vss~gain0_b.raw h2 gds
alterparam switch5=0

alterparam switch6=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica2.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~gain_plate1~vss~gain1_b.raw h2 gds
alterparam switch6=0

alterparam switch7=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica3.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~gain_plate2~vss~gain2_b.raw h2 gds
alterparam switch7=0

alterparam switch8=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica4.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~gain_plate3~vss~gain3_b.raw h2 gds
alterparam switch8=0

alterparam switch9=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica5.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~offset_plate0~vss~ofs0_b.raw h2 gds
alterparam switch9=0

alterparam switch10=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica6.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~offset_plate1~vss~ofs1_b.raw h2 gds
alterparam switch10=0

alterparam switch11=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica7.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~offset_plate2~vss~ofs2_b.raw h2 gds
alterparam switch11=0

alterparam switch12=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica8.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~offset_plate3~vss~ofs3_b.raw h2 gds
alterparam switch12=0

alterparam switch13=1
reset
ac dec 20 10 100meg
let h2 = mag(v(xdut.ota_out))^2
let gds = 0*h2 + @m.xreplica9.msky130_fd_pr__nfet_g5v0d10v5[gds]
write switch.xdut.xcore.xarray~cap_array~offset_plate4~vss~ofs4_b.raw h2 gds
alterparam switch13=0

* test charge
* vp - vn through 1 pF into mass stands for 1 pF of sensor imbalance over a sampled period, and
* 10 kHz is far above the bench resistor's corner. the capacitor is there only in its own pass, so
* that it does not raise the noise gain above.
alterparam test_charge=1
reset
ac dec 10 1k 10k
let adc_gain = mag(v(adc))
let ota_gain = mag(v(xdut.ota_out))
let last = length(adc_gain) - 1
let gain_low = adc_gain[0]*1000
let gain_high = adc_gain[last]*1000
let k_low = adc_gain[0]/ota_gain[0]
let k_high = adc_gain[last]/ota_gain[last]
if abs(gain_low/gain_high - 1) > 0.005
  echo "Error: test charge gain is $&gain_low mV/pF at 1 kHz and $&gain_high mV/pF at 10 kHz, not flat"
  quit 1
end
if abs(k_low/k_high - 1) > 0.005
  echo "Error: ota output to adc gain is $&k_low at 1 kHz and $&k_high at 10 kHz, not flat"
  quit 1
end
echo "referral_gain_mv_per_pf = $&gain_high"
echo "k = $&k_high"
alterparam test_charge=0

* island capacitance
alterparam island_probe=1
reset
ac lin 1 10k 10k
let c_island = 1e12/(2*pi*10e3*mag(v(xdut.xcore.xsample.clamp_node))/1e-6)
echo "c_island_pf = $&c_island"
let c_adc = (@c.xadc_c0.c1[capacitance] + @c.xadc_c1.c1[capacitance])*1e12
echo "c_adc_pf = $&c_adc"
alterparam island_probe=0

* sample spacing
* the clock rises at half a period and falls at one; the clamp opening after that fall and the hold
* opening at the next rise are the two samples
reset
op
let edge = v(vdd)/2
let fall_time = v(period_level)
let rise_time = 1.5*v(period_level)
let stop_time = rise_time + 1e-6
let low_half = 0.5e6*v(period_level)
set edge = $&edge
set fall_time = $&fall_time
set rise_time = $&rise_time
set stop_time = $&stop_time
set low_half = $&low_half
save clk xdut.xcore.clamp xdut.xcore.hold
tran 20n $stop_time
meas tran first_sample when v(xdut.xcore.clamp)=$edge fall=1 td=$fall_time
meas tran second_sample when v(xdut.xcore.hold)=$edge fall=1 td=$rise_time
let dt = (second_sample - first_sample)*1e6
echo "dt_us = $&dt"
if dt <= 0 | dt > $low_half
  echo "Error: $&dt us between the samples is outside the clock's low half"
  quit 1
end
.endc

.end
