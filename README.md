# dowsecv

dowsecv is a trimmed capacitance-to-voltage readout macro for a differential sandwich MEMS
accelerometer, built on SKY130 from g5v0d10v5 devices and one 5 V supply. It converts
C_T - C_B into 500 mV/pF at the 2 pF sampling capacitor of an ADC. The two fixed plates are
driven in antiphase between Vp = 3.75 V and Vn = 1.25 V, the proof mass sits on the summing node
of a charge amplifier, and a correlated double sampler takes the OTA output once after reset and
once after charge transfer. The difference cancels the OTA offset, its 1/f noise and the charge
injected by the reset switch. A 5-bit sign-magnitude offset trim and a 5-bit trim of the feedback
capacitor are set by a Python trim procedure at 27 C. With self_test set, the macro pulls the
proof mass toward one plate in every period while it goes on converting, so that the sensor, its
spring and the whole readout chain can be proved in service. The same force closes a digital loop
around the sensor for low-g vibration up to 250 Hz: the loop logic in logic/ (synthesisable
SystemVerilog for the chip's 1.8 V domain, with its testbench and an OpenROAD flow on sky130hd)
takes the ADC's code, chooses the force's direction every period and decimates the decisions to
a 20-bit word.

```
                 vp  vn                         ibias
                  |   |                           |
  clk --> phase_generator --phases--+             |
  self_test,      |                 |             |
  self_test_down  |                 |             |
                  |                 |             |
             excitation --top--> C_T \            |
              (offset[5])--bot--> C_B -- mass --(-) ota --+-- ota_out --> cds_sample_hold --> out --> ADC 2 pF
                  |                       |   vcom (+)    |                (Cc 16 pF, clamp,
                 trim --> cap_array: offset units, C_f    |                 hold, Ch 1 pF)
                          base and gain bits, reset  -----+
                          (offset[4:0], gain[4:0])

  closed loop, outside the macro (1.8 V logic, level shifters to the 5 V pins):
  out --> ADC 16 bit --code, ready--> dowsecv_loop: set-point, loop filter, sinc3 / 32
                                         |  --> word[19:0], word_valid, set_point, overload
                                         +--> self_test, self_test_down
```

| cell | contents |
|---|---|
| phase_generator | clock buffer, non-overlapping phases, settle and drain timers from mirrored bias currents into gate-oxide capacitors, each tripped one PMOS source-gate voltage below vdd; master-slave flip-flops for the self-test pins and the self-test window from 3 t_nov to t_drain |
| excitation | plate drivers (PMOS to vp, NMOS to vn), the offset-trim driver, whose phase follows offset[5], and each plate's self-test pull to vss and return to its reference through poly resistors |
| ota | NMOS-input telescopic cascode (210 uA tail, 180/7 input pair), PMOS common-source second stage, 25 pF Miller capacitor with a 0.8 kohm poly nulling resistor; drawn in Magic (layout/ota.tcl) |
| cap_array | C_f base (3.68 pF), gain bits of 34.1 fF steps, 31 offset units of 20 fF, code switches and decoders, reset switch; drawn in Magic (layout/cap_array.tcl) |
| cds_sample_hold | clamp capacitor (16 pF), clamp switch to vcom through about 14 kohm, hold switch, hold capacitor (1 pF); drawn in Magic (layout/cds_sample_hold.tcl) |
| dowsecv_loop (logic/) | closed-loop logic outside the macro: 32-period preload of the set-point, third-order loop filter with saturating integrators and lead, slow set-point with overload freeze, sinc3 decimator by 32 |

cells/dowsecv.spice wires the blocks and carries the estimated wire loads between them. The hold
closes about 3.6 us after clk rises, while the clamp and the reset switch are closed, so that the
hold capacitor and `out` return to vcom and no sample survives on the macro's own nodes into the
next period. The figures below assume that the ADC returns its capacitor to vcom in the reset
half, as the testbenches' ADC does. Pins, timing and electrical tables are in doc/datasheet.rst.

## Results

The figures below come from the last `signoff run` of each configuration in signoff/ and are
written by `make datasheet`. cap_array, the OTA and the sample-and-hold are simulated from their
extracted layouts (Magic, capacitance only) in every row of the macro; the excitation and the phase
generator are schematics with estimated wire loads between the blocks. Corners: tt is
5.0 V and 27 C; ss_cold is ss at 4.5 V and -40 C with resistors and capacitors high; ff_hot is ff
at 5.5 V and 125 C with resistors and capacitors low. Margin is the share of the row's window left
at the worst corner, sample or crossing: of the limit itself for a one-sided row, of the
half-window for a two-sided one. A row without a unit holds a flag or a code and has no margin.
Mismatch rows give the range of their samples. The noise is an estimate from .noise with CDS
weighting and folding, because ngspice has no periodic noise analysis.

<!-- begin generated: results -->

Generated by `make datasheet` from build/signoff/dowsecv/spec/values.csv (run of 2026-12-21 17:11 UTC) and build/signoff/cap_array/spec/values.csv (run of 2026-12-21 16:31 UTC) and build/signoff/cds_sample_hold/spec/values.csv (run of 2026-12-21 16:32 UTC) and build/signoff/ota/spec/values.csv (run of 2026-12-21 17:18 UTC), from signoff/dowsecv.toml and signoff/cap_array.toml and signoff/cds_sample_hold.toml and signoff/ota.toml with their included files, and from signoff/pending. The source column reads "schematic, array, OTA and sample-and-hold extracted" where signoff's values.csv says "schematic", because signoff/dowsecv.toml gives cap_array and cds_sample_hold and ota a layout and signoff simulates its extraction in every bench that contains it.

**Binding rows of the specification**

| row | limit | tt | ss_cold | ff_hot | worst | margin | source |
|---|---|---|---|---|---|---|---|
| function_typical | 475 to 525 mV/pF (tt) | 492.3 |  |  | 492.3 (tt) | 69 % | schematic, array, OTA and sample-and-hold extracted |
| function_corners | 425 to 575 mV/pF | 492.3 | 438 | 557.6 | 438 (ss_cold) | 17 % | schematic, array, OTA and sample-and-hold extracted |
| sensitivity | 495 to 505 mV/pF | 500 | 498.3 | 500.8 | 498.3 (ss_cold) | 66 % | schematic, array, OTA and sample-and-hold extracted |
| offset | -15 to 15 mV | 0.45 | 0.19 | 4.07 | 4.07 (ff_hot) | 73 % | schematic, array, OTA and sample-and-hold extracted |
| offset_mismatch | -15 to 15 mV | 0.37 to 0.52 |  |  | 0.52 (tt sample 6) | 97 % | schematic, array, OTA and sample-and-hold extracted |
| trim_monotonic | at least 1 | 1 |  |  | 1 (tt sample 1) |  | extracted layout |
| trim_dnl | at most 0.5 LSB | 0.02158 to 0.05873 |  |  | 0.05873 (tt sample 7) | 88 % | extracted layout |
| nonlinearity | at most 0.1 % FS | 0.0063 | 0.0056 | 0.0063 | 0.0063 (tt) | 94 % | schematic, array, OTA and sample-and-hold extracted |
| noise | at most 4 aF/rtHz | 1.589 | 1.52 | 1.768 | 1.768 (ff_hot) | 56 % | schematic, array, OTA and sample-and-hold extracted |
| pm_reset | at least 50 deg | 76.76 | 91.45 | 70.09 | 70.09 (ff_hot) | 40 % | schematic, array, OTA and sample-and-hold extracted |
| pm_transfer | at least 50 deg | 92.09 | 93.16 | 91.2 | 91.2 (ff_hot) | 82 % | schematic, array, OTA and sample-and-hold extracted |
| supply_current | at most 1.2 mA (tt) | 0.7537 |  |  | 0.7537 (tt) | 37 % | schematic, array, OTA and sample-and-hold extracted |
| startup | at most 200 us | 22.02 | 22.02 | 22.02 | 22.02 (tt) | 89 % | schematic, array, OTA and sample-and-hold extracted |
| model_agreement | at most 1.5 % | 0.004 | 0.013 | 0.005 | 0.013 (ss_cold) | 99 % | model |
| array_trim_dnl | at most 0.5 LSB | 0.02158 to 0.05873 |  |  | 0.05873 (tt sample 7) | 88 % | extracted layout |
| ota_stability | at least 50 deg | 76.51 | 83.62 | 69.61 | 69.61 (ff_hot) | 39 % | extracted layout |

**Stretch and reported rows of the specification**

| row | limit | tt | ss_cold | ff_hot | worst | margin | source |
|---|---|---|---|---|---|---|---|
| offset_before_trim | reported | 149.7 | 133 | 169.7 | 133 to 169.7 |  | schematic, array, OTA and sample-and-hold extracted |
| offset_stretch | -5 to 5 mV, stretch | 0.45 | 0.19 | 4.07 | 4.07 (ff_hot) | 19 % | schematic, array, OTA and sample-and-hold extracted |
| noise_stretch | at most 2 aF/rtHz, stretch | 1.589 | 1.52 | 1.768 | 1.768 (ff_hot) | 12 % | schematic, array, OTA and sample-and-hold extracted |
| array_area | reported |  |  |  | 11619 (the bounding box of cap_array) |  | extracted layout |

**Project rows**

| row | limit | tt | ss_cold | ff_hot | worst | margin | source |
|---|---|---|---|---|---|---|---|
| closed_loop_noise | at most 1.5 | 1.032 | 0.998 | 1.014 | 1.032 (tt) |  | model |
| closed_loop_noise_goal | at most 1.2, stretch | 1.032 | 0.998 | 1.014 | 1.032 (tt) |  | model |
| closed_loop_harmonics | at most -66 dBc | -69.18 | -70.78 | -68.2 | -68.2 (ff_hot) | 3 % | model |
| closed_loop_harmonics_08 | reported | -74.24 | -73 | -71.94 | -74.24 to -71.94 |  | model |
| closed_loop_full_scale | reported | 0.1968 | 0.2062 | 0.1866 | 0.1866 to 0.2062 |  | model |
| closed_loop_gravity_up | -1 to 1 % | 0.148 | 0.138 | 0.163 | 0.163 (ff_hot) | 84 % | model |
| closed_loop_gravity_down | -1 to 1 % | -0.16 | -0.145 | -0.174 | -0.174 (ff_hot) | 83 % | model |
| closed_loop_gravity_up_noise | at most 1.5 | 1.108 | 1.079 | 1 | 1.108 (tt) |  | model |
| closed_loop_gravity_down_noise | at most 1.5 | 1.116 | 1.078 | 1.023 | 1.116 (tt) |  | model |
| closed_loop_overload | at most 20 ms | 4.61 | 4.61 | 4.61 | 4.61 (tt) | 77 % | model |
| model_self_test | at most 5 % | 1.067 | 1.518 | 1.466 | 1.518 (ss_cold) | 70 % | model |
| flow_setup_slack_slow | at least 0 ns (tt) | 17.23 |  |  | 17.23 (tt) |  | routed layout of the logic |
| flow_setup_slack_fast | at least 0 ns (tt) | 18.95 |  |  | 18.95 (tt) |  | routed layout of the logic |
| flow_hold_slack_slow | at least 0 ns (tt) | 0.908 |  |  | 0.908 (tt) |  | routed layout of the logic |
| flow_hold_slack_fast | at least 0 ns (tt) | 0.244 |  |  | 0.244 (tt) |  | routed layout of the logic |
| flow_drc | at most 0 (tt) | 0 |  |  | 0 (tt) |  | routed layout of the logic |
| flow_antenna | at most 0 (tt) | 0 |  |  | 0 (tt) |  | routed layout of the logic |
| flow_area | at most 0.02 mm2 (tt) | 0.02542 |  |  | 0.02542 (tt) | -27 % | routed layout of the logic |
| flow_cells | reported (tt) | 2344 |  |  | 2344 (tt) |  | routed layout of the logic |
| self_test_up | 39.75 to 66.25 fF | 52.61 | 54.97 | 49.9 | 49.9 (ff_hot) | 77 % | schematic, array, OTA and sample-and-hold extracted |
| self_test_down | -66.25 to -39.75 fF | -52.69 | -54.92 | -49.55 | -49.55 (ff_hot) | 74 % | schematic, array, OTA and sample-and-hold extracted |
| self_test_directions | 0.95 to 1.05 | 0.9984 | 1.001 | 1.007 | 1.007 (ff_hot) |  | schematic, array, OTA and sample-and-hold extracted |
| self_test_settling | at most 30 periods | 14 | 14 | 14 | 14 (tt) | 53 % | schematic, array, OTA and sample-and-hold extracted |
| self_test_excursion | at most 0.3 V | 0.1526 | 0.1347 | 0.172 | 0.172 (ff_hot) | 43 % | schematic, array, OTA and sample-and-hold extracted |
| self_test_windows | at least 0.98 | 0.9972 | 0.9987 | 0.9972 | 0.9972 (tt) |  | schematic, array, OTA and sample-and-hold extracted |
| self_test_plates | at most 1 | 1 | 1 | 1 | 1 (tt) |  | schematic, array, OTA and sample-and-hold extracted |
| self_test_gap | at least 20 ns | 36.83 | 39.73 | 34.01 | 34.01 (ff_hot) | 70 % | schematic, array, OTA and sample-and-hold extracted |
| self_test_direction_up | at least 1 | 1 | 1 | 1 | 1 (tt) |  | schematic, array, OTA and sample-and-hold extracted |
| self_test_direction_down | at least 1 | 1 | 1 | 1 | 1 (tt) |  | schematic, array, OTA and sample-and-hold extracted |
| self_test_direction_off | at least 1 | 1 | 1 | 1 | 1 (tt) |  | schematic, array, OTA and sample-and-hold extracted |
| t_force | reported | 3.423 | 3.588 | 3.245 | 3.245 to 3.588 |  | schematic, array, OTA and sample-and-hold extracted |
| reversed_offset | -15 to 15 mV (tt) | 3.46 |  |  | 3.46 (tt) | 77 % | schematic, array, OTA and sample-and-hold extracted |
| reversed_code | at least 1 (tt) | 14 |  |  | 14 (tt) |  | schematic, array, OTA and sample-and-hold extracted |
| t_nov | 20 to 60 ns | 34.72 to 40.19 | 39.29 to 41.24 | 32.35 to 37.77 | 32.35 (ff_hot) | 62 % | schematic, array, OTA and sample-and-hold extracted |
| t_settle | 1.5 to 2.5 us | 1.99 | 2.085 | 1.885 | 1.885 (ff_hot) | 77 % | schematic, array, OTA and sample-and-hold extracted |
| window | at least 4.3 us | 5.132 | 5.034 | 5.243 | 5.034 (ss_cold) | 17 % | schematic, array, OTA and sample-and-hold extracted |
| t_drain | 3.2 to 4 us | 3.577 | 3.752 | 3.387 | 3.387 (ff_hot) | 47 % | schematic, array, OTA and sample-and-hold extracted |
| t_settle_crossings | 1.5 to 2.5 us | 1.945 to 2.008 | 2.061 to 2.098 | 1.84 to 1.914 | 1.84 (ff_hot, 5.5 V, -40 C) | 68 % | schematic, array, OTA and sample-and-hold extracted |
| t_drain_crossings | 3.2 to 4 us | 3.504 to 3.605 | 3.704 to 3.787 | 3.309 to 3.429 | 3.309 (ff_hot, 5.5 V, -40 C) | 27 % | schematic, array, OTA and sample-and-hold extracted |
| reset_switch_crossings | at most 300 ohm | 166.1 to 254.3 | 180.5 to 275.9 | 153.2 to 234.6 | 275.9 (ss_cold, 4.5 V, 125 C) | 8 % | schematic, array extracted |
| plate_switch_crossings | at most 250 ohm | 83.26 to 194.7 | 85.75 to 205.2 | 80.82 to 184.6 | 205.2 (ss_cold, 5.5 V, 125 C) | 18 % | schematic, array extracted |
| memory | -0.5 to 0.5 % of step | -0.0005235 | -6.167e-05 | 0.005054 | 0.005054 (ff_hot) | 99 % | schematic, array, OTA and sample-and-hold extracted |
| ladder_memory | -0.5 to 0.5 % of step | -0.004 | -0.008 | -0.004 | -0.008 (ss_cold) | 98 % | schematic, array, OTA and sample-and-hold extracted |
| reset_switch | at most 300 ohm | 202.9 | 185.9 | 232.7 | 232.7 (ff_hot) | 22 % | schematic, array extracted |
| plate_switch | at most 250 ohm | 112.4 to 147.7 | 102.6 to 119.9 | 135.6 to 184.6 | 184.6 (ff_hot) | 26 % | schematic, array extracted |
| gain_window | -0.5 to 31.5 code | 14.1 | 0.623 | 30.29 | 0.623 (ss_cold) | 7 % | schematic, array, OTA and sample-and-hold extracted |
| offset_code | reported | -14 | -12 | -16 | -16 to -12 |  | schematic, array, OTA and sample-and-hold extracted |
| gain_code | reported | 14 | 1 | 30 | 1 to 30 |  | schematic, array, OTA and sample-and-hold extracted |
| sensor_deflection | 262 to 268 fF (tt) | 265 |  |  | 265 (tt) | 100 % | bench sensor |
| sensor_net_force | -0.01 to 0.01 uN (tt) | 0 |  |  | 0 (tt) | 100 % | bench sensor |
| sensor_imbalance_force | 0.15 to 0.165 uN (tt) | 0.1576 |  |  | 0.1576 (tt) | 98 % | bench sensor |
| sensor_resonance | 4950 to 5050 Hz (tt) | 5000 |  |  | 5000 (tt) | 100 % | bench sensor |
| sensor_quality | 0.69 to 0.71 (tt) | 0.7 |  |  | 0.7 (tt) |  | bench sensor |
| sensor_force | 41.5 to 42.5 uN (tt) | 41.98 |  |  | 41.98 (tt) | 96 % | bench sensor |
| sensor_softening | reported (tt) | 0.88 |  |  | 0.88 (tt) |  | bench sensor |
| model_mid_scale | 475 to 525 mV/pF (tt) | 492.3 |  |  | 492.3 (tt) | 69 % | model |
| logic_failures | at most 0 (tt) | 0 |  |  | 0 (tt) |  | RTL |
| sample_hold_gain | 0.8268 to 0.8434 | 0.8347 to 0.8348 | 0.8352 to 0.8353 | 0.834 to 0.8342 | 0.834 (ff_hot) |  | extracted layout |
| sample_hold_area | reported |  |  |  | 10261 (the bounding box of cds_sample_hold) |  | extracted layout |
| ota_area | reported |  |  |  | 38386 (the bounding box of ota) |  | extracted layout |

Open rows, from signoff/pending:

- flow_area: out of reach after three attempts, best 0.0254 mm2 against 0.02 mm2: the loop logic's 230 flip-flops and 28-bit filter arithmetic alone need about 20,000 um2 of cells with only the 62.5 kHz strobe to clock them (design notes, closed loop)

<!-- end generated: results -->

The crossings that missed before the mends (t_settle, the reset switch and the vp plate switches)
stay in every sign-off run as project rows judged at 4.5 and 5.5 V and at -40 and 125 C at each
corner, together with t_drain. Each block's shortest bench, the transfer bench and the self-test
and mode-change benches also run at the ten crossings of the supply, temperature and passive
ranges (`make crossings`), and the self-test bench once more at tt with the sensor's rest imbalance
reversed, recorded in doc/crossings.rst. The runs recorded there (2026-12-21, 111 runs) simulate
the array, the OTA and the sample-and-hold from their extractions. Every binding row and every
self-test row holds there: pm_reset 69.7 to 96.0 degrees, noise 1.37 to 1.93 aF/rtHz, sensitivity
498.3 to 500.8 mV/pF and offset -1.7 to 5.6 mV after the trim. The residual offset exceeds the
limit of its stretch row (offset_stretch) at ff with 4.5 V, at both ends of the temperature range.

Each drawn block has a configuration of its own, in which it is DRC clean in KLayout and Magic,
matches LVS, and meets a row on its extraction alone, with its area reported. The array meets
array_trim_dnl over 20 mismatch samples (signoff/cap_array.toml). The OTA meets ota_stability,
its phase margin in unity gain with the reset-phase load (benches/ota_unity.sp,
signoff/ota.toml). The sample-and-hold meets sample_hold_gain, its held gain k into the 2 pF
ADC within 1 % of the schematic's (benches/sample_hold.sp, signoff/cds_sample_hold.toml). The
planted faults are caught: the Miller capacitor cut to a tenth, in the netlist and the layout
script alike, fails pm_reset in the macro and ota_stability in the OTA's configuration, a hold
decoded as in the first cut fails the memory row, a missing via on one offset unit fails LVS and
array_trim_dnl, a gain decoder with its bits reversed (in the schematic and the layout alike, so
LVS still matches) fails function_typical and moves the model's sensitivity at code 16 out of
model_mid_scale, and a self-test direction decode that reads self_test_down inverted fails
self_test_direction_up.

The real-number SystemVerilog model in model/ (doc/model.rst) takes every parameter from block
simulations that the model bench makes at the same corner, and is compared with a transistor
transient of the whole macro at gain codes 0 and 31 (model_agreement). It carries the bench
sensor's mechanics and the self-test force window, and its self-test response is compared with
a transistor run on the sensor that moves (model_self_test). The macro has no
synthesised logic: the phase generator is transistor logic on the single 5 V supply, and its
planted faults are the hold decode and the self-test direction decode. Records too long for CI (linearity, frequency response, drift
after the trim, the self-test's step response, folded noise spectrum) are in doc/records with the
date and command of their runs, and are summarised in doc/datasheet.rst.

The closed loop runs on the real-number model in the closed_loop_model bench at every corner: the
model of the macro, the sensor that moves, an ideal 16-bit ADC over 0 to 5 V and the loop logic's
own source in Icarus, with seeded readout noise from the noise bench's estimate at the same corner
and the sensor's Brownian noise. It prints the full scale from the run's own force and holds the
in-band noise (10 to 250 Hz) to 1.5 times the open loop's in the same model (closed_loop_noise),
the harmonics of a 0.5 full-scale 40 Hz sine to -66 dBc (closed_loop_harmonics), the force's mean
with +-1 g along the axis after five set-point time constants to 1 % of full scale
(closed_loop_gravity_up and _down) and the recovery after 2.5 full scale for 10 ms to 20 ms
(closed_loop_overload). The loop logic's self-checking testbench (logic/tb_dowsecv_loop.sv, row
logic_failures) checks the preload, the filter's response, the set-point's walk and freeze, the
overload flag, the decimator, reset and enable against answers computed from the parameters, and
a loop filter whose decision is inverted fails it. The loop logic goes through the stock
OpenROAD flow on sky130hd (flow/) to a routed GDS with no DRC or antenna violation and positive
setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 with the strobe at 1 MHz and 5 % derates;
its die of 0.0254 mm2 misses the 0.02 mm2 of its row, which stays pending after three attempts
(doc/design_notes.rst). The flow's own LVS target fails as installed, so the logic's LVS is not
run. The closed loop has not been run on the transistors yet.

Self-test is measured on a bench sensor that moves (benches/sensor_mechanics.spi: proof mass,
spring and damper as a mobility analogue, with the plates' electrostatic forces from the run's
voltages), whose own deck checks it against its equations (the sensor rows). The self_test bench
converts in one transient with self-test off, up, off and down and prints each direction's
response in C_T - C_B, their ratio, the settling and the mass's excursion at the window edges.
The self_test_modes bench toggles both pins inside windows and next to each clk edge and checks
that windows stay whole, that at most one plate is tied to vss and that every vss-to-reference
gap is at least 20 ns. The self_test_direction bench runs three periods, off, up and down, and
prints which plate each mode ties to vss, so that a direction decode that reads self_test_down
inverted fails self_test_direction_up on a short deck. The self-test flip-flops keep each bit on a capacitor and rewrite
it every period, because static latches lost their state in ngspice's long steps
(doc/design_notes.rst).

## Use

Tools: ngspice 45, Magic, Netgen, KLayout and Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which the
project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failure is on the pending list, signoff/pending, which says why each item is open.

Trim the macro at the typical corner and print its figures (one progress line for each simulated
point while it runs, then signoff's summary, which is kept in build/trim.log):

    python3 -m pip install -r requirements.txt && make trim

Run the tests (pytest, the model's known answers, the pending list, the drawn array, then
`signoff run` on every configuration in signoff/):

    python3 -m pip install -r requirements.txt && make test

`make layout` writes the GDS of the three drawn blocks to build/layout from layout/cap_array.tcl,
layout/ota.tcl and layout/cds_sample_hold.tcl, which share the drawing helpers of
layout/draw.tcl, `make plots` renders
the datasheet's curves from the last sign-off run, `make datasheet` rewrites the tables of
doc/datasheet.rst and of this README between their generated markers from the last sign-off run
in build/signoff, `make model-test` runs the model's self-checking testbench, `make logic-test`
the loop logic's, `make flow` takes the loop logic through OpenROAD to a routed GDS and prints its
slack, violations and area, `make record-closed-loop` writes the closed loop's long records on the
model at tt (doc/records/closed_loop.csv and doc/plots/closed_loop.png), and
`make -j 8 crossings` runs every block's bench, the transfer bench and the self-test benches at the
ten crossings (70 minutes on 8 cores on 2026-12-21, outside CI) and writes doc/crossings.rst. `make -j 8 records` runs the model's
parameter simulations at 29 points and the noise bench at three corners, then writes the five
records in doc/records and their plots (about 10 minutes on 8 cores, outside CI).

CI runs `.ci/run`, which installs what it uses and calls `make test`. On a clean clone with 8 cores
and nothing else running, a whole run took 2911 s (49 minutes) on 2026-12-21, which is above the 40
minutes set for it and the 30 minutes that CI aims at. pytest, the model's testbench and the
configurations of the array, the sample-and-hold and the OTA took about 3 minutes (67, 11 and 53 s
for the three configurations). The macro's configuration took the rest: its benches 2332 s and its
six planted faults 428 s. The longest runs inside it, each with every core busy, were the loop
logic's flow (about 27 minutes on two cores, most of it in detailed routing), the self-test benches
on transistors (self_test, model_self_test and self_test_modes, 9 to 13 minutes a corner), the
closed loop on the model (10 to 11 minutes a corner) and the twelve trims of the transfer benches
(4 to 6 minutes each). In a clean-clone run on 2026-12-22 (3261 s in all) the flow took 30.5
minutes, so its bench allows 60 minutes (design notes, closed loop). Each trim point now runs two
periods and each ladder rung three, which halved a trim (481 s to 240 s at tt alone) with every
figure within 20 uV of offset and 0.004 mV/pF of sensitivity of the longer runs
(doc/design_notes.rst). On this machine a bench under a full load runs about three times as long as
alone.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level |
| benches/ | ngspice decks, one per measurement, the shared bench environment, and the bench sensor, fixed and moving |
| dowsecv/ | trim procedure, ladder fit, folded noise estimate, trim-array linearity, start-up settling, self-test and mode-change figures, crossings page, model bench and runner, closed-loop bench on the model, records, datasheet tables |
| model/ | real-number SystemVerilog model, its testbench for records, its closed-loop testbench and its self-checking testbench |
| logic/ | the closed loop's synthesisable logic (top dowsecv_loop) and its self-checking testbench |
| flow/ | the OpenROAD flow of the loop logic on sky130hd and its report script |
| records/ | the configuration of the records' parameter runs, outside CI |
| tests/ | unit tests of that code; tests/faults holds the planted faults |
| layout/ | the Magic scripts of the drawn blocks, their shared drawing helpers and the plot script |
| signoff/ | the configurations, the copied limits and the pending list |
| crossings/ | the configuration with the passives opposite the transistors, outside CI |
| doc/ | datasheet, design review, design notes, crossings, model |
