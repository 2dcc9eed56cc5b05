"""The sampling-phase margin scan of the transistor lane, and the model's bathtub beside it.

    python3 -m skacq.phase_scan --corner tt --rate 8 --folder build/phase-scan/8g [--words 8]
    python3 -m skacq.phase_scan --corner tt --rate 4 --folder build/phase-scan/4g [--words 4]
    python3 -m skacq.phase_scan --plot doc/plots/bathtub.png --from RUN.log [RUN.log ...]

A scan (scan) at one corner and one rate makes what the lane bench makes (skacq.lane.lane_bench):
one set of block measurements (skacq.blocks.measure; at a rate other than 8 Gb/s with that rate's
slicer-input pulse, rates=(rate,)) beside the data-path delay (skacq.lane.data_path_delay), the
model at the rate (skacq.blocks.rate_models: params_r), and one training of the logic on it
(skacq.acquire.train(params_r, ..., rate_gbps=rate)); then the transistor lane (skacq.lane.run_lane)
at the band and code found, one lane segment a point (segments=1, `--words` 16-bit words asked: 8
at 8 Gb/s, 4 at 4 Gb/s), with the transmitter moved off the lane's alignment by tx_offset_ui. The
first point, at offset 0, makes the start state and the phase run; every later point takes them
back, with the same data-path delay (one bench: nothing else is shared, nothing is kept for a later
run; the scan clears its own subfolders of --folder before it starts).

One netlist: every ngspice run reads the cells (spice/) and the bench decks (benches/) anew, so a
cell edited in the work tree while a scan runs would put its points on two circuits. The scan takes
circuit_digest (the files' non-comment lines) at its start and checks it after the block
measurements and before and after every point; a change fails the scan, naming the files.

Sampling phase: a positive offset delays the data, so cki samples earlier in the bit. Each point is
given at its measured phase: the lane's sample_phase_ui (cki's rising vdd/2 crossings within the
bits at the slicer input, 0.5 = the bit centre, over the compared bits' window); a point whose
words never align (over 10 % of its bits wrong) has no such figure from the lane, and its phase is
taken here the same way from its own run's cki over the compared window of the point at offset 0
(phase_of_run: every point has the same start and clock, so its edges fall at the same times). The
measured phase lies in [0, 1); it is unwrapped to the turn nearest phase(0) - offset (unwrap), so
that a scan widened past half a UI reads on one axis.

Window: each edge (early: positive offsets; late: negative) is found by bisection on the offset's
size (edge_search): the bracket [0, 0.5] UI, its outer end checked for errors (none: widened by
0.25 UI at a time up to 1 UI, and said so), then halved until it is at most 0.025 UI wide. A point
with any bit error is outside the clean window. The two edges run side by side (two threads, each
one ngspice at a time; $SKACQ_SPICE_JOBS holds the count), each point in its own folder
(points/early_p0p2500 and so on). The window's edges (window) are the measured phases of the last
clean point on each side, walking outward from offset 0 up to the first point with errors; its
width is their distance. A short run proves no low error rate: a clean point is 0 errors in the
bits compared there, no more.

The model's bathtub (model_bathtub): from params_r, over a PRBS7 run as long as a point's bits
compared, the estimated error rate against the same sampling phase: each bit sampled at its clock
edge plus the sampler's aperture (the model's samplers: skacq.link.Link), the bit boundaries at the
slicer input found on the model's own noise-free waveform as data_path_delay finds the
transistors' (skacq.measure.transition_delay of its zero crossings), each sample's error
probability skacq.link.error_probability (Q of its margin over the Gaussian sum of the stated input
noise, params.noise_v_rms, and the stated random jitter, params.rj_ui_rms UI rms, times the slope),
averaged as skacq.link.ber_estimate and skacq.acquire.error_rate average it; the sampler offsets at
0 (the schematic lane has no mismatch). An estimate with the noise and jitter it assumes, not a
count.

Prints `name = number` lines: scan_rate_gbps, scan_band, scan_code, scan_window_early_ui,
scan_window_late_ui, scan_window_ui, scan_bits_per_point (the fewest bits compared at any point),
scan_points (transistor points, offset 0 included), scan_cpu_s (CPU seconds of every simulation of
the scan: ngspice and Icarus), scan_lane_cpu_s (those of the points' lane runs, both sides),
scan_model_noise_mv_rms, scan_model_rj_ui_rms, scan_model_window_early_ui, scan_model_window_late_ui
and scan_model_window_ui (where the model's estimate stays below one error in a point's bits,
1 / scan_bits_per_point, interpolated in log10 on its 0.01 UI grid); comment lines: `# run: ...`
(command, commit, start), `# point offset ... UI: sampling phase ... UI (...), E / N bits in error;
model estimate R` for each point, what each side found (widened, no error), and `# model phase ...
UI: estimated error rate ...` on the grid. The same lines go to FOLDER/lines.txt. Exits 1 when a
simulation fails, the training does not lock, the blocks make no model, a figure can't be made,
the point at offset 0 is not clean (no window to bracket) or the circuit changed during the scan;
2 on bad options.

--plot PNG --from LOG ...: the bathtub (plot_bathtub) from scans' printed lines (read_run), one
panel a rate: x the sampling phase (UI), y log10 of the error rate; the model's estimate as a line,
the transistor points as markers (a point with errors at errors / bits, a clean one at the plot's
floor), and the level of one error in a point's bits dashed. Exits 1 when a file is missing or
garbled (a point line that does not parse, a figure missing or not a number).
"""
from __future__ import annotations

import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable, NamedTuple

import matplotlib
import numpy as np

from . import ROOT, link, measure, prbs, spice

matplotlib.use("Agg")  # with the module: a missing plotting package fails before any run

TOL_UI = 0.025
"""Each edge is bisected until its bracket is at most this wide, UI of offset."""
OUTER_UI = 0.5
"""The bracket's outer end at first, UI of offset from the lane's alignment."""
WIDEN_UI = 0.25
"""An outer end with no error is moved out by this much, UI ..."""
LIMIT_UI = 1.0
"""... up to this far."""
WORDS = {8.0: 8, 4.0: 4}
"""16-bit words asked of each point by rate (Gb/s): one lane segment at 8 Gb/s (about 470 CPU s),
one at 4 Gb/s (about 600 CPU s). Any other rate takes 8 unless --words is given."""
MODEL_GRID_UI = 0.01
"""Step of the model's bathtub in sampling phase, UI."""
MODEL_SPAN_UI = (-0.25, 1.25)
"""The model's bathtub spans at least these sampling phases (UI), and every point's."""
MODEL_STEP_S = 0.5e-12
"""Time step of the model's noise-free waveform whose zero crossings give its bit boundaries, s."""
PLOT_FLOOR_LOG10 = -16.0
"""The plot's floor (log10 of an error rate): the model's estimate is clipped to it, and clean
transistor points are drawn on it."""
POINT_FOLDERS = "points"
"""Subfolder of the scan's folder that holds one folder a point."""
OWN_SUBFOLDERS = ("blocks", "front_end", "train", POINT_FOLDERS)
"""The scan's own subfolders of --folder, cleared before a scan (nothing is kept for a later run)."""
CIRCUIT_GLOBS = ("spice/*", "benches/**/*.sp")
"""The files that the scan's decks read (the cells, the channel, the block benches' decks): their
circuit (circuit_digest) must not change while a scan runs, since every ngspice run reads them anew."""


class ScanError(ValueError):
    """A point, a search or a scan's printed lines that the scan can't use."""


class Point(NamedTuple):
    """One transistor point: the transmitter's offset (UI, positive delays the data), the measured
    sampling phase (UI, unwrapped: unwrap), the bit errors and the bits compared, how the phase was
    taken, and the model's estimate at that phase (NaN until set)."""
    offset_ui: float
    phase_ui: float
    errors: int
    bits: int
    phase_from: str = "measured"
    model_rate: float = math.nan

    @property
    def clean(self) -> bool:
        return self.errors == 0


def _count(x, name: str) -> int:
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)):
        raise ScanError(f"{name} must be a whole number, got {x!r}")
    return int(x)


def check_point(p: Point) -> Point:
    """p itself when its figures can be used: a finite offset and phase, whole counts, bits > 0 and
    0 <= errors <= bits. ScanError otherwise."""
    if not isinstance(p, Point):
        raise ScanError(f"not a scan point: {p!r}")
    errors, bits = _count(p.errors, "bit errors"), _count(p.bits, "bits compared")
    if not (math.isfinite(float(p.offset_ui)) and math.isfinite(float(p.phase_ui))):
        raise ScanError(f"a point needs a finite offset and phase, got {p.offset_ui!r}, {p.phase_ui!r}")
    if bits <= 0 or not 0 <= errors <= bits:
        raise ScanError(f"a point needs bits compared > 0 and 0 <= errors <= bits, got {errors} / {bits}")
    return p


def unwrap(measured_ui: float, expected_ui: float) -> float:
    """The measured phase (UI, taken in [0, 1)) moved by whole UIs to the turn nearest expected_ui.
    ScanError on a non-finite input, or a measured phase more than 0.5 UI from every turn of the
    expected one (which can't happen: the nearest turn is within 0.5)."""
    m, e = float(measured_ui), float(expected_ui)
    if not (math.isfinite(m) and math.isfinite(e)):
        raise ScanError(f"unwrap: a phase that is not a number ({measured_ui!r}, expected {expected_ui!r})")
    return m + round(e - m)


def point_of_run(offset_ui: float, fig: dict, expected_ui: float, phase_ui: float | None = None) -> Point:
    """The Point of one lane run: offset_ui (UI), fig (skacq.lane.run_lane's dict: bit_errors,
    bits_compared and, when its words aligned, sample_phase_ui), the phase expected there (UI:
    phase(0) - offset) to unwrap the measured one to. phase_ui: the phase measured apart
    (phase_of_run), for a run whose figures have none. ScanError when the bit counts are missing or
    garbled, or the phase is missing or not a number."""
    for k in ("bit_errors", "bits_compared"):
        if k not in fig:
            raise ScanError(f"the run at offset {offset_ui:+.4f} UI has no {k}")
    if "sample_phase_ui" in fig:
        raw, how = fig["sample_phase_ui"], "measured"
    elif phase_ui is not None:
        raw, how = phase_ui, "measured over the read window; words never aligned"
    else:
        raise ScanError(f"the run at offset {offset_ui:+.4f} UI has no sampling phase")
    try:
        raw = float(raw)
    except (TypeError, ValueError) as e:
        raise ScanError(f"the run at offset {offset_ui:+.4f} UI: sampling phase {raw!r} is not a number") from e
    if not (math.isfinite(raw) and 0.0 <= raw <= 1.0):
        raise ScanError(f"the run at offset {offset_ui:+.4f} UI: sampling phase {raw!r} is not a phase in [0, 1]")
    return check_point(Point(float(offset_ui), unwrap(raw, expected_ui), fig["bit_errors"], fig["bits_compared"], how))


def edge_search(point_at: Callable[[float], Point], tol: float = TOL_UI, outer: float = OUTER_UI,
                widen: float = WIDEN_UI, limit: float = LIMIT_UI) -> dict:
    """One edge of the clean window by bisection on the offset's size x (UI), from a clean x = 0.

    point_at(x) runs (or fakes) the point at offset size x > 0 on one side and returns its Point.
    The bracket [0, outer]: its outer end is run first; while it has no error, the bracket's clean
    end moves there and the outer end widens by `widen`, up to `limit` (an outer end past the limit
    is not run: the side has no error within it). Then the bracket is halved at its middle until it
    is at most tol wide. Returns clean (the largest size known clean: the bracket's inner end),
    error (the smallest size with errors, None when none was found), widened (how many times the
    outer end moved), found (an error was found), points (each Point, in the order run). ScanError
    on bad settings or a Point that can't be used (check_point).
    """
    if not (0 < tol < outer <= limit and widen > 0 and all(map(math.isfinite, (tol, outer, widen, limit)))):
        raise ScanError(f"edge_search: need 0 < tol < outer <= limit and widen > 0, got {tol}, {outer}, {widen}, {limit}")
    points: list[Point] = []

    def run(x: float) -> Point:
        p = check_point(point_at(x))
        points.append(p)
        return p

    lo, hi, widened = 0.0, float(outer), 0
    while run(hi).clean:
        lo = hi
        if hi + widen > limit + 1e-9:
            return {"clean": lo, "error": None, "widened": widened, "found": False, "points": points}
        hi, widened = hi + widen, widened + 1
    while hi - lo > tol + 1e-12:
        mid = 0.5 * (lo + hi)
        if run(mid).clean:
            lo = mid
        else:
            hi = mid
    return {"clean": lo, "error": hi, "widened": widened, "found": True, "points": points}


def window(points) -> dict:
    """The clean window of a scan from its points (any order): early, late (UI: the measured phases
    of the last clean point on each side, walking outward from offset 0 to the first point with
    errors: positive offsets the early side, negative the late), width (late - early), and the
    points that bound them (centre, early_clean, late_clean, early_error, late_error: None where a
    side found no error). ScanError when there is no clean point at offset 0 (one only), or when
    the phases do not fall on either side of the centre's (early <= centre <= late: a phase that
    moves with the offset the wrong way)."""
    pts = [check_point(p) for p in points]
    centre = [p for p in pts if p.offset_ui == 0.0]
    if len(centre) != 1:
        raise ScanError(f"a scan needs one point at offset 0, got {len(centre)}")
    c = centre[0]
    if not c.clean:
        raise ScanError(f"the point at offset 0 has {c.errors} errors in {c.bits} bits: no clean window to bracket")

    def side(sign: float) -> tuple[Point, Point | None]:
        clean, first_error = c, None
        for p in sorted((p for p in pts if sign * p.offset_ui > 0), key=lambda p: abs(p.offset_ui)):
            if not p.clean:
                first_error = p
                break
            clean = p
        return clean, first_error

    (ec, ee), (lc, le) = side(+1.0), side(-1.0)
    if not ec.phase_ui <= c.phase_ui <= lc.phase_ui:
        raise ScanError(f"the early edge's phase {ec.phase_ui:.4f} UI and the late edge's {lc.phase_ui:.4f} UI do "
                        f"not lie on either side of the centre's {c.phase_ui:.4f} UI")
    return {"early": ec.phase_ui, "late": lc.phase_ui, "width": lc.phase_ui - ec.phase_ui, "centre": c,
            "early_clean": ec, "late_clean": lc, "early_error": ee, "late_error": le}


def search_window(centre: Point, point_at: Callable[[float], Point], stop: threading.Event | None = None) -> dict:
    """Both edges of the clean window from the point at offset 0 (centre, which must be clean) and
    point_at(offset) (UI, signed: positive delays the data, the early side), the two edges side by
    side in two threads (edge_search on each side). When one side fails, stop (if given) is set, so
    that a point_at that checks it starts no further point, and the failure is raised once both
    sides have ended. Returns early and late (edge_search's dicts), points (the centre, then the
    early side's, then the late side's, each in the order run) and window (window of them).
    ScanError when the centre is not at offset 0 or has errors (no clean window to bracket)."""
    check_point(centre)
    if centre.offset_ui != 0.0:
        raise ScanError(f"the centre point must be at offset 0, not {centre.offset_ui!r} UI")
    if not centre.clean:
        raise ScanError(f"the point at offset 0 has {centre.errors} errors in {centre.bits} bits: no clean window "
                        "to bracket")

    def side(sign: float) -> dict:
        try:
            return edge_search(lambda x: point_at(sign * x))
        except BaseException:
            if stop is not None:
                stop.set()
            raise

    with ThreadPoolExecutor(2) as pool:
        fe, fl = pool.submit(side, +1.0), pool.submit(side, -1.0)
        errs = [f.exception() for f in (fe, fl)]
    for e in errs:
        if e is not None:
            raise e
    early, late = fe.result(), fl.result()
    points = [centre] + early["points"] + late["points"]
    return {"early": early, "late": late, "points": points, "window": window(points)}


def window_below(phases, rates, threshold: float) -> tuple[float, float]:
    """(early, late): the span of sampling phase (UI) around the curve's lowest point where the
    rate stays below threshold, each end interpolated in log10 between the grid points on either
    side (an end that reaches the grid's end is the grid's end). phases and rates: one curve in any
    order. ScanError on a garbled curve (unequal lengths, fewer than 3 points, a non-finite phase, a
    rate that is negative or not a number, a phase given twice), a threshold not in (0, 1], or a
    curve whose lowest point is not below the threshold."""
    x = np.asarray(phases, dtype=float)
    r = np.asarray(rates, dtype=float)
    if x.ndim != 1 or x.shape != r.shape or x.size < 3:
        raise ScanError("window_below: need one curve of at least 3 phases and rates")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(r)) and np.all(r >= 0)):
        raise ScanError("window_below: a phase or a rate that is not a finite, non-negative number")
    if not (math.isfinite(threshold) and 0 < threshold <= 1):
        raise ScanError(f"window_below: the threshold must lie in (0, 1], got {threshold!r}")
    o = np.argsort(x, kind="stable")
    x, r = x[o], r[o]
    if np.any(np.diff(x) <= 0):
        raise ScanError("window_below: a phase given twice")
    y = np.log10(np.maximum(r, 1e-300))
    yt = math.log10(threshold)
    i = int(np.argmin(y))
    if y[i] >= yt:
        raise ScanError(f"window_below: the curve stays at or above {threshold:.3g}")
    lo = i
    while lo > 0 and y[lo - 1] < yt:
        lo -= 1
    hi = i
    while hi < x.size - 1 and y[hi + 1] < yt:
        hi += 1

    def cross(a: int, b: int) -> float:     # a below the threshold, b at or above it
        return float(x[a] + (yt - y[a]) * (x[b] - x[a]) / (y[b] - y[a]))

    early = float(x[0]) if lo == 0 else cross(lo, lo - 1)
    late = float(x[-1]) if hi == x.size - 1 else cross(hi, hi + 1)
    return early, late


def model_bathtub(params: link.LinkParams, phases_ui, n_bits: int, offset_v: float = 0.0) -> np.ndarray:
    """The model's estimated error rate at each sampling phase (UI of the clock edge in the bit at
    the slicer input, 0.5 the centre), over n_bits bits of PRBS7 (module docstring).

    params: the model at the rate (its pulse's ui_s is the bit time). Bit k starts at the
    transmitter at k UI; the bits at the slicer input start at k UI + d, d the model's transition
    delay (measure.transition_delay of its noise-free waveform's zero crossings, from the first bit
    settled on); bit k is sampled at its clock edge plus the sampler's aperture, k UI + d + (phase +
    aperture / UI mod 1) UI, against the bit sent (a sample past the bit's end is the next bit's: the
    checker aligns the words), with link.error_probability at the stated noise and random jitter
    and a sampler offset of offset_v (V); the rate is the mean over the bits. A phase and that phase
    plus a whole UI give the same rate. ValueError on n_bits < 8 or a phase that is not finite;
    measure.MeasureError when the model's waveform gives no bit boundaries."""
    ph = np.asarray(phases_ui, dtype=float).reshape(-1)
    if int(n_bits) != n_bits or n_bits < 8:
        raise ValueError(f"model_bathtub: need at least 8 bits, got {n_bits!r}")
    if not np.all(np.isfinite(ph)):
        raise ValueError("model_bathtub: a phase that is not finite")
    n = int(n_bits)
    fe = link.FrontEnd(params)
    ui = params.ui_s
    k0 = int(math.ceil(fe.tau_end / ui)) + 2          # every bit from k0 on sees no start transient
    tail = int(math.ceil(fe.tau_end / ui)) + 4
    bits = prbs.prbs7(k0 + n + tail)
    t_e = ui * np.arange(bits.size)
    t = np.arange(k0 * ui, (k0 + n + 2) * ui + fe.tau_x, MODEL_STEP_S)
    v = link.slicer_waveform(params, bits, 0.0, t, ui_s=ui)
    d = measure.transition_delay(bits, 0.0, ui, measure.crossings(t, v, 0.0), 6e-9)
    a = 2.0 * bits.astype(float) - 1.0
    da = link.half_steps(a, True)
    k = np.arange(k0, k0 + n)
    sigma_t = params.rj_ui_rms * ui
    out = np.empty(ph.size)
    for i, phi in enumerate(ph):
        psi = (phi + params.aperture_s / ui) % 1.0
        vs, slope = fe.voltage(t_e[k] + d + psi * ui, t_e, a, da, True, with_slope=True)
        p = link.error_probability(vs, offset_v, params.noise_v_rms, slope, sigma_t, sent=bits[k])
        out[i] = math.fsum(p.tolist()) / n
    return out


# --------------------------------------------------------------------------------------------
# The printed lines, and reading them back for the plot


def point_line(p: Point) -> str:
    model = "" if not math.isfinite(p.model_rate) else f"; model estimate {p.model_rate:.3g}"
    return (f"# point offset {p.offset_ui:+.4f} UI: sampling phase {p.phase_ui:.4f} UI ({p.phase_from}), "
            f"{p.errors} / {p.bits} bits in error{model}")


def model_line(phase: float, rate: float) -> str:
    return f"# model phase {phase:.3f} UI: estimated error rate {rate:.4g}"


_NUM = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf)"
_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
_POINT = re.compile(rf"^# point offset ({_NUM}) UI: sampling phase ({_NUM}) UI \(([^)]*)\), (\d+) / (\d+) "
                    rf"bits in error(?:; model estimate ({_NUM}))?\s*$")
_MODEL = re.compile(rf"^# model phase ({_NUM}) UI: estimated error rate ({_NUM})\s*$")
NEEDED = ("scan_rate_gbps", "scan_bits_per_point", "scan_window_early_ui", "scan_window_late_ui",
          "scan_window_ui", "scan_model_noise_mv_rms", "scan_model_rj_ui_rms")
"""The figures that the plot needs from each run."""


def read_run(text: str, name: str = "run") -> dict:
    """A scan's printed lines read back: figures ({name: float}), points (Point list), model
    (phases, rates: arrays), run (the `# run:` line's text, '' when absent), corner (the `# scan
    corner` line's, '' when absent). ScanError when a
    figure of NEEDED is missing, a figure is not a number, a point or model line is garbled
    (starts as one and does not parse, or holds a value that is not finite), or the run has no
    point or fewer than 3 model phases."""
    figs: dict[str, float] = {}
    points: list[Point] = []
    mx, my = [], []
    run = corner = ""
    for n, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("# point"):
            m = _POINT.match(line)
            if not m:
                raise ScanError(f"{name}:{n}: a garbled point line: {line!r}")
            rate = float(m.group(6)) if m.group(6) else math.nan
            points.append(check_point(Point(float(m.group(1)), float(m.group(2)), int(m.group(4)),
                                            int(m.group(5)), m.group(3), rate)))
        elif line.startswith("# model phase"):
            m = _MODEL.match(line)
            if not m:
                raise ScanError(f"{name}:{n}: a garbled model line: {line!r}")
            x, y = float(m.group(1)), float(m.group(2))
            if not (math.isfinite(x) and math.isfinite(y) and 0 <= y <= 1):
                raise ScanError(f"{name}:{n}: a model phase or rate that is not a number: {line!r}")
            mx.append(x)
            my.append(y)
        elif line.startswith("# run:"):
            run = line[len("# run:"):].strip()
        elif line.startswith("# scan corner "):
            corner = line[len("# scan corner "):].strip()
        elif not line.startswith("#") and " = " in line:
            m = _FIGURE.match(line)
            if m:
                try:
                    v = float(m.group(2))
                except ValueError:
                    raise ScanError(f"{name}:{n}: {m.group(1)} = {m.group(2)!r} is not a number") from None
                if not math.isfinite(v):
                    raise ScanError(f"{name}:{n}: {m.group(1)} is not a finite number")
                figs[m.group(1)] = v
    missing = [k for k in NEEDED if k not in figs]
    if missing:
        raise ScanError(f"{name}: no {', '.join(missing)}")
    if not points:
        raise ScanError(f"{name}: no point")
    if len(mx) < 3:
        raise ScanError(f"{name}: the model's bathtub has {len(mx)} phases")
    return {"figures": figs, "points": points, "model": (np.array(mx), np.array(my)), "run": run,
            "corner": corner}


def plot_bathtub(runs: list[dict], path: Path, source: str = "") -> None:
    """The bathtub PNG: one panel a run (read_run's dicts), highest rate first (module docstring).
    ScanError with no run."""
    import matplotlib.pyplot as plt
    if not runs:
        raise ScanError("plot: no run")
    runs = sorted(runs, key=lambda r: -r["figures"]["scan_rate_gbps"])
    fig, axes = plt.subplots(1, len(runs), figsize=(4.6 * len(runs), 3.9), dpi=90, squeeze=False, sharey=True)
    for ax, r in zip(axes[0], runs):
        f = r["figures"]
        x, y = r["model"]
        o = np.argsort(x)
        ly = np.maximum(np.log10(np.maximum(y[o], 1e-300)), PLOT_FLOOR_LOG10)
        ax.plot(x[o], ly, color="tab:blue", lw=1.2,
                label=f"model estimate (noise {f['scan_model_noise_mv_rms']:.2f} mV rms, RJ {f['scan_model_rj_ui_rms']:.3f} UI rms; floor 1e{PLOT_FLOOR_LOG10:.0f})")
        n = int(f["scan_bits_per_point"])
        ax.axhline(math.log10(1.0 / n), color="0.5", ls="--", lw=0.8, label=f"one error in {n} bits")
        clean = [p for p in r["points"] if p.clean]
        bad = [p for p in r["points"] if not p.clean]
        ax.plot([p.phase_ui for p in clean], [PLOT_FLOOR_LOG10] * len(clean), "v", mfc="none", color="tab:green",
                ms=6, label="schematic: 0 errors (drawn at the floor)")
        ax.plot([p.phase_ui for p in bad], [math.log10(p.errors / p.bits) for p in bad], "o", color="tab:red", ms=5,
                label="schematic: errors / bits")
        ax.axvspan(f["scan_window_early_ui"], f["scan_window_late_ui"], color="tab:green", alpha=0.08)
        xs = [p.phase_ui for p in r["points"]] + [0.0, 1.0]
        ax.set_xlim(min(xs) - 0.05, max(xs) + 0.05)
        ax.set_ylim(PLOT_FLOOR_LOG10 - 0.8, 0.3)
        ax.set_xlabel("sampling phase of cki in the bit (UI)")
        at = f" at {r['corner']}" if r.get("corner") else ""
        ax.set_title(f"{f['scan_rate_gbps']:g} Gb/s{at}: schematic clean from {f['scan_window_early_ui']:.3f} to "
                     f"{f['scan_window_late_ui']:.3f} UI ({f['scan_window_ui']:.3f} UI)", fontsize=8.5)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6.5, loc="center")
    axes[0][0].set_ylabel("log10 error rate")
    runs_text = "; ".join(r["run"] for r in runs if r["run"])
    bits = ", ".join(f"{int(r['figures']['scan_bits_per_point'])} bits a point at {r['figures']['scan_rate_gbps']:g} Gb/s"
                     for r in runs)
    caption = ("Markers: bit-error counts of the transistor lane on the schematic (ngspice), over " + bits
               + " (a clean point is 0 errors in those bits, no lower rate); line: the link model's estimated error "
               "rate, Gaussian, with the noise and random jitter it states (legend), sampler offsets 0. "
               f"Runs: {runs_text or 'not named'}" + (f". Plot: {source}" if source else ""))
    wrapped = _wrap(caption, int(19 * 4.6 * len(runs)))      # about 19 characters an inch at 6.5 pt
    fig.text(0.01, 0.01, "\n".join(wrapped), fontsize=6.5, va="bottom")
    fig.tight_layout(rect=(0, 0.03 + 0.026 * len(wrapped), 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def _wrap(text: str, width: int) -> list[str]:
    out, line = [], ""
    for w in text.split():
        if line and len(line) + 1 + len(w) > width:
            out.append(line)
            line = w
        else:
            line = f"{line} {w}" if line else w
    return out + ([line] if line else [])


# --------------------------------------------------------------------------------------------
# The scan on transistors


def phase_of_run(folder: Path, fig: dict, window_s: tuple[float, float], ui: float, vdd: float) -> float:
    """The sampling phase (UI, [0, 1)) of a lane run whose figures have none (its words never
    aligned): cki's rising vdd/2 crossings within window_s (s: the compared bits' window at the
    slicer input of the scan's point at offset 0, which every point shares: one start, one clock)
    within the bits at the slicer input, which start at the run's transmitter delay plus the
    data-path delay (skacq.measure.sample_phase_ui, as the lane takes it over its own compared
    window). The clock runs open-loop, so the phase moves over a run: the window must be the one
    the lane measures its points over, or the phase comes out shifted by that drift (at 4 Gb/s
    about 0.0014 UI a bit). MeasureError when the window holds no edge."""
    d_slicer = float(fig["delays"][0])
    w = spice.read_wrdata(Path(folder) / "segment0" / "lane.txt")
    t0, t1 = (float(x) for x in window_s)
    ck = measure.crossings(w["time"], w["v(xs.cki)"], vdd / 2, t_start=t0, t_stop=t1, rising=True)
    return measure.sample_phase_ui(ck, float(fig["tx_delay_s"]) + d_slicer, ui)


def _read_window(fig: dict, words: int, ui: float) -> tuple[float, float]:
    """The read window of a one-segment lane run (s): from its settling time less a word to its end
    (skacq.lane.lane_times)."""
    from . import lane
    t_first, t_stop, _ = lane.lane_times(float(fig["delays"][0]), words, 1, ui)
    return t_first - 16 * ui, t_stop


def circuit_digest(root: Path = ROOT) -> dict[str, str]:
    """{path: sha1} of the circuit in each file of CIRCUIT_GLOBS under root: its lines less comments
    (a line whose first character is '*', the text from a '$' on) and blank lines, each stripped,
    so that an edit of a comment does not count and any change of a device, a value or a net does."""
    import hashlib
    out = {}
    for g in CIRCUIT_GLOBS:
        for f in sorted(Path(root).glob(g)):
            if not f.is_file():
                continue
            lines = []
            for line in f.read_text(errors="replace").splitlines():
                line = line.split("$", 1)[0].strip()
                if line and not line.startswith("*"):
                    lines.append(line)
            out[str(f.relative_to(root))] = hashlib.sha1("\n".join(lines).encode()).hexdigest()
    return out


def circuit_changes(before: dict, after: dict) -> list[str]:
    """The files whose circuit differs between two circuit_digest()s (added and removed ones too)."""
    return sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))


def _digest_text(d: dict) -> str:
    import hashlib
    return hashlib.sha1("".join(f"{k}:{v}\n" for k, v in sorted(d.items())).encode()).hexdigest()[:12]


def _tag(x: float) -> str:
    return f"{'early' if x > 0 else 'late' if x < 0 else 'centre'}_{abs(x):.4f}".replace(".", "p")


def commit_text() -> str:
    """The commit of the work tree: 'commit H', or 'uncommitted work tree on H' when it differs
    (git status, build/ left out by .gitignore)."""
    def git(*args: str) -> str:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short=7", "HEAD") or "unknown"
    return f"uncommitted work tree on {head}" if git("status", "--porcelain") else f"commit {head}"


def _stage(what: str) -> None:
    from . import lane
    lane.stage(f"phase scan: {what}")


def scan(corner: str, rate_gbps: float, folder: Path, words: int, run_text: str = "") -> list[str]:
    """The scan (module docstring) at a corner and rate (Gb/s): its printed lines. Raises on a
    failed simulation or figure; ScanError (with the points so far in .lines) when the point at
    offset 0 is not clean."""
    from . import acquire, blocks, lane
    folder = Path(folder)
    for sub in OWN_SUBFOLDERS:
        shutil.rmtree(folder / sub, ignore_errors=True)
    (folder / "lines.txt").unlink(missing_ok=True)
    plan = lane.lane_plan(rate_gbps)
    at_rate = abs(plan.rate_gbps - lane.RATE_GBPS) > 1e-9
    vdd = spice.corner_vdd(corner)
    cpu0 = spice.child_cpu_s()
    digest0 = circuit_digest()

    def same_circuit(when: str) -> None:
        changed = circuit_changes(digest0, circuit_digest())
        if changed:
            raise ScanError(f"the circuit changed while the scan ran ({when}): {', '.join(changed)}; every ngspice "
                            "run reads the cells anew, so the scan's runs are not of one netlist")
    _stage(f"block measurements and the data-path delay at {plan.rate_gbps:g} Gb/s, {corner}: start (in {folder})")
    with ThreadPoolExecutor(2) as pool:
        meas = pool.submit(blocks.measure, corner, folder / "blocks", rates=(plan.rate_gbps,) if at_rate else ())
        dly = pool.submit(lane.data_path_delay, folder / "front_end", corner, plan.ui)
        try:
            params, res = meas.result()
        finally:
            delays = dly.result()
    _stage("block measurements and the data-path delay: end")
    same_circuit("after the block measurements")
    if at_rate:
        rate_params, bad_rates = blocks.rate_models(params, res.get("rate_pulses", {}))
        key = blocks.rate_key(plan.rate_gbps)
        if key in bad_rates:
            raise blocks.BlockError(f"no model at {plan.rate_gbps:g} Gb/s: {bad_rates[key]}")
        params_r = rate_params[key]
    else:
        params_r = params
    _stage(f"training on the model at {plan.rate_gbps:g} Gb/s: start")
    tr = acquire.train(params_r, folder / "train", rate_gbps=plan.rate_gbps)
    band, code = int(tr["band"]), int(tr["code"])
    _stage(f"training: end, lock in {tr['lock_time_us']:.3f} us at band {band} code {code}")
    cpu_lane0 = spice.child_cpu_s()
    pts_dir = folder / POINT_FOLDERS
    stop = threading.Event()          # set when a side fails: the other starts no further point
    done: list[Point] = []            # every point run, for the lines of a scan that fails
    done_lock = threading.Lock()

    def lane_point(x: float, shared: dict | None, expected: float) -> tuple[Point, dict]:
        if stop.is_set():
            raise ScanError(f"point at offset {x:+.4f} UI not run: the other side of the scan failed")
        sub = pts_dir / _tag(x)
        same_circuit(f"before the point at offset {x:+.4f} UI")
        _stage(f"point at offset {x:+.4f} UI: start (in {sub})")
        kw = dict(delays=delays) if shared is None else dict(delays=shared["delays"], start=shared["start"],
                                                              phase=shared["phase"])
        fig = lane.run_lane(band, code, corner, sub, words=words, plan=plan, segments=1, tx_offset_ui=x, **kw)
        if "sample_phase_ui" in fig:
            phase = None
        else:               # the centre's compared window; the centre's own read window if it has none
            win_s = centre_window.get("s") or _read_window(fig, words, plan.ui)
            phase = phase_of_run(sub, fig, win_s, plan.ui, vdd)
        p = point_of_run(x, fig, expected, phase)
        same_circuit(f"during the point at offset {x:+.4f} UI")
        with done_lock:
            done.append(p)
        _stage(point_line(p)[2:])
        return p, fig

    centre_window: dict = {}
    centre, fig0 = lane_point(0.0, None, 0.5)
    if fig0.get("windows"):
        centre_window["s"] = (float(fig0["windows"][0].t_start), float(fig0["windows"][0].t_stop))
    shared = {k: fig0[k] for k in ("delays", "start", "phase")}
    f_phase = float(fig0["phase"][0])
    head = [f"# run: {run_text}" if run_text else "# run: skacq.phase_scan", f"# scan corner {corner}",
            f"scan_rate_gbps = {plan.rate_gbps:g}", f"scan_band = {band}", f"scan_code = {code}",
            f"# training on the model: lock in {tr['lock_time_us']:.3f} us",
            f"# words asked a point: {words} (one lane segment)",
            f"# circuit: {len(digest0)} files of {' and '.join(CIRCUIT_GLOBS)}, digest of their non-comment lines "
            f"{_digest_text(digest0)}, checked before and after every point"]
    try:
        found = search_window(centre, lambda x: lane_point(x, shared, centre.phase_ui - x)[0], stop)
    except Exception as err:      # the points run so far are printed as comments, the scan fails
        err.lines = head + [point_line(q) for q in sorted(done, key=lambda q: q.phase_ui)]
        raise
    early, late, win, points = found["early"], found["late"], found["window"], found["points"]
    lane_cpu = spice.child_cpu_s() - cpu_lane0
    n_bits = min(p.bits for p in points)

    # the model's bathtub over a PRBS7 run of the points' length, on a grid covering every point
    span0 = min(MODEL_SPAN_UI[0], math.floor(min(p.phase_ui for p in points) / MODEL_GRID_UI) * MODEL_GRID_UI)
    span1 = max(MODEL_SPAN_UI[1], math.ceil(max(p.phase_ui for p in points) / MODEL_GRID_UI) * MODEL_GRID_UI)
    grid = np.round(np.arange(span0, span1 + MODEL_GRID_UI / 2, MODEL_GRID_UI), 6)
    curve = model_bathtub(params_r, grid, n_bits)
    at_pts = model_bathtub(params_r, [p.phase_ui for p in points], n_bits)
    points = [p._replace(model_rate=float(r)) for p, r in zip(points, at_pts)]
    m_early, m_late = window_below(grid, curve, 1.0 / n_bits)

    lines = head + [
        f"scan_window_early_ui = {win['early']:.4f}", f"scan_window_late_ui = {win['late']:.4f}",
        f"scan_window_ui = {win['width']:.4f}", f"scan_bits_per_point = {n_bits}",
        f"scan_points = {len(points)}",
        f"scan_cpu_s = {spice.child_cpu_s() - cpu0:.0f}", f"scan_lane_cpu_s = {lane_cpu:.0f}",
        f"scan_model_noise_mv_rms = {params_r.noise_v_rms * 1e3:.3f}",
        f"scan_model_rj_ui_rms = {params_r.rj_ui_rms:.4f}",
        f"scan_model_window_early_ui = {m_early:.4f}", f"scan_model_window_late_ui = {m_late:.4f}",
        f"scan_model_window_ui = {m_late - m_early:.4f}",
        f"# sampling phase at offset 0: {centre.phase_ui:.4f} UI; the clean window is bounded by points with errors at "
        + ", ".join("none (no error found)" if q is None else f"{q.phase_ui:.4f} UI ({q.errors} / {q.bits})"
                    for q in (win["early_error"], win["late_error"])) + " (early, late)",
        f"# scan_bits_per_point: the fewest bits compared at a point ({n_bits} to {max(p.bits for p in points)})",
        f"# scan_cpu_s: every simulation of the scan (block measurements, data-path delay, training, "
        f"start state, phase run, the points); scan_lane_cpu_s: the points' lane runs, both sides, "
        f"{lane_cpu / max(len(points), 1):.0f} CPU s a point on average",
        f"# clock: cki at {f_phase / 1e9:.5f} GHz in the phase run, open-loop: the sampling phase moves "
        f"{(1 / (2 * f_phase * plan.ui) - 1) * n_bits:+.4f} UI over a point's {n_bits} bits compared (later in "
        "the bit as time goes on when the clock is slow; each point's phase is their mean)",
        f"# model window: where the model's estimate stays below one error in {n_bits} bits "
        f"({1.0 / n_bits:.3g}), on its {MODEL_GRID_UI:g} UI grid, sampler offsets 0"]
    for name, s in (("early", early), ("late", late)):
        if s["widened"]:
            lines.append(f"# {name} side: no error at offset {OUTER_UI:g} UI; the bracket widened {s['widened']} "
                         f"time(s) by {WIDEN_UI:g} UI")
        if not s["found"]:
            lines.append(f"# {name} side: no error found within {LIMIT_UI:g} UI of offset: the window's edge lies "
                         "beyond the last point")
        lines.append(f"# {name} side: bracket {s['clean']:.4f} to "
                     f"{'none' if s['error'] is None else format(s['error'], '.4f')} UI of offset, {len(s['points'])} points")
    lines += [point_line(p) for p in sorted(points, key=lambda p: p.phase_ui)]
    lines += [model_line(x, r) for x, r in zip(grid, curve)]
    return lines


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    p.add_argument("--rate", type=float, default=None, metavar="GBPS", help="data rate, 4 to 8 Gb/s")
    p.add_argument("--folder", type=Path, help="the scan's run folder (its own subfolders are cleared)")
    p.add_argument("--words", type=int, default=None,
                   help="16-bit words asked of each point (default 8 at 8 Gb/s, 4 at 4 Gb/s)")
    p.add_argument("--plot", type=Path, help="draw the bathtub PNG from scans' printed lines (--from)")
    p.add_argument("--from", dest="sources", type=Path, nargs="+", help="the scans' printed lines (their logs)")
    return p


def main(argv=None) -> int:
    a = _parser().parse_args(argv)
    if a.plot is not None:
        if not a.sources:
            print("error: --plot needs --from with the scans' printed lines", file=sys.stderr)
            return 2
        try:
            runs = [read_run(Path(s).read_text(), str(s)) for s in a.sources]
            plot_bathtub(runs, a.plot, "python3 -m skacq.phase_scan --plot " + str(a.plot) + " --from "
                         + " ".join(str(s) for s in a.sources))
        except (ScanError, OSError, ValueError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 1
        print(f"# bathtub written to {a.plot}")
        return 0
    if a.rate is None or a.folder is None:
        print("error: a scan needs --rate and --folder (or --plot and --from)", file=sys.stderr)
        return 2
    try:
        link.ui_of_rate(a.rate)
        words = a.words if a.words is not None else WORDS.get(round(a.rate, 6), 8)
        if words < 1:
            raise ValueError(f"--words must be at least 1, got {words}")
        spice.jobs()
    except (ValueError, spice.SpiceError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    started = time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime())
    run_text = (f"python3 -m skacq.phase_scan --corner {a.corner} --rate {a.rate:g} --folder {a.folder} "
                f"--words {words}; {commit_text()}; started {started} UTC")
    a.folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = scan(a.corner, a.rate, a.folder, words, run_text)
    except Exception as err:  # a scan that can't run fails: its figures are not printed
        for line in getattr(err, "lines", []):
            print(line if line.startswith("#") else f"# (not a figure: the scan failed) {line}")
        print(f"error: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    lines.append(f"# this process's own CPU (reading waveforms, the model): {own.ru_utime + own.ru_stime:.0f} s; "
                 f"ended {time.strftime('%Y-%m-%d %H:%M:%S', time.gmtime())} UTC")
    text = "\n".join(lines) + "\n"
    (a.folder / "lines.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
