import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CORE = """* extracted
.subckt core vdd vss a b tail
X0 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 tail g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 b g tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X3 vdd s tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X4 a g tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
Cw0 a b 1.5e-14
.ends core
"""


def transistors(lines):
    return [line.split() for line in lines if line.startswith("X")]


# known answers
def test_parallel_fingers_become_one_device():
    merged = transistors(merge(CORE.splitlines()))
    assert len(merged) == 4
    pair = merged[0]
    assert pair[1:6] == ["a", "g", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(token.split("=") for token in pair[6:])
    assert values == {"w": "4", "l": "0.15", "nf": "2", "ad": "0.58", "as": "1.16", "pd": "4.58", "ps": "9.16"}


def test_copies_keep_one_finger_each():
    merged = transistors(merge(CORE.splitlines(), copies=True))
    assert len(merged) == 4
    values = dict(token.split("=") for token in merged[0][6:])
    assert values == {"w": "2", "l": "0.15", "nf": "1", "m": "2", "mult": "2", "ad": "0.29", "as": "0.58", "pd": "2.29", "ps": "4.58"}
    assert "m=1" in merged[1] and "w=2" in merged[1]


def test_copies_option_on_the_command_line(tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(CORE)
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), "--copies", str(source), str(target)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0
    assert "nf=1 m=2 " in target.read_text()


def test_unknown_option_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(CORE)
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), "--copy", str(source), str(tmp_path / "out.spice")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()


def test_other_nets_models_and_lengths_stay_apart():
    merged = transistors(merge(CORE.splitlines()))
    assert [sorted((device[1], device[3])) for device in merged] == [["a", "tail"], ["b", "tail"], ["tail", "vdd"], ["a", "tail"]]
    assert merged[2][5] == "sky130_fd_pr__nfet_01v8_lvt"
    assert "l=0.5" in merged[3]


def test_capacitors_and_subcircuit_lines_are_kept():
    merged = merge(CORE.splitlines())
    assert "Cw0 a b 1.5e-14" in merged
    assert merged[1] == ".subckt core vdd vss a b tail"
    assert merged[-1] == ".ends core"


def test_resistors_and_mims_are_kept_apart_from_transistors():
    lines = [
        ".subckt buf lop vss gp outp",
        "X0 lop vss vss sky130_fd_pr__res_high_po_5p73 l=2.24",
        "X1 lop vss vss sky130_fd_pr__res_high_po_5p73 l=2.24",
        "X2 gp outp sky130_fd_pr__cap_mim_m3_1 l=38.6 w=38.6",
        ".ends buf",
    ]
    assert merge(lines) == lines


# bad input
def test_unparsed_parameter_fails():
    with pytest.raises(NetlistError, match="unparsed"):
        merge([".subckt c a", "X0 a g s b sky130_fd_pr__nfet_01v8 w=2 l=0.15 nonsense", ".ends c"])


def test_missing_width_fails():
    with pytest.raises(NetlistError, match="no w"):
        merge([".subckt c a", "X0 a g s b sky130_fd_pr__nfet_01v8 l=0.15", ".ends c"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
