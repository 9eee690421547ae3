"""Start-up settling of the held output, from its samples at each clk rising edge."""

import argparse
import os
import sys

import numpy as np


def held_samples(time, value, edges):
    """The output just after each edge time, interpolated; edges outside the record are an error."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.diff(time) >= 0):
        raise ValueError("record is empty, ragged or not in time order")
    edges = np.asarray(edges, dtype=float)
    if edges.min() < time[0] or edges.max() > time[-1]:
        raise ValueError("a sample time lies outside the record")
    return np.interp(edges, time, value)


def settle_time(start, edges, samples, band):
    """Time from start until every later sample stays within band of the last one.

    The last sample is taken as final, so the record must run well past the settling.
    """
    edges = np.asarray(edges, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if edges.size < 3 or edges.size != samples.size:
        raise ValueError("too few samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("sample is not finite")
    outside = np.nonzero(np.abs(samples - samples[-1]) > band)[0]
    if outside.size == 0:
        return max(edges[0] - start, 0.0)
    last = outside[-1]
    if last >= edges.size - 2:
        raise ValueError("output has not settled within the record")
    return edges[last + 1] - start


def read_columns(path, count):
    """wrdata text: pairs of scale and value columns; a short or garbled line is an error."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2 * count:
                raise ValueError(f"{path}:{number}: expected {2 * count} columns")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsable number") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time of the held output after power-up")
    parser.add_argument("record", nargs="?", help="wrdata file: time, v(vdd), time, v(adc)",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
    parser.add_argument("--period", type=float, default=1 / float(os.environ.get("SIGNOFF_FCLK", "62.5e3")))
    parser.add_argument("--first-edge", type=float, help="first clk rising edge, s (default: one period)")
    parser.add_argument("--delay", type=float, default=20e-9, help="sample delay after the edge, s")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--band", type=float, default=5e-3)
    args = parser.parse_args(argv)

    if not np.isfinite(args.vdd):
        raise SystemExit("no supply voltage: give --vdd or SIGNOFF_VDD")
    first_edge = args.period if args.first_edge is None else args.first_edge
    data = read_columns(args.record, 2)
    time, supply, value = data[:, 0], data[:, 1], data[:, 3]
    above = np.nonzero(supply >= 0.9 * args.vdd)[0]
    if above.size == 0:
        raise SystemExit("supply never reaches 90 %")
    start = np.interp(0.9 * args.vdd, supply[: above[0] + 1], time[: above[0] + 1]) if above[0] else time[0]
    edges = np.arange(first_edge, time[-1] - args.delay, args.period) + args.delay
    edges = edges[edges > start]
    samples = held_samples(time, value, edges)
    print(f"settle_us = {settle_time(start, edges, samples, args.band) * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(main())
