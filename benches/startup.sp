dowsecv start-up with the clock running

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi
.param supply_start=0 supply_ramp=10u

vdeflection deflection 0 0
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv

.save v(vdd) v(adc)
.tran 200n {20*period}

.control
run
wrdata startup.dat v(vdd) v(adc)
.endc

.end
