"""Eye of an NRZ waveform at a known unit interval: width from the crossings, height at the centre.

The waveform is the slicer-input differential voltage (V) on ngspice's exact, non-uniform time
points (s). Nothing is resampled: crossings and centre values interpolate linearly between the
points, so that the answer does not depend on the simulator's step.

Definitions, within the window [t_start, t_stop]:
- crossings: the instants where v passes through the threshold (a step from v < threshold to
  v >= threshold or back), by linear interpolation between the two points either side.
- mean crossing phase phi0: the circular mean of the crossing times modulo ui.
- folded crossing: each crossing's offset from phi0, wrapped into [-ui/2, ui/2).
- width_ui = 1 - (max - min of the folded crossings) / ui.
- centre phase = phi0 + ui/2 (mod ui); centre instants = every t = centre phase + n*ui in the window.
- height (V) = min(v at the centres of the ones) - max(v at the centres of the zeros).
Which centre is a one: for a window that carries the bits sent (a labelled window, Window with
bits and t_bit0), the bit sent whose interval [t_bit0 + k*ui, t_bit0 + (k+1)*ui) holds the
centre instant; a bit received on the wrong side of the threshold then closes the eye (a
negative height). For a window without bits, the sign of v at the centre (v above the
threshold is a one), which can't see such an error.
The eye is reported closed (EyeResult.open False) when the height is not positive, or when one
class is empty (height 0.0).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

MIN_CROSSINGS = 8
"""Fewer crossings than this in the window can't define an eye."""


class EyeError(ValueError):
    """A waveform or window from which no eye can be measured."""


class Window(NamedTuple):
    """One run's waveform and the window of it that the eye is taken over.

    t: time points (s); v: the waveform on t (V); t_start, t_stop: the window (s). bits: the bits
    sent (0/1) that pass through the window, bits[0] first, or None; t_bit0: the time (s) at
    which bits[0] starts at this point of the circuit (bit k occupies [t_bit0 + k*ui,
    t_bit0 + (k+1)*ui)), or None. With bits and t_bit0 the eye's height classes each centre by
    the bit sent; without them, by the sign of v.
    """
    t: np.ndarray
    v: np.ndarray
    t_start: float
    t_stop: float
    bits: np.ndarray | None = None
    t_bit0: float | None = None


@dataclass(frozen=True)
class EyeResult:
    """The eye as measured.

    height_v: eye height (V); negative when the classes overlap, 0.0 when one is empty. width_ui: eye width (UI). open: both classes of
    centre values present. centre_phase_s: eye centre (s) within the UI, relative to t = 0
    modulo ui. crossing_phase_s: mean crossing phase (s) modulo ui. crossings_s: the crossing
    times (s). spread_s: peak-to-peak spread of the folded crossings (s). upper_min_v,
    lower_max_v: the worst centre values above and below the threshold (V; NaN if none).
    n_centres: centre instants in the window.
    """
    height_v: float
    width_ui: float
    open: bool
    centre_phase_s: float
    crossing_phase_s: float
    spread_s: float
    upper_min_v: float
    lower_max_v: float
    n_centres: int
    crossings_s: np.ndarray = field(repr=False)

    @property
    def height_mv(self) -> float:
        """Eye height in mV."""
        return self.height_v * 1e3


def crossings(t: np.ndarray, v: np.ndarray, threshold: float = 0.0) -> np.ndarray:
    """Times (s) where v passes through threshold, either way, by linear interpolation."""
    above = v >= threshold
    i = np.flatnonzero(above[:-1] != above[1:])
    return t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def eye(t, v, ui: float, t_start: float, t_stop: float, threshold: float = 0.0, bits=None,
        t_bit0: float | None = None) -> EyeResult:
    """Measure the eye of v (V) on t (s) at unit interval ui (s) within [t_start, t_stop] (s).

    threshold: the decision level (V), 0 for a differential waveform. bits, t_bit0: the bits
    sent and the time (s) bits[0] starts here (Window), to class the centres by the bits sent.
    See the module doc for the definitions. Raises EyeError on an empty, mismatched or non-finite waveform, time not
    increasing, ui <= 0, a window that is reversed or outside the waveform, and fewer than
    MIN_CROSSINGS crossings in the window. A closed eye is reported, not raised.
    """
    return eye_of_runs([Window(t, v, t_start, t_stop, bits, t_bit0)], ui, threshold)


def _checked(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size < 2 or t.size != v.size:
        raise EyeError(f"need 1-D t and v of the same length (>= 2), got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EyeError("waveform holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise EyeError("time is not increasing")
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise EyeError(f"window [{t_start!r}, {t_stop!r}] s is empty or reversed")
    if t_start < t[0] or t_stop > t[-1]:
        raise EyeError(f"window [{t_start:.6g}, {t_stop:.6g}] s is outside the waveform "
                       f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return t, v


MAX_LABEL_SKEW = 0.25
"""A labelled window's bit grid (t_bit0 modulo ui) may lie at most this many UI from the
crossings' mean phase; farther, the bits and the waveform are out of step (EyeError)."""


def _window(run) -> Window:
    if len(run) not in (4, 6):
        raise EyeError(f"a run is (t, v, t_start, t_stop) or (t, v, t_start, t_stop, bits, t_bit0), "
                       f"got {len(run)} items")
    w = Window(*run)
    if (w.bits is None) != (w.t_bit0 is None):
        raise EyeError("a labelled window needs both bits and t_bit0")
    return w


def _labels(w: Window, tcentres: np.ndarray, ui: float) -> np.ndarray:
    """The bit sent (bool: a one) at each centre instant of a labelled window."""
    b = np.asarray(w.bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise EyeError("bits: need a non-empty 1-D array of 0/1")
    if not np.isfinite(w.t_bit0):
        raise EyeError(f"t_bit0 must be finite, got {w.t_bit0!r}")
    k = np.floor((tcentres - w.t_bit0) / ui).astype(int)
    if k.size and (k.min() < 0 or k.max() >= b.size):
        raise EyeError(f"the window [{w.t_start:.6g}, {w.t_stop:.6g}] s holds centres of bits "
                       f"{k.min()} to {k.max()}, but only bits 0 to {b.size - 1} are given")
    return b[k] == 1


def eye_of_runs(runs, ui: float, threshold: float = 0.0) -> EyeResult:
    """One eye over several runs on the same time base: runs = [Window or (t, v, t_start, t_stop[,
    bits, t_bit0]), ...].

    The runs' crossings are folded together (the runs must share the bit grid: the same
    transmitter timing on the same clock, as the lane's segments do), and the centre values of
    every run's window count, so the eye is that of all the bits together: the smallest height
    and the widest crossing spread among them. Either every run carries its bits or none does.
    Same errors as eye(), for any run; with bits, also EyeError for a centre outside the bits
    given, or a bit grid more than MAX_LABEL_SKEW UI from the crossings' phase.
    """
    if not (np.isfinite(ui) and ui > 0):
        raise EyeError(f"ui must be a positive time, got {ui!r}")
    if not np.isfinite(threshold):
        raise EyeError(f"threshold must be finite, got {threshold!r}")
    if not runs:
        raise EyeError("no run to measure")
    windows = [_window(r) for r in runs]
    labelled = {w.bits is not None for w in windows}
    if len(labelled) > 1:
        raise EyeError("either every run carries its bits or none does")
    labelled = labelled.pop()
    checked = [(*_checked(w.t, w.v, w.t_start, w.t_stop), w.t_start, w.t_stop) for w in windows]
    parts = []
    for t, v, t0, t1 in checked:
        c = crossings(t, v, threshold)
        parts.append(c[(c >= t0) & (c <= t1)])
    tc = np.concatenate(parts)
    if tc.size < MIN_CROSSINGS:
        raise EyeError(f"only {tc.size} threshold crossings in the window(s); need {MIN_CROSSINGS}")
    # phi0: circular mean of the crossing phases.
    theta = 2 * np.pi * np.mod(tc, ui) / ui
    phi0 = np.mod(np.arctan2(np.mean(np.sin(theta)), np.mean(np.cos(theta))) / (2 * np.pi) * ui, ui)
    folded = np.mod(tc - phi0 + ui / 2, ui) - ui / 2
    spread = float(folded.max() - folded.min())
    width_ui = 1.0 - spread / ui

    centre = np.mod(phi0 + ui / 2, ui)
    vcs, ones, n_centres = [], [], 0
    for w, (t, v, t0, t1) in zip(windows, checked):
        n0 = np.ceil((t0 - centre) / ui)
        n1 = np.floor((t1 - centre) / ui)
        tcentres = centre + ui * np.arange(n0, n1 + 1)
        vc_run = np.interp(tcentres, t, v)
        vcs.append(vc_run)
        if labelled:
            skew = np.mod(w.t_bit0 - phi0 + ui / 2, ui) - ui / 2
            if abs(skew) > MAX_LABEL_SKEW * ui:
                raise EyeError(f"the bits' grid (t_bit0 = {w.t_bit0:.6g} s) lies {skew / ui:+.2f} UI from "
                               "the crossings: bits and waveform out of step")
            ones.append(_labels(w, tcentres, ui))
        else:
            ones.append(vc_run > threshold)
        n_centres += tcentres.size
    vc = np.concatenate(vcs)
    one = np.concatenate(ones)
    upper = vc[one]
    lower = vc[~one] if labelled else vc[~one & (vc < threshold)]
    upper_min = float(upper.min()) if upper.size else float("nan")
    lower_max = float(lower.max()) if lower.size else float("nan")
    is_open = bool(upper.size and lower.size)
    height = upper_min - lower_max if is_open else 0.0
    if height <= 0:
        is_open, height = False, min(height, 0.0)
    return EyeResult(height_v=float(height), width_ui=float(width_ui), open=is_open,
                     centre_phase_s=float(centre), crossing_phase_s=float(phi0), spread_s=spread,
                     upper_min_v=upper_min, lower_max_v=lower_max, n_centres=int(n_centres),
                     crossings_s=tc)
