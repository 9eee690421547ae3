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
| cds_sample_hold | clamp capacitor (16 pF), clamp switch to vcom through 13 kohm, hold switch, hold capacitor (1 pF) |

cells/dowsecv.spice wires the blocks and carries the estimated wire loads. Pins, timing and
electrical tables are in doc/datasheet.rst.

## Results

RESULTS_TABLE

## Use

Tools: ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and
matplotlib, and `signoff`, the project's sign-off command, which the project needs and does not
contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list, signoff/pending, which says why each item is open.

Trim the macro at the typical corner and print its figures:

    python3 -m pip install -r requirements.txt && make trim

Run the tests (pytest, then `signoff run` on every configuration in signoff/, then the pending list):

    python3 -m pip install -r requirements.txt && make test

CI runs `.ci/run`, which installs what it uses and calls `make test`. CI_TIME

## Layout of the project

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level |
| benches/ | ngspice decks, one per measurement, and the shared bench environment |
| dowsecv/ | trim procedure, ladder fit, folded noise estimate, trim-array linearity, start-up settling |
| tests/ | unit tests of that code; tests/faults holds the planted faults |
| signoff/ | the configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes |
