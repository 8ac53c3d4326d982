# ============================================================================
# test_measure_waveform.py      Tests of the wrdata reader
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["v(clk)", "i(vdd)", "i(vdda)"]


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Files written by ngspice
# ----------------------------------------------------------------------------

def test_three_layouts_agree():
    named = read_wrdata(CASES / "measure_supplies_named.txt")
    single = read_wrdata(CASES / "measure_supplies_single.txt")
    plain = read_wrdata(CASES / "measure_supplies_plain.txt", names=NAMES)

    assert list(named) == ["time"] + NAMES
    for key in named:
        assert np.array_equal(named[key], single[key])
        assert np.array_equal(named[key], plain[key])


def test_known_values():
    wave = read_wrdata(CASES / "measure_supplies_named.txt")

    assert wave["time"][0] == 0
    assert wave["time"][-1] == pytest.approx(40e-9)
    assert np.allclose(wave["i(vdd)"], -1.0e-3)
    assert np.allclose(wave["i(vdda)"], -0.5e-3)
    assert wave["v(clk)"].max() == pytest.approx(1.2)


def test_matches_installed_ngspice(tmp_path):
    shutil.copy(CASES / "measure_supplies.cir", tmp_path)
    subprocess.run(
        ["ngspice", "-b", "measure_supplies.cir"],
        cwd=tmp_path, check=True, capture_output=True, timeout=60,
    )

    fresh = read_wrdata(tmp_path / "measure_supplies_named.txt")
    stored = read_wrdata(CASES / "measure_supplies_named.txt")
    for key in stored:
        assert np.allclose(fresh[key], stored[key], rtol=1e-6, atol=0)


def test_names_override_header(tmp_path):
    path = write(tmp_path, " time v(a) time v(b)\n 0 1 0 2\n 1 3 1 4\n")

    wave = read_wrdata(path, names=["a", "b"])

    assert list(wave) == ["time", "a", "b"]
    assert np.array_equal(wave["b"], [2, 4])


# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data rows"),
        (" time v(a)\n", "no data rows"),
        (" time v(a)\n 0 1\n", "needs at least 2"),
        (" time v(a)\n 0 1\n 1 x2\n 2 3\n", ":3: non-numeric"),
        (" time v(a)\n 0 1\n 1 2\n 2\n", ":4: 1 fields, expected 2"),
        (" time v(a)\n 0 1\n 1 nan\n", ":3: non-finite"),
        (" time v(a)\n 0 1\n 2 2\n 1 3\n", ":4: time does not increase"),
        (" time v(a)\n 0 1\n 1 2\n 1 3\n", ":4: time does not increase"),
        (" time v(a) time v(b)\n 0 1 0 1\n 1 2 1.5 2\n", ":3: scale columns differ"),
        (" time v(a) v(b)\n 0 1\n 1 2\n", "header has 3 names for 2 columns"),
        (" time v(a) time v(a)\n 0 1 0 1\n 1 2 1 2\n", "cannot read vector names"),
        (" 0 1\n 1 2\n", "no header line"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message.replace("(", r"\(")):
        read_wrdata(write(tmp_path, text))


def test_wrong_name_count_fails(tmp_path):
    path = write(tmp_path, " 0 1 2 3 4\n 1 3 4 5 6\n")

    with pytest.raises(ValueError, match="5 columns do not fit 3 vectors"):
        read_wrdata(path, names=["a", "b", "c"])


def test_duplicate_names_fail(tmp_path):
    path = write(tmp_path, " 0 1 0 2\n 1 3 1 4\n")

    with pytest.raises(ValueError, match="distinct"):
        read_wrdata(path, names=["a", "a"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")
