# dowsecv

dowsecv is a trimmed capacitance-to-voltage readout macro for a differential sandwich MEMS
accelerometer, built on SKY130 from g5v0d10v5 devices and one 5 V supply. It converts
C_T - C_B into 500 mV/pF at the 2 pF sampling capacitor of an ADC. The two fixed plates are
driven in antiphase between Vp = 3.75 V and Vn = 1.25 V, the proof mass sits on the summing node
of a charge amplifier, and a correlated double sampler takes the OTA output once after reset and
once after charge transfer. The difference cancels the OTA offset, its 1/f noise and the charge
injected by the reset switch. A 5-bit sign-magnitude offset trim and a 5-bit trim of the feedback
capacitor are set by a Python trim procedure at 27 C.

```
                 vp  vn                         ibias
                  |   |                           |
  clk --> phase_generator --phases--+             |
                  |                 |             |
             excitation --top--> C_T \            |
              (offset[5])--bot--> C_B -- mass --(-) ota --+-- ota_out --> cds_sample_hold --> out --> ADC 2 pF
                  |                       |   vcom (+)    |                (Cc 16 pF, clamp,
                 trim --> cap_array: offset units, C_f    |                 hold, Ch 1 pF)
                          base and gain bits, reset  -----+
                          (offset[4:0], gain[4:0])
```

| cell | contents |
|---|---|
| phase_generator | clock buffer, non-overlapping phases, settle and drain timers from mirrored bias currents into gate-oxide capacitors, each tripped one PMOS source-gate voltage below vdd |
| excitation | plate drivers (PMOS to vp, NMOS to vn) and the offset-trim driver, whose phase follows offset[5] |
| ota | NMOS-input telescopic cascode (210 uA tail, 180/7 input pair), PMOS common-source second stage, 25 pF Miller capacitor with a 0.8 kohm poly nulling resistor |
| cap_array | C_f base (3.68 pF), gain bits of 34.1 fF steps, 31 offset units of 20 fF, code switches and decoders, reset switch; drawn in Magic (layout/cap_array.tcl) |
| cds_sample_hold | clamp capacitor (16 pF), clamp switch to vcom through about 14 kohm, hold switch, hold capacitor (1 pF) |

cells/dowsecv.spice wires the blocks and carries the estimated wire loads between them. The hold
closes about 3.6 us after clk rises, while the clamp and the reset switch are closed, so that the
hold capacitor and `out` return to vcom and no sample survives into the next period. Pins,
timing and electrical tables are in doc/datasheet.rst.

## Results

The figures below come from one `signoff run signoff/dowsecv.toml` of this revision. cap_array is
simulated from its extracted layout (Magic, capacitance only) in every row; the other four blocks
are schematics with estimated wire loads. signoff's table calls every such row "met on the
schematic", although its notes name cap_array as extracted. Corners: tt is 5.0 V and 27 C;
ss_cold is ss at 4.5 V and -40 C with resistors and capacitors high; ff_hot is ff at 5.5 V and
125 C with resistors and capacitors low. The crossings column gives the worst value of the ten
crossings of the supply, temperature and passive ranges (`make crossings`, recorded in
doc/crossings.rst). Margin is the share of the row's window left at the worst corner or crossing:
of the limit itself for a one-sided row, of the half-window for a two-sided one. The noise is an
estimate from .noise with CDS weighting and folding, because ngspice has no periodic noise
analysis.

| row | limit | tt | ss_cold | ff_hot | crossings | margin | bench |
|---|---|---|---|---|---|---|---|
| untrimmed sensitivity, mid-scale codes | 475 to 525 mV/pF (tt) | 492.3 | | | | 69 % | function |
| untrimmed sensitivity, mid-scale codes | 425 to 575 mV/pF | 492.3 | 438.0 | 557.7 | 437.9 to 557.6 | 17 % | function |
| sensitivity after gain trim | 495 to 505 mV/pF | 499.9 | 498.3 | 500.8 | 498.2 to 500.8 | 64 % | transfer |
| offset after trim | within 15 mV | 0.43 | 0.19 | 4.05 | -1.94 to 5.58 | 63 % | transfer |
| offset after trim, 8 mismatch samples | within 15 mV | 0.39 to 0.59 | | | | 96 % | transfer |
| offset before trim (reported) | | 149.7 | 133.0 | 169.6 | | | transfer |
| trim codes (offset, gain, fractional gain) | gain -0.5 to 31.5 | -14, 14, 14.10 | -12, 1, 0.61 | -16, 30, 30.28 | 0.61 to 30.28 | | transfer |
| nonlinearity over +-2 pF | at most 0.1 % FS | 0.0069 | 0.0052 | 0.0064 | 0.0161 | 84 % | transfer |
| sample memory, ladder | within 0.5 % of a step | -0.002 | 0.000 | 0.006 | -0.050 to 0.026 | 90 % | transfer |
| sample memory, +1 pF step | within 0.5 % of the step | 0.008 | 0.000 | -0.022 | -0.004 to 0.004 | 96 % | function |
| input noise at 100 Hz (estimate) | at most 4 aF/rtHz | 1.60 | 1.53 | 1.78 | 1.94 | 52 % | noise |
| phase margin, reset | at least 50 deg | 76.8 | 83.5 | 70.2 | 69.8 | 40 % | loop |
| phase margin, transfer | at least 50 deg | 92.1 | 93.2 | 91.3 | 91.2 | 82 % | loop |
| supply current | at most 1.2 mA (tt) | 0.745 | | | | 38 % | supply |
| start-up to 5 mV | at most 200 us | 22.0 | 22.0 | 22.0 | 22.0 | 89 % | startup |
| offset-trim DNL, 20 mismatch samples | at most 0.5 LSB | 0.022 to 0.059 | | | 0.065 | 87 % | trim_dnl |
| offset trim monotonic, 20 mismatch samples | every code | yes | | | yes | | trim_dnl |
| t_nov, every gap | 20 to 60 ns | 38.7 to 40.4 | 41.5 to 42.4 | 34.3 to 36.9 | 28.1 to 51.4 | 41 % | phases |
| t_settle | 1.5 to 2.5 us | 2.00 | 2.12 | 1.87 | 1.84 to 2.12 | 67 % | phases |
| t_drain | 3.2 to 4.0 us | 3.59 | 3.83 | 3.37 | 3.31 to 3.83 | 26 % | phases |
| transfer window, 45 % low time | at least 4.3 us | 5.12 | 4.99 | 5.27 | 5.00 | 16 % | phases |
| reset switch | at most 300 ohm | 203 | 186 | 233 | 276 | 8 % | switches |
| plate switches | at most 250 ohm | 112 to 148 | 103 to 120 | 136 to 185 | 205 | 18 % | switches |
| offset after trim, C_B 300 fF above C_T | within 15 mV | 3.47 | | | | 77 % | transfer_reversed |
| offset code chosen, C_B above C_T | positive | +14 | | | | | transfer_reversed |
| model against transistors | at most 1.5 % | not built | | | | | model |

Every row above is met at every corner and every crossing except the model row, whose bench
does not exist yet. The binding rows of the specification keep at least 20 % of their window.
The project's own rows for the transfer window, the reset switch and the plate switches keep
less at the crossings, but hold. The crossings that missed before the mends (t_settle, the reset
switch and the vp plate switches) stay in every sign-off run as project rows judged at 4.5 and
5.5 V and at -40 and 125 C at each corner, together with t_drain. The stretch rows give 4.05 mV of residual offset against 5 mV
(met at the corners, 5.58 mV at ff with 4.5 V and 125 C) and 1.78 aF/rtHz of noise against 2
(met everywhere, 1.94 at the worst crossing).

The drawn array passes `signoff run signoff/cap_array.toml`: DRC clean in KLayout and Magic, LVS
matched, array_trim_dnl at most 0.05 LSB over 20 mismatch samples on the extraction, and
11619 um2 of area. The planted faults are caught: the Miller capacitor cut to a tenth fails
pm_reset, a hold decoded as in the first cut fails the memory row, and a missing via on one
offset unit fails LVS and array_trim_dnl.

## Use

Tools: ngspice 45, Magic, Netgen, KLayout and Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which the
project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list, signoff/pending, which says why each item is open.

Trim the macro at the typical corner and print its figures:

    python3 -m pip install -r requirements.txt && make trim

Run the tests (pytest, the pending list, the drawn array, then `signoff run` on every
configuration in signoff/):

    python3 -m pip install -r requirements.txt && make test

Run the known answers of the real-number model (doc/model.rst):

    make model-test

`make layout` writes build/layout/cap_array.gds from layout/cap_array.tcl, `make plots` renders
the datasheet's curves from the last sign-off run, and `make -j 8 crossings` runs every block's
bench and the transfer bench at the ten crossings (about 8 minutes on 8 cores, outside CI) and
writes doc/crossings.rst.

CI runs `.ci/run`, which installs what it uses and calls `make test`. On a clean clone with 8
cores a whole run took 606 s: about 75 s for the drawn array's configuration (DRC, LVS, extraction,
20 mismatch samples and its two faults) and about 530 s for the macro's, of which the benches took
502 s and the planted faults 31 s. The transfer bench, at about 4 minutes a trim, sets that time.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level |
| benches/ | ngspice decks, one per measurement, and the shared bench environment |
| dowsecv/ | trim procedure, ladder fit, folded noise estimate, trim-array linearity, start-up settling, crossings page, model runner |
| model/ | real-number SystemVerilog model, its testbench for records and its self-checking testbench |
| tests/ | unit tests of that code; tests/faults holds the planted faults |
| layout/ | the Magic script of the drawn array and its plot |
| signoff/ | the configurations, the copied limits and the pending list |
| crossings/ | the configuration with the passives opposite the transistors, outside CI |
| doc/ | datasheet, design review, design notes, crossings, model |
