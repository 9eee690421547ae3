import numpy as np
import pytest

from dowsecv import selftest

PERIOD = 16e-6
VDD = 5.0
STEP = 0.1e-6
UP_START, UP_END, DOWN_START = 13, 35, 39
PERIODS = 62


def record(up=29e-3, down=-28e-3, sensitivity=0.5, ratio=0.5, excursions=(-0.15, 0.1), glitch=0.2):
    """A synthetic bench record with known figures.

    The output holds baseline + response * (1 - ratio ** n) after the n-th window of a run, the
    deflection step is -1 pF for four periods and +1 pF for four, and the mass moves by the given
    excursions inside every window and by glitch just after clk rises, where no window is open.
    """
    time = np.arange(0.0, PERIODS * PERIOD + 2 * STEP, STEP)
    phase = time % PERIOD
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    self_test = np.where((time > UP_START * PERIOD + 2e-6) & (time < UP_END * PERIOD + 2e-6)
                         | (time > DOWN_START * PERIOD + 2e-6), VDD, 0.0)
    self_test_down = np.where(time > DOWN_START * PERIOD + 2e-6, VDD, 0.0)
    step = np.where(time < 4 * PERIOD + 2e-6, -1.0, np.where(time < 8 * PERIOD + 2e-6, 1.0, 0.0))

    # the window of period k comes from the pins at the clk fall of period k - 1
    period_index = np.floor(time / PERIOD).astype(int)
    window = np.full(PERIODS + 2, "off", dtype=object)
    for k in range(1, PERIODS + 2):
        at = (k - 1) * PERIOD + PERIOD / 2 + 1e-9
        if np.interp(at, time, self_test) > VDD / 2:
            window[k] = "down" if np.interp(at, time, self_test_down) > VDD / 2 else "up"

    # the output held from clk rise k converts period k - 1
    held = np.empty(PERIODS + 2)
    level, run, last = 0.0, 0, "off"
    for k in range(PERIODS + 2):
        converted = window[k - 1] if k >= 1 else "off"
        run = run + 1 if converted == last and converted != "off" else (1 if converted != "off" else 0)
        last = converted
        target = {"up": up, "down": down}.get(converted)
        if target is not None:
            level = target * (1 - ratio ** run)
        elif converted == "off":
            level = 0.0
        step_level = np.interp((k - 0.5) * PERIOD, time, step) if k >= 1 else -1.0
        held[k] = 2.5 + level + sensitivity * step_level
    adc = held[period_index]

    mass = np.full_like(time, 2.5)
    active = np.array([window[k] != "off" for k in period_index])
    mass[active & (np.abs(phase - 0.5e-6) < STEP / 2)] += excursions[0]
    mass[active & (np.abs(phase - 4e-6) < STEP / 2)] += excursions[1]
    mass[np.abs(phase - 0.05e-6) < STEP / 2] += glitch
    pull = active & (phase > 0.17e-6) & (phase < 3.5e-6)
    top_pull = np.where(pull & np.array([window[k] == "up" for k in period_index]), VDD, 0.0)
    bot_pull = np.where(pull & np.array([window[k] == "down" for k in period_index]), VDD, 0.0)
    deflection = np.zeros_like(time)
    columns = {"clk": clk, "self_test": self_test, "self_test_down": self_test_down, "deflection_step": step,
               "adc": adc, "mass": mass, "vcom": np.full_like(time, 2.5), "deflection": deflection,
               "top_pull": top_pull, "bot_pull": bot_pull}
    return {name: (time, columns[name]) for name in selftest.COLUMNS}


def test_known_answer():
    found = selftest.figures(record(), PERIOD, VDD)
    assert found["sensitivity_mv_per_pf"] == pytest.approx(500, rel=1e-6)
    assert found["response_up_ff"] == pytest.approx(58, rel=1e-4)
    assert found["response_down_ff"] == pytest.approx(-56, rel=1e-4)
    assert found["direction_ratio"] == pytest.approx(58 / 56, rel=1e-4)
    # 0.5 ** 7 is the first error under 1 %
    assert found["settling_up_periods"] == 7
    assert found["settling_down_periods"] == 7
    assert found["mass_excursion_v"] == pytest.approx(0.15, rel=1e-6)


def test_sensitivity_scales_the_response():
    found = selftest.figures(record(sensitivity=0.25), PERIOD, VDD)
    assert found["sensitivity_mv_per_pf"] == pytest.approx(250, rel=1e-6)
    assert found["response_up_ff"] == pytest.approx(116, rel=1e-4)


def test_swapped_directions_change_sign():
    found = selftest.figures(record(up=-29e-3, down=28e-3), PERIOD, VDD)
    assert found["response_up_ff"] == pytest.approx(-58, rel=1e-4)
    assert found["response_down_ff"] == pytest.approx(56, rel=1e-4)


@pytest.mark.parametrize("excursions", [(-0.15, 0.1), (0.1, -0.15)])
def test_larger_excursion_in_either_order(excursions):
    found = selftest.figures(record(excursions=excursions), PERIOD, VDD)
    assert found["mass_excursion_v"] == pytest.approx(0.15, rel=1e-6)


def test_slower_settling_counts_more_periods():
    # the final is the mean of windows 20 to 22, 1 - 0.00938 of the step, so a sample is inside the
    # band once 0.8 ** n - 0.00938 falls under 1 % of 0.99062, first at n = 18
    found = selftest.figures(record(ratio=0.8), PERIOD, VDD)
    assert found["settling_up_periods"] == 18


def test_unsettled_run_fails():
    with pytest.raises(ValueError, match="not settled"):
        selftest.figures(record(ratio=0.97), PERIOD, VDD)


def test_missing_direction_fails():
    data = record()
    time, _ = data["self_test_down"]
    data["self_test_down"] = (time, np.zeros_like(time))
    with pytest.raises(ValueError, match="not one up and one down"):
        selftest.figures(data, PERIOD, VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "self_test.dat"
    path.write_text(" ".join(["0"] * 2 * len(selftest.COLUMNS)) + "\n" + "0 1 2\n")
    with pytest.raises(ValueError):
        selftest.read_record(path)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_FCLK", "62.5e3")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        selftest.main([str(tmp_path / "self_test.dat")])
