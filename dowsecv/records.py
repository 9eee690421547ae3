"""Records too long for CI: linearity, frequency response, drift and the folded noise spectrum.

The first three run the real-number model with parameters that the model bench's block simulations
produced at each stated point. The noise spectrum comes from the noise bench's .noise run, weighted
and folded like its figure, and is an estimate for the same reason.
"""

import argparse
import csv
import datetime
import glob
import math
import os
import sys
import tomllib

import numpy as np

from . import icarus, noise
from .ladder import fit_ladder
from .model import sensor
from .ngspice import SimulationError
from .trim import Point, trim

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
CORNERS = ("tt", "ss_cold", "ff_hot")
LINEARITY = [round(-2e-12 + step * 0.1e-12, 16) for step in range(41)]
DWELL = 3
FREQUENCIES = (10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 15e3, 20e3, 25e3, 30e3, 31e3)
SHARE_FREQUENCIES = (1e3, 10e3)
SINE_AMPLITUDE = 1e-12
TEMPERATURES = (-40, -15, 0, 27, 50, 75, 100, 125)
SUPPLIES = (4.5, 5.0, 5.5)
NOISE_OUTPUTS = np.geomspace(10, 31.25e3, 60)


def parameter_file(folder):
    """The one parameters.txt that a `signoff sim ... parameters` run left under folder."""
    found = glob.glob(os.path.join(folder, "spec", "parameters", "*", "parameters.txt"))
    if len(found) != 1:
        raise SimulationError(f"{folder}: {len(found)} parameter files, expected one")
    return found[0]


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            if len(words) != 2:
                raise SimulationError(f"{path}:{number}: garbled parameter line {line.strip()!r}")
            try:
                value = float(words[1])
            except ValueError:
                raise SimulationError(f"{path}:{number}: {words[1]!r} is not a number") from None
            if not math.isfinite(value) or words[0] in values:
                raise SimulationError(f"{path}:{number}: {words[0]} is not finite or given twice")
            values[words[0]] = value
    return values


class Model:
    """The real-number model at one parameter set, the bench's sensor and clock."""

    def __init__(self, parameters, folder, period, low_time=None):
        self.parameters = parameters
        self.values = read_parameters(parameters)
        self.folder = folder
        self.period = period
        self.low_time = period / 2 if low_time is None else low_time
        self.sensor = sensor(os.path.join(ROOT, "benches", "environment.spi"))
        self.count = 0
        os.makedirs(folder, exist_ok=True)

    def run(self, gain, offset, periods, steps=(), sine=None):
        self.count += 1
        stimulus = os.path.join(self.folder, f"stimulus{self.count}.txt")
        icarus.write_stimulus(stimulus, gain=gain, offset=offset, period=self.period, low_time=self.low_time,
                              periods=periods, c0=self.sensor["c0"], imbalance=self.sensor["imbalance"],
                              steps=steps, sine=sine)
        samples = icarus.run(self.parameters, stimulus, folder=self.folder)
        return {n: value - self.values["vcom"] for n, _, value in samples}, {n: time for n, time, _ in samples}

    def levels(self, gain, offset, deflections, dwell=DWELL):
        """Held output at the end of each level, the levels applied in turn in one run."""
        steps = [(0.0 if index == 0 else index * dwell * self.period + 2e-6, value)
                 for index, value in enumerate(deflections)]
        samples, _ = self.run(gain, offset, dwell * len(deflections), steps)
        return {value: samples[(index + 1) * dwell] for index, value in enumerate(deflections)}

    def measure_many(self, points):
        """The trim's measurement, on the model."""
        return {point: self.levels(point.gain, point.offset, [point.deflection])[point.deflection]
                for point in points}

    def sensitivity(self, gain, offset):
        held = self.levels(gain, offset, [-1e-12, 0.0, 1e-12])
        return (held[1e-12] - held[-1e-12]) / 2e-12, held[0.0]


def sine_fit(times, values, frequency):
    """Amplitude and phase (rad) of the component at frequency, with a constant, by least squares."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 4 or times.size != values.size:
        raise ValueError("a sine fit needs at least four samples")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(in_phase, quadrature)), float(np.arctan2(quadrature, in_phase))


def predicted_shares(values, frequency, period, low_time):
    """Gain losses that the two-sample average and the sample memory predict at frequency."""
    dt = low_time - values["t_settle"] + values["t_hold_open"]
    average = 1 - abs(math.cos(math.pi * frequency * dt))
    island = values["c_c"] + values["c_px"] + values["c_h"]
    clamped = period - low_time - values["t_drain"] + values["t_settle"]
    memory = values["c_h"] / island * math.exp(-clamped / (values["r_clamp"] * island))
    response = abs(1 / (1 - memory * complex(math.cos(2 * math.pi * frequency * period),
                                              -math.sin(2 * math.pi * frequency * period))))
    return average, 1 - response, memory


def folded_spectrum(frequency, psd, k, fs, dt, kelvin, c_island, c_adc, outputs, low=10.0, high=100e6):
    """One-sided output PSD (V^2/Hz) of the sampled CDS difference at each output frequency.

    Every image f_o + m fs of the continuous spectrum inside low..high is weighted by the CDS
    response and folded onto f_o; its average over the first Nyquist band is the flat estimate of
    the noise bench. The sampled kT/C terms are white. Outputs must lie in low..fs/2, because an
    output below low would lose its own image to the band edge.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("frequency and spectrum must be equal vectors of two points or more")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("frequency must rise")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise ValueError("spectrum must be positive and finite")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError("spectrum does not cover the band")
    if not (fs > 0 and 0 < dt < 1 / fs and k > 0 and kelvin > 0):
        raise ValueError(f"fs {fs:g} Hz, dt {dt:g} s, k {k:g} or {kelvin:g} K out of range")
    if not 0 < c_adc < c_island:
        raise ValueError(f"ADC capacitance {c_adc:g} F must be positive and below the island's {c_island:g} F")
    images = np.arange(-math.ceil(high / fs) - 1, math.ceil(high / fs) + 2)
    white = (2 / fs) * noise.BOLTZMANN * kelvin / c_adc
    result = []
    for output in outputs:
        if not low <= output <= fs / 2:
            raise ValueError(f"output frequency {output:g} Hz is outside {low:g} Hz to fs/2")
        image = np.abs(output + images * fs)
        image = image[(image >= low) & (image <= high)]
        density = np.exp(np.interp(np.log(image), np.log(frequency), np.log(psd)))
        result.append(k * k * np.sum(density * 4 * np.sin(np.pi * image * dt) ** 2) + white)
    return np.array(result)


def write_record(path, name, command, date, source, status, header, rows):
    with open(path, "w", newline="") as handle:
        for key, value in (("record", name), ("command", command), ("date", date), ("source", source),
                           ("status", status)):
            handle.write(f"# {key}: {value}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)

