import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from return_drop import main, number, read, solve  # noqa: E402


def mirror(slice_number, source, finger=0):
    return f"X{slice_number}_{finger} xs{slice_number}_mid vmir {source} vss sky130_fd_pr__nfet_01v8 w=4 l=1"


def ladder_netlist(resistor="1"):
    """Twelve slices, each with one finger source on its own node of a VSS ladder of 1 ohm steps."""
    lines = ["* extracted", ".subckt rfdac_core vss vmir"]
    previous = "vss"
    for slice_number in range(12):
        node = f"vss__{slice_number}"
        lines.append(f"R{slice_number} {previous} {node} {resistor}")
        lines.append(mirror(slice_number, node))
        previous = node
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# known answers
def test_number_reads_spice_suffixes():
    assert number("2.5") == 2.5
    assert number("1k") == 1e3
    assert number("3meg") == 3e6
    assert number("4m") == pytest.approx(4e-3)


def test_two_resistors_in_series():
    potential = solve([("vss", "a", 10.0), ("a", "b", 10.0)], {"b": 1e-3}, "vss")
    assert potential["a"] == pytest.approx(10e-3, rel=1e-6)
    assert potential["b"] == pytest.approx(20e-3, rel=1e-6)


def test_current_shares_between_parallel_paths():
    resistors = [("vss", "a", 10.0), ("vss", "a", 30.0)]
    potential = solve(resistors, {"a": 4e-3}, "vss")
    assert potential["a"] == pytest.approx(4e-3 * 7.5, rel=1e-6)


def test_ladder_drop_grows_towards_the_far_end(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(ladder_netlist())
    assert main([str(path), "--slice-ua", "100"]) == 0
    out = capsys.readouterr().out
    # node k carries the current of slices k to 11: the far end sits at 100 uA x (12 + 11 + ... + 1) ohm
    assert "slice 11: 1 finger sources, 7.800 to 7.800 mV" in out
    assert "slice  0: 1 finger sources, 1.200 to 1.200 mV" in out
    assert "end to end 6.600 mV" in out


def test_read_finds_each_slice_mirror_on_the_net(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(ladder_netlist())
    resistors, sources = read(path, "vss")
    assert len(resistors) == 12
    assert sorted(sources) == list(range(12))
    assert sources[3] == ["vss__3"]


# garbled and missing input
def test_garbled_resistor_value_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(ladder_netlist(resistor="1x"))
    with pytest.raises(ValueError):
        read(path, "vss")


def test_resistor_to_another_net_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(ladder_netlist() + "Rbad vss__3 outp 1\n")
    with pytest.raises(ValueError):
        read(path, "vss")


def test_missing_slices_fail(tmp_path, capsys):
    path = tmp_path / "core.spice"
    text = "\n".join(line for line in ladder_netlist().splitlines() if not line.startswith("X11_"))
    path.write_text(text + "\n")
    assert main([str(path)]) == 1
    assert "mirrors of 11 slices" in capsys.readouterr().err


def test_node_cut_off_from_the_pin_fails():
    with pytest.raises(RuntimeError):
        solve([("vss", "a", 1.0), ("b", "c", 1.0)], {"c": 1e-3}, "vss")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.spice", "vss")
