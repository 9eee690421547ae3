cds sample-and-hold transfer into the adc capacitor

.param period={1/fclk} half={period/2} edge=20n gap=40n
.param first_fall=1u clamp_delay=2u hold_delay=3.6u step_delay=2.5u return_delay=0.5u step=0.5

.param fall1={first_fall + period} fall2={first_fall + 2*period}
.param rise1={first_fall + half} rise2={rise1 + period} rise3={rise1 + 2*period}

* supply and vcom behind 500 ohm
vsupply vdd 0 {vdd}
vvcom vcom_source 0 {vcom}
rvcom vcom_source vcom 500

* ota output, stepping by +step, +step and -step after the clamp opens and back to vcom once it closes
vdrive drive_source 0 pwl(0 {vcom}
+ {first_fall + step_delay} {vcom} {first_fall + step_delay + edge} {vcom + step}
+ {rise1 + return_delay} {vcom + step} {rise1 + return_delay + edge} {vcom}
+ {fall1 + step_delay} {vcom} {fall1 + step_delay + edge} {vcom + step}
+ {rise2 + return_delay} {vcom + step} {rise2 + return_delay + edge} {vcom}
+ {fall2 + step_delay} {vcom} {fall2 + step_delay + edge} {vcom - step})
rdrive drive_source drive 100
cw_drive drive 0 200f

* phases, hold and adc track opening at each clock rise and clamp and adc reset closing a gap later
* the run starts late in a reset half with the hold closed, so that out has a dc path at the operating point
vclamp clamp_source 0 pulse({vdd} 0 {first_fall + clamp_delay} {edge} {edge} {half - clamp_delay + gap - edge} {period})
vclamp_b clamp_b_source 0 pulse(0 {vdd} {first_fall + clamp_delay} {edge} {edge} {half - clamp_delay + gap - edge} {period})
vhold hold_source 0 pulse({vdd} 0 {rise1} {edge} {edge} {hold_delay - edge} {period})
vhold_b hold_b_source 0 pulse(0 {vdd} {rise1} {edge} {edge} {hold_delay - edge} {period})
vtrack track_source 0 pulse(0 {vdd} {first_fall + gap} {edge} {edge} {half - gap - edge} {period})
vtrack_b track_b_source 0 pulse({vdd} 0 {first_fall + gap} {edge} {edge} {half - gap - edge} {period})
vreset reset_source 0 pulse({vdd} 0 {first_fall} {edge} {edge} {half + gap - edge} {period})
vreset_b reset_b_source 0 pulse(0 {vdd} {first_fall} {edge} {edge} {half + gap - edge} {period})

* gate drivers and wiring
rclamp clamp_source clamp 1k
rclamp_b clamp_b_source clamp_b 1k
rhold hold_source hold 1k
rhold_b hold_b_source hold_b 1k
rtrack track_source adc_track 1k
rtrack_b track_b_source adc_track_b 1k
rreset reset_source adc_reset 1k
rreset_b reset_b_source adc_reset_b 1k
cw_clamp clamp 0 40f
cw_clamp_b clamp_b 0 40f
cw_hold hold 0 40f
cw_hold_b hold_b 0 40f
cw_out out 0 100f

xsample vdd 0 vcom drive out clamp clamp_b hold hold_b cds_sample_hold

* adc sampling capacitor and its switches
xadc_c0 adc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_c1 adc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_track_n out adc_track adc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_track_p out adc_track_b adc vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_reset_n vcom_source adc_reset adc 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_reset_p vcom_source adc_reset_b adc vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* measuring times, as node voltages for the control block
vbefore1 time_before1 0 {fall1 + step_delay}
vbefore2 time_before2 0 {fall2 + step_delay}
vrelease1 time_release1 0 {rise2}
vrelease2 time_release2 0 {rise3}
vopening1 time_opening1 0 {fall1 + clamp_delay}
vopening2 time_opening2 0 {fall2 + clamp_delay}
vstep step_size 0 {step}

.options reltol=1e-4
.save v(adc) v(vcom) v(xsample.clamp_node) v(time_before1) v(time_before2) v(time_release1) v(time_release2)
+ v(time_opening1) v(time_opening2) v(step_size)
.tran 10n {rise3 + 0.5u} 0 20n

.control
run
let before1 = v(time_before1)[0]
let before2 = v(time_before2)[0]
let release1 = v(time_release1)[0]
let release2 = v(time_release2)[0]
let opening1 = v(time_opening1)[0]
let opening2 = v(time_opening2)[0]
let step = v(step_size)[0]

* held change, from just before the step to the release, so that the clamp's pedestal drops out
meas tran start1 find v(adc) at=$&before1
meas tran held1 find v(adc) at=$&release1
meas tran start2 find v(adc) at=$&before2
meas tran held2 find v(adc) at=$&release2
let k_up = (held1 - start1)/step
let k_down = (start2 - held2)/step
echo "k_held = $&k_up"
echo "k_held = $&k_down"

* clamp node against vcom as the clamp opens, one period after a full step and its return
meas tran node1 find v(xsample.clamp_node) at=$&opening1
meas tran common1 find v(vcom) at=$&opening1
meas tran node2 find v(xsample.clamp_node) at=$&opening2
meas tran common2 find v(vcom) at=$&opening2
let residue1 = (node1 - common1)*1e3
let residue2 = (node2 - common2)*1e3
echo "clamp_residue_mv = $&residue1"
echo "clamp_residue_mv = $&residue2"
.endc

.end
