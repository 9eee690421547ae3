macro self-test on a moving sensor
.include ../cells/macro.spice
vsupply vdd 0 {vdd}
xdut vdd 0 in out code macro
.end
