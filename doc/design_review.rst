Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and who
worked from the specification, the plan and the locked limits alone. Each finding below came with a
concrete failing case. The table keeps the case, its severity, the fix that was taken into the
plan and the circuit, and the test or run that now covers it. A second reading of the plan added
the cases at the end of the table.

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
     - ``transfer`` prints ``gain_code`` at every corner; ``sensitivity`` at ss_cold and ff_hot.
       The crossing with the passives opposite the transistors has not been run yet and is listed
       in signoff/pending.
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
