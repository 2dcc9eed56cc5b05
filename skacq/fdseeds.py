"""fd_faster's windows over seeds of threshold mismatch: `python3 -m skacq.fdseeds --corner ff [--at temp=0]`.

What it measures: fd_faster's four windows (the cki and ckq windows of '010' and '101' bits,
skacq.fdmeas.fd_faster_windows' bisections under the slice's clocks at 4 GHz: four clk_buf and
two clk_mix, nominal, on eight bench ring phases; only fd_faster's copy carries the seed) for SEEDS fixed
seeds of threshold offset on every transistor of the cell, and for the same cell with no offset
(the control), each seed's widest window against the narrowest lone bit that fd_faster takes at
the same point (skacq.frontend.pulse_response's fdf_lone_bit_min, the front end's pulse run: 128 UI
of PRBS7 through the channel, the front end without mismatch). It prints, per seed k and for the
control:

    seed_k_window_ps      the widest of the seed's four windows (end - start, ps)
    seed_k_margin_ps      lone_bit_min_ps - seed_k_window_ps: how much narrower the window is than the
                          narrowest lone bit at lock (ps)
    seed_k_dead_zone_pct  skacq.fdmeas.dead_zone_edge_pct: no up while the data are faster than the
                          clock by less than this (%)
    nominal_window_ps, nominal_margin_ps, nominal_dead_zone_pct   the same with no offset

and, over the seeds: window_max_ps, margin_min_ps and dead_zone_min_pct (the worst seed's),
worst_seed, window_mean_ps, window_sigma_ps (the seeds' standard deviation, n - 1),
seeds_within_jitter (seeds whose margin is at most WINDOW_JITTER_S: their window reaches a lone bit
within the window's rms jitter), seeds_overlapping (margin <= 0: the window takes the narrowest lone
bit at lock), seeds, lone_bit_min_ps, jitter_ps.

Mismatch law and draws: skacq.seeds' (devices, draw_delvtrand, seed_copy, sigma_vt_fin, SEED), the sampler bench's:
each transistor i gets delvtrand_i = z_i sigma_vt_fin / sqrt(fins_i), seed k's z from numpy's
default_rng([SEED, k]), one a transistor in the order of the flattened cell's device lines.
fd_faster is a hierarchy (inverters, NOR2, AOI21 and latches as subcircuits inside it), and a seed
needs each instance's devices drawn on their own, so the cell is first flattened (flatten): each
instance's devices and capacitors renamed NAME_PATH (PATH the instance's name without its X, inner
instances joined by _), its internal nets NET_PATH, its ports taken to the nets of its instance
line. The control is that flat copy with delvtrand = 0 on every device: its windows must be the
cell's own to the searches' resolution (at ff on 34104e8 the 6-step searches of both gave the
same starts and ends to 0.01 ps), which shows that the flattening kept the circuit.

The point: a corner by name (its header from the specification's corner table), and --at NAME=VALUE (temp, vdd or a corner parameter, any number of times) as
signoff's `--at` sets a point: the corner's header with its .temp or .param line changed
(header_at), given to every deck as $SIGNOFF_HEADER with $SIGNOFF_CORNER and $SIGNOFF_VDD, as the
window figures at ss 100 C and ff 0 C in fd_faster's header were made.

Cost: ITERATIONS window runs a copy (about 8 CPU s each at ff) and the pulse run, one ngspice
process at a time: about 15 CPU minutes a point for 10 seeds and the control.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ROOT, fdmeas, frontend, measure, spice
from . import seeds as law

SEEDS = 10
"""Seeds of threshold offset: k = 0 .. SEEDS - 1, drawn from default_rng([law.SEED, k])."""
WINDOW_JITTER_S = 1.8e-12
"""The window's width jitter, rms (s): the link model's clock jitter, 0.01 UI rms on each edge, makes
the window's width jitter by about 1.8 ps rms (doc/notes/fd-faster-dead-zone.md). A seed whose
margin is at most this is counted in seeds_within_jitter."""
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


def seed_figures(widest_s: dict[str, float], lone_bit_min_s: float, jitter_s: float = WINDOW_JITTER_S) -> dict:
    """The figures from each copy's widest window (s; keys 'nominal' and the seeds 's0', 's1', ...)
    and the narrowest lone bit (s): per key window, margin (lone - window) and dead zone
    (fdmeas.dead_zone_edge_pct), and over the seeds (the control left out) the worst (the least
    margin: window_max, margin_min, dead_zone_min, worst_seed), the mean and standard deviation of
    the windows, and the counts within the jitter and overlapping. Values in s and %.
    FdSeedsError when a width is not a positive finite number, the control or every seed is
    missing, or a key is not 'nominal' or s<k>."""
    if "nominal" not in widest_s:
        raise FdSeedsError("no control (the flat cell with no offset)")
    seeds = sorted((k for k in widest_s if k != "nominal"), key=lambda k: int(k[1:]) if re.fullmatch(r"s\d+", k) else -1)
    bad = [k for k in seeds if not re.fullmatch(r"s\d+", k)]
    if bad:
        raise FdSeedsError(f"keys {bad} are not seeds s<k>")
    if len(seeds) < 2:
        raise FdSeedsError(f"{len(seeds)} seeds: at least 2")
    if not (math.isfinite(jitter_s) and jitter_s >= 0):
        raise FdSeedsError(f"jitter {jitter_s!r}")
    out: dict = {"lone_bit_min_s": float(lone_bit_min_s)}
    per = {}
    for k in ["nominal", *seeds]:
        w = widest_s[k]
        try:
            dz = fdmeas.dead_zone_edge_pct(lone_bit_min_s, w)
        except (fdmeas.FdMeasError, TypeError) as e:
            raise FdSeedsError(f"{k}: {e}") from None
        per[k] = {"window_s": float(w), "margin_s": float(lone_bit_min_s - w), "dead_zone_pct": dz}
    out["per"] = per
    w = np.array([per[k]["window_s"] for k in seeds])
    m = np.array([per[k]["margin_s"] for k in seeds])
    i = int(np.argmin(m))
    out.update(window_max_s=float(w[i]), margin_min_s=float(m[i]), dead_zone_min_pct=per[seeds[i]]["dead_zone_pct"],
               worst_seed=int(seeds[i][1:]), window_mean_s=float(w.mean()), window_sigma_s=float(w.std(ddof=1)),
               seeds_within_jitter=int(np.sum(m <= jitter_s)), seeds_overlapping=int(np.sum(m <= 0)),
               seeds=len(seeds), jitter_s=float(jitter_s))
    return out


def figure_lines(f: dict) -> list[str]:
    """`name = number` lines of seed_figures' result (ps, %, counts)."""
    out = []
    for k, d in f["per"].items():
        pre = "nominal" if k == "nominal" else f"seed_{k[1:]}"
        out += [f"{pre}_window_ps = {d['window_s'] * 1e12:.2f}", f"{pre}_margin_ps = {d['margin_s'] * 1e12:.2f}",
                f"{pre}_dead_zone_pct = {d['dead_zone_pct']:.2f}"]
    out += [f"lone_bit_min_ps = {f['lone_bit_min_s'] * 1e12:.2f}", f"window_max_ps = {f['window_max_s'] * 1e12:.2f}",
            f"margin_min_ps = {f['margin_min_s'] * 1e12:.2f}", f"dead_zone_min_pct = {f['dead_zone_min_pct']:.2f}",
            f"worst_seed = {f['worst_seed']}", f"window_mean_ps = {f['window_mean_s'] * 1e12:.2f}",
            f"window_sigma_ps = {f['window_sigma_s'] * 1e12:.2f}", f"jitter_ps = {f['jitter_s'] * 1e12:.2f}",
            f"seeds_within_jitter = {f['seeds_within_jitter']}", f"seeds_overlapping = {f['seeds_overlapping']}",
            f"seeds = {f['seeds']}"]
    return out


# --------------------------------------------------------------------------------------------
# Runs


def run(folder: Path, seeds: int = SEEDS, only=None) -> dict:
    """At the point set (the corner's header or set_point's): the flat cell's copies (seed_cells,
    sigma_vt_fin of the header), each copy's windows (fdmeas.fd_faster_windows, one search after
    another, in folder/<key>), the pulse run for the lone bits (folder/pulse), and seed_figures.
    Returns {'figures': seed_figures(...), 'windows': {key: window_figures}, 'devices': count}."""
    folder = Path(folder)
    body = flatten(law.cell_text(CELL))
    sigma = law.sigma_vt_fin(None)
    cells = seed_cells(body, seeds, sigma)
    if only is not None:
        cells = {k: v for k, v in cells.items() if k in only}
    wins = {}
    for key, text in cells.items():
        r = fdmeas.fd_faster_windows(None, folder / key, iterations=ITERATIONS, cell=text)
        wins[key] = fdmeas.window_figures(r)
        print(f"# {key}: cki window {wins[key]['fdf_start_s'] * 1e12:.2f} - {wins[key]['fdf_end_s'] * 1e12:.2f} ps, "
              f"ckq window {wins[key]['fdfq_start_s'] * 1e12:.2f} - {wins[key]['fdfq_end_s'] * 1e12:.2f} ps, widest "
              f"{wins[key]['fdf_width_s'] * 1e12:.2f} ps (bisection to {r['fdf_resolution_s'] * 1e12:.2f} ps)", flush=True)
    pr = frontend.pulse_response(None, folder / "pulse")
    figs = seed_figures({k: w["fdf_width_s"] for k, w in wins.items()}, pr.fdf_lone_bit_min_s)
    return {"figures": figs, "windows": wins, "devices": len(law.devices(body)), "sigma_v": sigma}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="ff", choices=sorted(spice.corners()), help="corner by name (ff)")
    p.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                   help="temp, vdd or a corner parameter at this value (as signoff sim --at), any number of times")
    p.add_argument("--seeds", type=int, default=SEEDS, help=f"seeds ({SEEDS})")
    p.add_argument("--folder", type=Path, default=None, help="run folder (default build/fd-seeds/POINT)")
    a = p.parse_args(argv)
    try:
        at = parse_at(a.at)
        label = point_label(a.corner, at)
        folder = a.folder or ROOT / "build" / "fd-seeds" / label.replace(" ", "_")
        set_point(a.corner, at, folder)
        out = run(folder, a.seeds)
    except (FdSeedsError, fdmeas.FdMeasError, frontend.FrontEndError, measure.MeasureError, spice.SpiceError,
            law.SeedError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"# fd_faster's windows over {a.seeds} seeds at {label}: {out['devices']} transistors, delvtrand = z "
          f"{out['sigma_v'] * 1e3:g} mV / sqrt(fins), z from default_rng([{law.SEED}, k]); runs in {folder}")
    for line in figure_lines(out["figures"]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
