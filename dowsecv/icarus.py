"""The real-number model of dowsecv in Icarus Verilog: compile, run, parameter and stimulus files."""

import math
import os
import re
import subprocess

from dowsecv.ngspice import SimulationError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
MODEL = os.path.join(ROOT, "model")
RUN_SOURCE = os.path.join(MODEL, "run.sv")
SENSOR_SOURCE = os.path.join(MODEL, "sensor.sv")
TESTBENCH_SOURCE = os.path.join(MODEL, "tb_dowsecv_model.sv")

SAMPLE = re.compile(r"^@@sample\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class ModelError(SimulationError):
    pass


def read_names(path=os.path.join(MODEL, "parameter_names.svh")):
    with open(path) as handle:
        names = re.findall(r'"(\w+)"', handle.read())
    if not names or len(set(names)) != len(names):
        raise ModelError(f"{path}: no names or a repeated name")
    return tuple(names)


def read_sources(path=os.path.join(MODEL, "sources.f")):
    """The model's files in compile order, from the list that make uses too."""
    with open(path) as handle:
        sources = [os.path.join(ROOT, line.strip()) for line in handle
                   if line.strip() and not line.startswith("+")]
    if not sources:
        raise ModelError(f"{path}: no sources")
    return sources


PARAMETER_NAMES = read_names()
MODEL_SOURCES = read_sources()


def write_parameters(path, mapping):
    """One `name value` line for every name the model reads, and nothing else."""
    missing = [name for name in PARAMETER_NAMES if name not in mapping]
    extra = sorted(set(mapping) - set(PARAMETER_NAMES))
    if missing or extra:
        raise ModelError(f"parameters missing: {' '.join(missing) or 'none'}; "
                         f"unknown: {' '.join(extra) or 'none'}")
    lines = []
    for name in PARAMETER_NAMES:
        value = float(mapping[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite: {value}")
        lines.append(f"{name} {value!r}\n")
    with open(path, "w") as handle:
        handle.writelines(lines)


MECHANICS = ("d0", "proof_mass", "resonance", "quality", "standard_gravity")
MODES = {"off": 0, "up": 1, "down": -1}


def write_stimulus(path, gain, offset, period, low_time, periods, c0, imbalance, steps=(), sine=None,
                   mechanics=None, self_test=(), acceleration=()):
    """steps are (time, deflection) pairs in time order; sine is (amplitude, frequency).

    mechanics makes the sensor move: a mapping of MECHANICS. self_test holds (time, mode) pairs with
    the modes of MODES, and acceleration (time, g) pairs, each in time order.
    """
    if steps and sine:
        raise ModelError("a stimulus takes steps or a sine, not both")
    if (self_test or acceleration) and not mechanics:
        raise ModelError("self-test and acceleration need the moving sensor's mechanics")
    lines = [f"gain {int(gain)}\n", f"offset {int(offset)}\n", f"period {period!r}\n",
             f"low_time {low_time!r}\n", f"periods {int(periods)}\n", f"c0 {c0!r}\n",
             f"imbalance {imbalance!r}\n"]
    lines += [f"step {float(time)!r} {float(deflection)!r}\n" for time, deflection in steps]
    if sine:
        lines.append(f"sine {float(sine[0])!r} {float(sine[1])!r}\n")
    if mechanics:
        missing = [name for name in MECHANICS if name not in mechanics]
        extra = sorted(set(mechanics) - set(MECHANICS))
        if missing or extra:
            raise ModelError(f"mechanics missing: {' '.join(missing) or 'none'}; unknown: {' '.join(extra) or 'none'}")
        for name in MECHANICS:
            value = float(mechanics[name])
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"the sensor's {name} must be positive and finite: {value}")
            lines.append(f"{name} {value!r}\n")
    for time, mode in self_test:
        if mode not in MODES:
            raise ModelError(f"unknown self-test mode {mode!r}")
        lines.append(f"self_test {float(time)!r} {MODES[mode]}\n")
    lines += [f"acceleration {float(time)!r} {float(value)!r}\n" for time, value in acceleration]
    with open(path, "w") as handle:
        handle.writelines(lines)


def compile_model(output, sources=None, top="run"):
    """iverilog -g2012 of the model and its run testbench; returns the vvp program."""
    sources = list(sources or MODEL_SOURCES + [SENSOR_SOURCE, RUN_SOURCE])
    command = ["iverilog", "-g2012", "-I", MODEL, "-s", top, "-o", output] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return output


def stimulus_periods(path):
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if len(words) == 2 and words[0] == "periods":
                return int(words[1])
    raise ModelError(f"{path}: no periods line")


def read_samples(lines, periods):
    """(n, time, value) for n = 1 to periods, from @@sample lines ended by @@done.

    An unknown or non-finite value, a garbled line, a missing period or a missing @@done is an error.
    """
    samples = []
    done = False
    for line in lines:
        if line.startswith("@@done"):
            done = True
            continue
        if not line.startswith("@@sample"):
            continue
        if done:
            raise ModelError(f"sample after @@done: {line.strip()}")
        match = SAMPLE.match(line)
        if not match:
            raise ModelError(f"garbled sample line: {line.strip()}")
        try:
            number = int(match.group(1))
            time = float(match.group(2))
            value = float(match.group(3))
        except ValueError:
            raise ModelError(f"unknown or garbled value: {line.strip()}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ModelError(f"sample {number} is not finite: {line.strip()}")
        if number != len(samples) + 1:
            raise ModelError(f"sample {len(samples) + 1} is missing, next is {number}")
        samples.append((number, time, value))
    if not done:
        raise ModelError("the model ended without @@done")
    if len(samples) != periods:
        raise ModelError(f"{len(samples)} samples for {periods} periods")
    return samples


def run(program, parameters, stimulus):
    """Run a compiled model on a parameter file and a stimulus file; returns its samples."""
    command = ["vvp", "-n", program, f"+parameters={parameters}", f"+stimulus={stimulus}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        fatal = [line for line in output if "FATAL" in line or "ERROR" in line.upper()]
        raise ModelError(f"vvp exited with {result.returncode}: " + " ".join((fatal or output)[-3:]))
    return read_samples(result.stdout.splitlines(), stimulus_periods(stimulus))
