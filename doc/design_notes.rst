Design notes
============

Each failure met while the circuits and benches were built, with its cause and the fix that was
taken. Figures are from schematic simulations in ngspice 45 unless a note says otherwise.

OTA
---

Too slow and too noisy at ff_hot
   The first cut had a 5 pF Miller capacitor, a 40 uA tail and a 40/10 input pair. GBW at ff_hot
   was about 3.5 MHz (a 0.51 us transfer time constant) and the folded noise estimate at the OTA
   output was 2.02 uV/rtHz. The Miller capacitor was raised to 8.3 pF, the tail to 70 uA and the
   pair to 60/7 (420 um2 each).

Load and bias noise
   The PMOS loads made about 22 % of the noise and the bias chain about 12 %. The loads now run
   at a higher overdrive (44/3), and the tail, the second-stage sink and their reference diode
   carry poly source resistors in the same ratio, which cuts the bias noise they pass on by about
   five.

PMOS cascode close to the triode edge
   After the load change the output-side PMOS cascode kept only 0.05 V of margin at ff_hot. The
   triode device of the bias_p stack was widened, which lowers the drop across the loads from
   0.75 V to 0.59 V at ff_hot.

Slow settling tail from a bias filter
   A 200 kohm and 2.7 pF filter on the sink gate picked up the output swing and left a 150 uV tail
   with a time constant of about 1 us, so settling to 1e-4 took 5.35 us at tt. The filter was
   removed in favour of the source degeneration above.

Tail biased straight from ibias
   The reference diode's noise reached the output as common-mode leakage, 4.5 % of the total. The
   tail went back on the degenerated bias_n.

Phase generator
---------------

Edges kicked onto ibias
   With the local mirror gates tied straight to ibias, every switching edge kicked the shared bias
   line by 55 mV peak to peak through the gate-drain capacitance of the mirror drains, which swing
   over the whole supply. A 112 kohm poly resistor and a 0.8 pF MIM now filter the local bias, and
   the kicks are 0.9 to 2.7 mV. A smaller first filter (56 kohm, 0.4 pF) still left about 4 mV.

t_settle off centre
   The first cut gave 2.08 us at tt. The timer plates went from 22 to 21.6 um, which centres it at
   2.00 us.

Trim and feedback array
-----------------------

Reset switch at ff_hot
   With a 36 um PMOS the reset switch measured 294 ohm at ff_hot, just under the 300 ohm budget.
   It is 40 um now: 238 ohm at tt, 221 ohm at ss_cold and 273 ohm at ff_hot.

Benches and measurement
-----------------------

A hold fault that did not fail
   The first planted hold fault decoded the hold phase from ``late`` alone, so that the hold
   opened together with the plates' return. The function bench still read 489.6 mV/pF, because the
   ADC is released at clk rising and the hold capacitor had already been isolated within a gate
   delay of the return. The planted fault now keeps the hold closed through the reset half, which
   resets the hold capacitor every period and takes the sensitivity to 461 mV/pF.

alterparam with several values
   ``alterparam a=1 b=2`` on one line applied only the first value, so code 31 read the same as
   code 16. Every bench and the trim procedure give one alterparam per line.

Vectors of a finished analysis
   A vector made with ``let`` belongs to the analysis that made it and is lost after the next
   ``ac``. The trim_dnl bench copies each value into a plot of its own before the next run.

A moving sensor plate with no AC response
   A behavioural current ``i = ddt(C(x) v)`` conserves charge in a transient but linearises to
   zero in .ac and .noise. The bench sensor is a charge-based capacitor ``q = C(x) v`` instead,
   which is right in both.

.noise aborted with no convergence
   .noise stopped with "Too many iterations without convergence" even after a clean operating
   point, because its input source (vcom) had no AC value. The noise deck names a separate input
   source with an AC value; the figure uses only the output spectrum.

.noise without contributions
   Without the points-per-summary argument .noise gives only the total, so the estimator refused
   every listed switch as missing, as it must. The deck now asks for the per-generator spectra.

Measures in the control block
   Results of dot-measures did not exist as vectors in the control block of the phases deck. The
   deck now measures in the control block, with the levels and times handed over from sources.

A trim process that never quit
   ngspice asked for confirmation before quitting with unsaved plots, and the trim waited for it.
   The session sets noaskquit and closes its input after quit.

Drawn array
-----------

The notes below come from Magic's full DRC on the written GDS and from ``signoff run`` on
signoff/cap_array.toml (KLayout DRC, netgen LVS and Magic's extraction).

Ring heights taken from another row
   Every generated switch cell was first named by type and width alone, so the n-gate row reused
   the 0.42 um cell of the off-switch row with its lower ring. Its guard-ring strips then missed
   the m1 rails by 0.28 um (met1.2 at every ring). The cell name now carries the ring height.

Notch beside each source pad
   The first source strap left a 0.09 um slot against the source pad over part of the pad's
   height, which Magic counts as an m1 spacing error in every switch. The strap now overlaps the
   pad.

Bus cut short of the last gain switch
   The p-gate source buses were split between the gain and offset groups at a fixed point, 0.02 um
   short of the last gain source via (met2.2). Each bus now ends at its outermost via.

m5 sliver below the trunk
   The lowest via4 of the right base plates stood past the end of the m5 trunk and left an m5
   piece 0.18 um wide (met5.1). The trunk now runs over the whole base column.

Thick-oxide areas too close
   Magic writes the thick-oxide layer (HVI) cell by cell, so the areas of neighbouring switches
   stood 0.46 to 0.7 um apart. KLayout's deck reported 45 hvi.2a errors that Magic's own check did
   not see. One MASKHINTS_HVI area in the top cell now covers the switch block.

Plate tracks left out
   The first layout placed the vias of the ten plate tracks below the array but not the tracks,
   so LVS found 47 nets against the schematic's 37. The tracks are drawn now.

MIM top plate counted twice
   Magic adds the overlap of each MIM's m4 top plate on its own m3 bottom plate as wiring
   capacitance, although the device model already holds it: 40.9 fF for one 21.41 um plate and
   1.05 fF for one offset unit, each extracted alone. The extracted array therefore carries 174 fF
   from mass to ota_out, about 4 % of C_f, and 1.6 to 1.9 fF from mass to each offset unit's
   bottom plate. The error follows plate area, so the trim's DNL hardly moves. It is not
   corrected.
