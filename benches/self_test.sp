dowsecv self-test on the sensor that moves, at mid-scale codes

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi
.include sensor_mechanics.spi

* -1 and +1 pF for the deck's own sensitivity, then self-test off, up, off and down; the pins
* change early in a reset half and are taken at the next clk falling
.param step_end={5*period+2u} up_start={8*period+2u} up_end={26*period+2u} down_start={28*period+2u}
.param record_end={46*period+40n}
vacceleration acceleration 0 0
vdeflection_step deflection_step 0 pwl(0 -1 {3*period+2u} -1 {3*period+2.1u} 1 {step_end} 1 {step_end+0.1u} 0)
vself_test self_test 0 pwl(0 0 {up_start} 0 {up_start+20n} {vdd} {up_end} {vdd} {up_end+20n} 0
+ {down_start} 0 {down_start+20n} {vdd})
vself_test_down self_test_down 0 pwl(0 0 {down_start} 0 {down_start+20n} {vdd})
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down dowsecv

.save v(adc) v(mass) v(vcom) v(clk) v(self_test) v(self_test_down) v(deflection_step) v(deflection)
+ v(top) v(bot) v(xdut.xcore.top_pull) v(xdut.xcore.bot_pull)
* the drain timer trips inside one step, so the step is held short enough to place the window's end
.tran 200n {record_end} 0 50n

.control
run
wrdata self_test.dat v(clk) v(self_test) v(self_test_down) v(deflection_step) v(adc) v(mass) v(vcom)
+ v(deflection) v(xdut.xcore.top_pull) v(xdut.xcore.bot_pull)
.endc

.end
