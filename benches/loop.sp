dowsecv ota loop gain in reset and in transfer

.include ../cells/dowsecv.spice
.include environment.spi

* static phases: clk high holds reset, clk low holds transfer; the adc follows the bench clock
.param in_reset=1
vclk clk_source 0 {vdd*in_reset}
rclk clk_source clk 1k
vadc_track adc_track 0 {vdd*(1-in_reset)}
vadc_track_b adc_track_b 0 {vdd*in_reset}
vadc_reset adc_reset 0 {vdd*in_reset}
vadc_reset_b adc_reset_b 0 {vdd*(1-in_reset)}
vdeflection deflection 0 0

* the summing node and the clamp island have no dc path in transfer; these bench resistors give
* them one far below the band of interest
rbench_feedback mass ota_out 1g noisy=0
rbench_island out vcom_source 1g noisy=0

* probe between the ota output pin and everything it drives
.param injected_voltage=1 injected_current=0
vprobe ota_out ota_drive dc 0 ac {injected_voltage}
iprobe 0 ota_out dc 0 ac {injected_current}
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 ota_drive ota_out dowsecv_core

.control
foreach state 1 0
  alterparam in_reset=$state
  alterparam injected_voltage=1
  alterparam injected_current=0
  reset
  op
  let level = v(ota_out) - v(vcom_source)
  let level_mv = level*1000
  if $state = 1
    echo "ota_level_reset_mv = $&level_mv"
  else
    echo "ota_level_transfer_mv = $&level_mv"
  end
  if abs(level) > 0.2
    echo "Error: ota output sits $&level V from vcom, the loop figure would be meaningless"
    quit 1
  end
  ac dec 20 1 1g
  set voltage_run = $curplot
  alterparam injected_voltage=0
  alterparam injected_current=1
  reset
  ac dec 20 1 1g
  let forward = -{$voltage_run}.v(ota_drive)/{$voltage_run}.v(ota_out)
  let returned = i(vprobe)/(1 - i(vprobe))
  let loop_gain = (forward*returned - 1)/(forward + returned + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac crossover_phase find loop_phase when loop_db=0 fall=1
  let margin = 180 + crossover_phase
  let crossover_mhz = crossover/1e6
  if $state = 1
    wrdata loop_reset.dat loop_db loop_phase
    echo "pm_reset_deg = $&margin"
    echo "crossover_reset_mhz = $&crossover_mhz"
  else
    wrdata loop_transfer.dat loop_db loop_phase
    echo "pm_transfer_deg = $&margin"
    echo "crossover_transfer_mhz = $&crossover_mhz"
  end
end
.endc

.end
