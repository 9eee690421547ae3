from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

from dowsecv import noise
from dowsecv.raw import read_raw

DT = 6e-6
LOW, HIGH = 10.0, 100e6


def white_and_flicker(frequency, white, corner):
    return white * (1 + corner / frequency)


def test_white_plus_flicker_known_answer():
    frequency = np.geomspace(LOW, HIGH, 141)

    # the 10 MHz corner puts 47 % of the integral in the flicker term, 1.7624e-6 of 3.7624e-6 V^2,
    # as a lobe-by-lobe quadrature of 4 sin^2(pi f dt) / f also gives
    white, corner = 1e-14, 10e6
    a = np.pi * DT
    white_part = 2 * (HIGH - LOW) - (np.sin(2 * a * HIGH) - np.sin(2 * a * LOW)) / (2 * a)
    flicker_part = 2 * (np.log(HIGH / LOW) - (sici(2 * a * HIGH)[1] - sici(2 * a * LOW)[1]))
    expected = white * white_part + white * corner * flicker_part
    assert expected == pytest.approx(3.7624e-6, rel=1e-4, abs=0)
    assert white * corner * flicker_part / expected == pytest.approx(0.468, abs=1e-3)

    result = noise.cds_integral(frequency, white_and_flicker(frequency, white, corner), DT)
    assert result == pytest.approx(expected, rel=1e-3, abs=0)


def test_folded_density_adds_kt_over_c():
    frequency = np.geomspace(LOW, HIGH, 41)
    quiet = np.full_like(frequency, 1e-40)
    density = noise.folded_density(frequency, quiet, 0.84, 62.5e3, DT, 300.0, 19e-12, 2e-12)
    assert density == pytest.approx((2 / 62.5e3) * noise.BOLTZMANN * 300.0 / 2e-12, rel=1e-6, abs=0)


def test_adc_capacitance_above_island_fails():
    frequency = np.geomspace(LOW, HIGH, 41)
    with pytest.raises(ValueError):
        noise.folded_density(frequency, np.ones_like(frequency), 0.84, 62.5e3, DT, 300.0, 2e-12, 19e-12)


def vectors_with(term_values):
    frequency = np.geomspace(LOW, HIGH, 5)
    vectors = {"frequency": frequency, "onoise_spectrum": np.ones(5),
               "onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5": np.ones(5)}
    vectors.update({name: np.full(5, value) for name, value in term_values.items()})
    return vectors


SWITCH = "onoise.m.xdut.xs.msky130_fd_pr__nfet_g5v0d10v5.id"


def test_negative_switch_term_replaced():
    vectors = vectors_with({"onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id": 2e-15, SWITCH: -3e-16,
                            "onoise.m.xdut.xs.msky130_fd_pr__nfet_g5v0d10v5": 1.0})
    transfer = np.full(5, 1e6)
    total, replaced, missing, strays = noise.spectrum(vectors, {"xdut.xs": (transfer, 1e-3)}, 300.0)
    assert replaced == ["xdut.xs"] and missing == [] and strays == []
    assert total == pytest.approx(2e-15 + 4 * noise.BOLTZMANN * 300.0 * 1e-3 * 1e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("value", [-3e-16, float("nan")])
def test_large_unlisted_negative_or_nan_fails(value):
    with pytest.raises(ValueError):
        noise.spectrum(vectors_with({"onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id": 1e-15, SWITCH: value}),
                       {}, 300.0)


def test_small_stray_taken_at_magnitude():
    vectors = vectors_with({"onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id": 1e-15, SWITCH: -2e-18})
    total, replaced, missing, strays = noise.spectrum(vectors, {}, 300.0)
    assert total == pytest.approx(1.002e-15, rel=1e-9, abs=0)
    assert strays == ["xdut.xs"]


def test_negative_resistor_term_fails():
    with pytest.raises(ValueError):
        noise.spectrum(vectors_with({"onoise_r.xr.rbody_thermal": -1e-20,
                                     "onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id": 1e-15}), {}, 300.0)


def test_device_sums_are_not_counted_twice():
    vectors = vectors_with({"onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id": 2e-15,
                            "onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.1overf": 1e-15,
                            "onoise_r.xr.rbody": 5.0, "onoise_r.xr.rbody_thermal": 4e-16})
    total, _, _, _ = noise.spectrum(vectors, {}, 300.0)
    assert total == pytest.approx(3.4e-15, rel=1e-9, abs=0)


def test_band_not_covered():
    frequency = np.geomspace(100.0, HIGH, 41)
    with pytest.raises(ValueError):
        noise.cds_integral(frequency, np.ones_like(frequency), DT)


CASES = Path(__file__).parent / "cases"


def test_raw_reader():
    vectors = read_raw(CASES / "noise_small.txt")
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id"]
    assert vectors["frequency"][1] == 100.0
    assert np.isnan(vectors["onoise.m.xa.msky130_fd_pr__nfet_g5v0d10v5.id"][2])


@pytest.mark.parametrize("name", ["noise_truncated.txt", "noise_garbled.txt"])
def test_raw_reader_refuses(name):
    with pytest.raises(ValueError):
        read_raw(CASES / name)


RUN = CASES / "noise_run"


def flicker_part(dt, low, high):
    a = np.pi * dt
    return 2 * (np.log(high / low) - (sici(2 * a * high)[1] - sici(2 * a * low)[1]))


def white_part(dt, low, high):
    a = np.pi * dt
    return 2 * (high - low) - (np.sin(2 * a * high) - np.sin(2 * a * low)) / (2 * a)


def printed(text, name):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith(name + " =")]
    assert len(values) == 1
    return float(values[0])


def test_input_noise_known_answer(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_FCLK", "62500")
    noise.main([str(RUN), "--noise", "noise.txt", "--log", "run.txt"])
    output = capsys.readouterr().out
    kelvin, fs, dt = 398.15, 62.5e3, 5.871e-6
    white, corner = 2e-17, 2e6
    continuous = white * white_part(dt, LOW, HIGH) + white * corner * flicker_part(dt, LOW, HIGH)
    density = 0.8412 ** 2 * (2 / fs) * continuous + (2 / fs) * noise.BOLTZMANN * kelvin / 2.215e-12
    assert printed(output, "output_noise_uv_rthz") == pytest.approx(np.sqrt(density) * 1e6, rel=1e-3)
    assert printed(output, "input_noise_af_rthz") == pytest.approx(np.sqrt(density) / 437.5e9 * 1e18, rel=1e-3)


def test_read_figures():
    figures = noise.read_figures(RUN / "run.txt", noise.DECK_FIGURES)
    assert figures == {"referral_gain_mv_per_pf": 437.5, "k": 0.8412, "dt_us": 5.871,
                       "c_island_pf": 19.35, "c_adc_pf": 2.215}


@pytest.mark.parametrize("name", ["noise_log_missing.txt", "noise_log_garbled.txt", "noise_log_nan.txt",
                                  "noise_log_repeated.txt"])
def test_read_figures_refuses(name):
    with pytest.raises(ValueError):
        noise.read_figures(CASES / name, noise.DECK_FIGURES)


@pytest.mark.parametrize("temp, fclk", [(None, "62500"), ("125", None), ("125", "62.5k")])
def test_corner_without_temperature_or_clock_fails(monkeypatch, temp, fclk):
    for name, value in (("SIGNOFF_TEMP", temp), ("SIGNOFF_FCLK", fclk)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit):
        noise.main([str(RUN), "--noise", "noise.txt", "--log", "run.txt"])


def test_log_without_figures_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_FCLK", "62500")
    with pytest.raises(SystemExit):
        noise.main([str(RUN), "--noise", "noise.txt", "--log", "noise.txt"])


NETLIST = """.subckt cap_array vdd vss mass ota_out gain4
X0 gain_plate1 gain1 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 w=0.42 l=0.5
X7 ota_out gain4 gain_plate4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 w=1 l=0.5
X8 gain_plate4 gain4_b ota_out vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=0.5
X9 mass gain_plate4 sky130_fd_pr__cap_mim_m3_1 l=16.37 w=16.37
X12 gain_plate0 gain0_b
+ vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
"""


def test_switch_found_by_its_nets_in_either_order():
    cells = noise.subcircuits(NETLIST)
    key = "xdut.xcore.xarray~cap_array~gain_plate4~ota_out~gain4"
    assert noise.resolve_switch(key, cells) == "xdut.xcore.xarray.x7"
    assert noise.resolve_switch("xdut.xcore.xarray~cap_array~vss~gain_plate0~gain0_b", cells) == "xdut.xcore.xarray.x12"


@pytest.mark.parametrize("key", ["xdut.xcore.xarray~cap_array~gain_plate4~ota_out~gain3",
                                 "xdut.xcore.xarray~cap_array~gain_plate4~vss~gain4",
                                 "xdut.xcore.xarray~other~gain_plate4~ota_out~gain4",
                                 "xdut.xcore.xarray~cap_array~gain_plate4~ota_out"])
def test_switch_not_found_or_garbled_fails(key):
    with pytest.raises(ValueError):
        noise.resolve_switch(key, noise.subcircuits(NETLIST))


def test_two_matching_switches_fail():
    doubled = NETLIST.replace(".ends", "X20 gain_plate4 gain4 ota_out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends")
    with pytest.raises(ValueError, match="2 nfets"):
        noise.resolve_switch("xdut.xcore.xarray~cap_array~gain_plate4~ota_out~gain4", noise.subcircuits(doubled))
