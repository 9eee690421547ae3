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

Noise referred by the target gain
   The noise estimate divided the folded output density by 500 mV/pF, but the deck runs at
   mid-scale codes, where the sampled gain is 435 to 555 mV/pF across the corners, so the estimate
   read 13 % low at ss_cold and 11 % high at ff_hot. It also took dt, k, fs and the capacitances of
   the kT/C terms as fixed values. The deck now drives vp - vn through a 1 pF test capacitor into
   mass and reads the gain at the ADC at 10 kHz, and it stops if the 1 kHz reading differs by more
   than 0.5 %. k is the ratio of the ADC and OTA output responses to the same test charge, the
   island capacitance comes from an AC current into the clamp node, the ADC capacitance from the
   kit's MIM values, and dt from a transient of the clock in the same deck. fs and the temperature
   come from the corner. The estimator reads these figures from the run and refuses a missing,
   repeated or non-numeric one.

   The schematic runs of the noise bench gave the following estimates.

   .. list-table::
      :header-rows: 1

      * - corner
        - referral gain (mV/pF)
        - k
        - dt (us)
        - input noise estimate (aF/rtHz)
      * - tt
        - 489.4
        - 0.835
        - 6.00
        - 2.48
      * - ss_cold
        - 435.3
        - 0.836
        - 5.81
        - 2.35
      * - ff_hot
        - 554.5
        - 0.835
        - 6.20
        - 2.77

   The kT/C terms are those of the hold that stays closed through the clamp opening. The clamp
   freezes the charge of the whole island (Cc, Cpx, Ch and the ADC capacitor), and the hold and
   track switches move charge within it until the ADC is released, so the ADC sample carries
   kT/C_adc in all. With the present phase generator the hold still closes after the clamp opens
   and Ch carries part of the previous sample into the next one, so the function bench reads
   522 mV/pF at tt against a test-charge gain of 489 mV/pF.

A trim process that never quit
   ngspice asked for confirmation before quitting with unsaved plots, and the trim waited for it.
   The session sets noaskquit and closes its input after quit.
