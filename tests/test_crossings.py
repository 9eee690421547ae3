import os
import shutil

import pytest

from dowsecv import crossings

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")
PHASES = "runs/ss_4v5_125c/phases"
TRANSFER = "runs/ss_4v5_125c/transfer"
PLAN = [PHASES + ".run", TRANSFER + ".run", "runs/tt_5v0_m40c/phases.run"]


@pytest.fixture
def runs(tmp_path, monkeypatch):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def table_row(*cells):
    return "   * - " + "\n     - ".join(cells)


def test_known_answer(runs):
    text = crossings.render(PLAN)
    assert "dowsecv.crossings" in "".join(text.splitlines()[:5])
    assert table_row("phases", "t_nov", "20 to 60", "46.194 to 50.119 (2 values)", "ns",
                     "schematic", "met on the schematic") in text
    assert table_row("transfer", "sensitivity", "495 to 505", "**507.25**", "mV/pF",
                     "schematic", "**missed on the schematic**") in text
    assert table_row("transfer", "offset", "-15 to 15", "-1.91", "mV") in text
    assert table_row("transfer", "offset_code", "-13") in text
    assert table_row("transfer", "gain_code", "0") in text
    assert table_row("ss_4v5_125c", "ss_cold", "ss", "res high, cap high", "4.5", "125", "as in the benches") in text
    assert table_row("tt_5v0_m40c", "phases") in text
    assert "offset_mismatch" not in text
    assert "   signoff sim dowsecv.toml transfer --corner ss_cold --at vdd=4.5 --at temp=125 --samples 0" in text
    assert table_row("transfer", "2026-12-20T20:51:32Z", "312", "**1**") in text

    failures = text.split("Rows not met")[1].split("Runs not made")[0]
    assert failures.count("   * - ss_4v5_125c") == 1
    assert table_row("ss_4v5_125c", "transfer", "sensitivity", "**507.25**", "495 to 505",
                     "missed on the schematic", "yes") in failures


def test_reversed_imbalance_is_named(runs):
    corners = {"tt_reversed": {"process": "tt", "vdd": 5.0, "temp": 27,
                               "params": {"vp": 3.75, "imbalance": -300e-15}}}
    run = crossings.Run("tt_reversed", "self_test", {"command": "signoff sim x.toml self_test --corner tt_reversed "
                                                                "--out build/x"}, {}, {}, {}, {}, "tt_reversed")
    assert crossings.crossing_line("tt_reversed", [run], corners) == [
        "tt_reversed", "tt_reversed", "tt", "res typical, cap typical", "5.0", "27", "imbalance -300 fF"]


def test_limit_text():
    assert crossings.limit_text({"min": 50}) == "at least 50"
    assert crossings.limit_text({"max": 0.5}) == "at most 0.5"
    assert crossings.limit_text({"min": 475, "max": 525, "corners": ["tt"]}) == "475 to 525 (tt)"
    assert crossings.limit_text({"stretch": True}) == "reported, stretch"


def test_binding():
    assert crossings.binding({"max": 4}, "ss_cold") == "yes"
    assert crossings.binding({"max": 4, "corners": ["tt"]}, "tt") == "yes"
    assert crossings.binding({"max": 4, "corners": ["tt"]}, "ss_passives_low") == "no, tt only"
    assert crossings.binding({"max": 2, "stretch": True}, "tt") == "no, stretch"


def test_printed_span():
    assert crossings.printed_span(["-13"]) == "-13"
    assert crossings.printed_span(["4.324e+06..4.8965e+05"]) == "4.8965e+05 to 4.324e+06"
    assert crossings.printed_span(["0.01495(sigma 0.00332)", "0.00341"]) == "0.00341 to 0.01495"


def test_failed_run_is_recorded(runs):
    os.remove(TRANSFER + "/spec/values.csv")
    with open(TRANSFER + ".log", "w") as handle:
        handle.write("SIGNOFF ERROR: ngspice stopped\n")
    text = crossings.render(PLAN)
    assert table_row("transfer", "sensitivity", "495 to 505", "**no value**", "mV/pF", "..",
                     "**no verdict**") in text
    assert table_row("transfer", "offset_code", "**not printed**") in text
    assert "   SIGNOFF ERROR: ngspice stopped" in text


def test_fault_of_failed_run_is_recorded(runs):
    edit(TRANSFER + ".log", "offset_before_trim_mv=131.9, offset_code=-13, gain_code=0, "
         "trim_sensitivity_mv_per_pf=499.1, sensitivity_mv_per_pf=507.25, offset_mv=-1.91",
         "ngspice: timestep too small; see runs/ss_4v5_125c/transfer/spec/transfer/run.log")
    text = crossings.render(PLAN)
    assert "   transfer ss_cold temp=125.0 vdd=4.5: ngspice: timestep too small" in text
    assert table_row("transfer", "gain_code", "**not printed**") in text


@pytest.mark.parametrize("path", [PHASES + "/spec/values.csv", PHASES + ".log"])
def test_missing_file(runs, path):
    os.remove(path)
    with pytest.raises(OSError):
        crossings.render(PLAN)


@pytest.mark.parametrize("path, old, new", [
    (PHASES + "/spec/values.csv", "t_settle,ss_cold temp=125.0 vdd=4.5,2.44167,us,schematic\n", ""),
    (PHASES + ".log", "row t_settle, met on the schematic", "note t_settle"),
])
def test_missing_figure(runs, path, old, new):
    edit(path, old, new)
    with pytest.raises(ValueError):
        crossings.render(PLAN)


def test_missing_report(runs):
    edit(TRANSFER + ".run", "exit: 1", "exit: 0")
    edit(TRANSFER + ".log", "offset_code=-13, ", "")
    with pytest.raises(ValueError, match="offset_code"):
        crossings.render(PLAN)


@pytest.mark.parametrize("path, old, new", [
    (PHASES + "/spec/values.csv", "2.44167", "2.44.167"),
    (PHASES + "/spec/values.csv", ",us,schematic\n", ",us\n"),
    (PHASES + "/spec/values.csv", "row,where", "row;where"),
    (PHASES + ".run", "exit: 0", "exit 0"),
    (PHASES + ".run", "date: 2026-12-20T20:51:31Z", "date: Sunday"),
    (PHASES + ".log", "met on the schematic: 2.44167", "mett: 2.44167"),
    (PHASES + ".log", "settle=2.4417e-06", "settle 2.4417e-06"),
    (PHASES + ".log", "t_settle_us=2.4417", "t_settle_us=2.4 417"),
])
def test_garbled_line(runs, path, old, new):
    edit(path, old, new)
    with pytest.raises(ValueError):
        crossings.render(PLAN)


def test_nothing_run(runs):
    with pytest.raises(ValueError):
        crossings.render(["runs/tt_5v0_m40c/phases.run"])
