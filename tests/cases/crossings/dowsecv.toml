include = "limits.toml"

[[spec]]
name = "t_settle"
figure = "phases.t_settle_us"
min = 1.5
max = 2.5
unit = "us"
