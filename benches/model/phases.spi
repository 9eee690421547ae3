* the macro with its sensor and adc, clocked; the phase generator's edges are read at vdd/2. The
* self-test pins change early in a reset half and are taken at the next clk falling, so the
* windows after the first three clk rises pull up, pull down and stay off.
vdeflection deflection 0 0
vself_test self_test 0 pwl(0 {vdd} {2*period+2u} {vdd} {2*period+2u+20n} 0)
vself_test_down self_test_down 0 pwl(0 0 {period+2u} 0 {period+2u+20n} {vdd})
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down dowsecv
