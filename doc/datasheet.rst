dowsecv datasheet
=================

dowsecv reads a differential sandwich MEMS accelerometer by correlated double sampling. Each
16 us period of the 62.5 kHz clock has a reset half (clk high) and a transfer half (clk low). In
the reset half the feedback capacitor is shorted, the plates sit at top = vp and bot = vn, and the
clamp capacitor is tied to vcom. The clamp opens t_settle after clk falls, which takes the first
sample of the OTA output. The plates then swap, the charge C_T - C_B moves onto C_f, and the hold
switch joins the clamp capacitor to ``out``, where the ADC's sampling capacitor tracks it until
clk rises. The held value is

   Vout - Vcom = (Vp - Vn) (C_T - C_B + C_ofs) / C_f * k,  with k = Cc / (Cc + Cpx + C_adc)

so the output rises when C_T exceeds C_B. The OTA offset, its 1/f noise and the reset charge
injection appear in both samples and cancel.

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
     - held sample for the ADC's 2 pF capacitor, which tracks it in the transfer half and is
       released at clk rising
   * - offset[5:0]
     - input
     - offset trim, offset[5] the sign (1 subtracts), offset[4:0] the magnitude in 20 fF steps
   * - gain[4:0]
     - input
     - gain trim, C_f = C_base + gain x 36 fF

Timing
------

.. list-table::
   :header-rows: 1

   * - Edge
     - Delay
     - Action
   * - clk rises
     - 0
     - hold opens (second sample)
   * -
     - t_nov
     - plates leave the transfer state
   * -
     - 2 t_nov
     - plates return, reset and clamp close
   * - clk falls
     - 0
     - reset opens
   * -
     - t_settle
     - clamp opens (first sample)
   * -
     - + t_nov
     - plates leave the reset state
   * -
     - + 2 t_nov
     - plates swap, hold closes

Electrical characteristics
--------------------------

Every figure comes from one ``signoff run`` of this revision on the schematic (no layout is
drawn yet). All corners means tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 5.5 V, 125 C, resistors and capacitors low). The noise is an
estimate, because ngspice has no periodic noise analysis. The agreement of the real-number
model is not measured, because the model is not built yet.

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
     - 489.6
     - 525
     - mV/pF
     - function
   * - Sensitivity, untrimmed, gain 16, offset 0
     - all corners
     - 425
     - 435.1 to 555.3
     - 575
     - mV/pF
     - function
   * - Sensitivity after gain trim at 27 C
     - all corners
     - 495
     - 498.3 to 501.5
     - 505
     - mV/pF
     - transfer
   * - Output offset after trim, zero input
     - all corners
     - -15
     - -1.91 to 1.76
     - 15
     - mV
     - transfer
   * - Output offset after trim, 8 mismatch samples
     - tt
     - -15
     - 1.72 to 1.81
     - 15
     - mV
     - transfer
   * - Output offset before trim, code 0
     - all corners
     - 
     - 131.9 to 168.4
     - 
     - mV
     - transfer
   * - Nonlinearity over +-2 pF
     - all corners
     - 
     - 0.0064 to 0.0080
     - 0.1
     - % FS
     - transfer
   * - Input-referred noise at 100 Hz, .noise estimate with folding
     - all corners
     - 
     - 2.12 to 3.16
     - 4
     - aF/rtHz
     - noise
   * - Phase margin in reset
     - all corners
     - 50
     - 74.6 to 87.7
     - 
     - deg
     - loop
   * - Phase margin in transfer
     - all corners
     - 50
     - 92.0 to 94.3
     - 
     - deg
     - loop
   * - Supply current, converting
     - tt
     - 
     - 0.596
     - 1.2
     - mA
     - supply
   * - Start-up, vdd at 90 % to output within 5 mV
     - all corners
     - 
     - 38.0
     - 200
     - us
     - startup
   * - Offset-trim DNL, 20 mismatch samples
     - tt
     - 
     - 0.0035 to 0.0154
     - 0.5
     - LSB
     - trim_dnl
   * - Non-overlap gap t_nov
     - all corners
     - 20
     - 35.0 to 43.8
     - 60
     - ns
     - phases
   * - Settle time t_settle
     - all corners
     - 1.5
     - 1.80 to 2.20
     - 2.5
     - us
     - phases
   * - Transfer window, 45 % low time
     - all corners
     - 4.3
     - 4.92 to 5.33
     - 
     - us
     - phases
   * - Reset switch, both ends at 2.5 V
     - all corners
     - 
     - 223 to 274
     - 300
     - ohm
     - switches
   * - Plate switches, 1 mA
     - all corners
     - 
     - 102 to 224
     - 250
     - ohm
     - switches

Curves
------

The plots are written by ``make plots`` (dowsecv/plots.py) from the run folders of a
``signoff run``, all from the schematic.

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

The layout of the trim and feedback array is not drawn yet.
