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
- height (V) = min(v at centres above the threshold) - max(v at centres below it).
The eye is reported closed (EyeResult.open False, height 0.0) when no centre value lies on one
side of the threshold. By the definition a height from both classes is always positive; the
closure of a real eye shows as a small height and width.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

MIN_CROSSINGS = 8
"""Fewer crossings than this in the window can't define an eye."""


class EyeError(ValueError):
    """A waveform or window from which no eye can be measured."""


@dataclass(frozen=True)
class EyeResult:
    """The eye as measured.

    height_v: eye height (V); 0.0 when closed. width_ui: eye width (UI). open: both classes of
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


def eye(t, v, ui: float, t_start: float, t_stop: float, threshold: float = 0.0) -> EyeResult:
    """Measure the eye of v (V) on t (s) at unit interval ui (s) within [t_start, t_stop] (s).

    threshold: the decision level (V), 0 for a differential waveform. See the module doc for the
    definitions. Raises EyeError on an empty, mismatched or non-finite waveform, time not
    increasing, ui <= 0, a window that is reversed or outside the waveform, and fewer than
    MIN_CROSSINGS crossings in the window. A closed eye is reported, not raised.
    """
    return eye_of_runs([(t, v, t_start, t_stop)], ui, threshold)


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


def eye_of_runs(runs, ui: float, threshold: float = 0.0) -> EyeResult:
    """One eye over several runs on the same time base: runs = [(t, v, t_start, t_stop), ...].

    The runs' crossings are folded together (the runs must share the bit grid: the same
    transmitter timing on the same clock, as the lane's segments do), and the centre values of
    every run's window count, so the eye is that of all the bits together: the smallest height
    and the widest crossing spread among them. Same errors as eye(), for any run.
    """
    if not (np.isfinite(ui) and ui > 0):
        raise EyeError(f"ui must be a positive time, got {ui!r}")
    if not np.isfinite(threshold):
        raise EyeError(f"threshold must be finite, got {threshold!r}")
    if not runs:
        raise EyeError("no run to measure")
    checked = [(*_checked(t, v, t0, t1), t0, t1) for t, v, t0, t1 in runs]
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
    vcs, n_centres = [], 0
    for t, v, t0, t1 in checked:
        n0 = np.ceil((t0 - centre) / ui)
        n1 = np.floor((t1 - centre) / ui)
        tcentres = centre + ui * np.arange(n0, n1 + 1)
        vcs.append(np.interp(tcentres, t, v))
        n_centres += tcentres.size
    vc = np.concatenate(vcs)
    upper = vc[vc > threshold]
    lower = vc[vc < threshold]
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
