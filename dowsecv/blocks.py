"""Block simulations that give the real-number model its parameters, each block with its real loads."""

import math
import os
import re

from .ngspice import SimulationError, read_values

CODES = 32
PROBE_FREQUENCY = 1e3
OMEGA = 2 * math.pi * PROBE_FREQUENCY


def write_deck(path, title, header, netlist, root, fragment, environment=True, clock=False):
    lines = [title, f".include {header}", f".include {netlist}", f".include {root}/cells/dowsecv.spice"]
    if environment:
        lines.append(f".include {root}/benches/environment.spi")
    if clock:
        lines.append(f".include {root}/benches/clock.spi")
    lines += [f".include {root}/benches/model/{fragment}", ".end", ""]
    with open(path, "w") as deck:
        deck.write("\n".join(lines))


def bits(name, code, vdd, width=5):
    return [f"alter v{name}{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(width)]


def capacitance(session, name, expression, sign=1.0):
    """One ac point at PROBE_FREQUENCY; expression is a complex current or admittance."""
    values = session.values(["ac lin 1 1k 1k",
                             f"let value = {sign}*imag({expression})/(2*pi*{PROBE_FREQUENCY:g})",
                             f"echo {name} = $&value", "destroy all"], [name])
    value = values[name]
    if value <= 0:
        raise SimulationError(f"{name} came out {value:.4g} F, not a capacitance")
    return value


def array(session, vdd):
    """C_f per gain code and C_ofs per offset magnitude, both read as current into the summing node."""
    found = {}
    session.run(bits("offset", 0, vdd) + ["alter vdrive ac=1", "alter vtrim ac=0", "alter vsum ac=0"])
    for code in range(CODES):
        session.run(bits("gain", code, vdd))
        found[f"c_f{code}"] = capacitance(session, f"c_f{code}", "vsum#branch")
    session.run(bits("gain", 0, vdd) + ["alter vdrive ac=0", "alter vtrim ac=1"])
    for code in range(CODES):
        session.run(bits("offset", code, vdd))
        if code == 0:
            value = session.values(["ac lin 1 1k 1k", f"let value = imag(vsum#branch)/(2*pi*{PROBE_FREQUENCY:g})",
                                    "echo c_ofs0 = $&value", "destroy all"], ["c_ofs0"])["c_ofs0"]
            found["c_ofs0"] = value
        else:
            found[f"c_ofs{code}"] = capacitance(session, f"c_ofs{code}", "vsum#branch")
    session.run(bits("offset", 0, vdd) + ["alter vtrim ac=0", "alter vsum ac=1"])
    found["c_array_total"] = capacitance(session, "c_array_total", "vsum#branch", sign=-1.0)
    return found


def sample_hold(session):
    """Cc, Cpx, Ch and the adc capacitor from static switch states; r_clamp from two operating points.

    Cpx is what the clamp node carries besides Cc with the hold closed, the hold switch's channel
    included, so that Cc / (Cc + Cpx + Ch + Cadc) is the island's transfer in the transfer half.
    """
    def state(clamp, hold, track, drive=0, probe_clamp=0, probe_out=0, probe_dc=0):
        session.run([f"alterparam clamp_on={clamp}", f"alterparam hold_on={hold}", f"alterparam track_on={track}",
                     f"alterparam ac_drive={drive}", f"alterparam probe_clamp={probe_clamp}",
                     f"alterparam probe_out={probe_out}", f"alterparam probe_dc={probe_dc}", "reset"])

    def ratio(name, node):
        return session.values(["ac lin 1 1k 1k", f"let value = real(v({node})/v(drive))",
                               f"echo {name} = $&value", "destroy all"], [name])[name]

    def level(name, node):
        return session.values(["op", f"let value = v({node})", f"echo {name} = $&value", "destroy all"],
                              [name])[name]

    found = {}
    state(0, 0, 1, probe_clamp=1)
    clamp_node = capacitance(session, "c_clamp_node", "1/v(xsample.clamp_node)")
    state(0, 0, 1, drive=1)
    found["c_c"] = ratio("coupling", "xsample.clamp_node") * clamp_node

    state(0, 0, 0, probe_out=1)
    found["c_h"] = capacitance(session, "c_hold_node", "1/v(out)")
    state(0, 0, 1, probe_out=1)
    found["c_adc"] = capacitance(session, "c_hold_node_tracking", "1/v(out)") - found["c_h"]

    state(0, 1, 1, probe_clamp=1)
    island = capacitance(session, "c_island", "1/v(xsample.clamp_node)")
    found["c_px"] = island - found["c_c"] - found["c_h"] - found["c_adc"]
    state(0, 1, 1, drive=1)
    found["k_sample_hold"] = ratio("k_sample_hold", "out")

    state(1, 0, 0)
    resting = level("resting", "xsample.clamp_node")
    state(1, 0, 0, probe_dc="1u")
    found["r_clamp"] = (level("pushed", "xsample.clamp_node") - resting) / 1e-6
    for name in ("c_adc", "c_px", "r_clamp"):
        if found[name] <= 0:
            raise SimulationError(f"{name} came out {found[name]:.4g}")
    return found


def ota(session):
    """Open-loop gain at 0.1 Hz, unity-gain frequency and input capacitance.

    A failed operating point falls back to a transient one that can leave the output at a rail,
    where every figure would be meaningless, so the output's level is checked first.
    """
    level = session.values(["op", "let level = v(drive) - v(vcom)", "echo ota_level = $&level", "destroy all"],
                           ["ota_level"])["ota_level"]
    if abs(level) > 0.2:
        raise SimulationError(f"the ota output sits {level:.3g} V from vcom in its open-loop bench")
    lines = session.run(["ac dec 20 0.1 1g",
                         "let gain = abs(v(drive)/v(inn))",
                         "let a0 = gain[0]",
                         "echo a0 = $&a0",
                         "meas ac gbw when gain=1",
                         "echo gbw = $&gbw",
                         "destroy all",
                         "ac lin 1 1k 1k",
                         f"let value = -imag(vinput#branch)/(2*pi*{PROBE_FREQUENCY:g})",
                         "echo c_ota_in = $&value",
                         "destroy all"])
    found = read_values(lines, ["a0", "gbw", "c_ota_in"])
    for name, value in found.items():
        if value <= 0:
            raise SimulationError(f"{name} came out {value:.4g}")
    return found


# periods of the phase deck: windows up, down and off after the first three clk rises
PHASE_PERIODS = 4
UP_PERIOD, DOWN_PERIOD, OFF_PERIOD = 1, 2, 3

PHASE_EDGES = (
    # name, clk edge, node, its edge, period of the clk edge
    ("t_reset_open", "fall", "xdut.xcore.rst", "fall", OFF_PERIOD),
    ("t_settle", "fall", "xdut.xcore.clamp", "fall", OFF_PERIOD),
    ("t_swap", "fall", "xdut.xcore.pt", "rise", OFF_PERIOD),
    ("t_hold_open", "rise", "xdut.xcore.hold", "fall", OFF_PERIOD),
    ("t_return", "rise", "xdut.xcore.pr_b", "fall", OFF_PERIOD),
    ("t_reset_close", "rise", "xdut.xcore.rst", "rise", OFF_PERIOD),
    ("t_drain", "rise", "xdut.xcore.hold", "rise", OFF_PERIOD),
    ("t_top_release", "rise", "xdut.xcore.top_ref_b", "rise", UP_PERIOD),
    ("t_top_pull", "rise", "xdut.xcore.top_pull", "rise", UP_PERIOD),
    ("t_top_pull_end", "rise", "xdut.xcore.top_pull", "fall", UP_PERIOD),
    ("t_top_return", "rise", "xdut.xcore.top_return_b", "fall", UP_PERIOD),
    ("t_top_restore", "fall", "xdut.xcore.top_ref_b", "fall", UP_PERIOD),
    ("t_bot_release", "rise", "xdut.xcore.bot_ref", "fall", DOWN_PERIOD),
    ("t_bot_pull", "rise", "xdut.xcore.bot_pull", "rise", DOWN_PERIOD),
    ("t_bot_pull_end", "rise", "xdut.xcore.bot_pull", "fall", DOWN_PERIOD),
    ("t_bot_return", "rise", "xdut.xcore.bot_return", "rise", DOWN_PERIOD),
    ("t_bot_restore", "fall", "xdut.xcore.bot_ref", "rise", DOWN_PERIOD),
)
EDGE_LEAD = 50e-9


def phases(session, vdd, period, low_time=None):
    """Delays from the start of each bench clock edge to the phases and the self-test window's nets.

    The model's clk edge is the instant the bench clock's source starts to move, which is also what
    the bench's adc switches are timed from. The clock buffer trips before the clk pin reaches vdd/2,
    so a delay read from vdd/2 can come out negative. Each edge is read in its own period, the
    window's in those that pull up and down and the others in the last, which pulls neither.
    """
    low_time = period / 2 if low_time is None else low_time
    nodes = sorted({node for _, _, node, _, _ in PHASE_EDGES})
    commands = ["save v(clk_source) " + " ".join(f"v({node})" for node in nodes),
                f"tran 20n {PHASE_PERIODS * period:.6g}"]
    for name, clk_edge, node, edge, index in PHASE_EDGES:
        # the clock rises at the start of each period and falls low_time before its end
        start = index * period + (period - low_time if clk_edge == "fall" else 0.0) - EDGE_LEAD
        start_level = 0.99 * vdd if clk_edge == "fall" else 0.01 * vdd
        commands.append(f"meas tran {name} trig v(clk_source) val={start_level:g} {clk_edge}=1 td={start:.6g} "
                        f"targ v({node}) val={vdd / 2:g} {edge}=1 td={start:.6g}")
        commands.append(f"echo {name} = $&{name}")
    commands.append("destroy all")
    found = read_values(session.run(commands), [name for name, *_ in PHASE_EDGES])
    for name, value in found.items():
        if not 0 < value < period / 2:
            raise SimulationError(f"{name} came out {value:.4g} s, outside the clock's half period")
    return found


def adc_release(session, swing=0.5):
    """Gain from out before the adc's release to the value it keeps, from two levels of the island."""
    found = {}
    for sign in (1, -1):
        names = [f"before{sign + 1}", f"after{sign + 1}"]
        lines = session.run([f"alterparam level={sign * swing}", "reset", "save v(out) v(adc)", "tran 2n 2.2u",
                             f"meas tran {names[0]} find v(out) at=1.99u", f"echo {names[0]} = $&{names[0]}",
                             f"meas tran {names[1]} find v(adc) at=2.15u", f"echo {names[1]} = $&{names[1]}",
                             "destroy all"])
        values = read_values(lines, names)
        found[sign] = (values[names[0]], values[names[1]])
    moved = found[1][0] - found[-1][0]
    if moved < swing / 2:
        raise SimulationError(f"the island moved {moved:.4g} V for a {2 * swing:g} V swing of the ota side")
    return {"adc_capture_gain": (found[1][1] - found[-1][1]) / moved}


# the plate deck's schedule, s
PLATE_SCHEDULE = {"release": 1e-6, "pull_start": 1.1e-6, "pull_end": 4.6e-6, "return_start": 4.7e-6,
                  "return_end": 8.6e-6}
PLATE_STEP = 1e-9


def edge_integral(start, target, mass, tau, duration):
    """Integral of (v - mass)^2 over duration for v going from start toward target with tau."""
    offset, amount = target - mass, start - target
    return (offset * offset * duration + 2 * offset * amount * tau * -math.expm1(-duration / tau)
            + amount * amount * tau / 2 * -math.expm1(-2 * duration / tau))


def matched_time_constant(integral, start, target, mass, duration):
    """The time constant whose exponential edge gives the same integral of (v - mass)^2.

    The force of a plate goes with (v - mass)^2, so this is the edge that pulls as hard as the
    simulated one. The edge must have settled well inside the duration.
    """
    low, high = duration * 1e-6, duration / 3

    def error(tau):
        return edge_integral(start, target, mass, tau, duration) - integral

    if not math.isfinite(integral) or error(low) * error(high) > 0:
        raise SimulationError(f"no exponential edge from {start:.4g} V to {target:.4g} V within {duration:.3g} s "
                              f"gives an integral of {integral:.4g} V^2 s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def excitation(session, vp, vn, vcom):
    """Time constants of each plate's pull to vss and return to its reference, matched in force."""
    schedule = PLATE_SCHEDULE
    commands = [f"alterparam {name}={value:g}" for name, value in schedule.items()]
    commands += ["reset", "save v(top) v(bot) v(mass)",
                 f"tran {PLATE_STEP:g} {schedule['return_end'] + 0.4e-6:.6g} 0 {PLATE_STEP:g}"]
    names = []
    for plate in ("top", "bot"):
        commands.append(f"let {plate}_gap = (v({plate}) - v(mass))^2")
        for edge, begin, end in (("pull", "pull_start", "pull_end"), ("return", "return_start", "return_end")):
            integral, level = f"{plate}_{edge}_integral", f"{plate}_{edge}_start"
            commands += [f"meas tran {integral} integ {plate}_gap from={schedule[begin]:g} to={schedule[end]:g}",
                         f"echo {integral} = $&{integral}",
                         f"meas tran {level} find v({plate}) at={schedule[begin]:g}",
                         f"echo {level} = $&{level}"]
            names += [integral, level]
    commands.append("destroy all")
    values = read_values(session.run(commands), names)

    references = {"top": vp, "bot": vn}
    found = {}
    for plate in ("top", "bot"):
        for edge, begin, end, target in (("pull", "pull_start", "pull_end", 0.0),
                                         ("return", "return_start", "return_end", references[plate])):
            found[f"tau_{plate}_{edge}"] = matched_time_constant(
                values[f"{plate}_{edge}_integral"], values[f"{plate}_{edge}_start"], target, vcom,
                schedule[end] - schedule[begin])
    return found
