"""The slice's supply current by block, on transistors, from one run of the lane's deck; energy a bit from it.

`python3 -m skacq.blockcurrent --corner C --folder F [--band B --code K]` runs the whole transistor
slice as the lane bench builds it (skacq.lane.start_state's start, skacq.lane.lane_deck: the bench
transmitter sending PRBS7 from bit 0 through the channel to the pads, rx_slice at a static band and
code, one vdd, the bench reference), with rx_slice as rx_slice_probe (probe_slice): each block
instance's vdd pin through its own 0 V source Vp_<instance>, an ammeter and nothing else. It prints

    cur_<group>_ma        each GROUPS's mean supply current (mA) over whole words of clk_word
                          (from its first rising edge after T_FROM_S to the last before the run's
                          end), the sum of its instances' ammeters
    cur_reference_ma      the rest of the deck's vdd current: the bench reference current (20 uA
                          and its 1 Mohm), which the lane's energy row counts
    cur_total_ma          the deck's whole vdd current over the same words (i(vdd))
    cur_split_error_pct   (sum of the groups and the reference's model - total) / total: the
                          split must add up (the bench fails beyond SPLIT_TOL)
    cur_energy_8g_pj      total x vdd / 8 Gb/s (pJ/bit), beside the lane's energy row
    cur_energy_4g_pj      total x vdd / 4 Gb/s (pJ/bit): an estimate of the energy at 4 Gb/s from
                          the current at 8 Gb/s and band 2, until the lane runs at 4 Gb/s (the ring,
                          its DAC and the clocked blocks' currents move with the rate and band)

Which band and code: LANE_POINT's, the band and code that the logic trained to on the model at the
corner in the lane bench (the datasheet's lane table, signoff run on f2e9e48), or --band --code.
A run that fails prints NaN, says so on stderr and exits 1.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import ROOT, spice

GROUPS = {
    "dac": ("idac",),
    "ring": ("ring",),
    "clk_buf": ("clk_buf",),
    "clk_mix": ("clk_mix",),
    "front_end": ("rx_term", "ctle", "din_buf", "bias_gen"),
    "samplers": ("sampler",),
    "bbpd": ("bbpd",),
    "fd_faster": ("fd_faster",),
    "fd_slower": ("fd_slower",),
    "fd_sw": ("fd_sw",),
    "deser": ("deser",),
}
"""The blocks of the split, each the cells (the instances' subcircuit names in rx_slice) it holds.
The DAC's reference current is idac's (bias_gen sinks it from idac's supply: bias_gen.sp)."""
LANE_POINT = {"tt": (2, 104), "ss": (2, 125), "ff": (2, 66)}
"""(band, code) at each corner: the lane's, from the datasheet's lane table (the signoff run on f2e9e48)."""
T_STOP_S = 12.5e-9
"""Length of the run (s): two whole words after the first rising clk_word edge after T_FROM_S at any
phase of the word clock (T_FROM_S + 3 words of 2 ns, and 0.5 ns to spare). At 10 ns one word (7.08 to
9.08 ns at tt on 9963670, 5.43342 mA in all); at 11.5 ns the run at ff, band 2 code 75 on ec01631
found its first edge too late for two (a failure, recorded in the datasheet)."""
MIN_WORDS = 2
"""The run fails with fewer whole words of clk_word than this to average over."""
T_FROM_S = 6e-9
"""The words averaged start at the first rising clk_word edge after this time (s): the channel
delays the pattern by about 4.4 ns behind the transmitter's 0.5 ns, so that the samplers and the
detector see data by then, and the ring has settled from its start."""
DELAY_S = 0.5e-9
SPLIT_TOL = 1e-3
"""The groups and the reference's current must add up to the total within this share."""
PROBE = "vdd_"
"""Prefix of each instance's own supply net in rx_slice_probe."""


def _joined(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def probe_slice(text: str) -> tuple[str, dict[str, str]]:
    """rx_slice (spice/rx_slice.sp's text) as rx_slice_probe: every instance's supply pin (the port
    before vss, which every cell and level puts last but one) on a net of its own, vdd_<instance>,
    fed from vdd through a 0 V source Vp_<instance>. Returns the text and {instance (lower case):
    its cell}. ValueError unless the subcircuit is found and every instance has vdd then vss before
    its cell's name."""
    out, cells, named = [], {}, False
    for line in _joined(text):
        tok = line.split()
        if tok[:2] == [".subckt", "rx_slice"]:
            line, named = line.replace("rx_slice", "rx_slice_probe", 1), True
        elif tok[:2] == [".ends", "rx_slice"]:
            line = ".ends rx_slice_probe"
        elif named and tok and tok[0][0] in "Xx":
            if len(tok) < 4 or tok[-3].lower() != "vdd" or tok[-2].lower() != "vss":
                raise ValueError(f"rx_slice: instance {tok[0]} has no vdd vss before its cell: {line!r}")
            inst = tok[0].lower()
            if inst in cells:
                raise ValueError(f"rx_slice: instance {tok[0]} twice")
            cells[inst] = tok[-1].lower()
            tok[-3] = PROBE + inst
            line = " ".join(tok) + f"\nVp_{inst} vdd {PROBE}{inst} 0"
        out.append(line)
    if not named or not cells:
        raise ValueError("rx_slice: the subcircuit or its instances not found")
    return "\n".join(out) + "\n", cells


def group_of(cells: dict[str, str]) -> dict[str, list[str]]:
    """{group: [instances]} of GROUPS for {instance: cell}. ValueError when an instance's cell is in
    no group (a block the split would leave out) or a group has no instance."""
    by = {g: [i for i, c in cells.items() if c in cs] for g, cs in GROUPS.items()}
    left = sorted(i for i, c in cells.items() if not any(c in cs for cs in GROUPS.values()))
    if left:
        raise ValueError(f"instances in no group: {left}")
    empty = [g for g, v in by.items() if not v]
    if empty:
        raise ValueError(f"groups with no instance: {empty}")
    return by


def rising(t, v, level: float) -> np.ndarray:
    """Interpolated times (s) at which v rises through level."""
    s = np.asarray(v, dtype=float) - level
    t = np.asarray(t, dtype=float)
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def mean_over(t, i, t0: float, t1: float) -> float:
    """Time average of i over [t0, t1] (trapezoids on ngspice's non-uniform grid, the ends
    interpolated). ValueError on a malformed waveform or a window not inside it."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 3 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(i)) or np.any(np.diff(t) < 0):
        raise ValueError("mean_over: time and current must be finite, equal-length, time ordered")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"mean_over: window [{t0:g}, {t1:g}] s not inside [{t[0]:g}, {t[-1]:g}] s")
    keep = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[keep], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[keep], [np.interp(t1, t, i)]])
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t1 - t0))


def split(currents: dict[str, float], groups: dict[str, list[str]], total: float,
          reference: float, tol: float = SPLIT_TOL) -> dict[str, float]:
    """{group: A} (the sum of its instances' currents, A), 'reference' (total minus the groups) and
    'error' ((groups + the expected reference - total) / total, a share). currents: {instance: A};
    total: the deck's vdd current (A); reference: the bench reference's expected current (A).
    ValueError when an instance's current is missing or not finite, total is not positive, or
    the split misses by more than tol (a probe lost or counted twice)."""
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"split: the total current must be positive, not {total!r}")
    out = {}
    for g, insts in groups.items():
        got = [currents.get(i) for i in insts]
        if any(x is None or not math.isfinite(x) for x in got):
            raise ValueError(f"split: group {g}: a current missing or not finite: {dict(zip(insts, got))}")
        out[g] = float(sum(got))
    blocks = sum(out.values())
    out["reference"] = total - blocks
    out["error"] = (blocks + reference - total) / total
    if abs(out["error"]) > tol:
        raise ValueError(f"split: the blocks ({blocks * 1e3:.5f} mA) and the reference ({reference * 1e6:.3f} uA) "
                         f"miss the total ({total * 1e3:.5f} mA) by {100 * out['error']:+.4f} %")
    return out


def _column(w: dict, name: str) -> np.ndarray:
    """The current of V source name from a wrdata dict, under either of ngspice's spellings."""
    n = name.lower()
    for k in w:
        kk = k.lower()
        if kk in (f"i({n})", f"{n}#branch"):
            return w[k]
    raise spice.SpiceError(f"the current of {name} was not written")


def run(band: int, code: int, corner: str, folder: Path) -> dict:
    """One run of the probed lane deck at (band, code): {'by': split's dict, 'total', 'vdd', 'words',
    'window_s'}; SpiceError or ValueError when it fails."""
    from . import lane, ring
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    sub, cells = probe_slice((ROOT / "spice" / "rx_slice.sp").read_text())
    groups = group_of(cells)
    start = lane.start_state(band, code, corner, folder / "op")
    names = [f"v.xs.vp_{i}" for i in cells]
    vectors = "v(clk_word) i(vdd) v(iref) " + " ".join(f"i({n})" for n in names)
    n_bits = int(T_STOP_S / lane.UI) + 16
    deck = lane.lane_deck(band=band, code=code, bits=lane.segment_bits(0, n_bits), delay=DELAY_S,
                          t_stop=T_STOP_S, corner=corner, wave="probe.txt", start=start, vectors=vectors)
    deck, n = re.subn(r"^(Xs .* )rx_slice$", r"\1rx_slice_probe", deck, flags=re.M)
    if n != 1:
        raise RuntimeError("blockcurrent: the lane deck's slice instance (Xs ... rx_slice) not found once")
    deck = deck.replace("\n.tran ", "\n" + sub + ".tran ", 1)
    spice.run(deck, folder / "probe", "probe")
    w = spice.read_wrdata(folder / "probe" / "probe.txt")
    t = w["time"]
    edges = rising(t, w["v(clk_word)"], vdd / 2)
    edges = edges[edges >= T_FROM_S]
    if edges.size < MIN_WORDS + 1:
        raise ValueError(f"{edges.size} rising clk_word edges after {T_FROM_S:g} s: fewer than {MIN_WORDS} whole words")
    t0, t1 = float(edges[0]), float(edges[-1])
    # a V source's current is positive from its + node (vdd) through it: the block's supply current
    cur = {i: mean_over(t, _column(w, n), t0, t1) for i, n in zip(cells, names)}
    total = -mean_over(t, _column(w, "vdd"), t0, t1)
    v_iref = mean_over(t, w["v(iref)"], t0, t1)
    reference = ring.iref_a() + (vdd - v_iref) / ring.IREF_ROUT_OHM
    return {"by": split(cur, groups, total, reference), "total": total, "vdd": vdd,
            "words": edges.size - 1, "window_s": (t0, t1), "reference_expected": reference}


def lines_of(r: dict) -> list[str]:
    """The printed lines of a run's dict (run)."""
    by, total, vdd = r["by"], r["total"], r["vdd"]
    out = [f"cur_{g}_ma = {1e3 * by[g]:.6g}" for g in GROUPS]
    out += [f"cur_reference_ma = {1e3 * by['reference']:.6g}", f"cur_total_ma = {1e3 * total:.6g}",
            f"cur_split_error_pct = {100 * by['error']:.4g}",
            f"cur_energy_8g_pj = {1e12 * total * vdd / 8e9:.5g}", f"cur_energy_4g_pj = {1e12 * total * vdd / 4e9:.5g}",
            f"# over {r['words']} words of clk_word, {1e9 * r['window_s'][0]:.3f} to {1e9 * r['window_s'][1]:.3f} ns; "
            f"the reference expected {1e6 * r['reference_expected']:.3f} uA"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=spice.corner_name())
    ap.add_argument("--folder", type=Path, default=None)
    ap.add_argument("--band", type=int, default=None)
    ap.add_argument("--code", type=int, default=None)
    a = ap.parse_args(argv)
    if a.corner not in spice.corners():
        print(f"unknown corner {a.corner!r}", file=sys.stderr)
        return 2
    band, code = LANE_POINT.get(a.corner, (None, None))
    band = a.band if a.band is not None else band
    code = a.code if a.code is not None else code
    if band is None or code is None:
        print(f"no lane point for {a.corner}: give --band and --code", file=sys.stderr)
        return 2
    folder = a.folder or ROOT / "build" / "current-by-block" / a.corner
    print(f"# band {band} code {code} at {a.corner}", flush=True)
    ok = True
    try:
        lines = lines_of(run(band, code, a.corner, folder))
    except (spice.SpiceError, ValueError) as err:
        ok = False
        print(f"# no split: {err}", file=sys.stderr, flush=True)
        lines = [f"cur_{g}_ma = nan" for g in (*GROUPS, "reference", "total")]
        lines += ["cur_split_error_pct = nan", "cur_energy_8g_pj = nan", "cur_energy_4g_pj = nan"]
    lines.append(spice.cpu_line(a.corner))
    print("\n".join(lines), flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
