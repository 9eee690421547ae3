import numpy as np
import pytest

from dowsecv import settle

PERIOD = 16e-6


def approach(start_error, final=2.5, count=12, factor=0.05):
    edges = np.arange(1, count + 1) * PERIOD
    return edges, final + start_error * factor ** np.arange(count)


def test_known_settling():
    edges, samples = approach(1.0)
    # errors 1, 0.05, 2.5e-3: the third sample is the first inside 5 mV
    assert settle.settle_time(0.0, edges, samples, 5e-3) == pytest.approx(3 * PERIOD)


def test_late_start_counts_from_supply():
    edges, samples = approach(-1.0)
    assert settle.settle_time(10e-6, edges, samples, 5e-3) == pytest.approx(3 * PERIOD - 10e-6)


def test_glitch_after_settling_counts():
    edges, samples = approach(1.0)
    samples[6] += 0.01
    assert settle.settle_time(0.0, edges, samples, 5e-3) == pytest.approx(8 * PERIOD)


def test_never_settles():
    edges = np.arange(1, 13) * PERIOD
    samples = 2.5 + 0.1 * (-1.0) ** np.arange(12)
    with pytest.raises(ValueError):
        settle.settle_time(0.0, edges, samples, 5e-3)


def test_held_samples_outside_record():
    with pytest.raises(ValueError):
        settle.held_samples([0, 1e-6], [0, 1], [2e-6])


def test_garbled_record(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 0 0 2.5\n1e-6 5 1e-6\n")
    with pytest.raises(ValueError):
        settle.read_columns(path, 2)
