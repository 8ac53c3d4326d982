# ============================================================================
# test_layout_parallel.py      Tests of the parallel-device merge
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "parallel_netlist.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_m():
    lines, read, dummies, written = parallel.merge(CASE.read_text().splitlines(keepends=True))

    assert (read, dummies, written) == (7, 1, 3)
    nmos = [words for words in devices(lines) if "sg13_lv_nmos" in words]
    assert len(nmos) == 1
    assert "m=3" in nmos[0]


def test_junction_totals_are_kept():
    lines, *_ = parallel.merge(CASE.read_text().splitlines(keepends=True))
    nmos = next(words for words in devices(lines) if "sg13_lv_nmos" in words)
    fields = dict(word.split("=") for word in nmos if "=" in word)

    # 0.7 + 0.4 + 0.1 pF of source area over three fingers
    assert parallel.value(fields["as"]) * 3 == pytest.approx(1.2e-12)
    assert parallel.value(fields["ps"]) * 3 == pytest.approx(8.4e-6)


def test_capacitors_on_the_same_nets_join_and_wires_stay():
    lines, *_ = parallel.merge(CASE.read_text().splitlines(keepends=True))
    caps = [words for words in devices(lines) if "cap_cmim" in words]

    assert len(caps) == 1 and "m=2" in caps[0]
    assert sum(line.startswith("Cw") for line in lines) == 2
    assert lines[-1].startswith(".ends")


def test_devices_of_other_sizes_stay_apart():
    text = CASE.read_text().replace("X2 y a vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.1p ps=1.0u w=2.1u",
                                    "X2 y a vss vss sg13_lv_nmos ad=0.4p pd=2.5u as=0.1p ps=1.0u w=1.9u")
    lines, *_ = parallel.merge(text.splitlines(keepends=True))

    assert sum("sg13_lv_nmos" in words for words in devices(lines)) == 2


def test_unreadable_value_fails():
    text = CASE.read_text().replace("as=0.1p", "as=0.1q")

    with pytest.raises(ValueError):
        parallel.merge(text.splitlines(keepends=True))


def test_netlist_without_devices_fails():
    with pytest.raises(SystemExit):
        parallel.merge([".subckt cell a\n", "Cw0 a 0 1e-15\n", ".ends cell\n"])
