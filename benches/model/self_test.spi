* the macro on the sensor that moves at rest, self-test pins from the model bench's schedule
vacceleration acceleration 0 0
vdeflection_step deflection_step 0 0
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 self_test self_test_down dowsecv
