kind = "analog"
kit = "sky130"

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
name = "array_trim_dnl"
figure = "dnl.dnl_max_lsb"
max = 0.5
unit = "LSB"
samples = 3
cell = "cap_array"
about = "largest offset-trim DNL magnitude of the drawn array alone"

[[spec]]
name = "array_area"
figure = "cap_array.area_um2"
stretch = true
unit = "um2"
about = "reported: bounding box of the drawn array"
