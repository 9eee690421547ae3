import numpy as np
import pytest

from dowsecv import selftest

PERIOD = 16e-6
VDD = 5.0
STEP = 0.1e-6
POINTS = round(PERIOD / STEP)
UP_START, UP_END, DOWN_START = 13, 35, 39
PERIODS = 62


def record(up=29e-3, down=-28e-3, sensitivity=0.5, ratio=0.5, down_ratio=None, excursions=(-0.15, 0.1),
           glitch=0.2, low_glitch=0.0, step_lag=False, mechanical=0.9):
    """A synthetic bench record with known figures.

    The output holds baseline + response * (1 - ratio ** n) after the n-th window of a run, with
    down_ratio for the down run where given. The deflection step is -1 pF for four periods and +1 pF
    for four, and with step_lag the first sample of each step level moves only half way to it. The
    adc tracks the next held value in the clk-low half, and the deflection follows the response,
    scaled by mechanical. The mass moves by the given excursions inside every window, by glitch just
    after clk rises and by low_glitch in the clk-low half, where no window is open.
    """
    index = np.arange(PERIODS * POINTS + 2)
    time = index * STEP
    phase = index % POINTS
    period_index = index // POINTS

    # clk crosses half way between points, 50 ns after each period begins and after its middle
    clk = np.where((phase >= 1) & (phase <= POINTS // 2), VDD, 0.0)
    self_test = np.where((time > UP_START * PERIOD + 2e-6) & (time < UP_END * PERIOD + 2e-6)
                         | (time > DOWN_START * PERIOD + 2e-6), VDD, 0.0)
    self_test_down = np.where(time > DOWN_START * PERIOD + 2e-6, VDD, 0.0)
    step = np.where(time < 4 * PERIOD + 2e-6, -1.0, np.where(time < 8 * PERIOD + 2e-6, 1.0, 0.0))

    # the window of period k comes from the pins at the clk fall of period k - 1
    window = np.full(PERIODS + 2, "off", dtype=object)
    for k in range(1, PERIODS + 2):
        at = (k - 1) * PERIOD + PERIOD / 2 + 1e-9
        if np.interp(at, time, self_test) > VDD / 2:
            window[k] = "down" if np.interp(at, time, self_test_down) > VDD / 2 else "up"

    # the output held from clk rise k converts period k - 1
    ratios = {"up": ratio, "down": ratio if down_ratio is None else down_ratio}
    held = np.empty(PERIODS + 2)
    response = np.zeros(PERIODS + 2)
    level, run, last, previous_step = 0.0, 0, "off", 0.0
    for k in range(PERIODS + 2):
        converted = window[k - 1] if k >= 1 else "off"
        run = run + 1 if converted == last and converted != "off" else (1 if converted != "off" else 0)
        last = converted
        target = {"up": up, "down": down}.get(converted)
        if target is not None:
            level = target * (1 - ratios[converted] ** run)
        elif converted == "off":
            level = 0.0
        step_level = np.interp((k - 0.5) * PERIOD, time, step) if k >= 1 else -1.0
        shown = (step_level + previous_step) / 2 if step_lag and step_level != previous_step else step_level
        previous_step = step_level
        held[k] = 2.5 + level + sensitivity * shown
        response[k] = level
    tracking = period_index + (phase > POINTS // 2)
    adc = held[tracking]
    deflection = mechanical * response[tracking] / sensitivity

    mass = np.full_like(time, 2.5)
    active = np.array([window[k] != "off" for k in period_index])
    mass[active & (phase == 5)] += excursions[0]
    mass[active & (phase == 40)] += excursions[1]
    mass[phase == 1] += glitch
    mass[phase == 120] += low_glitch
    pull = active & (phase >= 2) & (phase <= 34)
    top_pull = np.where(pull & np.array([window[k] == "up" for k in period_index]), VDD, 0.0)
    bot_pull = np.where(pull & np.array([window[k] == "down" for k in period_index]), VDD, 0.0)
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
    assert found["settling_periods"] == 7
    assert found["mechanical_up_ff"] == pytest.approx(0.9 * 58, rel=1e-4)
    assert found["mechanical_down_ff"] == pytest.approx(-0.9 * 56, rel=1e-4)
    assert found["mass_excursion_v"] == pytest.approx(0.15, rel=1e-6)


def test_final_is_the_last_three_windows():
    # at ratio 0.8 the output still creeps at the end of a run, so a shifted window shows
    found = selftest.figures(record(ratio=0.8), PERIOD, VDD)
    final = 1 - np.mean(0.8 ** np.arange(20, 23))
    assert found["response_up_ff"] == pytest.approx(58 * final, rel=1e-6)
    assert found["response_down_ff"] == pytest.approx(-56 * final, rel=1e-6)
    assert found["mechanical_up_ff"] == pytest.approx(0.9 * 58 * final, rel=1e-6)
    assert found["mechanical_down_ff"] == pytest.approx(-0.9 * 56 * final, rel=1e-6)


def test_sensitivity_from_the_last_sample_of_each_step():
    # the first sample of each step level moves only half way, which would give 125 mV/pF
    found = selftest.figures(record(step_lag=True), PERIOD, VDD)
    assert found["sensitivity_mv_per_pf"] == pytest.approx(500, rel=1e-6)
    assert found["response_up_ff"] == pytest.approx(58, rel=1e-4)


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


def test_mass_in_the_clk_low_half_is_outside_every_window():
    found = selftest.figures(record(low_glitch=0.3), PERIOD, VDD)
    assert found["mass_excursion_v"] == pytest.approx(0.15, rel=1e-6)


def pulled(top, bot, kicks):
    """Mass, vcom and both pull gates on a 1 ns grid over 400 ns, and clk falls at 50, 150, 250 and 350 ns.

    top and bot hold each plate's (start, end) pulls, and kicks maps a time to a mass step of one
    point, all in ns. A pull crosses the threshold 0.5 ns before its start.
    """
    time = np.arange(401) * 1e-9
    mass = np.full(time.size, 2.5)
    for at, value in kicks.items():
        mass[at] += value
    gates = {}
    for name, spans in (("top_pull", top), ("bot_pull", bot)):
        closed = np.zeros(time.size, dtype=bool)
        for start, end in spans:
            closed[start:end] = True
        gates[name] = (time, np.where(closed, VDD, 0.0))
    data = {"mass": (time, mass), "vcom": (time, np.full(time.size, 2.5)), **gates}
    return data, np.array([50, 150, 250, 350]) * 1e-9


@pytest.mark.parametrize("values", [(0.3, 0.2, -0.1), (0.1, -0.3, 0.2), (0.1, 0.2, -0.3)])
def test_worst_window_of_either_plate(values):
    data, falls = pulled(top=[(10, 40), (110, 140)], bot=[(210, 240)], kicks=dict(zip((20, 120, 220), values)))
    assert selftest.excursion(data, falls, VDD / 2) == pytest.approx(max(map(abs, values)))


@pytest.mark.parametrize("at, inside", [(95, True), (85, False), (145, True), (155, False)])
def test_window_from_just_before_the_pull_to_clk_fall(at, inside):
    # the pull crosses at 109.5 ns, so the window opens at 89.5 ns and closes at the fall at 150 ns
    data, falls = pulled(top=[(110, 140)], bot=[], kicks={at: 0.4, 135: 0.1})
    assert selftest.excursion(data, falls, VDD / 2) == pytest.approx(0.4 if inside else 0.1)


def test_slower_settling_counts_more_periods():
    # the final is the mean of windows 20 to 22, 1 - 0.00938 of the step, so a sample is inside the
    # band once 0.8 ** n - 0.00938 falls under 1 % of 0.99062, first at n = 18
    found = selftest.figures(record(ratio=0.8), PERIOD, VDD)
    assert found["settling_up_periods"] == 18


@pytest.mark.parametrize("up_ratio, down_ratio", [(0.8, 0.5), (0.5, 0.8)])
def test_settling_is_the_slower_direction(up_ratio, down_ratio):
    found = selftest.figures(record(ratio=up_ratio, down_ratio=down_ratio), PERIOD, VDD)
    periods = {0.5: 7, 0.8: 18}
    assert found["settling_up_periods"] == periods[up_ratio]
    assert found["settling_down_periods"] == periods[down_ratio]
    assert found["settling_periods"] == 18


def test_unsettled_run_fails():
    with pytest.raises(ValueError, match="not settled"):
        selftest.figures(record(ratio=0.97), PERIOD, VDD)


def test_unsettled_inside_the_final_samples_fails():
    # the last sample outside the band is window 19 of 22 at ratio 0.88 and window 20 at 0.884,
    # the first of the three that make the final
    assert selftest.figures(record(ratio=0.88), PERIOD, VDD)["settling_up_periods"] == 20
    with pytest.raises(ValueError, match="not settled"):
        selftest.figures(record(ratio=0.884), PERIOD, VDD)


def test_missing_direction_fails():
    data = record()
    time, _ = data["self_test_down"]
    data["self_test_down"] = (time, np.zeros_like(time))
    with pytest.raises(ValueError, match="not one up and one down"):
        selftest.figures(data, PERIOD, VDD)


def test_wrdata_round_trip(tmp_path):
    # wrdata writes a scale column ahead of each saved vector
    time = np.array([0.0, 1e-9, 3e-9, 7e-9])
    data = {name: (time, 2.5 + index + np.arange(4) / 8) for index, name in enumerate(selftest.COLUMNS)}
    path = tmp_path / "self_test.dat"
    with open(path, "w") as handle:
        for row in range(time.size):
            handle.write(" ".join(f"{scale[row]:.8e} {value[row]:.8e}" for scale, value in data.values()) + "\n")
    found = selftest.read_record(path)
    assert list(found) == list(selftest.COLUMNS)
    for name, (scale, value) in data.items():
        assert found[name][0] == pytest.approx(scale, rel=1e-6, abs=0)
        assert found[name][1] == pytest.approx(value, rel=1e-6, abs=0)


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
