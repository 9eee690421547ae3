import math
import os
import re
import subprocess

import pytest

from dowsecv import blocks, icarus, model
from dowsecv.ngspice import Session, SimulationError, read_values

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
VDD, VCOM = 5.0, 2.5
PERIOD = 16e-6


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def evaluate(expression, vectors):
    """An ngspice expression over the vectors of the last analysis, None if one of them is missing."""
    text = re.sub(r"\bv\([\w.]+\)", lambda match: f"vector({match.group(0)!r})", expression)
    text = re.sub(r"[\w.]+#branch", lambda match: f"vector({match.group(0)!r})", text)
    functions = {"__builtins__": {}, "vector": vectors.__getitem__, "pi": math.pi, "abs": abs,
                 "real": lambda value: complex(value).real, "imag": lambda value: complex(value).imag}
    try:
        return eval(text, functions)
    except KeyError:
        return None


class FakeSession:
    """Stands in for ngspice: the circuit gives each analysis's vectors from the alter and alterparam
    states and the ac frequency; an echo of a missing value prints nothing, as a lost line would."""

    def __init__(self, circuit, state=None):
        self.circuit = circuit
        self.state = dict(state or {})
        self.vectors = {}
        self.commands = []

    def run(self, commands):
        lines = []
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if words[0] == "alterparam":
                name, value = words[1].split("=")
                self.state[name] = number(value)
            elif words[0] == "alter":
                key, value = words[2].split("=")
                self.state[f"{words[1]}.{key}"] = number(value)
            elif words[0] == "ac":
                self.state["frequency"] = number(words[3])
                self.vectors = self.circuit("ac", self.state)
            elif words[0] in ("op", "tran"):
                self.vectors = self.circuit(words[0], self.state)
            elif words[0] == "let":
                name, expression = command[4:].split("=", 1)
                self.vectors[name.strip()] = evaluate(expression, self.vectors)
            elif words[0] == "meas" and "find" in words:
                self.vectors[words[2]] = evaluate(words[words.index("find") + 1], self.vectors)
            elif words[0] == "destroy":
                self.vectors = {}
            elif words[0] == "echo" and "$&" in command:
                value = self.vectors.get(command.split("$&")[1].strip())
                if value is not None:
                    lines.append(f"{words[1]} = {value!r}\n")
        return lines

    def values(self, commands, names):
        return read_values(self.run(commands), [name.lower() for name in names])


# array bench
ARRAY_DECK = {**{f"vgain{bit}.dc": VDD * (bit == 4) for bit in range(5)},
              **{f"voffset{bit}.dc": 0.0 for bit in range(5)},
              "vdrive.ac": 0.0, "vtrim.ac": 0.0, "vsum.ac": 0.0}
OFFSET_RESIDUAL = 0.5e-15
SUM_REST = 1.9e-12


def array_code(state, source):
    return sum(1 << bit for bit in range(5) if state[f"{source}{bit}.dc"] > VDD / 2)


def array_circuit(missing_gain=None):
    def circuit(analysis, state):
        gain, offset = array_code(state, "vgain"), array_code(state, "voffset")
        if gain == missing_gain:
            return {}
        c_f = 3.7e-12 + 34e-15 * gain
        c_ofs = OFFSET_RESIDUAL + 21e-15 * offset
        s = 2j * math.pi * state["frequency"]
        current = s * (c_f * state["vdrive.ac"] + c_ofs * state["vtrim.ac"]
                       - (c_f + c_ofs + SUM_REST) * state["vsum.ac"])
        return {"vsum#branch": current}
    return circuit


def test_array_reads_every_code():
    found = blocks.array(FakeSession(array_circuit(), ARRAY_DECK), VDD)
    assert found["c_f31"] == pytest.approx(3.7e-12 + 31 * 34e-15, rel=1e-9, abs=0)
    assert found["c_f0"] == pytest.approx(3.7e-12, rel=1e-9, abs=0)
    assert found["c_ofs16"] == pytest.approx(OFFSET_RESIDUAL + 16 * 21e-15, rel=1e-9, abs=0)
    assert found["c_ofs0"] == pytest.approx(OFFSET_RESIDUAL, rel=1e-9, abs=0)
    assert found["c_array_total"] == pytest.approx(3.7e-12 + OFFSET_RESIDUAL + SUM_REST, rel=1e-9, abs=0)
    assert len([name for name in found if name.startswith("c_f")]) == 32


def test_missing_block_figure_stops_the_bench():
    with pytest.raises(SimulationError, match="c_f7"):
        blocks.array(FakeSession(array_circuit(missing_gain=7), ARRAY_DECK), VDD)


def test_parameters_without_a_block_figure_are_refused(tmp_path):
    values = {name: 1e-12 for name in icarus.PARAMETER_NAMES if name != "gbw"}
    with pytest.raises(SimulationError, match="gbw"):
        icarus.write_parameters(tmp_path / "parameters.txt", values)


def test_negative_capacitance_fails():
    session = FakeSession(lambda analysis, state: {"vsum#branch": -2j * math.pi * state["frequency"] * 1e-12})
    with pytest.raises(SimulationError, match="not a capacitance"):
        blocks.capacitance(session, "c_f0", "vsum#branch")


# sample-and-hold bench
SAMPLE_HOLD_DECK = {"clamp_on": 0.0, "hold_on": 1.0, "track_on": 1.0, "ac_drive": 0.0, "probe_clamp": 0.0,
                    "probe_out": 0.0, "probe_dc": 0.0}
C_C, STRAY, CHANNEL, C_H, C_ADC, R_CLAMP = 16e-12, 2e-15, 28e-15, 1.1e-12, 2e-12, 16.5e3


def sample_hold_circuit(analysis, state):
    if analysis == "op":
        if not state["clamp_on"]:
            return {}
        return {"v(xsample.clamp_node)": VCOM + R_CLAMP * state["probe_dc"]}

    s = 2j * math.pi * state["frequency"]
    drive = state["ac_drive"]
    clamp_conductance = state["clamp_on"] / R_CLAMP
    c_out = C_H + C_ADC * state["track_on"]
    if state["hold_on"]:
        island = ((s * C_C * drive + state["probe_clamp"] + state["probe_out"])
                  / (s * (C_C + STRAY + CHANNEL + c_out) + clamp_conductance))
        clamp = out = island
    else:
        clamp = (s * C_C * drive + state["probe_clamp"]) / (s * (C_C + STRAY) + clamp_conductance)
        out = state["probe_out"] / (s * c_out)
    return {"v(drive)": drive, "v(xsample.clamp_node)": clamp, "v(out)": out}


def test_sample_hold_arithmetic():
    found = blocks.sample_hold(FakeSession(sample_hold_circuit, SAMPLE_HOLD_DECK))
    assert found["c_c"] == pytest.approx(C_C, rel=1e-9, abs=0)
    assert found["c_px"] == pytest.approx(STRAY + CHANNEL, rel=1e-9, abs=0)
    assert found["c_h"] == pytest.approx(C_H, rel=1e-9, abs=0)
    assert found["c_adc"] == pytest.approx(C_ADC, rel=1e-9, abs=0)
    assert found["k_sample_hold"] == pytest.approx(C_C / (C_C + STRAY + CHANNEL + C_H + C_ADC), rel=1e-9, abs=0)
    assert found["r_clamp"] == pytest.approx(R_CLAMP, rel=1e-9)


def adc_release_circuit(gain, still=False):
    def circuit(analysis, state):
        out = VCOM + (0 if still else 0.8 * state["level"])
        return {"v(out)": out, "v(adc)": VCOM + gain * (out - VCOM) + 1e-3}
    return circuit


def test_adc_release_gain():
    found = blocks.adc_release(FakeSession(adc_release_circuit(1.004)))
    assert found["adc_capture_gain"] == pytest.approx(1.004)


def test_adc_release_with_a_still_island_fails():
    with pytest.raises(SimulationError, match="island moved"):
        blocks.adc_release(FakeSession(adc_release_circuit(1.004, still=True)))


def test_phase_outside_the_half_period_fails():
    times = {name: 1e-6 for name, *_ in blocks.PHASE_EDGES}
    times["t_drain"] = 9e-6
    with pytest.raises(SimulationError, match="t_drain"):
        blocks.phases(FakeSession(lambda analysis, state: dict(times)), VDD, 16e-6)


def test_capacitance_known_answer(tmp_path):
    deck = tmp_path / "known.sp"
    deck.write_text("known capacitor\nvsum sum 0 dc 0 ac 0\nvdrive drive 0 dc 0 ac 1\n"
                    "cknown drive sum 2.2p\nrknown sum 0 1g\n.end\n")
    with Session(str(deck)) as session:
        assert blocks.capacitance(session, "c_known", "vsum#branch") == pytest.approx(2.2e-12, rel=1e-4, abs=0)
        with pytest.raises(SimulationError, match="not a capacitance"):
            blocks.capacitance(session, "c_known", "vsum#branch", sign=-1.0)


def test_sensitivity_from_the_two_levels():
    samples = {model.DWELL: 2.5 - 0.49, 2 * model.DWELL: 2.5 + 0.51}
    assert model.sensitivity(samples) == pytest.approx(0.5e12)


def test_worst_error_in_either_order():
    transistors = {0: 560e9, 31: 440e9}
    low_first = {0: 560e9 * 0.99, 31: 440e9 * 1.002}
    high_first = {0: 560e9 * 1.002, 31: 440e9 * 0.99}
    for estimate in (low_first, high_first):
        errors, worst = model.agreement(estimate, transistors)
        assert worst == pytest.approx(1.0)
    assert model.agreement(low_first, transistors)[0][0] == pytest.approx(-1.0)


def test_agreement_needs_every_code():
    with pytest.raises(SimulationError):
        model.agreement({0: 1.0}, {0: 1.0, 31: 1.0})


def test_sensor_from_the_environment(tmp_path):
    path = tmp_path / "environment.spi"
    path.write_text(".param c0=20p imbalance=300f\ncpad_mass mass 0 2p\n")
    expected = {"c0": 20e-12, "imbalance": 300e-15, "c_pad_mass": 2e-12}
    assert model.sensor(str(path)) == pytest.approx(expected, rel=1e-9, abs=0)
    path.write_text(".param c0=20p\ncpad_mass mass 0 2p\n")
    with pytest.raises(SimulationError, match="imbalance"):
        model.sensor(str(path))


def test_deflection_pwl_steps_in_the_reset_half():
    period = 16e-6
    text = model.deflection_pwl(period)
    assert text.startswith("pwl(0 -1 ")
    first, second = model.deflection_steps(period)
    assert second[0] % period == pytest.approx(2e-6, rel=1e-9, abs=0)
    assert second[1] == -first[1] == model.STEP


CORNER = {"SIGNOFF_VDD": "5", "SIGNOFF_VP": "3.75", "SIGNOFF_VN": "1.25", "SIGNOFF_VCOM": "2.5",
          "SIGNOFF_FCLK": "62500"}


@pytest.mark.parametrize("missing", list(CORNER))
def test_bench_exits_non_zero_without_its_corner(tmp_path, missing):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({key: value for key, value in CORNER.items() if key != missing})
    result = subprocess.run(["python3", "-m", "dowsecv.model", "--header", "h", "--netlist", "n",
                             "--folder", str(tmp_path)], capture_output=True, text=True, env=environment,
                            cwd=os.path.join(os.path.dirname(__file__), os.pardir))
    assert result.returncode == 2
    assert f"{missing} is not set" in result.stderr


def test_ota_at_a_rail_fails():
    session = FakeSession(lambda analysis, state: {"v(drive)": VCOM + 2.48, "v(vcom)": VCOM})
    with pytest.raises(SimulationError, match="from vcom"):
        blocks.ota(session)


# sensor that moves
def test_mechanics_from_the_bench_sensor():
    path = os.path.join(os.path.dirname(__file__), os.pardir, "benches", "sensor_mechanics.spi")
    assert model.mechanics(path) == pytest.approx({"d0": 1.5e-6, "proof_mass": 3.2e-6, "resonance": 5e3,
                                                   "quality": 0.7, "standard_gravity": 9.80665}, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (".param d0=1.5u proof_mass=3.2e-6 resonance=5k\n.param standard_gravity=9.80665\n", "no quality"),
    (".param d0=1.5u proof_mass=3.2e-6 resonance=5k quality={q}\n.param standard_gravity=9.80665\n",
     "cannot read"),
    (".param d0=0 proof_mass=3.2e-6 resonance=5k quality=0.7\n.param standard_gravity=9.80665\n",
     "d0 = 0"),
    (".param d0=1.5u proof_mass=3.2e-6 angular_resonance=5k quality=0.7\n.param standard_gravity=9.80665\n",
     "no resonance"),
])
def test_mechanics_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "sensor_mechanics.spi"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        model.mechanics(str(path))


# self-test comparison
def test_self_test_pins_change_early_in_the_period_before_each_mode():
    (up_time, up), (down_time, down) = model.self_test_changes(PERIOD)
    assert (up, down) == ("up", "down")
    assert up_time == pytest.approx((model.OFF_PERIODS - 1) * PERIOD + 2e-6, rel=1e-12)
    assert down_time == pytest.approx((model.OFF_PERIODS + model.UP_PERIODS - 1) * PERIOD + 2e-6, rel=1e-12)
    assert model.self_test_periods() == 42
    enabled, downward = model.self_test_pwl(PERIOD, VDD)
    assert enabled == (f"vself_test self_test 0 pwl(0 0 {up_time:.6g} 0 {up_time + 20e-9:.6g} 5 "
                       f"{down_time:.6g} 5 {down_time + 20e-9:.6g} 5)")
    assert downward == (f"vself_test_down self_test_down 0 pwl(0 0 {up_time:.6g} 0 {up_time + 20e-9:.6g} 0 "
                        f"{down_time:.6g} 0 {down_time + 20e-9:.6g} 5)")


def self_test_samples(off=6, up=18, down=18, baseline=2.4, rise=0.03, fall=-0.029):
    """First-order steps: off at baseline, then up, then down, each reaching 0.8 of the way per period."""
    samples, level = {}, 0.0
    for n in range(1, off + up + down + 1):
        target = 0.0 if n <= off else rise if n <= off + up else fall
        level = target + (level - target) * 0.2
        samples[n] = baseline + level
    return samples


def test_self_test_responses_known_answer():
    responses = model.self_test_responses(self_test_samples())
    assert responses["up"] == pytest.approx(0.03, rel=1e-9)
    assert responses["down"] == pytest.approx(-0.029, rel=1e-9)


def test_self_test_responses_read_the_last_samples_of_each_mode():
    samples = self_test_samples()
    samples[6] += 3e-3
    samples[24] += 3e-3
    responses = model.self_test_responses(samples)
    assert responses["up"] == pytest.approx(0.03, rel=1e-9)
    assert responses["down"] == pytest.approx(-0.030, rel=1e-9)


def test_self_test_responses_need_every_settled_sample():
    samples = self_test_samples()
    del samples[41]
    with pytest.raises(SimulationError, match=r"\[41\]"):
        model.self_test_responses(samples)


def test_self_test_worst_error_in_either_order():
    transistors = {"up": 0.024, "down": -0.0235}
    high_first = {"up": 0.024 * 1.04, "down": -0.0235 * 0.99}
    low_first = {"up": 0.024 * 0.99, "down": -0.0235 * 1.04}
    for estimate in (high_first, low_first):
        errors, worst = model.self_test_agreement(estimate, transistors)
        assert worst == pytest.approx(4.0)
    errors, _ = model.self_test_agreement(high_first, transistors)
    assert errors == pytest.approx({"up": 4.0, "down": -1.0})
    swapped = {"up": 0.0235, "down": -0.024}
    assert model.self_test_agreement(swapped, transistors)[1] == pytest.approx(2.1276596, rel=1e-6)
    reversed_model = {"up": -0.024, "down": 0.0235}
    assert model.self_test_agreement(reversed_model, transistors)[1] == pytest.approx(200.0)


@pytest.mark.parametrize("transistors, message", [
    ({"up": 0.0, "down": -0.02}, "up is 0"),
    ({"up": 0.02}, "not up and down"),
    ({"up": 0.02, "down": float("nan")}, "down is nan"),
])
def test_self_test_agreement_refuses_a_missing_or_zero_response(transistors, message):
    with pytest.raises(SimulationError, match=message):
        model.self_test_agreement({"up": 0.02, "down": -0.02}, transistors)


# plate edges
def test_edge_integral_known_answer():
    tau, duration = 80e-9, 3.5e-6
    times = [duration * index / 200000 for index in range(200001)]
    levels = [(3.75 * math.exp(-time / tau) - 2.5) ** 2 for time in times]
    numeric = sum((a + b) / 2 for a, b in zip(levels, levels[1:])) * duration / 200000
    assert blocks.edge_integral(3.75, 0.0, 2.5, tau, duration) == pytest.approx(numeric, rel=1e-7)
    # the pull costs 11.72 V^2 tau against a plate at vss from the start
    assert 6.25 * duration - blocks.edge_integral(3.75, 0.0, 2.5, tau, duration) == pytest.approx(
        11.71875 * tau, rel=1e-9)


@pytest.mark.parametrize("start, target", [(3.75, 0.0), (0.0, 3.75), (1.25, 0.0), (0.0, 1.25)])
def test_matched_time_constant_round_trip(start, target):
    for tau in (80e-9, 320e-9):
        integral = blocks.edge_integral(start, target, 2.5, tau, 3.9e-6)
        assert blocks.matched_time_constant(integral, start, target, 2.5, 3.9e-6) == pytest.approx(tau, rel=1e-9)


def test_unmatched_edge_fails():
    with pytest.raises(SimulationError, match="no exponential edge"):
        blocks.matched_time_constant(6.25 * 3.5e-6 * 1.01, 3.75, 0.0, 2.5, 3.5e-6)
    with pytest.raises(SimulationError, match="no exponential edge"):
        blocks.matched_time_constant(float("nan"), 3.75, 0.0, 2.5, 3.5e-6)


TAUS = {"tau_top_pull": 82e-9, "tau_top_return": 271e-9, "tau_bot_pull": 316e-9, "tau_bot_return": 154e-9}
VP, VN = 3.75, 1.25


def plate_circuit(taus=TAUS, missing=None):
    """Integrals and starting levels of exponential edges with the given time constants."""
    schedule = blocks.PLATE_SCHEDULE

    def circuit(analysis, state):
        vectors = {}
        references = {"top": VP, "bot": VN}
        for plate in ("top", "bot"):
            start = references[plate] + 0.007
            for edge, begin, end, target in (("pull", "pull_start", "pull_end", 0.0),
                                             ("return", "return_start", "return_end", references[plate])):
                duration = schedule[end] - schedule[begin]
                vectors[f"{plate}_{edge}_start"] = start
                vectors[f"{plate}_{edge}_integral"] = blocks.edge_integral(start, target, VCOM,
                                                                           taus[f"tau_{plate}_{edge}"], duration)
                start = target + (start - target) * math.exp(-duration / taus[f"tau_{plate}_{edge}"])
        vectors.pop(missing, None)
        return vectors
    return circuit


class PlateSession(FakeSession):
    """The plate deck's meas lines name their figure; the fake gives it from the circuit."""

    def run(self, commands):
        lines = []
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if words[0] == "tran":
                self.vectors = self.circuit("tran", self.state)
            elif words[0] == "echo" and "$&" in command:
                value = self.vectors.get(command.split("$&")[1].strip())
                if value is not None:
                    lines.append(f"{words[1]} = {float(value)!r}\n")
        return lines


def test_plate_time_constants_from_the_edges():
    found = blocks.excitation(PlateSession(plate_circuit()), VP, VN, VCOM)
    assert found == pytest.approx(TAUS, rel=1e-9)


def test_missing_plate_figure_stops_the_bench():
    with pytest.raises(SimulationError, match="bot_return_integral"):
        blocks.excitation(PlateSession(plate_circuit(missing="bot_return_integral")), VP, VN, VCOM)


def test_phase_edges_are_read_in_their_own_periods():
    times = {name: 1e-6 for name, *_ in blocks.PHASE_EDGES}
    session = FakeSession(lambda analysis, state: dict(times))
    assert blocks.phases(session, VDD, PERIOD) == times
    measures = {command.split()[2]: command for command in session.commands if command.startswith("meas")}
    expected = {"t_top_pull": ("rise", 1 * PERIOD - 50e-9, "top_pull", "rise"),
                "t_top_restore": ("fall", 1.5 * PERIOD - 50e-9, "top_ref_b", "fall"),
                "t_bot_release": ("rise", 2 * PERIOD - 50e-9, "bot_ref", "fall"),
                "t_bot_restore": ("fall", 2.5 * PERIOD - 50e-9, "bot_ref", "rise"),
                "t_drain": ("rise", 3 * PERIOD - 50e-9, "hold", "rise"),
                "t_settle": ("fall", 3.5 * PERIOD - 50e-9, "clamp", "fall")}
    for name, (clk_edge, start, node, edge) in expected.items():
        assert (f"trig v(clk_source) val={4.95 if clk_edge == 'fall' else 0.05:g} {clk_edge}=1 td={start:.6g} "
                f"targ v(xdut.xcore.{node}) val=2.5 {edge}=1 td={start:.6g}") in measures[name]
    assert f"tran 20n {4 * PERIOD:.6g}" in session.commands[1]


def test_transistor_self_test_reads_each_held_sample():
    session = FakeSession(lambda analysis, state: {"v(adc)": 2.52})
    samples = model.transistor_self_test(session, PERIOD)
    assert samples == {n: 2.52 for n in range(1, 43)}
    times = [float(command.split("at=")[1]) for command in session.commands if command.startswith("meas")]
    assert times == pytest.approx([n * PERIOD + 20e-9 for n in range(1, 43)], rel=1e-6)
    assert f"tran 200n {42 * PERIOD + 40e-9:.6g} 0 5e-08" in session.commands


def test_transistor_self_test_with_a_lost_sample_fails():
    session = FakeSession(lambda analysis, state: {})
    with pytest.raises(SimulationError, match="held1"):
        model.transistor_self_test(session, PERIOD)
