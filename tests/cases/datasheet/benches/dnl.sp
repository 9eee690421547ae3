xdnl: charge of each offset code
vsupply vdd 0 {vdd}
* the array alone, reset open
xarray vdd 0 mass out code cap_array
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.end
