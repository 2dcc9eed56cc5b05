"""Known answers and garbled inputs for the eye measurement."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from skacq.eye import EyeError, eye, eye_of_runs
from skacq.prbs import prbs7
from skacq.spice import read_wrdata

UI = 125e-12
BITS = prbs7(127)
N = BITS.size
T_START, T_STOP = 2 * UI, (N - 2) * UI


def uniform(step=1e-12, t_end=N * UI):
    return np.arange(0, t_end + step / 2, step)


def random_points(mean_step=1e-12, t_end=N * UI, seed=11):
    """Non-uniform time points (s), as a simulator's adaptive step makes them."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.2, 1.8, int(1.1 * t_end / mean_step)) * mean_step)
    return np.concatenate([[0.0], t[t < t_end], [t_end]])


def levels(bits, hi, lo):
    return np.where(np.asarray(bits) > 0, hi, lo).astype(float)


def trapezoid(t, lv, rise=30e-12, jitter=None, offset=0.0):
    """NRZ (V) with per-bit levels lv: bit k flat at lv[k] around (k + 0.5) UI + offset, linear
    ramps of `rise` (0-100 %) centred on each boundary (k UI + offset + jitter[k])."""
    n = len(lv)
    jit = np.zeros(n + 1) if jitter is None else np.asarray(jitter, dtype=float)
    bt, bv = [], []
    for k in range(1, n):
        e = k * UI + offset + jit[k]
        bt += [e - rise / 2, e + rise / 2]
        bv += [lv[k - 1], lv[k]]
    return np.interp(t, bt, bv)


def raised_cosine(t, lv, offset=0.0):
    """NRZ (V) whose transitions are half cosines from one bit centre to the next (sine-like)."""
    c = (np.arange(len(lv)) + 0.5) * UI + offset
    k = np.clip(np.searchsorted(c, t) - 1, 0, len(lv) - 2)
    x = np.clip((t - c[k]) / UI, 0, 1)
    return lv[k] + (lv[k + 1] - lv[k]) * (1 - np.cos(np.pi * x)) / 2


def alternating_jitter(n, pp):
    """Boundary jitter of +pp/2, -pp/2, ... over the transitions actually made by BITS."""
    jit = np.zeros(n + 1)
    edges = np.flatnonzero(np.diff(BITS[:n])) + 1
    jit[edges] = np.where(np.arange(edges.size) % 2 == 0, pp / 2, -pp / 2)
    return jit


def test_eye_height_of_a_known_trapezoidal_pattern_is_twice_its_amplitude():
    t = random_points()
    r = eye(t, trapezoid(t, levels(BITS, 0.15, -0.15)), UI, T_START, T_STOP)
    assert r.open
    assert r.height_v == pytest.approx(0.30, rel=0.01)
    assert r.height_mv == pytest.approx(300.0, rel=0.01)
    assert r.width_ui == pytest.approx(1.0, abs=0.005)


def test_eye_height_of_a_sine_like_pattern_is_twice_its_amplitude():
    t = random_points()
    r = eye(t, raised_cosine(t, levels(BITS, 0.1, -0.1)), UI, T_START, T_STOP)
    assert r.height_v == pytest.approx(0.2, rel=0.01)
    assert r.width_ui == pytest.approx(1.0, abs=0.005)


def test_eye_height_of_a_pure_sine_clock_pattern_is_twice_its_amplitude():
    t = random_points()
    v = 0.12 * np.sin(np.pi * t / UI)     # 1010... crossing at k UI, peaks at the centres
    r = eye(t, v, UI, T_START, T_STOP)
    assert r.height_v == pytest.approx(0.24, rel=0.01)
    assert r.centre_phase_s == pytest.approx(UI / 2, abs=0.2e-12)


def test_a_factor_of_2_in_amplitude_is_a_factor_of_2_in_height():
    t = random_points()
    h1 = eye(t, trapezoid(t, levels(BITS, 0.1, -0.1)), UI, T_START, T_STOP).height_v
    h2 = eye(t, trapezoid(t, levels(BITS, 0.2, -0.2)), UI, T_START, T_STOP).height_v
    assert h2 / h1 == pytest.approx(2.0, rel=0.005)
    assert h1 == pytest.approx(0.2, rel=0.01)


def test_eye_width_with_5_ps_alternating_crossing_jitter_is_1_minus_10_over_125():
    t = random_points()
    v = trapezoid(t, levels(BITS, 0.15, -0.15), jitter=alternating_jitter(N, 10e-12))
    r = eye(t, v, UI, T_START, T_STOP)
    assert r.width_ui == pytest.approx(1 - 10 / 125, rel=0.005)
    assert r.spread_s == pytest.approx(10e-12, rel=0.01)
    assert r.height_v == pytest.approx(0.30, rel=0.01)   # the flat tops are wider than the jitter


def test_eye_width_with_one_sided_jitter_is_still_its_peak_to_peak():
    t = random_points()
    jit = alternating_jitter(N, 10e-12)
    jit[jit < 0] = 0.0                      # crossings at 0 and +5 ps: 5 ps p-p
    r = eye(t, trapezoid(t, levels(BITS, 0.15, -0.15), jitter=jit), UI, T_START, T_STOP)
    assert r.width_ui == pytest.approx(1 - 5 / 125, rel=0.005)


@pytest.mark.parametrize("offset, centre", [(40e-12, 102.5e-12), (100e-12, 37.5e-12), (0.0, 62.5e-12)])
def test_eye_centre_is_half_a_ui_from_the_crossings_modulo_ui(offset, centre):
    t = random_points()
    v = trapezoid(t, levels(BITS, 0.15, -0.15), offset=offset)
    r = eye(t, v, UI, T_START, T_STOP)
    assert r.centre_phase_s == pytest.approx(centre, abs=0.1e-12)
    assert r.height_v == pytest.approx(0.30, rel=0.01)


def test_crossings_are_the_known_transition_times():
    t = random_points()
    r = eye(t, trapezoid(t, levels(BITS, 0.15, -0.15)), UI, T_START, T_STOP)
    k = np.flatnonzero(np.diff(BITS)) + 1
    want = k * UI
    want = want[(want >= T_START) & (want <= T_STOP)]
    assert np.allclose(r.crossings_s, want, atol=1e-15, rtol=0)


def _closing(bits, hi, lo, closed_hi, closed_lo):
    """Per-bit levels with every isolated 1 at closed_hi and every isolated 0 at closed_lo."""
    lv = levels(bits, hi, lo)
    b = np.asarray(bits)
    iso = np.zeros(b.size, bool)
    iso[1:-1] = (b[1:-1] != b[:-2]) & (b[1:-1] != b[2:])
    lv[iso & (b == 1)] = closed_hi
    lv[iso & (b == 0)] = closed_lo
    return lv


@pytest.mark.parametrize("hi, lo, closed_hi, closed_lo, height", [
    (0.30, -0.20, 0.10, -0.20, 0.30),      # upper side closed: 0.10 - (-0.20)
    (0.30, -0.20, 0.30, -0.05, 0.35),      # lower side closed: 0.30 - (-0.05)
    (0.20, -0.30, 0.20, -0.10, 0.30),      # the same, rails the other way round
    (0.20, -0.30, 0.05, -0.30, 0.35),
    (0.30, -0.20, 0.30, -0.20, 0.50),      # no closing: the smaller rail sets nothing on its own
])
def test_unequal_rails_pick_the_worst_side(hi, lo, closed_hi, closed_lo, height):
    t = random_points()
    v = trapezoid(t, _closing(BITS, hi, lo, closed_hi, closed_lo), rise=20e-12)
    r = eye(t, v, UI, T_START, T_STOP)
    assert r.height_v == pytest.approx(height, rel=0.01)
    assert r.upper_min_v == pytest.approx(min(hi, closed_hi), rel=0.01)
    assert r.lower_max_v == pytest.approx(max(lo, closed_lo), rel=0.01)


def test_non_uniform_time_points_give_the_same_eye_as_uniform_ones():
    lv = levels(BITS, 0.15, -0.15)
    jit = alternating_jitter(N, 10e-12)
    tu, tr = uniform(1e-12), random_points(1e-12, seed=4)
    for make in (lambda t: trapezoid(t, lv, jitter=jit), lambda t: raised_cosine(t, lv)):
        ru = eye(tu, make(tu), UI, T_START, T_STOP)
        rr = eye(tr, make(tr), UI, T_START, T_STOP)
        assert rr.width_ui == pytest.approx(ru.width_ui, abs=1e-3)
        assert rr.height_v == pytest.approx(ru.height_v, rel=1e-3)
        assert rr.centre_phase_s == pytest.approx(ru.centre_phase_s, abs=0.1e-12)


def test_coarse_non_uniform_points_still_find_the_crossings_by_interpolation():
    # 5 ps mean step on 30 ps ramps: interpolated crossings stay exact.
    t = random_points(5e-12, seed=9)
    v = trapezoid(t, levels(BITS, 0.15, -0.15), jitter=alternating_jitter(N, 10e-12))
    assert eye(t, v, UI, T_START, T_STOP).width_ui == pytest.approx(0.92, rel=0.005)


def test_a_threshold_offset_is_honoured():
    t = random_points()
    v = 0.45 + trapezoid(t, levels(BITS, 0.1, -0.1))
    r = eye(t, v, UI, T_START, T_STOP, threshold=0.45)
    assert r.height_v == pytest.approx(0.2, rel=0.01)
    assert r.width_ui == pytest.approx(1.0, abs=0.005)


def test_an_eye_with_every_centre_on_one_side_is_reported_closed():
    t = random_points()
    v = 0.1 + 0.2 * np.sin(2 * np.pi * t / UI)
    r = eye(t, v, UI, T_START, T_STOP)
    assert not r.open
    assert r.height_v == 0.0


@pytest.mark.parametrize("garble", ["empty", "one point", "mismatch", "nan", "time back", "flat",
                                    "short window", "window outside", "reversed window", "ui"])
def test_garbled_waveforms_fail(garble):
    t = random_points()
    v = trapezoid(t, levels(BITS, 0.15, -0.15))
    ui, t0, t1 = UI, T_START, T_STOP
    if garble == "empty":
        t, v = np.array([]), np.array([])
    elif garble == "one point":
        t, v = t[:1], v[:1]
    elif garble == "mismatch":
        v = v[:-1]
    elif garble == "nan":
        v = v.copy()
        v[500] = np.nan
    elif garble == "time back":
        t = t.copy()
        t[500] = t[498]
    elif garble == "flat":
        v = np.full_like(t, 0.2)
    elif garble == "short window":
        t0, t1 = T_START, T_START + 4 * UI
    elif garble == "window outside":
        t1 = t[-1] + UI
    elif garble == "reversed window":
        t0, t1 = T_STOP, T_START
    elif garble == "ui":
        ui = 0.0
    with pytest.raises(EyeError):
        eye(t, v, ui, t0, t1)


# an ngspice waveform on the simulator's own time points --------------------------------------

CASES = Path(__file__).resolve().parent / "cases"
TAU = 50e-12                                 # R1 * C1 of tests/cases/eye_rc_prbs7.sp


def exact_rc(t_end=100 * UI, a=0.2, rise=20e-12):
    """The exact response of the deck's RC to its PWL source, on a 0.05 ps grid (V).

    For an input linear over each step, y' = (u - y)/tau has the closed-form step below."""
    bt, bv = [0.0], [levels(BITS[:1], a, -a)[0]]
    for k in range(1, N):
        if BITS[k] != BITS[k - 1]:
            bt += [k * UI - rise / 2, k * UI + rise / 2]
            bv += list(levels(BITS[k - 1:k + 1], a, -a))
    t = np.union1d(np.arange(0, t_end, 0.05e-12), bt)
    u = np.interp(t, bt, bv)
    y = np.empty_like(t)
    y[0] = u[0]
    for i in range(t.size - 1):
        h = t[i + 1] - t[i]
        s = (u[i + 1] - u[i]) / h
        y[i + 1] = u[i + 1] - TAU * s + (y[i] - u[i] + TAU * s) * np.exp(-h / TAU)
    return t, y


def test_eye_of_an_ngspice_rc_waveform_matches_the_exact_rc_response(tmp_path):
    deck = tmp_path / "eye_rc_prbs7.sp"
    shutil.copy(CASES / "eye_rc_prbs7.sp", deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0 and "skacq_run_complete" in done.stdout, done.stdout[-2000:]
    d = read_wrdata(tmp_path / "eye_rc_prbs7.txt")
    t, v = d["time"], d["v(out)"]
    assert np.ptp(np.diff(t)) > 1e-12           # the simulator's step is not uniform
    r = eye(t, v, UI, 2 * UI, 98 * UI)
    te, ye = exact_rc()
    want = eye(te, ye, UI, 2 * UI, 98 * UI)
    assert r.height_v == pytest.approx(want.height_v, rel=0.01)
    assert r.width_ui == pytest.approx(want.width_ui, abs=0.005)
    assert r.crossing_phase_s == pytest.approx(want.crossing_phase_s, abs=0.5e-12)
    # The RC closes the eye by inter-symbol interference: well under the 0.4 V of the source.
    assert 0.2 < r.height_v < 0.35


def test_eye_of_two_runs_is_the_eye_of_all_their_bits_in_either_order():
    t = random_points()
    small = trapezoid(t, levels(BITS, 0.10, -0.10))                     # 200 mV eye, no jitter
    wide = trapezoid(t, levels(BITS, 0.15, -0.15), jitter=alternating_jitter(N, 10e-12))  # 300 mV, 10 ps
    for runs in ([(t, small, T_START, T_STOP), (t, wide, T_START, T_STOP)],
                 [(t, wide, T_START, T_STOP), (t, small, T_START, T_STOP)]):
        r = eye_of_runs(runs, UI)
        assert r.height_v == pytest.approx(0.20, rel=0.01)               # the smaller run's height
        assert r.width_ui == pytest.approx(1 - 10 / 125, abs=0.005)      # the other run's jitter
    one = eye(t, wide, UI, T_START, T_STOP)
    halves = eye_of_runs([(t, wide, T_START, 60 * UI), (t, wide, 60 * UI, T_STOP)], UI)
    assert halves.height_v == pytest.approx(one.height_v, rel=1e-6)
    assert halves.width_ui == pytest.approx(one.width_ui, abs=1e-6)


def test_eye_of_runs_fails_on_no_run_or_a_garbled_one():
    t = random_points()
    good = (t, trapezoid(t, levels(BITS, 0.15, -0.15)), T_START, T_STOP)
    with pytest.raises(EyeError):
        eye_of_runs([], UI)
    with pytest.raises(EyeError):
        eye_of_runs([good, (t[:-3], good[1], T_START, T_STOP)], UI)
    with pytest.raises(EyeError):
        eye_of_runs([good, (t, good[1], T_STOP, T_START)], UI)


# ---- classing the centres by the bits sent (a labelled window) ---------------------------------

def test_a_labelled_eye_of_a_clean_pattern_is_the_unlabelled_one():
    t = random_points()
    v = trapezoid(t, levels(BITS, 0.15, -0.15))
    a = eye(t, v, UI, T_START, T_STOP)
    b = eye(t, v, UI, T_START, T_STOP, bits=BITS, t_bit0=0.0)
    assert b.height_v == pytest.approx(a.height_v, rel=1e-12) == pytest.approx(0.30, rel=0.01)
    assert b.width_ui == a.width_ui


def test_a_one_received_below_the_threshold_closes_the_labelled_eye_not_the_signed_one():
    t = random_points()
    lv = levels(BITS, 0.15, -0.15)
    k = int(np.flatnonzero(BITS[10:] == 1)[0]) + 10
    lv[k] = -0.05                                   # a one received at -50 mV
    v = trapezoid(t, lv)
    signed = eye(t, v, UI, T_START, T_STOP)
    sent = eye(t, v, UI, T_START, T_STOP, bits=BITS, t_bit0=0.0)
    assert signed.height_v == pytest.approx(0.15 + 0.05, rel=0.01)    # classed by sign: a zero
    assert sent.height_v == pytest.approx(-0.05 + 0.15, rel=0.01)     # classed by the bit sent
    assert sent.upper_min_v == pytest.approx(-0.05, rel=0.01)
    lv[k] = -0.30                                   # below every zero: closed
    r = eye(t, trapezoid(t, lv), UI, T_START, T_STOP, bits=BITS, t_bit0=0.0)
    assert not r.open and r.height_v == pytest.approx(-0.15, rel=0.01)


def test_labels_out_of_step_with_the_waveform_fail():
    t = random_points()
    v = trapezoid(t, levels(BITS, 0.15, -0.15))
    with pytest.raises(EyeError, match="out of step"):
        eye(t, v, UI, T_START, T_STOP, bits=BITS, t_bit0=0.5 * UI)
    # one whole bit late: in step, but classed by the wrong bits, so closed
    r = eye(t, v, UI, T_START, T_STOP, bits=np.roll(BITS, 1), t_bit0=0.0)
    assert not r.open
    with pytest.raises(EyeError, match="only bits"):
        eye(t, v, UI, T_START, T_STOP, bits=BITS[:50], t_bit0=0.0)
    with pytest.raises(EyeError, match="both bits and t_bit0"):
        eye(t, v, UI, T_START, T_STOP, bits=BITS)
    with pytest.raises(EyeError, match="every run"):
        eye_of_runs([(t, v, T_START, T_STOP), (t, v, T_START, T_STOP, BITS, 0.0)], UI)
    with pytest.raises(EyeError, match="0/1"):
        eye(t, v, UI, T_START, T_STOP, bits=np.full(BITS.size, 2), t_bit0=0.0)
