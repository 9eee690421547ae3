dowsecv switch on-resistance

* reset switch in the array, ends 50 mV apart about 2.5 V, every code off
vsupply vdd 0 {vdd}
vrst rst 0 {vdd}
vrst_b rst_b 0 0
vcode code 0 0
vmass mass 0 2.475
vout ota_out 0 2.525
vtrim trim 0 2.5
xarray vdd 0 mass ota_out trim rst rst_b code code code code code code code code code code cap_array

* plate drivers, each closed switch carrying 1 mA from its own reference
.param state=1
vvp vp 0 {vp}
vvn vn 0 {vn}
vsign sign 0 0
vpr pr 0 {vdd*state}
vpr_b pr_b 0 {vdd*(1-state)}
vpt pt 0 {vdd*(1-state)}
vpt_b pt_b 0 {vdd*state}
itop top 0 {1m*(2*state-1)}
ibot bot 0 {1m*(1-2*state)}
* self-test off: the reference gates follow the reset phases, pulls and returns open
vpull pull_off 0 0
vreturn_b return_off_b 0 {vdd}
xexcitation vdd 0 vp vn top bot trim_drive pr pr_b pt pt_b sign pr_b pr pull_off pull_off return_off_b pull_off
+ excitation

.control
op
let reset_ohm = 0.05/abs(i(vout))
let top_to_vp = abs(v(vp) - v(top))/1m
let bot_to_vn = abs(v(bot) - v(vn))/1m
echo "reset_ohm = $&reset_ohm"
echo "plate_ohm = $&top_to_vp"
echo "plate_ohm = $&bot_to_vn"
alterparam state=0
reset
op
let top_to_vn = abs(v(top) - v(vn))/1m
let bot_to_vp = abs(v(vp) - v(bot))/1m
echo "plate_ohm = $&top_to_vn"
echo "plate_ohm = $&bot_to_vp"
.endc

.end
