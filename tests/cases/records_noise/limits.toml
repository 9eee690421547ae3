[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
params = {vp = 3.75, vn = 1.25, fclk = 62.5e3}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -40
params = {vp = 3.75, vn = 1.25, fclk = 62.5e3}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 125
params = {vp = 3.75, vn = 1.25, fclk = 62.5e3}

[[spec]]
name = "noise"
figure = "noise.input_noise_af_rthz"
max = 4

[[spec]]
name = "noise_stretch"
figure = "noise.input_noise_af_rthz"
max = 2
stretch = true
