* macro: amplifier around the drawn array
.subckt macro vdd vss in out code
xcore vdd vss in out code
+ macro_core
.ends macro

.subckt macro_core vdd vss in out code
xamp vdd vss in out amp
xarray vdd vss in out code cap_array $ drawn
.ends macro_core
