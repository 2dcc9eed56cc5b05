"""The margins with the wire loads doubled: each row's figure and margin at cwire and at 2 cwire.

On ASAP7 no analog block is drawn, so the one step that stands for a layout is to rerun every
transistor bench (lane, ring, sampler, model) with every local net's wire load doubled, from the
specification's 0.15 fF to 0.3 fF, and to show how each margin moves. `make wires2x` runs those
benches with `signoff sim signoff/skacq.toml lane ring sampler model --at cwire=0.3e-15 --out
build/wires2x/sim` at tt, ss and ff, writes its exit status to build/wires2x/status.txt and
build/wires2x/run.txt (date, commit, command); then

    python3 -m skacq.margins [--base build/signoff/skacq] [--doubled build/wires2x] [--plot PNG]

takes the figures at 1x from the named signoff run (its spec/values.csv) and at 2x from
build/wires2x, and rewrites the text between `<!-- wires2x:begin -->` and `<!-- wires2x:end -->`
of doc/datasheet.md with one line a row and corner: the limit, both figures, both margins and the
move. A figure missing at 2x, where signoff sim exited non-zero, is written as such, with no figure.

Margin, as a share of the limit: a lower limit L gives (x - L) / |L|, an upper limit U gives
(U - x) / |U|; a row with both takes the smaller. A limit of 0 (bit errors, false locks) has no
share: its margin is given as U - x in the row's unit and is left out of the plot. A row's margin
is negative when the figure misses the limit.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from . import ROOT
from .results import ResultsError, run_line, spec_rows, splice

BENCHES = ("lane", "ring", "sampler", "model")
"""The transistor benches that the wire loads move (channel has no wire; logic runs no corner)."""
CORNERS = ("tt", "ss", "ff")
BEGIN, END = "<!-- wires2x:begin -->", "<!-- wires2x:end -->"


class MarginError(ValueError):
    """A figure, a limit or a run's files that the margins can't be taken from."""


def margin(value: float, lo: float | None, hi: float | None) -> tuple[float, bool]:
    """(margin, is_share) of value against the limits lo (at least) and hi (at most).

    is_share is False when the binding limit is 0: the margin is then hi - value (or value - lo)
    in the row's unit. Raises MarginError for a value that is not a finite number or a row with
    no limit."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MarginError(f"margin: {value!r} is not a finite figure")
    got = []
    if lo is not None:
        got.append(((value - lo) / abs(lo), True) if lo != 0 else (value - lo, False))
    if hi is not None:
        got.append(((hi - value) / abs(hi), True) if hi != 0 else (hi - value, False))
    if not got:
        raise MarginError("margin: a row with no limit")
    return min(got, key=lambda m: m[0])


def read_values(path: Path) -> dict[tuple[str, str], float]:
    """signoff's spec/values.csv as {(row, corner): value}; the corner is the first word of 'where'
    (the rest is the --at setting). Raises MarginError for a missing file, a missing column, a
    value that is not a number or a row given twice at one corner."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.DictReader(f))
    except OSError as e:
        raise MarginError(f"no values: {e}") from e
    out: dict[tuple[str, str], float] = {}
    for n, line in enumerate(lines, 2):
        try:
            row, where, value = line["row"], line["where"], line["value"]
        except KeyError as e:
            raise MarginError(f"{path}: no column {e}") from e
        if not row or not where or value is None:
            raise MarginError(f"{path}:{n}: an incomplete line {line}")
        try:
            x = float(value)
        except ValueError as e:
            raise MarginError(f"{path}:{n}: {value!r} is not a number") from e
        key = (row, where.split()[0])
        if key in out:
            raise MarginError(f"{path}:{n}: {row} at {key[1]} given twice")
        out[key] = x
    return out


def read_status(path: Path) -> int:
    """build/wires2x/status.txt: the exit status of the doubled run's signoff sim, one integer."""
    try:
        text = path.read_text().strip()
    except OSError as e:
        raise MarginError(f"no status of the doubled run: {e}") from e
    if not text.lstrip("-").isdigit():
        raise MarginError(f"{path}: not an exit status: {text!r}")
    return int(text)


def rows_of(rows: list[dict], benches=BENCHES) -> list[dict]:
    """The rows with a limit whose figure comes from one of the benches, in the limits' order."""
    return [r for r in rows if r["figure"].split(".")[0] in benches and ("min" in r or "max" in r)]


def lines(rows: list[dict], base: dict, doubled: dict, status: int) -> list[dict]:
    """One dict a row and corner that the row names: figures, margins and move at 1x and 2x.

    base and doubled: read_values' dicts; status: the doubled run's exit status. A corner with no
    figure at 2x is given as failed when the status is not 0, and raises MarginError when it is 0
    (a figure lost)."""
    out = []
    for r in rows:
        bench = r["figure"].split(".")[0]
        for corner in r.get("corners", CORNERS):
            x1 = base.get((r["name"], corner))
            x2 = doubled.get((r["name"], corner))
            if x1 is None:
                raise MarginError(f"{r['name']} at {corner}: no figure in the base run")
            if x2 is None and status == 0:
                raise MarginError(f"{r['name']} at {corner}: no figure at 2x though the run exited 0")
            m1, share = margin(x1, r.get("min"), r.get("max"))
            m2 = margin(x2, r.get("min"), r.get("max"))[0] if x2 is not None else None
            out.append({"row": r["name"], "corner": corner, "unit": r.get("unit", ""),
                        "limit": _limit(r), "x1": x1, "x2": x2, "m1": m1, "m2": m2, "share": share,
                        "stretch": bool(r.get("stretch")), "bench": bench,
                        "status": status})
    return out


def _limit(r: dict) -> str:
    parts = ([f"at least {r['min']:g}"] if "min" in r else []) + ([f"at most {r['max']:g}"] if "max" in r else [])
    return ", ".join(parts)


def _m(m: float | None, share: bool) -> str:
    if m is None:
        return "-"
    return f"{100 * m:+.1f} %" if share else f"{m:+g}"


def table(items: list[dict]) -> str:
    """The Markdown table of lines()."""
    out = ["| row | corner | limit | 1x (0.15 fF) | 2x (0.3 fF) | margin 1x | margin 2x | move |",
           "|---|---|---|---|---|---|---|---|"]
    for it in items:
        u = f" {it['unit']}" if it["unit"] else ""
        if it["x2"] is None:
            x2, move = f"no figure ({it['bench']} bench; signoff sim exit {it['status']})", "-"
        else:
            x2 = f"{it['x2']:.4g}{u}"
            d = it["x2"] - it["x1"]
            dm = "" if it["m2"] is None else f"; margin {_m(it['m2'] - it['m1'], it['share'])}"
            move = f"{d:+.4g}{u}{dm}"
        missed = " (missed)" if it["m2"] is not None and it["m2"] < 0 else ""
        name = it["row"] + (" (stretch)" if it["stretch"] else "")
        out.append(f"| {name} | {it['corner']} | {it['limit']}{u} | {it['x1']:.4g}{u} | {x2} | "
                   f"{_m(it['m1'], it['share'])} | {_m(it['m2'], it['share'])}{missed} | {move} |")
    return "\n".join(out)


def worst_by_row(items: list[dict]) -> list[tuple[str, float, float | None]]:
    """(row, worst margin share at 1x, at 2x) over its corners, for the rows with a share; a corner
    that failed at 2x makes that row's 2x None. Stretch rows are left out."""
    rows: dict[str, list[dict]] = {}
    for it in items:
        if it["share"] and not it["stretch"]:
            rows.setdefault(it["row"], []).append(it)
    out = []
    for name, its in rows.items():
        m1 = min(i["m1"] for i in its)
        m2s = [i["m2"] for i in its]
        out.append((name, m1, None if any(m is None for m in m2s) else min(m2s)))
    return out


def plot(items: list[dict], path: Path, title: str) -> None:
    """A bar plot of each row's worst margin at 1x and at 2x, as a share of its limit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    w = worst_by_row(items)
    if not w:
        raise MarginError("plot: no row with a margin share")
    y = np.arange(len(w))
    fig, ax = plt.subplots(figsize=(7.5, 0.32 * len(w) + 1.4))
    ax.barh(y - 0.2, [100 * m1 for _, m1, _ in w], 0.4, label="wire loads 0.15 fF (1x)", color="tab:blue")
    ax.barh(y + 0.2, [100 * (m2 if m2 is not None else 0) for _, _, m2 in w], 0.4,
            label="wire loads 0.3 fF (2x)", color="tab:orange")
    for i, (_, _, m2) in enumerate(w):
        if m2 is None:
            ax.text(0, i + 0.2, " no figure at 2x", va="center", fontsize=7)
    ax.axvline(0, color="k", lw=0.8)
    ax.set_yticks(y, [n for n, _, _ in w])
    ax.invert_yaxis()
    ax.set_xlabel("margin to the limit, % of the limit (worst corner)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def render(base_dir: Path, doubled_dir: Path, limits: Path) -> tuple[str, list[dict]]:
    """The datasheet's block (run lines, table, notes) and the lines it was made from."""
    try:
        report = json.loads((base_dir / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise MarginError(f"no report of the base run: {e}") from e
    try:
        run2 = (doubled_dir / "run.txt").read_text().strip()
    except OSError as e:
        raise MarginError(f"no record of the doubled run: {e}") from e
    status = read_status(doubled_dir / "status.txt")
    base = read_values(base_dir / "spec" / "values.csv")
    doubled = read_values(doubled_dir / "sim" / "spec" / "values.csv")
    items = lines(rows_of(spec_rows(limits)), base, doubled, status)
    text = ["1x: " + run_line(base_dir, report), "",
            "2x: " + run2, "", table(items), "",
            "Margins as a share of the limit (a limit of 0: in the row's unit); negative is a miss; "
            "the move is the 2x figure less the 1x figure, and the margin's change. Figures from "
            "ngspice on the cells' transistor netlists (schematic, pre-layout) and from the link "
            "model fitted to block simulations at the same wire load (model rows)."]
    return "\n".join(text), items


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--base", type=Path, default=ROOT / "build" / "signoff" / "skacq")
    p.add_argument("--doubled", type=Path, default=ROOT / "build" / "wires2x")
    p.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    p.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "margins.png")
    a = p.parse_args(argv)
    try:
        block, items = render(a.base, a.doubled, ROOT / "signoff" / "skacq.limits.toml")
        splice(a.datasheet, block, BEGIN, END)
        plot(items, a.plot, "Margins with the wire loads doubled (make wires2x; transistors and model)")
    except (MarginError, ResultsError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
