"""Run one of the project's block decks by hand: `python3 -m skacq.bench benches/blocks/ctle_ac.sp --corner tt`.

A block deck is a plain ngspice deck without models or cells: this puts the corner's header, the
leaf cells (spice/*.sp) and the levels above that it instantiates (ring, rx_slice) after its title line, runs it in
build/bench/DECK/CORNER/, prints its `name = number` lines, and exits non-zero when ngspice fails
or the deck's end mark (echo skacq_run_complete) is missing.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import ROOT, spice


def _subckts_used(text: str) -> set[str]:
    """Names of subcircuits instantiated by X lines (the last token that is not a parameter)."""
    names = set()
    for line in re.findall(r"^\s*x\S*\s+(.*)$", text, re.M | re.I):
        words = [w for w in line.split("$")[0].split() if "=" not in w]
        if words:
            names.add(words[-1].lower())
    return names


def cells_of(body: str) -> tuple[list[str], list[str]]:
    """The leaf cells and levels that a deck body needs, following levels and cells down."""
    want, seen = _subckts_used(body), set()
    while want - seen:
        name = sorted(want - seen)[0]
        seen.add(name)
        path = ROOT / "spice" / f"{name}.sp"
        if name in spice.LEAF_CELLS or name in spice.LEVELS:
            if not path.exists():
                raise spice.SpiceError(f"cell file missing: {path}")
            want |= _subckts_used(path.read_text())
    return ([c for c in spice.LEAF_CELLS if c in seen], [n for n in spice.LEVELS if n in seen])


def compose(deck_text: str, corner: str) -> str:
    """The deck with the corner header, and the cells and levels it uses, after its title line."""
    title, _, body = deck_text.partition("\n")
    cells, levels = cells_of(body)
    return "\n".join([title, spice.header(corner), spice.netlist_lines(cells) if cells else "",
                      spice.levels(levels), body])


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("deck", type=Path)
    p.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    a = p.parse_args(argv)
    folder = ROOT / "build" / "bench" / a.deck.stem / a.corner
    try:
        log = spice.run(compose(a.deck.read_text(), a.corner), folder, a.deck.stem)
    except (spice.SpiceError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, v in spice.values(log).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
