"""Model bench: block simulations give the real-number model its parameters, and the model's
sensitivity is compared with a transistor transient of the whole macro at gain codes 0 and 31, and
its self-test response with one on the sensor that moves at mid-scale codes."""

import argparse
import math
import os
import re
import sys

from . import blocks, icarus
from .ngspice import Session, SimulationError, read_values

COMPARED_CODES = (0, 31)
MID_GAIN = 16
STEP = 1e-12                  # deflection of C_T - C_B either side of rest, F
DWELL = 4                     # periods a level
STEP_DELAY = 2e-6             # into the reset half, like the function bench
STEP_EDGE = 100e-9

# self-test periods off, up and down, with the pins changed early in a reset half
OFF_PERIODS, UP_PERIODS, DOWN_PERIODS = 6, 18, 18
PIN_DELAY = 2e-6
PIN_EDGE = 20e-9
SETTLED_SAMPLES = 3
SELF_TEST_STEP = 50e-9


def sensor(path):
    """c0, imbalance and the summing node's pad of the bench sensor, which the model shares."""
    text = open(path).read()
    found = {}
    for name in ("c0", "imbalance"):
        match = re.search(rf"^\.param\b.*\b{name}=(\S+)", text, re.MULTILINE)
        if not match:
            raise SimulationError(f"{path} gives no {name}")
        found[name] = spice_number(match.group(1))
    match = re.search(r"^cpad_mass\s+mass\s+0\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"{path} gives no pad capacitor on mass")
    found["c_pad_mass"] = spice_number(match.group(1))
    return found


def mechanics(path):
    """d0, proof_mass, resonance, quality and standard_gravity of the sensor that moves."""
    text = open(path).read()
    found = {}
    for name in icarus.MECHANICS:
        match = re.search(rf"^\.param\b.*\b{name}=(\S+)", text, re.MULTILINE)
        if not match:
            raise SimulationError(f"{path} gives no {name}")
        found[name] = spice_number(match.group(1))
        if found[name] <= 0:
            raise SimulationError(f"{path} gives {name} = {found[name]:g}, not a positive value")
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SimulationError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deflection_steps(period):
    """(time, C_T - C_B change about rest) of the compared transient: -1 pF, then +1 pF."""
    return [(0.0, -STEP), (DWELL * period + STEP_DELAY, STEP)]


def sample_periods():
    """Periods whose held sample ends each level."""
    return DWELL, 2 * DWELL


def deflection_pwl(period):
    words = []
    level = None
    for time, value in deflection_steps(period):
        if level is None:
            words.append(f"0 {value * 1e12:g}")
        else:
            words.append(f"{time:.6g} {level * 1e12:g} {time + STEP_EDGE:.6g} {value * 1e12:g}")
        level = value
    return "pwl(" + " ".join(words) + ")"


def sensitivity(samples):
    """V/F from the held samples that end the two levels."""
    low, high = (samples[period] for period in sample_periods())
    return (high - low) / (2 * STEP)


def transistor_sensitivities(session, period, codes):
    found = {}
    for code in codes:
        names = [f"held{period_index}" for period_index in sample_periods()]
        commands = [f"alterparam gain_code={code}", "reset",
                    f"tran 200n {sample_periods()[-1] * period + 40e-9:.6g}"]
        for name, period_index in zip(names, sample_periods()):
            commands.append(f"meas tran {name} find v(adc) at={period_index * period + 20e-9:.6g}")
            commands.append(f"echo {name} = $&{name}")
        commands.append("destroy all")
        values = read_values(session.run(commands), names)
        found[code] = sensitivity({index: values[name] for index, name in zip(sample_periods(), names)})
    return found


def model_sensitivities(folder, parameters, sensor_values, period, low_time, codes, offset=0):
    found = {}
    program = icarus.compile_model(os.path.join(folder, "model.vvp"))
    for code in codes:
        stimulus = os.path.join(folder, f"stimulus_{code}.txt")
        icarus.write_stimulus(stimulus, gain=code, offset=offset, period=period, low_time=low_time,
                              periods=sample_periods()[-1], c0=sensor_values["c0"],
                              imbalance=sensor_values["imbalance"], steps=deflection_steps(period))
        samples = icarus.run(program, parameters, stimulus)
        found[code] = sensitivity({n: value for n, _, value in samples})
    return found


def agreement(model, transistors):
    """Error of the model against the transistors in percent at each compared code, and the worst magnitude."""
    missing = [code for code in transistors if code not in model]
    if missing or not transistors:
        raise SimulationError(f"the model has no sensitivity at codes {missing}")
    errors = {code: (model[code] / transistors[code] - 1) * 100 for code in sorted(transistors)}
    return errors, max(abs(error) for error in errors.values())


def self_test_changes(period, off=OFF_PERIODS, up=UP_PERIODS):
    """(time, mode) of the self-test pins: off for the first samples, then up, then down."""
    return [((off - 1) * period + PIN_DELAY, "up"), ((off + up - 1) * period + PIN_DELAY, "down")]


def self_test_periods(off=OFF_PERIODS, up=UP_PERIODS, down=DOWN_PERIODS):
    return off + up + down


def self_test_pwl(period, vdd):
    """pwl sources of self_test and self_test_down for the changes of self_test_changes."""
    levels = {"off": (0, 0), "up": (vdd, 0), "down": (vdd, vdd)}
    words = ([f"0 {levels['off'][0]:g}"], [f"0 {levels['off'][1]:g}"])
    mode = "off"
    for time, new in self_test_changes(period):
        for pin in (0, 1):
            words[pin].append(f"{time:.6g} {levels[mode][pin]:g} {time + PIN_EDGE:.6g} {levels[new][pin]:g}")
        mode = new
    return ["vself_test self_test 0 pwl(" + " ".join(words[0]) + ")",
            "vself_test_down self_test_down 0 pwl(" + " ".join(words[1]) + ")"]


def self_test_responses(samples, off=OFF_PERIODS, up=UP_PERIODS, down=DOWN_PERIODS):
    """Settled change of the held output with self-test up and down from the last samples with it off.

    samples maps n to the sample held at the n-th clk rise. The pins change early in the period that
    ends with a mode's last sample and are taken at its clk fall, so the next mode's first window
    follows that sample and reaches the one after it.
    """
    ends = {"off": off, "up": off + up, "down": off + up + down}
    missing = [n for end in ends.values() for n in range(end - SETTLED_SAMPLES + 1, end + 1) if n not in samples]
    if missing:
        raise SimulationError(f"no held sample at periods {missing}")
    settled = {mode: sum(samples[n] for n in range(end - SETTLED_SAMPLES + 1, end + 1)) / SETTLED_SAMPLES
               for mode, end in ends.items()}
    return {mode: settled[mode] - settled["off"] for mode in ("up", "down")}


def self_test_agreement(model, transistors):
    """Error of the model's self-test responses in percent of the transistors', and the worst magnitude."""
    if set(transistors) != {"up", "down"} or set(model) != {"up", "down"}:
        raise SimulationError(f"self-test responses of {sorted(model)} and {sorted(transistors)}, not up and down")
    for mode, value in transistors.items():
        if not math.isfinite(value) or value == 0:
            raise SimulationError(f"the transistors' self-test response {mode} is {value:g} V")
    errors = {mode: (model[mode] / transistors[mode] - 1) * 100 for mode in ("up", "down")}
    return errors, max(abs(error) for error in errors.values())


def transistor_self_test(session, period):
    """Held samples of the macro on the sensor that moves, self-test off, up and down."""
    periods = self_test_periods()
    names = [f"held{n}" for n in range(1, periods + 1)]
    commands = ["save v(adc)", f"tran 200n {periods * period + 40e-9:.6g} 0 {SELF_TEST_STEP:g}"]
    for n, name in enumerate(names, 1):
        commands += [f"meas tran {name} find v(adc) at={n * period + 20e-9:.6g}", f"echo {name} = $&{name}"]
    commands.append("destroy all")
    values = read_values(session.run(commands), names)
    return {n: values[name] for n, name in enumerate(names, 1)}


def model_self_test(folder, parameters, sensor_values, mechanics_values, period, low_time, gain=MID_GAIN):
    program = icarus.compile_model(os.path.join(folder, "model.vvp"))
    stimulus = os.path.join(folder, "stimulus_self_test.txt")
    icarus.write_stimulus(stimulus, gain=gain, offset=0, period=period, low_time=low_time,
                          periods=self_test_periods(), c0=sensor_values["c0"],
                          imbalance=sensor_values["imbalance"], mechanics=mechanics_values,
                          self_test=self_test_changes(period))
    return {n: value for n, _, value in icarus.run(program, parameters, stimulus)}


def block_parameters(folder, header, netlist, root, corner, period):
    """Every figure the model takes from the blocks, simulated at the run's corner."""
    found = {}
    vdd = corner["vdd"]
    runs = (("array", "cap_array with its wiring", "array.spi", False, False, lambda s: blocks.array(s, vdd)),
            ("sample_hold", "cds_sample_hold with its wiring and the adc", "sample_hold.spi", True, False,
             blocks.sample_hold),
            ("adc_release", "sample-and-hold releasing the adc", "adc_release.spi", True, False,
             blocks.adc_release),
            ("ota", "ota open loop with its load", "ota.spi", True, False, blocks.ota),
            ("phases", "phase generator in the clocked macro", "phases.spi", True, True,
             lambda s: blocks.phases(s, vdd, period)),
            ("excitation", "excitation with its plate load", "excitation.spi", True, False,
             lambda s: blocks.excitation(s, corner["vp"], corner["vn"], corner["vcom"])))
    for name, title, fragment, environment, clock, measure in runs:
        deck = os.path.join(folder, f"{name}.sp")
        blocks.write_deck(deck, f"dowsecv model parameters: {title}", header, netlist, root, fragment,
                          environment=environment, clock=clock)
        with open(os.path.join(folder, f"{name}.log"), "w") as log, Session(deck, log=log) as session:
            found.update(measure(session))
    return found


def compare_sensitivity(folder, path, sensor_values, period, low_time, root, includes):
    model = model_sensitivities(folder, path, sensor_values, period, low_time, COMPARED_CODES + (MID_GAIN,))
    deck = os.path.join(folder, "macro.sp")
    with open(deck, "w") as text:
        text.write("\n".join(["dowsecv model bench: the macro at the compared gain codes", *includes,
                              f"vdeflection deflection 0 {deflection_pwl(period)}",
                              f".include {root}/benches/model/macro.spi", ".end", ""]))
    with open(os.path.join(folder, "macro.log"), "w") as log, Session(deck, log=log) as session:
        transistors = transistor_sensitivities(session, period, COMPARED_CODES)

    errors, worst = agreement(model, transistors)
    for code in COMPARED_CODES:
        print(f"transistor_code{code}_mv_per_pf = {transistors[code] * 1e-9:.3f}")
        print(f"model_code{code}_mv_per_pf = {model[code] * 1e-9:.3f}")
        print(f"error_code{code}_pct = {errors[code]:.3f}")
    print(f"sensitivity_code16_mv_per_pf = {model[MID_GAIN] * 1e-9:.3f}")
    print(f"sensitivity_error_pct = {worst:.3f}")


def compare_self_test(folder, path, sensor_values, mechanics_values, period, low_time, root, includes, vdd):
    model_responses = self_test_responses(model_self_test(folder, path, sensor_values, mechanics_values, period,
                                                          low_time))
    deck = os.path.join(folder, "self_test.sp")
    with open(deck, "w") as text:
        text.write("\n".join(["dowsecv model bench: self-test of the macro on the sensor that moves", *includes,
                              f".include {root}/benches/sensor_mechanics.spi", *self_test_pwl(period, vdd),
                              f".include {root}/benches/model/self_test.spi", ".end", ""]))
    with open(os.path.join(folder, "self_test.log"), "w") as log, Session(deck, log=log) as session:
        transistor_responses = self_test_responses(transistor_self_test(session, period))

    errors, worst = self_test_agreement(model_responses, transistor_responses)
    for mode in ("up", "down"):
        print(f"transistor_self_test_{mode}_mv = {transistor_responses[mode] * 1e3:.3f}")
        print(f"model_self_test_{mode}_mv = {model_responses[mode] * 1e3:.3f}")
        print(f"self_test_error_{mode}_pct = {errors[mode]:.3f}")
    print(f"self_test_error_pct = {worst:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="parameterise the real-number model from block simulations "
                                                 "and compare it with the transistors")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--parameters-only", action="store_true",
                        help="write the model's parameters and stop, for the records")
    parser.add_argument("--compare", choices=("sensitivity", "self-test"), action="append",
                        help="compare only this figure with the transistors (default: both)")
    args = parser.parse_args(argv)
    compare = set(args.compare or ("sensitivity", "self-test"))
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist (or run under signoff)")
    corner = {}
    for name in ("VDD", "VP", "VN", "VCOM", "FCLK"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if value is None:
            parser.error(f"SIGNOFF_{name} is not set")
        corner[name.lower()] = float(value)
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
    folder = os.path.abspath(args.folder)
    header, netlist = os.path.abspath(args.header), os.path.abspath(args.netlist)
    period = 1 / corner["fclk"]
    low_time = period / 2

    sensor_values = sensor(os.path.join(root, "benches", "sensor.spi"))
    mechanics_values = mechanics(os.path.join(root, "benches", "sensor_mechanics.spi"))
    figures = block_parameters(folder, header, netlist, root, corner, period)
    parameters = {name: corner[name] for name in ("vp", "vn", "vcom")}
    parameters["c_pad_mass"] = sensor_values["c_pad_mass"]
    parameters.update({name: value for name, value in figures.items() if name in icarus.PARAMETER_NAMES})
    path = os.path.join(folder, "parameters.txt")
    icarus.write_parameters(path, parameters)
    print(f"k_sample_hold = {figures['k_sample_hold']:.5f}")
    print(f"gbw_mhz = {figures['gbw'] * 1e-6:.4g}")
    print(f"a0_db = {20 * math.log10(figures['a0']):.2f}")
    for plate in ("top", "bot"):
        print(f"t_force_{plate}_us = {(figures[f't_{plate}_pull_end'] - figures[f't_{plate}_pull']) * 1e6:.4f}")
        for edge in ("pull", "return"):
            print(f"tau_{plate}_{edge}_ns = {figures[f'tau_{plate}_{edge}'] * 1e9:.2f}")
    if args.parameters_only:
        return 0

    includes = [f".include {header}", f".include {netlist}", f".include {root}/cells/dowsecv.spice",
                f".include {root}/benches/environment.spi", f".include {root}/benches/clock.spi"]
    if "sensitivity" in compare:
        compare_sensitivity(folder, path, sensor_values, period, low_time, root, includes)
    if "self-test" in compare:
        compare_self_test(folder, path, sensor_values, mechanics_values, period, low_time, root, includes,
                          corner["vdd"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
