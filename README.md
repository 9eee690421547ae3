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
| phase_generator | clock buffer, non-overlapping phases, settle delay from a mirrored bias current into a MIM capacitor |
| excitation | plate drivers (PMOS to vp, NMOS to vn) and the offset-trim driver, whose phase follows offset[5] |
| ota | NMOS-input telescopic cascode, PMOS common-source second stage, 8.3 pF Miller capacitor with a poly nulling resistor |
| cap_array | C_f base (3.97 pF), gain bits of 36 fF steps, 31 offset units of 20 fF, code switches and decoders, reset switch |
| cds_sample_hold | clamp capacitor (16 pF), clamp switch to vcom through about 14 kohm, hold switch, hold capacitor (1 pF) |

cells/dowsecv.spice wires the blocks and carries the estimated wire loads. Pins, timing and
electrical tables are in doc/datasheet.rst.

## Results

All figures below come from the schematic (no layout is drawn yet), from one `signoff run
signoff/dowsecv.toml` of this revision; the bench that made each one is named. Corners: tt is
5.0 V and 27 C; ss_cold is ss at 4.5 V and -40 C with resistors and capacitors high; ff_hot is ff
at 5.5 V and 125 C with resistors and capacitors low. The noise figure is an estimate from .noise
with CDS weighting and folding, because ngspice has no periodic noise analysis.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| untrimmed sensitivity, mid-scale codes | 475 to 525 (tt), 425 to 575 mV/pF | 489.6 | 435.1 | 555.3 | function |
| sensitivity after gain trim | 495 to 505 mV/pF | 501.5 | 498.3 | 500.4 | transfer |
| offset after trim | within 15 mV | 1.76 | -1.91 | 0.72 | transfer |
| offset after trim, 8 mismatch samples | within 15 mV | 1.72 to 1.81 | | | transfer |
| offset before trim (reported) | | 148.4 | 131.9 | 168.4 | transfer |
| trim codes (offset, gain) | | -15, 13 | -13, 0 | -18, 30 | transfer |
| nonlinearity over +-2 pF | at most 0.1 % FS | 0.0069 | 0.0064 | 0.0080 | transfer |
| input noise at 100 Hz (estimate) | at most 4 aF/rtHz | 2.51 | 2.12 | 3.16 | noise |
| phase margin, reset | at least 50 deg | 81.2 | 87.7 | 74.6 | loop |
| phase margin, transfer | at least 50 deg | 93.1 | 94.3 | 92.0 | loop |
| supply current | at most 1.2 mA (tt) | 0.596 | | | supply |
| start-up to 5 mV | at most 200 us | 38.0 | 38.0 | 38.0 | startup |
| offset-trim DNL, 20 mismatch samples | at most 0.5 LSB | 0.0035 to 0.0154 | | | trim_dnl |
| offset trim monotonic, 20 mismatch samples | every code | yes | | | trim_dnl |
| t_nov, every gap | 20 to 60 ns | 36.3 to 40.1 | 38.9 to 43.8 | 35.0 to 36.4 | phases |
| t_settle | 1.5 to 2.5 us | 2.00 | 2.20 | 1.80 | phases |
| transfer window, 45 % low time | at least 4.3 us | 5.12 | 4.92 | 5.33 | phases |
| reset switch | at most 300 ohm | 240 | 223 | 274 | switches |
| plate switches | at most 250 ohm | 179 | 145 | 224 | switches |
| offset after trim, C_B 300 fF above C_T | within 15 mV | 1.32 | | | transfer_reversed |
| offset code chosen, C_B above C_T | positive | +15 | | | transfer_reversed |
| model against transistors | at most 1.5 % | not built | | | model |

Every row above is met except the model row, whose bench does not exist yet. The stretch rows
give 1.76 mV of residual offset against 5 mV (met) and 3.16 aF/rtHz of noise against 2 (missed
at every corner). Extraction, the model and the drawn array are listed in signoff/pending.

## Use

Tools: ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and
matplotlib, and `signoff`, the project's sign-off command, which the project needs and does not
contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list, signoff/pending, which says why each item is open.

Trim the macro at the typical corner and print its figures:

    python3 -m pip install -r requirements.txt && make trim

Run the tests (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    python3 -m pip install -r requirements.txt && make test

CI runs `.ci/run`, which installs what it uses and calls `make test`. On a clean clone with 8
cores a whole run took 308 s and 346 s in two runs, of which `signoff run` spent about 280 s on the
benches and 20 s on the planted faults; the transfer bench, at about 4 minutes a trim, sets that
time.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level |
| benches/ | ngspice decks, one per measurement, and the shared bench environment |
| dowsecv/ | trim procedure, ladder fit, folded noise estimate, trim-array linearity, start-up settling |
| tests/ | unit tests of that code; tests/faults holds the planted faults |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
