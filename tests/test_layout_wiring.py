# ============================================================================
# test_layout_wiring.py      Tests of the DCO's supply and bus resistance
# ============================================================================

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import wiring  # noqa: E402
from dco import LAYER  # noqa: E402

M3 = wiring.SHEET["Metal3"]
M4 = wiring.SHEET["Metal4"]
STACK = 1 / (1 / wiring.SHEET["Metal1"] + 3 / M3)
STACK_VDDA = 1 / (1 / wiring.SHEET["Metal1"] + 2 / M3)


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=LAYER[layer]))


def cuts(cell, x1, y1, x2, y2, count):
    """count Via3 cuts in a row inside a box."""
    for index in range(count):
        x = x1 + 0.05 + index * 0.3
        box(cell, "Via3", x, y1 + 0.05, x + 0.19, y1 + 0.24)


def frame(cell, layer, x1, y1, x2, y2, width):
    box(cell, layer, x1, y2 - width, x2, y2)
    box(cell, layer, x1, y1, x2, y1 + width)
    box(cell, layer, x1, y1 + width, x1 + width, y2 - width)
    box(cell, layer, x2 - width, y1 + width, x2, y2 - width)


def drawn(tmp_path, swap_label=False, second_strap=False, vss_side="right", second_vss_strap=False, stub_cuts=6):
    """A small top cell drawn like the DCO's: rings, one strap each and one bus track.

    vdda ring: Metal1 to Metal3, 4 wide, centre line 0..100 by 0..100, pin at (50, 100), strap
    at (100, 50) from a ring core at x 60..80, y 40..60, 10 tall. vss ring: Metal1 to Metal4, 4
    wide, centre line -10..110 by -10..110, pin at (50, 110); Metal4 strap 3 tall at y 56..59
    from the ring core's right side (or left) to the ring, over a 6 um Metal3 stub with a row of
    cuts. Bus track n0, 1 wide at y 70..71, with a ring tap at x 70 and a band tap at x 20, 1
    wide, each with 3 cuts at both ends.
    """
    library = gdstk.Library()
    top = library.new_cell("dco")
    parts = {}
    for name, (x1, y1, x2, y2) in {"dco_ring": (60, 40, 80, 60), "dco_band": (0, 80, 90, 90),
                                   "dco_fine": (5, 10, 25, 30)}.items():
        parts[name] = library.new_cell(name)
        box(parts[name], "Metal1", 0, 0, x2 - x1, y2 - y1)
        top.add(gdstk.Reference(parts[name], (x1, y1)))

    for metal in ("Metal1", "Metal2", "Metal3"):
        frame(top, metal, -2, -2, 102, 102, 4)
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        frame(top, metal, -12, -12, 112, 112, 4)
    top.add(gdstk.Label("vdda", (50, 100), layer=LAYER["Metal3"]))
    top.add(gdstk.Label("vss", (50, 110), layer=LAYER["Metal4"]))

    box(top, "Metal3", 76, 45, 102, 55)
    if second_strap:
        box(top, "Metal3", 76, 41, 102, 44)
    stub, reach = ((80, 86), 112) if vss_side == "right" else ((54, 60), -12)
    box(top, "Metal4", min(stub[0], reach), 56, max(stub[1], reach), 59)
    box(top, "Metal3", stub[0], 56, stub[1], 59)
    cuts(top, stub[0], 56, stub[1], 59, stub_cuts)
    if second_vss_strap:
        box(top, "Metal4", 80, 41, 112, 44)

    box(top, "Metal3", 10, 70, 90, 71)
    top.add(gdstk.Label("n0", (50, 70.5), layer=LAYER["Metal3" if not swap_label else "Metal4"]))
    for x, y1, y2 in ((69.5, 60, 71), (19.5, 70, 80)):
        box(top, "Metal4", x, y1, x + 1, y2)
        cuts(top, x, 70, x + 1, 71, 3)
        far = y1 if y1 < 70 else y2 - 1
        cuts(top, x, far, x + 1, far + 1, 3)

    path = tmp_path / "dco.gds"
    library.write_gds(str(path))
    return wiring.Top(path)


def test_supply_paths_of_a_known_drawing(tmp_path):
    top = drawn(tmp_path)
    vdda, vdda_metals = wiring.vdda_path(top)
    vss, vss_metals = wiring.vss_path(top)

    # vdda: 3 metals stacked, 100 of 400 um one way, 300 the other, then 20 um of strap 10 wide
    assert vdda_metals == ["Metal1", "Metal2", "Metal3"]
    assert vdda["ring"] == pytest.approx(STACK_VDDA / 4 * 100 * 300 / 400)
    assert vdda["strap"] == pytest.approx(M3 * 20 / 10)

    # vss: 4 metals stacked, the pin 300 um round from the lower-left corner and the strap's
    # end 187.5 um, so 112.5 of 480 um one way; 30 um of strap 3 tall, 6 cuts on the stub
    assert vss_metals == ["Metal1", "Metal2", "Metal3", "Metal4"]
    assert vss["ring"] == pytest.approx(STACK / 4 * 112.5 * 367.5 / 480)
    assert vss["strap"] == pytest.approx(M4 * 30 / 3)
    assert vss["stub vias"] == pytest.approx(wiring.CUT["Via3"] / 6)

    total, _ = wiring.supply_resistance(top)
    assert total == pytest.approx(sum(vdda.values()) + sum(vss.values()))


def test_vss_strap_on_the_left(tmp_path):
    vss, _ = wiring.vss_path(drawn(tmp_path, vss_side="left", stub_cuts=5))

    # the strap's end 412.5 um round, 112.5 um from the pin the other way; 70 um of strap
    assert vss["ring"] == pytest.approx(STACK / 4 * 112.5 * 367.5 / 480)
    assert vss["strap"] == pytest.approx(M4 * 70 / 3)
    assert vss["stub vias"] == pytest.approx(wiring.CUT["Via3"] / 5)


def test_bus_taps_of_a_known_drawing(tmp_path):
    top = drawn(tmp_path)

    taps, width = wiring.bus_taps(top, "n0")
    assert width == pytest.approx(1.0)
    assert [(x, part) for x, part, _ in taps] == [(20.0, "band"), (70.0, "ring")]

    # ring tap: 10.5 um of Metal4 to the track's centre, band tap 9.5 um; 3 cuts at each end
    vias = 2 * wiring.CUT["Via3"] / 3
    assert taps[1][2] == pytest.approx(M4 * 10.5 + vias)
    assert taps[0][2] == pytest.approx(M4 * 9.5 + vias)


def test_bus_network_joins_the_parts_in_order(tmp_path):
    top = drawn(tmp_path)
    resistors = [(a, b) for a, b, _ in wiring.bus_network_of(top, "n0")]

    assert resistors == [("n0_band", "n0_bus0"), ("n0", "n0_bus1"), ("n0_bus0", "n0_bus1")]
    track = wiring.bus_network_of(top, "n0")[2][2]
    assert track == pytest.approx(M3 * 50)


def test_path_through_the_bus():
    chain = [("n1_fine", "n1_bus0", 8.0), ("n1_band", "n1_bus1", 3.0), ("n1_bus0", "n1_bus1", 5.0),
             ("n1", "n1_bus2", 9.0), ("n1_bus1", "n1_bus2", 1.0)]

    assert wiring.path_ohms(chain, "n1", "n1_band") == pytest.approx(13.0)
    assert wiring.path_ohms(chain, "n1", "n1_fine") == pytest.approx(23.0)
    with pytest.raises(SystemExit):
        wiring.path_ohms(chain[:2], "n1", "n1_fine")


def test_unlabelled_or_doubled_wiring_fails(tmp_path):
    with pytest.raises(SystemExit):
        wiring.bus_taps(drawn(tmp_path, swap_label=True), "n0")
    with pytest.raises(SystemExit):
        wiring.vdda_path(drawn(tmp_path, second_strap=True))
    with pytest.raises(SystemExit):
        wiring.vss_path(drawn(tmp_path, second_vss_strap=True))
    with pytest.raises(SystemExit):
        wiring.vss_path(drawn(tmp_path, stub_cuts=0))


CELLS = """\
.subckt dco vbp vdda vss
X0 n1 n0 vss vss sg13_lv_nmos w=2.1u l=0.26u m=8
X1 n0 bb0_0 cap_cmim l=3.4u w=3.6u
X2 fs0 n1 fs0 vss sg13_lv_nmos w=0.475u l=0.26u
X3 fs0 vss cap_cmim l=3.6u w=3.6u
C0 n0 vss 1e-14
.ends dco
.subckt bias en vbp vdda vss
X0 n0 vbp vss vss sg13_lv_nmos w=1u l=1u
.ends bias
"""

NETWORK = {"n0": [("n0_band", "n0_bus0", 3.5), ("n0", "n0_bus1", 9.0), ("n0_bus0", "n0_bus1", 6.0)],
           "n1": [("n1_fine", "n1_bus0", 8.0), ("n1", "n1_bus1", 9.0), ("n1_bus0", "n1_bus1", 5.0)]}


def test_wired_cells_move_the_banks_behind_the_bus():
    lines, moved = wiring.wire_cells(CELLS.splitlines(keepends=True), NETWORK)
    text = "".join(lines)

    assert moved == {"band": 1, "fine": 1}
    assert "X0 n1 n0 vss vss sg13_lv_nmos" in text
    assert "X1 n0_band bb0_0 cap_cmim" in text
    assert "X2 fs0 n1_fine fs0 vss sg13_lv_nmos" in text
    assert "X3 fs0 vss cap_cmim" in text
    assert "C0 n0 vss 1e-14" in text
    assert "Rbus_n0_2 n0_bus0 n0_bus1 6\n" in text
    assert text.index("Rbus_n1_2") < text.index(".ends dco")
    assert "X0 n0 vbp vss vss" in text


def test_cells_without_banks_fail():
    with pytest.raises(SystemExit):
        wiring.wire_cells(CELLS.replace("X1 n0 bb0_0", "X1 nx bb0_0").splitlines(keepends=True), NETWORK)
    with pytest.raises(SystemExit):
        wiring.wire_cells(CELLS.replace(".subckt dco", ".subckt dcx").splitlines(keepends=True), NETWORK)


DECK = """\
* run at slow
.include cells.spice
vprobe  vdda   vdda_dco 0
xdco    vbp    band4 band3
+       ckv_tdc ckv_cnt ckv_out vdda_dco 0 dco
cl_tdc  ckv_tdc 0     10f
.control
tran 1p 1n
.endc
.end
"""


def test_wired_deck_lowers_the_dco_supply_and_raises_its_ground():
    deck = wiring.wired_deck(DECK, "wired_cells.spice", 0.0523, 0.0211)

    assert deck.splitlines()[0] == "* run at slow"
    assert ".include wired_cells.spice" in deck
    assert "vprobe  vdda   vdda_dco 0.0523" in deck
    assert "xdco    vbp    band4 band3        ckv_tdc ckv_cnt ckv_out vdda_dco vss_dco dco" in deck
    assert "vground vss_dco 0 0.0211" in deck
    assert "cl_tdc  ckv_tdc 0     10f" in deck
    assert ".control" not in deck and "tran" not in deck


@pytest.mark.parametrize("garble", [("vprobe  vdda", "vmeter  vdda"), (".include cells.spice", ".include other.spice"),
                                    (".endc\n", ""), ("vdda_dco 0 dco", "vdda_dco vss dco")])
def test_garbled_deck_fails(garble):
    with pytest.raises(SystemExit):
        wiring.wired_deck(DECK.replace(*garble), "wired_cells.spice", 0.05, 0.02)
