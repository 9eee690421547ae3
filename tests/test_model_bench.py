import os
import subprocess

import pytest

from dowsecv import blocks, icarus, model
from dowsecv.ngspice import Session, SimulationError, read_values


class FakeSession:
    """Answers `echo name = $&value` lines from a table; alterparam and alter lines set its state."""

    def __init__(self, answer):
        self.answer = answer
        self.state = {}
        self.commands = []

    def run(self, commands):
        lines = []
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if words[0] == "alterparam":
                name, value = words[1].split("=")
                self.state[name] = value
            elif words[0] == "alter":
                self.state[words[1]] = words[2]
            elif words[0] == "echo" and "$&" in command:
                name = words[1]
                value = self.answer(name, self.state)
                if value is not None:
                    lines.append(f"{name} = {value!r}\n")
        return lines

    def values(self, commands, names):
        return read_values(self.run(commands), [name.lower() for name in names])


def array_answer(missing=None):
    def answer(name, state):
        if name == missing:
            return None
        if name.startswith("c_f"):
            return 3.7e-12 + 34e-15 * int(name[3:])
        if name.startswith("c_ofs"):
            return 21e-15 * int(name[5:])
        return 5.6e-12
    return answer


def test_array_reads_every_code():
    found = blocks.array(FakeSession(array_answer()), 5.0)
    assert found["c_f31"] == pytest.approx(3.7e-12 + 31 * 34e-15, rel=1e-9, abs=0)
    assert found["c_ofs16"] == pytest.approx(16 * 21e-15, rel=1e-9, abs=0)
    assert len([name for name in found if name.startswith("c_f")]) == 32


def test_missing_block_figure_stops_the_bench():
    with pytest.raises(SimulationError, match="c_f7"):
        blocks.array(FakeSession(array_answer(missing="c_f7")), 5.0)


def test_parameters_without_a_block_figure_are_refused(tmp_path):
    values = {name: 1e-12 for name in icarus.PARAMETER_NAMES if name != "gbw"}
    with pytest.raises(SimulationError, match="gbw"):
        icarus.write_parameters(tmp_path / "parameters.txt", values)


def test_negative_capacitance_fails():
    session = FakeSession(lambda name, state: -1e-12)
    with pytest.raises(SimulationError, match="not a capacitance"):
        blocks.capacitance(session, "c_f0", "vsum#branch")


def test_sample_hold_arithmetic():
    # Cc 16 pF, Cpx 30 fF, Ch 1.1 pF, Cadc 2 pF, clamp path 16.5 kohm
    c_c, c_px, c_h, c_adc, r_clamp = 16e-12, 30e-15, 1.1e-12, 2e-12, 16.5e3

    def answer(name, state):
        clamp_node = c_c + 2e-15
        return {"c_clamp_node": clamp_node, "coupling": c_c / clamp_node, "c_hold_node": c_h,
                "c_hold_node_tracking": c_h + c_adc, "c_island": c_c + c_px + c_h + c_adc,
                "k_sample_hold": c_c / (c_c + c_px + c_h + c_adc), "resting": 2.5,
                "pushed": 2.5 + r_clamp * 1e-6}[name]

    found = blocks.sample_hold(FakeSession(answer))
    assert found["c_c"] == pytest.approx(c_c, rel=1e-9, abs=0)
    assert found["c_px"] == pytest.approx(c_px, rel=1e-9, abs=0)
    assert found["c_h"] == pytest.approx(c_h, rel=1e-9, abs=0)
    assert found["c_adc"] == pytest.approx(c_adc, rel=1e-9, abs=0)
    assert found["r_clamp"] == pytest.approx(r_clamp)


def test_adc_release_gain():
    levels = {"before2": 2.9, "after2": 2.9 + 0.004 * 0.4 + 1e-3, "before0": 2.1, "after0": 2.1 - 0.004 * 0.4 + 1e-3}
    found = blocks.adc_release(FakeSession(lambda name, state: levels[name]))
    assert found["adc_capture_gain"] == pytest.approx(1.004)


def test_adc_release_with_a_still_island_fails():
    with pytest.raises(SimulationError, match="island moved"):
        blocks.adc_release(FakeSession(lambda name, state: 2.5))


def test_phase_outside_the_half_period_fails():
    times = {name: 1e-6 for name, *_ in blocks.PHASE_EDGES}
    times["t_drain"] = 9e-6
    with pytest.raises(SimulationError, match="t_drain"):
        blocks.phases(FakeSession(lambda name, state: times[name]), 5.0, 16e-6)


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


def test_bench_exits_non_zero_without_its_corner(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "dowsecv.model", "--header", "h", "--netlist", "n",
                             "--folder", str(tmp_path)], capture_output=True, text=True, env=environment,
                            cwd=os.path.join(os.path.dirname(__file__), os.pardir))
    assert result.returncode != 0


def test_ota_at_a_rail_fails():
    with pytest.raises(SimulationError, match="from vcom"):
        blocks.ota(FakeSession(lambda name, state: 2.48 if name == "ota_level" else 1.0))
