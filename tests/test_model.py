import glob
import math
import os
import subprocess

import pytest

from dowsecv import icarus
from dowsecv.icarus import ModelError
from dowsecv.ngspice import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
PERIOD = 16e-6
LOW_TIME = 7.2e-6
C0 = 20e-12
PICO = 1e-12
# %.9e of a level near 2.5 V
PRINTED = 1e-9


def parameters(**changes):
    values = {"vp": 3.75, "vn": 1.25, "vcom": 2.5, "c_array_total": 5.9e-12, "c_pad_mass": 2e-12,
              "a0": 1e15, "gbw": 1e15, "c_ota_in": 1.2e-12, "c_c": 15e-12, "c_px": 0.5e-12, "c_h": 1e-12,
              "c_adc": 2e-12, "r_clamp": 1e-3, "adc_capture_gain": 1.0, "t_reset_open": 15e-9, "t_settle": 1.9e-6,
              "t_swap": 1.98e-6, "t_hold_open": 12e-9, "t_return": 70e-9, "t_reset_close": 75e-9,
              "t_drain": 3.5e-6}
    for code in range(32):
        values[f"c_f{code}"] = 3.7e-12 + 35e-15 * code + 0.4e-15 * (code % 4)
        values[f"c_ofs{code}"] = 20e-15 * code - 0.1e-15 * (code % 3)
    values.update(WINDOW)
    values.update(changes)
    return values


WINDOW = {"t_top_release": 120e-9, "t_top_pull": 160e-9, "t_top_pull_end": 3.5e-6, "t_top_return": 3.54e-6,
          "t_top_restore": 10e-9, "t_bot_release": 125e-9, "t_bot_pull": 165e-9, "t_bot_pull_end": 3.51e-6,
          "t_bot_return": 3.55e-6, "t_bot_restore": 12e-9, "tau_top_pull": 80e-9, "tau_top_return": 270e-9,
          "tau_bot_pull": 320e-9, "tau_bot_return": 150e-9}
MECHANICS = {"d0": 1.5e-6, "proof_mass": 3.2e-6, "resonance": 5e3, "quality": 0.7, "standard_gravity": 9.80665}


def plates(imbalance, deflection):
    """The bench's parallel-plate sensor with C_T - C_B = imbalance + deflection."""
    skew = imbalance / C0
    difference = imbalance + deflection
    travel = (difference - C0 * skew) / (C0 + math.sqrt(C0 * C0 - difference * (C0 * skew - difference)))
    return C0 * (1 + skew / 2) / (1 - travel), C0 * (1 - skew / 2) / (1 + travel)


def ideal(values, gain, difference):
    k = values["c_c"] / (values["c_c"] + values["c_px"] + values["c_h"] + values["c_adc"])
    return (values["vp"] - values["vn"]) * difference * k / values[f"c_f{gain}"]


def beta(values, gain, imbalance, deflection):
    c_top, c_bot = plates(imbalance, deflection)
    return values[f"c_f{gain}"] / (c_top + c_bot + values["c_pad_mass"] + values["c_array_total"]
                                   + values["c_ota_in"])


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return icarus.compile_model(str(tmp_path_factory.mktemp("model") / "run.vvp"))


def simulate(tmp_path, program, values, gain=16, offset=0, periods=6, imbalance=0.0, steps=(), sine=None,
             **moving):
    icarus.write_parameters(tmp_path / "model.parameters", values)
    icarus.write_stimulus(tmp_path / "model.stimulus", gain, offset, PERIOD, LOW_TIME, periods, C0, imbalance,
                          steps, sine, **moving)
    samples = icarus.run(program, tmp_path / "model.parameters", tmp_path / "model.stimulus")
    return [value - values["vcom"] for _, _, value in samples]


def test_testbench_passes(tmp_path):
    testbench = icarus.compile_model(str(tmp_path / "tb.vvp"),
                                     icarus.MODEL_SOURCES + [icarus.SENSOR_SOURCE, icarus.TESTBENCH_SOURCE],
                                     "tb_dowsecv_model")
    cases = sorted(glob.glob(os.path.join(CASES, "*.parameters")))
    arguments = [f"+{os.path.basename(case)[:-len('.parameters')]}={case}" for case in cases]
    result = subprocess.run(["vvp", "-n", testbench] + arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "@@pass" in result.stdout
    assert "FAIL" not in result.stdout


def test_capture_gain_scales_the_sample(tmp_path, program):
    values = parameters(adc_capture_gain=1.004)
    output = simulate(tmp_path, program, values, imbalance=0.5 * PICO)
    assert output[-1] == pytest.approx(1.004 * ideal(values, 16, 0.5 * PICO), rel=1e-8)


def test_ideal_output_and_its_sign(tmp_path, program):
    values = parameters()
    output = simulate(tmp_path, program, values, gain=31, imbalance=0.3 * PICO,
                      steps=[(0.0, 0.7 * PICO), (3.5 * PERIOD, -1.3 * PICO)])
    expected = ideal(values, 31, PICO)
    assert expected == pytest.approx(0.4235, abs=1e-4)
    assert output[:3] == pytest.approx([expected] * 3, rel=0, abs=PRINTED)
    assert output[3:] == pytest.approx([-expected] * 3, rel=0, abs=PRINTED)


def test_offset_sign_bit(tmp_path, program):
    values = parameters()
    adds = simulate(tmp_path, program, values, gain=0, offset=9)
    subtracts = simulate(tmp_path, program, values, gain=0, offset=-9)
    expected = ideal(values, 0, values["c_ofs9"])
    assert adds[-1] == pytest.approx(expected, rel=0, abs=PRINTED)
    assert subtracts[-1] == pytest.approx(-expected, rel=0, abs=PRINTED)


def test_gain_code_selects_its_capacitor(tmp_path, program):
    values = parameters()
    output = simulate(tmp_path, program, values, gain=5, steps=[(0.0, PICO)])
    assert output[-1] == pytest.approx(ideal(values, 5, PICO), rel=0, abs=PRINTED)
    assert output[-1] != pytest.approx(ideal(values, 4, PICO), rel=0, abs=1e-4)


def test_finite_bandwidth_settles_for_three_time_constants(tmp_path, program):
    window = LOW_TIME - 1.98e-6 + 12e-9
    feedback = beta(parameters(), 16, 0.0, PICO)
    values = parameters(gbw=3 / (2 * math.pi * feedback * window))
    output = simulate(tmp_path, program, values, steps=[(0.0, PICO)])
    assert output[-1] == pytest.approx(ideal(values, 16, PICO) * (1 - math.exp(-3)), rel=0, abs=PRINTED)


def test_finite_gain(tmp_path, program):
    values = parameters(a0=500.0)
    output = simulate(tmp_path, program, values, steps=[(0.0, PICO)])
    loss = 1 / (1 + 1 / (500.0 * beta(values, 16, 0.0, PICO)))
    assert loss == pytest.approx(0.9775, abs=1e-4)
    assert output[-1] == pytest.approx(ideal(values, 16, PICO) * loss, rel=0, abs=PRINTED)


def test_step_between_samples_reads_their_average(tmp_path, program):
    values = parameters()
    # period 3 falls at 40.8 us, its clamp opens at 42.7 us and its hold at 48.012 us
    output = simulate(tmp_path, program, values, imbalance=0.3 * PICO, steps=[(45e-6, PICO)])
    assert output[1] == pytest.approx(ideal(values, 16, 0.3 * PICO), rel=0, abs=PRINTED)
    assert output[2] == pytest.approx(ideal(values, 16, 0.8 * PICO), rel=0, abs=PRINTED)
    assert output[3] == pytest.approx(ideal(values, 16, 1.3 * PICO), rel=0, abs=PRINTED)


def test_memory_share_of_the_last_sample(tmp_path, program):
    values = parameters(r_clamp=400e3)
    clamped = PERIOD - LOW_TIME - values["t_drain"] + values["t_settle"]
    node = values["c_c"] + values["c_px"] + values["c_h"]
    share = values["c_h"] / node * math.exp(-clamped / (values["r_clamp"] * node))
    assert share == pytest.approx(0.0204, abs=1e-4)
    output = simulate(tmp_path, program, values, steps=[(0.0, PICO), (3.3 * PERIOD, -PICO)])
    step = ideal(values, 16, PICO)
    assert output[0] == pytest.approx(step, rel=0, abs=PRINTED)
    assert output[2] == pytest.approx(step + share * output[1], rel=0, abs=PRINTED)
    assert output[3] == pytest.approx(-step + share * output[2], rel=0, abs=PRINTED)
    assert output[3] - (-step) == pytest.approx(share * step * (1 + share + share ** 2), rel=1e-6)


def test_sine_is_read_at_both_sampling_instants(tmp_path, program):
    values = parameters()
    frequency = 10e3
    output = simulate(tmp_path, program, values, offset=-15, imbalance=0.3 * PICO, sine=(PICO, frequency))
    for n, level in enumerate(output, 1):
        clamp_opens = n * PERIOD - LOW_TIME + values["t_settle"]
        hold_opens = n * PERIOD + values["t_hold_open"]
        deflection = PICO * (math.sin(2 * math.pi * frequency * clamp_opens)
                             + math.sin(2 * math.pi * frequency * hold_opens)) / 2
        expected = ideal(values, 16, 0.3 * PICO - values["c_ofs15"] + deflection)
        assert level == pytest.approx(expected, rel=0, abs=PRINTED), n


def test_samples_carry_the_rising_edge_times(tmp_path, program):
    icarus.write_parameters(tmp_path / "p", parameters())
    icarus.write_stimulus(tmp_path / "s", 16, 0, PERIOD, LOW_TIME, 4, C0, 0.0)
    samples = icarus.run(program, tmp_path / "p", tmp_path / "s")
    assert [n for n, _, _ in samples] == [1, 2, 3, 4]
    assert [time for _, time, _ in samples] == pytest.approx([PERIOD * n for n in range(1, 5)])


def test_write_parameters_refuses_incomplete_or_non_finite(tmp_path):
    values = parameters()
    del values["c_ofs31"]
    with pytest.raises(ModelError, match="c_ofs31"):
        icarus.write_parameters(tmp_path / "p", values)
    with pytest.raises(ModelError, match="c_f32"):
        icarus.write_parameters(tmp_path / "p", parameters(c_f32=1e-12))
    for bad in (math.nan, math.inf):
        with pytest.raises(ModelError, match="gbw"):
            icarus.write_parameters(tmp_path / "p", parameters(gbw=bad))
    assert not (tmp_path / "p").exists()


def test_names_are_the_models(tmp_path):
    assert len(icarus.PARAMETER_NAMES) == 99
    assert {f"c_f{code}" for code in range(32)} <= set(icarus.PARAMETER_NAMES)
    assert set(parameters()) == set(icarus.PARAMETER_NAMES)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("t_drain 3.5e-06\n", ""), "missing parameters: t_drain"),
    (lambda text: text + "c_h 1e-12\n", "parameter c_h is repeated"),
    (lambda text: text + "c_f32 4e-12\n", "unknown parameter c_f32"),
    (lambda text: text.replace("gbw 1000000000000000.0", "gbw nan"), "parameter gbw needs one finite value"),
    (lambda text: text.replace("a0 1000000000000000.0", "a0 1e999"), "parameter a0 needs one finite value"),
    (lambda text: text.replace("vp 3.75", "vp 3.75 V"), "parameter vp needs one finite value"),
    (lambda text: text.replace("t_settle 1.9e-06", "t_settle -1.9e-06"), "parameter t_settle is negative"),
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, program, edit, message):
    icarus.write_parameters(tmp_path / "p", parameters())
    (tmp_path / "p").write_text(edit((tmp_path / "p").read_text()))
    icarus.write_stimulus(tmp_path / "s", 16, 0, PERIOD, LOW_TIME, 2, C0, 0.0)
    with pytest.raises(ModelError, match=message):
        icarus.run(program, tmp_path / "p", tmp_path / "s")


def test_comments_and_blank_lines_are_read(tmp_path, program):
    icarus.write_parameters(tmp_path / "p", parameters())
    text = "# block figures\n\n" + (tmp_path / "p").read_text().replace("vn 1.25\n", "vn 1.25   # reference\n")
    (tmp_path / "p").write_text(text)
    icarus.write_stimulus(tmp_path / "s", 16, 0, PERIOD, LOW_TIME, 2, C0, 0.0)
    assert len(icarus.run(program, tmp_path / "p", tmp_path / "s")) == 2


def test_model_stops_on_a_bad_stimulus(tmp_path, program):
    icarus.write_parameters(tmp_path / "p", parameters())
    (tmp_path / "s").write_text("gain 16\noffset 0\nperiod 16e-6\nlow_time 8e-6\nperiods 3\nc0 20e-12\n")
    with pytest.raises(ModelError, match="imbalance is missing"):
        icarus.run(program, tmp_path / "p", tmp_path / "s")


def test_model_that_never_leaves_x_fails(tmp_path):
    sources = [source for source in icarus.MODEL_SOURCES if not source.endswith("dowsecv_model.sv")]
    stand_in = icarus.compile_model(str(tmp_path / "x.vvp"), sources + [os.path.join(CASES, "x_model.sv"),
                                                                         icarus.SENSOR_SOURCE, icarus.RUN_SOURCE])
    icarus.write_parameters(tmp_path / "p", parameters())
    icarus.write_stimulus(tmp_path / "s", 16, 0, PERIOD, LOW_TIME, 3, C0, 0.0)
    with pytest.raises(ModelError, match="sample 1 is not finite"):
        icarus.run(stand_in, tmp_path / "p", tmp_path / "s")


def test_gravity_on_the_moving_sensor_known_answer(tmp_path, program):
    # 1.25 V on both gaps in both halves pulls nothing at rest but softens the spring
    values = parameters()
    spring = MECHANICS["proof_mass"] * (2 * math.pi * MECHANICS["resonance"]) ** 2
    pull = C0 * 1.25 ** 2 / (2 * MECHANICS["d0"])
    x = 0.0
    for _ in range(100):
        x = (MECHANICS["proof_mass"] * MECHANICS["standard_gravity"]
             + pull * ((1 - x / MECHANICS["d0"]) ** -2 - (1 + x / MECHANICS["d0"]) ** -2)) / spring
    difference = C0 / (1 - x / MECHANICS["d0"]) - C0 / (1 + x / MECHANICS["d0"])
    assert difference == pytest.approx(267.3e-15, abs=0.1e-15)
    output = simulate(tmp_path, program, values, periods=4, mechanics=MECHANICS, acceleration=[(0.0, 1.0)])
    assert output == pytest.approx([ideal(values, 16, difference)] * 4, rel=0, abs=PRINTED)
    pulled_down = simulate(tmp_path, program, values, periods=2, mechanics=MECHANICS, acceleration=[(0.0, -1.0)])
    assert pulled_down[-1] == pytest.approx(-ideal(values, 16, difference), rel=0, abs=PRINTED)


def test_self_test_pins_are_taken_at_clk_falling(tmp_path, program):
    # set 2 us into the fourth and the fourteenth period, taken at their clk falls, read from the
    # samples after them
    values = parameters()
    changes = [(3 * PERIOD + 2e-6, "up"), (13 * PERIOD + 2e-6, "down")]
    output = simulate(tmp_path, program, values, periods=24, mechanics=MECHANICS, self_test=changes)
    assert output[:4] == pytest.approx([0.0] * 4, rel=0, abs=PRINTED)
    assert output[4] > 1e-3
    assert 20e-3 < sum(output[11:14]) / 3 < 40e-3
    assert output[13] == pytest.approx(output[12], rel=0, abs=0.5e-3)
    assert output[14] < output[13] - 1e-3
    assert -40e-3 < sum(output[21:24]) / 3 < -20e-3


@pytest.mark.parametrize("text, message", [
    ("d0 1.5e-6\n", "needs all of d0"),
    ("d0 1.5e-6\nproof_mass 3.2e-6\nresonance 5e3\nquality 0\nstandard_gravity 9.8\n", "must be positive"),
    ("self_test 1e-5 1\n", "need the moving sensor"),
    ("acceleration 0 1\n", "need the moving sensor"),
    ("self_test 1e-5 2\n", "self-test mode must be"),
    ("self_test 2e-5 1\nself_test 1e-5 0\n", "time order"),
    ("acceleration 2e-5 1\nacceleration 2e-5 0\n", "time order"),
    ("d0 1.5e-6\nd0 1.5e-6\n", "d0 is repeated"),
])
def test_model_stops_on_a_bad_moving_stimulus(tmp_path, program, text, message):
    icarus.write_parameters(tmp_path / "p", parameters())
    (tmp_path / "s").write_text("gain 16\noffset 0\nperiod 16e-6\nlow_time 8e-6\nperiods 3\nc0 20e-12\n"
                                "imbalance 0\n" + text)
    with pytest.raises(ModelError, match=message):
        icarus.run(program, tmp_path / "p", tmp_path / "s")


def test_window_out_of_order_is_refused(tmp_path, program):
    with pytest.raises(ModelError, match="bottom plate's self-test window is out of order"):
        simulate(tmp_path, program, parameters(t_bot_pull_end=100e-9), periods=2)


def test_clock_shorter_than_the_window_is_refused(tmp_path, program):
    icarus.write_parameters(tmp_path / "p", parameters())
    icarus.write_stimulus(tmp_path / "s", 16, 0, PERIOD, 14e-6, 4, C0, 0.0, mechanics=MECHANICS,
                          self_test=[(1e-6, "down")])
    with pytest.raises(ModelError, match="before the self-test window has returned"):
        icarus.run(program, tmp_path / "p", tmp_path / "s")


@pytest.mark.parametrize("changes, message", [
    ({"mechanics": {**MECHANICS, "d0": 0.0}}, "d0 must be positive"),
    ({"mechanics": {key: value for key, value in MECHANICS.items() if key != "quality"}}, "missing: quality"),
    ({"mechanics": {**MECHANICS, "mass": 1.0}}, "unknown: mass"),
    ({"mechanics": MECHANICS, "self_test": [(0.0, "sideways")]}, "unknown self-test mode"),
    ({"self_test": [(0.0, "up")]}, "need the moving sensor"),
    ({"acceleration": [(0.0, 1.0)]}, "need the moving sensor"),
])
def test_write_stimulus_refuses_a_bad_moving_sensor(tmp_path, changes, message):
    with pytest.raises(ModelError, match=message):
        icarus.write_stimulus(tmp_path / "s", 16, 0, PERIOD, LOW_TIME, 3, C0, 0.0, **changes)


GOOD = ["@@sample 1 1.600000000e-05 2.987909243e+00", "@@sample 2 3.200000000e-05 2.012090757e+00", "@@done"]


def test_read_samples():
    assert icarus.read_samples(["VCD info", *GOOD], 2) == [(1, 16e-6, 2.987909243), (2, 32e-6, 2.012090757)]


@pytest.mark.parametrize("lines, message", [
    (GOOD[:2], "without @@done"),
    ([GOOD[0], GOOD[2]], "1 samples for 2 periods"),
    ([GOOD[1], GOOD[0], GOOD[2]], "sample 1 is missing"),
    ([GOOD[0], "@@sample 2 3.2e-05", GOOD[2]], "garbled"),
    ([GOOD[0], "@@sample 2 3.2e-05 2.5 V", GOOD[2]], "garbled"),
    ([GOOD[0], "@@sample 2 3.2e-05 x", GOOD[2]], "unknown"),
    ([GOOD[0], "@@sample 2 3.2e-05 z", GOOD[2]], "unknown"),
    ([GOOD[0], "@@sample 2 3.2e-05 nan", GOOD[2]], "not finite"),
    ([GOOD[0], "@@sample 2 3.2e-05 -inf", GOOD[2]], "not finite"),
    ([GOOD[0], GOOD[2], GOOD[1]], "after @@done"),
])
def test_read_samples_rejects(lines, message):
    with pytest.raises(ModelError, match=message):
        icarus.read_samples(lines, 2)


def test_errors_are_simulation_errors():
    assert issubclass(ModelError, SimulationError)
