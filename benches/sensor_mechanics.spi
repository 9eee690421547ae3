* proof mass, spring and damper of the sensor that moves, as a mobility analogue: velocity in mm/s
* and displacement in nm are node voltages and forces in mN are currents, so that ngspice's
* tolerances see them. v(acceleration) is in g, positive toward the top plate, and v(deflection_step)
* adds a fixed C_T - C_B step in pF for benches that measure their own sensitivity.
.param d0=1.5u proof_mass=3.2e-6 resonance=5k quality=0.7
.param angular_resonance={2*3.141592653589793*resonance}
.param spring={proof_mass*angular_resonance**2} damping={proof_mass*angular_resonance/quality}
.param standard_gravity=9.80665


cmass velocity 0 {proof_mass}
rdamper velocity 0 {1/damping}
lspring velocity spring_return {1/spring}
vspring spring_return 0 0
bdisplacement displacement 0 v='1e6*i(vspring)/spring'

* plates at the displacement, and the deflection that the sensor's capacitors read
.func gap_top(x) {1 - x*1n/d0}
.func gap_bot(x) {1 + x*1n/d0}

* the forces hold each gap at no less than half its rest value, which the mass never nears, so that
* an operating point cannot settle on the unstable equilibrium next to a plate
.func force_gap(gap) {max(gap, 0.5)}
bdeflection deflection 0 v='(c0*(1 + skew/2)/gap_top(v(displacement)) - c0*(1 - skew/2)/gap_bot(v(displacement))
+ - imbalance)/1p + v(deflection_step)'

* each plate pulls with C^2 V^2 / (2 C_rest d0) = C_rest V^2 / (2 d0 gap^2), from the plate-to-mass
* voltage of the run; the deflection step is a bench capacitance and pulls nothing
bforce 0 force_sum i='1e3*(c0*(1 + skew/2)*v(top, mass)**2/(2*d0*force_gap(gap_top(v(displacement)))**2)
+ - c0*(1 - skew/2)*v(bot, mass)**2/(2*d0*force_gap(gap_bot(v(displacement)))**2)
+ + proof_mass*standard_gravity*v(acceleration))'
vforce force_sum velocity 0
