dowsecv self-test pins toggled inside a window and next to each clk edge

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi

* up from period 2; down from period 3, set 2 us into an up window; off 5 ns before clk falls;
* down 5 ns after the next clk falls; self-test off 5 ns before clk rises and on 5 ns after the next
* clk rise; down off 2 us into a window, then self-test off 2 us into the next
.param edge=1n
.param fall={period/2}
vself_test self_test 0 pwl(0 0 {period+2u} 0 {period+2u+edge} {vdd}
+ {5*period-5n-edge} {vdd} {5*period-5n} 0 {6*period+5n} 0 {6*period+5n+edge} {vdd}
+ {8*period+2u} {vdd} {8*period+2u+edge} 0)
vself_test_down self_test_down 0 pwl(0 0 {2*period+2u} 0 {2*period+2u+edge} {vdd}
+ {3*period+fall-5n-edge} {vdd} {3*period+fall-5n} 0 {4*period+fall+5n} 0 {4*period+fall+5n+edge} {vdd}
+ {7*period+2u} {vdd} {7*period+2u+edge} 0)
vdeflection deflection 0 0
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down dowsecv

.save v(xdut.xcore.top_pull) v(xdut.xcore.bot_pull) v(xdut.xcore.top_ref_b) v(xdut.xcore.bot_ref)
+ v(xdut.xcore.top_return_b) v(xdut.xcore.bot_return) v(xdut.xcore.pt) v(xdut.xcore.pt_b)
* every edge is read from the record, so the step is held to a few nanoseconds
.tran 5n {10*period} 0 5n

.control
run
wrdata self_test_modes.dat v(xdut.xcore.top_pull) v(xdut.xcore.bot_pull) v(xdut.xcore.top_ref_b)
+ v(xdut.xcore.bot_ref) v(xdut.xcore.top_return_b) v(xdut.xcore.bot_return) v(xdut.xcore.pt)
+ v(xdut.xcore.pt_b)
.endc

.end
