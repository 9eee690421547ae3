import pytest

from dowsecv.ladder import fit_ladder, step_memory

INPUTS = (-2e-12, -1e-12, 0.0, 1e-12, 2e-12)


def ladder(slope, offset, bow):
    return {x: slope * x + offset + bow * (x / 2e-12) ** 2 for x in INPUTS}


def test_line_plus_bow():
    fit = fit_ladder(ladder(0.5e12, 0.01, 4e-3))
    assert fit.sensitivity == pytest.approx(0.5e12, rel=1e-9)
    assert fit.offset == pytest.approx(0.01, rel=1e-9)
    assert fit.intercept == pytest.approx(0.012, rel=1e-9)
    assert fit.nonlinearity == pytest.approx(0.5 * 4e-3 / 2.0, rel=1e-6)


def test_falling_line():
    fit = fit_ladder(ladder(-0.5e12, -0.003, -4e-3))
    assert fit.sensitivity == pytest.approx(-0.5e12, rel=1e-9)
    assert fit.offset == pytest.approx(-0.003, rel=1e-9)
    assert fit.nonlinearity == pytest.approx(1e-3, rel=1e-6)


def test_order_of_points_does_not_matter():
    points = ladder(0.5e12, 0.0, 2e-3)
    assert fit_ladder(dict(reversed(list(points.items())))) == fit_ladder(points)


def test_no_zero_point():
    points = ladder(0.5e12, 0.0, 0.0)
    del points[0.0]
    with pytest.raises(ValueError):
        fit_ladder(points)


def test_flat_or_broken():
    with pytest.raises(ValueError):
        fit_ladder({x: 0.1 for x in INPUTS})
    with pytest.raises(ValueError):
        fit_ladder({**ladder(0.5e12, 0, 0), 1e-12: float("nan")})


def test_memory_known_answer():
    rungs = {0.0: (0.0, 0.0), 1.0: (0.49, 0.5), 2.0: (1.0, 1.0)}
    assert step_memory(rungs, [0.0, 1.0, 2.0]) == pytest.approx(-0.02, rel=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    ((0.497, 0.5), (1.01, 1.0), 0.02),     # shares -0.006, +0.02
    ((0.51, 0.5), (0.997, 1.0), 0.02),     # shares +0.02, -0.006
    ((0.503, 0.5), (0.99, 1.0), -0.02),    # shares +0.006, -0.02
    ((0.49, 0.5), (1.003, 1.0), -0.02),    # shares -0.02, +0.006
])
def test_memory_picks_the_larger_share_in_either_order(first, second, expected):
    rungs = {0.0: (0.0, 0.0), 1.0: first, 2.0: second}
    assert step_memory(rungs, [0.0, 1.0, 2.0]) == pytest.approx(expected, rel=1e-9)


def test_memory_of_a_falling_step_keeps_its_sign():
    rungs = {0.0: (1.0, 1.0), 1.0: (0.51, 0.5)}
    assert step_memory(rungs, [0.0, 1.0]) == pytest.approx(-0.02, rel=1e-9)


def test_memory_needs_every_rung():
    with pytest.raises(ValueError):
        step_memory({0.0: (0.0, 0.0)}, [0.0, 1.0])
    with pytest.raises(ValueError):
        step_memory({0.0: (0.0, 0.0), 1.0: (float("nan"), 0.5)}, [0.0, 1.0])
