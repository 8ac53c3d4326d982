# ============================================================================
# test_layout_parallel.py      Tests of the parallel-device merge
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import parallel  # noqa: E402

CASE   = ROOT / "tests" / "cases" / "parallel_netlist.spice"
TURNED = ROOT / "tests" / "cases" / "parallel_turned.spice"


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


def junctions(lines):
    """Junction area and perimeter on each net, summed over the transistors."""
    totals = {}
    for words in devices(lines):
        if not set(words) & parallel.MOS:
            continue
        drain, _, source, _ = words[1:5]
        fields = {key: parallel.value(text) for key, text in (word.split("=") for word in words if "=" in word)}
        count = fields.get("m", 1)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals[net, "area"] = totals.get((net, "area"), 0.0) + fields[area] * count
            totals[net, "perimeter"] = totals.get((net, "perimeter"), 0.0) + fields[perimeter] * count
    return totals


@pytest.mark.parametrize("order", ["as drawn", "turned first"])
def test_junctions_follow_their_nets_when_a_finger_is_turned(order):
    lines = TURNED.read_text().splitlines(keepends=True)
    if order == "turned first":
        lines[2], lines[3] = lines[3], lines[2]
    merged, read, dummies, written = parallel.merge(lines)

    assert (read, dummies, written) == (2, 0, 1)
    totals = junctions(merged)

    # y: 0.3p + 0.1p and 2.0u + 1.0u; vss: 0.5p + 0.9p and 3.0u + 5.0u
    assert totals["y", "area"] == pytest.approx(0.4e-12)
    assert totals["y", "perimeter"] == pytest.approx(3.0e-6)
    assert totals["vss", "area"] == pytest.approx(1.4e-12)
    assert totals["vss", "perimeter"] == pytest.approx(8.0e-6)
    assert totals == pytest.approx(junctions(lines))


def test_junction_totals_of_every_net_are_kept():
    lines = CASE.read_text().splitlines(keepends=True)
    merged, *_ = parallel.merge(lines)
    before = junctions(lines)

    # The dummy X3 is left out, and its junctions with it
    before["vss", "area"] -= 0.8e-12
    before["vss", "perimeter"] -= 5.0e-6
    assert junctions(merged) == pytest.approx(before)


@pytest.mark.parametrize("garble", [
    ("X1 vss a y vss sg13_lv_nmos", "X1 vss a sg13_lv_nmos"),
    ("as=0.4p ps=2.5u w=2.1u", "ps=2.5u w=2.1u"),
    ("X6 y a vdd vdd sg13_lv_pmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.2u l=0.26u",
     "X6 y a vdd vdd sg13_lv_pmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.2u"),
])
def test_garbled_transistor_line_fails(garble):
    text = CASE.read_text()
    assert garble[0] in text
    with pytest.raises(ValueError):
        parallel.merge(text.replace(*garble).splitlines(keepends=True))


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
