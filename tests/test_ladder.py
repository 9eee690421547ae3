import pytest

from dowsecv.ladder import fit_ladder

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
