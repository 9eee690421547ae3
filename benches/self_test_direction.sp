dowsecv self-test direction, which plate each mode pulls to vss

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi

* up set in period 0 and down in period 1, each taken at that period's clk falling; self-test off
* from period 3
vself_test self_test 0 pwl(0 0 2u 0 2.02u {vdd} {2*period+2u} {vdd} {2*period+2.02u} 0)
vself_test_down self_test_down 0 pwl(0 0 {period+2u} 0 {period+2.02u} {vdd})
vdeflection deflection 0 0
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down dowsecv

.save v(top) v(bot)
.tran 50n {3*period+period/2}

* a plate counts as pulled below half of vn, in the reset half of each period
.param low={vn/2}
.meas tran off_top min v(top) from=0.5u to={period/2}
.meas tran off_bot min v(bot) from=0.5u to={period/2}
.meas tran up_top_v min v(top) from={period+0.5u} to={1.5*period}
.meas tran up_bot_v min v(bot) from={period+0.5u} to={1.5*period}
.meas tran down_top_v min v(top) from={2*period+0.5u} to={2.5*period}
.meas tran down_bot_v min v(bot) from={2*period+0.5u} to={2.5*period}
.meas tran after_top min v(top) from={3*period+0.5u} to={3.5*period}
.meas tran after_bot min v(bot) from={3*period+0.5u} to={3.5*period}
.meas tran off_pulls_none param='min(min(off_top, off_bot), min(after_top, after_bot)) > low ? 1 : 0'
.meas tran up_pulls_top param='up_top_v < low && up_bot_v > low ? 1 : 0'
.meas tran down_pulls_bottom param='down_bot_v < low && down_top_v > low ? 1 : 0'

.end
