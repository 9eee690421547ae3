[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "t_nov"
figure = "phases.t_nov_ns"
min = 20
max = 60
unit = "ns"

[[spec]]
name = "sensitivity"
figure = "transfer.sensitivity_mv_per_pf"
min = 495
max = 505
unit = "mV/pF"

[[spec]]
name = "offset"
figure = "transfer.offset_mv"
min = -15
max = 15
unit = "mV"

[[spec]]
name = "offset_mismatch"
figure = "transfer.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 8

[[spec]]
name = "offset_before_trim"
figure = "transfer.offset_before_trim_mv"
stretch = true
unit = "mV"
