* clock through 1 kohm, high is reset; it starts high and falls at half a period
.param low_time={period/2}
vclk clk_source 0 pulse({vdd} 0 {period-low_time} 20n 20n {low_time-20n} {period})
rclk clk_source clk 1k

* adc: tracks out in the transfer half, released at clk rising, reset to vcom in the reset half
vadc_track adc_track 0 pulse(0 {vdd} {period-low_time+30n} {adc_edge} {adc_edge} {low_time-40n} {period})
vadc_track_b adc_track_b 0 pulse({vdd} 0 {period-low_time+30n} {adc_edge} {adc_edge} {low_time-40n} {period})
vadc_reset adc_reset 0 pulse(0 {vdd} 30n {adc_edge} {adc_edge} {period-low_time-50n} {period})
vadc_reset_b adc_reset_b 0 pulse({vdd} 0 30n {adc_edge} {adc_edge} {period-low_time-50n} {period})

