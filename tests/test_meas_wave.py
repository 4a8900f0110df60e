import numpy as np
import pytest

from meas import MeasurementError
from meas.wave import read

PAIRED = """\
 time            v(port)         time            vsupply#branch 
 0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.80000000e-02 
 1.00000000e-11  4.59457618e-02  1.00000000e-11 -1.70000000e-02 
 2.00000000e-11  9.07090041e-02  2.00000000e-11 -1.60000000e-02 
"""


def write(tmp_path, text, name="wave.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_paired_with_header(tmp_path):
    waves = read(write(tmp_path, PAIRED))
    assert np.allclose(waves.time, [0, 1e-11, 2e-11])
    assert waves["v(port)"][2] == pytest.approx(9.07090041e-02)
    assert waves["port"][1] == pytest.approx(4.59457618e-02)
    assert waves["i(vsupply)"][1] == pytest.approx(-1.7e-2)
    assert waves[1][0] == pytest.approx(-1.8e-2)
    with pytest.raises(MeasurementError, match="no vector"):
        waves["v(out)"]


def test_without_header_by_index(tmp_path):
    waves = read(write(tmp_path, "".join(PAIRED.splitlines(keepends=True)[1:])))
    assert len(waves) == 2
    assert waves[0][2] == pytest.approx(9.07090041e-02)
    assert waves[1][2] == pytest.approx(-1.6e-2)
    with pytest.raises(MeasurementError, match="index"):
        waves["v(port)"]


def test_single_scale_header(tmp_path):
    text = " time v(port) v(vdd)\n 0 0.1 1.8\n 1e-11 0.2 1.8\n 2e-11 0.3 1.79\n"
    waves = read(write(tmp_path, text))
    assert waves["v(vdd)"][2] == pytest.approx(1.79)
    assert waves["v(port)"][1] == pytest.approx(0.2)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (PAIRED.replace("4.59457618e-02", "4.59457618e-0x"), "not a number"),
        (PAIRED.replace("  1.00000000e-11 -1.70000000e-02", ""), "columns"),
        (PAIRED.replace("2.00000000e-11", "0.50000000e-11"), "does not increase"),
        (PAIRED.replace("9.07090041e-02", "nan"), "non-finite"),
        (" 0 1 2\n 1 2 3\n", "pairs"),
        (" 0 1 0 5\n 1 2 1.5 5\n", "time scale"),
        (" time v(port)\n 0 1\n", "two data rows"),
    ],
)
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read(tmp_path / "absent.dat")
