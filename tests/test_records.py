import shutil
from pathlib import Path

import numpy as np
import pytest

from dowsecv import noise, records

CASES = Path(__file__).parent / "cases"
RUN = CASES / "noise_run"
LIMITS = CASES / "records_noise" / "limits.toml"
LOW, HIGH = 10.0, 100e6
K, FS, DT, KELVIN = 0.84, 62.5e3, 6e-6, 300.0
C_ISLAND, C_ADC = 19e-12, 2e-12


def white_part(dt, low, high):
    a = np.pi * dt
    return 2 * (high - low) - (np.sin(2 * a * high) - np.sin(2 * a * low)) / (2 * a)


def band_average(psd, k=K, fs=FS):
    frequency = np.geomspace(LOW, HIGH, 141)
    outputs = np.linspace(LOW, fs / 2, 4001)
    return records.folded_spectrum(frequency, psd(frequency), k, fs, DT, KELVIN, C_ISLAND, C_ADC, outputs).mean()


def white(frequency):
    return np.full_like(frequency, 1e-14)


def white_expected():
    return K * K * (2 / FS) * 1e-14 * white_part(DT, LOW, HIGH) + (2 / FS) * noise.BOLTZMANN * KELVIN / C_ADC


def test_white_band_average_known_answer():
    frequency = np.geomspace(LOW, HIGH, 141)
    flat = noise.folded_density(frequency, white(frequency), K, FS, DT, KELVIN, C_ISLAND, C_ADC)
    assert band_average(white) == pytest.approx(white_expected(), rel=0.01, abs=0)
    assert band_average(white) == pytest.approx(flat, rel=0.01, abs=0)


@pytest.mark.parametrize("k, fs", [(2 * K, FS), (K, 2 * FS)])
def test_white_band_average_catches_factor_of_two(k, fs):
    assert band_average(white, k, fs) != pytest.approx(white_expected(), rel=0.01, abs=0)


def test_quiet_spectrum_leaves_kt_over_c():
    frequency = np.geomspace(LOW, HIGH, 41)
    folded = records.folded_spectrum(frequency, np.full_like(frequency, 1e-40), K, FS, DT, KELVIN, C_ISLAND, C_ADC,
                                     [LOW, 1e3, FS / 2])
    assert folded == pytest.approx((2 / FS) * noise.BOLTZMANN * KELVIN / C_ADC, rel=1e-6, abs=0)


def test_flicker_suppressed_by_cds():
    frequency = np.geomspace(LOW, HIGH, 141)
    flicker = 1e-8 / frequency
    folded = records.folded_spectrum(frequency, flicker, K, FS, DT, KELVIN, C_ISLAND, C_ADC, [LOW])[0]
    assert folded < 0.02 * K * K * flicker[0]


@pytest.mark.parametrize("output", [5.0, FS / 2 * 1.001, 0.0, -100.0])
def test_output_outside_band_fails(output):
    frequency = np.geomspace(LOW, HIGH, 141)
    with pytest.raises(ValueError):
        records.folded_spectrum(frequency, white(frequency), K, FS, DT, KELVIN, C_ISLAND, C_ADC, [100.0, output])


@pytest.mark.parametrize("low, high", [(100.0, HIGH), (LOW, 10e6)])
def test_spectrum_not_covering_band_fails(low, high):
    frequency = np.geomspace(low, high, 141)
    with pytest.raises(ValueError):
        records.folded_spectrum(frequency, white(frequency), K, FS, DT, KELVIN, C_ISLAND, C_ADC, [100.0])


def test_corner_conditions():
    assert records.corner_conditions(LIMITS, "ff_hot") == (pytest.approx(398.15), 62.5e3)
    assert records.corner_conditions(LIMITS, "ss_cold") == (pytest.approx(233.15), 62.5e3)
    assert records.noise_limit(LIMITS) == 4


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="0 corners named ss_cold"):
        records.corner_conditions(CASES / "records_noise" / "limits_without_ss_cold.toml", "ss_cold")


def make_runs(folder, monkeypatch, log=RUN / "run.txt"):
    """Three corner folders laid out as signoff sim leaves them, the bench figure from noise.main."""
    for corner in records.CORNERS:
        run = Path(records.noise_run_folder(folder, corner))
        run.mkdir(parents=True)
        shutil.copy(RUN / "noise.txt", run / "noise.raw")
        shutil.copy(log, run / "run.log")
        kelvin, fs = records.corner_conditions(LIMITS, corner)
        monkeypatch.setenv("SIGNOFF_TEMP", str(kelvin - 273.15))
        monkeypatch.setenv("SIGNOFF_FCLK", str(fs))
        with open(run / "post.log", "w") as handle, monkeypatch.context() as patch:
            patch.setattr("sys.stdout", handle)
            noise.main([str(run), "--log", "run.log"])
        (folder / f"{corner}.status").write_text("0\n")


def test_corner_noise_known_answer(tmp_path, monkeypatch):
    make_runs(tmp_path, monkeypatch)
    result = records.corner_noise(records.noise_run_folder(tmp_path, "ff_hot"), 398.15, 62.5e3)
    assert result["frequency"][[0, -1]] == pytest.approx([10.0, 31.25e3])
    assert result["at_100"] * 1e18 == pytest.approx(result["bench"], rel=0.01, abs=0)
    assert result["input"] == pytest.approx(np.sqrt(result["output"]) / 437.5e9, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["noise_log_garbled.txt", "noise_log_missing.txt"])
def test_garbled_or_missing_figure_fails(tmp_path, monkeypatch, name):
    make_runs(tmp_path, monkeypatch)
    run = Path(records.noise_run_folder(tmp_path, "tt"))
    shutil.copy(CASES / name, run / "run.log")
    with pytest.raises(ValueError):
        records.corner_noise(run, 300.15, 62.5e3)


def test_missing_bench_figure_fails(tmp_path, monkeypatch):
    make_runs(tmp_path, monkeypatch)
    run = Path(records.noise_run_folder(tmp_path, "tt"))
    (run / "post.log").unlink()
    with pytest.raises(OSError):
        records.corner_noise(run, 300.15, 62.5e3)


def read_record(path):
    lines = path.read_text().splitlines()
    comments = dict(line[2:].split(": ", 1) for line in lines if line.startswith("# "))
    return comments, [line.split(",") for line in lines if not line.startswith("#")]


def write(tmp_path, limits=LIMITS):
    return records.write_noise_record(tmp_path, limits, "make record-noise", tmp_path / "records", tmp_path / "plots")


def test_record_written(tmp_path, monkeypatch):
    make_runs(tmp_path, monkeypatch)
    assert write(tmp_path) == 0
    comments, rows = read_record(tmp_path / "records" / "noise_spectrum.csv")
    assert comments["record"] == "noise_spectrum" and comments["command"] == "make record-noise"
    assert comments["status"].startswith("tt, ss_cold, ff_hot ran.") and "agrees" in comments["status"]
    assert rows[0] == ["corner", "frequency_hz", "output_uv_rthz", "input_af_rthz"] and len(rows) == 1 + 3 * 60
    _, summary = read_record(tmp_path / "records" / "noise_spectrum.summary.csv")
    assert len(summary) == 1 + 3 * 5
    assert (tmp_path / "plots" / "noise_spectrum.png").stat().st_size > 0


def test_failed_run_recorded(tmp_path, monkeypatch):
    make_runs(tmp_path, monkeypatch)
    (tmp_path / "ss_cold.status").write_text("1\n")
    (tmp_path / "ff_hot.status").unlink()
    assert write(tmp_path) == 1
    comments, rows = read_record(tmp_path / "records" / "noise_spectrum.csv")
    assert comments["status"].startswith("FAILED at ss_cold (signoff sim exited with status 1")
    assert "ff_hot (signoff sim left no exit status" in comments["status"]
    assert len(rows) == 1 + 3 * 60


def test_corner_missing_from_limits_recorded(tmp_path, monkeypatch):
    make_runs(tmp_path, monkeypatch)
    assert write(tmp_path, CASES / "records_noise" / "limits_without_ss_cold.toml") == 1
    comments, rows = read_record(tmp_path / "records" / "noise_spectrum.csv")
    assert "ss_cold (" in comments["status"] and {row[0] for row in rows[1:]} == {"tt", "ff_hot"}


def spectrum(at_100, bench, peak):
    return {"at_100": at_100 * 1e-18, "bench": bench, "input": np.array([1e-18, peak * 1e-18])}


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("worst, other", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_status_names_worst_in_either_order(worst, other, worst_first):
    entries = [(worst, spectrum(0.98, 1.0, 1.8)), (other, spectrum(1.01, 1.0, 1.5))]
    spectra = dict(entries if worst_first else entries[::-1])
    status, held = records.noise_status(spectra, [], 4)
    assert held and f"largest gap -2.00%, at {worst}" in status and f"1.800 aF/rtHz ({worst})" in status


def test_status_gap_beyond_agreement_fails():
    status, held = records.noise_status({"tt": spectrum(1.05, 1.0, 1.5)}, [], 4)
    assert not held and "does NOT agree" in status and "+5.0% at tt" in status
