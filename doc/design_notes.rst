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

Noise stretch row
   The binding noise row was met with the first OTA at 2.35 to 2.77 aF/rtHz, but the 2 aF/rtHz
   stretch row was missed at every corner. Three attempts were made, each judged by the noise,
   loop, supply and function benches at the three corners (schematic).

   .. list-table::
      :header-rows: 1

      * - attempt
        - change
        - noise (aF/rtHz)
        - supply at tt (mA)
        - result
      * - 1
        - Miller capacitor 8.3 to 16.6 pF, tail 70 to 140 uA, every first-stage device twice as
          wide
        - 2.16 to 2.28
        - 0.673
        - stretch missed; the 2.3 kohm nulling resistor and its zero now set the noise bandwidth
      * - 2
        - Miller capacitor 25 pF, tail 210 uA, first stage three times as wide
        - 2.15 to 2.37
        - 0.744
        - worse at ss_cold: with the larger capacitor the nulling zero fell to 2.8 MHz, below the
          crossover, and widened the closed-loop noise bandwidth (phase margin in reset above 100
          degrees)
      * - 3
        - as attempt 2, nulling resistor 2.3 kohm to 0.8 kohm, which puts the zero back near
          8 MHz
        - 1.53 to 1.77
        - 0.743
        - stretch met; phase margin 70 to 84 degrees in reset

   Attempt 3 is the design. The input pair is 180/7 (1260 um2 each), which also cuts its flicker
   noise by three.

Resistors the generator cannot draw
   The kit's res_high_po generator draws only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um, and
   the nulling resistor (1.05 by 1.3 um) and the tail resistor (4.23 by 23 um) had neither. Drawn
   at 1.41 um with the same length, the nulling resistor would have read 569 ohm in place of
   755 ohm and moved the zero. Both now take drawable widths with lengths that keep their values
   at tt: the nulling resistor 1.41 by 2.125 um (754.8 ohm) and the tail resistor 5.73 by 31.61 um
   (1821 ohm). With the schematic OTA at tt (``signoff sim signoff/dowsecv.toml loop``, ``noise``
   and ``transfer``) pm_reset reads 76.81 degrees (76.76 before), pm_transfer 92.16 degrees, the
   noise 1.597 aF/rtHz, and the trimmed sensitivity 499.92 mV/pF with 0.44 mV of offset.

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

Settle timer off its window at the crossings
   With the ramp precharged to vdd, the inverter trip near vdd/2 and a MIM timing capacitor, t_settle
   scaled with the supply and with the MIM corner. At ss with 5.5 V and -40 C it read 2.63 us, and
   at ff with 4.5 V and 125 C 1.49 us, both outside 1.5 to 2.5 us. The ramp now trips one PMOS
   source-gate voltage below vdd (a 1.5/8 device loaded by a mirrored 2.5 uA, which sits near its
   zero temperature coefficient and moves 1.84 to 2.00 V over the corners), and its capacitor is
   a gate-oxide NMOS, whose oxide does not move with the corners. t_settle is 1.84 to 2.14 us at
   the three corners and at the four supply and temperature crossings of the phases bench.

Sample memory
   The first cut closed the hold only after the clamp had opened, so Ch kept the last sample and
   shared it with the clamp node, and every output carried 5.8 % of the one before it at tt. A
   drain timer, built like the settle timer and started with the stretched reset, now closes the
   hold about 3.6 us after clk rises, while the clamp and the reset switch are closed. The first
   held sample after a 1 pF step is within 0.02 % of the settled one at every corner. The timer's
   own output must stay asserted until the stretched reset falls, so the hold is decoded as
   NAND(early, drained_b), which keeps it closed across the clamp opening without a glitch.

Trim and feedback array
-----------------------

Gain window off centre
   With the drained hold k fell from 0.89 to 0.84. A C_base of 3.72 pF with 34.1 fF steps gave
   fractional codes of 0.21 at ss_cold and 30.30 at ff_hot, 0.71 and 1.20 codes inside the ends.
   The base plates went from 21.41 to 21.385 um (3.71 pF), which gave 0.46 and 30.55 on the
   schematic. The extracted array then read -0.18 and 29.47, because its wiring from mass to
   ota_out and the residue of the MIM top-plate strips add about 0.65 % to C_f. The plates are now
   21.3 um (3.68 pF), which gives 0.61 at ss_cold and 30.28 at ff_hot on the extracted array, 1.1
   and 1.2 codes inside the ends.

Switches at ss and 125 C
   The crossings showed the reset switch at 334 ohm at ss with 4.5 V and 125 C, against 300, and
   the vp plate switches at 249 ohm at ss with 5.5 V and 125 C, against 250, where the body at
   5.5 V raises the PMOS threshold. The reset PMOS went from 40 to 50 um and the vp plate PMOS from
   40 to 48 um: 277 ohm and 205 ohm at those crossings.


Reset switch at ff_hot
   With a 36 um PMOS the reset switch measured 294 ohm at ff_hot, just under the 300 ohm budget.
   It went to 40 um: 238 ohm at tt, 221 ohm at ss_cold and 273 ohm at ff_hot.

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

   The schematic runs of the noise bench with the first OTA (8.3 pF Miller capacitor, 70 uA tail)
   gave the following estimates.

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
   kT/C_adc in all.

   The referral gain was checked once against the function bench, which runs the whole macro in a
   transient at the same mid-scale codes. With the hold drained in the reset half the two agree
   within 0.5 % at every corner (schematic runs of the noise and function benches, first OTA):

   .. list-table::
      :header-rows: 1

      * - corner
        - test-charge gain (mV/pF)
        - function bench (mV/pF)
        - difference
      * - tt
        - 490.42
        - 492.47
        - 0.42 %
      * - ss_cold
        - 436.12
        - 437.71
        - 0.36 %
      * - ff_hot
        - 555.62
        - 558.29
        - 0.48 %

   Before the drain timer the function bench read 522 mV/pF at tt, because Ch carried part of the
   previous sample into the next period.

Array switches renamed by the extraction
   With cap_array extracted, the noise deck stopped with "no such device" at every corner,
   because it read the gds of the array's switches by their schematic instance names, which the
   extraction renumbers. Leaving those switches out made their negative channel terms exceed the
   1 % stray bound at some frequencies. Each array switch is now named by the nets it joins and
   its gate, the estimate finds the one nfet of cap_array that matches in the run's netlist, and
   the deck reads gds from a replica at the same bias with drain and source shorted. The array's
   switches make about 0.03 % of the folded noise.

Direction measured with parameters in the control block
   The first self-test direction deck measured each plate's lowest level in its control block, with
   the windows given as expressions of period, and every measure failed with "RHS invalid",
   because the control block does not see the deck's parameters. The deck now takes each level
   with a dot-measure whose times are brace expressions, and forms each direction flag with a
   parameter measure.

Trim points longer than they need
   A trim took 481 s at tt with the machine otherwise idle, 61 % of it in ten points of four
   periods each and 38 % in the ladder of five periods a rung, and the eleven trims of a sign-off
   run made up most of its time. The operating point of each point lies in a reset half, so the
   first held sample is already settled: the samples of periods 1 to 4 agree to 20 to 60 uV, and
   each rung is settled at its first sample. A point now runs two periods, the second giving the
   figure and the first the settle check, and a rung three. The trim took 240 s, and against four
   periods and five a rung the figures moved by at most 20 uV of offset, 0.004 mV/pF of
   sensitivity, 0.0003 % of nonlinearity and 0.006 of a gain code at tt, ss_cold, ff_hot, the worst
   mismatch sample and the reversed imbalance. A larger maximum time step (400 ns or 1 us) was
   rejected, because it moved held samples by up to 330 uV, and ngspice's interpolated output
   because it reads the held sample across the ADC's reset edge.

Bench order
   A sign-off run starts a bench's runs in the order of the first row that needs them, with the
   locked file's rows first, not in the order of the benches. The rows of the longest project
   benches (the closed loop on the model, the flow, the self-test benches and the reversed trim)
   now come first among the project rows.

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
   bottom plate. The error follows plate area, so the trim's DNL hardly moves, but it moved every
   gain code down by about five, and at ss_cold the trim would have needed a code below zero.

   The kit's technology places the MIM planes after every metal in its plane order, so the MIM
   plate does not shield metal 3 from metal 4 in the extraction. An extraction with the planes in
   their physical order gave 21 fF from mass to ota_out, which confirmed the cause. The base and
   gain plates are now drawn with the generator's contact coverage at its least (ccov +1), which
   puts the top contact and its metal 4 on a strip along the plate's inner edge. signoff's
   extraction then gives 24 fF from mass to ota_out, of which about 12 fF is the residue of the
   strip, 0.3 % of C_f. The offset units keep their full contact, because the metal 4 column that
   joins their top plates covers them anyway.

Drawn OTA and sample-and-hold
-----------------------------

The notes below come from ``signoff run signoff/ota.toml`` and ``signoff run
signoff/cds_sample_hold.toml`` (Magic and KLayout DRC, netgen LVS, Magic's extraction), and from
the macro's benches with the three drawn blocks.

Input row too far from a tap
   The first input pair stood in one row of fingers 45 um tall inside its guard ring, and the
   latch-up rule, which keeps every finger within 15 um of a substrate tap, failed in the middle
   of the row. The pair now stands in two rows with a bar of the guard ring between them, and the
   two rows take mirrored patterns so that both devices keep one centroid.

Fault plate past the generator's limit
   The Miller fault draws one plate of 35.18 um in place of fifteen of 28.7 um, and the MIM
   generator refused it, because its default largest side is 30 um. The OTA's plate cell raises
   the generator's limit to the plate's side, so the faulted layout draws, matches its faulted
   netlist in LVS and gives 40.9 degrees in ota_unity at tt.

Switches moved off their origin
   A FET generated with its gate contact on one side only is placed off its cell origin by about
   0.15 um, so pads and gate vias first landed beside their targets. The sample-and-hold script
   keeps the offsets of the ring, gate contact and pads of each switch type in a table.

Area over the plan's budget
   The plan gave the macro 0.06 mm2. The three drawn blocks already take 0.060 mm2 (the array
   11,619 um2, the OTA 38,386 um2 and the sample-and-hold 10,261 um2, bounding boxes), before the
   excitation and the phase generator. The OTA's 15 Miller plates, set by the noise row, take
   about 13,300 um2, and its two 1260 um2 input devices with their rings, dummies and the tap bar
   most of the rest. The specification only reports area, and no block was shrunk at the cost of
   its matching or its noise.

Margin of function_corners
   function_corners holds 17 % of its half-window at ss_cold (438 mV/pF against 425 to 575) with
   three blocks drawn, as it did with the array alone. The row is measured at mid-scale codes
   before the trim, so its spread is the kit's MIM spread: 557.6 / 438 is 1.273, where a window
   with 20 % left at both ends allows 560 / 440, 1.273. No choice of C_base gives more than about
   19.9 % at both corners, and centring the row would move the gain window's ff_hot end to within
   0.7 code of its edge. C_base stays centred on the gain window.

Real-number model
-----------------

The notes below come from the model bench (``signoff sim signoff/dowsecv.toml model``) and from
``make model-test``.

The model read 0.4 % low
   With every block figure in place the model gave 490.3 mV/pF at code 16 and tt against the
   function bench's 492.3. The OTA's swing matched (V2 - V1) / dC to 0.002 %, and the hold node
   matched k to 0.03 %, but the ADC's capacitor moved by another 4.3 mV after +0.64 V and by 0.5 mV
   after -0.34 V when its track switch opened. The switch's channel charge depends on the level it
   releases, so the ADC keeps about 1.004 of the held swing. The sample-and-hold's block deck now
   releases the ADC at two levels with the benches' own edge and gives adc_capture_gain, and the
   model applies it. The agreement went from 0.4 % to 0.003 % at tt.

A negative phase delay
   Read from the clk pin at vdd/2, the reset opened 0.09 ns before the clock edge at tt, because
   the clock buffer trips before the pin reaches mid-swing. The model refuses a negative delay.
   The delays are now read from the instant the bench clock's source starts to move, which is
   also the time base of the ADC's switches.

Floating sensor nodes in a block deck
   The OTA and sample-and-hold decks include the benches' environment for vcom, ibias and the
   ADC, which also brings the sensor's capacitors with no DC path. The operating point failed,
   ngspice fell back to a transient one, and the OTA sat at 4.98 V with an open-loop gain of
   5e-8. Bench resistors now give the sensor's nodes a level, and the OTA deck stops when its
   output sits more than 0.2 V from vcom.

Wire loads typed twice
   k depends on the 100 fF estimated on out (0.5 %), so a block deck without the top level's wire
   loads would misread it. The loads are now parameters in cells/dowsecv.spice that the top level
   and the block decks share.

Icarus 13
   Icarus has no associative arrays, takes no unpacked arrays as task or function arguments or as
   parameters, picks the wrong branch of a case statement on strings, and returns 1 from
   $isunknown on a concatenation of wires. The model reads its parameters into a fixed array
   indexed by a shared name list and compares strings with if statements.

Phase edges on a 20 ns step
   The phases bench and the model's phase deck read their edges on a 20 ns maximum step. Netlist
   edits that change no device (the wire loads written as parameters, the ADC's edge as a
   parameter) moved the gaps read at tt from 38.7 to 40.4 ns to 36.3 to 39.6 ns, because the
   crossings are interpolated on a time grid that any edit shifts. A 1 ns step reads 39.2 to
   40.7 ns on the same netlist and a 5 ns step 38.0 to 38.7 ns, but each took about 5 minutes a
   corner on one core, and the bench runs at 15 points in every sign-off run. The step is kept, because the t_nov row keeps
   14 ns at its worst corner against an error of about 4 ns, and the model's delays enter only
   its settling time.

   The model's phase deck grew by a period for the self-test window, which moved the delays it
   reads at tt by up to 1.0 ns (t_return from 90.1 to 89.1 ns) with no change to the netlist. The
   model's sensitivity error at tt stayed at 0.009 %. The window's length t_force, about 3.44 us,
   carries the same error of a few nanoseconds, about 0.1 % of the self-test force.

An unused bias node in the plate deck
   The first excitation deck took the benches' environment for the references and the sensor's
   plates, and with it the 10 uA ibias source, which fed a node that nothing else touched.
   ngspice reported a singular matrix at ibias, and gmin and source stepping failed before the
   transient's own operating point carried on. The deck now sinks ibias with a 0 V source.

Keywords as names
   A task argument named release and a function named force stopped Icarus with a bare syntax
   error, because both are keywords of SystemVerilog's procedural continuous assignment. A string
   written as two literals side by side did the same, because SystemVerilog does not join them.
   The names are now leaves and net_force, and long messages are formatted from their parts.

One long segment in a sensor's known answer
   The sensor linearises the plate forces about the displacement at the start of each segment
   between two events. A testbench sensor that was brought up to date only where the testbench
   read it integrated the 2.5 V known answer in one 2 ms segment and missed the static balance by
   2.4e-7 of the displacement. In the model the segments are at most half a period long. The
   testbench's stand-alone sensors are now brought up to date at every clk edge as well, and the
   known answer holds to 1e-9.

Self-test
---------

The notes below come from ``signoff sim signoff/dowsecv.toml self_test`` and ``self_test_modes``
at tt, from the sensor deck (``sensor``), and from decks of the phase generator alone that are not
kept.

Spring softening missing in AC
   The first sensor element computed each plate's force from C_T and C_B read back through the
   environment's deflection functions, whose inverse contains a square root. The operating point
   was right (the 1.25 V gaps lengthened the 1 g deflection by 0.88 %), but the AC analysis put the
   resonance at 5000 Hz with and without the sense voltages, because ngspice's derivative of the
   nested function came out a quarter of its value. The force is now written from the displacement
   directly, C_rest V^2 / (2 d0 gap^2), and the biased resonance reads 4978 Hz.

Pass-gate latches flipped by the simulator
   The first flip-flops were pass-gate master-slave latches with weak keepers. Clocked every
   period with the pins held, they lost their state at about one clock edge in ten under
   ngspice's trapezoidal rule on a 200 ns step. A 2 ns step or the gear method kept them, so the
   fault was numerical: the rule rings on the logic's floating stack nodes, which reached 100 V
   and more, and a latch node that the clock edge left lightly held fell into the other state
   within one step. Static nand latches, clocked inverters and 100 fF on every latch node each
   moved the failure without removing it. Nand latches with 100 fF held alone under gear, but in
   the whole macro, under gear too, one window in about twenty was still missing; alone they had
   flipped at the drain timer's trip, where the simulator takes one step of about 100 ns. Each
   stage now keeps its bit on 200 fF behind a pass gate and is rewritten in every period, so that
   no node has two stable states. With it every window of the self-test runs came as set under
   the trapezoidal rule as under gear. Gear had been tried for every bench as well: it moved the
   function bench's figures by less than 0.1 mV but took 30 to 40 % more time, so the benches keep
   the trapezoidal rule.

Outputs that changed at clk falling
   The slaves first followed the master while clk was low, so the direction changed at clk
   falling, when the reference switch of the pulling plate also closes. A change of mode put a
   single-step glitch on the return switch's gate. The masters now follow the pins from t_nov
   after clk rises until clk falls and the slaves from t_settle after clk falls until clk rises,
   so the outputs move only in the transfer half.

A return glitch at the window's opening
   The return switch was first enabled by the window's span less its guard, and the span rose two
   gates before the guard fell, which closed the return switch for one step as the window opened.
   The return is now enabled by clk, the drain timer and the delayed window alone
   (clock · drained · not window_late), none of which moves at the opening.

The window's end on a coarse step
   The drain timer trips inside one simulator step of 80 to 150 ns, so the end of each pull fell
   on that step and the pull lasted 3.26 to 3.44 us from period to period. The output then
   wandered by about 1 % of the self-test step and never settled to 1 %. Breakpoints every 25 ns
   around t_drain cost as much as a short step everywhere. The self-test deck holds its step to
   50 ns, which costs about 40 % more time and leaves a wander of at most 0.4 % of the step at tt
   (0.15 % with 25 ns, at another 40 %).

Force lost on the plate edges
   Tied to vss and returned through 5, 15, 20 and 5 kohm (top pull, top return, bottom pull,
   bottom return), the plates gave 48.4 fF up and -47.5 fF down against the 58 fF of an ideal
   window. A plate moving through an RC edge loses force while its gap voltage differs from the
   final one. The top plate's pull passes through the mass potential and costs about 2.5 time
   constants of the window, its return about 0.5; the bottom plate's pull costs about 1.2 and its
   return gains about 0.8. The resistors were retuned to 2.5, 10, 13 and 5 kohm, with the top
   pull switch widened to 8 um so that it adds little to its resistor, which balances the two
   plates and loses about 0.25 us of the 3.44 us window: 52.9 fF up, -52.7 fF down, a ratio of
   1.004, with the mass within 0.16 V of vcom. The self-test rows are centred on 53 fF.

A stored 1 that meant self-test on
   The first dynamic flip-flop stored self-test on as 0 V on its slave. A stage that no pass gate
   drives solves to 0 V in an operating point, so the loop bench, whose reset phase is a static
   operating point, ran with the flip-flops reading self-test down: the bottom plate sat on its
   5 kohm return resistor instead of its reference switch, and pm_reset read 84.5 degrees at tt
   instead of 76.8. Each stage now stores the pin's level itself, so a floating stage reads
   self-test off, at power-up as in an operating point, and pm_reset is 76.8 degrees again.

An operating point next to a plate
   At ss_cold with 125 C, at both 4.5 and 5.5 V, the self-test bench's operating point needed gmin
   stepping and put the mass 1428 nm into the 1500 nm gap: the solver had found the unstable
   equilibrium of spring and plate force that lies next to every plate. The transient then let the
   mass fall back over about eight periods, through the sensitivity steps and the baseline, and
   the bench read -1325 fF up. The sensor's force now holds each gap at no less than half its rest
   value, which the mass never nears and which leaves the stable equilibrium as the only one.

Direction fault on the long bench
   The planted direction fault failed self_test_up, so it reran the 46-period self-test bench at
   its three corners after the benches, which took about 15 minutes of the faults check on a clean
   clone. A three-period deck (benches/self_test_direction.sp, about 20 s a corner) now reads
   which plate each mode ties to vss, and the fault fails its row self_test_direction_up
   (``signoff sim signoff/dowsecv.toml self_test_direction`` on a patched copy at tt: the top plate
   stayed at its reference in the up mode). The self-test rows keep their bench.


Closed loop
-----------

Loop filter coefficients
   The loop balances e = code - set-point, with the decision taken one strobe after the sample
   and the force acting in the reset half of the period after that, about 1.3 periods after the
   sensed instant. The plant from a decision to the code was taken from the bench sensor
   (3.2 mg, 5 kHz, Q = 0.7, d0 = 1.5 um) with the force as a 3.2 us pulse after clk rises and the
   code as the mean of the displacement at the clamp and at clk rising. Its response to one
   full-scale decision is 0, 0, 46, 75, 76, 63, 46, 29 codes over the first periods and 346 codes
   in all, and its phase reaches -180 degrees at 7.7 kHz. In band the sensor is flat, so the
   shaping must come from the filter. A second-order filter with a proportional lead left the
   shaped quantisation noise at 0.4 to 1 ug/rtHz, and the third integrator took it to 0.3 ug/rtHz
   with the harmonics of a linear plant below -74 dBc, so the filter is

      L(z) = 2^-8 / (1 - z^-1)^3 + 2^-3 / (1 - z^-1)^2 + 1 / (1 - z^-1) + 2 + 4 (1 - z^-1)

   with each weight a shift. The proportional and derivative terms are the lead that carries
   the loop past the sensor's resonance and the delay. In a bang-bang loop the quantiser's gain
   settles where the loop's phase crosses -180 degrees, here near 4.2 kHz, and the noise transfer
   at that gain is -39 dB at 250 Hz with a largest gain of about 2 at the crossing. The
   integrators saturate at 2^11, 2^14 and 2^18 codes, about twice their swing at 0.98 full
   scale, so that the loop leaves an overload within 5 ms of its end. These figures come from a
   per-period linear simulation of the plant made for the design, not from the model.

Overload and freeze counts
   Runs of equal decisions reach 22 periods at 0.8 full scale, 46 at 0.9 and 82 at 0.95, so the
   overload flag rises after 64 equal decisions (1 ms), where the loop can no longer hold the
   mass. The set-point is frozen while it is up and for 63 periods (1.008 ms) after. The 64
   periods before the flag rises let the set-point walk by one code, 0.3 % of full scale.

Set-point step
   The set-point walks 1/64 code a period. With a full scale of about 330 codes of open-loop
   deflection, its time constant is 330 x 64 periods, about 0.34 s, a corner near 0.47 Hz.

Overload counted one strobe late
   The first overload counter restarted at zero when the decision changed, so a run needed 65
   equal decisions after a change and 64 from the loop's start. The loop testbench found it. The
   counter now restarts at one.

First decision and enable
   The set-point and the decimator first took the cleared decision of the period in which the
   loop closed, which walked the set-point down one step and put a false -1 into the first word,
   and enable low stopped the loop one strobe late. Both now start with the filter's first
   decision, and enable acts at the strobe that sees it.

Harmonics read through the set-point's settling
   The first harmonic figure of the closed-loop bench, from a plain FFT of the words, gave about
   -62.5 dBc at 0.5 full scale and did not move with the filter's weights, the integrators'
   limits or the noise. It grew worse at smaller amplitude and its bins sat on a skirt that fell
   as 1/f from DC: the set-point, whose time constant is 0.34 s, still settles during a 0.52 s
   record, and the rectangular window leaked that slow drift into every bin. The harmonics are
   now read from exact bins of a Blackman-Harris windowed spectrum with the tone coherent with the
   record, which gave -69.0 and -72.9 dBc with two seeds and -92 dBc for the second harmonic
   without noise (model on the test parameter set of tests/cases/model/gain.parameters,
   2^15 periods). The in-band words are then limited by their noise floor, which the sine raises
   by about 1.5 times over the idle loop's.

Filter error in whole codes
   To save area, the filter once took its error in whole codes, with the set-point's six fraction
   bits dropped. The set-point's 1/64-code walk then reached the filter as a slow one-code
   staircase inside the band, and the closed-loop noise ratio rose from 1.09 to 1.78 (model on the
   test parameter set, 2^15 periods, seed 1). The error keeps the fraction, and only the stored
   width of each integrator follows its limit.

Loop logic larger than its area row
   The first loop logic routed to a die of 0.0357 mm2 at 60 % core utilisation and 0.0306 mm2 at
   70 %, against a row of 0.02 mm2. Synthesis alone gave 21,791 um2 of sky130hd cells, a third of
   it in 256 flip-flops with reset. Storing each integrator only as wide as its limit, building the
   preload sum without the fraction bits and replacing the sinc3's three integrators and three
   combs with three polyphase accumulators (whose words were compared with the old decimator's on
   20,000 random strobes and agree on every one) brought it to 19,988 um2, and the die to
   0.0290 mm2 at 70 % and 0.0254 mm2 at 80 % (``make flow``, 2026-12-21, setup and hold met, no DRC
   or antenna violation). Below that, the 230 flip-flops and the filter's 28-bit sums, which keep
   the set-point's six fraction bits (see the note on whole codes), leave no room at a 1 MHz strobe
   with no faster clock to run the arithmetic serially. The row stays pending with these three
   attempts.

Flow ended by its time-out
   In a clean-clone CI run on 2026-12-22 the loop logic's flow started 18 minutes into the macro's
   sign-off, when every core already held an ngspice bench, and its 30-minute time-out ended it in
   the third pass of detailed routing, after antenna repair. Its rows come after the locked file's
   rows (see Bench order), so it starts only when every bench of those rows has started. The bench
   now allows 60 minutes. The next clean-clone run finished the flow in 30.5 minutes with the same
   figures, against about 27 minutes on 2026-12-21.
