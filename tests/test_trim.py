import random

import pytest

from dowsecv import trim
from dowsecv.ngspice import SimulationError
from dowsecv.trim import Point, read_points

UNIT = 20e-15
STEP = 34.1e-15


def synthetic(imbalance=300e-15, mim=1.0, right_gain=20, sign=1.0):
    """Ideal transfer: sensitivity is exactly 500 mV/pF at right_gain, offset cancels at one code."""
    def c_f(gain):
        return (trim.BASE_STEPS + gain) * STEP * mim

    k = trim.TARGET * c_f(right_gain) / 2.5

    def measure_many(points):
        return {point: sign * 2.5 * k * (imbalance + point.deflection + point.offset * UNIT * mim) / c_f(point.gain)
                for point in points}
    return measure_many


def test_known_answer():
    result = trim.trim(synthetic())
    assert result.offset_code == -15
    assert result.gain_code == 20
    assert result.offset_before == pytest.approx(2.5 * 300e-15 * trim.TARGET / 2.5 *
                                                 (trim.BASE_STEPS + 20) / (trim.BASE_STEPS + 16), rel=1e-9)
    assert result.sensitivity == pytest.approx(trim.TARGET, rel=1e-9)


def test_opposite_imbalance_adds():
    result = trim.trim(synthetic(imbalance=-300e-15))
    assert result.offset_code == 15
    assert result.gain_code == 20


def test_gain_window_ends():
    assert trim.trim(synthetic(right_gain=2)).gain_code == 2
    assert trim.trim(synthetic(right_gain=30)).gain_code == 30


def test_low_mim_needs_more_gain_code():
    result = trim.trim(synthetic(mim=0.9, right_gain=20))
    assert result.gain_code == 20
    assert result.offset_code == -17   # 300 fF of 18 fF units rounds to 17


def test_either_order():
    base = synthetic(imbalance=170e-15, right_gain=7)

    def reversed_order(points):
        values = base(points)
        return dict(reversed(list(values.items())))

    def shuffled(points):
        items = list(base(points).items())
        random.Random(3).shuffle(items)
        return dict(items)

    expected = trim.trim(base)
    for measure in (reversed_order, shuffled):
        result = trim.trim(measure)
        assert (result.offset_code, result.gain_code) == (expected.offset_code, expected.gain_code)
    assert expected.offset_code in (-8, -9)


def test_missing_result_stops():
    base = synthetic()

    def lossy(points):
        values = base(points)
        values.pop(points[-1])
        return values

    with pytest.raises(SimulationError):
        trim.trim(lossy)


def test_ladder_from_synthetic():
    fit = trim.ladder(synthetic(right_gain=20), -15, 20)
    assert fit.sensitivity == pytest.approx(trim.TARGET, rel=1e-9)
    assert fit.offset == pytest.approx(0, abs=1e-12)
    assert fit.nonlinearity == pytest.approx(0, abs=1e-9)


def test_read_points():
    lines = ["junk\n", "@@point offset=-15 gain=20 deflection=1 held=3.0 prior=3.0004\n",
             "@@point offset=-15 gain=20 deflection=-1 held=2.0 prior=2.0\n"]
    result = read_points(lines, settle=1e-3)
    assert result == {Point(-15, 20, 1e-12): 3.0, Point(-15, 20, -1e-12): 2.0}


@pytest.mark.parametrize("line", ["@@point offset=-15 gain=20 deflection=1 held=abc prior=3.0\n",
                                  "@@point offset=-15 gain=20 deflection=1 held=\n",
                                  "@@point offset=-15 gain=20 deflection=1 held=nan prior=nan\n"])
def test_garbled_point_fails(line):
    with pytest.raises(SimulationError):
        read_points([line], settle=1e-3)


def test_unsettled_point_fails():
    with pytest.raises(SimulationError):
        read_points(["@@point offset=0 gain=16 deflection=0 held=2.6 prior=2.59\n"], settle=1e-3)
