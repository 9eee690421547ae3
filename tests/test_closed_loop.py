import math

import numpy as np
import pytest

from dowsecv import closed_loop
from dowsecv.ngspice import SimulationError

PERIOD = 16e-6
PROOF_MASS = 3.2e-6
GRAVITY = 9.80665


def line(n, impulse=0.0, on=0, down=0, valid=0, word=0):
    return f"@@period {n} 32768 1 {down} {valid} {word} 2097152 {impulse:.9e} {on} {down}"


def test_record_round_trip():
    lines = [line(1, 1e-12), line(2, -2e-12, on=1, down=1), "@@done"]
    record = closed_loop.read_record(lines, 2)
    assert record["impulse"][1] == pytest.approx(-2e-12)
    assert record["window_down"][1] == 1 and record["code"][0] == 32768


@pytest.mark.parametrize("lines, periods", [
    ([line(1), line(2)], 2),                          # no @@done
    ([line(1), "@@done"], 2),                         # a period missing
    ([line(1), line(3), "@@done"], 2),                # out of order
    ([line(1), line(2) + " 7", "@@done"], 2),         # extra column
    ([line(1).replace("32768", "x"), "@@done"], 1),   # garbled value
    ([line(1, 1e-12).replace("1.000000000e-12", "nan"), "@@done"], 1),
])
def test_bad_records_fail(lines, periods):
    with pytest.raises(SimulationError):
        closed_loop.read_record(lines, periods)


def windows(up, down, count=40):
    rows = []
    for n in range(1, count + 1):
        pulled_down = n % 2 == 0
        rows.append(line(n, down if pulled_down else up, on=1, down=int(pulled_down)))
    return closed_loop.read_record(rows + ["@@done"], count)


def test_full_scale_is_half_the_up_down_difference():
    # 0.2 g of force for a whole period either way, on top of a fixed 5 % offset force
    force = 0.2 * PROOF_MASS * GRAVITY * PERIOD
    record = windows(1.05 * force, -0.95 * force)
    assert closed_loop.full_scale(record, PERIOD, PROOF_MASS, GRAVITY) == pytest.approx(0.2)


def test_full_scale_sign_follows_the_up_window():
    force = 0.2 * PROOF_MASS * GRAVITY * PERIOD
    record = windows(-force, force)
    assert closed_loop.full_scale(record, PERIOD, PROOF_MASS, GRAVITY) == pytest.approx(-0.2)


def test_full_scale_needs_both_directions():
    rows = [line(n, 1e-10, on=1, down=0) for n in range(1, 41)]
    with pytest.raises(SimulationError):
        closed_loop.full_scale(closed_loop.read_record(rows + ["@@done"], 40), PERIOD, PROOF_MASS, GRAVITY)


def test_words_are_the_valid_ones_after_the_start():
    rows = [line(n, valid=int(n % 32 == 0), word=n * 1024) for n in range(1, 129)]
    record = closed_loop.read_record(rows + ["@@done"], 128)
    assert list(closed_loop.words(record, 40)) == [64 * 1024 / 2 ** 18, 96 * 1024 / 2 ** 18, 0.5]


def test_band_density_of_white_noise():
    rate = 2000.0
    density = 3e-3
    values = np.random.default_rng(4).standard_normal(2 ** 15) * density * math.sqrt(rate / 2)
    assert closed_loop.band_density(values, rate) == pytest.approx(density, rel=0.1)


def test_band_density_sees_only_the_band():
    rate = 2000.0
    time = np.arange(2 ** 14) / rate
    outside = np.sin(2 * np.pi * 600 * time) + 5.0
    noise = np.random.default_rng(5).standard_normal(len(time)) * 1e-3
    assert closed_loop.band_density(outside + noise, rate) == pytest.approx(
        closed_loop.band_density(noise, rate), rel=0.2)


def test_tone_amplitude_and_rest():
    count = 4096
    phase = 2 * np.pi * 21 * np.arange(count) / count
    rest = np.random.default_rng(6).standard_normal(count) * 0.01
    amplitude, left = closed_loop.tone(3.0 * np.sin(phase + 0.4) + 7.0 + rest, 21)
    assert amplitude == pytest.approx(3.0, rel=1e-3)
    assert np.std(left) == pytest.approx(np.std(rest), rel=0.05)


def test_harmonic_picks_the_largest():
    count = 1024
    phase = 2 * np.pi * 21 * np.arange(count) / count
    values = np.sin(phase) + 1e-3 * np.sin(2 * phase) + 1e-2 * np.sin(5 * phase)
    assert closed_loop.harmonic_dbc(values, 21) == pytest.approx(-40.0, abs=0.01)
    values = np.sin(phase) + 1e-2 * np.sin(2 * phase) + 1e-3 * np.sin(5 * phase)
    assert closed_loop.harmonic_dbc(values, 21) == pytest.approx(-40.0, abs=0.01)


def test_harmonics_past_the_band_are_left_out():
    count = 1024
    phase = 2 * np.pi * 21 * np.arange(count) / count
    values = np.sin(phase) + 1e-4 * np.sin(2 * phase) + 0.1 * np.sin(7 * phase)
    assert closed_loop.harmonic_dbc(values, 21) == pytest.approx(-80.0, abs=0.05)


def test_recovery_time():
    undisturbed = np.zeros(100)
    disturbed = undisturbed.copy()
    disturbed[:30] = 2.5
    disturbed[30:36] = 0.05          # six words off after the end at word 30
    # the running mean over 8 words stays above 1 % until the window holds at most one of them
    recovery = closed_loop.recovery_time(disturbed, undisturbed, 0.5e-3, 30)
    last_bad = 35 + closed_loop.RECOVERY_WORDS - 1 - 1
    assert recovery == pytest.approx((last_bad + 1 - 30) * 0.5e-3)


def test_recovery_is_zero_when_undisturbed():
    values = np.random.default_rng(7).standard_normal(200) * 1e-3
    assert closed_loop.recovery_time(values, values, 0.5e-3, 20) == 0


def test_recovery_that_never_comes_fails():
    undisturbed = np.zeros(100)
    with pytest.raises(SimulationError):
        closed_loop.recovery_time(undisturbed + 0.1, undisturbed, 0.5e-3, 30)
