Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and who
worked from the specification, the plan and the locked limits alone. Each finding below came with a
concrete failing case. The table keeps the case, its severity, the fix that was taken into the
plan and the circuit, and the test or run that now covers it. A second reading of the plan added
case 8, a reading of the first cut's netlists and waveforms added cases 9 to 15, and the work on
the real-number model, its records and the trim's reliability added cases 16 to 22. A reading of
the self-test plan against the landed netlists added cases 23 and 24, and the plan for drawing the
OTA and the sample-and-hold added cases 25 and 26. A reading of the closed-loop plan, with small
behavioural loops of the reader's own, added cases 27 to 31.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In reset at ss_cold the clamp capacitor's current returns through the 500 ohm of vcom to the
       OTA's non-inverting input. That positive feedback costs about 10 degrees of phase margin,
       enough to take a design with 60 degrees at tt below 50.
     - blocks pm_reset
     - At least 10 kohm in the clamp path (a res_high_po of about 14 kohm, 12 kohm at res low, in
       series with the clamp switch). Every bench feeds vcom through 500 ohm.
     - ``loop`` bench, probe at the OTA output with vcom behind 500 ohm; ``pm_reset`` at every
       corner
   * - 2
     - A real ADC returns its 2 pF sampling capacitor to vcom between conversions. Read from the
       1 pF hold it would see a third of the charge, and the static 2 pF load of the first plan hid
       both that and the tracking gain of about 0.89.
     - blocks sensitivity
     - The ADC tracks ``out`` in the transfer half and is released at clk rising, so that
       k = Cc / (Cc + Cpx + 2 pF). C_f and its base were sized for that gain.
     - every bench that reads ``out`` switches a 2 pF MIM with kit transistors
       (``benches/clock.spi``); ``function`` and ``transfer`` rows
   * - 3
     - At ff_hot with MIM low, 20 fF gain steps and a 4.40 pF base reach only 505.8 mV/pF at code
       31. Small plates also spread further than large ones at the MIM corners.
     - blocks sensitivity
     - Each gain bit is one plate of 2^i steps of 36 fF, the base is made of four large plates,
       and its value is set from the measured k.
     - ``transfer`` prints ``gain_code`` at every corner; ``sensitivity`` at ss_cold and ff_hot;
       the crossings with the passives opposite the transistors (doc/crossings.rst)
   * - 4
     - In the transfer phase the summing node has no DC path. gmin leaves the OTA output at a rail,
       below 0 V at ff_hot, and the margin or noise figure means nothing.
     - blocks pm_transfer, noise
     - A noiseless 1 Gohm bench resistor across C_f (and one from the hold node to vcom). The deck
       stops unless the OTA output is within 0.2 V of vcom.
     - ``loop`` and ``noise`` decks print the OTA output level and stop on a larger error
   * - 5
     - Every static phase has a fully-on nfet_g5v0d10v5 switch in the noise path, which the kit
       models with negative channel noise, so .noise reads low or nan.
     - blocks noise (or passes it falsely)
     - The noise bench reads every generator's contribution. The channel term of each listed
       signal-path switch is replaced by 4kT gds times its measured transimpedance squared; a nan
       fails; a negative term elsewhere is taken at its magnitude, and fails the run if it exceeds
       1 % of the total.
     - ``noise`` bench at every corner; ``tests/test_noise.py`` with a negative and a nan term
   * - 6
     - With 20 to 40 um2 input devices at ff_hot the kit's flicker noise leaves as much 1/f after
       CDS as white noise, 3.75 to 4.5 aF/rtHz in all.
     - blocks noise for small devices
     - Input devices of 420 um2 each. The estimate weights the whole .noise spectrum by
       4 sin^2(pi f dt) and folds it instead of doubling a white sigma.
     - ``noise`` bench; ``tests/test_noise.py`` against a white-plus-1/f spectrum with a closed form
   * - 7
     - At ff_hot with a 45 % low time, 1.5 us of t_settle is only 3.2 time constants and the window
       is 4.6 us, so 4 tau and 5 us could not both hold.
     - degrades margin
     - t_settle of 2 us (at least 3 tau at ff_hot), window of at least 4.3 us.
     - ``phases`` bench at every corner with a 45 % low time: ``t_nov``, ``t_settle`` and
       ``window`` rows
   * - 8
     - The bench sensor always has C_T 300 fF above C_B, so every trim lands near code -15 and
       only the subtracting polarity of the offset trim is ever run. A trim driver that ignored
       the sign bit would pass every row and leave about -150 mV on a sensor imbalanced the other
       way.
     - blocks offset in use
     - The trim and the offset measurement also run with C_B 300 fF above C_T.
     - ``transfer_reversed`` bench at tt: ``reversed_offset`` (within 15 mV) and ``reversed_code``
       (a positive code)
   * - 9
     - Function bench at tt: the first held sample after a +1 pF step was 28.6 mV short of the
       settled 489.6 mV step and the second 1.7 mV short. Ch kept the last sample and shared it
       with the clamp node when the hold closed, so every output carried 5.8 % of the one before
       it and a vibration sensor's response bent with frequency.
     - degrades function in use
     - A drain timer in the phase generator closes the hold at t_drain, about 3.6 us after clk
       rises, while the clamp and the reset switch are closed. Ch and ``out`` return to vcom and
       the clamp samples them too, so k becomes Cc / (Cc + Cpx + Ch + C_adc), about 0.84.
     - ``memory`` row on the function bench (first minus settled sample after the +1 pF step, at
       most 0.5 % of the step) and ``ladder_memory`` on the transfer ladder, every corner;
       ``t_drain`` row on the phases bench
   * - 10
     - Draining Ch at clk falling instead would push about 1 pC per volt of the last sample through
       vcom's 500 ohm into the OTA's + input just after the reset opens, where the noise gain is
       about 11. About 0.13 % of the last sample would survive at ff_hot.
     - degrades margin
     - The hold closes at 40 to 50 % of an 8 us high time, while the reset switch holds the OTA at
       unity gain, and stays closed through the clamp opening.
     - ``memory`` and ``ladder_memory`` rows at every corner and at the crossings
   * - 11
     - Once Ch is drained in the reset half, the first cut's planted fault (a hold kept closed
       through the reset half) moves no figure, because the ADC has already been released at clk
       rising.
     - blocks the fault entry
     - The planted fault now decodes the hold as in the first cut, closing after the clamp opens.
     - ``hold_after_clamp`` fault fails ``memory`` (-5.8 % of the step at tt)
   * - 12
     - A memory check written against the settled sample fails at the 0 pF rung by construction,
       where the settled value is the residual offset of a few mV.
     - blocks the memory row
     - The bound is on the first minus the settled sample, as a share of the step.
     - ``memory``, ``ladder_memory``; ``tests/test_ladder.py``
   * - 13
     - The ladder ran as five separate transients from a fresh start, so it never showed what one
       rung leaves in the next.
     - degrades coverage
     - After the trim the ladder runs as one transient, -2 to +2 pF in 1 pF steps applied in the
       reset half, three periods a step. The last sample of each rung makes the fit and the first
       sample after each step gives the memory.
     - ``transfer`` bench; ``tests/test_trim.py`` with a synthetic ladder that keeps 5.8 % memory
   * - 14
     - The noise estimate divided by a fixed 500 mV/pF while the deck runs at mid-scale codes,
       where the gain is 435 to 555 mV/pF, so it read 13 % low at ss_cold and 11 % high at ff_hot.
       Referring it by an AC source on the sensor's deflection would read half the sampled gain.
     - blocks noise (falsely)
     - The noise deck measures its own referral gain with a test charge (Vp - Vn through 1 pF into
       mass, read at 1 kHz and above), and takes k, dt and the capacitances from the run.
     - ``noise`` bench; ``tests/test_noise.py`` with a gain other than 500 mV/pF
   * - 15
     - The first cut needed code 0 at ss_cold and 30 at ff_hot. The kit moves C_f by +-11.9 % and
       0.8 % steps cover +-12.4 %, so the window was spent by the MIM corner alone and sat off
       centre.
     - degrades margin
     - C_step of 34.1 fF, 0.8 % of the centred C_f, and C_base re-centred from the measured codes
       (3.68 pF, set on the extracted array). The trim prints the fractional code and stops with
       an error outside -0.5 to 31.5.
     - ``transfer`` prints ``gain_code_fraction`` at every corner and crossing;
       ``tests/test_trim.py`` for the window check; with the extracted array the codes are
       0.61 at ss_cold and 30.28 at ff_hot
   * - 16
     - The gain decoder with its bits reversed (gain[4] on the one-step plate) passes LVS when the
       schematic carries the same slip, and codes 0 and 31 read the same either way, so the
       model's comparison at those codes cannot see it. Code 16 then switches one step, C_f falls
       by about 0.5 pF and the untrimmed sensitivity rises by about 14 %.
     - blocks function_typical
     - The model takes C_f per code from the array's own simulation, and a project row holds the
       model's sensitivity at code 16 to the window of function_typical.
     - faults ``gain_decoder_reversed`` (function_typical, 560.2 mV/pF at tt) and
       ``gain_decoder_reversed_model`` (model_mid_scale)
   * - 17
     - The ADC's track switch keeps a level-dependent share of its channel charge, so the bench's
       ADC captures about 1.004 of the held swing at tt. A model built from k alone read 0.4 %
       low, a third of the 1.5 % agreement window, and the share moves with the corner.
     - degrades margin
     - The sample-and-hold's block deck releases the ADC at two island levels with the benches'
       own edge and gives adc_capture_gain, which the model applies.
     - ``model`` bench at every corner; ``tests/test_model_bench.py`` and
       ``tests/test_model.py`` (capture gain known answer)
   * - 18
     - Read from the clk pin at vdd/2, the reset opens 0.09 ns before the clock edge at tt, and
       the model refuses a negative delay, so the model bench stopped at tt.
     - blocks model_agreement
     - Phase delays are read from the start of each bench clock edge, the time base of the ADC's
       switches too.
     - ``model`` bench at tt; ``tests/test_model_bench.py`` for a delay outside the half period
   * - 19
     - A block deck that brings the benches' sensor without its amplifier leaves the sensor's
       nodes floating. The operating point falls back to a transient one and the OTA deck read an
       open-loop gain of 5e-8 with the output at 4.98 V.
     - blocks model_agreement (falsely)
     - Bench resistors give the unused sensor nodes a level, and the OTA deck stops when its
       output sits more than 0.2 V from vcom.
     - ``tests/test_model_bench.py`` (an OTA at a rail fails)
   * - 20
     - The estimated wire loads were typed in the top level only. A block deck without the 100 fF
       on out misreads k by 0.5 %.
     - degrades margin
     - The loads are parameters of cells/dowsecv.spice, shared by the top level and the block
       decks.
     - ``model`` bench (k_sample_hold against the capacitances)
   * - 21
     - signoff shows a command bench's output only when it ends, so a trim of about three minutes
       showed nothing until its figures. An imbalance beyond the offset range was trimmed to the
       full code without a word, and an ngspice that died between two batches ended the trim
       with a traceback on a broken pipe.
     - degrades usability
     - The trim writes one progress line per point to its run folder, which ``make trim``
       follows. A code outside the array is refused before any simulation, an imbalance beyond
       the range stops the trim with the best code and its residual, and the session stops with
       the simulator's exit status.
     - ``tests/test_trim.py`` and ``tests/test_trim_bench.py`` (synthetic transfers, an ngspice
       stand-in that dies in its fourth transient)
   * - 22
     - Four noise tests compared densities of 1e-15 V^2/Hz with pytest's default absolute
       tolerance of 1e-12, so they passed whatever the value.
     - hides faults
     - Those comparisons use a relative tolerance only.
     - ``tests/test_noise.py``
   * - 23
     - Self-test up at tt: at the window's close the top plate returns from vss to vp and puts
       75 pC on the summing node. The mass rises by about 1.6 V for about 0.24 us while the OTA's
       470 uA sink takes it back, and with the mass off vcom the gaps carry the wrong voltages:
       about 1.7 times the self-test force the wrong way, which costs up about 6 % and leaves the
       two directions 5 to 8 % apart, with the sign of the imbalance.
     - blocks self_test_directions
     - Each plate is tied to vss and returned to its reference through a poly resistor (top 2.5
       and 10 kohm, bottom 13 and 5 kohm), with a break-before-make gap of t_nov against its
       reference switches on both edges, and its strong reference switch stays open until clk
       falls. The resistors balance the force the two plates lose on their edges. At tt the mass
       stays within 0.16 V of vcom and the directions agree to 0.4 %.
     - ``self_test`` bench at every corner (self_test_up, self_test_down, self_test_directions,
       self_test_excursion); once with the imbalance at -300 fF and at the crossings
       (``make crossings``, doc/crossings.rst)
   * - 24
     - A level latch that takes the self-test pins at clk falling is transparent through the whole
       reset half, which holds the whole window. self_test_down toggled 2 us into a window moves
       the top plate off vss and the bottom plate onto it with no gap (about 3.7 mA from vp to
       vss), and self_test falling there cuts the window to about 1.9 us.
     - degrades coverage, breaks the sequence
     - A master-slave flip-flop for each pin. The master follows the pin from t_nov after clk
       rises until clk falls, the slave from t_settle after clk falls until clk rises, so a
       window always sees the pins of the clk fall before its period.
     - ``self_test_modes`` bench at every corner, pins toggled 2 us into windows and 5 ns from
       each clk edge (self_test_windows, self_test_plates, self_test_gap);
       ``tests/test_modes.py``
   * - 25
     - Once the OTA and the sample-and-hold have layout keys, every bench simulates their
       extraction. The Miller fault, which patched only cells/ota.spice and had no build step, left
       pm_reset at 70 to 84 degrees and was no longer caught, and the noise deck's probe of the hold
       switch by instance name found nothing in the renumbered extraction, so the noise row went
       unmeasured.
     - blocks CI (the fault check and the noise row)
     - The Miller fault patches layout/ota.tcl as well as the netlist and rebuilds the layout
       (``build = "make layout"``). The noise deck names the hold switch by its nets and gate, the
       estimate finds that nfet in the run's netlist, and a replica at the same bias gives its gds.
       clamp_node is labelled in the layout, so the benches that probe it keep the name.
     - The whole sign-off run with both blocks drawn, faults included (miller_tenth); the noise
       bench's log, which names the extracted hold switch whose channel noise it replaced
   * - 26
     - The kit's res_high_po generator draws only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um,
       so the OTA's nulling resistor (1.05 um) and tail resistor (4.23 um) could not be drawn.
       Drawn at 1.41 um with the same length, the nulling resistor gives 569 ohm in place of
       755 ohm (-25 %), which moves the nulling zero.
     - blocks the OTA's layout and LVS
     - Both resistors take drawable widths with lengths that keep their values: 1.41 by 2.125 um
       and 5.73 by 31.61 um. The loop, noise and transfer benches were run again (design notes,
       OTA).
     - DRC and LVS in signoff/ota.toml; pm_reset, pm_transfer and noise with the extracted OTA at
       every corner
   * - 27
     - A static 0.5 full scale, or 1 g along the axis (about 5 full scale). A slow average of the
       code taken inside the loop is held by the loop itself, so the force's DC part decays with
       K / omega_c^3, about 1.8e6 s, and at 1 g the force stays saturated.
     - blocks the gravity row
     - The set-point is a slow integrator of the decisions (1/64 code a period, about 0.34 s)
       outside the fast loop, which balances code minus set-point (logic/set_point.sv).
     - closed_loop_model rows closed_loop_gravity_up and _down at every corner; the set-point's
       walk in the logic testbench (logic_failures)
   * - 28
     - 2.5 full scale for 10 ms. The deflection carries 1.5 full scale, the slow path takes in
       4.7 % of full scale and returns it over 0.32 s, so the word is 2.5 to 4.3 % off 20 ms
       later.
     - blocks the overload row
     - The set-point is frozen while the overload flag is up (64 equal decisions) and for 63
       periods after.
     - closed_loop_overload at every corner; the freeze in the logic testbench
   * - 29
     - Enable with the filter at zero at ff_hot. The trimmed 4.04 mV offset is 16 % of full scale
       and the imbalance's sense force another 2.6 %, both carried as force; at 1 g the loop
       saturates for about 1.6 s.
     - blocks the lock and every 1 g row
     - On enable self_test stays low for 32 periods and the set-point is loaded with their mean
       code before the loop closes. The model runs the same logic.
     - closed_loop_gravity rows on the model; the preload in the logic testbench. The transistor
       lock row waits for the closed loop on transistors.
   * - 30
     - A lock row on a 32-period running mean of two-level decisions. The mean moves in steps of
       1/16 and wanders by the integrators' swing, and a 1 % gain difference parts the model's and
       the transistors' decision streams after 12 periods.
     - blocks the lock row at every corner
     - Lock is to be judged by the mean of code minus set-point over periods 60 to 120 against the
       readout noise of that mean, and the force's mean against the spread of 20 model seeds plus
       2 % of full scale.
     - not run yet: the closed loop on transistors, which comes with the drawn excitation
   * - 31
     - Scale factor over temperature. The self-test response, the same force over the same window,
       moves by -2.0 % from -40 to 125 C at ss 4.5 V and by -2.1 to -2.4 % per volt of vdd,
       against 0.4 % for t_force alone.
     - degrades a stated figure
     - The drift is taken from the self-test response at the crossings, about 3 % after a 27 C
       calibration, and stated in the datasheet.
     - closed_loop_full_scale printed at every corner from the run's own force; the self-test
       rows of doc/crossings.rst
   * - 32
     - An ADC that starts each track from its last sample carries part of it into the next
       sample.
     - misleads the choice of ADC
     - The documents name the ADC's reset to vcom.
     - not simulated
