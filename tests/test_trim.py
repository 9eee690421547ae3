import random

import pytest

from dowsecv import trim
from dowsecv.ngspice import SimulationError
from dowsecv.trim import Point, read_points, read_rungs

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


def rungs_of(measure_many, memory=0.0):
    """One ladder transient from a synthetic transfer; each first sample keeps `memory` of the last step."""
    def measure_rungs(offset, gain):
        values = measure_many([Point(offset, gain, x) for x in trim.LADDER])
        last = [values[Point(offset, gain, x)] for x in trim.LADDER]
        rungs = {trim.LADDER[0]: (last[0], last[0])}
        for index in range(1, len(last)):
            step = last[index] - last[index - 1]
            rungs[trim.LADDER[index]] = (last[index] - memory * step, last[index])
        return rungs
    return measure_rungs


def test_ladder_from_synthetic():
    fit, memory = trim.ladder(rungs_of(synthetic(right_gain=20)), -15, 20)
    assert fit.sensitivity == pytest.approx(trim.TARGET, rel=1e-9)
    assert fit.offset == pytest.approx(0, abs=1e-12)
    assert fit.nonlinearity == pytest.approx(0, abs=1e-9)
    assert memory == pytest.approx(0, abs=1e-12)


def test_ladder_memory_known_answer():
    _, memory = trim.ladder(rungs_of(synthetic(right_gain=20), memory=0.058), -15, 20)
    assert memory == pytest.approx(-0.058, rel=1e-9)


def test_ladder_missing_rung():
    def short(offset, gain):
        rungs = rungs_of(synthetic())(offset, gain)
        del rungs[2e-12]
        return rungs
    with pytest.raises(SimulationError):
        trim.ladder(short, -15, 20)


def test_fractional_code_printed_with_the_result():
    result = trim.trim(synthetic(right_gain=20))
    assert result.gain_fraction == pytest.approx(20, abs=1e-9)


@pytest.mark.parametrize("right_gain", [-0.6, 31.6, 40])
def test_gain_outside_window_fails(right_gain):
    with pytest.raises(trim.TrimRangeError, match="outside the window"):
        trim.trim(synthetic(right_gain=right_gain))


@pytest.mark.parametrize("right_gain", [-0.4, 31.4])
def test_gain_at_window_edges(right_gain):
    result = trim.trim(synthetic(right_gain=right_gain))
    assert result.gain_code == round(right_gain)
    assert result.gain_fraction == pytest.approx(right_gain, abs=1e-9)


def test_ladder_profile_applies_every_rung_in_a_reset_half():
    words = trim.ladder_profile().split()
    levels = [word for word in words[1::2]]
    assert levels[0] == "{-2*ladder}" and levels[-1] == "{2*ladder}"
    assert words[2] == "{3*period+2u}" and words[-2] == "{12*period+2u+100n}"


def test_read_rungs():
    lines = ["@@rung deflection=-1 first=2.0 last=2.001 prior=2.001\n", "noise\n",
             "@@rung deflection=1 first=3.0 last=3.0 prior=3.0003\n"]
    assert read_rungs(lines, settle=1e-3) == {-1e-12: (2.0, 2.001), 1e-12: (3.0, 3.0)}


@pytest.mark.parametrize("lines", [["@@rung deflection=1 first=3.0 last=3.0\n"],
                                   ["@@rung deflection=1 first=x last=3.0 prior=3.0\n"],
                                   ["@@rung deflection=1 first=3.0 last=3.0 prior=3.1\n"],
                                   ["@@rung deflection=1 first=3.0 last=3.0 prior=3.0\n"] * 2])
def test_bad_rungs_fail(lines):
    with pytest.raises(SimulationError):
        read_rungs(lines, settle=1e-3)


def test_read_points():
    lines = ["junk\n", "@@point offset=-15 gain=20 deflection=1 held=3.0 prior=3.0004\n",
             "@@point offset=-15 gain=20 deflection=-1 held=2.0 prior=2.0\n"]
    result = read_points(lines, settle=1e-3)
    assert result == {Point(-15, 20, 1e-12): 3.0, Point(-15, 20, -1e-12): 2.0}


@pytest.mark.parametrize("line, message", [
    ("@@point offset=-15 gain=20 deflection=1 held=abc prior=3.0\n", "unparsable value 'abc'"),
    ("@@point offset=-15 gain=20 deflection=1 held=\n", "garbled point line"),
    ("@@point offset=-15 gain=20 deflection=1 held=nan prior=nan\n", "value 'nan' is not finite"),
])
def test_garbled_point_fails(line, message):
    with pytest.raises(SimulationError, match=message):
        read_points([line], settle=1e-3)


def test_unsettled_point_fails():
    with pytest.raises(SimulationError):
        read_points(["@@point offset=0 gain=16 deflection=0 held=2.6 prior=2.59\n"], settle=1e-3)


def counting(measure_many):
    calls = []

    def measure(points):
        calls.append(list(points))
        return measure_many(points)
    return measure, calls


@pytest.mark.parametrize("point", [Point(32, 16, 0.0), Point(-32, 16, 0.0), Point(0, -1, 0.0),
                                   Point(0, 32, 0.0), Point(2.5, 16, 0.0)])
def test_code_outside_range_is_refused_before_measuring(point):
    measure, calls = counting(synthetic())
    with pytest.raises(trim.CodeRangeError):
        trim.Measurements(measure).get(Point(0, 16, 0.0), point)
    assert calls == []


def test_codes_at_range_ends_are_measured():
    measure, calls = counting(synthetic())
    trim.Measurements(measure).get(Point(31, 0, 0.0), Point(-31, 31, 0.0))
    assert len(calls) == 1


def test_ladder_refuses_code_outside_range():
    measure, calls = counting(synthetic())
    with pytest.raises(trim.CodeRangeError):
        trim.ladder(rungs_of(measure), -15, 32)
    assert calls == []


def residual_mv(imbalance, code):
    """Output of synthetic() at gain 16 and the given offset code, mV."""
    return 1e3 * trim.TARGET * (imbalance + code * UNIT) * (trim.BASE_STEPS + 20) / (trim.BASE_STEPS + 16)


@pytest.mark.parametrize("imbalance, code", [(700e-15, -31), (625e-15, -31), (-700e-15, 31)])
def test_imbalance_beyond_offset_range_stops(imbalance, code):
    with pytest.raises(trim.OffsetRangeError) as error:
        trim.trim(synthetic(imbalance=imbalance))
    message = str(error.value)
    assert f"best code {code:+d} " in message
    assert f"{residual_mv(imbalance, code):+.2f} mV" in message
    assert f"{residual_mv(imbalance, 0):+.2f} mV at code 0" in message


@pytest.mark.parametrize("imbalance, code", [(615e-15, -31), (-615e-15, 31), (605e-15, -30)])
def test_imbalance_at_offset_range_end_is_trimmed(imbalance, code):
    assert trim.trim(synthetic(imbalance=imbalance)).offset_code == code
