import numpy as np
import pytest

from dowsecv import modes

VDD = 5.0
STEP = 1e-9
PERIOD = 16e-6
POINTS = round(PERIOD / STEP)
SPANS = {"ref_open": (0.13e-6, 8.0e-6), "pull": (0.17e-6, 3.5e-6), "ret": (3.54e-6, 8.0e-6)}


def gate(time, closed, active_high=True):
    level = np.where(closed, VDD, 0.0)
    return level if active_high else VDD - level


def record(windows, **spans):
    """Gate waveforms for the periods in windows, each 'up', 'down' or 'off'.

    In a pulled period the plate's reference opens over ref_open, its vss switch closes over pull and
    its return switch over ret, and the transfer switches close from 10 us to the period's end. A span
    named as in SPANS holds for both plates, and one named top_ret or bot_ref_open for that plate alone.
    """
    index = np.arange(len(windows) * POINTS)
    time = index * STEP
    phase = index % POINTS
    mode = np.array(windows, dtype=object)[index // POINTS]
    inside = lambda span: (phase >= round(span[0] / STEP)) & (phase < round(span[1] / STEP))
    transfer = phase >= round(10e-6 / STEP)
    columns = {}
    for plate, direction in (("top", "up"), ("bot", "down")):
        span = {name: spans.get(f"{plate}_{name}", spans.get(name, default)) for name, default in SPANS.items()}
        pulled = mode == direction
        columns[f"{plate}_pull"] = gate(time, pulled & inside(span["pull"]))
        columns[f"{plate}_return"] = pulled & inside(span["ret"])
        columns[f"{plate}_ref"] = ~transfer & ~(pulled & inside(span["ref_open"]))
    data = {
        "top_pull": columns["top_pull"], "bot_pull": columns["bot_pull"],
        "top_ref_b": gate(time, columns["top_ref"], active_high=False), "bot_ref": gate(time, columns["bot_ref"]),
        "top_return_b": gate(time, columns["top_return"], active_high=False),
        "bot_return": gate(time, columns["bot_return"]),
        "pt": gate(time, transfer), "pt_b": gate(time, transfer, active_high=False),
    }
    return {name: (time, data[name]) for name in modes.COLUMNS}


def uneven(data, every=250):
    """The record on the points either side of every gate edge and on every 250th point between."""
    time = data["top_pull"][0]
    keep = np.arange(time.size) % every == 0
    for _, value in data.values():
        edge = value[1:] != value[:-1]
        keep[:-1] |= edge
        keep[1:] |= edge
    return {name: (time[keep], value[keep]) for name, (_, value) in data.items()}


def test_known_answer():
    found = modes.figures(record(["off", "up", "down", "off", "up"]), VDD, start=PERIOD)
    assert found["pull_count"] == 3
    assert found["pull_ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert found["plates_at_vss_max"] == 1
    # the reference opens 40 ns before the pull and the return closes 40 ns after it
    assert found["vss_gap_min_ns"] == pytest.approx(40, abs=2)


def test_known_answer_on_an_uneven_grid():
    found = modes.figures(uneven(record(["off", "up", "down", "off", "up"])), VDD, start=PERIOD)
    assert found["pull_count"] == 3
    assert found["pull_ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert found["plates_at_vss_max"] == 1
    assert found["vss_gap_min_ns"] == pytest.approx(40, abs=1e-3)


def test_crossings_on_an_uneven_grid():
    # each gate crosses its threshold a fifth of the way from its open level, at 1.6 and 8.2 ns
    time = np.array([0.0, 1.0, 4.0, 5.0, 9.0, 10.0]) * 1e-9
    gate = np.array([0.0, 0.0, 5.0, 5.0, 0.0, 0.0])
    assert np.array(modes.intervals(time, gate, 1.0, True)) == pytest.approx(np.array([[1.6e-9, 8.2e-9]]))
    assert np.array(modes.intervals(time, VDD - gate, 4.0, False)) == pytest.approx(np.array([[1.6e-9, 8.2e-9]]))


def test_intervals_open_at_either_end():
    time = np.arange(6) * 1e-9
    gate = np.array([5.0, 5.0, 0.0, 0.0, 5.0, 5.0])
    found = modes.intervals(time, gate, VDD / 2, True)
    assert np.array(found) == pytest.approx(np.array([[0.0, 1.5e-9], [3.5e-9, 5e-9]]))


def test_pull_open_at_the_record_end():
    data = record(["off", "up", "up"])
    end = 2 * PERIOD + 2e-6
    data = {name: (time[time < end], value[time < end]) for name, (time, value) in data.items()}
    found = modes.figures(data, VDD, start=PERIOD)
    assert found["pull_count"] == 2
    # the cut pull runs from its crossing 169.5 ns into the period to the last point at 1999 ns,
    # and a whole one ends at 3499.5 ns
    assert found["pull_ratio_min"] == pytest.approx((1999 - 169.5) / (3499.5 - 169.5), rel=1e-6)


def test_short_gap_is_the_smallest():
    found = modes.figures(record(["off", "up", "down"], ret=(3.51e-6, 8.0e-6)), VDD, start=PERIOD)
    assert found["vss_gap_min_ns"] == pytest.approx(10, abs=2)


@pytest.mark.parametrize("span, short", [("top_ret", (3.51e-6, 8.0e-6)), ("bot_ret", (3.51e-6, 8.0e-6)),
                                         ("top_ref_open", (0.16e-6, 8.0e-6)), ("bot_ref_open", (0.16e-6, 8.0e-6))])
def test_short_gap_on_one_plate(span, short):
    found = modes.figures(record(["off", "up", "down"], **{span: short}), VDD, start=PERIOD)
    assert found["vss_gap_min_ns"] == pytest.approx(10, abs=1e-3)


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


def test_first_period_is_skipped():
    # both plates sit at vss in the first period, as they can before the clock has run once
    data = record(["up", "up", "down"])
    time, top_pull = data["top_pull"]
    data["bot_pull"] = (time, np.where(time < PERIOD, top_pull, data["bot_pull"][1]))
    found = modes.figures(data, VDD, start=PERIOD)
    assert found["pull_count"] == 2
    assert found["plates_at_vss_max"] == 1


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
