import math
import os

import numpy as np
import pytest

from dowsecv import records
from dowsecv.ngspice import SimulationError

PERIOD = 16e-6


def test_sine_fit_known_answer():
    times = np.arange(400) * PERIOD
    values = 0.3 * np.sin(2 * np.pi * 1e3 * times - 0.2) + 0.05
    amplitude, phase = records.sine_fit(times, values, 1e3)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert phase == pytest.approx(-0.2, abs=1e-9)
    inverted, flipped = records.sine_fit(times, -values, 1e3)
    assert inverted == pytest.approx(0.3, rel=1e-9)
    assert abs(flipped - phase) == pytest.approx(math.pi, abs=1e-9)


def test_sine_fit_needs_samples():
    with pytest.raises(ValueError):
        records.sine_fit([0.0, 1.0], [0.0, 1.0], 1.0)


def values(**changes):
    found = {"t_settle": 2e-6, "t_hold_open": 1e-9, "t_drain": 3.6e-6, "c_c": 16e-12, "c_px": 30e-15,
             "c_h": 1.1e-12, "r_clamp": 16.5e3}
    found.update(changes)
    return found


def test_two_sample_average_share():
    average, memory, share = records.predicted_shares(values(), 10e3, PERIOD, PERIOD / 2)
    dt = PERIOD / 2 - 2e-6 + 1e-9
    assert average == pytest.approx(1 - math.cos(math.pi * 10e3 * dt))
    assert 0.01 < average < 0.03
    assert memory == pytest.approx(0, abs=1e-9)


def test_memory_share_known_answer():
    # a slow clamp keeps share m of the last sample: the response at f is 1 / |1 - m e^-jwT|
    slow = values(r_clamp=1e9)
    _, memory, share = records.predicted_shares(slow, 1e3, PERIOD, PERIOD / 2)
    island = 16e-12 + 30e-15 + 1.1e-12
    clamped = PERIOD / 2 - 3.6e-6 + 2e-6
    expected = 1.1e-12 / island * math.exp(-clamped / (1e9 * island))
    assert share == pytest.approx(expected)
    angle = 2 * math.pi * 1e3 * PERIOD
    assert memory == pytest.approx(1 - 1 / abs(1 - expected * complex(math.cos(angle), -math.sin(angle))))
    assert memory < 0


def test_parameter_reader(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# block figures\nc_c 1.6e-11\nvcom 2.5\n")
    assert records.read_parameters(str(path)) == {"c_c": 1.6e-11, "vcom": 2.5}
    for text in ("c_c 1.6e-11 F\n", "c_c nan\n", "c_c 1\nc_c 2\n", "c_c pico\n"):
        path.write_text(text)
        with pytest.raises(SimulationError):
            records.read_parameters(str(path))


def test_one_parameter_file_per_run(tmp_path):
    with pytest.raises(SimulationError, match="0 parameter files"):
        records.parameter_file(str(tmp_path))
    for corner in ("tt", "tt_temp_27.0_vdd_5.0"):
        folder = tmp_path / "spec" / "parameters" / corner
        folder.mkdir(parents=True)
        (folder / "parameters.txt").write_text("vcom 2.5\n")
        if corner == "tt":
            assert records.parameter_file(str(tmp_path)).endswith("tt/parameters.txt")
    with pytest.raises(SimulationError, match="2 parameter files"):
        records.parameter_file(str(tmp_path))


def test_failed_parameter_run_is_refused(tmp_path):
    (tmp_path / "tt.run").write_text("command: signoff sim\ndate: 2026-12-20T23:00:00Z\nexit: 1\n")
    with pytest.raises(SimulationError, match="failed"):
        records.Point(str(tmp_path), "tt", str(tmp_path / "scratch"))
    (tmp_path / "ss.run").write_text("command: signoff sim\n")
    with pytest.raises(SimulationError, match="no exit"):
        records.parameter_run_status(str(tmp_path / "ss"))


def test_failed_record_is_written_as_a_failure(tmp_path):
    ok = records.write_model_record("drift", str(tmp_path / "missing"), str(tmp_path / "scratch"),
                                    str(tmp_path / "records"), "make record-drift")
    assert not ok
    meta, rows = records.read_record(os.path.join(tmp_path, "records", "drift.summary.csv"))
    assert meta["status"].startswith("failed")
    assert meta["command"] == "make record-drift"
    assert rows == []


def test_drift_point_names_match_the_makefile():
    assert records.drift_name(-40, 4.5) == "drift_-40_4.5"
    assert records.drift_name(27, 5.0) == "drift_27_5"


def fake_runs(tmp_path, names):
    """Parameter runs as the make targets leave them, each with the ideal parameter set."""
    cases = os.path.join(os.path.dirname(__file__), "cases", "model", "ideal.parameters")
    for name in names:
        folder = tmp_path / name / "spec" / "parameters" / "tt"
        folder.mkdir(parents=True)
        (folder / "parameters.txt").write_text(open(cases).read())
        (folder / "header.spice").write_text("* tt\n.param fclk=62500.0\n")
        (tmp_path / f"{name}.run").write_text("command: signoff sim\ndate: 2026-12-20T23:00:00Z\nexit: 0\n")
    return str(tmp_path)


def test_linearity_on_the_model_known_answer(tmp_path):
    runs = fake_runs(tmp_path, ["tt", "ss_cold", "ff_hot", "ss_cold_trim", "ff_hot_trim"])
    rows, summary, date, status, ok = records.linearity(runs, str(tmp_path / "scratch"))
    values = records.read_parameters(os.path.join(runs, "tt", "spec", "parameters", "tt", "parameters.txt"))
    found = {(quantity, where): value for quantity, where, value, _ in summary}
    gain = int(found[("gain code", "tt")])
    k = values["c_c"] / (values["c_c"] + values["c_px"] + values["c_h"] + values["c_adc"])
    ideal = (values["vp"] - values["vn"]) * k / values[f"c_f{gain}"]
    assert float(found[("sensitivity", "tt")]) == pytest.approx(ideal * 1e-9, rel=1e-5)
    assert abs(float(found[("sensitivity", "tt")]) / 500 - 1) < 0.01
    # 300 fF of imbalance against 20 fF units: the trim subtracts about fifteen
    assert int(found[("offset code", "tt")]) in (-15, -14)
    assert float(found[("nonlinearity", "tt")]) < 1e-3
    assert ok and date == "2026-12-20T23:00:00Z"
    assert len(rows) == 3 * len(records.LINEARITY)


def step_samples(off=6, up=20, down=20, baseline=0.01, rise=0.026, fall=-0.0265, share=0.5, ring=0.0):
    """Self-test steps that close share of their distance each period, the first sample of a mode
    overshooting by ring of its step."""
    samples, level, target = {}, 0.0, 0.0
    for n in range(1, off + up + down + 1):
        new = 0.0 if n <= off else rise if n <= off + up else fall
        if new != target:
            step = new - level
            target = new
            level = new + ring * step
        else:
            level = target + (level - target) * share
        samples[n] = baseline + level
    return samples


def test_self_test_step_figures_known_answer():
    found = records.step_figures(step_samples(), 6, 20, 20)
    assert found["baseline"] == pytest.approx(0.01, rel=1e-12)
    assert found["response_up"] == pytest.approx(0.026, rel=1e-5)
    assert found["response_down"] == pytest.approx(-0.0265, rel=1e-5)
    assert found["direction_ratio"] == pytest.approx(0.026 / 0.0265, rel=1e-5)
    assert found["overshoot_up"] == 0.0 and found["overshoot_down"] == 0.0
    # the first sample of a mode lands on its level, so it settles at once
    assert found["settling_up"] == 1 and found["settling_down"] == 1


def test_self_test_overshoot_and_settling_of_each_step():
    found = records.step_figures(step_samples(ring=0.2), 6, 20, 20)
    assert found["overshoot_up"] == pytest.approx(0.2, rel=1e-4)
    assert found["overshoot_down"] == pytest.approx(0.2, rel=1e-4)
    # 0.2 * 0.5^k of the step against 1 % of the response; the down step is 2.02 responses
    assert found["settling_up"] == 6
    assert found["settling_down"] == 7


@pytest.mark.parametrize("changes, held", [
    ({}, True),
    ({"settling_up": 31}, False),
    ({"settling_down": 31}, False),
    ({"direction_ratio": 1.06}, False),
    ({"direction_ratio": 0.94}, False),
])
def test_self_test_judged_on_the_worse_direction(changes, held):
    found = {"direction_ratio": 1.0, "settling_up": 10, "settling_down": 12, **changes}
    assert records.self_test_held(found) is held


def test_self_test_record_on_the_model(tmp_path):
    # the test set's top plate edges cost more than its bottom ones, so up reads 5.7 % below down
    runs = fake_runs(tmp_path, ["tt", "ss_cold", "ff_hot"])
    rows, summary, date, status, ok = records.self_test_step(runs, str(tmp_path / "scratch"))
    found = {(quantity, where, unit): value for quantity, where, value, unit in summary}
    assert len(rows) == 3 * 125
    for corner in records.CORNERS:
        assert 45 < float(found[("response up", corner, "fF")]) < 55
        assert -58 < float(found[("response down", corner, "fF")]) < -50
        assert float(found[("up over down", corner, "")]) == pytest.approx(0.943, abs=0.001)
        assert int(found[("settling up", corner, "periods")]) <= 30
    first_up = [row for row in rows if row[0] == "tt" and row[3] == "up"][0]
    assert first_up[1] == 7 and float(first_up[4]) > 0
    assert not ok and status.endswith("at tt, ss_cold, ff_hot")
    assert date == "2026-12-20T23:00:00Z"


def test_failed_self_test_record_is_written_as_a_failure(tmp_path):
    ok = records.write_model_record("self_test", str(tmp_path / "missing"), str(tmp_path / "scratch"),
                                    str(tmp_path / "records"), "make record-self-test")
    assert not ok
    meta, rows = records.read_record(os.path.join(tmp_path, "records", "self_test.summary.csv"))
    assert meta["status"].startswith("failed") and rows == []
