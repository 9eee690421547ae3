"""Trim procedure: offset code by sign and successive approximation, then gain code from a step.

Run as a command, it trims the macro at 27 C and 5.0 V in one ngspice process, then runs the
transfer ladder at the corner as one transient in the same process, so that a mismatch sample
keeps its draw.
"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field

from .ladder import fit_ladder, step_memory
from .ngspice import Session, SimulationError, parse_value

MAGNITUDE_BITS = 5
GAIN_BITS = 5
MAGNITUDE_LIMIT = 2 ** MAGNITUDE_BITS - 1
GAIN_LIMIT = 2 ** GAIN_BITS - 1
MID_GAIN = 16
TARGET = 0.5e12            # V/F, 500 mV/pF
STEP = 1e-12               # two-point step, F
BASE_STEPS = 3.681e-12 / 34.1e-15   # C_base in gain steps
LADDER = (-2e-12, -1e-12, 0.0, 1e-12, 2e-12)
DWELL = 3                  # periods a ladder rung
WINDOW = (-0.5, 2 ** GAIN_BITS - 0.5)   # computed gain code that rounds into 0..31
PROGRESS = "progress.txt"


class TrimRangeError(SimulationError):
    pass


class OffsetRangeError(TrimRangeError):
    pass


class CodeRangeError(SimulationError):
    pass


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
    gain_fraction: float       # code computed from the step at mid scale, before rounding
    points: dict = field(default_factory=dict)


def check_codes(offset, gain):
    """Refuse a code the array does not have, before anything is simulated."""
    if offset != int(offset) or abs(offset) > MAGNITUDE_LIMIT:
        raise CodeRangeError(f"offset code {offset} is outside -{MAGNITUDE_LIMIT} to {MAGNITUDE_LIMIT}")
    if gain != int(gain) or not 0 <= gain <= GAIN_LIMIT:
        raise CodeRangeError(f"gain code {gain} is outside 0 to {GAIN_LIMIT}")


class Progress:
    """Lines for a person following the trim, flushed one by one into the run's folder.

    They never hold an equals sign, so that no tool can take one for a `name = value` figure.
    """

    def __init__(self, stream):
        self.stream = stream
        self.start = time.monotonic()
        self.count = 0

    def say(self, text):
        self.stream.write(f"{time.monotonic() - self.start:7.1f} s  {text.replace('=', ' ')}\n")
        self.stream.flush()

    def point(self, point, value):
        self.count += 1
        self.say(f"point {self.count:2d}  offset {point.offset:+3d}  gain {point.gain:2d}  "
                 f"deflection {point.deflection * 1e12:+.1f} pF  output {value * 1e3:+9.3f} mV")

    def rung(self, deflection, first, last):
        self.say(f"rung  deflection {deflection * 1e12:+.1f} pF  first {first * 1e3:+9.3f} mV  "
                 f"last {last * 1e3:+9.3f} mV")


class Measurements:
    """Results matched to their inputs by value; measure_many returns a mapping, in any order."""

    def __init__(self, measure_many):
        self.measure_many = measure_many
        self.known = {}

    def get(self, *points):
        for point in points:
            check_codes(point.offset, point.gain)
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

    # full magnitude is kept only when code 31 leaves the output on the side of code 0
    if magnitude == MAGNITUDE_LIMIT:
        (value,) = measurements.get(Point(sign * magnitude, gain, 0.0))
        raise OffsetRangeError(f"imbalance beyond the offset trim: the best code {sign * magnitude:+d} leaves "
                               f"{value * 1e3:+.2f} mV at the output, against {before * 1e3:+.2f} mV at code 0")

    candidates = [magnitude, min(magnitude + 1, MAGNITUDE_LIMIT)]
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
    fraction = (BASE_STEPS + MID_GAIN) * measured / TARGET - BASE_STEPS
    if not WINDOW[0] <= fraction <= WINDOW[1]:
        raise TrimRangeError(f"gain code {fraction:.2f} is outside the window {WINDOW[0]} to {WINDOW[1]}: "
                             f"{measured * 1e-9:.1f} mV/pF at code {MID_GAIN} cannot be trimmed to "
                             f"{TARGET * 1e-9:.0f} mV/pF")
    code = max(0, min(2 ** GAIN_BITS - 1, round(fraction)))
    result = sensitivity(measurements, offset, code)
    miss = gain_miss(result, code)
    if abs(miss) > 0.5:
        neighbour = code + (1 if miss > 0 else -1)
        if 0 <= neighbour < 2 ** GAIN_BITS:
            other = sensitivity(measurements, offset, neighbour)
            if abs(other - TARGET) < abs(result - TARGET):
                code, result = neighbour, other
    return code, result, fraction


def trim(measure_many):
    measurements = Measurements(measure_many)
    offset, before = trim_offset(measurements)
    gain, result, fraction = trim_gain(measurements, offset)
    return TrimResult(offset, gain, before, result, fraction, dict(measurements.known))


def ladder(measure_rungs, offset, gain):
    """Fit of the last sample of each rung, and the memory shown by the first sample after each step.

    measure_rungs(offset, gain) returns {input: (first, last)} for the rungs of LADDER, applied in
    that order in one transient.
    """
    check_codes(offset, gain)
    rungs = measure_rungs(offset, gain)
    missing = [x for x in LADDER if x not in rungs]
    if missing:
        raise SimulationError(f"ladder has no samples for {missing}")
    fit = fit_ladder({x: rungs[x][1] for x in LADDER})
    return fit, step_memory(rungs, LADDER)


POINT = re.compile(r"^@@point\s+offset=(\S+)\s+gain=(\S+)\s+deflection=(\S+)\s+held=(\S+)\s+prior=(\S+)\s*$")
RUNG = re.compile(r"^@@rung\s+deflection=(\S+)\s+first=(\S+)\s+last=(\S+)\s+prior=(\S+)\s*$")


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


def read_rungs(lines, settle):
    """First and last held samples of each ladder rung from the @@rung lines."""
    rungs = {}
    for line in lines:
        if not line.startswith("@@rung"):
            continue
        match = RUNG.match(line.strip())
        if not match:
            raise SimulationError(f"garbled rung line {line.strip()!r}")
        deflection = round(parse_value(match.group(1)) * 1e-12, 18)
        first, last, prior = (parse_value(match.group(index)) for index in (2, 3, 4))
        if abs(last - prior) > settle:
            raise SimulationError(f"rung {deflection}: output moved {last - prior:.4g} V in its last period")
        if deflection in rungs:
            raise SimulationError(f"rung {deflection} given twice")
        rungs[deflection] = (first, last)
    return rungs


class Bench:
    """The transfer deck in one ngspice process; every point is a fresh transient."""

    def __init__(self, deck, periods, period, vcom, settle=2e-3, log=None, progress=None,
                 command=("ngspice", "-p")):
        self.session = Session(deck, command=command, log=log)
        self.periods = periods
        self.period = period
        self.vcom = vcom
        self.settle = settle
        self.progress = progress
        self.session.run(["save v(adc)"])

    def condition(self, vdd, temp):
        self.session.run([f"alterparam vdd={vdd}", "reset", f"option temp={temp}"])
        self.temp = temp
        if self.progress:
            self.progress.say(f"{vdd:.2f} V and {temp:g} C")

    def measure_many(self, points):
        for point in points:
            check_codes(point.offset, point.gain)
        results = {}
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
            for found, value in read_points(self.session.run(commands), self.settle).items():
                results[found] = value - self.vcom
                if self.progress:
                    self.progress.point(found, results[found])
        return results

    def measure_rungs(self, offset, gain):
        """The whole ladder in one transient; each step falls 2 us into a reset half."""
        check_codes(offset, gain)
        if self.progress:
            self.progress.say(f"ladder of {len(LADDER)} rungs at offset {offset:+d} and gain {gain}, "
                              f"{DWELL * len(LADDER)} periods in one transient")
        period = self.period
        commands = [f"alterparam gain_code={gain}", f"alterparam offset_code={offset}",
                    "alterparam deflection_pf=0", "alterparam ladder=1", "reset", f"option temp={self.temp}",
                    f"tran 200n {DWELL * len(LADDER) * period + 40e-9:.6g}"]
        for rung, deflection in enumerate(LADDER):
            start = rung * DWELL
            for name, periods in (("first", start + 1), ("last", start + DWELL), ("prior", start + DWELL - 1)):
                commands.append(f"meas tran {name}{rung} find v(adc) at={periods * period + 20e-9:.6g}")
            commands.append(f"echo @@rung deflection={deflection * 1e12:.6g} first=$&first{rung} "
                            f"last=$&last{rung} prior=$&prior{rung}")
        commands += ["destroy all", "alterparam ladder=0", "reset"]
        rungs = read_rungs(self.session.run(commands), self.settle)
        rungs = {x: (first - self.vcom, last - self.vcom) for x, (first, last) in rungs.items()}
        if self.progress:
            for deflection in sorted(rungs):
                self.progress.rung(deflection, *rungs[deflection])
        return rungs

    def close(self):
        self.session.close()


def ladder_profile(delay="2u", edge="100n"):
    """PWL of the ladder in pF, scaled by the ladder parameter; rung r starts at r DWELL periods + delay."""
    words = [f"0 {{{LADDER[0] * 1e12:g}*ladder}}"]
    for rung in range(1, len(LADDER)):
        start = f"{rung * DWELL}*period+{delay}"
        words.append(f"{{{start}}} {{{LADDER[rung - 1] * 1e12:g}*ladder}}")
        words.append(f"{{{start}+{edge}}} {{{LADDER[rung] * 1e12:g}*ladder}}")
    return " ".join(words)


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
.param deflection_pf=0 ladder=0
vdeflection deflection ladder_level {{deflection_pf}}
vladder ladder_level 0 pwl({ladder_profile()})
xdut vdd 0 vp vn vcom ibias clk top bot mass out offset5 offset4 offset3 offset2 offset1 offset0
+ gain4 gain3 gain2 gain1 gain0 0 0 dowsecv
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
    # two periods a point: the operating point lies in a reset half, so the first held sample is
    # already settled and serves to check the second
    parser.add_argument("--periods", type=int, default=2, help="clock periods simulated per point")
    parser.add_argument("--trim-only", action="store_true")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist (or run under signoff)")
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
    folder = os.path.abspath(args.folder)
    deck = os.path.join(folder, "transfer.sp")
    write_deck(deck, os.path.abspath(args.header), os.path.abspath(args.netlist), root, args.imbalance)

    with open(os.path.join(folder, PROGRESS), "w") as stream:
        progress = Progress(stream)
        try:
            run(args, deck, folder, progress)
        except SimulationError as error:
            progress.say(f"stopped, {error}")
            print(f"dowsecv.trim: {error}", file=sys.stderr)
            return 1
        progress.say("done")
    return 0


def run(args, deck, folder, progress):
    with open(os.path.join(folder, "transfer.log"), "w") as log:
        bench = Bench(deck, args.periods, 1 / args.fclk, args.vcom, log=log, progress=progress)
        try:
            bench.condition(5.0, 27)
            result = trim(bench.measure_many)
            print(f"offset_before_trim_mv = {result.offset_before * 1e3:.3f}")
            print(f"offset_code = {result.offset_code}")
            print(f"gain_code = {result.gain_code}")
            print(f"gain_code_fraction = {result.gain_fraction:.3f}")
            print(f"trim_sensitivity_mv_per_pf = {result.sensitivity * 1e-9:.3f}")
            if args.trim_only:
                return
            bench.condition(args.vdd, args.temp)
            fit, memory = ladder(bench.measure_rungs, result.offset_code, result.gain_code)
        finally:
            bench.close()
    print(f"sensitivity_mv_per_pf = {fit.sensitivity * 1e-9:.3f}")
    print(f"offset_mv = {fit.offset * 1e3:.3f}")
    print(f"nonlinearity_pct = {fit.nonlinearity * 100:.4f}")
    print(f"memory_pct = {memory * 100:.4f}")


if __name__ == "__main__":
    sys.exit(main())
