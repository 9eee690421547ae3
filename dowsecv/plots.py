"""Datasheet curves from the run folders of a signoff run; writes small PNG files."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .dnl import read_codes, signed_charge  # noqa: E402
from .ladder import fit_ladder  # noqa: E402
from .noise import run_spectrum  # noqa: E402
from . import selftest  # noqa: E402
from .trim import LADDER, read_rungs  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURE = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}
SUPPLY = {"tt": 5.0, "ss_cold": 4.5, "ff_hot": 5.5}
PERIOD = 16e-6
VIEW = "cap_array extracted"


def ladder_points(log, vcom=2.5):
    """The last sample of each rung of the ladder transient in a transfer log."""
    with open(log) as handle:
        rungs = read_rungs(handle, settle=float("inf"))
    if sorted(rungs) != sorted(LADDER):
        raise ValueError(f"{log}: no complete ladder")
    return {deflection: last - vcom for deflection, (_, last) in rungs.items()}


def figure():
    fig, axis = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, folder, name):
    fig.tight_layout()
    fig.savefig(os.path.join(folder, name))
    plt.close(fig)


def transfer(runs, folder):
    fig, axis = figure()
    residual_axis = axis.twinx()
    for corner in CORNERS:
        points = ladder_points(os.path.join(runs, "transfer", corner, "transfer.log"))
        fit = fit_ladder(points)
        inputs = np.array(sorted(points))
        outputs = np.array([points[x] for x in inputs])
        line, = axis.plot(inputs * 1e12, outputs * 1e3, "o-", label=f"{corner}, {fit.sensitivity * 1e-9:.1f} mV/pF")
        residual = outputs - (fit.sensitivity * inputs + fit.intercept)
        residual_axis.plot(inputs * 1e12, residual * 1e3, "x--", color=line.get_color(), alpha=0.6)
    axis.set_xlabel("C_T - C_B about rest (pF)")
    axis.set_ylabel("out - vcom (mV)")
    residual_axis.set_ylabel("deviation from the line (mV), dashed")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"trimmed transfer, {VIEW}", fontsize=9)
    save(fig, folder, "transfer.png")


def noise(runs, folder):
    fig, axis = figure()
    for corner in CORNERS:
        frequency, psd, *_ = run_spectrum(os.path.join(runs, "noise", corner), TEMPERATURE[corner] + 273.15)
        axis.loglog(frequency, np.sqrt(psd) * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ota output noise (nV/rtHz)")
    axis.set_title(f"transfer phase, switch channel noise corrected, {VIEW}", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, folder, "noise.png")


def loop(runs, folder):
    fig, axis = figure()
    phase_axis = axis.twinx()
    for corner in CORNERS:
        for state, style in (("reset", "-"), ("transfer", "--")):
            data = np.loadtxt(os.path.join(runs, "loop", corner, f"loop_{state}.dat"))
            line, = axis.semilogx(data[:, 0], data[:, 1], style, label=f"{corner} {state}")
            phase_axis.semilogx(data[:, 0], data[:, 3], style, color=line.get_color(), alpha=0.35)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_ylim(-40, 140)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg), faint")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(f"loop gain at the ota output, {VIEW}", fontsize=9)
    save(fig, folder, "loop.png")


def trim_array(runs, folder):
    fig, axis = figure()
    codes, charge = signed_charge(read_codes(os.path.join(runs, "trim_dnl", "tt_sample_1", "trim_charge.dat")))
    lsb = (charge[-1] - charge[0]) / (codes[-1] - codes[0])
    axis.plot(codes[1:], np.diff(charge) / lsb - 1, "o", markersize=3)
    axis.set_xlabel("signed offset code (step ending at)")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"offset trim, LSB {lsb * 1e15:.2f} fF, mismatch sample 1, {VIEW}", fontsize=9)
    save(fig, folder, "trim_dnl.png")


def self_test(runs, folder):
    fig, axis = figure()
    for corner in CORNERS:
        data = selftest.read_record(os.path.join(runs, "self_test", corner, "self_test.dat"))
        record = selftest.analyse(data, PERIOD, SUPPLY[corner])
        first = min(start for _, start, _ in record.active)
        periods = np.arange(record.samples.size) - first
        response = (record.samples - record.baseline) / record.sensitivity * 1e3
        shown = periods >= -4
        axis.plot(periods[shown], response[shown], ".-", markersize=3, label=corner)
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("periods from the first window (up, off, then down)")
    axis.set_ylabel("response in C_T - C_B (fF)")
    axis.set_title(f"self-test on the bench sensor at 0 g, {VIEW}", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, folder, "self_test_bench.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("run", help="build/signoff/NAME, whose spec folder holds the bench runs")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    runs = os.path.join(args.run, "spec")
    os.makedirs(args.folder, exist_ok=True)
    for plot in (transfer, noise, loop, trim_array, self_test):
        plot(runs, args.folder)


if __name__ == "__main__":
    sys.exit(main())
