import pytest

from meas import MeasurementError, topdc
from meas.topdc import current_figures, deck_text, main, mirror_drops, mirror_sources, ohms, probe_lines, without_open_resistors

FINGER = "sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1"


def netlist(segments=12, fingers=11, reference=4, length="1"):
    """A flat extraction's mirror: every finger on its own VSS piece, half of them written source first."""
    finger = FINGER.replace("l=1", f"l={length}")
    lines = [".subckt rfdac vdd vss vmir"]
    for segment in range(segments):
        for number in range(fingers):
            mid, source = f"net_{segment}_mid__a_{number}t1", f"vss__label3xt{segment}_{number}"
            ends = (mid, source) if number % 2 else (source, mid)
            lines.append(f"X{segment}_{number} {ends[0]} vmir__label1xt{number} {ends[1]} vss__sub {finger}")
    for number in range(reference):
        lines.append(f"Xr{number} xbias_rmid__a_1t{number} vmir vss__ref{number} vss__sub {finger}")
    # the bias block's other copies, the dummies, a MOS capacitor and a cascode are no mirror fingers
    lines.append(f"Xcopy xbias_pd vmir vss__copy vss {finger}")
    lines.append(f"Xsink vss__sink vmir xbias_vcx vss {finger}")
    lines.append(f"Xdummy vss__d1 vmir__label1xt9 vss__d2 vss {finger}")
    lines.append("Xcap vss__c1 vmir vss__c2 vss sky130_fd_pr__nfet_01v8 w=10 l=10")
    lines.append(f"Xcas net_0_tail vcas net_0_mid__a_0t1 vss {finger}")
    lines.append("R1 vss vss__label3xt0_0 0.1")
    lines.append(".ends rfdac")
    return "\n".join(lines) + "\n"


# the netlist's mirror
def test_mirror_sources_groups_the_fingers_by_segment():
    segments, reference = mirror_sources(netlist())
    assert len(segments) == 12
    assert sorted(segments["net_3_mid"]) == sorted(f"vss__label3xt3_{number}" for number in range(11))
    assert sorted(reference) == [f"vss__ref{number}" for number in range(4)]


@pytest.mark.parametrize(
    "text, message",
    [
        (netlist(segments=11), "found 11 mirror segments"),
        (netlist(fingers=10), "without 11 fingers"),
        (netlist(reference=3), "found 3 reference diode fingers"),
        (netlist(length="1x"), "l=1x is not a number"),
        ("", "found 0 mirror segments"),
    ],
)
def test_mirror_sources_refuses_a_netlist_that_is_not_the_ip(text, message):
    with pytest.raises(MeasurementError, match=message):
        mirror_sources(text)


# resistors in parallel with the metal
def test_ohms_reads_spice_values():
    assert ohms("2.76442e+06") == pytest.approx(2.76442e6)
    assert ohms("2meg") == pytest.approx(2e6)
    assert ohms("3k") == pytest.approx(3e3)
    assert ohms("5m") == pytest.approx(5e-3)
    with pytest.raises(MeasurementError, match="x12 is not a number"):
        ohms("x12")


def test_open_resistors_in_parallel_are_left_out():
    text = "X1 a b c d nfet\nR1 vss vss__1 0.5\nR2 vss__1 vss 4e9\nR3 vss__1 vss__2 2meg\nR4 vss vss__2 1meg\n"
    thinned, left_out = without_open_resistors(text)
    assert left_out == 2
    assert thinned.splitlines() == ["X1 a b c d nfet", "R1 vss vss__1 0.5", "R4 vss vss__2 1meg"]


def test_an_open_resistor_that_alone_joins_a_piece_is_refused():
    with pytest.raises(MeasurementError, match="would cut a net"):
        without_open_resistors("R1 vss vss__1 0.5\nR2 vss__1 vss__2 4e9\n")
    with pytest.raises(MeasurementError, match="not a number"):
        without_open_resistors("R1 vss vss__1 ohms\n")


# drops
def drops(first, last, reference):
    segments = {f"s{number}": [f"a{number}", f"b{number}"] for number in range(12)}
    potential = {}
    for number in range(12):
        level = first if number == 0 else last if number == 11 else 2e-3
        potential[f"a{number}"] = level - 0.1e-3
        potential[f"b{number}"] = level + 0.1e-3
    potential["r0"] = potential["r1"] = reference
    return mirror_drops(segments, ["r0", "r1"], potential)


def test_mirror_drops_in_millivolts_either_way_round():
    for first, last in ((1e-3, 4e-3), (4e-3, 1e-3)):
        figures = drops(first, last, 0.5e-3)
        assert figures["mirror_spread_mv"] == pytest.approx(3.0)
        assert figures["mirror_over_reference_mv"] == pytest.approx((1 + 4 + 10 * 2) / 12 - 0.5)


def test_mirror_drops_keep_their_sign_over_the_reference():
    assert drops(2e-3, 2e-3, 3e-3)["mirror_over_reference_mv"] == pytest.approx(-1.0)


def test_mirror_drops_need_every_probe():
    with pytest.raises(KeyError):
        mirror_drops({"s0": ["a0"]}, ["r0"], {"a0": 1e-3})


# currents
def unit_currents(**changes):
    currents = {"i_lsb_high_ua": 1000.0, "i_msb_high_ua": 2010.0, "i_msb_low_ua": 500.0, "i_lsb_low_ua": 250.0, "i_full_high_ua": 3010.0}
    currents.update(changes)
    return currents


def test_current_figures_ratios():
    figures = current_figures(unit_currents())
    assert figures["msb_over_lsb_high"] == pytest.approx(2.01)
    assert figures["msb_over_lsb_low"] == pytest.approx(2.0)
    assert figures["high_over_low"] == pytest.approx(3010 / 750)
    assert figures["i_lsb_high_ua"] == 1000.0


@pytest.mark.parametrize("missing", topdc.CURRENTS)
def test_current_figures_refuse_a_missing_or_reversed_current(missing):
    currents = unit_currents()
    currents[missing] = -currents[missing]
    with pytest.raises(MeasurementError, match=missing):
        current_figures(currents)
    del currents[missing]
    with pytest.raises(MeasurementError, match=missing):
        current_figures(currents)


@pytest.mark.parametrize("full", [None, 2010.0, 1000.0, 6020.0])
def test_current_figures_need_code_11_at_the_last_operating_point(full):
    with pytest.raises(MeasurementError, match="not at code 11"):
        current_figures(unit_currents(i_full_high_ua=full))


# deck
def test_probe_lines_print_each_node_by_number():
    assert probe_lines(["vss__a", "vss__b"]).splitlines() == [
        "let probe0 = v(xdut.vss__a)",
        'echo "probe0 = $&probe0"',
        "let probe1 = v(xdut.vss__b)",
        'echo "probe1 = $&probe1"',
    ]


def test_deck_text_has_the_probes_and_the_supply():
    text = deck_text("h.spice", "n.spice", 1.62, ["vss__a"])
    assert text.splitlines()[1:3] == [".include h.spice", ".include n.spice"]
    assert "let probe0 = v(xdut.vss__a)" in text
    assert "vsupply vdd 0 1.62" in text
    assert "{vdd}" not in text
    assert text.index("let probe0") > text.rindex("\nop\n")
    assert "alter vd1 dc=1.62" in text


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the run, with a stand-in for ngspice that prints a given log
def fake_ngspice(tmp_path, monkeypatch, log, status=0):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (tmp_path / "log.txt").write_text(log)
    script = bin_folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'log.txt'}\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{topdc.os.environ['PATH']}")
    (tmp_path / "cells.spice").write_text(netlist())


def printed_log(**changes):
    values = {"i_lsb_high_ua": 1000.0, "i_msb_high_ua": 2000.0, "i_msb_low_ua": 500.0, "i_lsb_low_ua": 250.0, "i_full_high_ua": 3000.0}
    values.update(changes)
    lines = [f"{name} = {value}" for name, value in values.items()]
    # the reference diode's sources sort after the segments' (vss__label3x... before vss__ref...)
    lines += [f"probe{number} = {0.004 if number < 132 else 0.001}" for number in range(136)]
    return "\n".join(lines) + "\n"


def test_run_reads_the_sweep(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, printed_log())
    figures = topdc.run(tmp_path / "run", "h.spice", tmp_path / "cells.spice", 1.8)
    assert figures["msb_over_lsb_high"] == pytest.approx(2.0)
    assert figures["mirror_spread_mv"] == pytest.approx(0.0)
    assert figures["mirror_over_reference_mv"] == pytest.approx(3.0)
    assert figures["open_resistors"] == 0
    assert (tmp_path / "run" / "ip.spice").is_file()


@pytest.mark.parametrize(
    "log, status, message",
    [
        (printed_log(i_full_high_ua=2000.0), 0, "not at code 11"),
        (printed_log().replace("probe7 = 0.004\n", ""), 0, "not printed: probe7"),
        (printed_log(i_lsb_low_ua="nan"), 0, "i_lsb_low_ua is nan"),
        ("Error: no such vector current\n" + printed_log(), 0, "no such vector"),
        (printed_log(), 1, "exit 1"),
    ],
)
def test_run_fails_on_a_short_or_broken_log(tmp_path, monkeypatch, log, status, message):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    with pytest.raises(MeasurementError, match=message):
        topdc.run(tmp_path / "run", "h.spice", tmp_path / "cells.spice", 1.8)
