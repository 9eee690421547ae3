* the macro with its sensor and adc, deflection from the model bench's steps
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv
