function: sensitivity and offset
.include ../cells/macro.spice
vsupply vdd 0 {vdd}
xdut vdd 0 in out code macro
.control
run
.endc
.end
