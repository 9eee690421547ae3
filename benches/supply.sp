dowsecv supply current while converting

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi

vdeflection deflection 0 0
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv

.save i(vsupply)
.tran 200n {6*period}

* ibias comes from the same supply and is counted
.meas tran supply_average avg i(vsupply) from={3*period} to={6*period}
.meas tran current_ma param='-supply_average*1000'

.end
