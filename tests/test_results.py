# ============================================================================
# test_results.py      Tests of the results-table generator
# ============================================================================

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RUN = CASES / "results_run"
CONFIG = CASES / "results_config.toml"

loader = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(loader)
loader.loader.exec_module(results)


def table(report=RUN / "report.json"):
    return {entry.row.name: entry for entry in results.results(report, CONFIG, CASES)}


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_rows_in_configuration_order():
    names = [entry.row.name for entry in results.results(RUN / "report.json", CONFIG, CASES)]

    assert names == ["dco_low", "dco_overlap", "lock_time", "loop_lock", "spur", "power",
                     "counter_errors", "dco_carry_kick", "bias_settle"]


def test_met_row_keeps_value_unit_and_corner():
    entry = table()["dco_low"]

    assert (entry.row.limit, entry.figure, entry.source, entry.status) == \
        ("at most 720 MHz", "692.1 MHz (fast)", "schematic", "met")


def test_missed_row_is_not_met_with_its_figure():
    entry = table()["dco_overlap"]

    assert (entry.row.limit, entry.figure, entry.status) == ("at least 25 %", "11.96 % (tt)", "not met")


def test_pending_row_with_a_figure_is_not_met():
    entry = table()["spur"]

    assert (entry.figure, entry.status) == ("-33.52 dBc (slow)", "not met")


def test_pending_row_without_figure():
    entry = table()["lock_time"]

    assert (entry.figure, entry.source, entry.status) == ("not measured", "", "pending")


def test_unlisted_row_without_figure_is_not_met():
    entry = table()["bias_settle"]

    assert (entry.figure, entry.status) == ("not measured", "not met")


def test_small_and_zero_figures():
    rows = table()

    assert rows["dco_carry_kick"].figure == "0.029 (slow)"
    assert rows["counter_errors"].figure == "0 (tt)"
    assert rows["counter_errors"].row.limit == "at most 0"


def test_sources():
    rows = table()

    assert rows["loop_lock"].source == "model"
    assert rows["dco_carry_kick"].source == "extracted and schematic"


def test_configured_netlists_of_schematic_cells():
    assert table()["power"].source == "schematic"


def test_configured_netlists_with_a_drawn_cell(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["notes"][-1] = "dco: simulated from the extracted layout"
    (run / "report.json").write_text(json.dumps(report))

    assert table(run / "report.json")["power"].source == "configured netlists"


def test_stretch_row_left_out():
    assert "dco_area" not in table()


def test_markdown_tables():
    text = results.markdown(results.results(RUN / "report.json", CONFIG, CASES), "the run of commit abc1234")

    assert "from the run of commit abc1234" in text
    assert "| dco_overlap | at least 25 % | 11.96 % (tt) | schematic | not met |" in text
    assert text.index("| spur |") < text.index("own block rows") < text.index("| counter_errors |")


def test_rst_tables():
    text = results.rst(results.results(RUN / "report.json", CONFIG, CASES), "the run of commit abc1234")
    rules = [line for line in text.splitlines() if line.startswith("=")]

    assert len(rules) == 6
    assert any(line.split() == ["dco_overlap", "at", "least", "25", "%", "11.96", "%", "(tt)",
                                "schematic", "not", "met"] for line in text.splitlines())


# ----------------------------------------------------------------------------
# Files rewritten in place
# ----------------------------------------------------------------------------

def test_update_replaces_only_the_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{results.MARKDOWN_BEGIN}\nold table\n{results.MARKDOWN_END}\n\nAfter.\n")
    entries = results.results(RUN / "report.json", CONFIG, CASES)

    results.update([readme], entries, "the run of commit abc1234")
    once = readme.read_text()
    results.update([readme], entries, "the run of commit abc1234")

    assert "old table" not in once
    assert once.startswith("# Title\n") and once.endswith("\nAfter.\n")
    assert readme.read_text() == once


def test_update_rst(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Results\n-------\n\n{results.RST_BEGIN}\n\nold\n\n{results.RST_END}\n")

    results.update([sheet], results.results(RUN / "report.json", CONFIG, CASES), "the run")

    assert "old" not in sheet.read_text()
    assert "dco_low" in sheet.read_text()


def test_update_without_markers_fails_and_writes_nothing(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{results.MARKDOWN_BEGIN}\nold table\n{results.MARKDOWN_END}\n")
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("Results\n-------\n\nNo block.\n")
    before = readme.read_text()

    with pytest.raises(results.ResultsError, match="markers"):
        results.update([readme, sheet], results.results(RUN / "report.json", CONFIG, CASES), "the run")
    assert readme.read_text() == before
    assert sheet.read_text() == "Results\n-------\n\nNo block.\n"


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_report(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        table(tmp_path / "report.json")


def test_garbled_report(tmp_path):
    run = copy_run(tmp_path)
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text[:len(text) // 2])

    with pytest.raises(results.ResultsError, match="not JSON"):
        table(run / "report.json")


def test_report_without_spec_check(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["checks"]["spec"]
    (run / "report.json").write_text(json.dumps(report))

    with pytest.raises(results.ResultsError, match="no spec check"):
        table(run / "report.json")


def test_row_missing_from_report(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "loop_lock"]
    (run / "report.json").write_text(json.dumps(report))

    with pytest.raises(results.ResultsError, match="loop_lock"):
        table(run / "report.json")


@pytest.mark.parametrize("text", ["", "692.1 MHz", "MHz 692.1 (at most 720) at fast", "nan MHz (at most 720) at fast"])
def test_passed_row_with_unread_figure_fails(tmp_path, text):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["text"] = text
    (run / "report.json").write_text(json.dumps(report))

    with pytest.raises(results.ResultsError, match="dco_low"):
        table(run / "report.json")


def test_unknown_status_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = "skipped"
    (run / "report.json").write_text(json.dumps(report))

    with pytest.raises(results.ResultsError, match="skipped"):
        table(run / "report.json")


def test_garbled_values_file(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "dco_low,tt\n")

    with pytest.raises(results.ResultsError, match="not understood"):
        table(run / "report.json")


def test_missing_values_file(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec" / "values.csv").unlink()

    with pytest.raises(results.ResultsError, match="values.csv is missing"):
        table(run / "report.json")


def test_missing_configuration(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.results(RUN / "report.json", tmp_path / "none.toml", CASES)


def test_command_line_fails_on_missing_report(tmp_path, capsys):
    status = results.main([str(tmp_path / "report.json"), "--run", "the run",
                           "--config", str(CONFIG), "--root", str(CASES)])

    assert status == 1
    assert "missing" in capsys.readouterr().err


def test_benches_of_a_drawn_cell(tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text((CONFIG.read_text() + """
[[cell]]
name   = "dco"
layout = "build/layout/dco.gds"

[[bench]]
name = "dco_tuning"
deck = "results_tuning_deck.spice"

[[bench]]
name    = "loop"
command = "python3 -m model.loop loop"
cell    = ["bias", "dco", "tdc"]
""").replace('include = "results_limits.toml"', f'include = "{CASES / "results_limits.toml"}"'))
    rows = {entry.row.name: entry for entry in results.results(RUN / "report.json", config, CASES)}

    assert rows["dco_low"].source == "extracted dco, other blocks schematic"
    assert rows["power"].source == "extracted dco, other blocks schematic"
    assert rows["loop_lock"].source == "model"
    assert rows["counter_errors"].source == "schematic"


def test_drawn_cell_bench_without_its_deck_fails(tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text(CONFIG.read_text().replace('include = "results_limits.toml"',
                                                 f'include = "{CASES / "results_limits.toml"}"')
                      + '\n[[cell]]\nname = "dco"\nlayout = "x.gds"\n\n[[bench]]\nname = "dco_tuning"\n'
                        'deck = "missing_deck.spice"\n')

    with pytest.raises(results.ResultsError):
        results.results(RUN / "report.json", config, CASES)
