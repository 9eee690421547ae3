"""Closed-loop bench on the real-number model: the macro's model, the sensor that moves, the bench ADC
and the loop logic's own source in Icarus, with seeded readout and Brownian noise."""

import argparse
import datetime
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.signal import welch
from scipy.signal.windows import blackmanharris

from . import icarus, model, noise
from .ngspice import SimulationError
from .records import write_record

LOGIC = os.path.join(icarus.ROOT, "logic")
LOGIC_SOURCES = [os.path.join(LOGIC, name) for name in
                 ("loop_filter.sv", "set_point.sv", "decimator.sv", "dowsecv_loop.sv")]
BENCH_SOURCE = os.path.join(icarus.MODEL, "closed_loop.sv")

BOLTZMANN = 1.380649e-23
GAIN_CODE = 16
OFFSET_CODE = -15
SETTLE = 2048                 # periods from enable before a record starts
RECORD = 2 ** 15
DECIMATION = 32
WORD_FULL_SCALE = 2 ** 18
SET_POINT_FRACTION = 6
BAND = (10.0, 250.0)
SINE_CYCLES = 21              # 40.05 Hz over the record, so each harmonic falls on a bin
HARMONICS = range(2, 7)       # those inside the band
GRAVITY_TAUS = 5
OVERLOAD_LEVEL = 2.5
OVERLOAD_TIME = 10e-3
RECOVERY_LIMIT = 0.01
RECOVERY_WORDS = 8            # running mean over the band: 4.1 ms, first null at 244 Hz
LONG_RECORD = 2 ** 17
STEP_PERIODS = 4096
RECORD_COMMAND = "make record-closed-loop"
PARALLEL_RUNS = 4             # Icarus runs at once; each is a single thread
COLUMNS = ("n", "code", "self_test", "down", "valid", "word", "set_point", "impulse", "window_on",
           "window_down")


def compile_bench(folder):
    output = os.path.join(folder, "closed_loop.vvp")
    sources = icarus.MODEL_SOURCES + [icarus.SENSOR_SOURCE] + LOGIC_SOURCES + [BENCH_SOURCE]
    return icarus.compile_model(output, sources, top="closed_loop")


def read_record(lines, periods):
    """Columns of the @@period lines, every period once and in order, ended by @@done."""
    rows = []
    done = False
    for line in lines:
        if line.startswith("@@done"):
            done = True
        elif line.startswith("@@period"):
            words = line.split()[1:]
            if len(words) != len(COLUMNS):
                raise SimulationError(f"garbled period line: {line.strip()}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise SimulationError(f"garbled period line: {line.strip()}") from None
    if not done or len(rows) != periods:
        raise SimulationError(f"{len(rows)} periods of {periods}, {'with' if done else 'without'} @@done")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(1, periods + 1)):
        raise SimulationError("a period is missing, repeated or not finite")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def simulate(program, parameters, settings):
    arguments = [f"+{name}={int(value)}" if isinstance(value, int) else f"+{name}={float(value)!r}"
                 for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", program, f"+parameters={parameters}", *arguments],
                            capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        raise SimulationError(f"vvp exited with {result.returncode}: " + " ".join(output[-3:]))
    return read_record(result.stdout.splitlines(), settings["periods"])


def full_scale(record, period, proof_mass, standard_gravity):
    """Half the difference of the mean impulse of up and down windows, as an acceleration in g."""
    on = record["window_on"] > 0.5
    up = on & (record["window_down"] < 0.5)
    down = on & (record["window_down"] > 0.5)
    if up.sum() < 16 or down.sum() < 16:
        raise SimulationError("too few force windows of each direction for the full scale")
    impulse = record["impulse"]
    return (impulse[up].mean() - impulse[down].mean()) / 2 / period / proof_mass / standard_gravity


def words(record, start=0):
    """The decimated words from period start on, as fractions of full scale."""
    chosen = (record["valid"] > 0.5) & (record["n"] > start)
    return record["word"][chosen] / WORD_FULL_SCALE


def band_density(values, rate, band=BAND):
    """rms density over the band of a record, from a Welch spectrum."""
    segment = min(len(values), int(2 ** round(math.log2(rate / 8))))
    frequency, psd = welch(values, fs=rate, nperseg=segment, window="hann")
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 8:
        raise SimulationError("too few spectral lines in the band")
    return math.sqrt(np.mean(psd[chosen]))


def tone(values, cycles):
    """Amplitude of an exact-bin tone and the record with the tone fitted out."""
    count = len(values)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(fit[0], fit[1]), values - basis @ fit


def harmonic_dbc(values, cycles, harmonics=HARMONICS):
    """Largest harmonic of an exact-bin tone in dBc. The window keeps the set-point's slow settling
    out of the harmonics' bins, and a coherent tone puts each harmonic whole into its own bin."""
    window = blackmanharris(len(values))
    spectrum = np.abs(np.fft.rfft((values - np.mean(values)) * window))
    return max(20 * math.log10(spectrum[k * cycles] / spectrum[cycles]) for k in harmonics)


def recovery_time(disturbed, undisturbed, word_period, end_index):
    """Time from word end_index until the running means of the two word records, each over the
    RECOVERY_WORDS words up to a word, stay within RECOVERY_LIMIT of full scale of each other."""
    kernel = np.ones(RECOVERY_WORDS) / RECOVERY_WORDS
    means = np.convolve(disturbed - undisturbed, kernel, "valid")
    last = np.arange(RECOVERY_WORDS - 1, len(disturbed))
    bad = last[(np.abs(means) > RECOVERY_LIMIT) & (last >= end_index)]
    if len(bad) and bad[-1] == last[-1]:
        raise SimulationError("the overload run ends before the word recovers")
    return (bad[-1] + 1 - end_index if len(bad) else 0) * word_period


def readout_density(folder, header, netlist, root, kelvin, fs):
    """The noise bench's folded output density at this corner, from its own deck and estimate."""
    run = os.path.join(folder, "noise")
    os.makedirs(run, exist_ok=True)
    shutil.copyfile(netlist, os.path.join(run, "cells.spice"))
    with open(os.path.join(root, "benches", "noise.sp")) as handle:
        body = handle.read().splitlines()
    body = [line.replace(".include ../cells/", f".include {root}/cells/")
            .replace(".include environment.spi", f".include {root}/benches/environment.spi") for line in body[1:]]
    with open(os.path.join(run, "run.sp"), "w") as deck:
        deck.write("\n".join(["dowsecv closed loop: noise estimate at the corner", f".include {header}",
                              ".include cells.spice", *body, ""]))
    with open(os.path.join(run, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"the noise deck failed, see {run}/run.log")
    try:
        output, _, _, notes = noise.estimate(run, kelvin, fs)
    except (OSError, ValueError) as error:
        raise SimulationError(f"noise estimate: {error}") from None
    for line in notes:
        print(line)
    return output


def open_loop(run, scale, rate, periods=RECORD):
    """Codes per g and the in-band noise in g/rtHz of the open loop, a half full-scale tone fitted out."""
    opened = run(closed=0, sine=0.5 * scale, periods=SETTLE + periods)
    amplitude, rest = tone(opened["code"][SETTLE:], SINE_CYCLES * periods // RECORD)
    codes_per_g = amplitude / (0.5 * scale)
    return codes_per_g, band_density(rest, rate) / codes_per_g, rest / codes_per_g


def figures(run, period, mechanics):
    rate = 1 / period
    word_rate = rate / DECIMATION

    # full scale and closed-loop noise, idle
    idle = run()
    scale = full_scale(idle, period, mechanics["proof_mass"], mechanics["standard_gravity"])
    closed_noise = band_density(words(idle, SETTLE), word_rate) * scale
    print(f"full_scale_g = {scale:.4f}")

    # the runs that need only the full scale, side by side
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        opened = pool.submit(open_loop, run, scale, rate)
        sines = [(name, pool.submit(run, sine=fraction * scale))
                 for fraction, name in ((0.5, "harmonic_half_dbc"), (0.8, "harmonic_08_dbc"))]
        overloaded = pool.submit(overload, run, scale, period)
        codes_per_g, open_noise, _ = opened.result()

        # gravity, both signs, after five set-point time constants
        tau_periods = codes_per_g * scale * 2 ** SET_POINT_FRACTION
        wait = int(GRAVITY_TAUS * tau_periods)
        gravity = [(name, pool.submit(run, static=float(sign), periods=wait + RECORD))
                   for sign, name in ((1, "up"), (-1, "down"))]

        print(f"open_loop_codes_per_g = {codes_per_g:.1f}")
        print(f"open_loop_noise_ug_rthz = {open_noise * 1e6:.3f}")
        print(f"closed_loop_noise_ug_rthz = {closed_noise * 1e6:.3f}")
        print(f"noise_ratio = {closed_noise / open_noise:.3f}")
        for name, sine in sines:
            print(f"{name} = {harmonic_dbc(words(sine.result(), SETTLE), SINE_CYCLES):.2f}")
        for name, future in gravity:
            record = future.result()
            force = words(record, wait)
            print(f"gravity_{name}_force_pct = {np.mean(force) * 100:.3f}")
            print(f"gravity_{name}_noise_ratio = {band_density(force, word_rate) * scale / open_noise:.3f}")
            print(f"gravity_{name}_set_point_codes = {record['set_point'][-1] / 2 ** SET_POINT_FRACTION:.1f}")
        print(f"set_point_tau_s = {tau_periods * period:.3f}")
        undisturbed, disturbed = overloaded.result()

    recovery = recovery_time(disturbed, undisturbed, 1 / word_rate, int(math.ceil(OVERLOAD_TIME * word_rate)))
    print(f"overload_recovery_ms = {recovery * 1e3:.2f}")


def overload(run, scale, period):
    """Words from the overload's start, undisturbed and with 2.5 full scale for 10 ms, same seeds."""
    settings = dict(periods=SETTLE + int(round((OVERLOAD_TIME + 0.06) / period)), sine=0.3 * scale)
    undisturbed = words(run(**settings), SETTLE)
    disturbed = words(run(**settings, pulse_start=SETTLE * period, pulse_length=OVERLOAD_TIME,
                          pulse=OVERLOAD_LEVEL * scale), SETTLE)
    return undisturbed, disturbed


def records(run, period, mechanics, output):
    """Long records outside CI: noise spectra over 2^17 periods, a step and the overload."""
    rate = 1 / period
    word_rate = rate / DECIMATION
    idle = run(periods=SETTLE + LONG_RECORD)
    scale = full_scale(idle, period, mechanics["proof_mass"], mechanics["standard_gravity"])
    codes_per_g, open_noise, rest = open_loop(run, scale, rate, LONG_RECORD)
    closed = words(idle, SETTLE) * scale
    segment = 512
    frequency, closed_psd = welch(closed, fs=word_rate, nperseg=segment, window="hann")
    _, open_psd = welch(rest, fs=rate, nperseg=segment * DECIMATION, window="hann")
    spectrum = [("spectrum", f"{f:.3f}", f"{math.sqrt(c) * 1e6:.4f}", f"{math.sqrt(o) * 1e6:.4f}")
                for f, c, o in zip(frequency, closed_psd, open_psd[:len(frequency)]) if f > 0]

    step = run(periods=SETTLE + STEP_PERIODS, pulse_start=(SETTLE + STEP_PERIODS // 4) * period,
               pulse_length=1.0, pulse=0.5 * scale)
    step_words = words(step, SETTLE)
    step_rows = [("step", f"{(n + 1) / word_rate * 1e3:.3f}", f"{value:.5f}", "")
                 for n, value in enumerate(step_words)]
    undisturbed, disturbed = overload(run, scale, period)
    overload_rows = [("overload", f"{(n + 1) / word_rate * 1e3:.3f}", f"{a:.5f}", f"{b:.5f}")
                     for n, (a, b) in enumerate(zip(disturbed, undisturbed))]
    recovery = recovery_time(disturbed, undisturbed, 1 / word_rate, int(math.ceil(OVERLOAD_TIME * word_rate)))

    in_band = band_density(closed, word_rate)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    status = "met" if in_band / open_noise <= 1.5 and recovery <= 0.02 else "missed"
    basis = (f"closed loop on the real-number model (model/, Icarus) running logic/, with parameters and the "
             f"noise estimate from block simulations at {os.environ.get('SIGNOFF_CORNER', 'the corner')}; "
             f"spectra over {LONG_RECORD} periods, a 0.5 full-scale step, and 2.5 full scale for 10 ms")
    meta = dict(command=RECORD_COMMAND, date=date, source=("model", basis),
                status=f"{status}: noise ratio at most 1.5 and overload recovery within 20 ms")
    write_record(os.path.join(output, "closed_loop.csv"), "closed_loop", **meta,
                 header=["record", "x", "first", "second"], rows=spectrum + step_rows + overload_rows)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    summary = [("full scale", corner, f"{scale:.4f}", "g"),
               ("closed-loop noise, 10 to 250 Hz", corner, f"{in_band * 1e6:.3f}", "ug/rtHz"),
               ("open-loop noise, 10 to 250 Hz", corner, f"{open_noise * 1e6:.3f}", "ug/rtHz"),
               ("noise ratio", corner, f"{in_band / open_noise:.3f}", ""),
               ("overload recovery", corner, f"{recovery * 1e3:.2f}", "ms")]
    write_record(os.path.join(output, "closed_loop.summary.csv"), "closed_loop", **meta,
                 header=["quantity", "where", "value", "unit"], rows=summary)
    print(f"record_noise_ratio = {in_band / open_noise:.3f}")
    print(f"record_overload_recovery_ms = {recovery * 1e3:.2f}")


def plot(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or line.startswith("record,"):
                continue
            name, x, first, second = line.rstrip("\n").split(",")
            rows.setdefault(name, []).append((float(x), float(first), float(second) if second else math.nan))
    if set(rows) != {"spectrum", "step", "overload"}:
        raise SimulationError(f"{path}: needs the spectrum, step and overload records")
    fig, axes = plt.subplots(3, 1, figsize=(5.2, 7.0), dpi=110)
    spectrum = np.array(rows["spectrum"])
    axes[0].loglog(spectrum[:, 0], spectrum[:, 1], label="closed loop")
    axes[0].loglog(spectrum[:, 0], spectrum[:, 2], label="open loop")
    axes[0].axvspan(*BAND, alpha=0.1)
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("noise (ug/rtHz)")
    for axis, name, labels in ((axes[1], "step", ("word",)), (axes[2], "overload", ("overloaded", "undisturbed"))):
        data = np.array(rows[name])
        for column, label in enumerate(labels, 1):
            axis.plot(data[:, 0], data[:, column], linewidth=0.8, label=label)
        axis.set_xlabel("time (ms)")
        axis.set_ylabel(f"{name}: word (full scale)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_title("closed loop on the model at tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the closed loop on the real-number model")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    parser.add_argument("--records", action="store_true",
                        help="write the long records to the folder in place of the bench's figures")
    parser.add_argument("--plot", nargs=2, metavar=("RECORD", "PNG"), help="plot a written record and stop")
    args = parser.parse_args(argv)
    if args.plot:
        plot(*args.plot)
        return 0
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist (or run under signoff)")
    corner = {}
    for name in ("VDD", "VP", "VN", "VCOM", "FCLK", "TEMP"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if value is None:
            parser.error(f"SIGNOFF_{name} is not set")
        corner[name.lower()] = float(value)
    root = icarus.ROOT
    folder = os.path.abspath(args.folder)
    header, netlist = os.path.abspath(args.header), os.path.abspath(args.netlist)
    period = 1 / corner["fclk"]
    kelvin = corner["temp"] + 273.15

    # model parameters and noise at the corner
    sensor_values = model.sensor(os.path.join(root, "benches", "sensor.spi"))
    mechanics = model.mechanics(os.path.join(root, "benches", "sensor_mechanics.spi"))
    figures_found = model.block_parameters(folder, header, netlist, root, corner, period)
    parameters = {name: corner[name] for name in ("vp", "vn", "vcom")}
    parameters["c_pad_mass"] = sensor_values["c_pad_mass"]
    parameters.update({name: value for name, value in figures_found.items() if name in icarus.PARAMETER_NAMES})
    path = os.path.join(folder, "parameters.txt")
    icarus.write_parameters(path, parameters)
    density = readout_density(folder, header, netlist, root, kelvin, corner["fclk"])
    readout = density * math.sqrt(corner["fclk"] / 2)
    damping = mechanics["proof_mass"] * 2 * math.pi * mechanics["resonance"] / mechanics["quality"]
    brownian_density = math.sqrt(4 * BOLTZMANN * kelvin * damping) / mechanics["proof_mass"] \
        / mechanics["standard_gravity"]
    print(f"readout_noise_uv_rms = {readout * 1e6:.2f}")
    print(f"brownian_ug_rthz = {brownian_density * 1e6:.3f}")

    program = compile_bench(folder)
    base = dict(periods=SETTLE + RECORD, gain=GAIN_CODE, offset=OFFSET_CODE, closed=1, seed=args.seed,
                period=period, low_time=period / 2, c0=sensor_values["c0"], imbalance=sensor_values["imbalance"],
                **mechanics, static=0.0, sine=0.0, sine_hz=SINE_CYCLES / (RECORD * period), pulse_start=0.0,
                pulse_length=0.0, pulse=0.0, readout_noise=readout,
                brownian=brownian_density / math.sqrt(2 * period))

    def run(**changes):
        return simulate(program, path, {**base, **changes})

    if args.records:
        records(run, period, mechanics, folder)
    else:
        figures(run, period, mechanics)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"closed loop bench: {error}", file=sys.stderr)
        sys.exit(1)
