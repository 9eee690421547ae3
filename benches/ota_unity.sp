dowsecv ota alone in unity gain with its reset-phase load

.include ../cells/ota.spice

vsupply vdd 0 {vdd}
vvcom vcom_source 0 {vcom}
rvcom vcom_source inp 500
iibias vdd ibias {ibias}

* probe between the ota output pin and everything it drives
.param injected_voltage=1 injected_current=0
vprobe out out_pin dc 0 ac {injected_voltage}
iprobe 0 out dc 0 ac {injected_current}
xdut vdd 0 ibias inp inn out_pin ota

* reset switch of the trim array, closed
xreset_n inn vdd out 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_p inn 0 out vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=14.5 as=14.5 pd=100.58 ps=100.58

* summing node: sensor plates to their references, pad, C_f at gain code 16 and the open gain plates
vvp vp_source 0 {vp}
rvp vp_source top 500
vvn vn_source 0 {vn}
rvn vn_source bot 500
csensor_top top inn 20p
csensor_bot bot inn 20p
cpad inn 0 2p
xbase0 inn out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xbase1 inn out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xbase2 inn out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xbase3 inn out sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xgain4 inn out sky130_fd_pr__cap_mim_m3_1 w=16.37 l=16.37
xgain_open inn 0 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3

* clamp capacitor through the closed clamp path to vcom
xclamp0 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp1 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp2 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp3 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp4 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp5 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp6 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp7 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp8 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp9 clamp_node out sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15
xclamp_n clamp_node vdd clamp_mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_p clamp_node 0 clamp_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_r clamp_mid inp 0 sky130_fd_pr__res_high_po w=0.35 l=14

* wire on the output
cwire out 0 200f

.control
set num_threads=1
save out out_pin inp vcom_source i(vprobe)
op
let level = v(out) - v(vcom_source)
let level_mv = level*1000
echo "ota_level_mv = $&level_mv"
if abs(level) > 0.2
  echo "Error: ota output sits $&level V from vcom, the margin would be meaningless"
  quit 1
end
ac dec 20 1 1g
set voltage_run = $curplot
alterparam injected_voltage=0
alterparam injected_current=1
reset
ac dec 20 1 1g
let forward = -{$voltage_run}.v(out_pin)/{$voltage_run}.v(out)
let returned = i(vprobe)/(1 - i(vprobe))
let loop_gain = (forward*returned - 1)/(forward + returned + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let margin = 180 + crossover_phase
let crossover_mhz = crossover/1e6
echo "pm_deg = $&margin"
echo "crossover_mhz = $&crossover_mhz"
.endc

.end
