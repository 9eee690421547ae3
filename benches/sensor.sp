dowsecv bench sensor that moves, alone against its equations

.include sensor.spi
.include sensor_mechanics.spi

vtop top 0 0
vbot bot 0 0
vmass mass 0 0
vacceleration acceleration 0 0
vdeflection_step deflection_step 0 0

.control
* static deflection under 1 g, no plate voltage
alter vacceleration dc=1
op
let deflection_value = v(deflection)*1000
echo "deflection_1g_ff = $&deflection_value"
alter vacceleration dc=0

* both gaps at 1.25 V with the rest imbalance, and the softened resonance
alter vtop dc=3.75
alter vbot dc=1.25
alter vmass dc=2.5
op
let force_value = i(vforce)*1e3
echo "imbalance_force_un = $&force_value"
alter vacceleration ac=1
ac dec 400 100 100k
meas ac resonance_biased when vp(displacement)=-1.5707963
set resonance_biased = $&resonance_biased
echo "resonance_biased_hz = $resonance_biased"

* resonance and quality factor with no plate voltage
alter vtop dc=0
alter vbot dc=0
alter vmass dc=0
ac dec 400 1 100k
meas ac resonance when vp(displacement)=-1.5707963
meas ac static_gain find vm(displacement) at=1
meas ac resonance_gain find vm(displacement) when vp(displacement)=-1.5707963
let resonance_value = resonance
let quality_value = resonance_gain/static_gain
let softening_value = (1 - ($resonance_biased/resonance)^2)*100
echo "resonance_hz = $&resonance_value"
echo "quality = $&quality_value"
echo "spring_softening_pct = $&softening_value"
alter vacceleration ac=0

* force of 2.5 V on the top gap, read before the mass has moved
alter vtop pwl = [ 0 0 10n 2.5 ]
tran 1n 100n
meas tran force_top find i(vforce) at=80n
let force_value = force_top*1e3
echo "force_2v5_un = $&force_value"

* both gaps at 1.25 V on a sensor with no imbalance
alterparam imbalance=0
reset
alter vtop dc=3.75
alter vbot dc=1.25
alter vmass dc=2.5
op
let force_value = i(vforce)*1e3
echo "net_force_un = $&force_value"
.endc

.end
