"""Records too long for CI: linearity, frequency response, drift, self-test and the folded noise spectrum.

The first four run the real-number model with parameters that the model bench's block simulations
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
from .model import MID_GAIN, SETTLED_SAMPLES, mechanics, self_test_changes, self_test_responses, sensor
from .ngspice import SimulationError
from .selftest import settling
from .trim import trim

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
SELF_TEST_SPAN = 2e-3
SELF_TEST_OFF = 6
SETTLE_BAND = 0.01
SETTLE_LIMIT = 30
DIRECTION_LIMIT = 0.05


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
        self.sensor = sensor(os.path.join(ROOT, "benches", "sensor.spi"))
        self.mechanics = mechanics(os.path.join(ROOT, "benches", "sensor_mechanics.spi"))
        self.count = 0
        os.makedirs(folder, exist_ok=True)
        self.program = icarus.compile_model(os.path.join(folder, "model.vvp"))

    def run(self, gain, offset, periods, steps=(), sine=None, self_test=None):
        """self_test, (time, mode) pairs, puts the model on the sensor that moves."""
        self.count += 1
        stimulus = os.path.join(self.folder, f"stimulus{self.count}.txt")
        icarus.write_stimulus(stimulus, gain=gain, offset=offset, period=self.period, low_time=self.low_time,
                              periods=periods, c0=self.sensor["c0"], imbalance=self.sensor["imbalance"],
                              steps=steps, sine=sine, mechanics=self.mechanics if self_test is not None else None,
                              self_test=self_test or ())
        samples = icarus.run(self.program, self.parameters, stimulus)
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
    """source is (the datasheet's source class, how the figures were made)."""
    kind, basis = source
    with open(path, "w", newline="") as handle:
        for key, value in (("record", name), ("command", command), ("date", date), ("source", kind),
                           ("basis", basis), ("status", status)):
            handle.write(f"# {key}: {value}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def parameter_run_date(folder):
    """Date of a parameter run, from the .run file that the make target wrote beside its folder."""
    with open(folder.rstrip("/") + ".run") as handle:
        for line in handle:
            key, _, value = line.partition(":")
            if key == "date":
                return value.strip()
    raise SimulationError(f"{folder}.run has no date")


def parameter_run_status(folder):
    with open(folder.rstrip("/") + ".run") as handle:
        for line in handle:
            key, _, value = line.partition(":")
            if key == "exit":
                return int(value)
    raise SimulationError(f"{folder}.run has no exit status")


class Point:
    """One parameter run of the records configuration, and the model on it."""

    def __init__(self, runs, name, scratch):
        self.name = name
        self.folder = os.path.join(runs, name)
        if parameter_run_status(self.folder) != 0:
            raise SimulationError(f"the parameter run {name} failed (see {self.folder}.log)")
        self.date = parameter_run_date(self.folder)
        self.values = read_parameters(parameter_file(self.folder))
        self.model = Model(parameter_file(self.folder), os.path.join(scratch, name), 1 / fclk(self.folder))


def fclk(folder):
    found = glob.glob(os.path.join(folder, "spec", "parameters", "*", "header.spice"))
    if len(found) != 1:
        raise SimulationError(f"{folder}: {len(found)} headers, expected one")
    with open(found[0]) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0] == ".param" and words[1].startswith("fclk="):
                return float(words[1][len("fclk="):])
    raise SimulationError(f"{found[0]} gives no fclk")


def model_trim(point):
    """The trim procedure of the product, run on the model instead of the transistors."""
    return trim(point.model.measure_many)


TRIM_POINT = {"tt": "tt", "ss_cold": "ss_cold_trim", "ff_hot": "ff_hot_trim"}
MODEL_SOURCE = ("real-number model (model/, Icarus) with parameters from the model bench's block simulations "
                "(schematic blocks, cap_array extracted) at each stated point")
TRIM_SOURCE = "the trim procedure of the product run on the model at 27 C and 5.0 V"


def linearity(runs, scratch):
    rows, summary, dates, missed = [], [], [], []
    for corner in CORNERS:
        trim_point = Point(runs, TRIM_POINT[corner], scratch)
        point = trim_point if TRIM_POINT[corner] == corner else Point(runs, corner, scratch)
        dates += [trim_point.date, point.date]
        codes = model_trim(trim_point)
        held = point.model.levels(codes.gain_code, codes.offset_code, LINEARITY)
        fit = fit_ladder(held)
        for deflection in LINEARITY:
            line = fit.sensitivity * deflection + fit.intercept
            rows.append([corner, f"{deflection * 1e12:.1f}", f"{held[deflection] * 1e3:.4f}",
                         f"{(held[deflection] - line) * 1e3:.5f}"])
        summary += [["offset code", corner, codes.offset_code, ""], ["gain code", corner, codes.gain_code, ""],
                    ["sensitivity", corner, f"{fit.sensitivity * 1e-9:.3f}", "mV/pF"],
                    ["offset", corner, f"{fit.offset * 1e3:.3f}", "mV"],
                    ["nonlinearity", corner, f"{fit.nonlinearity * 100:.1e}", "% FS"]]
        if fit.nonlinearity > 1e-3:
            missed.append(corner)
    status = ("nonlinearity within 0.1 % of full scale at every corner" if not missed else
              f"nonlinearity above 0.1 % of full scale at {', '.join(missed)}")
    return rows, summary, max(dates), status, not missed


def frequency_response(runs, scratch, corner="tt"):
    point = Point(runs, corner, scratch)
    codes = model_trim(point)
    dc, _ = point.model.sensitivity(codes.gain_code, codes.offset_code)
    period = point.model.period
    rows, responses = [], {}
    for frequency in FREQUENCIES:
        settle = 4
        periods = settle + max(200, math.ceil(2 / (frequency * period)))
        samples, times = point.model.run(codes.gain_code, codes.offset_code, periods,
                                         sine=(SINE_AMPLITUDE, frequency))
        kept = [n for n in sorted(samples) if n > settle]
        amplitude, phase = sine_fit([times[n] for n in kept], [samples[n] for n in kept], frequency)
        gain = amplitude / (SINE_AMPLITUDE * dc)
        responses[frequency] = gain
        average, _, _ = predicted_shares(point.values, frequency, period, point.model.low_time)
        rows.append([f"{frequency:g}", f"{gain:.6f}", f"{20 * math.log10(gain):.4f}", f"{math.degrees(phase):.3f}",
                     f"{1 - average:.6f}"])
    summary = [["DC sensitivity", corner, f"{dc * 1e-9:.3f}", "mV/pF"]]
    for frequency in SHARE_FREQUENCIES:
        average, memory, share = predicted_shares(point.values, frequency, period, point.model.low_time)
        loss = 1 - responses[frequency]
        where = f"{frequency / 1e3:g} kHz"
        summary += [["gain against DC", where, f"{responses[frequency]:.5f}", ""],
                    ["loss, two-sample average", where, f"{average * 100:.4f}", "%"],
                    ["loss, sample memory", where, f"{memory * 100:.2e}", "%"],
                    ["loss, rest", where, f"{(loss - average - memory) * 100:.1e}", "%"]]
    summary.append(["sample memory share", corner, f"{share:.2e}", ""])
    top = max(FREQUENCIES)
    summary.append(["gain against DC", f"{top / 1e3:g} kHz", f"{responses[top]:.4f}", ""])
    rest = [abs(1 - responses[f] - predicted_shares(point.values, f, period, point.model.low_time)[0])
            for f in SHARE_FREQUENCIES]
    ok = max(rest) < 1e-3
    status = ("the two-sample average accounts for the loss at 1 and 10 kHz within 0.1 %" if ok else
              "the loss at 1 or 10 kHz differs from the two-sample average by more than 0.1 %")
    return rows, summary, point.date, status, ok


def drift(runs, scratch):
    reference = Point(runs, drift_name(27, 5.0), scratch)
    codes = model_trim(reference)
    rows, dates, sensitivities, offsets = [], [], [], []
    reference_sensitivity, reference_offset = reference.model.sensitivity(codes.gain_code, codes.offset_code)
    for supply in SUPPLIES:
        for temperature in TEMPERATURES:
            point = reference if (temperature, supply) == (27, 5.0) else \
                Point(runs, drift_name(temperature, supply), scratch)
            dates.append(point.date)
            sensitivity, offset = point.model.sensitivity(codes.gain_code, codes.offset_code)
            sensitivities.append(sensitivity)
            offsets.append(offset)
            rows.append([f"{temperature:g}", f"{supply:g}", f"{sensitivity * 1e-9:.3f}", f"{offset * 1e3:.3f}"])
    summary = [["offset code", "27 C, 5.0 V", codes.offset_code, ""], ["gain code", "27 C, 5.0 V", codes.gain_code, ""],
               ["sensitivity, least", "-40 to 125 C, 4.5 to 5.5 V", f"{min(sensitivities) * 1e-9:.3f}", "mV/pF"],
               ["sensitivity, greatest", "-40 to 125 C, 4.5 to 5.5 V", f"{max(sensitivities) * 1e-9:.3f}", "mV/pF"],
               ["offset, least", "-40 to 125 C, 4.5 to 5.5 V", f"{min(offsets) * 1e3:.3f}", "mV"],
               ["offset, greatest", "-40 to 125 C, 4.5 to 5.5 V", f"{max(offsets) * 1e3:.3f}", "mV"],
               ["sensitivity change from 27 C, 5.0 V, largest", "-40 to 125 C, 4.5 to 5.5 V",
                f"{max(abs(value / reference_sensitivity - 1) for value in sensitivities) * 100:.2e}", "%"],
               ["offset change from 27 C, 5.0 V, largest", "-40 to 125 C, 4.5 to 5.5 V",
                f"{max(abs(value - reference_offset) for value in offsets) * 1e3:.2e}", "mV"]]
    ok = all(abs(value / 0.5e12 - 1) <= 0.01 for value in sensitivities) and all(abs(value) <= 15e-3 for value in offsets)
    status = ("sensitivity within 500 mV/pF +-1 % and offset within +-15 mV at every point" if ok else
              "sensitivity or offset outside the specification's window at some point")
    return rows, summary, max(dates), status, ok


def step_figures(samples, off, up, down):
    """Baseline, settled responses, overshoot and settling of the self-test's steps up and then down.

    The overshoot is read against each step's own size; the settling counts samples from a mode's
    first until every later one stays within SETTLE_BAND of its response, as the self-test bench does.
    """
    responses = self_test_responses(samples, off, up, down)
    count = off + up + down
    values = np.array([samples[n] for n in range(1, count + 1)])
    baseline = float(np.mean(values[off - SETTLED_SAMPLES:off]))
    found = {"baseline": baseline, "direction_ratio": responses["up"] / -responses["down"]}
    for mode, first, last, before in (("up", off, off + up - 1, 0.0),
                                      ("down", off + up, count - 1, responses["up"])):
        final = responses[mode]
        step = final - before
        run = values[first:last + 1] - baseline
        found[f"response_{mode}"] = final
        found[f"overshoot_{mode}"] = max(0.0, float(np.max((run - final) * np.sign(step)))) / abs(step)
        found[f"settling_{mode}"] = settling(values[:last + 1] - baseline, first, final, final, SETTLE_BAND)
    return found


def self_test_held(found):
    """Both directions within DIRECTION_LIMIT of each other, and the slower settled within SETTLE_LIMIT."""
    return (abs(found["direction_ratio"] - 1) <= DIRECTION_LIMIT
            and max(found["settling_up"], found["settling_down"]) <= SETTLE_LIMIT)


def self_test_step(runs, scratch):
    rows, summary, dates, missed = [], [], [], []
    for corner in CORNERS:
        point = Point(runs, corner, scratch)
        dates.append(point.date)
        model = point.model
        sensitivity, _ = model.sensitivity(MID_GAIN, 0)
        count = round(SELF_TEST_SPAN / model.period)
        up = (count - SELF_TEST_OFF) // 2
        down = count - SELF_TEST_OFF - up
        samples, times = model.run(MID_GAIN, 0, count, self_test=self_test_changes(model.period, SELF_TEST_OFF, up))
        found = step_figures(samples, SELF_TEST_OFF, up, down)
        for n in range(1, count + 1):
            mode = "off" if n <= SELF_TEST_OFF else "up" if n <= SELF_TEST_OFF + up else "down"
            change = samples[n] - found["baseline"]
            rows.append([corner, n, f"{times[n] * 1e6:.3f}", mode, f"{change * 1e3:.4f}",
                         f"{change / sensitivity * 1e15:.3f}"])
        summary.append(["sensitivity, still sensor", corner, f"{sensitivity * 1e-9:.3f}", "mV/pF"])
        for mode in ("up", "down"):
            response = found[f"response_{mode}"]
            summary += [[f"response {mode}", corner, f"{response * 1e3:.3f}", "mV"],
                        [f"response {mode}", corner, f"{response / sensitivity * 1e15:.2f}", "fF"],
                        [f"overshoot {mode}", corner, f"{found[f'overshoot_{mode}'] * 100:.2f}", "% of step"],
                        [f"settling {mode}", corner, found[f"settling_{mode}"], "periods"]]
        summary.append(["up over down", corner, f"{found['direction_ratio']:.4f}", ""])
        if not self_test_held(found):
            missed.append(corner)
    status = (f"the two directions within {DIRECTION_LIMIT:.0%} of each other and settled to "
              f"{SETTLE_BAND:.0%} within {SETTLE_LIMIT} periods at every corner" if not missed else
              f"direction ratio or settling outside {DIRECTION_LIMIT:.0%} and {SETTLE_LIMIT} periods at "
              f"{', '.join(missed)}")
    return rows, summary, max(dates), status, not missed


def drift_name(temperature, supply):
    return f"drift_{temperature:g}_{supply:g}"


RECORDS = {
    "linearity": (linearity, ["corner", "deflection_pf", "out_mv", "deviation_mv"],
                  "linearity over +-2 pF in 0.1 pF steps, trimmed codes; the model is nonlinear only through "
                  "the feedback factor's change with the plates, so the transistors' figure of the transfer "
                  "bench is the binding one"),
    "frequency": (frequency_response, ["frequency_hz", "gain", "gain_db", "phase_deg", "two_sample_average"],
                  "response to a 1 pF sine in C_T - C_B at tt, trimmed codes"),
    "drift": (drift, ["temp_c", "vdd_v", "sensitivity_mv_per_pf", "offset_mv"],
              "sensitivity and offset after the 27 C, 5.0 V trim, tt process; the model has no charge "
              "injection, so its offset is the residual of the trim's code alone and the transistors' "
              "offset at the crossings (doc/crossings.rst) is the binding one"),
    "self_test": (self_test_step, ["corner", "period", "time_us", "mode", "out_mv", "deflection_ff"],
                  "self-test step response over 2 ms on the bench's sensor that moves, off, up, then down, "
                  "mid-scale codes (gain 16, offset 0); out_mv is the held output less its mean over the "
                  "last three samples with self-test off, and deflection_ff that over the model's sensitivity "
                  "with the still sensor; the model holds the mass at vcom, so the mass's excursions at the "
                  "window's edges are left out"),
}


TRIMMED = ("linearity", "frequency", "drift")


def write_model_record(name, runs, scratch, output, command):
    """Run one model record and write its data and summary; a failed record is written as one."""
    function, header, title = RECORDS[name]
    os.makedirs(output, exist_ok=True)
    source = ("model", f"{title}; {MODEL_SOURCE}" + (f"; {TRIM_SOURCE}" if name in TRIMMED else ""))
    try:
        rows, summary, date, status, ok = function(runs, scratch)
    except (OSError, SimulationError, ValueError) as error:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
        status = f"failed: {error}"
        write_record(os.path.join(output, f"{name}.csv"), name, command, date, source, status, header, [])
        write_record(os.path.join(output, f"{name}.summary.csv"), name, command, date, source, status,
                     ["quantity", "where", "value", "unit"], [])
        print(f"{name}: {status}", file=sys.stderr)
        return False
    status = ("met: " if ok else "missed: ") + status
    write_record(os.path.join(output, f"{name}.csv"), name, command, date, source, status, header, rows)
    write_record(os.path.join(output, f"{name}.summary.csv"), name, command, date, source, status,
                 ["quantity", "where", "value", "unit"], summary)
    print(f"{name}: {status}")
    return ok


NOISE_SOURCE = ("schematic, array extracted",
                "noise bench .noise at each corner (schematic blocks, cap_array extracted), CDS weighting and "
                "folding; an estimate, because ngspice has no periodic noise analysis")
NOISE_FIGURE = "noise.input_noise_af_rthz"
NOISE_AGREEMENT = 0.03


def corner_conditions(limits, corner):
    """Temperature (K) and clock frequency (Hz) of one [[corner]] of a limits file."""
    with open(limits, "rb") as handle:
        tables = tomllib.load(handle).get("corner", [])
    found = [table for table in tables if table.get("name") == corner]
    if len(found) != 1:
        raise ValueError(f"{limits}: {len(found)} corners named {corner}, expected one")
    try:
        temperature = float(found[0]["temp"])
        clock = float(found[0]["params"]["fclk"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{limits}: corner {corner} has no usable temp or params.fclk") from None
    if not math.isfinite(temperature) or not math.isfinite(clock) or clock <= 0:
        raise ValueError(f"{limits}: corner {corner} has temp {temperature} and fclk {clock}")
    return temperature + 273.15, clock


def noise_limit(limits):
    """The binding (not stretch) maximum on the noise bench's figure."""
    with open(limits, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = [row for row in rows if row.get("figure") == NOISE_FIGURE and not row.get("stretch", False)]
    if len(found) != 1 or "max" not in found[0]:
        raise ValueError(f"{limits}: {len(found)} binding rows with a max on {NOISE_FIGURE}, expected one")
    return float(found[0]["max"])


def noise_run_folder(folder, corner):
    return os.path.join(folder, corner, "spec", "noise", corner)


def corner_noise(run, kelvin, fs, outputs=NOISE_OUTPUTS):
    """Folded spectra of one noise bench run, its value at 100 Hz and the bench's own figure.

    Densities are returned as output V^2/Hz and input F/rtHz; the bench figure stays in aF/rtHz.
    """
    figures = noise.read_figures(os.path.join(run, "run.log"), noise.DECK_FIGURES)
    bench = noise.read_figures(os.path.join(run, "post.log"), ("input_noise_af_rthz",))["input_noise_af_rthz"]
    frequency, psd, _, unused, _ = noise.run_spectrum(run, kelvin)
    if unused:
        raise ValueError(f"{run}: listed switches {', '.join(unused)} have no noise term")
    gain = figures["referral_gain_mv_per_pf"] * 1e9
    if gain <= 0 or not 0 < figures["k"] < 1:
        raise ValueError(f"{run}: deck figures out of range: {figures}")

    # the record must reach the corner's own nyquist frequency
    if not math.isclose(outputs[-1], fs / 2, rel_tol=1e-9):
        raise ValueError(f"output frequencies end at {outputs[-1]:g} Hz, not at fs/2 = {fs / 2:g} Hz")
    arguments = (frequency, psd, figures["k"], fs, figures["dt_us"] * 1e-6, kelvin,
                 figures["c_island_pf"] * 1e-12, figures["c_adc_pf"] * 1e-12)
    output = folded_spectrum(*arguments, outputs)
    at_100 = folded_spectrum(*arguments, [100.0])[0]
    return {"frequency": np.asarray(outputs, dtype=float), "output": output, "input": np.sqrt(output) / gain,
            "at_100": math.sqrt(at_100) / gain, "bench": bench}


def run_status(path):
    """Exit status that the make target wrote for one signoff run, or None if it is unreadable."""
    try:
        with open(path) as handle:
            return int(handle.read().strip())
    except (OSError, ValueError):
        return None


def run_dates(runs):
    """UTC span of the ngspice logs of the runs that left one."""
    stamps = sorted(os.path.getmtime(os.path.join(run, "run.log")) for run in runs
                    if os.path.exists(os.path.join(run, "run.log")))
    if not stamps:
        return "no run left a log"
    times = [datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
             for stamp in (stamps[0], stamps[-1])]
    return times[0] if times[0] == times[1] else f"{times[0]} to {times[1]}"


def noise_status(spectra, failures, limit):
    """The record's status sentence, and whether every run held and agreed with its bench figure."""
    sentences = []
    apart = []
    if failures:
        sentences.append("FAILED at " + ", ".join(failures) + ".")
    if spectra:
        gaps = {corner: spectrum["at_100"] * 1e18 / spectrum["bench"] - 1 for corner, spectrum in spectra.items()}
        worst = max(gaps, key=lambda corner: abs(gaps[corner]))
        apart = [corner for corner, gap in gaps.items() if abs(gap) > NOISE_AGREEMENT]
        if apart:
            sentences.append(f"The spectrum at 100 Hz does NOT agree with the bench's input_noise_af_rthz within "
                             f"{NOISE_AGREEMENT:.0%} at {', '.join(apart)} (worst {gaps[worst]:+.1%} at {worst}), "
                             "so the gap must be explained before the record is used.")
        else:
            sentences.append(f"The spectrum at 100 Hz agrees with the bench's input_noise_af_rthz within "
                             f"{NOISE_AGREEMENT:.0%} at {', '.join(spectra)} (largest gap {gaps[worst]:+.2%}, "
                             f"at {worst}), as it should, because the figure is the band average of the same "
                             "folded spectrum.")
        peaks = {corner: float(np.max(spectrum["input"])) * 1e18 for corner, spectrum in spectra.items()}
        highest = max(peaks, key=peaks.get)
        relation = "below" if peaks[highest] <= limit else "ABOVE"
        sentences.append(f"The highest density in the band is {peaks[highest]:.3f} aF/rtHz ({highest}), "
                         f"{relation} the specification's {limit:g} aF/rtHz.")
    if not failures and len(spectra) == len(CORNERS):
        sentences.insert(0, f"{', '.join(CORNERS)} ran.")
    return " ".join(sentences), not failures and not apart


def plot_noise_spectrum(path, spectra, limit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(5.5, 3.65), dpi=110)
    axis.grid(True, which="both", alpha=0.3)
    for corner, spectrum in spectra.items():
        axis.semilogx(spectrum["frequency"], spectrum["input"] * 1e18, label=corner)
    axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit, {limit:g} aF/rtHz")
    axis.set_ylim(0, limit * 1.15)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (aF/rtHz)")
    axis.set_title("folded noise estimate, make record-noise, schematic blocks, cap_array extracted", fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_noise_record(folder, limits, command, records, plots):
    """The folded noise spectrum record of the runs of make record-noise; returns the exit status."""
    limit = noise_limit(limits)
    spectra, failures, runs = {}, [], []
    for corner in CORNERS:
        run = noise_run_folder(folder, corner)
        runs.append(run)
        status = run_status(os.path.join(folder, f"{corner}.status"))
        if status != 0:
            reason = "left no exit status" if status is None else f"exited with status {status}"
            failures.append(f"{corner} (signoff sim {reason}, see {os.path.join(folder, corner + '.log')})")
        try:
            kelvin, fs = corner_conditions(limits, corner)
            spectra[corner] = corner_noise(run, kelvin, fs)
        except (OSError, KeyError, ValueError) as error:
            failures.append(f"{corner} ({error})")

    # rows
    rows, summary = [], []
    for corner, spectrum in spectra.items():
        for frequency, output, referred in zip(spectrum["frequency"], spectrum["output"], spectrum["input"]):
            rows.append([corner, f"{frequency:.6g}", f"{math.sqrt(output) * 1e6:.5g}", f"{referred * 1e18:.5g}"])
        peak = int(np.argmax(spectrum["input"]))
        summary += [["input density at 100 Hz from the spectrum", corner, f"{spectrum['at_100'] * 1e18:.4f}", "aF/rtHz"],
                    ["bench figure input_noise_af_rthz", corner, f"{spectrum['bench']:.4f}", "aF/rtHz"],
                    ["spectrum at 100 Hz against bench figure", corner,
                     f"{(spectrum['at_100'] * 1e18 / spectrum['bench'] - 1) * 100:+.2f}", "%"],
                    ["highest input density in the band", corner, f"{spectrum['input'][peak] * 1e18:.4f}",
                     "aF/rtHz"],
                    ["frequency of the highest density", corner, f"{spectrum['frequency'][peak]:.6g}", "Hz"]]

    # record files
    status, held = noise_status(spectra, failures, limit)
    date = run_dates(runs)
    os.makedirs(records, exist_ok=True)
    write_record(os.path.join(records, "noise_spectrum.csv"), "noise_spectrum", command, date, NOISE_SOURCE,
                 status, ["corner", "frequency_hz", "output_uv_rthz", "input_af_rthz"], rows)
    write_record(os.path.join(records, "noise_spectrum.summary.csv"), "noise_spectrum", command, date,
                 NOISE_SOURCE, status, ["quantity", "where", "value", "unit"], summary)
    if spectra:
        os.makedirs(plots, exist_ok=True)
        plot_noise_spectrum(os.path.join(plots, "noise_spectrum.png"), spectra, limit)
    print(f"noise_spectrum: {status}")
    return 0 if held else 1


def noise_command(args):
    try:
        return write_noise_record(args.folder, args.limits, args.command, args.records, args.plots)
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise_spectrum: {error}")


def add_noise_command(commands):
    parser = commands.add_parser("noise", help="folded noise spectrum from the runs of make record-noise")
    parser.add_argument("folder", help="one signoff sim folder per corner, with its .status file beside it")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "dowsecv.limits.toml"))
    parser.add_argument("--command", default="make record-noise")
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "records"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    parser.set_defaults(run=noise_command)


def read_record(path):
    """Comment lines as a mapping, then the CSV rows as dictionaries."""
    meta, lines = {}, []
    with open(path) as handle:
        for line in handle:
            if line.startswith("# "):
                key, _, value = line[2:].partition(":")
                meta[key.strip()] = value.strip()
            else:
                lines.append(line)
    return meta, list(csv.DictReader(lines))


PLOTTED = ("frequency", "drift", "noise", "self_test")


def plot_records(records, plots, names=PLOTTED):
    """Plots of the frequency, drift, noise and self-test records; a record with no rows has failed and is not drawn."""
    if "noise" in names:
        _, rows = read_record(os.path.join(records, "noise_spectrum.csv"))
        spectra = {}
        for row in rows:
            spectrum = spectra.setdefault(row["corner"], {"frequency": [], "input": []})
            spectrum["frequency"].append(float(row["frequency_hz"]))
            spectrum["input"].append(float(row["input_af_rthz"]) * 1e-18)
        if spectra:
            limit = noise_limit(os.path.join(ROOT, "signoff", "dowsecv.limits.toml"))
            plot_noise_spectrum(os.path.join(plots, "noise_spectrum.png"),
                                {corner: {key: np.array(value) for key, value in spectrum.items()}
                                 for corner, spectrum in spectra.items()}, limit)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    meta, rows = read_record(os.path.join(records, "frequency.csv")) if "frequency" in names else ({}, [])
    if rows:
        fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(5.2, 4.2), dpi=110, sharex=True)
        frequency = [float(row["frequency_hz"]) for row in rows]
        gain_axis.semilogx(frequency, [float(row["gain_db"]) for row in rows], "o-", label="model")
        gain_axis.semilogx(frequency, [20 * math.log10(float(row["two_sample_average"])) for row in rows], "--",
                           label="cos(pi f dt) of the two-sample average")
        phase_axis.semilogx(frequency, [float(row["phase_deg"]) for row in rows], "o-")
        gain_axis.set_ylabel("gain against DC (dB)")
        phase_axis.set_ylabel("phase (deg)")
        phase_axis.set_xlabel("frequency of C_T - C_B (Hz)")
        gain_axis.legend(fontsize=7)
        gain_axis.set_title(f"frequency response, model at tt ({meta.get('date', '')[:10]})", fontsize=9)
        for axis in (gain_axis, phase_axis):
            axis.grid(True, which="both", alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(plots, "frequency.png"))
        plt.close(fig)

    meta, rows = read_record(os.path.join(records, "drift.csv")) if "drift" in names else ({}, [])
    if rows:
        fig, (sensitivity_axis, offset_axis) = plt.subplots(2, 1, figsize=(5.2, 4.2), dpi=110, sharex=True)
        for supply in SUPPLIES:
            chosen = [row for row in rows if float(row["vdd_v"]) == supply]
            temperature = [float(row["temp_c"]) for row in chosen]
            sensitivity_axis.plot(temperature, [float(row["sensitivity_mv_per_pf"]) for row in chosen], "o-",
                                  label=f"{supply:g} V")
            offset_axis.plot(temperature, [float(row["offset_mv"]) for row in chosen], "o-")
        sensitivity_axis.set_ylabel("sensitivity (mV/pF)")
        offset_axis.set_ylabel("offset (mV)")
        offset_axis.set_xlabel("temperature (C)")
        sensitivity_axis.legend(fontsize=7)
        sensitivity_axis.set_title(f"drift after the 27 C trim, model at tt ({meta.get('date', '')[:10]})",
                                   fontsize=9)
        for axis in (sensitivity_axis, offset_axis):
            axis.grid(True, alpha=0.3)
        fig.tight_layout()
        fig.savefig(os.path.join(plots, "drift.png"))
        plt.close(fig)

    meta, rows = read_record(os.path.join(records, "self_test.csv")) if "self_test" in names else ({}, [])
    if rows:
        fig, axis = plt.subplots(figsize=(5.2, 3.2), dpi=110)
        for corner in dict.fromkeys(row["corner"] for row in rows):
            chosen = [row for row in rows if row["corner"] == corner]
            axis.plot([float(row["time_us"]) * 1e-3 for row in chosen], [float(row["out_mv"]) for row in chosen],
                      ".-", markersize=2, linewidth=0.8, label=corner)
        axis.set_xlabel("time (ms)")
        axis.set_ylabel("held output less self-test off (mV)")
        axis.set_title(f"self-test off, up, down, model at gain 16 ({meta.get('date', '')[:10]})", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(os.path.join(plots, "self_test.png"))
        plt.close(fig)


def model_command(args):
    command = args.command or f"make record-{args.record.replace('_', '-')}"
    scratch = os.path.join(args.scratch, args.record)
    return 0 if write_model_record(args.record, args.runs, scratch, args.output, command) else 1


def plots_command(args):
    unknown = sorted(set(args.records) - set(PLOTTED))
    if unknown:
        raise SystemExit(f"records plots: no record {', '.join(unknown)}")
    plot_records(args.output, args.plots, args.records or PLOTTED)
    return 0


def add_model_commands(commands):
    for name, (_, _, title) in RECORDS.items():
        command = commands.add_parser(name, help=title)
        command.add_argument("--runs", default="build/records/parameters", help="folders of the parameter runs")
        command.add_argument("--scratch", default="build/records/model", help="model stimuli and programs")
        command.add_argument("--output", default=os.path.join(ROOT, "doc", "records"))
        command.add_argument("--command", default=None, help="the command that made the record, as recorded")
        command.set_defaults(run=model_command)
    command = commands.add_parser("plots", help="plots of the model records from their CSV files")
    command.add_argument("--output", default=os.path.join(ROOT, "doc", "records"))
    command.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    command.add_argument("records", nargs="*", help=f"{', '.join(PLOTTED)}; every one when none is named")
    command.set_defaults(run=plots_command)


def main(argv=None):
    parser = argparse.ArgumentParser(description="records made outside CI")
    commands = parser.add_subparsers(dest="record", required=True)
    add_model_commands(commands)
    add_noise_command(commands)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
