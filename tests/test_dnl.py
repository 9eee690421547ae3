import pytest

from dowsecv import dnl


def table(bit4_units=16.0, unit=20e-15, parasitic=0.0):
    weights = [1, 2, 4, 8, bit4_units]
    return {code: parasitic + unit * sum(w for bit, w in enumerate(weights) if code >> bit & 1)
            for code in range(32)}


def write(tmp_path, values, extra=""):
    path = tmp_path / "trim_charge.dat"
    path.write_text("".join(f"{code} {value:.6e}\n" for code, value in values.items()) + extra)
    return path


def test_ideal_array(tmp_path):
    assert dnl.linearity(dnl.read_codes(write(tmp_path, table()))) == (pytest.approx(0, abs=1e-9), True)


def test_short_msb():
    worst, monotonic = dnl.linearity(table(bit4_units=15.5))
    lsb = 2 * 30.5 * 20e-15 / 62
    assert worst == pytest.approx(1 - 10e-15 / lsb, rel=1e-6)
    assert monotonic


def test_long_msb_is_worst_the_other_way():
    worst, monotonic = dnl.linearity(table(bit4_units=16.5))
    lsb = 2 * 31.5 * 20e-15 / 62
    assert worst == pytest.approx(30e-15 / lsb - 1, rel=1e-6)
    assert monotonic


def test_non_monotonic():
    worst, monotonic = dnl.linearity(table(bit4_units=14.0))
    assert not monotonic
    assert worst > 1


def test_order_in_file_does_not_matter(tmp_path):
    values = table(bit4_units=15.5)
    shuffled = dict(sorted(values.items(), key=lambda item: (item[0] * 7) % 32))
    assert dnl.linearity(dnl.read_codes(write(tmp_path, shuffled))) == dnl.linearity(values)


@pytest.mark.parametrize("extra", ["31 4e-13\n", "7 x\n", "40 1e-15\n", "3\n"])
def test_garbled_table(tmp_path, extra):
    with pytest.raises(ValueError):
        dnl.read_codes(write(tmp_path, table(), extra))


def test_missing_code(tmp_path):
    values = table()
    del values[9]
    with pytest.raises(ValueError):
        dnl.read_codes(write(tmp_path, values))


def test_main_prints(tmp_path, capsys):
    dnl.main([str(write(tmp_path, table(bit4_units=15.5)))])
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("dnl_max_lsb = 0.49")
    assert out[1] == "monotonic = 1"
