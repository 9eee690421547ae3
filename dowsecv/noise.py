"""Folded input-referred noise estimate of the correlated double sampler, from .noise.

ngspice has no periodic noise analysis, so the figure is an estimate: the ota output spectrum of the
static transfer configuration is weighted by the CDS response 4 sin^2(pi f dt), folded into the
first Nyquist band, and the sampled kT/C terms of the clamp island and the ADC release are added.
It is referred to the input by the test-charge gain that the noise deck measures at its own codes.
"""

import argparse
import glob
import os
import sys

import numpy as np

from .raw import read_raw

BOLTZMANN = 1.380649e-23
SWITCH_TERM = ".msky130_fd_pr__nfet_g5v0d10v5.id"


def leaf_terms(vectors):
    """Per-generator output noise vectors (V^2/Hz), leaving out each device's own sum."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    return {name: vectors[name] for name in names
            if not any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)}


def switch_name(term):
    """Instance path of an nfet_g5v0d10v5 from its channel noise vector name."""
    if not term.endswith(SWITCH_TERM) or not term.startswith("onoise.m."):
        return None
    return term[len("onoise.m."):-len(SWITCH_TERM)]


def spectrum(vectors, switches, kelvin, stray_share=0.01):
    """Total ota output PSD with every negative term of the kit's nfet channel noise handled.

    switches maps an instance path to (transimpedance^2 from its drain-source current to the ota
    output, its on-state gds), both on the noise frequency grid; their channel term is replaced by
    4kT gds |Z|^2. Any other negative nfet channel term (logic pull-downs, far from the signal) is
    taken at its magnitude and may not exceed stray_share of the total at any frequency. A nan, or
    a negative term of any other kind, is an error.
    Returns the PSD, the switches replaced, the listed switches left as the kit gives them, and the
    stray terms taken at their magnitude.
    """
    frequency = np.real(vectors["frequency"])
    total = np.zeros_like(frequency)
    stray = np.zeros_like(frequency)
    replaced, strays = [], []
    for name, values in sorted(leaf_terms(vectors).items()):
        values = np.real(values)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"noise term {name} is nan or infinite")
        device = switch_name(name)
        if device in switches:
            transfer, gds = switches[device]
            if np.any(~np.isfinite(transfer)) or not np.isfinite(gds) or gds <= 0:
                raise ValueError(f"switch {device}: transfer or gds is not usable")
            total += 4 * BOLTZMANN * kelvin * gds * transfer
            replaced.append(device)
            continue
        if np.all(values >= 0):
            total += values
            continue
        if device is None:
            raise ValueError(f"negative noise term {name} is not an nfet channel term")
        stray += np.abs(values)
        strays.append(device)
    total += stray
    if np.any(stray > stray_share * total):
        raise ValueError(f"negative channel terms of {', '.join(strays)} exceed {stray_share:.0%} of the "
                         "total; list their switches")
    return total, replaced, sorted(set(switches) - set(replaced)), strays


def cds_integral(frequency, psd, dt, low=10.0, high=100e6, points_per_lobe=64):
    """Integral of psd(f) 4 sin^2(pi f dt) df from low to high, psd interpolated in log-log.

    The sine lobes are 1/dt wide, so the grid is made fine in f rather than reusing the
    logarithmic .noise grid, which would alias them.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.size < 2 or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise ValueError("spectrum must be positive and finite")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ValueError("spectrum does not cover the band")
    step = 1.0 / (dt * points_per_lobe)
    fine = np.concatenate([np.geomspace(low, min(step, high), 200), np.arange(step, high, step), [high]])
    fine = np.unique(fine[(fine >= low) & (fine <= high)])
    density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(psd)))
    weighted = density * 4 * np.sin(np.pi * fine * dt) ** 2
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(fine)))


def folded_density(frequency, psd, k, fs, dt, kelvin, c_island, c_adc):
    """One-sided output PSD (V^2/Hz) at low frequency of the sampled CDS difference.

    The clamp opens with the hold closed and the ADC tracking, so it freezes the charge of the whole
    island (Cc, Cpx, Ch and the ADC capacitor), kT/c_island. Until the ADC is released at clk rising
    the hold and track switches keep moving charge inside the island, which leaves
    kT (1/c_adc - 1/c_island) on the ADC capacitor, so the two add up to kT/c_adc.
    """
    if not 0 < c_adc < c_island:
        raise ValueError(f"ADC capacitance {c_adc:g} F must be positive and below the island's {c_island:g} F")
    continuous = k * k * (2 / fs) * cds_integral(frequency, psd, dt)
    clamp = BOLTZMANN * kelvin / c_island
    release = BOLTZMANN * kelvin * (1 / c_adc - 1 / c_island)
    return continuous + (2 / fs) * (clamp + release)


def read_figures(path, names):
    """The figures a deck printed as 'name = number', each exactly once, finite."""
    found = {name: [] for name in names}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals and name.strip() in found:
                found[name.strip()].append(value.strip())
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise ValueError(f"{path}: {name} printed {len(values)} times, expected once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {values[0]!r} is not a number") from None
        if not np.isfinite(figures[name]):
            raise ValueError(f"{path}: {name} is {values[0]}")
    return figures


def corner_number(name):
    """A number that signoff sets in the environment for the corner."""
    value = os.environ.get(name)
    if value is None:
        raise ValueError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is {value}")
    return number


DECK_FIGURES = ("referral_gain_mv_per_pf", "k", "dt_us", "c_island_pf", "c_adc_pf")


def input_noise(frequency, psd, figures, fs, kelvin):
    """Output density (V/rtHz) at the ADC and the input-referred estimate (F/rtHz)."""
    gain = figures["referral_gain_mv_per_pf"] * 1e9
    k = figures["k"]
    dt = figures["dt_us"] * 1e-6
    if gain <= 0 or not 0 < k < 1 or not 0 < dt < 1 / fs:
        raise ValueError(f"deck figures out of range: {figures}")
    density = folded_density(frequency, psd, k, fs, dt, kelvin,
                             figures["c_island_pf"] * 1e-12, figures["c_adc_pf"] * 1e-12)
    return np.sqrt(density), np.sqrt(density) / gain


def subcircuits(text):
    """Instance lines of every subcircuit in a SPICE netlist, continuation lines joined."""
    cells, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current.append([word.lower() for word in words if "=" not in word])
    return cells


def resolve_switch(key, cells):
    """Device path of the nfet_g5v0d10v5 named by path~cell~net~net~gate, found by its connections.

    An extracted layout renumbers its devices, so a switch inside it is named by the nets it joins;
    exactly one nfet of the cell must join those nets with that gate.
    """
    parts = key.lower().split("~")
    if len(parts) != 5:
        raise ValueError(f"switch key {key!r} is not path~cell~net~net~gate")
    path, cell, first, second, gate = parts
    if cell not in cells:
        raise ValueError(f"switch {key}: the netlist has no subcircuit {cell}")
    found = [words[0] for words in cells[cell]
             if len(words) >= 6 and words[5].endswith("nfet_g5v0d10v5") and words[2] == gate
             and sorted((words[1], words[3])) == sorted((first, second))]
    if len(found) != 1:
        raise ValueError(f"switch {key}: {len(found)} nfets of {cell} join {first} and {second} "
                         f"with gate {gate}, not one")
    return f"{path}.{found[0]}"


def run_spectrum(folder, kelvin, noise_file="noise.raw", switch_files="switch.*.raw", netlist="cells.spice"):
    """The corrected ota output PSD of one noise bench run folder."""
    vectors = read_raw(os.path.join(folder, noise_file))
    frequency = np.real(vectors["frequency"])
    switches = {}
    cells = None
    for path in sorted(glob.glob(os.path.join(folder, switch_files))):
        device = os.path.basename(path)[len("switch."):-len(".raw")]
        if "~" in device:
            if cells is None:
                with open(os.path.join(folder, netlist)) as handle:
                    cells = subcircuits(handle.read())
            device = resolve_switch(device, cells)
        data = read_raw(path)
        if not np.allclose(np.real(data["frequency"]), frequency, rtol=1e-9):
            raise ValueError(f"{path}: frequency grid differs from the noise run")
        switches[device] = (np.real(data["h2"]), float(np.real(data["gds"])[0]))
    return (frequency, *spectrum(vectors, switches, kelvin))


def estimate(folder, kelvin, fs, noise="noise.raw", switches="switch.*.raw", log="run.log"):
    """Output and input-referred densities of one noise deck's run folder, with the notes to print."""
    figures = read_figures(os.path.join(folder, log), DECK_FIGURES)
    frequency, psd, replaced, unused, strays = run_spectrum(folder, kelvin, noise, switches)
    notes = [f"note: channel noise of fully-on switch {device} replaced by 4kT gds |Z|^2" for device in replaced]
    notes += [f"note: listed switch {device} is missing from the noise run" for device in unused]
    notes += [f"note: negative channel noise of {device} taken at its magnitude" for device in strays]
    if unused:
        raise ValueError(f"listed switches with no noise term: {', '.join(unused)}")
    output, referred = input_noise(frequency, psd, figures, fs, kelvin)
    at_100 = float(np.exp(np.interp(np.log(100.0), np.log(frequency), np.log(psd))))
    return output, referred, at_100, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="folded input-referred noise estimate")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--noise", default="noise.raw")
    parser.add_argument("--switches", default="switch.*.raw")
    parser.add_argument("--log", default="run.log", help="the deck's output with its figures")
    args = parser.parse_args(argv)
    try:
        kelvin = corner_number("SIGNOFF_TEMP") + 273.15
        fs = corner_number("SIGNOFF_FCLK")
        output, referred, at_100, notes = estimate(args.folder, kelvin, fs, args.noise, args.switches, args.log)
    except (OSError, ValueError) as error:
        raise SystemExit(f"noise estimate: {error}")
    for line in notes:
        print(line)
    print(f"ota_output_density_100hz_uv_rthz = {np.sqrt(at_100) * 1e6:.4f}")
    print(f"output_noise_uv_rthz = {output * 1e6:.4f}")
    print(f"input_noise_af_rthz = {referred * 1e18:.4f}")


if __name__ == "__main__":
    sys.exit(main())
