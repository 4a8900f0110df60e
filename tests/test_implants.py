import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402


def tap(path, name, below, above):
    """A lone substrate tap 0.42 x 2 um whose psdm passes its sides by 0.15 um and its ends by
    the given margins (um)."""
    kit.start(name)
    kit.rect(kit.TAP, 0, 0, 0.42, 2.0)
    kit.rect(kit.PSDM, -0.15, -below, 0.57, 2.0 + above)
    return kit.write(path / f"{name}.gds")


def run(*args):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "implants.py"), *map(str, args)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def make(gds_folder, cell):
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "implants", f"IMPLANT_GDS={gds_folder}",
                           f"IMPLANT_CELLS={cell}"], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# planted layouts
def test_implant_flush_with_the_tap_is_a_violation(tmp_path):
    gds = tap(tmp_path, "flush", 0.15, 0.0)
    status, out = run(gds, "flush")
    assert status == 1, out
    assert "psd.5b: enclosure 0.000 um < 0.125 um at (0.210, 2.000)" in out
    assert out.splitlines()[-1] == "implants flush: 1 violation"


def test_implant_short_of_the_rule_is_a_violation(tmp_path):
    gds = tap(tmp_path, "short", 0.1, 0.15)
    status, out = run(gds, "short")
    assert status == 1, out
    assert "psd.5b: enclosure 0.100 um < 0.125 um at (0.210, 0.000)" in out


def test_implant_at_the_rule_is_clean(tmp_path):
    gds = tap(tmp_path, "enough", 0.125, 0.125)
    status, out = run(gds, "enough")
    assert status == 0, out
    assert out.splitlines()[-1] == "implants enough: 0 violations"


def test_tap_column_of_the_kit_is_clean(tmp_path):
    kit.start("column")
    kit.tap_column(0, 0, 5, [])
    gds = kit.write(tmp_path / "column.gds")
    status, out = run(gds, "column")
    assert status == 0, out


def test_butting_edge_needs_no_enclosure(tmp_path):
    """An n diffusion butting a p tap: each implant stops on the shared edge, which the rule excepts,
    while the n diffusion's far edge is still checked."""
    kit.start("butt")
    kit.rect(kit.TAP, 0, 0, 0.42, 1.0)
    kit.rect(kit.PSDM, -0.15, -0.15, 0.42, 1.15)
    kit.rect(kit.DIFF, 0.42, 0, 1.42, 1.0)
    kit.rect(kit.NSDM, 0.42, -0.15, 1.5, 1.15)
    gds = kit.write(tmp_path / "butt.gds")
    status, out = run(gds, "butt")
    assert status == 1, out
    assert "nsd.5a: enclosure 0.080 um < 0.125 um at (1.420, 0.500)" in out
    assert out.splitlines()[-1] == "implants butt: 1 violation"


def test_make_target_fails_on_a_violation_and_passes_clean(tmp_path):
    tap(tmp_path, "flush", 0.15, 0.0)
    tap(tmp_path, "enough", 0.15, 0.15)
    status, out = make(tmp_path, "flush")
    assert status != 0 and "implants flush: 1 violation" in out
    status, out = make(tmp_path, "enough")
    assert status == 0 and "implants enough: 0 violations" in out


# checks that cannot decide
def test_missing_gds_fails(tmp_path):
    status, out = run(tmp_path / "none.gds", "none")
    assert status == 2 and "implants none: cannot decide: no GDS" in out
    status, out = make(tmp_path, "none")
    assert status != 0 and "violations" not in out


def test_cell_missing_from_gds_fails(tmp_path):
    gds = tap(tmp_path, "enough", 0.15, 0.15)
    status, out = run(gds, "other")
    assert status == 2 and "no cell other" in out


@pytest.mark.parametrize("layer, reason", [(kit.MET2, "no diffusion or tap"), (kit.TAP, "no implant")])
def test_cell_without_what_the_rules_read_fails(tmp_path, layer, reason):
    """A cell with metal alone, or with a tap and no implant, leaves the check nothing to decide."""
    kit.start("bare")
    kit.rect(layer, 0, 0, 0.42, 2.0)
    gds = kit.write(tmp_path / "bare.gds")
    status, out = run(gds, "bare")
    assert status == 2 and reason in out
