"""Self-test bench figures from the held samples of one transient: off, up, off, down."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from .settle import held_samples, read_columns

COLUMNS = ("clk", "self_test", "self_test_down", "deflection_step", "adc", "mass", "vcom", "deflection",
           "top_pull", "bot_pull")
SAMPLE_DELAY = 20e-9
FINAL_SAMPLES = 3
SETTLE_BAND = 0.01
EXCURSION_LEAD = 20e-9


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        found = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        found = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[found] / (value[found] - value[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found])


def modes(time, self_test, self_test_down, falls, threshold):
    """Window mode of the period after each clk falling edge: 'off', 'up' or 'down'."""
    enabled = np.interp(falls, time, self_test) > threshold
    downward = np.interp(falls, time, self_test_down) > threshold
    return np.where(enabled, np.where(downward, "down", "up"), "off")


def runs(labels):
    """(label, first, last) index of every run of equal labels."""
    found = []
    start = 0
    for index in range(1, len(labels) + 1):
        if index == len(labels) or labels[index] != labels[start]:
            found.append((labels[start], start, index - 1))
            start = index
    return found


def settling(samples, start, final, step, band=SETTLE_BAND):
    """Samples from the first of a run until every later one stays within band of step around final.

    The first sample of the run counts as one, so a run already settled there gives 1.
    """
    samples = np.asarray(samples, dtype=float)
    if step == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("self-test step is zero or a sample is not finite")
    outside = np.nonzero(np.abs(samples[start:] - final) > band * abs(step))[0]
    if outside.size and outside[-1] >= samples.size - start - FINAL_SAMPLES:
        raise ValueError("output has not settled within the run")
    return int(outside[-1]) + 2 if outside.size else 1


@dataclass
class Record:
    """Held samples of the bench, their window modes and the runs of self-test."""
    sample_times: np.ndarray
    samples: np.ndarray
    labels: np.ndarray
    sensitivity: float
    baseline: float
    active: list
    falls: np.ndarray


def analyse(data, period, vdd):
    """Samples at each clk rise, the deck's own sensitivity and the up and down runs."""
    time = data["adc"][0]
    threshold = vdd / 2
    clk_time, clk = data["clk"]
    falls = crossings(clk_time, clk, threshold, rising=False)
    rises = crossings(clk_time, clk, threshold, rising=True)
    if falls.size < 8 or rises.size < 8:
        raise ValueError("record holds too few clock edges")

    # a sample held at clk rising converts the period before it, whose window the flip-flops set at
    # the clk fall before that period began
    sample_times = rises + SAMPLE_DELAY
    sample_times = sample_times[sample_times <= time[-1]]
    samples = held_samples(time, data["adc"][1], sample_times)
    labels = np.array(["off"] * sample_times.size, dtype=object)
    for index, sample_time in enumerate(sample_times):
        earlier = falls[falls < sample_time]
        if earlier.size >= 2:
            labels[index] = modes(*data["self_test"], data["self_test_down"][1], earlier[-2:-1], threshold)[0]
    steps = np.round(np.interp(sample_times - period / 2, *data["deflection_step"]), 6)

    # the deck's own sensitivity, from the last sample of each step level
    step_runs = [run for run in runs(list(steps)) if run[0] != 0]
    if len(step_runs) < 2:
        raise ValueError("record has no two steps for the sensitivity")
    (low_level, _, low_end), (high_level, _, high_end) = step_runs[0], step_runs[1]
    sensitivity = (samples[high_end] - samples[low_end]) / (high_level - low_level)
    if not np.isfinite(sensitivity) or sensitivity <= 0:
        raise ValueError(f"sensitivity came out {sensitivity:.4g} V/pF")

    mode_runs = [(label, first + high_end + 1, last + high_end + 1)
                 for label, first, last in runs(list(labels[high_end + 1:]))]
    active = [run for run in mode_runs if run[0] != "off"]
    directions = {label for label, _, _ in active}
    if len(active) != 2 or directions != {"up", "down"}:
        raise ValueError(f"record holds self-test runs {[run[0] for run in active]}, not one up and one down")
    first_active = min(first for _, first, _ in active)
    if first_active - high_end - 1 < FINAL_SAMPLES + 1:
        raise ValueError("too few samples with self-test off before the first window")
    baseline = samples[first_active - FINAL_SAMPLES:first_active].mean()
    return Record(sample_times, samples, labels, sensitivity, baseline, active, falls)


def figures(data, period, vdd):
    """Every figure of the bench from the columns of COLUMNS, each as (time, value)."""
    record = analyse(data, period, vdd)
    samples, baseline, sensitivity = record.samples, record.baseline, record.sensitivity
    first_active = min(first for _, first, _ in record.active)
    deflection = np.interp(record.sample_times, *data["deflection"])
    deflection_baseline = deflection[first_active - FINAL_SAMPLES:first_active].mean()

    found = {"sensitivity_mv_per_pf": sensitivity * 1e3}
    settle = {}
    for label, first, last in record.active:
        if last - first + 1 < 2 * FINAL_SAMPLES:
            raise ValueError(f"the {label} run is too short")
        final = samples[last - FINAL_SAMPLES + 1:last + 1].mean()
        found[f"response_{label}_ff"] = (final - baseline) / sensitivity * 1e3
        mechanical = deflection[last - FINAL_SAMPLES + 1:last + 1].mean() - deflection_baseline
        found[f"mechanical_{label}_ff"] = mechanical * 1e3
        settle[label] = settling(samples[:last + 1], first, final, final - baseline)
        found[f"settling_{label}_periods"] = settle[label]
    found["settling_periods"] = max(settle.values())
    if found["response_down_ff"] == 0:
        raise ValueError("the down response is zero")
    found["direction_ratio"] = found["response_up_ff"] / -found["response_down_ff"]
    found["mass_excursion_v"] = excursion(data, record.falls, vdd / 2)
    return found


def excursion(data, falls, threshold):
    """Largest |mass - vcom| from just before each plate's pull until clk falls."""
    time, mass = data["mass"]
    vcom = np.interp(time, *data["vcom"])
    largest = None
    for name in ("top_pull", "bot_pull"):
        for start in crossings(*data[name], threshold, rising=True):
            later = falls[falls > start]
            if later.size == 0:
                continue
            inside = (time >= start - EXCURSION_LEAD) & (time <= later[0])
            if not np.any(inside):
                raise ValueError("no record points inside a self-test window")
            value = np.max(np.abs(mass[inside] - vcom[inside]))
            largest = value if largest is None else max(largest, value)
    if largest is None:
        raise ValueError("no plate was pulled in the record")
    return float(largest)


def named_columns(path, columns):
    """wrdata pairs of scale and value as {name: (time, value)}, one pair for each of columns."""
    table = read_columns(path, len(columns))
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(columns)}


def read_record(path):
    return named_columns(path, COLUMNS)


def post_main(argv, description, record_name, columns, label, compute):
    """Read the deck's wrdata file, compute(data, period, vdd) and print each figure as name = value."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("record", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), record_name),
                        help="wrdata file with the columns " + ", ".join(columns))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "nan")))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not np.isfinite(args.fclk) or not np.isfinite(args.vdd):
        raise SystemExit("give --fclk and --vdd, or SIGNOFF_FCLK and SIGNOFF_VDD")
    try:
        found = compute(named_columns(args.record, columns), 1 / args.fclk, args.vdd)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{label}: {error}") from None
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    post_main(argv, "self-test response, direction ratio, settling and mass excursion", "self_test.dat", COLUMNS,
              "self-test bench", figures)


if __name__ == "__main__":
    sys.exit(main())
