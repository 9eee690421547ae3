import numpy as np
import pytest

from dowsecv import modes

VDD = 5.0
STEP = 1e-9
PERIOD = 16e-6


def gate(time, closed, active_high=True):
    level = np.where(closed, VDD, 0.0)
    return level if active_high else VDD - level


def record(windows, top_ref_open=(0.13e-6, 8.0e-6), pull=(0.17e-6, 3.5e-6), ret=(3.54e-6, 8.0e-6)):
    """Gate waveforms for the periods in windows, each 'up', 'down' or 'off'.

    In a pulled period the plate's reference opens over top_ref_open, its vss switch closes over
    pull and its return switch over ret; the transfer switches close from 10 us to the period's end.
    """
    time = np.arange(0.0, len(windows) * PERIOD, STEP)
    phase = time % PERIOD
    period = np.minimum((time // PERIOD).astype(int), len(windows) - 1)
    mode = np.array(windows, dtype=object)[period]
    inside = lambda span: (phase >= span[0]) & (phase < span[1])
    transfer = phase >= 10e-6
    columns = {}
    for plate, direction in (("top", "up"), ("bot", "down")):
        pulled = mode == direction
        reference = ~transfer & ~(pulled & inside(top_ref_open))
        columns[f"{plate}_pull"] = gate(time, pulled & inside(pull))
        columns[f"{plate}_return"] = pulled & inside(ret)
        columns[f"{plate}_ref"] = reference
    data = {
        "top_pull": columns["top_pull"], "bot_pull": columns["bot_pull"],
        "top_ref_b": gate(time, columns["top_ref"], active_high=False), "bot_ref": gate(time, columns["bot_ref"]),
        "top_return_b": gate(time, columns["top_return"], active_high=False),
        "bot_return": gate(time, columns["bot_return"]),
        "pt": gate(time, transfer), "pt_b": gate(time, transfer, active_high=False),
    }
    return {name: (time, data[name]) for name in modes.COLUMNS}


def test_known_answer():
    found = modes.figures(record(["off", "up", "down", "off", "up"]), VDD, start=PERIOD)
    assert found["pull_count"] == 3
    assert found["pull_ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert found["plates_at_vss_max"] == 1
    # the reference opens 40 ns before the pull and the return closes 40 ns after it
    assert found["vss_gap_min_ns"] == pytest.approx(40, abs=2)


def test_short_gap_is_the_smallest():
    found = modes.figures(record(["off", "up", "down"], ret=(3.51e-6, 8.0e-6)), VDD, start=PERIOD)
    assert found["vss_gap_min_ns"] == pytest.approx(10, abs=2)


def test_overlap_counts_as_no_gap():
    found = modes.figures(record(["off", "up"], top_ref_open=(0.2e-6, 8.0e-6)), VDD, start=PERIOD)
    assert found["vss_gap_min_ns"] == 0


def test_cut_window():
    data = record(["off", "up", "up"])
    time, top_pull = data["top_pull"]
    cut = (time > 2 * PERIOD + 2e-6) & (time < 3 * PERIOD)
    data["top_pull"] = (time, np.where(cut, 0.0, top_pull))
    found = modes.figures(data, VDD, start=PERIOD)
    assert found["pull_ratio_min"] == pytest.approx((2e-6 - 0.17e-6) / (3.5e-6 - 0.17e-6), rel=1e-3)


@pytest.mark.parametrize("first", ["top_pull", "bot_pull"])
def test_both_plates_at_vss(first):
    data = record(["off", "up", "down"])
    other = "bot_pull" if first == "top_pull" else "top_pull"
    time, value = data[first]
    data[other] = (time, np.maximum(data[other][1], value))
    found = modes.figures(data, VDD, start=PERIOD)
    assert found["plates_at_vss_max"] == 2


def test_nothing_pulled_fails():
    with pytest.raises(ValueError, match="no plate"):
        modes.figures(record(["off", "off"]), VDD, start=PERIOD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "self_test_modes.dat"
    path.write_text("0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nan?\n")
    with pytest.raises(ValueError):
        modes.read_record(path)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_FCLK", "62.5e3")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        modes.main([str(tmp_path / "self_test_modes.dat")])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "5")
    monkeypatch.setenv("SIGNOFF_FCLK", "62.5e3")
    with pytest.raises(SystemExit, match="mode-change bench"):
        modes.main([str(tmp_path / "self_test_modes.dat")])
