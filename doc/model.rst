Real-number model
=================

The model in model/ describes dowsecv in real-number SystemVerilog for Icarus Verilog 13
(``-g2012``). It is event-driven and evaluates the circuit only where a phase changes, with the
settling written as exponentials between those instants, so a record of thousands of periods
takes seconds. Every number comes from a parameter file that the block benches write at one
corner. The model itself contains no circuit value.

The model also makes the self-test's force window, the plate voltages that pull the proof mass.
The bench's sensor that moves, a bench element outside the IP, is model/sensor.sv. It turns the
plate voltages into the mass's motion and the motion into C_T and C_B, which the model reads.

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

Force window
------------

self_test and self_test_down are taken at clk falling and set the window of the reset half after
the next clk rise. With self_test at 1 the pulling plate, top for self_test_down at 0 and bottom
for 1, leaves its reference at t_release after clk rises, is tied toward vss from t_pull to
t_pull_end, floats, and returns toward its reference (vp for top, vn for bottom) from t_return
until clk falls. Its reference switch takes it back t_restore after clk falls. The other plate
keeps its reference. Each plate's drive is published as an exponential segment

::

   v(t) = v_target + (v_start - v_target) exp(-(t - t_since) / tau)

with v_target = 0 and tau = tau_pull while the plate is pulled, v_target at the reference and
tau = tau_return while it returns, and tau = 0, a step, on the reference switches. A floating
plate has v_target = v_start. The reference switches' edges of about 10 ns are left out.

The pull and the return go through resistors, so that the reset loop can follow the plate, and
their edges cost force. For an edge from v_0 toward v_1 over a duration D, with a = v_1 - vcom and
b = v_0 - v_1,

::

   integral of (v - vcom)^2 = a^2 D + 2 a b tau (1 - exp(-D / tau)) + b^2 tau / 2 (1 - exp(-2 D / tau))

so against a step the edge costs (2 a b + b^2 / 2) tau. At the references this is 11.7 V^2 tau
for the top plate's pull, 2.3 V^2 tau for its return, and 5.5 V^2 tau for the bottom plate's pull,
while the bottom plate's return adds 3.9 V^2 tau. With the plate time constants that the model
bench found at tt (82, 271, 316 and 154 ns, schematic excitation) the top plate loses 1.60 V^2 us
and the bottom plate 1.12 V^2 us of the 16.1 V^2 us that a stepped window of 3.44 us would give,
9.9 % and 7.0 %.

Sensor that moves
-----------------

x is the proof mass's displacement toward the top plate, and the gaps are g_T = 1 - x / d0 and
g_B = 1 + x / d0 of their rest gap d0. With s = imbalance / c0, C_T0 = c0 (1 + s / 2) and
C_B0 = c0 (1 - s / 2),

::

   m x'' + c x' + k x = F_T - F_B + m g_n a
   F_T = C_T0 (v_T - v_mass)^2 / (2 d0 g_T^2),   F_B = C_B0 (v_B - v_mass)^2 / (2 d0 g_B^2)
   k = m (2 pi f0)^2,   c = m 2 pi f0 / Q
   C_T - C_B = C_T0 / g_T - C_B0 / g_B - imbalance + step

where a is the acceleration in g, g_n the standard gravity, step the bench's fixed capacitance
step and v_mass the model's mass output, vcom. C_T and C_B then come from C_T - C_B as for the
sensor that does not move. These are the equations of benches/sensor_mechanics.spi.

Between two events the sensor integrates the equation of motion in closed form. It linearises
the plate forces in x about the segment's start x_0, with the softening taken at the segment's
mean square voltage w_p of each plate,

::

   F = sum over plates of +-C_p0 (v_p(t) - v_mass)^2 / (2 d0 g_p(x_0)^2) + k_e (x - x_0) + m g_n a
   k_e = sum over plates of C_p0 w_p / (d0^2 g_p(x_0)^3)

With the exponential drives the force is a sum of a constant and terms exp(-lambda t), lambda = 1 /
tau or 2 / tau. For the state z = (x, x'), A = [0 1; -(k - k_e) / m, -c / m] and B = (0, 1 / m),
each term f exp(-lambda t) adds

::

   z(h) = exp(A h) z(0) + f (A + lambda I)^-1 (exp(A h) - exp(-lambda h) I) B

over a segment of length h, lambda = 0 included. The model's segments are at most half a period
long. On segments of that length the testbench's static balance under 2.5 V on one gap, where the
gap closes by 0.9 %, holds to 1e-9.

In normal operation both gaps carry 1.25 V in both halves, which softens the spring by 0.9 % and,
with the 300 fF imbalance, pulls the mass toward the top plate with 0.156 uN. The sensor sits at
its static equilibrium k x = F(x) while the time is 0, as a transient from an operating point
starts.

Blocks
------

+-----------------+-----------------------------------------------------------------------------+
| module          | contents                                                                    |
+=================+=============================================================================+
| phase_generator | reset, clamp, hold (1 while the switch is closed) and transfer (1 while the |
|                 | plates are swapped) from clk, delayed by the phase delays; the self-test    |
|                 | pins' flip-flop and each plate's release, pull and return                   |
+-----------------+-----------------------------------------------------------------------------+
| excitation      | levels of top, bot and the trim node, and each plate's drive                |
+-----------------+-----------------------------------------------------------------------------+
| cap_array       | C_f and C_ofs looked up by code, c_array_total                              |
+-----------------+-----------------------------------------------------------------------------+
| ota             | charge, static output and settling                                          |
+-----------------+-----------------------------------------------------------------------------+
| cds_sample_hold | first and second sample, held output, share of the last sample              |
+-----------------+-----------------------------------------------------------------------------+
| dowsecv_model   | top level, reads the parameter file                                         |
+-----------------+-----------------------------------------------------------------------------+
| sensor          | the bench's sensor that moves, in model/sensor.sv outside model/sources.f   |
+-----------------+-----------------------------------------------------------------------------+

The phase generator also takes the self-test pins and makes the force window, and the excitation
publishes each plate's drive. Its levels for the charge transfer stay those of the reference
switches, because the window closes before the reset opens.

+---------------------------------+-----------+------------------------------------------------+
| port of dowsecv_model           | direction | meaning                                        |
+=================================+===========+================================================+
| clk, offset[5:0], gain[4:0]     | input     | as the macro's pins                            |
+---------------------------------+-----------+------------------------------------------------+
| self_test, self_test_down       | input     | as the macro's pins, taken at clk falling; an  |
|                                 |           | unknown level there stops the model            |
+---------------------------------+-----------+------------------------------------------------+
| c_top, c_bot                    | input     | C_T and C_B in farad                           |
+---------------------------------+-----------+------------------------------------------------+
| out                             | output    | held output in volt, nan until the first hold  |
|                                 |           | opening                                        |
+---------------------------------+-----------+------------------------------------------------+
| reset, clamp, hold, transfer    | output    | the four phases                                |
+---------------------------------+-----------+------------------------------------------------+
| mass                            | output    | the summing node's level, vcom                 |
+---------------------------------+-----------+------------------------------------------------+
| top_start, top_target, top_tau, | output    | the top plate's drive, an exponential segment  |
| top_since                       |           | (volt, volt, second, second)                   |
+---------------------------------+-----------+------------------------------------------------+
| bot_start, bot_target, bot_tau, | output    | the bottom plate's drive                       |
| bot_since                       |           |                                                |
+---------------------------------+-----------+------------------------------------------------+

The parameter PLUSARG names the plusarg that gives the parameter file (``parameters`` by default).

+---------------------------------+-----------+------------------------------------------------+
| port of sensor                  | direction | meaning                                        |
+=================================+===========+================================================+
| moving                          | input     | 1 for the sensor that moves; at 0, C_T - C_B   |
|                                 |           | is the imbalance and the step alone            |
+---------------------------------+-----------+------------------------------------------------+
| c0, imbalance, d0, proof_mass,  | input     | the bench's values in SI units, resonance in   |
| resonance, quality,             |           | Hz; set at time 0                              |
| standard_gravity                |           |                                                |
+---------------------------------+-----------+------------------------------------------------+
| acceleration                    | input     | along the axis toward the top plate, in g      |
+---------------------------------+-----------+------------------------------------------------+
| deflection_step                 | input     | fixed C_T - C_B step in farad, which pulls     |
|                                 |           | nothing                                        |
+---------------------------------+-----------+------------------------------------------------+
| mass, top_start to bot_since    | input     | the model's mass level and plate drives        |
+---------------------------------+-----------+------------------------------------------------+
| phases[3:0]                     | input     | the model's reset, clamp, hold and transfer    |
+---------------------------------+-----------+------------------------------------------------+
| c_top, c_bot                    | output    | C_T and C_B in farad, for the model            |
+---------------------------------+-----------+------------------------------------------------+
| displacement                    | output    | x in metre, 0 with moving at 0                 |
+---------------------------------+-----------+------------------------------------------------+

The sensor is brought up to date whenever one of its inputs changes, so it must see the model's
published phases for the model to read C_T and C_B at its own instants.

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
| t_top_release | clk rises | top plate leaves vp, self-test up                   |
+---------------+-----------+-----------------------------------------------------+
| t_top_pull    | clk rises | top plate tied toward vss                           |
+---------------+-----------+-----------------------------------------------------+
| t_top_pull_end| clk rises | top plate let go from vss                           |
+---------------+-----------+-----------------------------------------------------+
| t_top_return  | clk rises | top plate returns toward vp                         |
+---------------+-----------+-----------------------------------------------------+
| t_top_restore | clk falls | top plate back on its reference switch              |
+---------------+-----------+-----------------------------------------------------+
| t_bot_release | clk rises | the same for the bottom plate, self-test down, with |
| to            |           | vn as its reference                                 |
| t_bot_restore |           |                                                     |
+---------------+-----------+-----------------------------------------------------+

The model stops when a plate's window is out of order (t_release <= t_pull < t_pull_end <=
t_return does not hold) and when clk falls before a window's return has begun.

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
| adc_capture_gain           | V/V  | swing the ADC keeps at its release over the swing of  |
|                            |      | the held output                                       |
+----------------------------+------+-------------------------------------------------------+
| t_reset_open to t_drain    | s    | phase delays, see Phases                              |
+----------------------------+------+-------------------------------------------------------+
| t_top_release to           | s    | force window's delays, see Phases                     |
| t_bot_restore              |      |                                                       |
+----------------------------+------+-------------------------------------------------------+
| tau_top_pull,              | s    | time constants of the top plate's pull to vss and     |
| tau_top_return             |      | return to vp                                          |
+----------------------------+------+-------------------------------------------------------+
| tau_bot_pull,              | s    | the same for the bottom plate, returning to vn        |
| tau_bot_return             |      |                                                       |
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
| phases.spi        | the clocked macro, delays from the start of each | t_reset_open to t_drain,      |
|                   | bench clock edge to the phases and the window's  | t_top_release to              |
|                   | nets at vdd/2; the window pulls up after the     | t_bot_restore                 |
|                   | first clk rise and down after the second, and    |                               |
|                   | the other phases are read after the third, with  |                               |
|                   | self-test off                                    |                               |
+-------------------+--------------------------------------------------+-------------------------------+
| excitation.spi    | the excitation with the sensor's plates, pads    | tau_top_pull, tau_top_return, |
|                   | and wiring, the mass held at vcom, gates from    | tau_bot_pull, tau_bot_return  |
|                   | sources: both plates released, pulled for        |                               |
|                   | 3.5 us, floated for 0.1 us and returned for      |                               |
|                   | 3.9 us                                           |                               |
+-------------------+--------------------------------------------------+-------------------------------+

Each plate time constant is the one whose exponential edge gives the simulated edge's integral of
(v - vcom)^2 over its interval, so that the model's edge pulls as hard as the circuit's. The
edges are not quite exponential: at tt the matched time constants differ from those of the
edges' areas, the integral of v - v_target over v_0 - v_target, by up to 2 % (the top plate's
return, 271 against 276 ns).

vp, vn and vcom are the corner's references, and c0, the imbalance and c_pad_mass are the
bench's sensor from benches/sensor.spi. d0, proof_mass, resonance, quality and standard_gravity
come from benches/sensor_mechanics.spi and go to the testbench's stimulus, not to the parameter
file, because the sensor is not part of the IP. The bench then runs the model at gain codes 0, 16
and 31 and the transistors of the whole macro at codes 0 and 31, each with C_T - C_B at -1 pF
for four periods and then +1 pF for four, offset code 0, and compares the sensitivities. It prints
sensitivity_error_pct (the larger magnitude of the two codes) and the model's
sensitivity_code16_mv_per_pf.

A second bench, model_self_test (``python3 -m dowsecv.model --compare self-test``), makes the same
block simulations and then runs the self-test on the sensor that moves, in the model and in a
transistor transient of the whole macro at mid-scale codes (gain 16, offset 0): 6 periods off, 18
up and 18 down, the pins changed 2 us into a reset half as in the self-test bench, on a 50 ns step.
The response of each direction is the mean of the last three held samples of its run less that of
the last three with self-test off. The bench prints both responses in mV and self_test_error_pct,
the larger magnitude of the model's error in percent of the transistors' response. It also prints
the force windows' lengths t_force_top_us and t_force_bot_us and the four plate time constants in
ns. Either bench exits non-zero when a simulation fails or a figure is missing. The two are
separate so that a fault aimed at the sensitivity does not rerun the self-test's transistor run.

+-----------+-----------------+------------+-----------------+------------+-------+
| corner    | transistors, up | model, up  | transistors,    | model,     | error |
|           | (mV)            | (mV)       | down (mV)       | down (mV)  | (%)   |
+===========+=================+============+=================+============+=======+
| tt        | 25.970          | 25.911     | -26.100         | -26.341    | 0.92  |
+-----------+-----------------+------------+-----------------+------------+-------+
| ss_cold   | 24.670          | 24.596     | -24.713         | -25.056    | 1.39  |
+-----------+-----------------+------------+-----------------+------------+-------+
| ff_hot    | 27.490          | 27.483     | -27.510         | -27.941    | 1.57  |
+-----------+-----------------+------------+-----------------+------------+-------+

The table comes from the model_self_test bench of the clean-clone CI run of this revision's
``signoff run signoff/dowsecv.toml``, schematic blocks with the extracted array. The transistors'
two directions agree within 0.5 %, while the model reads up 0.02 to 0.3 % low and down 0.9 to
1.6 % high. The model leaves out the mass's excursions at the window's edges, which the
transistors have. The bench takes about 3.5 minutes a corner, most of it the transistor run.

Running
-------

model/run.sv is the testbench for records. It reads ``+parameters=FILE`` and ``+stimulus=FILE``.
The clock starts high and falls at period - low_time, as in the benches. The sensor is the
bench's pair of parallel plates of c0 with C_T - C_B = imbalance + deflection, moved by the
proof mass when the stimulus gives its mechanics. The stimulus file has the same line format as
the parameter file.

+--------------------+------------------------------+------------------------------------------------------+
| keyword            | values                       | meaning                                              |
+====================+==============================+======================================================+
| gain               | code                         | gain[4:0], 0 to 31                                   |
+--------------------+------------------------------+------------------------------------------------------+
| offset             | code                         | -31 to 31; a negative code sets offset[5]            |
+--------------------+------------------------------+------------------------------------------------------+
| period             | s                            | clock period                                         |
+--------------------+------------------------------+------------------------------------------------------+
| low_time           | s                            | transfer half                                        |
+--------------------+------------------------------+------------------------------------------------------+
| periods            | count                        | number of samples                                    |
+--------------------+------------------------------+------------------------------------------------------+
| c0                 | F                            | rest capacitance of each plate                       |
+--------------------+------------------------------+------------------------------------------------------+
| imbalance          | F                            | C_T - C_B at rest                                    |
+--------------------+------------------------------+------------------------------------------------------+
| step               | time (s), deflection (F)     | deflection from that time on; any number, in time    |
|                    |                              | order; the deflection is 0 before the first          |
+--------------------+------------------------------+------------------------------------------------------+
| sine               | amplitude (F), frequency     | deflection amplitude sin(2 pi frequency t), instead  |
|                    | (Hz)                         | of steps                                             |
+--------------------+------------------------------+------------------------------------------------------+
| d0                 | m                            | rest gap of the sensor that moves                    |
+--------------------+------------------------------+------------------------------------------------------+
| proof_mass         | kg                           | its proof mass                                       |
+--------------------+------------------------------+------------------------------------------------------+
| resonance          | Hz                           | its resonance with no plate voltage                  |
+--------------------+------------------------------+------------------------------------------------------+
| quality            |                              | its quality factor                                   |
+--------------------+------------------------------+------------------------------------------------------+
| standard_gravity   | m/s^2                        | the acceleration of 1 g                              |
+--------------------+------------------------------+------------------------------------------------------+
| self_test          | time (s), mode               | self-test pins from that time on, 1 up, -1 down, 0   |
|                    |                              | off; in time order; off before the first             |
+--------------------+------------------------------+------------------------------------------------------+
| acceleration       | time (s), acceleration (g)   | acceleration along the axis from that time on,       |
|                    |                              | toward the top plate; in time order; 0 before the    |
|                    |                              | first                                                |
+--------------------+------------------------------+------------------------------------------------------+

The keywords from gain to imbalance are required once. d0 to standard_gravity make the sensor
move and come all five or none, and self_test and acceleration need them. The deflection of the
steps or the sine then adds to the mass's motion, as deflection_step does in
benches/sensor_mechanics.spi.

The testbench prints ``@@sample n time value`` for the n-th rising edge of clk (time of the edge,
held output in volt, both ``%.9e``) and ends with ``@@done``. A sine is evaluated at every phase change, so the
model reads it at its exact sampling instants.

dowsecv.icarus compiles the model with ``compile_model``, runs it with ``run`` and returns the
samples as (n, time, value). It raises ``ModelError`` on a non-zero exit, a missing ``@@done``, a
garbled line, an unknown or non-finite value and a missing period. ``write_parameters`` refuses a
missing or extra name and a non-finite value. ``write_stimulus`` writes the stimulus file and
refuses an incomplete or non-positive set of the sensor's values, an unknown self-test mode, and
self_test or acceleration without the sensor that moves.

A run of 20000 periods took 3.2 s with steps and 3.8 s with a 10 Hz sine, on one core of this
machine while other jobs ran. On the sensor that moves it took 8.6 s with self-test off and
13.0 s with self-test up (parameters of the model bench at tt).

Tests
-----

``make model-test`` compiles model/tb_dowsecv_model.sv with the model and the sensor and runs it
on the parameter sets in tests/cases/model (ideal, bandwidth, gain, memory). It prints a PASS or FAIL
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
| 1 g on the bench's sensor, no plate     | displacement g_n / (2 pi f0)^2 and C_T - C_B from |
| voltage, after 2 ms                     | it, within 1e-6                                   |
+-----------------------------------------+---------------------------------------------------+
| the same, at the step response's peak   | that times 1 + exp(-pi zeta / sqrt(1 - zeta^2)),  |
| time                                    | zeta = 1 / (2 Q)                                  |
+-----------------------------------------+---------------------------------------------------+
| 2.5 V on the top gap alone, after 2 ms  | the root of k x = C_T0 V^2 / (2 d0 (1 - x/d0)^2)  |
+-----------------------------------------+---------------------------------------------------+
| 5 V on both gaps, no imbalance, 1e-3 g  | static displacement and peak of the step response |
|                                         | with k less 2 c0 V^2 / d0^2                       |
+-----------------------------------------+---------------------------------------------------+
| pins set 2 us after a clk rise          | that period's window stays shut, the next pulls   |
+-----------------------------------------+---------------------------------------------------+
| each plate's drive through its window   | released at its reference, pulled to 0 V with its |
|                                         | tau_pull, floating where the pull ended, returned |
|                                         | with its tau_return, back on the reference from   |
|                                         | clk falling; the other plate stays still          |
+-----------------------------------------+---------------------------------------------------+
| self-test up and down on a 500 Hz       | static balance of the period's mean square plate  |
| sensor with Q = 0.5, after 320 periods  | voltages with the exponential edges, within 1e-3  |
+-----------------------------------------+---------------------------------------------------+

The test parameter sets give the two plates unequal window delays and time constants, so that a
plate or an edge taken for the other moves a known answer. tests/test_model.py also runs 1 g on
the model with both gaps at 1.25 V, the self-test's pins through the runner, and the stimulus
errors.

Closed loop
-----------

model/closed_loop.sv runs the model in closed loop with the loop logic of logic/, compiled from
the same files that the flow synthesises. At each clk rise it takes ``out`` 1 us after the edge,
adds a normal deviate of the readout noise, quantises it to 16 bits over 0 to 5 V and raises the
ready strobe 3 us later. The sensor's acceleration is updated at every clk edge with the static
and sine inputs, an overload pulse and a Brownian deviate drawn once a period, whose standard
deviation a_n / sqrt(2 T) gives the one-sided density a_n = sqrt(4 k T b) / m. Both deviates come
from seeded $dist_normal draws. The sensor also integrates the plates' electrostatic impulse,
which the testbench prints for each period with the window that the pins set at the clk fall
before it, so that the full scale is half the difference of the mean impulse of up and down
windows over the period, in g. Every setting is a plusarg, and a missing one stops the run.
dowsecv/closed_loop.py writes the parameters and the noise estimate at the corner, runs the
testbench and computes the closed-loop figures.

Limits
------

The model has no noise of its own, no slewing and no OTA offset, which cancels in the CDS
difference. The closed-loop testbench adds the readout and Brownian noise at the sample and the
sensor. The
share r leaves out the ADC capacitor, which joins the clamp node at clk falling in the circuit
and would lower r further. A hold that closes after the clamp opens, as in the first cut, is
refused rather than modelled.

The mass is held at vcom. In the circuit each plate edge of the window moves the mass until the
reset loop takes it back, and the gaps carry the wrong voltage meanwhile, which the model leaves
out. The plate moves of the window do not reach the OTA's charge, because the window closes
before the reset opens. The force window's delays are read on the phase deck's 20 ns step (see
the design notes), which moves t_force by about 0.1 %. The sensor's values are set at time 0 and
must not change during a run.
