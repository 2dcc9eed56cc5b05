"""The bench transmitter: levels, edge times, 20-80 % time and pattern of its PWL sources, and
the swing that a matched load sees in ngspice."""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np
import pytest

from skacq import spice, tx
from skacq.prbs import prbs7

DELAY = 200e-12


def _edges(t, v):
    """(start, end, v_from, v_to) of each ramp of a PWL given by its corner points."""
    out = []
    for i in range(len(t) - 1):
        if v[i + 1] != v[i]:
            out.append((t[i], t[i + 1], v[i], v[i + 1]))
    return out


def _crossing(t0, t1, v0, v1, level):
    """Time at which the straight ramp (t0, v0)-(t1, v1) crosses level."""
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def test_levels_are_plus_and_minus_0p4_v_with_the_mid_level_first():
    b = tx.bits(127)
    t, v = tx.pwl_points(b, DELAY)
    assert t[0] == 0.0 and v[0] == 0.0 and v[1] == 0.0          # mid level until the first edge
    assert set(np.round(v[2:], 12)) == {-0.4, 0.4}
    assert np.ptp(v) == pytest.approx(0.8)                       # 0.8 Vpp EMF a leg


def test_edges_are_centred_on_bit_boundaries_and_take_20_ps_from_20_to_80_percent():
    b = tx.bits(127)
    t, v = tx.pwl_points(b, DELAY)
    starts = tx.bit_start_times(len(b), DELAY)
    full = [e for e in _edges(t, v) if abs(e[3] - e[2]) > 0.5]
    assert len(full) == int(np.sum(b[1:] != b[:-1]))           # one full edge per change of bit
    for t0, t1, v0, v1 in full:
        centre = 0.5 * (t0 + t1)
        k = int(round((centre - DELAY) / tx.UI))
        assert centre == pytest.approx(starts[k], abs=1e-15)     # on the boundary before bit k
        assert b[k] != b[k - 1]
        lo, hi = v0 + 0.2 * (v1 - v0), v0 + 0.8 * (v1 - v0)
        t2080 = _crossing(t0, t1, v0, v1, hi) - _crossing(t0, t1, v0, v1, lo)
        assert t2080 == pytest.approx(20e-12, abs=1e-16)
    # the first (half-swing) edge is centred on the first bit's start
    assert 0.5 * (t[1] + t[2]) == pytest.approx(DELAY, abs=1e-15)


def test_bit_k_occupies_delay_plus_k_ui():
    s = tx.bit_start_times(4, 1e-9, 100e-12)
    assert np.allclose(s, [1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9])


def _sampled(b, t, v, delay=DELAY, sign=+1):
    centres = tx.bit_start_times(len(b), delay) + tx.UI / 2
    return (sign * np.interp(centres, t, v) > 0).astype(np.uint8)


def test_bits_in_the_pwl_are_prbs7_from_seed_0x7f_and_a_wrong_pattern_is_caught():
    b = tx.bits(254)
    assert np.array_equal(b, prbs7(254, seed=0x7F))
    t, v = tx.pwl_points(b, DELAY)
    got = _sampled(b, t, v)
    assert np.array_equal(got, b)
    # negative controls: another polynomial, a shifted pattern, the other leg read as p
    assert np.sum(got != prbs7(254, taps=(7, 1))) > 20
    assert np.sum(got != np.roll(b, 1)) > 20
    tn, vn = tx.pwl_points(b, DELAY, sign=-1)
    assert np.array_equal(_sampled(b, tn, vn, sign=-1), b)
    assert np.sum(_sampled(b, tn, vn, sign=+1) == b) == 0


def test_the_n_leg_is_the_mirror_of_the_p_leg():
    b = tx.bits(60)
    tp, vp = tx.pwl_points(b, DELAY, sign=+1)
    tn, vn = tx.pwl_points(b, DELAY, sign=-1)
    assert np.array_equal(tp, tn) and np.array_equal(vp, -vn)


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        tx.pwl_points([0, 1, 2], DELAY)
    with pytest.raises(ValueError):
        tx.pwl_points([], DELAY)
    with pytest.raises(ValueError):
        tx.pwl_points([0, 1], 10e-12)                          # shorter than half a ramp
    with pytest.raises(ValueError):
        tx.pwl_points([0, 1], DELAY, sign=0)


def test_seeded_jitter_is_repeatable_and_moves_edges():
    b = tx.bits(127)
    a1 = tx.pwl_points(b, DELAY, rj_rms_s=1e-12, seed=3)[0]
    a2 = tx.pwl_points(b, DELAY, rj_rms_s=1e-12, seed=3)[0]
    a0 = tx.pwl_points(b, DELAY)[0]
    assert np.array_equal(a1, a2)
    assert 0 < np.abs(a1 - a0).max() < 6e-12


def test_netlist_drives_a_matched_load_with_800_mvppd_and_20_ps_edges(tmp_path):
    """ngspice: the transmitter into 50 ohm a leg (no channel): 0.4 Vpp a leg, 0.8 Vppd, edges of
    20 ps (20-80 %) at the bit boundaries, and the bits read back at the bit centres."""
    if not Path(os.environ.get("PDK_ROOT", "/nonexistent"), "asap7").exists():
        pytest.fail("PDK_ROOT is not set: skacq.spice.run needs it for its .spiceinit")
    n = 40
    b = tx.bits(n)
    text = tx.netlist(b, DELAY)
    for needed in ("txp", "txn", " tp ", " tn ", "Rtx_p txp_emf txp 50", "Ctx_p txp tp 1e-07"):
        assert needed in text
    deck = "\n".join([
        "tx into a matched load", text,
        "Rl_p tp 0 50", "Rl_n tn 0 50",
        ".control", "tran 0.2p 5.4n 0 0.2p",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {tmp_path / 'tx.txt'} v(tp) v(tn)",
        "echo skacq_run_complete", ".endc", ".end", ""])
    spice.run(deck, tmp_path, "tx")
    d = spice.read_wrdata(tmp_path / "tx.txt")
    t, vd = d["time"], d["v(tp)"] - d["v(tn)"]
    centres = tx.bit_start_times(n, DELAY) + tx.UI / 2
    at = np.interp(centres, t, vd)
    assert np.array_equal((at > 0).astype(np.uint8), b)
    assert np.abs(at[1:]).min() == pytest.approx(0.4, rel=0.01)     # +/-0.4 V differential
    assert np.abs(at[1:]).max() == pytest.approx(0.4, rel=0.01)     # 0.8 Vppd
    assert np.ptp(np.interp(centres, t, d["v(tp)"])[1:]) == pytest.approx(0.4, rel=0.01)
    # 20-80 % of each full edge on the load, by interpolation on the simulated points
    starts = tx.bit_start_times(n, DELAY)
    for k in np.flatnonzero(b[1:] != b[:-1]) + 1:
        w = (t > starts[k] - 30e-12) & (t < starts[k] + 30e-12)
        tt, vv = t[w], vd[w] * (1 if b[k] else -1)
        t20, t80 = np.interp(-0.24, vv, tt), np.interp(0.24, vv, tt)
        assert t80 - t20 == pytest.approx(20e-12, abs=0.3e-12)
        assert np.interp(0.0, vv, tt) == pytest.approx(starts[k], abs=0.3e-12)   # 50 % on the boundary
