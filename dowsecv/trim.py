"""Trim procedure: offset code by sign and successive approximation, then gain code from a step.

Run as a command, it trims the macro at 27 C and 5.0 V in one ngspice process, then measures the
transfer ladder at the corner in the same process, so that a mismatch sample keeps its draw.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

from .ladder import fit_ladder
from .ngspice import Session, SimulationError, parse_value

MAGNITUDE_BITS = 5
GAIN_BITS = 5
MID_GAIN = 16
TARGET = 0.5e12            # V/F, 500 mV/pF
STEP = 1e-12               # two-point step, F
BASE_STEPS = 3.719e-12 / 34.1e-15   # C_base in gain steps
LADDER = (-2e-12, -1e-12, 0.0, 1e-12, 2e-12)


@dataclass(frozen=True)
class Point:
    offset: int        # signed offset code, negative codes set the sign bit
    gain: int
    deflection: float  # F of c_top - c_bot about rest


@dataclass
class TrimResult:
    offset_code: int
    gain_code: int
    offset_before: float       # V at code zero, gain 16
    sensitivity: float         # V/F at the chosen codes, trim conditions
    points: dict = field(default_factory=dict)


class Measurements:
    """Results matched to their inputs by value; measure_many returns a mapping, in any order."""

    def __init__(self, measure_many):
        self.measure_many = measure_many
        self.known = {}

    def get(self, *points):
        wanted = [point for point in points if point not in self.known]
        if wanted:
            results = self.measure_many(wanted)
            for point in wanted:
                if point not in results:
                    raise SimulationError(f"no result for {point}")
                self.known[point] = results[point]
        return [self.known[point] for point in points]


def trim_offset(measurements, gain=MID_GAIN):
    """Sign from the output at code zero, five magnitude bits by successive approximation."""
    (before,) = measurements.get(Point(0, gain, 0.0))
    sign = -1 if before > 0 else 1
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        (value,) = measurements.get(Point(sign * trial, gain, 0.0))
        if (value > 0) == (before > 0):
            magnitude = trial
    candidates = [magnitude, min(magnitude + 1, 2 ** MAGNITUDE_BITS - 1)]
    values = measurements.get(*(Point(sign * code, gain, 0.0) for code in candidates))
    best = min(zip(values, candidates), key=lambda pair: (abs(pair[0]), pair[1]))[1]
    return sign * best, before


def sensitivity(measurements, offset, gain):
    low, high = measurements.get(Point(offset, gain, -STEP), Point(offset, gain, STEP))
    return (high - low) / (2 * STEP)


def gain_miss(measured, gain):
    """How many gain steps C_f is short of the target (positive: add capacitance)."""
    return (measured / TARGET - 1) * (BASE_STEPS + gain)


def trim_gain(measurements, offset):
    """Code from the step at mid scale, confirmed by a second step, neighbour tried on a miss."""
    measured = sensitivity(measurements, offset, MID_GAIN)
    code = round((BASE_STEPS + MID_GAIN) * measured / TARGET - BASE_STEPS)
    code = max(0, min(2 ** GAIN_BITS - 1, code))
    result = sensitivity(measurements, offset, code)
    miss = gain_miss(result, code)
    if abs(miss) > 0.5:
        neighbour = code + (1 if miss > 0 else -1)
        if 0 <= neighbour < 2 ** GAIN_BITS:
            other = sensitivity(measurements, offset, neighbour)
            if abs(other - TARGET) < abs(result - TARGET):
                code, result = neighbour, other
    return code, result


def trim(measure_many):
    measurements = Measurements(measure_many)
    offset, before = trim_offset(measurements)
    gain, result = trim_gain(measurements, offset)
    return TrimResult(offset, gain, before, result, dict(measurements.known))


def ladder(measure_many, offset, gain):
    points = [Point(offset, gain, deflection) for deflection in LADDER]
    results = Measurements(measure_many).get(*points)
    return fit_ladder({point.deflection: value for point, value in zip(points, results)})


POINT = re.compile(r"^@@point\s+offset=(\S+)\s+gain=(\S+)\s+deflection=(\S+)\s+held=(\S+)\s+prior=(\S+)\s*$")


def read_points(lines, settle):
    """Held outputs from the @@point lines; a garbled line or an unsettled point is an error."""
    results = {}
    for line in lines:
        if not line.startswith("@@point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise SimulationError(f"garbled point line {line.strip()!r}")
        offset, gain = int(match.group(1)), int(match.group(2))
        deflection = round(parse_value(match.group(3)) * 1e-12, 18)
        held, prior = parse_value(match.group(4)), parse_value(match.group(5))
        if abs(held - prior) > settle:
            raise SimulationError(f"point {offset} {gain} {deflection}: output moved {held - prior:.4g} V "
                                  "in the last period")
        results[Point(offset, gain, deflection)] = held
    return results


class Bench:
    """The transfer deck in one ngspice process; every point is a fresh transient."""

    def __init__(self, deck, periods, period, vcom, settle=2e-3, log=None):
        self.session = Session(deck, log=log)
        self.periods = periods
        self.period = period
        self.vcom = vcom
        self.settle = settle
        self.session.run(["save v(adc)"])

    def condition(self, vdd, temp):
        self.session.run([f"alterparam vdd={vdd}", "reset", f"option temp={temp}"])
        self.temp = temp

    def measure_many(self, points):
        lines = []
        period, count = self.period, self.periods
        for point in points:
            commands = [f"alterparam gain_code={point.gain}", f"alterparam offset_code={point.offset}",
                        f"alterparam deflection_pf={point.deflection * 1e12:.6g}", "reset",
                        f"option temp={self.temp}",
                        f"tran 200n {count * period + 40e-9:.6g}",
                        f"meas tran held find v(adc) at={count * period + 20e-9:.6g}",
                        f"meas tran prior find v(adc) at={(count - 1) * period + 20e-9:.6g}",
                        f"echo @@point offset={point.offset} gain={point.gain} "
                        f"deflection={point.deflection * 1e12:.6g} held=$&held prior=$&prior",
                        "destroy all"]
            lines += self.session.run(commands)
        raw = read_points(lines, self.settle)
        return {point: value - self.vcom for point, value in raw.items()}

    def close(self):
        self.session.close()


def write_deck(path, header, netlist, root, imbalance):
    with open(path, "w") as deck:
        deck.write(f"""dowsecv transfer with trim
.include {header}
.temp 27
.param vdd=5.0
.include {netlist}
.include {root}/cells/dowsecv.spice
.include {root}/benches/environment.spi
.include {root}/benches/clock.spi
.param imbalance={imbalance}
.param deflection_pf=0
vdeflection deflection 0 {{deflection_pf}}
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 dowsecv
.end
""")


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim dowsecv at 27 C and 5.0 V, then measure its ladder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "5.0")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    parser.add_argument("--vcom", type=float, default=float(os.environ.get("SIGNOFF_VCOM", "2.5")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "62.5e3")))
    parser.add_argument("--imbalance", default="300f", help="rest c_top - c_bot of the bench sensor")
    parser.add_argument("--periods", type=int, default=4, help="clock periods simulated per point")
    parser.add_argument("--trim-only", action="store_true")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist (or run under signoff)")
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
    folder = os.path.abspath(args.folder)
    deck = os.path.join(folder, "transfer.sp")
    write_deck(deck, os.path.abspath(args.header), os.path.abspath(args.netlist), root, args.imbalance)

    with open(os.path.join(folder, "transfer.log"), "w") as log:
        bench = Bench(deck, args.periods, 1 / args.fclk, args.vcom, log=log)
        try:
            bench.condition(5.0, 27)
            result = trim(bench.measure_many)
            print(f"offset_before_trim_mv = {result.offset_before * 1e3:.3f}")
            print(f"offset_code = {result.offset_code}")
            print(f"gain_code = {result.gain_code}")
            print(f"trim_sensitivity_mv_per_pf = {result.sensitivity * 1e-9:.3f}")
            if args.trim_only:
                return 0
            bench.condition(args.vdd, args.temp)
            fit = ladder(bench.measure_many, result.offset_code, result.gain_code)
        finally:
            bench.close()
    print(f"sensitivity_mv_per_pf = {fit.sensitivity * 1e-9:.3f}")
    print(f"offset_mv = {fit.offset * 1e3:.3f}")
    print(f"nonlinearity_pct = {fit.nonlinearity * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
