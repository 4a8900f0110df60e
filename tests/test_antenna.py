import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
from antenna import Undecided, gate_at, gates, parse  # noqa: E402

GATE_AREA = 0.15 * 0.42
MET2_THICKNESS = 0.36   # the kit's Magic technology file, allm2
WIRE_WIDTH = 0.3


def one_nfet(path, name, wire):
    """A lone nfet_01v8 (w 0.42, l 0.15) whose gate goes up to a met2 wire of the given length and nothing else."""
    kit.start(name)
    mos = kit.Mos(0, 0, 0.42, 0.15, 1)
    x = mos.gate_contacts[0]
    top = mos.gate + 0.6
    kit.rect(kit.MET1, x - 0.13, mos.gate, x + 0.13, top)
    kit.rect(kit.MET2, x - 0.15, top - WIRE_WIDTH, x - 0.15 + wire, top)
    kit.via1(x, top - WIRE_WIDTH, top)
    return kit.write(path / f"{name}.gds")


def run(*args, path=None):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "antenna.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)
    return done.returncode, done.stdout + done.stderr


def make(tmp_path, gds, cell):
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "antenna", f"ANTENNA_GDS={gds}", f"ANTENNA_CELL={cell}",
                           f"ANTENNA_RUN={tmp_path / 'run'}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# Magic on planted layouts
def test_long_gate_wire_is_a_violation(tmp_path):
    gds = one_nfet(tmp_path, "planted", 100.0)
    status, out = run(gds, "planted", "--run", tmp_path / "run")
    assert status == 1, out
    assert "antenna planted: 1 violation\n" in out
    line = next(line for line in out.splitlines() if "ratio" in line)
    assert "metal2 ratio" in line and "> 400," in line and "nfet_01v8" in line

    # the ratio is the wire's sidewall over the gate's area
    ratio = float(line.split("ratio ")[1].split()[0])
    expected = 2 * (100.0 + WIRE_WIDTH) * MET2_THICKNESS / GATE_AREA
    assert ratio == pytest.approx(expected, rel=0.03)


def test_short_gate_wire_is_clean(tmp_path):
    gds = one_nfet(tmp_path, "clean", 2.0)
    status, out = run(gds, "clean", "--run", tmp_path / "run")
    assert status == 0, out
    assert out.splitlines()[-1] == "antenna clean: 0 violations"
    assert "antenna clean: 1 transistors on 1 gate nets" in out


def test_make_target_fails_on_a_violation_and_passes_clean(tmp_path):
    planted = one_nfet(tmp_path, "planted", 100.0)
    clean = one_nfet(tmp_path, "clean", 2.0)
    status, out = make(tmp_path, planted, "planted")
    assert status != 0 and "antenna planted: 1 violation" in out
    status, out = make(tmp_path, clean, "clean")
    assert status == 0 and "antenna clean: 0 violations" in out


# checks that cannot decide
def test_missing_gds_fails(tmp_path):
    status, out = make(tmp_path, tmp_path / "none.gds", "none")
    assert status != 0
    assert "antenna none: not checked" in out and "violations" not in out


def test_cell_missing_from_gds_fails(tmp_path):
    gds = one_nfet(tmp_path, "clean", 2.0)
    status, out = run(gds, "planted", "--run", tmp_path / "run")
    assert status == 2
    assert "not checked, no cell planted" in out


def test_layout_without_transistor_fails(tmp_path):
    kit.start("wire")
    kit.rect(kit.MET2, 0, 0, 50, 0.3)
    gds = kit.write(tmp_path / "wire.gds")
    status, out = run(gds, "wire", "--run", tmp_path / "run")
    assert status == 2 and "no transistor" in out


def fake_magic(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text("#!/bin/sh\n" + body + "\n")
    magic.chmod(magic.stat().st_mode | stat.S_IEXEC)
    return f"{folder}:/usr/bin:/bin"


def test_magic_missing_fails(tmp_path):
    gds = one_nfet(tmp_path, "clean", 2.0)
    (tmp_path / "empty").mkdir()
    status, out = run(gds, "clean", "--run", tmp_path / "run", path=str(tmp_path / "empty"))
    assert status == 2 and "magic not found" in out


def test_magic_crash_fails(tmp_path):
    gds = one_nfet(tmp_path, "clean", 2.0)
    path = fake_magic(tmp_path, 'echo "Running antenna checks."\nkill -SEGV $$')
    status, out = run(gds, "clean", "--run", tmp_path / "run", path=path)
    assert status == 2 and "not checked" in out


def test_magic_silent_fails(tmp_path):
    gds = one_nfet(tmp_path, "clean", 2.0)
    status, out = run(gds, "clean", "--run", tmp_path / "run", path=fake_magic(tmp_path, "exit 0"))
    assert status == 2 and "not checked" in out


# parsing Magic's output
DONE = "Running antenna checks.\nantennacheck finished.\nANTENNA_FEEDBACK {}\nANTENNA_EXT /x.ext\nANTENNA_UNIT 0.004999999888\n"
REPORT = """Cell: top_flat
Antenna violation detected at plane {}
Effective antenna ratio {} > limit 400
Gate rect (58 0) to (88 84)
Antenna rect (3 152) to (55 164)
"""


def test_violations_parse_in_order():
    stderr = REPORT.format("metal2", "812.5") + REPORT.format("metal1 contact", "450")
    violations, ext, unit = parse(DONE.format(9), stderr)
    assert [(plane, ratio) for plane, ratio, _, _ in violations] == [("metal2", 812.5), ("metal1 contact", 450.0)]
    assert violations[0][3] == (58, 0, 88, 84)
    assert unit == 0.005 and ext == Path("/x.ext")


def test_garbled_violation_fails():
    stderr = REPORT.format("metal2", "812.5").replace("Effective antenna ratio", "ratio")
    with pytest.raises(Undecided):
        parse(DONE.format(9), stderr)


def test_feedback_without_printed_violation_fails():
    with pytest.raises(Undecided):
        parse(DONE.format(3), "")
    with pytest.raises(Undecided):
        parse(DONE.format(0), REPORT.format("metal2", "812.5"))


def test_unfinished_or_refused_run_fails():
    with pytest.raises(Undecided):
        parse(DONE.format(0).replace("antennacheck finished.\n", ""), "")
    with pytest.raises(Undecided):
        parse(DONE.format(0).replace("ANTENNA_UNIT 0.004999999888\n", ""), "")
    with pytest.raises(Undecided, match="no cell"):
        parse("ANTENNA_ERROR no cell top in a.gds\n", "")


EXT = """device msubckt sky130_fd_pr__nfet_01v8 58 0 59 1 l=30 w=84 "VSUBS" "g1" 60 0 "a" 84 4872,284 "b" 84 4872,284
device rsubckt sky130_fd_pr__res_high_po_2p85 10 40 11 41 l=1008 "VSS" "r1" 0 0 "S" 570 246240,2004
device msubckt sky130_fd_pr__pfet_01v8 158 0 159 1 l=30 w=84 "VDD" "g2" 60 0 "a" 84 4872,284 "b" 84 4872,284
"""


def test_gate_rect_names_its_own_device_in_either_order():
    devices = gates(EXT)
    assert [net for _, net, _, _ in devices] == ["g1", "g2"]
    for order in (devices, devices[::-1]):
        assert gate_at(order, (58, 0, 88, 84)) == ("sky130_fd_pr__nfet_01v8", "g1")
        assert gate_at(order, (158, 0, 188, 84)) == ("sky130_fd_pr__pfet_01v8", "g2")
    assert gate_at(devices, (0, 0, 58, 84)) == (None, None)


def test_device_without_gate_fails():
    with pytest.raises(Undecided):
        gates('device msubckt sky130_fd_pr__nfet_01v8 58 0 59 1 l=30 w=84 "VSUBS"\n')
