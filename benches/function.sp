dowsecv function at mid-scale codes

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi

* -1, 0 and +1 pF about rest, four periods each; steps fall in the reset half
vdeflection deflection 0 pwl(0 -1 {4*period+2u} -1 {4*period+2.1u} 0 {8*period+2u} 0 {8*period+2.1u} 1)
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv

.save v(adc)
.tran 200n {12*period+40n}

.meas tran held_minus find v(adc) at={4*period+20n}
.meas tran held_rest find v(adc) at={8*period+20n}
.meas tran held_first find v(adc) at={9*period+20n}
.meas tran held_plus find v(adc) at={12*period+20n}
.meas tran sensitivity_mv_per_pf param='(held_plus - held_minus)/2*1000'
.meas tran offset_mv param='(held_rest - vcom)*1000'
* first sample after the +1 pF step against the settled one, as a share of the step
.meas tran memory_pct param='(held_first - held_plus)/(held_plus - held_rest)*100'

.end
