#!/usr/bin/env python3
# ============================================================================
# results.py      Results tables from a sign-off report
# ============================================================================

import argparse
import json
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

MARKDOWN_BEGIN = "<!-- results begin: make results replaces this block from a report.json -->"
MARKDOWN_END = "<!-- results end -->"
RST_BEGIN = ".. results begin: make results replaces this block from a report.json"
RST_END = ".. results end"

# Figure text of a spec item, as in "692.1 MHz (at most 720) at fast; ..."
FIGURE = re.compile(
    r"^(?P<value>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)"
    r"(?: (?P<unit>[^\s(]+))?"
    r" \((?P<bound>at (?:most|least) [^)]*)\)"
    r" at (?P<corner>[A-Za-z0-9_]+)\b")

# Sources that the netlist column can't tell
BENCH_SOURCES = {
    "model":  "model",
    "budget": "model",
    "logic":  "RTL",
    "flow":   "routed logic",
}
# The loop bench's lock figure comes from its settling run, whose DCO, TDC,
# counter and retimer are behavioural models fitted at the corner.
FIGURE_SOURCES = {
    "loop.lock_ppm":      "model",
    "loop.tone_dbc":      "model",
    "loop.agreement_pct": "model against transistors",
}


class ResultsError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    own: bool = False

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}{unit}"
        return f"at most {number(self.maximum)}{unit}"


@dataclass
class Result:
    row: Row
    figure: str
    source: str
    status: str


def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


# ----------------------------------------------------------------------------
# Configuration rows
# ----------------------------------------------------------------------------

def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ResultsError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"configuration {path} can't be read: {error}") from None


def load_rows(config, root):
    """Binding rows of the configuration, in order, the included ones first."""
    data = _read_toml(config)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    rows = []
    for include in includes:
        rows += _rows(_read_toml(Path(root) / include), own=False)
    rows += _rows(data, own=True)
    return rows


def _rows(data, own):
    rows = []
    for spec in data.get("spec", []):
        if spec.get("stretch"):
            continue
        bench, _, figure = spec["figure"].partition(".")
        if "min" not in spec and "max" not in spec:
            raise ResultsError(f"row {spec['name']} has no limit")
        rows.append(Row(name=spec["name"], bench=bench, figure=figure,
                        unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"), own=own))
    return rows


def drawn_benches(config, root):
    """Bench: drawn cells that it simulates, for every bench of the configuration with one.

    signoff names a run's netlist schematic when any of its cells is, so a
    bench that simulates a drawn cell beside schematic ones is named here.
    """
    data = _read_toml(config)
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    benches = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            deck = Path(root) / bench["deck"]
            if not deck.is_file():
                raise ResultsError(f"bench {bench['name']}: its deck {deck} is missing")
            used = set()
            text = re.sub(r"\n\+", " ", deck.read_text())
            for line in text.splitlines():
                words = [word for word in line.split() if "=" not in word]
                if len(words) > 1 and words[0][0] in "xX":
                    used.add(words[-1])
        else:
            cells = bench.get("cell", [])
            used = {cells} if isinstance(cells, str) else set(cells)
        if used & drawn:
            benches[bench["name"]] = (sorted(used & drawn), bool(used - drawn))
    return benches


def drawn_source(cells, others):
    text = "extracted " + ", ".join(cells)
    return f"{text}, other blocks schematic" if others else text


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def load_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"report {path} is missing: run signoff first") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"report {path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ResultsError(f"report {path} is not a sign-off report")

    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultsError(f"report {path} has no spec check with items")
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise ResultsError(f"report {path} has a spec item without name, status and text: {item}")
        items[item["name"]] = item
    return report, items


def netlists(report_path):
    """Netlist of each row from the values.csv that the run wrote beside its report."""
    values = Path(report_path).parent / "spec" / "values.csv"
    sources = {}
    if not values.is_file():
        raise ResultsError(f"{values} is missing: the run's netlists are unknown")
    lines = values.read_text().splitlines()
    if not lines or lines[0].split(",") != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{values} does not start with its header line")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise ResultsError(f"{values}: line not understood: {line}")
        sources.setdefault(fields[0], set()).add(fields[4])
    return {row: " and ".join(sorted(kinds)) for row, kinds in sources.items()}


def configured_source(report):
    """Source of a command bench's circuit figures, from the run's notes on its cells."""
    notes = report["checks"]["spec"].get("notes", [])
    cells = [note for note in notes if ": simulated from" in note]
    if cells and all("no layout extracted" in note for note in cells):
        return "schematic"
    return "configured netlists"


def judge(row, item, netlist):
    status = item["status"]
    if status not in ("pass", "fail"):
        raise ResultsError(f"row {row.name}: status '{status}' not understood")

    match = FIGURE.match(item["text"])
    if status == "pass" and match is None:
        raise ResultsError(f"row {row.name} passed with a figure not understood: {item['text']}")

    source = FIGURE_SOURCES.get(f"{row.bench}.{row.figure}") or BENCH_SOURCES.get(row.bench)
    if source is None:
        source = netlist or ""

    if match is None:
        figure = "not measured"
        state = "pending" if item.get("pending") else "not met"
        return Result(row, figure, source if netlist else "", state)

    value = float(match["value"])
    unit = f" {match['unit']}" if match["unit"] else ""
    figure = f"{number(value)}{unit} ({match['corner']})"
    return Result(row, figure, source, "met" if status == "pass" else "not met")


def results(report_path, config, root):
    report, items = load_report(report_path)
    rows = load_rows(config, root)
    sources = netlists(report_path)

    # A command bench's figures come from the netlists that signoff hands it
    configured = configured_source(report)
    sources = {row: configured if kind == "configured" else kind for row, kind in sources.items()}

    # A bench that simulates a drawn cell says which
    drawn = drawn_benches(config, root)
    for row in rows:
        if row.bench in drawn and sources.get(row.name) in ("schematic", "configured netlists"):
            sources[row.name] = drawn_source(*drawn[row.bench])

    table = []
    for row in rows:
        if row.name not in items:
            raise ResultsError(f"row {row.name} is not in the report: a partial run can't fill the table")
        table.append(judge(row, items[row.name], sources.get(row.name)))
    return table


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

HEADER = ("Row", "Limit", "Figure", "Source", "Status")


def _cells(result):
    return (result.row.name, result.row.limit, result.figure, result.source, result.status)


def _lead(run):
    return textwrap.fill(f"The figures below come from {run}, each the worst over the corners "
                         "that its row names, with that corner in brackets.", width=76)


def markdown(table, run):
    lines = [_lead(run), ""]
    for own in (False, True):
        if own:
            lines += ["", "The design's own block rows, from the same run, are listed below.", ""]
        lines += ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
        lines += ["| " + " | ".join(_cells(result)) + " |" for result in table if result.row.own == own]
    return "\n".join(lines)


def rst(table, run):
    lines = [_lead(run), ""]
    for own in (False, True):
        part = [_cells(result) for result in table if result.row.own == own]
        if own:
            lines += ["", "The design's own block rows, from the same run, are listed below.", ""]
        widths = [max(len(cells[k]) for cells in part + [HEADER]) for k in range(len(HEADER))]
        rule = "  ".join("=" * width for width in widths)

        def line(cells):
            return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

        lines += [rule, line(HEADER), rule] + [line(cells) for cells in part] + [rule]
    return "\n".join(lines)


def updated(path, table, run):
    """Text of the file with its results block replaced."""
    path = Path(path)
    text = path.read_text()
    if path.suffix == ".rst":
        begin, end, body = RST_BEGIN, RST_END, rst(table, run)
    else:
        begin, end, body = MARKDOWN_BEGIN, MARKDOWN_END, markdown(table, run)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{path} has no single pair of results markers")
    head = text[:text.index(begin) + len(begin)]
    tail = text[text.index(end):]
    return f"{head}\n\n{body}\n\n{tail}"


def update(paths, table, run):
    # Every file is checked before any is written, so a file without markers
    # leaves the others as they were.
    texts = {Path(path): updated(path, table, run) for path in paths}
    for path, text in texts.items():
        path.write_text(text)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Results tables from a sign-off report")
    parser.add_argument("report", help="report.json of a signoff run")
    parser.add_argument("--run", required=True,
                        help='words that name the run, as in "the CI run of commit 1a2b3c4"')
    parser.add_argument("--config", default="signoff/kitdcsynth.toml")
    parser.add_argument("--root", default=".", help="project root, for the configuration's includes")
    parser.add_argument("--update", nargs="+", metavar="FILE",
                        help="rewrite the results block of these .md and .rst files")
    parser.add_argument("--rst", action="store_true", help="print reStructuredText")
    args = parser.parse_args(argv)

    try:
        table = results(args.report, args.config, args.root)
        if args.update:
            update(args.update, table, args.run)
        else:
            print(rst(table, args.run) if args.rst else markdown(table, args.run))
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
