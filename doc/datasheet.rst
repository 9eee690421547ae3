dowsecv datasheet
=================

dowsecv reads a differential sandwich MEMS accelerometer by correlated double sampling. Each
16 us period of the 62.5 kHz clock has a reset half (clk high) and a transfer half (clk low). In
the reset half the feedback capacitor is shorted, the plates sit at top = vp and bot = vn, and the
clamp capacitor is tied to vcom. About 3.6 us into the reset half the hold switch joins the hold
capacitor and ``out`` to the clamped node, so that the last sample is drained to vcom. The clamp
opens t_settle after clk falls, which takes the first sample of the OTA output with Ch and the
ADC's sampling capacitor on the clamp node. The plates then swap, the charge C_T - C_B moves onto
C_f, and the ADC tracks ``out`` until clk rises, when the ADC is released and the hold opens. The
held value is

   Vout - Vcom = (Vp - Vn) (C_T - C_B + C_ofs) / C_f * k,  with k = Cc / (Cc + Cpx + Ch + C_adc)

about 0.84, so the output rises when C_T exceeds C_B. The OTA offset, its 1/f noise and the reset
charge injection appear in both samples and cancel. Because both samples see the sensor through
the same plates, the output follows the average of C_T - C_B at the two sampling instants.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 5.0 V (4.5 to 5.5 V)
   * - vp, vn, vcom
     - input
     - 3.75 V, 1.25 V and 2.5 V references, each from a 500 ohm source
   * - ibias
     - input
     - 10 uA, sunk by the macro through a diode-connected NMOS
   * - clk
     - input
     - 62.5 kHz, 0 to vdd, 45 to 55 % duty cycle, high is reset
   * - top, bot
     - output
     - sensor plate drives
   * - mass
     - input
     - proof mass, the summing node
   * - out
     - output
     - sample for the ADC's 2 pF capacitor, which tracks it in the transfer half and is released
       at clk rising; held for t_drain after clk rises, then returned to vcom
   * - offset[5:0]
     - input
     - offset trim, offset[5] the sign (1 subtracts), offset[4:0] the magnitude in 20 fF steps
   * - gain[4:0]
     - input
     - gain trim, C_f = C_base + gain x 34.1 fF, C_base 3.68 pF

Timing
------

.. list-table::
   :header-rows: 1

   * - Edge
     - Delay
     - Action
   * - clk rises
     - 0
     - hold opens (second sample), ADC released
   * -
     - t_nov
     - plates leave the transfer state
   * -
     - 2 t_nov
     - plates return (top to vp, bot to vn), reset and clamp close
   * -
     - t_drain
     - hold closes; Ch and ``out`` return to vcom through the clamp
   * - clk falls
     - 0
     - reset opens
   * -
     - t_settle
     - clamp opens (first sample, Ch included)
   * -
     - + t_nov
     - plates leave the reset state
   * -
     - + 2 t_nov
     - plates swap (top to vn, bot to vp)

t_nov is 28 to 52 ns, t_settle 1.84 to 2.12 us and t_drain 3.31 to 3.83 us over the corners and
crossings. Both timers discharge a gate-oxide capacitor with a mirrored 2.5 uA and trip one PMOS
source-gate voltage below vdd, so neither the supply nor the MIM corner moves them.

Electrical characteristics
--------------------------

Every figure comes from one ``signoff run signoff/dowsecv.toml`` of this revision, with
cap_array simulated from its extracted layout and the other blocks from their schematics. All
corners means tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, resistors and capacitors high) and
ff_hot (ff, 5.5 V, 125 C, resistors and capacitors low). The noise is an estimate, because ngspice
has no periodic noise analysis. The ten crossings of the supply, temperature and passive ranges
are recorded in doc/crossings.rst, where every binding row holds. The agreement of the
real-number model is not measured, because the model is not built yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Measured
     - Max
     - Unit
     - Bench
   * - Sensitivity, untrimmed, gain 16, offset 0
     - tt
     - 475
     - 492.3
     - 525
     - mV/pF
     - function
   * - Sensitivity, untrimmed, gain 16, offset 0
     - all corners
     - 425
     - 438.0 to 557.7
     - 575
     - mV/pF
     - function
   * - Sensitivity after gain trim at 27 C
     - all corners
     - 495
     - 498.3 to 500.8
     - 505
     - mV/pF
     - transfer
   * - Output offset after trim, zero input
     - all corners
     - -15
     - 0.19 to 4.05
     - 15
     - mV
     - transfer
   * - Output offset after trim, 8 mismatch samples
     - tt
     - -15
     - 0.39 to 0.59
     - 15
     - mV
     - transfer
   * - Output offset before trim, code 0
     - all corners
     -
     - 133.0 to 169.6
     -
     - mV
     - transfer
   * - Gain code computed by the trim
     - all corners
     - -0.5
     - 0.61 to 30.28
     - 31.5
     -
     - transfer
   * - Nonlinearity over +-2 pF
     - all corners
     -
     - 0.0052 to 0.0069
     - 0.1
     - % FS
     - transfer
   * - Sample memory, first sample after a ladder step
     - all corners
     - -0.5
     - -0.002 to 0.006
     - 0.5
     - % of step
     - transfer
   * - Sample memory, first sample after a +1 pF step
     - all corners
     - -0.5
     - -0.022 to 0.008
     - 0.5
     - % of step
     - function
   * - Input-referred noise at 100 Hz, .noise estimate with folding
     - all corners
     -
     - 1.53 to 1.78
     - 4
     - aF/rtHz
     - noise
   * - Phase margin in reset
     - all corners
     - 50
     - 70.2 to 83.5
     -
     - deg
     - loop
   * - Phase margin in transfer
     - all corners
     - 50
     - 91.3 to 93.2
     -
     - deg
     - loop
   * - Supply current, converting
     - tt
     -
     - 0.745
     - 1.2
     - mA
     - supply
   * - Start-up, vdd at 90 % to output within 5 mV
     - all corners
     -
     - 22.0
     - 200
     - us
     - startup
   * - Offset-trim DNL, 20 mismatch samples
     - tt
     -
     - 0.022 to 0.059
     - 0.5
     - LSB
     - trim_dnl
   * - Non-overlap gap t_nov
     - all corners
     - 20
     - 34.3 to 42.4
     - 60
     - ns
     - phases
   * - Settle time t_settle
     - all corners
     - 1.5
     - 1.87 to 2.12
     - 2.5
     - us
     - phases
   * - Drain time t_drain
     - all corners
     - 3.2
     - 3.37 to 3.83
     - 4.0
     - us
     - phases
   * - Transfer window, 45 % low time
     - all corners
     - 4.3
     - 4.99 to 5.27
     -
     - us
     - phases
   * - Reset switch, both ends at 2.5 V
     - all corners
     -
     - 186 to 233
     - 300
     - ohm
     - switches
   * - Plate switches, 1 mA
     - all corners
     -
     - 103 to 185
     - 250
     - ohm
     - switches
   * - Real-number model against transistors
     - all corners
     -
     - not built
     - 1.5
     - %
     - model

Trim procedure
--------------

The trim runs at 27 C and 5.0 V in one ngspice process, so that a mismatch sample keeps its draw.
It takes the offset sign from the output at code zero, sets the five magnitude bits by successive
approximation and keeps the better of the last two codes. It then measures a +-1 pF step at gain
code 16, computes the fractional gain code from C_f = C_base + code x C_step, and stops with an
error if that code lies outside -0.5 to 31.5. The rounded code is confirmed by a second step and
its neighbour is tried on a miss of more than half a step. After the trim the transfer bench runs
the ladder at the corner as one transient, -2 to +2 pF in 1 pF steps applied in the reset half,
five periods a step. The last sample of each step makes the fit and the first sample after each
step gives the sample memory.

Curves
------

The plots are written by ``make plots`` (dowsecv/plots.py) from the run folders of a
``signoff run``, with cap_array extracted.

.. image:: plots/transfer.png

Trimmed transfer at each corner, from the ladder of the transfer bench, with the deviation from
the least-squares line.

.. image:: plots/noise.png

OTA output noise density in the static transfer phase, with the channel noise of the fully-on
NMOS switches replaced by 4kT gds. This is the spectrum that the folded estimate weights by
4 sin^2(pi f dt).

.. image:: plots/loop.png

Loop gain at the OTA output by the two-injection method, in reset and in transfer.

.. image:: plots/trim_dnl.png

DNL of the offset trim over the signed codes, one mismatch sample.

Layout
------

.. image:: plots/cap_array.png

The trim and feedback array (layout/cap_array.tcl) is drawn in Magic from the kit's generators
and measures 11619 um2. The 31 offset units sit in a common-centroid pattern of five rows and
seven columns inside a ring of dummy units, the four C_f base plates stand in two mirrored
columns beside it, and the five gain plates lie in a row above. The switches, the code inverters
and the reset switch are placed in one block below, and every port is labelled on metal 3 at the
bottom edge. Every MIM top plate is on ``mass``. The base and gain plates take their top contact
as a strip on the inner edge, because Magic counts the metal 4 over a whole plate as wiring on
top of the MIM model. ``signoff run signoff/cap_array.toml`` finds no DRC error in KLayout or
Magic, matches LVS, and holds the offset-trim DNL of the extraction to at most 0.05 LSB over 20
mismatch samples.
