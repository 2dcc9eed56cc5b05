"""The results table of the README and the datasheet, from the specification table of a named signoff run.

`python3 -m skacq.results [RUN_DIR]` (default build/signoff/skacq) reads what `signoff run
signoff/skacq.toml` left there (spec/table.md, spec/values.csv and report.json) and the rows of
the locked limits (signoff/skacq.limits.toml), and rewrites the text between the markers
`<!-- results:begin -->` and `<!-- results:end -->` of README.md and doc/datasheet.md.

The table has the form of a specification table: row, limit, value (the worst over the corners),
corner, source, status. The source says what made the figure: `transistors` (ngspice on the
transistor netlists of the cells), `RLGC ladder` (ngspice on the channel's SPICE model), `model`
(the link model), `logic` (the logic's own bench on the model), `layout (flow)` (the routed
cdr_ctrl with the parasitics that the stock flow extracted, timed with the kit's SS and FF
libraries: its rows' corner is the flow's slow and fast, not a transistor corner), and for the
model's assumed random jitter `model (assumed)`: a stated assumption, not a measurement. The status
is signoff's, word for word; a row that signoff did not judge is shown as `not judged`. Rows on
signoff/pending are marked so.
"""
from __future__ import annotations

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from . import ROOT

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
SOURCE = {"lane": "transistors", "ring": "transistors", "sampler": "transistors",
          "channel": "RLGC ladder", "model": "model", "logic": "logic", "flow": "layout (flow)"}
SOURCE_OF_FIGURE = {"model.jtol_rj_ui_rms": "model (assumed)"}
"""Figures whose source is not their bench's: the random jitter is an assumption of the model."""
WHERE = {"flow": "the kit's slow and fast (the flow's own)"}
"""Benches whose corner is not a transistor corner: the flow times at the kit's SS and FF libraries."""


class ResultsError(RuntimeError):
    """A run's tables are missing or can't be read."""


def spec_rows(limits: Path) -> list[dict]:
    """The [[spec]] rows of a limits file, in their order."""
    try:
        return tomllib.loads(limits.read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise ResultsError(f"can't read the rows of {limits}: {e}") from e


def read_table(path: Path) -> dict[str, dict[str, str]]:
    """signoff's spec/table.md as {row's about text: {column: cell}}."""
    try:
        lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    except OSError as e:
        raise ResultsError(f"no specification table: {e}") from e
    if len(lines) < 2:
        raise ResultsError(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if "Row" not in head or "Status" not in head:
        raise ResultsError(f"{path}: unexpected header {head}")
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise ResultsError(f"{path}: a line with {len(cells)} cells, not {len(head)}: {line}")
        row = dict(zip(head, cells))
        out[row["Row"]] = row
    return out


def read_pending(path: Path) -> set[str]:
    """Row names that signoff/pending holds under NAME:spec:ROW."""
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def limit_text(row: dict) -> str:
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    if "min" in row:
        return f"at least {row['min']}"
    if "max" in row:
        return f"at most {row['max']}"
    return "none (printed)"


def source_of(figure: str) -> str:
    """What made a figure, from its bench (see the module doc)."""
    if figure.endswith("_error_pct"):
        return "model against transistors"
    if figure in SOURCE_OF_FIGURE:
        return SOURCE_OF_FIGURE[figure]
    bench = figure.split(".")[0]
    return SOURCE.get(bench, bench)


def table(rows: list[dict], judged: dict[str, dict[str, str]], pending: set[str],
          corners: dict[str, list[str]] | None = None) -> str:
    """The Markdown table: one line per row of the limits, in their order.

    corners: the corners at which each row was run ({row name: [corner, ...]}, from values.csv);
    the Corner column gives the worst one first and the others after it.
    """
    corners = corners or {}
    out = ["| Row | What | Limit | Value (worst) | Unit | Corner (worst; all run) | Source | Status |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        j = judged.get(r.get("about", ""), {})
        status = j.get("Status", "not judged")
        if r["name"] in pending:
            status += " (pending)"
        if r.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        where = j.get("Where", "") or "-"
        ran = corners.get(r["name"], [])
        if len(ran) > 1:
            where = f"{where}; {', '.join(ran)}"
        bench = r["figure"].split(".")[0]
        if bench in WHERE and j:
            where = WHERE[bench]
        out.append("| " + " | ".join([
            r["name"], r.get("about", ""), limit_text(r), j.get("Worst", "-") or "-",
            j.get("Unit", r.get("unit", "")), where, source_of(r["figure"]), status]) + " |")
    return "\n".join(out)


def run_line(run_dir: Path, report: dict) -> str:
    """Which run made the table: command, date, commit, and its verdict as signoff printed it."""
    # the commit of the checkout that holds the run (a clean clone's, for a CI run)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=run_dir, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    finished = datetime.fromtimestamp((run_dir / "report.json").stat().st_mtime, timezone.utc)
    verdict = report.get("verdict", "")
    if not verdict:
        raise ResultsError(f"{run_dir / 'report.json'}: no verdict")
    return (f"From `signoff run signoff/skacq.toml` (signoff {report.get('version', '?')}), finished "
            f"{finished:%Y-%m-%d %H:%M} UTC, on commit `{commit}`; its last line: **SIGNOFF {verdict}**.")


def render(run_dir: Path, limits: Path, pending_file: Path) -> str:
    try:
        report = json.loads((run_dir / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ResultsError(f"no report of the run: {e}") from e
    judged = read_table(run_dir / "spec" / "table.md")
    try:
        with open(run_dir / "spec" / "values.csv", newline="") as f:
            values = list(csv.DictReader(f))
    except OSError as e:
        raise ResultsError(f"no values of the run: {e}") from e
    if not values or not {"row", "where"} <= set(values[0]):
        raise ResultsError(f"{run_dir / 'spec' / 'values.csv'}: no values")
    corners: dict[str, list[str]] = {}
    for v in values:
        corners.setdefault(v["row"], []).append(v["where"])
    text = [run_line(run_dir, report), "",
            table(spec_rows(limits), judged, read_pending(pending_file), corners), "",
            "Sources: transistors = ngspice on the cells' transistor netlists (schematic, pre-layout); "
            "RLGC ladder = ngspice on the channel's SPICE model; model = the link model; model (assumed) "
            "= an assumption that the model states, not a measurement; logic = the logic's own bench "
            "on the model fitted at tt; layout (flow) = cdr_ctrl routed by the stock OpenROAD flow, "
            "timed on its extracted parasitics at the kit's slow and fast corners. Value is the worst "
            "over the corners listed."]
    return "\n".join(text)


def splice(path: Path, block: str, begin: str = BEGIN, end: str = END) -> None:
    """Put block between the markers begin and end of path (the results table's by default)."""
    s = path.read_text()
    if s.count(begin) != 1 or s.count(end) != 1 or s.index(begin) > s.index(end):
        raise ResultsError(f"{path}: the markers {begin} and {end} are missing or out of order")
    a, b = s.index(begin) + len(begin), s.index(end)
    path.write_text(s[:a] + "\n" + block + "\n" + s[b:])


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("run_dir", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "skacq")
    a = p.parse_args(argv)
    try:
        block = render(a.run_dir, ROOT / "signoff" / "skacq.limits.toml", ROOT / "signoff" / "pending")
        for doc in (ROOT / "README.md", ROOT / "doc" / "datasheet.md"):
            splice(doc, block)
    except (ResultsError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
