# ============================================================================
# test_model_loop.py      Operating-point attempts of the loop runs
# ============================================================================

import re
from pathlib import Path

import pytest

from model import behavioural_loop, fit, loop
from model.spice import Corner

ROOT = Path(__file__).resolve().parent.parent


class Deck:
    """Stand-in deck writer and runner that fails the first few operating points."""

    def __init__(self, failures):
        self.failures = failures
        self.tries = []
        self.sparse = []

    def write(self, folder, *args, grounded=(), guessed=(), operating_point=False, start=None, **options):
        if operating_point:
            self.sparse.append((tuple(grounded), tuple(guessed)))
        else:
            self.tries.append((tuple(grounded), tuple(guessed), start is not None))

    def run(self, folder, spiceinit=True):
        if len(self.tries) <= self.failures:
            raise behavioural_loop.OperatingPointError("transient operating point")
        return {"cpu_s": 1.0}

    def operating_point(self, folder, spiceinit=True):
        return {"cpu_s": 1.0, "values": {"xpll.xdco.n1": 0.6}}


@pytest.fixture
def deck(monkeypatch, request):
    stand_in = Deck(request.param)
    monkeypatch.setattr(behavioural_loop, "write_deck", stand_in.write)
    monkeypatch.setattr(behavioural_loop, "run", stand_in.run)
    monkeypatch.setattr(behavioural_loop, "operating_point", stand_in.operating_point)
    monkeypatch.setattr(loop, "Run", lambda paths, vdd: paths)
    monkeypatch.setattr(loop, "model_fit", lambda block_fit: {})
    return stand_in


class BlockFit:
    ring_supply = 1.03


def run(transistor, log=print):
    corner = Corner("tt", 1.2, 25, Path("header"), loop.ROOT / "cells" / "dco.spice", Path("folder"))
    return loop.loop_run(corner, "transistor", BlockFit(), {}, transistor, 100, 10, log)


@pytest.mark.parametrize("deck", [0], indirect=True)
def test_transistor_run_starts_from_the_sparse_operating_point(deck):
    lines = []
    run(loop.ALL_BLOCKS, lines.append)
    plates = tuple(loop.bottom_plates())
    assert len(plates) == 15
    assert deck.sparse == [((), plates)]
    assert deck.tries == [((), (), True)]
    assert any("Sparse operating point" in line for line in lines)


@pytest.mark.parametrize("deck", [1], indirect=True)
def test_failed_sparse_start_falls_back_on_plates_from_zero(deck):
    lines = []
    run(loop.ALL_BLOCKS, lines.append)
    plates = tuple(loop.bottom_plates())
    assert deck.sparse == [((), plates)]
    assert deck.tries == [((), (), True), ((), plates, False)]
    assert len([line for line in lines if "run again" in line]) == 1


@pytest.mark.parametrize("deck", [3], indirect=True)
def test_failed_operating_points_fall_back_on_free_then_held_plates(deck):
    lines = []
    run(loop.ALL_BLOCKS, lines.append)
    plates = tuple(loop.bottom_plates())
    assert deck.tries == [((), (), True), ((), plates, False), ((), (), False), (plates, (), False)]
    assert len([line for line in lines if "run again" in line]) == 3


@pytest.mark.parametrize("deck", [4], indirect=True)
def test_four_failed_operating_points_raise(deck):
    with pytest.raises(behavioural_loop.OperatingPointError):
        run(loop.ALL_BLOCKS)
    assert len(deck.tries) == 4


@pytest.mark.parametrize("deck", [0], indirect=True)
def test_behavioural_run_leaves_the_plates_alone(deck):
    run(set())
    assert deck.tries == [((), (), False)]


def test_plates_are_read_from_the_netlist_of_the_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nxc1 n0 bb9_9 cap_cmim w=1u l=1u\n.ends other\n"
                       + (loop.ROOT / "cells" / "dco.spice").read_text())
    assert loop.bottom_plates(netlist) == loop.bottom_plates()


def test_netlist_without_plates_runs_one_try(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco a b\nr1 a b 1k\n.ends dco\n")
    assert loop.bottom_plates(netlist) == []


def test_netlist_without_a_dco_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(SystemExit, match="no dco subcircuit"):
        loop.bottom_plates(netlist)


# ----------------------------------------------------------------------------
# Presets that follow the measured DCO
# ----------------------------------------------------------------------------

def line_fit(k_fine):
    values = dict(corner="tt", band=19, f_center=900e6, k_fine=k_fine, k_fine2=0.0, band_ratio=0.06, duty=0.5,
                  step=48e-12, retimer_delay=3e-10, ring_supply=1.03, reference_delay=3e-10,
                  reference_edge=3e-11, tdc_insertion_rise=1.7e-10, tdc_insertion_fall=1.8e-10,
                  tdc_aperture=3.3e-10, tdc_clk_to_q=5.9e-10, counter_clk_to_q=3.5e-10,
                  counter_sample_to_q=3.3e-10)
    return fit.Fit(**values)


@pytest.mark.parametrize("kdco, codes", [(277e3, 4), (332e3, 4), (100e3, 10), (70e3, 13)])
def test_settling_start_stays_above_1000_ppm(kdco, codes):
    assert loop.settling_codes({"kdco": kdco}) == codes


@pytest.mark.parametrize("free_running, fine", [(900e6 - 600e3, 130), (900e6 + 900e3, 125), (900e6, 128)])
def test_spur_preset_moves_the_code_by_the_transistor_offset(free_running, fine):
    preset = {"band": 19, "fine": 128, "kdco": 300e3}
    assert loop.spur_preset(line_fit(300e3), preset, free_running)["fine"] == fine


def test_spur_preset_follows_the_fitted_gain_not_a_fixed_one():
    preset = {"band": 19, "fine": 128, "kdco": 150e3}
    assert loop.spur_preset(line_fit(150e3), preset, 900e6 - 600e3)["fine"] == 132


# ----------------------------------------------------------------------------
# Sparse operating point
# ----------------------------------------------------------------------------

def deck_text(tmp_path, **options):
    values = dict(f_center=900e6, band_center=19, k_fine=3e5, k_fine2=0.0, band_ratio=0.06, duty=0.5,
                  tdc_step=48e-12, tdc_insertion_rise=1.7e-10, tdc_insertion_fall=1.8e-10,
                  tdc_aperture=3.3e-10, tdc_clk_to_q=5.9e-10, counter_clk_to_q=3.5e-10,
                  counter_sample_to_q=3.3e-10, reference_delay=3e-10, reference_edge=3e-11)
    preset = {"band": 19, "fine": 128, "high": 9.0, "low": 9.0, "kdco": 3e5}
    deck = behavioural_loop.write_deck(tmp_path, values, preset, 18.0, 18.06, 10**4, 100, **options)
    return Path(deck).read_text()


def test_operating_point_deck_uses_sparse_and_prints_every_node(tmp_path):
    text = deck_text(tmp_path, operating_point=True, guessed=["xa"])
    assert "option klu" not in text
    assert "\nop\nprint all > op.txt\n" in text
    assert "tran " not in text
    assert ".nodeset v(xa)=0" in text


def test_transient_deck_starts_from_the_given_operating_point(tmp_path):
    text = deck_text(tmp_path, start={"xpll.n1": 0.61, "xa": 1.2}, guessed=["xa"])
    assert "option klu" in text
    assert ".nodeset v(xa)=1.2 v(xpll.n1)=0.61" in text or ".nodeset v(xpll.n1)=0.61 v(xa)=1.2" in text


def test_reference_shift_delays_the_source_and_the_end(tmp_path):
    text = deck_text(tmp_path, reference_shift=433.5e-12)
    assert "PULSE(0 {vdd} 2.4335e-09 100p" in text
    assert "tran 10p 1.00434e-07 0" in text
    with pytest.raises(behavioural_loop.LoopError, match="outside one reference period"):
        deck_text(tmp_path, reference_shift=25e-9)


def test_plates_are_read_from_an_extracted_dco(tmp_path):
    netlist = tmp_path / "dco_merged.spice"
    netlist.write_text(".subckt dco vbp vdda vss\nX13 n2 bb3_2 cap_cmim l=3.4u w=3.6u m=8\n"
                       "X18 n0 bb2_0 cap_cmim l=3.4u w=3.6u m=4\nX7 fs7 vss cap_cmim l=3.6u w=3.6u m=128\n.ends\n")
    assert loop.bottom_plates(netlist) == ["xpll.xdco.bb2_0", "xpll.xdco.bb3_2"]


# ----------------------------------------------------------------------------
# Supplies and package
# ----------------------------------------------------------------------------

def test_every_supply_and_ground_reaches_the_board_through_a_package_pin(tmp_path):
    text = deck_text(tmp_path)
    for supply, ground in behavioural_loop.SUPPLIES:
        assert re.search(rf"^xpkg_{supply}\s+{supply}_board\s+{supply}\s+package_pin$", text, re.M)
        assert re.search(rf"^xpkg_{ground}\s+0\s+{ground}\s+package_pin$", text, re.M)
        assert re.search(rf"^xdec_{supply}\s+{supply}\s+{ground}\s+decap$", text, re.M)
    # No block of the IP has node 0 as its ground
    for line in text.splitlines():
        if re.match(r"^x(ref|bias|dco|tdc|cnt|ret|out|drv)", line, re.I):
            assert not re.search(r"\s0\s+\S+$", line), line


def test_the_analog_top_keeps_each_ground_off_node_0():
    text = (ROOT / "cells" / "pll_analog.spice").read_text()
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert not any(re.search(r"\s0(\s|$)", line.split("$")[0]) for line in body)
    top = re.search(r"^\.subckt pll_analog (.*?)^[^+]", text, re.M | re.S).group(1)
    assert top.split()[-6:] == ["vdda", "vssa", "vdd", "vss", "vddo", "vsso"]
    assert re.search(r"^xdco\s.*?vdda vssa dco$", text, re.M | re.S)


def test_ripple_windows_start_and_end_on_whole_reference_periods(tmp_path):
    text = deck_text(tmp_path, ripple=[(1e-3, 100e-9, 200e-9), (10e-3, 200e-9, 300e-9)])
    assert "b_ripple vdda_board  vdda_src  V = (0.001 * (u(time - 1e-07) - u(time - 2e-07))" in text
    assert "v_vdda  vdda_src  0  {vdd}" in text
    with pytest.raises(behavioural_loop.LoopError, match="whole reference period"):
        deck_text(tmp_path, ripple=[(1e-3, 101e-9, 200e-9)])
    with pytest.raises(behavioural_loop.LoopError, match="empty"):
        deck_text(tmp_path, ripple=[(1e-3, 200e-9, 200e-9)])


def test_no_nodeset_lands_on_a_node_between_two_sources(tmp_path):
    text = deck_text(tmp_path, ripple=[(1e-3, 100e-9, 200e-9)], start={"vdda_src": 1.2, "xa": 0.5})
    assert "v(vdda_src)" not in text
    assert ".nodeset v(xa)=0.5" in text
