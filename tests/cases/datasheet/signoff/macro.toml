include = "signoff/macro.limits.toml"

[library]
cells = ["amp", "cap_array"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "cap_array"
layout = "build/layout/cap_array.gds"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "loop"
cell = ["amp"]
command = "python3 -m loop"

[[bench]]
name = "dnl"
deck = "benches/dnl.sp"

[[bench]]
name = "phases"
deck = "benches/phases.sp"

[[bench]]
name = "self_test"
deck = "benches/self_test.sp"

[[bench]]
name = "model_self_test"
cell = ["amp"]
command = "python3 -m model --compare self-test"

[[spec]]
name = "model_self_test"
figure = "model_self_test.self_test_error_pct"
max = 5
unit = "%"
about = "model against transistors on the self-test"

[[bench]]
name = "sensor"
deck = "benches/sensor.sp"

[[spec]]
name = "sensor_resonance"
figure = "sensor.resonance_hz"
min = 4950
max = 5050
unit = "Hz"
corners = ["tt"]
reason = "a bench element"
about = "resonance of the bench sensor"

[[spec]]
name = "self_test_up"
figure = "self_test.response_up_ff"
min = 39.75
max = 66.25
unit = "fF"
about = "settled output change with self-test up"

[[spec]]
name = "t_settle"
figure = "phases.t_settle_us"
min = 1.5
max = 2.5
unit = "us"
about = "clk falling to clamp opening"

[[spec]]
name = "t_settle_crossings"
figure = "phases.t_settle_us"
min = 1.5
max = 2.5
unit = "us"
at = {vdd = [4.5, 5.5], temp = [-40, 125]}
about = "clk falling to clamp opening at the supply and temperature crossings"

[[spec]]
name = "reversed_code"
figure = "function.offset_code"
min = 1
corners = ["tt"]
reason = "the trim conditions are those of tt"
about = "offset code chosen when c_bot exceeds c_top"

[[bench]]
name = "closed_loop_model"
cell = ["amp"]
command = "python3 -m closed_loop"

[[bench]]
name = "logic"
command = "make -s logic-test"
no_corners = "RTL"

[[spec]]
name = "closed_loop_noise"
figure = "closed_loop_model.noise_ratio"
max = 1.5
about = "closed-loop noise over open-loop"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL"
about = "failed checks of the loop logic"
