# ============================================================================
# test_dco_plots.py      Tests of the DCO plots and ratio table
# ============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GOOD = CASES / "dco_tuning_good.log"

loader = importlib.util.spec_from_file_location("dco_plots", ROOT / "doc" / "dco_plots.py")
dco_plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(dco_plots)


def run_folder(folder, log=GOOD, scale=None):
    """A dco_tuning folder with the same log at every corner, scaled by {(band, code): factor} if given."""
    text = Path(log).read_text()
    if scale:
        rows = []
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 4 and fields[0].isdigit():
                band = int(fields[0])
                values = [f"{float(value) * scale.get((band, code), 1):g}"
                          for code, value in zip(dco_plots.FINE_CODES, fields[1:])]
                line = " ".join([fields[0]] + values)
            rows.append(line)
        text = "\n".join(rows) + "\n"
    for corner in dco_plots.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(text)
    return folder


# ----------------------------------------------------------------------------
# Table parsing
# ----------------------------------------------------------------------------

def test_good_log_gives_every_band():
    tuning = dco_plots.read_run(GOOD)

    assert len(tuning.curve(0)) == len(tuning.curve(255)) == 32
    assert (tuning.curve(0)[0], tuning.curve(255)[0]) == (498.348, 522.966)
    assert (tuning.curve(0)[31], tuning.curve(255)[31]) == (1581.52, 1781.97)
    assert tuning.curve(128)[19] == 892.456


def test_code_128_not_run_is_none():
    curve = dco_plots.read_run(GOOD).curve(128)

    assert [band for band, value in enumerate(curve) if value is not None] == list(range(17, 23))


def test_missing_band_fails():
    with pytest.raises(dco_plots.PlotError, match=r"lacks band 13$"):
        dco_plots.read_run(CASES / "dco_tuning_missing_band.log")


def test_log_without_table_fails():
    with pytest.raises(dco_plots.PlotError, match="no tuning table"):
        dco_plots.read_run(CASES / "dco_tuning_no_table.log")


def test_unparsed_line_fails():
    with pytest.raises(dco_plots.PlotError, match=r"unparsed line 27 .*19 860\.32 892\.456$"):
        dco_plots.read_run(CASES / "dco_tuning_unparsed.log")


def test_error_ahead_of_table_fails():
    with pytest.raises(dco_plots.PlotError, match="simulator error at line 3"):
        dco_plots.read_run(CASES / "dco_tuning_error.log")


def test_table_cut_short_fails():
    text = GOOD.read_text().split("\n21 ")[0]

    with pytest.raises(dco_plots.PlotError, match=r"lacks bands 21 to 31 \(the table stops at the end"):
        dco_plots.parse_table(text)


def test_zero_at_a_code_run_everywhere_fails():
    text = GOOD.read_text().replace("\n7 589.457 0 623.506", "\n7 0 0 623.506")

    with pytest.raises(dco_plots.PlotError, match="band 7 reads 0 MHz at fine code 0"):
        dco_plots.parse_table(text)


def test_missing_corner_log_fails(tmp_path, capsys):
    run_folder(tmp_path / "runs")
    (tmp_path / "runs" / "slow" / "run.log").unlink()

    code = dco_plots.main(["ratio", "--schematic", str(tmp_path / "runs"), "--extracted", str(tmp_path / "runs"),
                           "--schematic-run", "a", "--extracted-run", "b"])

    assert code == 1
    assert "slow/run.log: run log missing" in capsys.readouterr().err

# ----------------------------------------------------------------------------
# Ratio table
# ----------------------------------------------------------------------------

def summary(text, corner):
    match = re.search(rf"\* - {corner}\n     - (\S+)\n     - (\S+) \(band (\d+), fine (\d+)\)\n"
                      rf"     - (\S+) \(band (\d+), fine (\d+)\)", text)
    return match.groups()


def test_ratio_known_answer_and_worst_bands(tmp_path):
    schematic = dco_plots.read_runs(run_folder(tmp_path / "schematic"))
    extracted = dco_plots.read_runs(run_folder(tmp_path / "extracted", scale={(5, 0): 0.8, (20, 255): 1.1}))

    forward = dco_plots.ratio_table(schematic, extracted, "a", "b")
    backward = dco_plots.ratio_table(extracted, schematic, "b", "a")

    assert "   * - 5\n     - 0.8000\n     - 1.0000\n" in forward
    assert "   * - 20\n     - 1.0000\n     - 1.1000\n" in forward
    assert summary(forward, "slow") == ("0.9984", "0.8000", "5", "0", "1.1000", "20", "255")
    assert summary(backward, "slow") == ("1.0025", "0.9091", "20", "255", "1.2500", "5", "0")

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_tuning_plot_is_written(tmp_path):
    runs = str(run_folder(tmp_path / "runs"))
    png = tmp_path / "tuning.png"

    assert dco_plots.main(["tuning", "--schematic", runs, "--extracted", runs, "--schematic-run", "a",
                           "--extracted-run", "b", str(png)]) == 0
    assert png.stat().st_size > 10_000


def test_layout_view_size_and_scale(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top, part = layout.create_cell("dco"), layout.create_cell("part")
    part.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 2000))
    part.shapes(layout.layer(36, 0)).insert(db.Box(0, 3000, 4000, 7000))
    top.insert(db.CellInstArray(part.cell_index(), db.Trans(), db.Vector(25000, 0), db.Vector(0, 10000), 4, 3))
    gds = tmp_path / "dco.gds"
    layout.write(str(gds))

    png = dco_plots.plot_layout(gds, tmp_path / "dco.png", "test layout")

    from PIL import Image
    picture = Image.open(png)
    assert picture.width == 900 and png.stat().st_size < 150_000
    assert picture.text["Source"].endswith("cell dco, test layout")
    assert dco_plots.scale_length(95.0) == 10 and dco_plots.scale_length(120.0) == 20


def test_extracted_equal_to_schematic_is_flagged(tmp_path):
    schematic = dco_plots.read_runs(run_folder(tmp_path / "schematic"))
    copy = dco_plots.read_runs(run_folder(tmp_path / "copy"))
    extracted = dco_plots.read_runs(run_folder(tmp_path / "extracted", scale={(31, 255): 0.99}))

    assert dco_plots.same_tables(schematic, copy)
    assert not dco_plots.same_tables(schematic, extracted)


def test_run_outside_git_needs_a_name(tmp_path):
    folder = run_folder(tmp_path / "runs")

    with pytest.raises(dco_plots.PlotError, match="name its run with --schematic-run"):
        dco_plots.run_label(None, folder, [folder / "tt" / "run.log"], "--schematic-run")
    assert dco_plots.run_label("CI run of commit 1a2b3c4", folder, [], "--schematic-run") == "CI run of commit 1a2b3c4"
