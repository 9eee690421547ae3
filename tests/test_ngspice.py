import os
import stat
import sys
import textwrap

import pytest

from dowsecv.ngspice import Session, SimulationError, read_values

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK, "sky130A", "libs.tech", "combined")


def fake_ngspice(tmp_path, body):
    """A stand-in for ngspice that answers the first batch and then misbehaves."""
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n" + textwrap.dedent(body))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return [str(script)]


def test_truncated_output_fails(tmp_path):
    command = fake_ngspice(tmp_path, """
        for line in sys.stdin:
            if line.startswith("echo @@batch1"):
                print("@@batch1", flush=True)
            elif line.startswith("echo @@batch2"):
                print("held = 2.5", flush=True)
                sys.exit(0)
    """)
    with Session("deck.sp", command=command) as session:
        with pytest.raises(SimulationError, match="ended before"):
            session.run(["tran 200n 64u"])


def test_error_line_fails(tmp_path):
    command = fake_ngspice(tmp_path, """
        for line in sys.stdin:
            if line.startswith("echo @@batch"):
                if "batch2" in line:
                    print("Error: no such vector v(adc)", flush=True)
                print(line.split()[1], flush=True)
    """)
    with Session("deck.sp", command=command) as session:
        with pytest.raises(SimulationError, match="no such vector"):
            session.run(["meas tran held find v(adc) at=1u"])


def test_read_values():
    assert read_values(["x = 1.5\n", "held = -2e-3\n"], ["held"]) == {"held": -2e-3}
    with pytest.raises(SimulationError):
        read_values(["held = 2.5q\n"], ["held"])
    with pytest.raises(SimulationError):
        read_values(["other = 1\n"], ["held"])


@pytest.mark.skipif(not os.path.isdir(MODELS), reason="the kit's models are not installed")
def test_mismatch_draw_survives_code_changes(tmp_path):
    """One sample keeps its device parameters across alterparam and reset, as the trim needs."""
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    includes = "".join(f".include {MODELS}/{name}\n" for name in (
        "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
        "continuous/models_fet.spice", "continuous/models_capacitors.spice", "corners/tt.spice"))
    deck = tmp_path / "mismatch.sp"
    deck.write_text(f"""mismatch draw
.param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}.option seed=5
.param code=3
xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc d 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vd d 0 2.5
vg g 0 {{0.4*code}}
.end
""")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    probe = ["op", "let threshold = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]", "let drain = i(vd)",
             "print threshold", "print drain"]
    names = ["threshold", "drain"]
    old = os.environ.copy()
    os.environ.update(environment)
    try:
        with Session(str(deck)) as session:
            first = session.values(probe, names)
            session.run(["alterparam code=4", "reset", "op", "alterparam code=3", "reset"])
            again = session.values(probe, names)
        with Session(str(deck)) as session:
            session.run(["alterparam code=4", "reset", "alterparam code=3", "reset"])
            fresh = session.values(probe, names)
            session.run(["alterparam mc_mm_switch=0", "reset"])
            nominal = session.values(probe, names)
    finally:
        os.environ.clear()
        os.environ.update(old)
    assert again == first
    assert fresh == first
    assert nominal["threshold"] != first["threshold"]
