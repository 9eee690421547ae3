import io
import os
import re
import subprocess
import sys

import pytest

from dowsecv import trim
from dowsecv.ngspice import VALUE, SimulationError
from dowsecv.trim import Point

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
DYING = os.path.join(ROOT, "tests", "cases", "ngspice_dies")
STANDIN = [sys.executable, os.path.join(DYING, "ngspice"), "-p"]
BASE_STEPS = 3.681e-12 / 34.1e-15
LINE = re.compile(r"^\s*[\d.]+ s  point\s+(\d+)  offset\s+(\S+)  gain\s+(\d+)  deflection (\S+) pF  output\s+(\S+) mV$")


def ideal_mv(offset, gain):
    """What the stand-in answers at zero deflection, mV from vcom."""
    return 0.5e15 * (300e-15 + offset * 20e-15) * (BASE_STEPS + 20) / (BASE_STEPS + gain)


def bench(log=None, progress=None):
    result = trim.Bench("transfer.sp", periods=4, period=16e-6, vcom=2.5, log=log, progress=progress,
                        command=STANDIN)
    result.condition(5.0, 27)
    return result


def test_points_are_reported_as_measured():
    stream = io.StringIO()
    readout = bench(progress=trim.Progress(stream))
    try:
        values = readout.measure_many([Point(0, 16, 0.0), Point(-8, 20, 0.0)])
    finally:
        readout.close()
    assert values[Point(-8, 20, 0.0)] * 1e3 == pytest.approx(ideal_mv(-8, 20), rel=1e-6)
    lines = stream.getvalue().splitlines()
    points = [LINE.match(line).groups() for line in lines[1:]]
    assert [(offset, gain) for _, offset, gain, _, _ in points] == [("+0", "16"), ("-8", "20")]
    assert float(points[0][4]) == pytest.approx(ideal_mv(0, 16), abs=1e-3)
    assert not any(VALUE.match(line) or "=" in line for line in lines)


def test_bench_refuses_code_before_simulating():
    log = io.StringIO()
    readout = bench(log=log)
    before = log.getvalue()
    try:
        with pytest.raises(trim.CodeRangeError, match="offset code -32"):
            readout.measure_many([Point(0, 16, 0.0), Point(-32, 16, 0.0)])
        with pytest.raises(trim.CodeRangeError, match="gain code 32"):
            readout.measure_rungs(-15, 32)
        assert log.getvalue() == before
    finally:
        readout.close()


def test_simulator_dying_mid_trim_stops_it():
    stream = io.StringIO()
    readout = bench(progress=trim.Progress(stream))
    try:
        with pytest.raises(SimulationError, match=r"ngspice ended before @@batch7 \(exit status 1\)"):
            trim.trim(readout.measure_many)
    finally:
        readout.close()
    offsets = [LINE.match(line).group(2) for line in stream.getvalue().splitlines()[1:]]
    assert offsets == ["+0", "-16", "-8"]


def test_simulator_gone_between_batches_stops_it():
    readout = bench()
    readout.session.process.stdin.write("tran\ntran\ntran\ntran\n")
    readout.session.process.stdin.flush()
    readout.session.process.wait()
    with pytest.raises(SimulationError, match=r"ngspice ended before @@batch4 \(exit status 1\)$"):
        readout.measure_many([Point(0, 16, 0.0)])
    readout.close()


def test_command_exits_non_zero_when_the_simulator_dies(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = dict(os.environ, PATH=DYING + os.pathsep + os.environ["PATH"])
    done = subprocess.run([sys.executable, "-m", "dowsecv.trim", "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "ngspice ended before" in done.stderr
    lines = (tmp_path / trim.PROGRESS).read_text().splitlines()
    assert len([line for line in lines if LINE.match(line)]) == 3
    assert "stopped, ngspice ended before" in lines[-1]
