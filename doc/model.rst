Real-number model
=================

The model in model/ describes dowsecv in real-number SystemVerilog for Icarus Verilog 13
(``-g2012``). It is event-driven and evaluates the circuit only where a phase changes, with the
settling written as exponentials between those instants, so a record of thousands of periods
takes seconds. Every number comes from a parameter file that the block benches write at one
corner. The model itself contains no circuit value.

Equations
---------

a_T, a_B and a_O are the levels of top, bot and the trim node minus vcom. The trim node follows
top while offset[5] is 0 and bot while it is 1, so its unit capacitance C_ofs adds to or subtracts
from C_T - C_B. The charge pushed into the summing node since the reset opened at t0 is

::

   dQ(t)    = a_T(t) C_T(t) + a_B(t) C_B(t) + a_O(t) C_ofs - dQ(t0)
   beta     = C_f / (C_f + C_rest),  C_rest = C_T + C_B + c_pad_mass + c_array_total - C_f + c_ota_in
   v_static = vcom - dQ / C_f / (1 + 1 / (a0 beta))

While the reset switch is open the OTA output is v_static plus a settling error, which each plate
swap starts and which decays with tau_t = 1 / (2 pi gbw beta). While it is closed the output
settles to vcom with tau_r = 1 / (2 pi gbw). The sensor is quasi-static: a change of C_T or C_B
moves v_static at once and starts no transient. The output is continuous at every phase change.

V1 is the OTA output when the clamp opens and V2 when the hold opens. The held output is

::

   held = vcom + r + k (V2 - V1),   k = c_c / (c_c + c_px + c_h + c_adc)
   out  = vcom + adc_capture_gain (held - vcom)
   r    = (held_prev - vcom) c_h / (c_c + c_px + c_h) exp(-t_clamped / (r_clamp (c_c + c_px + c_h)))

where t_clamped runs from the hold closing to the clamp opening. The ADC's track switch injects a
charge that depends on the level it releases, so the ADC keeps slightly more than the held
swing (adc_capture_gain is about 1.004 at tt). Left out, this term made the model read 0.4 % low. With constant plates
out - vcom is (vp - vn) (C_T - C_B +- C_ofs) k / C_f, reduced by 1 / (1 + 1 / (a0 beta)) and by
the settling left at the hold opening. V1 sees the plates in the reset state and V2 in the
transfer state, so a change of C_T - C_B between the two samples is read as their average.

Blocks
------

+-----------------+-----------------------------------------------------------------------------+
| module          | contents                                                                    |
+=================+=============================================================================+
| phase_generator | reset, clamp, hold (1 while the switch is closed) and transfer (1 while the |
|                 | plates are swapped) from clk, delayed by the phase delays                   |
+-----------------+-----------------------------------------------------------------------------+
| excitation      | levels of top, bot and the trim node                                        |
+-----------------+-----------------------------------------------------------------------------+
| cap_array       | C_f and C_ofs looked up by code, c_array_total                              |
+-----------------+-----------------------------------------------------------------------------+
| ota             | charge, static output and settling                                          |
+-----------------+-----------------------------------------------------------------------------+
| cds_sample_hold | first and second sample, held output, share of the last sample              |
+-----------------+-----------------------------------------------------------------------------+
| dowsecv_model   | top level, reads the parameter file                                         |
+-----------------+-----------------------------------------------------------------------------+

dowsecv_model has the ports clk, offset[5:0], gain[4:0], c_top and c_bot (C_T and C_B in farad),
out (the held output in volt, nan until the first hold opening) and the four phases. Its parameter
PLUSARG names the plusarg that gives the parameter file (``parameters`` by default).

The ota acts on a phase change one delta cycle after the phase is published, and the
sample-and-hold one delta cycle after the ota. A testbench that sets c_top and c_bot on a
published phase change is therefore seen at that instant. The model stops with $fatal when the
hold closes while the clamp is open or opens while the clamp is closed, because the recursion
above holds only for the order of the timing table.

Phases
------

+---------------+-----------+-----------------------------------------------------+
| parameter     | after     | event                                               |
+===============+===========+=====================================================+
| t_reset_open  | clk falls | reset opens                                         |
+---------------+-----------+-----------------------------------------------------+
| t_settle      | clk falls | clamp opens (first sample)                          |
+---------------+-----------+-----------------------------------------------------+
| t_swap        | clk falls | plates swap to top = vn, bot = vp                   |
+---------------+-----------+-----------------------------------------------------+
| t_hold_open   | clk rises | hold opens (second sample)                          |
+---------------+-----------+-----------------------------------------------------+
| t_return      | clk rises | plates return to top = vp, bot = vn                 |
+---------------+-----------+-----------------------------------------------------+
| t_reset_close | clk rises | reset and clamp close                               |
+---------------+-----------+-----------------------------------------------------+
| t_drain       | clk rises | hold closes on the clamped node                     |
+---------------+-----------+-----------------------------------------------------+

Parameter file
--------------

One ``name value`` pair a line in SI units. Blank lines are ignored and ``#`` starts a comment.
A missing, repeated or unknown name, a value that is not one finite number, and a negative value
(except for vp, vn and vcom) stop the model with a message that names the parameter. The list of
names is model/parameter_names.svh, which dowsecv.icarus reads as well.

+----------------------------+------+-------------------------------------------------------+
| name                       | unit | meaning                                               |
+============================+======+=======================================================+
| vp, vn, vcom               | V    | plate and common-mode references                      |
+----------------------------+------+-------------------------------------------------------+
| c_f0 to c_f31              | F    | feedback capacitance at each gain code                |
+----------------------------+------+-------------------------------------------------------+
| c_ofs0 to c_ofs31          | F    | offset-trim capacitance at each magnitude code        |
+----------------------------+------+-------------------------------------------------------+
| c_array_total              | F    | all capacitance of the array and its wiring on the    |
|                            |      | summing node, every other terminal at AC ground       |
+----------------------------+------+-------------------------------------------------------+
| c_pad_mass                 | F    | pad capacitance of mass                               |
+----------------------------+------+-------------------------------------------------------+
| a0                         | V/V  | OTA DC gain                                           |
+----------------------------+------+-------------------------------------------------------+
| gbw                        | Hz   | OTA gain-bandwidth product                            |
+----------------------------+------+-------------------------------------------------------+
| c_ota_in                   | F    | OTA input capacitance                                 |
+----------------------------+------+-------------------------------------------------------+
| c_c, c_px, c_h, c_adc      | F    | clamp capacitor, clamp-node parasitic, hold capacitor,|
|                            |      | ADC sampling capacitor                                |
+----------------------------+------+-------------------------------------------------------+
| r_clamp                    | ohm  | clamp path to vcom                                    |
+----------------------------+------+-------------------------------------------------------+
| adc_capture_gain           | V/V  | swing the ADC keeps at its release over the swing of |
|                            |      | the held output                                       |
+----------------------------+------+-------------------------------------------------------+
| t_reset_open to t_drain    | s    | phase delays, see Phases                              |
+----------------------------+------+-------------------------------------------------------+

Parameters from the blocks
--------------------------

The model bench (``python3 -m dowsecv.model``, bench ``model`` of signoff/dowsecv.toml) simulates
each block with its real neighbours at the run's corner and writes the parameter file. The decks
are in benches/model and load every net with the wire loads of cells/dowsecv.spice, which they
share as parameters with the top level.

+-------------------+--------------------------------------------------+-------------------------------+
| deck              | simulation                                       | parameters                    |
+===================+==================================================+===============================+
| array.spi         | cap_array (its extraction under signoff), reset  | c_f0 to c_f31, c_ofs0 to      |
|                   | open, 1 kHz AC current into the summing node     | c_ofs31, c_array_total        |
|                   | from ota_out, from trim and from the node itself |                               |
+-------------------+--------------------------------------------------+-------------------------------+
| sample_hold.spi   | cds_sample_hold and the bench's ADC in static    | c_c, c_px, c_h, c_adc,        |
|                   | switch states, 1 kHz AC probes, two operating    | r_clamp, and k as a check     |
|                   | points with the clamp closed                     |                               |
+-------------------+--------------------------------------------------+-------------------------------+
| adc_release.spi   | the island moved by +-0.5 V on the OTA side,     | adc_capture_gain              |
|                   | then the ADC released with the benches' edges    |                               |
+-------------------+--------------------------------------------------+-------------------------------+
| ota.spi           | OTA in open loop, DC feedback through a bench    | a0 (at 0.1 Hz), gbw, c_ota_in |
|                   | inductor, loaded by the sample-and-hold          |                               |
+-------------------+--------------------------------------------------+-------------------------------+
| phases.spi        | the clocked macro, delays from the start of each | t_reset_open to t_drain       |
|                   | bench clock edge to the phases at vdd/2          |                               |
+-------------------+--------------------------------------------------+-------------------------------+

vp, vn and vcom are the corner's references, and c0, the imbalance and c_pad_mass are the
bench's sensor from benches/environment.spi. The bench then runs the model at gain codes 0, 16
and 31 and the transistors of the whole macro at codes 0 and 31, each with C_T - C_B at -1 pF
for four periods and then +1 pF for four, offset code 0, and compares the sensitivities. It prints
sensitivity_error_pct (the larger magnitude of the two codes) and the model's
sensitivity_code16_mv_per_pf, and exits non-zero when a simulation fails or a figure is missing.
Its figures are in the datasheet.

Running
-------

model/run.sv is the testbench for records. It reads ``+parameters=FILE`` and ``+stimulus=FILE``.
The clock starts high and falls at period - low_time, as in the benches. The sensor is the
bench's pair of parallel plates of c0 with C_T - C_B = imbalance + deflection. The stimulus file
has the same line format as the parameter file.

+-----------+---------------------------+-----------------------------------------------------+
| keyword   | values                    | meaning                                             |
+===========+===========================+=====================================================+
| gain      | code                      | gain[4:0], 0 to 31                                  |
+-----------+---------------------------+-----------------------------------------------------+
| offset    | code                      | -31 to 31; a negative code sets offset[5]           |
+-----------+---------------------------+-----------------------------------------------------+
| period    | s                         | clock period                                        |
+-----------+---------------------------+-----------------------------------------------------+
| low_time  | s                         | transfer half                                       |
+-----------+---------------------------+-----------------------------------------------------+
| periods   | count                     | number of samples                                   |
+-----------+---------------------------+-----------------------------------------------------+
| c0        | F                         | rest capacitance of each plate                      |
+-----------+---------------------------+-----------------------------------------------------+
| imbalance | F                         | C_T - C_B at rest                                   |
+-----------+---------------------------+-----------------------------------------------------+
| step      | time (s), deflection (F)  | deflection from that time on; any number, in time   |
|           |                           | order; the deflection is 0 before the first         |
+-----------+---------------------------+-----------------------------------------------------+
| sine      | amplitude (F),            | deflection amplitude sin(2 pi frequency t), instead |
|           | frequency (Hz)            | of steps                                            |
+-----------+---------------------------+-----------------------------------------------------+

Every keyword but step and sine is required once. The testbench prints
``@@sample n time value`` for the n-th rising edge of clk (time of the edge, held output in
volt, both ``%.9e``) and ends with ``@@done``. A sine is evaluated at every phase change, so the
model reads it at its exact sampling instants.

dowsecv.icarus compiles the model with ``compile_model``, runs it with ``run`` and returns the
samples as (n, time, value). It raises ``ModelError`` on a non-zero exit, a missing ``@@done``, a
garbled line, an unknown or non-finite value and a missing period. ``write_parameters`` refuses a
missing or extra name and a non-finite value, and ``write_stimulus`` writes the stimulus file.

A run of 20000 periods took 3.2 s with steps and 3.8 s with a 10 Hz sine, on one core of this
machine while other jobs ran.

Tests
-----

``make model-test`` compiles model/tb_dowsecv_model.sv with the model and runs it on the
parameter sets in tests/cases/model (ideal, bandwidth, gain, memory). It prints a PASS or FAIL
line for each known answer, ends in $fatal on any failure, and prints ``@@pass`` otherwise.
tests/test_model.py runs that testbench and checks the same answers through dowsecv.icarus.

+-----------------------------------------+---------------------------------------------------+
| case                                    | known answer                                      |
+=========================================+===================================================+
| ideal OTA, C_T - C_B = +-1 pF           | (vp - vn) dC k / C_f within 1e-9, opposite signs  |
+-----------------------------------------+---------------------------------------------------+
| offset +14 and -14, C_T = C_B           | +-(vp - vn) C_ofs k / C_f                         |
+-----------------------------------------+---------------------------------------------------+
| step between the two samples            | average of the values before and after            |
+-----------------------------------------+---------------------------------------------------+
| step between the reset and the clamp    | the new value in full                             |
+-----------------------------------------+---------------------------------------------------+
| gbw for a window of 3 tau_t             | ideal times 1 - exp(-3)                           |
+-----------------------------------------+---------------------------------------------------+
| a0 = 1000                               | ideal times 1 / (1 + 1 / (a0 beta))               |
+-----------------------------------------+---------------------------------------------------+
| slow clamp (r_clamp about 530 kohm)     | each sample carries the share r of the one before |
+-----------------------------------------+---------------------------------------------------+
| every sample after the first period     | finite, with every phase known                    |
+-----------------------------------------+---------------------------------------------------+

Limits
------

The model has no noise, no slewing and no OTA offset, which cancels in the CDS difference. The
share r leaves out the ADC capacitor, which joins the clamp node at clk falling in the circuit
and would lower r further. A hold that closes after the clamp opens, as in the first cut, is
refused rather than modelled.
