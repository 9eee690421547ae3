dowsecv phase timing with the real loads

.include ../cells/dowsecv.spice
.include environment.spi
.include clock.spi
.param low_time={0.45*period}

vdeflection deflection 0 0
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv

.save v(edge) v(rise) v(fall) v(clk) v(xdut.xcore.rst) v(xdut.xcore.clamp) v(xdut.xcore.hold) v(xdut.xcore.pr) v(xdut.xcore.pr_b)
+ v(xdut.xcore.pt) v(xdut.xcore.pt_b) v(xdut.xcore.top_ref_b) v(xdut.xcore.bot_ref) v(xdut.xcore.xphase.window)
+ v(xdut.xcore.xphase.window_late)
.tran 20n {4*period}

* reference levels handed to the control block
vedge edge 0 {vdd/2}
vrise rise 0 {3*period-50n}
vfall fall 0 {3*period-low_time-50n}

.control
run
let edge = v(edge)[0]
let rise = v(rise)[0]
let fall = v(fall)[0]

* clk falling
meas tran settle trig v(clk) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.clamp) val=$&edge fall=1 td=$&fall
meas tran clamp_to_pr trig v(xdut.xcore.clamp) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.pr) val=$&edge fall=1 td=$&fall
meas tran clamp_to_pr_b trig v(xdut.xcore.clamp) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.pr_b) val=$&edge rise=1 td=$&fall
meas tran top_to_vn trig v(xdut.xcore.pr_b) val=$&edge rise=1 td=$&fall targ v(xdut.xcore.pt) val=$&edge rise=1 td=$&fall
meas tran bot_to_vp trig v(xdut.xcore.pr) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.pt_b) val=$&edge fall=1 td=$&fall
meas tran reset_open trig v(clk) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.rst) val=$&edge fall=1 td=$&fall
* clk rising
meas tran hold_to_pt trig v(xdut.xcore.hold) val=$&edge fall=1 td=$&rise targ v(xdut.xcore.pt) val=$&edge fall=1 td=$&rise
meas tran top_to_vp trig v(xdut.xcore.pt) val=$&edge fall=1 td=$&rise targ v(xdut.xcore.pr_b) val=$&edge fall=1 td=$&rise
meas tran bot_to_vn trig v(xdut.xcore.pt_b) val=$&edge rise=1 td=$&rise targ v(xdut.xcore.pr) val=$&edge rise=1 td=$&rise
meas tran pt_to_reset trig v(xdut.xcore.pt) val=$&edge fall=1 td=$&rise targ v(xdut.xcore.rst) val=$&edge rise=1 td=$&rise
meas tran pt_to_clamp trig v(xdut.xcore.pt) val=$&edge fall=1 td=$&rise targ v(xdut.xcore.clamp) val=$&edge rise=1 td=$&rise
meas tran window trig v(xdut.xcore.pt) val=$&edge rise=1 td=$&fall targ v(xdut.xcore.hold) val=$&edge fall=1 td=$&rise
meas tran drain trig v(clk) val=$&edge rise=1 td=$&rise targ v(xdut.xcore.hold) val=$&edge rise=1 td=$&rise
* plate gates, which pr and pr_b reach through the self-test release
meas tran clamp_to_bot trig v(xdut.xcore.clamp) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.bot_ref) val=$&edge fall=1 td=$&fall
meas tran clamp_to_top trig v(xdut.xcore.clamp) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.top_ref_b) val=$&edge rise=1 td=$&fall
meas tran top_released trig v(xdut.xcore.top_ref_b) val=$&edge rise=1 td=$&fall targ v(xdut.xcore.pt) val=$&edge rise=1 td=$&fall
meas tran bot_released trig v(xdut.xcore.bot_ref) val=$&edge fall=1 td=$&fall targ v(xdut.xcore.pt_b) val=$&edge fall=1 td=$&fall
meas tran top_returned trig v(xdut.xcore.pt) val=$&edge fall=1 td=$&rise targ v(xdut.xcore.top_ref_b) val=$&edge fall=1 td=$&rise
meas tran bot_returned trig v(xdut.xcore.pt_b) val=$&edge rise=1 td=$&rise targ v(xdut.xcore.bot_ref) val=$&edge rise=1 td=$&rise
* self-test window, made whether or not self-test is on
meas tran window_open trig v(clk) val=$&edge rise=1 td=$&rise targ v(xdut.xcore.xphase.window) val=$&edge rise=1 td=$&rise
meas tran force trig v(xdut.xcore.xphase.window_late) val=$&edge rise=1 td=$&rise targ v(xdut.xcore.xphase.window) val=$&edge fall=1 td=$&rise

let gaps = vector(15)
let gaps[0] = clamp_to_pr
let gaps[1] = clamp_to_pr_b
let gaps[2] = top_to_vn
let gaps[3] = bot_to_vp
let gaps[4] = hold_to_pt
let gaps[5] = top_to_vp
let gaps[6] = bot_to_vn
let gaps[7] = pt_to_reset
let gaps[8] = pt_to_clamp
let gaps[9] = clamp_to_bot
let gaps[10] = clamp_to_top
let gaps[11] = top_released
let gaps[12] = bot_released
let gaps[13] = top_returned
let gaps[14] = bot_returned
let t_nov_min = vecmin(gaps)*1e9
let t_nov_max = vecmax(gaps)*1e9
echo "t_nov_ns = $&t_nov_min"
echo "t_nov_ns = $&t_nov_max"
let t_settle_value = settle*1e6
echo "t_settle_us = $&t_settle_value"
let window_value = window*1e6
echo "window_us = $&window_value"
let drain_value = drain*1e6
echo "t_drain_us = $&drain_value"
let window_value = window_open*1e9
echo "t_window_ns = $&window_value"
let force_value = force*1e6
echo "t_force_us = $&force_value"
.endc

.end
