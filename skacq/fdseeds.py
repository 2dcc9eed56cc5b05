"""fd_faster and din_buf over seeds of threshold mismatch, paired: `python3 -m skacq.fdseeds --corner ff [--at temp=0] [--rate 4]`.

What it measures: for each seed k of SEEDS fixed seeds, fd_faster's seed-k widest window against
din_buf's seed-k narrowest lone bit as fd_faster takes it, so that each seed is one slice whose
detector and input buffer both carry threshold offsets:

  the window   fd_faster's four windows (the cki and ckq windows of '010' and '101' bits,
               skacq.fdmeas.fd_faster_windows' bisections, ITERATIONS steps, under bench quadrature
               clocks of period 2 UI: 250 ps at 8 Gb/s, 500 ps at 4 Gb/s) of seed k's copy of the
               flattened cell; the widest of the four (end - start).
  the lone bit the mismatch bench's din part, called as it is (skacq.mismatch.run_din: its front-end
               run, slicer_wave, with the detector's input gates on din and dinb, then seed k's copies
               of din_buf and of bias_gen's limiter mirror, din_copy, on the replayed slicer input,
               run_din_copies, lone_bit_widths): the narrowest lone bit of seed k's din and dinb (din's
               rise to dinb's rise for a lone '1', dinb's rise to din's rise for a lone '0').

It prints, per seed k and for the control (the flat fd_faster and the din part's control copy, no
offset on either):

    seed_k_lone_bit_ps        din_buf seed k's narrowest lone bit (ps)
    seed_k_window_ps          fd_faster seed k's widest window (ps)
    seed_k_margin_ps          seed_k_lone_bit_ps - seed_k_window_ps: how much narrower the window is than
                              the narrowest lone bit at lock, both cells of seed k (ps)
    seed_k_dead_zone_pct      skacq.fdmeas.dead_zone_edge_pct of the two at the clock's period: no up
                              while the data are faster than the clock by less than this (%)
    seed_k_window_margin_ps   din_lone_bit_frontend_ps - seed_k_window_ps: fd_faster's seed alone,
                              against the front end's lone bit without mismatch (ps). Before the
                              pairing this bench gave that as seed_k_margin_ps, and its worst as
                              margin_min_ps, against the pulse run's lone bit
                              (frontend.pulse_response, 2 fF on din and dinb in place of the
                              detector's gates)
    nominal_lone_bit_ps, nominal_window_ps, nominal_margin_ps, nominal_dead_zone_pct,
    nominal_window_margin_ps  the same for the control

and, over the seeds (the control left out): margin_min_ps, worst_seed (the seed of the least margin,
the first in seed order on a tie), worst_lone_bit_ps and worst_window_ps (that seed's), dead_zone_min_pct
(its dead zone); window_max_ps and window_max_seed (the widest window, whichever seed),
window_mean_ps, window_sigma_ps (n - 1); din_lone_bit_min_ps, din_lone_bit_min_seed,
din_lone_bit_max_ps, din_lone_bit_mean_ps, din_lone_bit_sigma_ps (n - 1); din_lone_bit_frontend_ps
(the front-end run's own din_buf, no mismatch); window_margin_min_ps (din_lone_bit_frontend_ps -
window_max_ps: fd_faster's seeds alone);
seeds_within_jitter (seeds whose margin is at most the window's rms jitter, jitter_ps),
seeds_overlapping (margin <= 0: the window takes the seed's narrowest lone bit at lock), seeds,
rate_gbps, tck_ps, and the CPU seconds of the windows' runs, of the din part and in all (cpu_windows_s,
cpu_din_s, cpu_s).

Mismatch law and draws: skacq.seeds' (delvtrand = z sigma_vt_fin / sqrt(fins) on every transistor of
a copy, sigma_vt_fin from the point's header), fixed seeds k = 0 .. SEEDS - 1, one draw a cell:
  fd_faster    z from numpy's default_rng([SEED, k]), one a transistor in the order of the flattened
               cell's device lines (seed_cells). numpy's SeedSequence pads its entropy with zeros to
               its pool of four words, so this is the stream default_rng([SEED, k, 0]): stream
               FD_STREAM = 0 of seed k in the mismatch bench's numbering.
  din_buf      stream 4 of seed k, default_rng([SEED, k, 4]); bias_gen stream 1 and the ctle's input
               diode (the load of ib_ctle) stream 3: skacq.mismatch.STREAMS, as the mismatch bench's din
               part and bias part draw seed k.
So the two cells of a seed draw from different streams of one seed sequence (independent draws), and
each draw depends only on its seed and cell, not on how many seeds run. fd_faster is a hierarchy
(inverters, NOR2, AOI21 and latches as subcircuits inside it), and a seed needs each instance's devices
drawn on their own, so the cell is first flattened (flatten): each instance's devices and capacitors
renamed NAME_PATH (PATH the instance's name without its X, inner instances joined by _), its internal
nets NET_PATH, its ports taken to the nets of its instance line. fd_faster's control is that flat copy
with delvtrand = 0 on every device: its windows must be the cell's own to the searches' resolution (at
ff on 34104e8 the 6-step searches of both gave the same starts and ends to 0.01 ps), which shows that
the flattening kept the circuit. din_buf's control is the din part's (the cells themselves).

The rate (--rate, Gb/s, 8 unless given; the continuous-rate range, 4 to 8): the windows' clocks at
half the rate (tck = 2 UI); at 8 Gb/s the din part's front-end run is the pulse run's; at another rate
it is that run at the rate (slicer_wave with ui_s, as frontend.slicer_run), its clocks at the rate's
eye centres as the 8 Gb/s pulse run puts them (skacq.blocks.rate_phase of frontend.pulse_response,
one more run at 8 Gb/s), the lone bits counted at that UI. The dead zone is taken at the rate's clock
(dead_zone_edge_pct with tck = 2 UI: 100 margin / UI), and the window's jitter scales with the UI
(WINDOW_JITTER_S at 8 Gb/s).

The point: a corner by name (its header from the specification's corner table), and --at NAME=VALUE
(temp, vdd or a corner parameter, any number of times) as signoff's `--at` sets a point: the corner's
header with its .temp or .param line changed (header_at), given to every deck as $SIGNOFF_HEADER with
$SIGNOFF_CORNER and $SIGNOFF_VDD, as the window figures at ss 100 C and ff 0 C in fd_faster's header
were made.

Runs: fd_faster's copies (the control and the seeds) --jobs at a time, one ngspice process each (each
copy's search runs its steps one after another), then the din part, --jobs decks side by side
($SKACQ_SPICE_JOBS, when set, caps the ngspice processes of the whole run). A window search that fails,
a din copy that misses or merges an edge, or a seed missing on either side fails the run: no figure.
Cost: ITERATIONS window runs a copy and the din part; for 10 seeds and the control at 8 Gb/s, 440 to
470 CPU s a point (the windows 326 to 352, the din part 105 to 118, its front-end run about 36), about
5 minutes of wall time with two ngspice side by side; 768 CPU s at tt at 4 Gb/s (the windows 563, the
din part 205 with the 8 Gb/s pulse run for the clocks' phase): doc/notes/fd-seeds-paired.md.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, fdmeas, frontend, link, measure, spice
from . import mismatch as mm
from . import seeds as law

SEEDS = 10
"""Seeds of threshold offset, each a pair of fd_faster and din_buf: k = 0 .. SEEDS - 1."""
FD_STREAM = 0
"""fd_faster seed k's stream in the mismatch bench's numbering: default_rng([law.SEED, k]) is
default_rng([law.SEED, k, 0]) (SeedSequence pads its entropy with zeros), a stream that no cell of
the mismatch bench draws (skacq.mismatch.STREAMS, STAGE_STREAM + 1 .. 4)."""
RATE_GBPS = link.RATE_MAX_GBPS
"""The data rate unless --rate gives another (Gb/s): 8, the windows' clock at 4 GHz."""
JOBS = 2
"""ngspice runs side by side unless --jobs gives another (one thread each)."""
WINDOW_JITTER_S = 1.8e-12
"""The window's width jitter at 8 Gb/s, rms (s): the link model's clock jitter, 0.01 UI rms on each
edge, makes the window's width jitter by about 1.8 ps rms (doc/notes/fd-faster-dead-zone.md); at
another rate it scales with the UI (jitter_at). A seed whose margin is at most this is counted in
seeds_within_jitter."""
ITERATIONS = 8
"""Bisection steps of each window search: 45 and 50 ps brackets come down to 0.18 and 0.20 ps (the
nominal fd figures take 6 steps, 0.78 ps), since the seeds' windows differ by about a ps: with
2-fin devices sigma_vt_fin / sqrt(2) is 17.7 mV, about 5 % of a gate's delay at ff."""
CELL = "fd_faster"


class FdSeedsError(ValueError):
    """A netlist that can't be flattened, a point that can't be set, or figures that can't be read."""


# --------------------------------------------------------------------------------------------
# Flattening a hierarchical cell


def _definitions(text: str) -> dict[str, tuple[str, list[str], list[str]]]:
    """Every subcircuit of a netlist text, nested or not: {lower-case name: (name, ports, lines)},
    lines being the subcircuit's own element lines (its nested definitions left out). Raises
    FdSeedsError on a .ends that closes nothing or the wrong name, an unclosed .subckt, or a name
    defined twice."""
    try:
        lines = law._logical_lines(text)
    except law.SeedError as e:
        raise FdSeedsError(str(e)) from None
    defs: dict[str, tuple[str, list[str], list[str]]] = {}
    stack: list[tuple[str, list[str], list[str]]] = []
    for line in lines:
        w = line.split()
        key = w[0].lower()
        if key == ".subckt":
            if len(w) < 2:
                raise FdSeedsError(f"a .subckt line with no name: {line!r}")
            stack.append((w[1], w[2:], []))
        elif key == ".ends":
            if not stack:
                raise FdSeedsError(f"{line!r} closes no subcircuit")
            name, ports, body = stack.pop()
            if len(w) > 1 and w[1].lower() != name.lower():
                raise FdSeedsError(f"{line!r} closes subcircuit {name}")
            if name.lower() in defs:
                raise FdSeedsError(f"subcircuit {name} is defined twice")
            defs[name.lower()] = (name, ports, body)
        elif stack:
            stack[-1][2].append(line)
    if stack:
        raise FdSeedsError(f"subcircuit {stack[-1][0]} has no .ends")
    return defs


def _element_nodes(line: str) -> tuple[str, list[str], list[str], str | None]:
    """(name, nodes, the rest of the line's words, subcircuit or None) of one element line: a
    transistor N or M (four nodes d g s b, then its model and name=value parameters), a resistor R
    or capacitor C (two nodes, then its value), or an instance X (its nodes, then its subcircuit, no
    parameters). FdSeedsError for any other element or a line that is not of its form."""
    w = line.split()
    c = w[0][0].upper()
    if c in "NM":
        if len(w) < 6 or "=" in "".join(w[1:6]) or not all("=" in x for x in w[6:]):
            raise FdSeedsError(f"a transistor line is not 'NAME d g s b MODEL name=value ...': {line!r}")
        return w[0], w[1:5], w[5:], None
    if c in "RC":
        if len(w) < 4 or "=" in "".join(w[1:3]):
            raise FdSeedsError(f"a resistor or capacitor line is not 'NAME n1 n2 VALUE ...': {line!r}")
        return w[0], w[1:3], w[3:], None
    if c == "X":
        if len(w) < 3 or any("=" in x for x in w):
            raise FdSeedsError(f"an instance line is not 'XNAME nodes ... SUBCKT' with no parameters: {line!r}")
        return w[0], w[1:-1], [], w[-1]
    raise FdSeedsError(f"an element that flatten can't take: {line!r}")


def _expand(defs: dict, name: str, nodes: dict[str, str], path: str, stack: tuple, made: dict) -> list[str]:
    """The element lines of subcircuit `name` with its nets mapped by `nodes` (lower-case port or net
    -> net), its elements renamed NAME_path (path '' at the top) and its inner instances expanded;
    made collects each renamed inner net: {lower-case new name: (path, net)}."""
    if name.lower() not in defs:
        raise FdSeedsError(f"subcircuit {name} is not defined in the netlist")
    if name.lower() in stack:
        raise FdSeedsError(f"subcircuit {name} instantiates itself")
    _, _, body = defs[name.lower()]

    def net(n: str) -> str:
        low = n.lower()
        if low == "0":
            return "0"
        if low in nodes:
            return nodes[low]
        if not path:
            return n
        new = f"{n}_{path}"
        if made.setdefault(new.lower(), (path, low)) != (path, low):
            raise FdSeedsError(f"inner nets of two instances both come out as {new}")
        return new

    out: list[str] = []
    for line in body:
        ename, enodes, rest, sub = _element_nodes(line)
        mapped = [net(n) for n in enodes]
        if sub is None:
            new = f"{ename}_{path}" if path else ename
            out.append(" ".join([new, *mapped, *rest]))
            continue
        if sub.lower() not in defs:
            raise FdSeedsError(f"{ename}: subcircuit {sub} is not defined in the netlist")
        sname, sports, _ = defs[sub.lower()]
        if len(sports) != len(mapped):
            raise FdSeedsError(f"{ename}: {len(mapped)} nodes for subcircuit {sname}'s {len(sports)} ports")
        inner = ename[1:] if len(ename) > 1 else ename
        out += _expand(defs, sname, {p.lower(): m for p, m in zip(sports, mapped)},
                       f"{path}_{inner}" if path else inner, stack + (name.lower(),), made)
    return out


def flatten(text: str, name: str = CELL) -> list[str]:
    """Subcircuit `name` of a netlist text as one flat subcircuit: its logical lines from `.subckt
    NAME ports` to `.ends NAME`, every instance expanded (see the module's docstring for the names),
    in the order of the cell's lines, so that skacq.law.devices and seed_copy take it. Raises
    FdSeedsError when the cell or a subcircuit it uses is missing, an instance's node count is not
    its subcircuit's, an element is not a transistor, R, C or instance, or two elements or a
    renamed inner net and a net of the cell come out with one name."""
    defs = _definitions(text)
    if name.lower() not in defs:
        raise FdSeedsError(f"subcircuit {name}: not in the netlist")
    cname, ports, body = defs[name.lower()]
    top_nets = {n.lower() for line in body for n in _element_nodes(line)[1]} | {p.lower() for p in ports}
    made: dict = {}
    lines = _expand(defs, cname, {p.lower(): p for p in ports}, "", (), made)
    names = [l.split()[0].lower() for l in lines]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise FdSeedsError(f"flattened {cname}: elements {dup[:5]} come out twice")
    clash = sorted(set(made) & top_nets)
    if clash:
        raise FdSeedsError(f"flattened {cname}: inner nets renamed {clash[:5]} clash with the cell's own nets")
    return [" ".join([".subckt", cname, *ports]), *lines, f".ends {cname}"]


def seed_cells(body: list[str], seeds: int, sigma_v: float, seed: int = law.SEED) -> dict[str, str]:
    """The flat cell's copies: {'nominal': delvtrand 0 on every transistor, 's0' .. : seed k's draw}, each
    a subcircuit text named CELL_<key> (skacq.law.seed_copy, draw_delvtrand)."""
    if seeds < 1:
        raise FdSeedsError(f"{seeds} seeds")
    try:
        devs = law.devices(body)
        out = {"nominal": law.seed_copy(body, f"{CELL}_nominal", {n: 0.0 for n in devs})}
        for k in range(seeds):
            out[f"s{k}"] = law.seed_copy(body, f"{CELL}_s{k}", law.draw_delvtrand(devs, sigma_v, k, seed))
    except law.SeedError as e:
        raise FdSeedsError(str(e)) from None
    return out


# --------------------------------------------------------------------------------------------
# The point: a corner, and --at as signoff's


_NAME = re.compile(r"^[A-Za-z_]\w*$")


def parse_at(words) -> dict[str, float]:
    """--at words NAME=VALUE as {name: value}; FdSeedsError on a word that is not NAME=NUMBER
    (a finite number), a name given twice, or a comma (a sweep: run one point at a time)."""
    out: dict[str, float] = {}
    for word in words:
        name, eq, value = word.partition("=")
        name = name.strip()
        if not eq or not _NAME.match(name) or "," in value:
            raise FdSeedsError(f"--at takes NAME=NUMBER, one value: {word!r}")
        try:
            v = spice.spice_number(value)
        except ValueError:
            raise FdSeedsError(f"--at {word!r}: {value!r} is not a number") from None
        if not math.isfinite(v):
            raise FdSeedsError(f"--at {word!r}: not finite")
        if name.lower() in (n.lower() for n in out):
            raise FdSeedsError(f"--at {name} given twice")
        out[name] = v
    return out


def header_at(header: str, at: dict[str, float]) -> str:
    """A corner's header with each NAME of at set: temp on its `.temp` line, vdd and the corner's
    parameters on their `.param NAME=` lines; every other line as it was. FdSeedsError when the line
    to change is missing or found twice (a parameter that the corner does not have)."""
    lines = header.split("\n")
    for name, value in at.items():
        if name.lower() == "temp":
            pat = re.compile(r"^\s*\.temp\s+\S+\s*$", re.I)
            new = f".temp {value:g}"
        else:
            pat = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.I)
            new = f".param {name}={value:.6g}"
        hits = [i for i, l in enumerate(lines) if pat.match(l)]
        if len(hits) != 1:
            raise FdSeedsError(f"the header gives {name} {len(hits)} times: it can't be set")
        lines[hits[0]] = new
    return "\n".join(lines)


def point_label(corner: str, at: dict[str, float]) -> str:
    """The point's name for folders and lines: 'ff', 'ff temp=0'."""
    return " ".join([corner, *(f"{k}={v:g}" for k, v in at.items())])


def header_vdd(header: str) -> float:
    """The `.param vdd=` of a header (V); FdSeedsError unless it is given once as a number."""
    m = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header, re.M | re.I)
    if len(m) != 1:
        raise FdSeedsError(f"the header gives vdd {len(m)} times")
    return float(m[0])


def set_point(corner: str, at: dict[str, float], folder: Path) -> None:
    """Sets the point for every deck that this process makes: the corner's header with at applied,
    written to folder/header.spice, as $SIGNOFF_HEADER, and $SIGNOFF_CORNER, $SIGNOFF_VDD."""
    text = header_at(spice.header(corner), at)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text + "\n")
    os.environ["SIGNOFF_HEADER"] = str(path)
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ["SIGNOFF_VDD"] = repr(header_vdd(text))


# --------------------------------------------------------------------------------------------
# Figures


_SEED_KEY = re.compile(r"s(\d+)")


def _seed_keys(d: dict, side: str) -> list[str]:
    """The seed keys of one side's dict ('s0', 's1', ... in seed order), with 'nominal' required;
    FdSeedsError on any other key or a missing control."""
    if not isinstance(d, dict):
        raise FdSeedsError(f"{side}: not a table of copies")
    if "nominal" not in d:
        raise FdSeedsError(f"{side}: no control (the copy with no offset)")
    bad = [k for k in d if k != "nominal" and not (isinstance(k, str) and _SEED_KEY.fullmatch(k))]
    if bad:
        raise FdSeedsError(f"{side}: keys {bad} are not seeds s<k>")
    return sorted((k for k in d if k != "nominal"), key=lambda k: int(k[1:]))


def _width(v, what: str) -> float:
    """v as a float (s); FdSeedsError unless it is a positive finite number (not a bool)."""
    if isinstance(v, bool) or not isinstance(v, (int, float, np.integer, np.floating)):
        raise FdSeedsError(f"{what} is {v!r}, not a number")
    x = float(v)
    if not (math.isfinite(x) and x > 0):
        raise FdSeedsError(f"{what} is {x!r}, not a positive finite width")
    return x


def jitter_at(tck_s: float) -> float:
    """The window's rms width jitter (s) at a clock of period tck_s: WINDOW_JITTER_S at the 8 Gb/s
    clock (fdmeas.TCK_S), in proportion to the period (the clock's jitter is 0.01 UI rms an edge)."""
    return WINDOW_JITTER_S * tck_s / fdmeas.TCK_S


def pair_figures(widest_s: dict, lone_s: dict, tck_s: float = fdmeas.TCK_S, jitter_s: float | None = None,
                 frontend_lone_s: float | None = None) -> dict:
    """The paired figures from fd_faster's widest window of each copy (widest_s, s) and din_buf's
    narrowest lone bit of each copy (lone_s, s), both keyed 'nominal' (the control) and s<k> (seed k).
    Per key: lone_s, window_s, margin_s = lone_s - window_s (seed k's lone bit less seed k's
    window), dead_zone_pct (fdmeas.dead_zone_edge_pct at tck_s) and, with frontend_lone_s (the front
    end's lone bit without mismatch, s), window_margin_s = frontend_lone_s - window_s. Over the seeds
    (the control left out): the least margin (margin_min_s, worst_seed: the first in seed order on a
    tie, worst_lone_s, worst_window_s, dead_zone_min_pct), the widest window (window_max_s,
    window_max_seed), window_mean_s and window_sigma_s (n - 1), the narrowest and widest lone bit
    (lone_min_s, lone_min_seed, lone_max_s), lone_mean_s, lone_sigma_s, window_margin_min_s
    (frontend_lone_s - window_max_s, with frontend_lone_s), seeds_within_jitter (margin <= jitter_s;
    None: jitter_at(tck_s)), seeds_overlapping (margin <= 0), seeds, tck_s, jitter_s.
    FdSeedsError when either side lacks the control, a seed is on one side and not the other, a key
    is not 'nominal' or s<k>, a width is not a positive finite number, fewer than 2 seeds are given,
    or the clock's period or the jitter is not a finite number (positive; at least 0)."""
    seeds = _seed_keys(widest_s, "fd_faster's windows")
    lone_seeds = _seed_keys(lone_s, "din_buf's lone bits")
    if seeds != lone_seeds:
        only_w = sorted(set(seeds) - set(lone_seeds), key=lambda k: int(k[1:]))
        only_l = sorted(set(lone_seeds) - set(seeds), key=lambda k: int(k[1:]))
        raise FdSeedsError(f"the seeds do not pair: {only_w or 'none'} have a window and no lone bit, "
                           f"{only_l or 'none'} a lone bit and no window")
    if len(seeds) < 2:
        raise FdSeedsError(f"{len(seeds)} seeds: at least 2")
    if isinstance(tck_s, bool) or not isinstance(tck_s, (int, float)) or not (math.isfinite(tck_s) and tck_s > 0):
        raise FdSeedsError(f"clock period {tck_s!r}")
    jitter_s = jitter_at(tck_s) if jitter_s is None else jitter_s
    if isinstance(jitter_s, bool) or not isinstance(jitter_s, (int, float)) or not (math.isfinite(jitter_s)
                                                                                    and jitter_s >= 0):
        raise FdSeedsError(f"jitter {jitter_s!r}")
    fe_lone = None if frontend_lone_s is None else _width(frontend_lone_s, "the front end's lone bit")
    per = {}
    for k in ["nominal", *seeds]:
        name = "the control" if k == "nominal" else f"seed {k[1:]}"
        w = _width(widest_s[k], f"{name}'s widest window")
        lb = _width(lone_s[k], f"{name}'s narrowest lone bit")
        try:
            dz = fdmeas.dead_zone_edge_pct(lb, w, tck_s)
        except fdmeas.FdMeasError as e:
            raise FdSeedsError(f"{name}: {e}") from None
        per[k] = {"lone_s": lb, "window_s": w, "margin_s": lb - w, "dead_zone_pct": dz}
        if fe_lone is not None:
            per[k]["window_margin_s"] = fe_lone - w
    w = np.array([per[k]["window_s"] for k in seeds])
    lb = np.array([per[k]["lone_s"] for k in seeds])
    m = lb - w
    i, iw, il = int(np.argmin(m)), int(np.argmax(w)), int(np.argmin(lb))
    out = {"per": per, "margin_min_s": float(m[i]), "worst_seed": int(seeds[i][1:]),
           "worst_lone_s": float(lb[i]), "worst_window_s": float(w[i]),
           "dead_zone_min_pct": per[seeds[i]]["dead_zone_pct"],
           "window_max_s": float(w[iw]), "window_max_seed": int(seeds[iw][1:]),
           "window_mean_s": float(w.mean()), "window_sigma_s": float(w.std(ddof=1)),
           "lone_min_s": float(lb[il]), "lone_min_seed": int(seeds[il][1:]), "lone_max_s": float(lb.max()),
           "lone_mean_s": float(lb.mean()), "lone_sigma_s": float(lb.std(ddof=1)),
           "frontend_lone_s": fe_lone,
           "window_margin_min_s": None if fe_lone is None else fe_lone - float(w[iw]),
           "seeds_within_jitter": int(np.sum(m <= jitter_s)), "seeds_overlapping": int(np.sum(m <= 0)),
           "seeds": len(seeds), "tck_s": float(tck_s), "jitter_s": float(jitter_s)}
    return out


def figure_lines(f: dict) -> list[str]:
    """`name = number` lines of pair_figures' result (ps, %, counts)."""
    ps = lambda x: f"{x * 1e12:.2f}"
    out = []
    for k, d in f["per"].items():
        pre = "nominal" if k == "nominal" else f"seed_{k[1:]}"
        out += [f"{pre}_lone_bit_ps = {ps(d['lone_s'])}", f"{pre}_window_ps = {ps(d['window_s'])}",
                f"{pre}_margin_ps = {ps(d['margin_s'])}", f"{pre}_dead_zone_pct = {d['dead_zone_pct']:.2f}"]
        if "window_margin_s" in d:
            out.append(f"{pre}_window_margin_ps = {ps(d['window_margin_s'])}")
    out += [f"margin_min_ps = {ps(f['margin_min_s'])}", f"worst_seed = {f['worst_seed']}",
            f"worst_lone_bit_ps = {ps(f['worst_lone_s'])}", f"worst_window_ps = {ps(f['worst_window_s'])}",
            f"dead_zone_min_pct = {f['dead_zone_min_pct']:.2f}",
            f"window_max_ps = {ps(f['window_max_s'])}", f"window_max_seed = {f['window_max_seed']}",
            f"window_mean_ps = {ps(f['window_mean_s'])}", f"window_sigma_ps = {ps(f['window_sigma_s'])}",
            f"din_lone_bit_min_ps = {ps(f['lone_min_s'])}", f"din_lone_bit_min_seed = {f['lone_min_seed']}",
            f"din_lone_bit_max_ps = {ps(f['lone_max_s'])}", f"din_lone_bit_mean_ps = {ps(f['lone_mean_s'])}",
            f"din_lone_bit_sigma_ps = {ps(f['lone_sigma_s'])}"]
    if f.get("frontend_lone_s") is not None:
        out += [f"din_lone_bit_frontend_ps = {ps(f['frontend_lone_s'])}",
                f"window_margin_min_ps = {ps(f['window_margin_min_s'])}"]
    out += [f"jitter_ps = {ps(f['jitter_s'])}", f"seeds_within_jitter = {f['seeds_within_jitter']}",
            f"seeds_overlapping = {f['seeds_overlapping']}", f"seeds = {f['seeds']}",
            f"tck_ps = {ps(f['tck_s'])}"]
    return out


# --------------------------------------------------------------------------------------------
# Runs


def check_rate(rate_gbps) -> float:
    """The data rate (Gb/s) as a float; FdSeedsError outside the continuous-rate range (link.ui_of_rate)."""
    try:
        link.ui_of_rate(rate_gbps)
    except ValueError as e:
        raise FdSeedsError(str(e)) from None
    return float(rate_gbps)


def run(folder: Path, seeds: int = SEEDS, rate_gbps: float = RATE_GBPS, jobs: int = JOBS) -> dict:
    """At the point set (the corner's header or set_point's), at rate_gbps: fd_faster's flat copies
    (seed_cells, sigma_vt_fin of the header), each copy's windows (fdmeas.fd_faster_windows with the
    clocks at 2 UI, in folder/<key>, `jobs` copies at a time), then the din part (skacq.mismatch.run_din
    with the same seeds, in folder/din; at a rate other than 8 Gb/s the 8 Gb/s pulse run first, in
    folder/pulse, for the clocks' phase: skacq.blocks.rate_phase), and pair_figures.
    Returns {'figures': pair_figures(...), 'windows': {key: window_figures}, 'din': the din part's
    figures, 'devices': count, 'sigma_v', 'rate_gbps', 'cpu_windows_s', 'cpu_din_s'}."""
    folder = Path(folder)
    rate_gbps = check_rate(rate_gbps)
    if not (isinstance(jobs, int) and jobs >= 1):
        raise FdSeedsError(f"{jobs!r} jobs")
    if not (isinstance(seeds, int) and seeds >= 2):
        raise FdSeedsError(f"{seeds!r} seeds: at least 2 (the figures over the seeds need a spread)")
    ui = link.ui_of_rate(rate_gbps)
    tck = 2.0 * ui
    body = flatten(law.cell_text(CELL))
    sigma = law.sigma_vt_fin(None)
    cells = seed_cells(body, seeds, sigma)
    cpu0 = spice.child_cpu_s()

    def one(key: str) -> dict:
        r = fdmeas.fd_faster_windows(None, folder / key, iterations=ITERATIONS, cell=cells[key], tck_s=tck)
        if not r.get("up_flags", 1):
            raise FdSeedsError(f"fd_faster {key} never flagged in its window tests at {rate_gbps:g} Gb/s: no window")
        w = fdmeas.window_figures(r)
        print(f"# fd_faster {key}: cki window {w['fdf_start_s'] * 1e12:.2f} - {w['fdf_end_s'] * 1e12:.2f} ps, "
              f"ckq window {w['fdfq_start_s'] * 1e12:.2f} - {w['fdfq_end_s'] * 1e12:.2f} ps, widest "
              f"{w['fdf_width_s'] * 1e12:.2f} ps (bisection to {r['fdf_resolution_s'] * 1e12:.2f} ps)", flush=True)
        return w

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        wins = dict(zip(cells, ex.map(one, list(cells))))
    cpu_win = spice.child_cpu_s() - cpu0
    phase = None
    if abs(rate_gbps - RATE_GBPS) > 1e-9:
        from . import blocks
        pr = frontend.pulse_response(None, folder / "pulse")
        phase = blocks.rate_phase(rate_gbps, pr, "the din part's front-end run")
    dfig, lone = mm.run_din(None, mm.read_bodies(), sigma, seeds, folder / "din", jobs, ui_s=ui,
                            clock_phase_s=phase)
    cpu_din = spice.child_cpu_s() - cpu0 - cpu_win
    for tag, d in lone.items():
        print(f"# din_buf {tag}: narrowest lone bit {d['min_s'] * 1e12:.2f} ps (lone '1' {d['high_min_s'] * 1e12:.2f}, "
              f"lone '0' {d['low_min_s'] * 1e12:.2f} ps; {d['n_high']} and {d['n_low']})", flush=True)
    lone_s = {("nominal" if t == "nom" else t): d["min_s"] for t, d in lone.items()}
    figs = pair_figures({k: w["fdf_width_s"] for k, w in wins.items()}, lone_s, tck,
                        frontend_lone_s=dfig["din_lone_bit_frontend_ps"] * 1e-12)
    return {"figures": figs, "windows": wins, "din": dfig, "devices": len(law.devices(body)), "sigma_v": sigma,
            "rate_gbps": rate_gbps, "cpu_windows_s": cpu_win, "cpu_din_s": cpu_din}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="ff", choices=sorted(spice.corners()), help="corner by name (ff)")
    p.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                   help="temp, vdd or a corner parameter at this value (as signoff sim --at), any number of times")
    p.add_argument("--seeds", type=int, default=SEEDS, help=f"seeds, each a pair of fd_faster and din_buf ({SEEDS})")
    p.add_argument("--rate", type=float, default=RATE_GBPS,
                   help=f"data rate, Gb/s ({RATE_GBPS:g}; 4 to 8): the windows' clock at half of it")
    p.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs side by side ({JOBS})")
    p.add_argument("--folder", type=Path, default=None,
                   help="run folder (default build/fd-seeds/POINT, _<R>g added at a rate other than 8 Gb/s)")
    a = p.parse_args(argv)
    try:
        at = parse_at(a.at)
        rate = check_rate(a.rate)
        label = point_label(a.corner, at)
        tag = "" if abs(rate - RATE_GBPS) <= 1e-9 else f"_{rate:g}g"
        folder = a.folder or ROOT / "build" / "fd-seeds" / (label.replace(" ", "_") + tag)
        set_point(a.corner, at, folder)
        out = run(folder, a.seeds, rate, a.jobs)
    except (FdSeedsError, fdmeas.FdMeasError, frontend.FrontEndError, measure.MeasureError, spice.SpiceError,
            law.SeedError, OSError, ValueError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"# fd_faster and din_buf over {a.seeds} seeds, paired, at {label}, {rate:g} Gb/s: fd_faster's "
          f"{out['devices']} transistors z from default_rng([{law.SEED}, k]); din_buf's from stream "
          f"{mm.STREAMS['din_buf']} and bias_gen's from stream {mm.STREAMS['bias_gen']} of seed k; delvtrand = z "
          f"{out['sigma_v'] * 1e3:g} mV / sqrt(fins); runs in {folder}")
    for line in figure_lines(out["figures"]):
        print(line)
    print(f"rate_gbps = {out['rate_gbps']:g}")
    print(f"cpu_windows_s = {out['cpu_windows_s']:.0f}")
    print(f"cpu_din_s = {out['cpu_din_s']:.0f}")
    print(f"cpu_s = {out['cpu_windows_s'] + out['cpu_din_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
