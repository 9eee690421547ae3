kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog macro with no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 125

[[spec]]
name = "gain"
figure = "function.sensitivity_mv_per_pf"
min = 425
max = 575
unit = "mV/pF"
about = "untrimmed sensitivity at mid-scale codes"

[[spec]]
name = "offset_mismatch"
figure = "function.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 4
about = "output offset after trim, mismatch run"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 50
unit = "deg"
about = "phase margin in reset"

[[spec]]
name = "trim_dnl"
figure = "dnl.dnl_max_lsb"
max = 0.5
unit = "LSB"
samples = 3
about = "largest offset-trim DNL magnitude, mismatch run"

[[spec]]
name = "model_agreement"
figure = "model.sensitivity_error_pct"
max = 1.5
unit = "%"
about = "real-number model against transistors"

[[spec]]
name = "offset_before_trim"
figure = "function.offset_before_trim_mv"
stretch = true
unit = "mV"
about = "reported: output offset at code zero"

[[spec]]
name = "noise_stretch"
figure = "loop.noise_af_rthz"
max = 2
stretch = true
unit = "aF/rtHz"
about = "input-referred noise at 100 Hz"
