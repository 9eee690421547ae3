* sensor: parallel plates of c0 with a rest imbalance, moved by v(deflection) in pF of c_top - c_bot
* about rest; charge-based so that a moving plate conserves charge
.param c0=20p imbalance=300f
.param skew={imbalance/c0}
.func travel(dc) {(dc - c0*skew)/(c0 + sqrt(c0*c0 - dc*(c0*skew - dc)))}
.func c_top(x) {c0*(1 + skew/2)/(1 - travel(imbalance + x*1p))}
.func c_bot(x) {c0*(1 - skew/2)/(1 + travel(imbalance + x*1p))}
csensor_top top mass q='c_top(v(deflection))*v(top, mass)'
csensor_bot bot mass q='c_bot(v(deflection))*v(bot, mass)'
cpad_top top 0 2p
cpad_bot bot 0 2p
cpad_mass mass 0 2p
