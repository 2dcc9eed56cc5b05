"""The link model (skacq.link): known answers of each block, the loop's timing, garbled parameters.

Most tests use a clean front end (`_clean`): a pulse that is a 10 ps linear rise, a flat top of
A = 0.1 V for one UI, and a 10 ps fall, starting D = 1 ns after the bit's start. Its step response
is 2A times a 10 ps ramp, so each transmitted edge crosses zero exactly D + 5 ps after it starts at
the transmitter, and a sample inside the flat part sees exactly dc + A a_k.
"""
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from skacq import link, prbs

UI = 125e-12
A = 0.1
D = 1e-9
RAMP = 10e-12


def _ramp(x):
    return np.clip(x / RAMP, 0.0, 1.0)


def _clean(**kw) -> link.LinkParams:
    """Placeholder parameters with the clean front end, no noise, no offsets, no jitter (unless
    overridden)."""
    dt = 1e-12
    t0 = 0.8e-9
    tau = t0 + dt * np.arange(600)
    v = A * (_ramp(tau - D) - _ramp(tau - D - UI))
    base = dict(dt_s=dt, t0_s=t0, v=v, dc_v=0.0, noise_v_rms=0.0, sampler_sigma_v=0.0, rj_ui_rms=0.0,
                aperture_s=5e-12, din_delay_rise_s=20e-12, dinb_delay_rise_s=20e-12,
                dinb_delay_fall_s=20e-12)
    base.update(kw)
    return dataclasses.replace(link.placeholder_params(), **base)


CROSS = D + RAMP / 2          # a transmitted edge's zero crossing after its start, s


def _t_first(p: link.LinkParams, phase_ui: float, k0: int = 40) -> float:
    """The first cki edge that puts d0's sampling instant phase_ui into bit k0 (0 = its crossing)."""
    return k0 * UI + CROSS + phase_ui * UI - p.aperture_s


# ---- parameters ------------------------------------------------------------------------------

def test_params_round_trip_through_json():
    p = link.placeholder_params()
    q = link.LinkParams.from_json(p.to_json())
    assert np.array_equal(p.v, q.v) and np.array_equal(p.f_hz, q.f_hz)
    assert q.sw_capture == p.sw_capture and q.rj_ui_rms == p.rj_ui_rms and q.iq_s == p.iq_s


@pytest.mark.parametrize("field,value", [("noise_v_rms", float("nan")), ("aperture_s", float("inf")),
                                         ("dt_s", 0.0), ("noise_v_rms", -1e-3), ("duty", 1.01),
                                         ("duty", -0.1), ("iq_s", "62p"), ("vote_sign", 0.0),
                                         ("up_flags", 0.5), ("f_regular", np.ones((3, 255), bool))])
def test_garbled_scalar_parameters_fail(field, value):
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(link.placeholder_params(), **{field: value})


def test_a_ring_table_of_the_wrong_shape_or_with_nan_fails():
    p = link.placeholder_params()
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, f_hz=p.f_hz[:, :255])
    with pytest.raises(link.LinkParamsError, match=r"shape \(3, 256\)"):
        dataclasses.replace(p, f_hz=p.f_hz[1:])              # the two-band ring's table
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, f_hz=np.vstack([p.f_hz, p.f_hz[2:] + 1e9]))   # four bands
    bad = p.f_hz.copy()
    bad[1, 7] = np.nan
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, f_hz=bad)
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, f_hz="a table")


@pytest.mark.parametrize("band,code", [(0, 1), (1, 128), (2, 255)])
def test_a_ring_table_that_does_not_rise_with_the_code_is_taken_as_it_is(band, code):
    p = link.placeholder_params()
    flat = p.f_hz.copy()
    flat[band, code] = flat[band, code - 1]                  # one flat step
    assert np.array_equal(dataclasses.replace(p, f_hz=flat).f_hz, flat)
    down = p.f_hz.copy()
    down[band] = down[band][::-1]                            # the band falling with the code
    q = dataclasses.replace(p, f_hz=down)
    assert q.f_hz[band, 0] == p.f_hz[band, 255]              # the model runs on the falling band
    ring = link.Ring(q, 0.0, np.random.default_rng(1))
    assert ring.frequency(band, 0) > ring.frequency(band, 255)


def test_a_ring_table_with_codes_of_no_regular_clock_takes_0_there_only():
    p = link.placeholder_params()
    reg = np.ones((3, 256), bool)
    reg[0, :40] = False
    f = p.f_hz.copy()
    f[0, :40] = 0.0                                          # no clock at all there
    q = dataclasses.replace(p, f_hz=f, f_regular=reg)
    assert not q.clock_at(0, 39) and q.clock_at(0, 40) and q.clock_at(2, 0)
    assert link.LinkParams.from_json(q.to_json()).f_regular.tolist() == reg.tolist()
    f[0, 40] = 0.0                                           # a regular code must have a frequency
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, f_hz=f, f_regular=reg)
    f = p.f_hz.copy()
    f[1, 3] = -1e9
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, f_hz=f, f_regular=~np.zeros((3, 256), bool))
    assert dataclasses.replace(p, duty=0.0).clock_at(2, 100) is False      # a clock that never toggles
    assert dataclasses.replace(p, duty=1.0).clock_at(2, 100) is False


def test_a_period_at_a_code_with_no_regular_clock_stops_the_model_there():
    p = link.placeholder_params()
    reg = np.ones((3, 256), bool)
    reg[2, 10:20] = False
    lk = link.Link(dataclasses.replace(p, f_regular=reg), link.Tx(), seed=3)
    lk.word(9, 2, False)                                     # period 0 at code 9 sets code 9 next
    lk.word(10, 2, False)                                    # still code 9; code 10 set for the next
    with pytest.raises(link.NoClock, match="band 2 code 10") as e:
        lk.word(10, 2, False)
    assert (e.value.band, e.value.code) == (2, 10)
    lk0 = link.Link(dataclasses.replace(p, duty=1.0), link.Tx(), seed=3)
    with pytest.raises(link.NoClock, match="duty is 1"):
        lk0.word(100, 2, False)


def test_votes_of_the_other_sense_swap_up_and_dn_in_the_model():
    p = link.placeholder_params()
    a = link.Link(p, link.Tx(), seed=5)
    b = link.Link(dataclasses.replace(p, vote_sign=-1.0), link.Tx(), seed=5)
    wa = [a.word(100, 2, False) for _ in range(60)]
    wb = [b.word(100, 2, False) for _ in range(60)]
    assert sum(bin(w.up).count("1") + bin(w.dn).count("1") for w in wa) > 0
    assert [(w.up, w.dn) for w in wa] == [(w.dn, w.up) for w in wb]
    assert [w.data for w in wa] == [w.data for w in wb]


def test_a_window_that_closes_and_a_half_that_never_flags_give_no_pulse():
    p = link.placeholder_params()
    x = np.array([100e-12, 220e-12, 300e-12])
    assert link.fd_faster(x, np.array([90e-12]), np.array([230e-12])).size == 1
    assert link.fd_faster(x, np.array([90e-12]), np.array([80e-12])).size == 0   # the window closed
    q = dataclasses.replace(p, fdf_end_s=p.fdf_start_s - 5e-12, fdfq_end_s=p.fdfq_start_s - 5e-12)
    none = dataclasses.replace(p, up_flags=0.0, dn_flags=0.0, up_width_s=0.0, dn_width_s=0.0)
    for params in (q, none):
        lk = link.Link(params, link.Tx(ppm=-80000.0), seed=2)     # data 8 % slow: dn, and up if any
        words = [lk.word(100, 2, True) for _ in range(200)]
        assert sum(w.n_up_pulses for w in words) == 0
    assert sum(w.n_dn_pulses for w in words) == 0


def test_the_synthetic_three_band_table_has_its_ends_step_ratio_and_overlaps():
    f = link.synthetic_ring_table()
    assert f.shape == (3, 256)
    assert f[:, 0] == pytest.approx([1.60e9, 2.35e9, 3.35e9]) and f[:, 255] == pytest.approx([2.50e9, 3.55e9, 4.75e9])
    step = np.diff(f, axis=1)
    assert step[:, -1] / step[:, 0] == pytest.approx([1.5] * 3, rel=0.01)   # df/dc at 255 over at 0
    assert np.all(step > 0)
    for lo, hi in ((0, 1), (1, 2)):                          # overlap over the narrower band's range
        share = (f[lo, -1] - f[hi, 0]) / min(np.ptp(f[lo]), np.ptp(f[hi]))
        assert share == pytest.approx(1 / 6, abs=1e-3) and share >= 0.10
    g = link.synthetic_ring_table(((1e9, 2e9), (2e9, 3e9), (3e9, 4e9)), step_ratio=1.0)
    assert g[0, 51] == pytest.approx(1e9 + 1e9 * 51 / 255)          # ratio 1: a straight line
    with pytest.raises(link.LinkParamsError):
        link.synthetic_ring_table(((1e9, 2e9), (2e9, 3e9)))


def test_a_pulse_with_nan_or_of_the_wrong_rank_fails():
    p = link.placeholder_params()
    v = p.v.copy()
    v[3] = np.nan
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, v=v)
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, v=np.vstack([p.v, p.v]))


def test_sw_capture_needs_both_thresholds():
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(link.placeholder_params(), sw_capture={"capture_s": 15e-12})


CASES = Path(__file__).parent / "cases"


def test_a_parameter_file_of_the_json_form_loads_with_its_values():
    """tests/cases/link_params_short_pulse.json: an 8-sample pulse on a 31.25 ps grid from 1 ns."""
    q = link.LinkParams.from_json((CASES / "link_params_short_pulse.json").read_text())
    assert q.v == pytest.approx([0.0, 0.01, 0.06, 0.1, 0.06, 0.02, 0.005, 0.0])
    assert (q.dt_s, q.t0_s) == (31.25e-12, 1e-9)
    assert q.f_hz.shape == (3, 256) and q.f_hz[2, 59] == 3.764e9 + 4.0e6 * 59
    assert q.f_hz[0, 0] == 1.6e9 and q.f_hz[1, 255] == 2.35e9 + 4.7e6 * 255
    lk = link.Link(q, link.Tx("prbs7"), seed=1)            # a coarse grid is refined and runs
    assert lk.fe.dt_m == pytest.approx(31.25e-12 / 32)
    assert lk.word(59, 2, True).bits_compared == 16


@pytest.mark.parametrize("name,match", [("link_params_nan_noise.json", "noise_v_rms"),
                                        ("link_params_no_iq.json", "missing")])
def test_a_garbled_parameter_file_fails(name, match):
    with pytest.raises(link.LinkParamsError, match=match):
        link.LinkParams.from_json((CASES / name).read_text())


def test_json_with_a_missing_or_unknown_field_fails():
    d = json.loads(link.placeholder_params().to_json())
    missing = dict(d)
    del missing["fds_lead_s"]
    with pytest.raises(link.LinkParamsError, match="missing"):
        link.LinkParams.from_json(json.dumps(missing))
    extra = dict(d, fds_lead_ps=6)
    with pytest.raises(link.LinkParamsError, match="unknown"):
        link.LinkParams.from_json(json.dumps(extra))
    with pytest.raises(link.LinkParamsError):
        link.LinkParams.from_json("{not json")


# ---- transmitter -----------------------------------------------------------------------------

def test_a_ppm_offset_moves_bit_k_to_k_ui_over_one_plus_ppm():
    tx = link.Tx("prbs7", ppm=1000.0)
    k = np.array([0, 1, 1000, 100000])
    assert np.allclose(tx.edge_times(k), k * UI / 1.001, rtol=0, atol=1e-18)
    # 1000 ppm fast: bit 1000 starts 0.999 UI early
    assert (1000 * UI - tx.edge_times(1000)) / UI == pytest.approx(1000 * (1 - 1 / 1.001), rel=1e-9)
    assert link.Tx("prbs7", ppm=-500.0).edge_times(2000) == pytest.approx(2000 * UI / (1 - 5e-4), rel=1e-12)


def test_sinusoidal_jitter_has_its_peak_to_peak_amplitude_and_frequency():
    tx = link.Tx("prbs7", sj_uipp=0.4, sj_hz=5e6)
    k = np.arange(16000)                                   # 2 us: ten periods of 5 MHz
    dev = (tx.edge_times(k) - k * UI) / UI
    assert np.ptp(dev) == pytest.approx(0.4, rel=1e-4)
    assert np.mean(dev) == pytest.approx(0.0, abs=1e-3)
    rising = np.flatnonzero((dev[:-1] < 0) & (dev[1:] >= 0))
    assert np.diff(rising) * UI == pytest.approx(np.full(rising.size - 1, 200e-9), abs=UI)


def test_the_phase_shifts_every_edge_by_its_fraction_of_a_ui():
    assert link.Tx("prbs7", phase_ui=0.25).edge_times(8) == pytest.approx(8.25 * UI, abs=1e-18)


def test_tx_sends_prbs7_and_prbs31_from_their_seeds():
    assert np.array_equal(link.Tx("prbs7").bits(0, 300), prbs.prbs7(300))
    assert np.array_equal(link.Tx("prbs31").bits(5000, 9100), prbs.prbs31(9100)[5000:])
    with pytest.raises(ValueError):
        link.Tx("prbs9")


def test_a_gap_sends_zeros_for_the_bits_that_start_inside_it_and_the_pattern_goes_on_after():
    full = prbs.prbs31(4000)
    tx = link.Tx("prbs31", ppm=1000.0, phase_ui=0.5, gap_s=(1000 * UI, 2000 * UI))
    # bits k with t0_k = (k + 0.5) UI / 1.001 in [1000 UI, 2000 UI): k = 1001 .. 2001
    k0, k1 = 1001, 2002
    assert (k0 + 0.5) / 1.001 >= 1000 > (k0 - 0.5) / 1.001 and (k1 - 0.5) / 1.001 < 2000 <= (k1 + 0.5) / 1.001
    b = tx.bits(0, 4000)
    assert np.array_equal(b[:k0], full[:k0]) and np.array_equal(b[k1:], full[k1:])
    assert not b[k0:k1].any() and full[k0:k1].any()
    # asked for in pieces, across the gap's ends, the same bits
    assert np.array_equal(np.concatenate([tx.bits(0, 1500), tx.bits(1500, 2100), tx.bits(2100, 4000)]), b)
    # a fixed pattern of ones with a gap: zeros only inside it
    ones = link.Tx(np.ones(8), gap_s=(10 * UI, 20 * UI)).bits(0, 40)
    assert ones.tolist() == [1] * 10 + [0] * 10 + [1] * 20
    # with no gap the pattern's own bits; the cache is not written over by a gap
    assert np.array_equal(link.Tx("prbs31").bits(0, 4000), full)
    assert np.array_equal(tx.bits(k0, k1), np.zeros(k1 - k0))
    assert tx._bits[k0:k1].any()


@pytest.mark.parametrize("gap", [(2e-9, 1e-9), (-1e-9, 1e-9), (0.0, float("nan")), (1e-9,), "ab", 5.0])
def test_a_garbled_gap_fails(gap):
    with pytest.raises(ValueError):
        link.Tx("prbs7", gap_s=gap)


def test_a_link_sends_no_votes_and_no_flags_in_a_gap_and_both_again_after():
    p = link.placeholder_params()
    tx = link.Tx("prbs7", gap_s=(40e-9, 80e-9))
    lk = link.Link(p, tx, seed=3)
    band, code = 2, 131                                   # about 4 GHz on the synthetic table
    words = [lk.word(code, band, True) for _ in range(60)]
    quiet = [w for w in words if 50e-9 < w.t_s < 80e-9]   # the line settled low (the channel's delay)
    assert len(quiet) >= 8
    assert all(w.up == 0 and w.dn == 0 and not w.fd_up and not w.fd_dn and w.data == 0 for w in quiet)
    before = [w for w in words if w.t_s < 38e-9]
    after = [w for w in words if w.t_s > 95e-9]
    assert all(w.up | w.dn for w in before[2:]) and all(w.up | w.dn for w in after)


# ---- front end -------------------------------------------------------------------------------

def _one_cursor_params(h=0.05, j=300):
    """A pulse with a single cursor: h at sample j (a 2 dt wide triangle), zero elsewhere."""
    p = link.placeholder_params()
    v = np.zeros(800)
    v[j] = h
    return dataclasses.replace(p, v=v, dt_s=1e-12, t0_s=1e-9, dc_v=0.02)


def test_a_pulse_with_one_cursor_gives_its_amplitude_at_its_instant_for_each_bit():
    p = _one_cursor_params()
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0])
    t_c = p.t0_s + 300 * p.dt_s                             # the cursor, after each bit's start
    t = t_c + UI * np.arange(bits.size)
    v = link.slicer_waveform(p, bits, 0.0, t)
    assert v == pytest.approx(0.02 + 0.05 * (2 * bits - 1), abs=1e-12)
    between = link.slicer_waveform(p, bits, 0.0, t + UI / 2)
    assert between == pytest.approx(np.full(bits.size, 0.02), abs=1e-12)


def test_the_step_response_reproduces_the_sum_of_pulses_at_the_measured_rate():
    p = link.placeholder_params()
    bits = prbs.prbs7(300)
    t = np.linspace(0.0, 36e-9, 4001) + 0.3e-12
    v = link.slicer_waveform(p, bits, 0.0, t)
    grid = p.t0_s + p.dt_s * np.arange(p.v.size)
    a = 2.0 * bits - 1.0
    direct = p.dc_v + sum(a[k] * np.interp(t - k * UI, grid, p.v, left=0.0, right=0.0) for k in range(bits.size))
    # past the last bit the model holds its level; compare while the pattern lasts
    keep = t < 300 * UI + p.t0_s
    assert np.max(np.abs(v - direct)[keep]) < 1e-12


def test_a_late_edge_moves_only_its_own_transition():
    """Bit 5 starting 20 ps late shifts its rising crossing by 20 ps and nothing else."""
    p = _clean()
    bits = np.array([0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0])
    t_e = UI * np.arange(bits.size)
    t_late = t_e.copy()
    t_late[5] += 20e-12
    t = np.arange(0.0, 3e-9, 0.25e-12)
    from skacq import eye
    x0 = eye.crossings(t, link.slicer_waveform(p, bits, t_e, t))
    x1 = eye.crossings(t, link.slicer_waveform(p, bits, t_late, t))
    assert x0[-2:] == pytest.approx([5 * UI + CROSS, 8 * UI + CROSS], abs=0.01e-12)
    assert x1[-2:] == pytest.approx([5 * UI + CROSS + 20e-12, 8 * UI + CROSS], abs=0.01e-12)


def test_slicer_waveform_refuses_garbled_bits_and_times():
    p = _clean()
    with pytest.raises(ValueError):
        link.slicer_waveform(p, [0, 1, 2], 0.0, np.linspace(0, 1e-9, 10))
    with pytest.raises(ValueError):
        link.slicer_waveform(p, [0, 1, 1], [0.0, 2 * UI, UI], np.linspace(0, 1e-9, 10))
    with pytest.raises(ValueError):
        link.slicer_waveform(p, [0, 1, 1], 0.0, np.array([0.0, np.nan]))


# ---- samplers, votes, words ------------------------------------------------------------------

def test_votes_follow_the_bbpd_equations_in_each_case():
    # d0 d1 e0 e1 d0_next -> upe dne upo dno
    cases = {(0, 1, 1, 1, 1): (1, 0, 0, 0), (0, 1, 0, 1, 1): (0, 1, 0, 0),
             (1, 1, 0, 0, 0): (0, 0, 1, 0), (1, 1, 0, 1, 0): (0, 0, 0, 1),
             (1, 0, 0, 1, 1): (1, 0, 1, 0), (1, 0, 1, 0, 1): (0, 1, 0, 1),
             (1, 1, 0, 0, 1): (0, 0, 0, 0), (0, 0, 1, 1, 1): (0, 0, 1, 0)}
    for (d0, d1, e0, e1, dn_), want in cases.items():
        assert link.votes(d0, d1, e0, e1, dn_) == want
    # the packed form (one period a bit) gives the same votes bit by bit
    keys = list(cases)
    pack = [sum(k[i] << j for j, k in enumerate(keys)) for i in range(5)]
    got = link.votes(*pack, mask=(1 << len(keys)) - 1)
    for j, k in enumerate(keys):
        assert tuple((g >> j) & 1 for g in got) == cases[k]


def test_deserialise_puts_d0_on_even_bits_and_the_oldest_first():
    d0 = np.array([1, 0, 0, 0, 0, 0, 0, 1])
    d1 = np.array([0, 0, 0, 0, 0, 0, 0, 0])
    data, up, dn = link.deserialise(d0, d1, d1, d1, d0, d1)
    assert data == (1 << 0) | (1 << 14)
    assert up == (1 << 1) | (1 << 15) and dn == 0


def _run(p, tx, n, phase_ui, **kw):
    lk = link.Link(p, tx, seed=1, t_first_s=_t_first(p, phase_ui), clock_hz=4e9, **kw)
    return lk, [lk.word(0, 0, False) for _ in range(n)]


def test_a_clock_known_late_votes_up_and_one_known_early_votes_dn():
    p = _clean()
    _, late = _run(p, link.Tx("prbs7"), 20, 0.5 + 0.3)
    _, early = _run(p, link.Tx("prbs7"), 20, 0.5 - 0.3)
    n_up_late = sum(bin(w.up).count("1") for w in late[1:])
    n_dn_late = sum(bin(w.dn).count("1") for w in late[1:])
    n_up_early = sum(bin(w.up).count("1") for w in early[1:])
    n_dn_early = sum(bin(w.dn).count("1") for w in early[1:])
    assert n_up_late > 100 and n_dn_late == 0
    assert n_dn_early > 100 and n_up_early == 0
    assert sum(w.bit_errors for w in late + early) == 0


def test_the_word_holds_the_bits_sent_oldest_first_and_the_votes_one_period_behind():
    p = _clean()
    _, ws = _run(p, link.Tx("prbs7"), 12, 0.5 + 0.3)       # late: every transition votes up
    stream = np.array([(w.data >> i) & 1 for w in ws for i in range(16)])
    sent = prbs.prbs7(2000)
    k0 = 40                                                # data0 of word 0 is bit 40
    assert np.array_equal(stream, sent[k0:k0 + stream.size])
    assert all(w.sent == w.data for w in ws)
    for n, w in enumerate(ws[1:], start=1):
        for i in range(16):                                # up(i): the edge before stream[16n+i-1]
            want = stream[16 * n + i - 2] ^ stream[16 * n + i - 1]
            assert (w.up >> i) & 1 == want, (n, i)


def test_a_sample_on_the_flat_top_has_the_pulse_amplitude_as_its_margin():
    p = _clean(sampler_sigma_v=0.0)
    _, ws = _run(p, link.Tx("prbs7"), 5, 0.5)
    m = np.concatenate([w.margins_v for w in ws])
    assert m == pytest.approx(np.full(m.size, A), abs=1e-12)


def test_sampler_offsets_are_drawn_once_per_link_from_their_sigma_with_a_fixed_seed():
    p = _clean(sampler_sigma_v=12e-3)
    offs = np.array([link.Link(p, link.Tx("prbs7"), seed=s).offsets_v for s in range(400)])
    assert offs.std() == pytest.approx(12e-3, rel=0.06)
    assert np.array_equal(link.Link(p, link.Tx("prbs7"), seed=7).offsets_v,
                          link.Link(p, link.Tx("prbs7"), seed=7).offsets_v)


def test_noise_errors_match_the_error_probability_estimate():
    """Noise of A/2 rms on a flat eye of +-A: each sample errs with Q(2) = 0.02275."""
    p = _clean(noise_v_rms=A / 2)
    _, ws = _run(p, link.Tx("prbs31"), 1500, 0.5)
    n = sum(w.bits_compared for w in ws)
    errs = sum(w.bit_errors for w in ws)
    q2 = 0.5 * math.erfc(2 / math.sqrt(2))
    assert link.ber_estimate(ws) == pytest.approx(q2, rel=1e-9)
    assert errs / n == pytest.approx(q2, rel=4 * math.sqrt(1 / (q2 * n)))


def test_error_probability_known_answers():
    # noise 3 mV and slope * jitter 4 mV make sigma 5 mV
    assert link.error_probability(0.005, 0.0, 3e-3, 4e9, 1e-12) == pytest.approx(0.158655, rel=1e-5)
    assert link.error_probability(0.0, 0.0, 1e-3, 0.0, 0.0) == pytest.approx(0.5)
    # an offset is taken from the voltage: 12 mV above an offset of 2 mV is 10 mV of margin
    assert link.error_probability(0.012, 0.002, 5e-3, 0.0, 0.0) == pytest.approx(0.02275, rel=1e-3)
    # the bit sent signs the margin: the wrong side is 1 - Q
    assert link.error_probability(-0.005, 0.0, 5e-3, 0.0, 0.0, sent=1) == pytest.approx(1 - 0.158655, rel=1e-5)
    assert link.error_probability(-0.005, 0.0, 5e-3, 0.0, 0.0, sent=0) == pytest.approx(0.158655, rel=1e-5)
    with pytest.raises(ValueError):
        link.error_probability(np.nan, 0.0, 1e-3, 0.0, 0.0)
    with pytest.raises(ValueError):
        link.error_probability(0.01, 0.0, -1e-3, 0.0, 0.0)


def test_a_clock_off_the_data_rate_slips_bits():
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7", ppm=2000.0), seed=1, t_first_s=_t_first(p, 0.5), clock_hz=4e9)
    ws = [lk.word(0, 0, False) for _ in range(200)]       # 2000 ppm over 3200 bits: 6.4 bits
    assert sum(w.slips for w in ws) == pytest.approx(6.4, abs=1.5)


# ---- ring ------------------------------------------------------------------------------------

def test_the_ring_runs_at_its_table_frequency_and_a_code_takes_effect_one_word_later():
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7"), seed=1)
    w0 = lk.word(10, 1, False)                 # sets period 0 (the reset values) and period 1
    w1 = lk.word(200, 0, False)                # period 2 on: band 0 code 200
    w2 = lk.word(200, 0, False)
    w3 = lk.word(200, 0, False)
    assert w0.f_ck_hz == w1.f_ck_hz == p.f_hz[1, 10]
    assert w2.f_ck_hz == w3.f_ck_hz == p.f_hz[0, 200]
    assert (w1.t_s - w0.t_s) == pytest.approx(8 / p.f_hz[1, 10], abs=1e-16)
    assert (w3.t_s - w2.t_s) == pytest.approx(8 / p.f_hz[0, 200], abs=1e-16)
    assert w1.t_read_s == pytest.approx(w2.t_s, abs=1e-16) and w2.t_read_s == pytest.approx(w3.t_s, abs=1e-16)
    with pytest.raises(ValueError):
        lk.word(256, 0, False)
    with pytest.raises(ValueError):
        lk.word(3, 3, False)                   # band 3 is never driven
    with pytest.raises(ValueError):
        lk.word(3, -1, False)


def test_each_of_the_three_bands_runs_at_its_own_table_frequency():
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7"), seed=1)
    got = []
    for band in (2, 0, 1, 2):
        lk.word(77, band, False)
        got.append(lk.word(77, band, False).f_ck_hz)         # the setting of the call before
    assert got == [p.f_hz[2, 77], p.f_hz[0, 77], p.f_hz[1, 77], p.f_hz[2, 77]]
    assert len(set(got[:3])) == 3


def test_data0_is_sampled_16_ui_before_the_edge_after_which_the_word_stands_and_read_32_later():
    """The latency the lane counts: data0's sampling instant to the edge of the read is 32 UI and
    the clk_word delay (at 4 GHz)."""
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7"), seed=1, t_first_s=1e-9, clock_hz=4e9)
    w = lk.word(0, 0, False)
    t_data0 = 1e-9 + p.aperture_s
    assert (w.t_s - t_data0) == pytest.approx(16 * UI + p.clk_word_delay_s - p.aperture_s, abs=1e-16)
    assert (w.t_read_s - t_data0) == pytest.approx(32 * UI + p.clk_word_delay_s - p.aperture_s, abs=1e-16)


def test_the_clock_edges_carry_the_stated_random_jitter():
    p = _clean(rj_ui_rms=0.02)
    ring = link.Ring(p, 0.0, np.random.default_rng(5))
    dev = []
    for _ in range(500):
        ck = ring.period(4e9)
        nominal = ck["c_nom"][:-1] + np.array([[0.0], [125e-12], [p.iq_s], [p.iq_s + 125e-12]])
        dev.append(ck["edges"] - nominal)
    dev = np.array(dev)
    assert dev.std() == pytest.approx(0.02 * UI, rel=0.04)
    assert abs(dev.mean()) < 0.1 * 0.02 * UI
    assert np.corrcoef(dev[:, 0, :].ravel(), dev[:, 1, :].ravel())[0, 1] == pytest.approx(0.0, abs=0.1)


def test_ckq_lies_a_fixed_share_of_the_period_after_cki_at_any_frequency():
    p = _clean(rj_ui_rms=0.0)
    for f, iq in ((4e9, p.iq_s), (2e9, 2 * p.iq_s), (3e9, p.iq_s * 4 / 3)):
        ck = link.Ring(p, 0.0, np.random.default_rng(1)).period(f)
        T = 1 / f
        assert ck["edges"][2] - ck["edges"][0] == pytest.approx(np.full(8, iq), abs=1e-18)
        assert ck["edges"][3] - ck["edges"][2] == pytest.approx(np.full(8, T / 2), abs=1e-18)
    assert p.iq_s == pytest.approx(62.5e-12)            # a quarter of 250 ps: at 2 GHz, 125 ps


# ---- frequency detector ----------------------------------------------------------------------

def test_fd_faster_flags_a_lone_bit_inside_the_window_and_not_one_1_ps_too_wide():
    ws, we = np.array([16e-12]), np.array([136e-12])
    inside = np.array([16e-12, 136e-12])
    assert link.fd_faster(inside, ws, we) == pytest.approx([136e-12])
    wide = np.array([15.5e-12, 136.5e-12])                 # 1 ps wider, centred on the window
    assert link.fd_faster(wide, ws, we).size == 0
    late = np.array([20e-12, 136.5e-12])                   # narrower, but ends outside
    assert link.fd_faster(late, ws, we).size == 0
    assert link.fd_faster(np.array([40e-12, 153e-12, 400e-12]), ws, we).size == 0


def test_fd_slower_flags_a_one_that_encloses_the_clock_pulse_with_its_lead_and_lag():
    rise, fall = np.array([100e-12]), np.array([225e-12])
    x = np.array([94e-12, 226e-12])
    r = np.array([True, False])
    assert link.fd_slower(x, r, rise, fall, 6e-12, 1e-12) == pytest.approx([225e-12])
    assert link.fd_slower(np.array([94.5e-12, 226e-12]), r, rise, fall, 6e-12, 1e-12).size == 0
    assert link.fd_slower(np.array([94e-12, 225.5e-12]), r, rise, fall, 6e-12, 1e-12).size == 0
    assert link.fd_slower(x, ~r, rise, fall, 6e-12, 1e-12).size == 0   # a '0' encloses nothing


def test_fd_sw_reads_a_pulse_in_the_word_of_its_start_and_in_one_word_only():
    cap = {"capture_s": 47e-12, "clear_end_s": 47e-12}
    # word presented at the edge at 2 ns, the one before at 0 ns
    assert link.fd_sw_flags([(1.0e-9, 1.06e-9)], 0.0, 2e-9, cap)
    assert link.fd_sw_flags([(2.046e-9, 2.1e-9)], 0.0, 2e-9, cap)         # starts before the boundary
    assert not link.fd_sw_flags([(2.048e-9, 2.1e-9)], 0.0, 2e-9, cap)     # after it: the next word
    assert link.fd_sw_flags([(2.048e-9, 2.1e-9)], 2e-9, 4e-9, cap)        # ... which reads it
    spans = [(0.040e-9, 0.100e-9)]                                         # spans the boundary at 47 ps
    assert link.fd_sw_flags(spans, -2e-9, 0.0, cap) and not link.fd_sw_flags(spans, 0.0, 2e-9, cap)


def test_fd_sw_loses_a_pulse_that_starts_between_capture_and_clear_end():
    """The old cell's fault, as the rule models it: capture at 15 ps, clear until 48 ps."""
    cap = {"capture_s": 15e-12, "clear_end_s": 48e-12}
    lost = [(0.030e-9, 0.090e-9)]
    assert not link.fd_sw_flags(lost, -2e-9, 0.0, cap) and not link.fd_sw_flags(lost, 0.0, 2e-9, cap)
    assert link.fd_sw_flags([(0.050e-9, 0.1e-9)], 0.0, 2e-9, cap)


def _lone_bit_rate(f_bit, w_fdf, t_ck, iq):
    """Ideal up rate (per s) of a clean PRBS7: 32 lone bits in 127, each of width 1/f_bit fits in
    the cki or the ckq window (w_fdf long, iq apart) over a share of clock phases."""
    w = 1.0 / f_bit
    fit = max(0.0, w_fdf - w)
    share = (2 * fit - max(0.0, fit - iq)) / t_ck if fit < iq else min(1.0, (fit + iq) / t_ck)
    return f_bit * 32 / 127 * share


def test_the_model_up_rate_of_a_clean_front_end_is_the_lone_bit_fit_rate():
    p = _clean()
    # 10.37 % fast: not a ratio of small integers to the clock, so the lone bits meet the windows
    # at phases spread over the clock period
    r = link.fd_flag_rates(p, [-10.0, 0.0, 10.37], bits=32000)
    want = _lone_bit_rate(8.8296e9, p.fdf_end_s - p.fdf_start_s, 250e-12, p.iq_s) * 1e-9
    assert want == pytest.approx(0.120, abs=0.002)
    assert r["up_per_ns"][2] == pytest.approx(want, rel=0.15)
    assert r["up_per_ns"][0] == 0.0 and r["up_per_ns"][1] == 0.0
    assert r["dn_per_ns"][0] > 0.5                          # long runs flag dn at any rate near lock
    assert r["fd_dn_per_word"][2] < r["fd_dn_per_word_sw_unset"][2]   # SW masks dn after the first up


def test_clock_phases_average_out_a_commensurate_offset():
    """At exactly 10 % fast PRBS7 meets 11 clock phases (127 bits are 635/11 cki periods); eight
    starting phases 31.25 ps apart spread them over the period."""
    p = _clean()
    want = _lone_bit_rate(8.8e9, p.fdf_end_s - p.fdf_start_s, 250e-12, p.iq_s) * 1e-9
    assert want == pytest.approx(0.113, abs=0.002)
    one = link.fd_flag_rates(p, [10.0], bits=8000)
    eight = link.fd_flag_rates(p, [10.0], bits=8000, phases=8)
    assert eight["up_per_ns"][0] == pytest.approx(want, rel=0.15)
    assert abs(one["up_per_ns"][0] / want - 1) > 0.3
    assert eight["ns"] == 8 * one["ns"]


def test_sw_masks_dn_after_the_first_up_until_fd_en_falls():
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7", ppm=1e5), seed=1, clock_hz=4e9)
    ws = [lk.word(0, 0, True) for _ in range(120)]
    first_up = next(i for i, w in enumerate(ws) if w.fd_up)
    assert any(w.fd_dn for w in ws[:first_up])
    assert not any(w.fd_dn for w in ws[first_up + 2:])     # dn pulses from before the up may land
    assert sum(w.n_dn_pulses for w in ws[first_up + 2:]) > 50   # fd_slower still fires: masked
    ws += [lk.word(0, 0, False) for _ in range(3)]          # fd_en low clears SW and both halves
    assert not any(w.fd_up or w.fd_dn for w in ws[-1:])
    assert lk._t_sw is None
    again = [lk.word(0, 0, True) for _ in range(10)]
    assert any(w.n_up_pulses for w in again) and any(w.fd_up for w in again)


def test_without_an_up_sw_stays_clear_and_dn_is_read_in_nearly_every_word():
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7", ppm=-1e5), seed=1, clock_hz=4e9)
    ws = [lk.word(0, 0, True) for _ in range(100)]
    assert not any(w.fd_up for w in ws) and lk._t_sw is None
    assert sum(w.fd_dn for w in ws[1:]) >= 90


def test_fd_en_low_gives_no_flags():
    p = _clean()
    lk = link.Link(p, link.Tx("prbs7", ppm=1e5), seed=1, clock_hz=4e9)
    ws = [lk.word(0, 0, False) for _ in range(60)]
    assert not any(w.fd_up or w.fd_dn for w in ws)
    assert all(w.n_up_pulses == 0 and w.n_dn_pulses == 0 for w in ws)


def test_fd_flag_rates_refuses_a_garbled_run():
    with pytest.raises(ValueError):
        link.fd_flag_rates(_clean(), [float("nan")])
    with pytest.raises(ValueError):
        link.fd_flag_rates(_clean(), [], bits=1000)
    with pytest.raises(ValueError):
        link.fd_flag_rates(_clean(), [1.0], bits=16)
    with pytest.raises(ValueError):
        link.fd_flag_rates(_clean(), [1.0], phases=0)


def test_a_coarse_pulse_grid_is_refined_by_cubic_interpolation_through_its_points():
    """A Gaussian bit response on the front end fit's grid (UI/32 = 3.9 ps): the model passes
    through the grid's sums and, between them, stays within 0.05 % of the peak of the response
    that a 0.1 ps grid gives (linear interpolation of the coarse grid misses by about 10 times
    more)."""
    def gauss(tau):
        return 0.1 * np.exp(-0.5 * ((tau - 1.5e-9) / 40e-12) ** 2)
    dt = UI / 32
    coarse = dataclasses.replace(link.placeholder_params(), dt_s=dt, t0_s=1e-9, v=gauss(1e-9 + dt * np.arange(320)))
    fine = dataclasses.replace(coarse, dt_s=0.1e-12, v=gauss(1e-9 + 0.1e-12 * np.arange(12500)))
    bits = prbs.prbs7(40)
    on_grid = 1e-9 + 40 * UI + dt * np.arange(64)
    assert link.slicer_waveform(coarse, bits, 0.0, on_grid) == pytest.approx(
        link.slicer_waveform(fine, bits, 0.0, on_grid), abs=1e-7)
    t = 1e-9 + 40 * UI + np.linspace(0, 4 * UI, 997)
    err = np.max(np.abs(link.slicer_waveform(coarse, bits, 0.0, t) - link.slicer_waveform(fine, bits, 0.0, t)))
    assert err < 0.0005 * 0.1
    grid = 1e-9 + dt * np.arange(320)
    a = 2.0 * bits - 1.0
    linear = sum(a[k] * np.interp(t - k * UI, grid, coarse.v, left=0, right=0) for k in range(40))
    assert np.max(np.abs(linear - link.slicer_waveform(fine, bits, 0.0, t))) > 5 * err


def test_a_pulse_of_the_wrong_sign_fails():
    p = link.placeholder_params()
    with pytest.raises(link.LinkParamsError):
        link.FrontEnd(dataclasses.replace(p, v=-p.v))


class _StubFrontEnd:
    """A front end whose v(t) rises through zero 40 ps after x0 = t_edge[1] + tau_x from a nearly flat
    -61 mV at x0 itself (Newton's first step would leave by 60 ns); it refuses instants outside
    x0 +- 0.6 UI (the bits' reach), as FrontEnd.voltage refuses instants past its bits."""
    tau_x = 1e-9

    def __init__(self, x0):
        self.x0 = x0
        self.pts_t = x0 + np.array([-100e-12, 5e-12, 40e-12, 100e-12])
        self.pts_v = np.array([-0.0611, -0.061, 0.0, 0.1])

    def voltage(self, t, t_edge, a, da, from_start, with_slope=False):
        t = np.asarray(t, dtype=float)
        if np.any(np.abs(t - self.x0) > 0.6 * UI):
            raise ValueError("instant outside the bits given")
        v = np.interp(t, self.pts_t, self.pts_v)
        dv = (np.interp(t + 1e-15, self.pts_t, self.pts_v) - np.interp(t - 1e-15, self.pts_t, self.pts_v)) / 2e-15
        return (v, dv) if with_slope else v


def test_a_din_edge_where_newton_would_leave_its_bracket_is_found_by_the_bracket():
    t_edge = np.array([0.0, UI, 2 * UI])
    a = np.array([-1.0, 1.0, 1.0])
    fe = _StubFrontEnd(UI + _StubFrontEnd.tau_x)
    p = _clean(din_delay_rise_s=20e-12)
    x, rising = link.din_edges(fe, t_edge, a, link.half_steps(a, True), True, np.array([1]), p, UI)
    assert rising.tolist() == [True]
    assert x[0] == pytest.approx(fe.x0 + 40e-12 + 20e-12, abs=0.01e-12)


def test_the_fd_faster_window_widens_as_the_clock_slows():
    """The window ends on the clock's fall (fd_faster.sp): 8 Gb/s data flag up against a clock
    10 % slow, at the lone-bit fit rate of the widened window, and not against 4 GHz."""
    p = _clean()
    t_ck = 1 / 3.6e9
    width = (p.fdf_end_s - p.fdf_start_s) + p.duty * (t_ck - p.fd_period_s)
    assert width == pytest.approx(120e-12 + 0.5 * (t_ck - 250e-12))
    # 8.02 Gb/s against 3.6 GHz (not the exact ratio 10/9, which meets few clock phases)
    slow = link.fd_flag_rates(p, [(8.02e9 / 7.2e9 - 1) * 100], bits=32000, clock_hz=3.6e9)
    want = _lone_bit_rate(8.02e9, width, t_ck, p.iq_s) * 1e-9
    assert want > 0.05
    assert slow["up_per_ns"][0] == pytest.approx(want, rel=0.2)
    assert link.fd_flag_rates(p, [0.0], bits=32000, clock_hz=4e9)["up_per_ns"][0] == 0.0


def test_fd_slower_takes_a_data_rise_on_dinb_fall_and_a_fall_as_fd_faster():
    p = _clean(din_delay_rise_s=32e-12, dinb_delay_rise_s=32e-12, dinb_delay_fall_s=24e-12)
    x = np.array([1.0e-9, 1.125e-9, 1.5e-9])
    r = np.array([True, False, True])
    assert link.slower_edges(x, r, p) == pytest.approx([1.0e-9 - 8e-12, 1.125e-9, 1.5e-9 - 8e-12])
    q = _clean(din_delay_rise_s=24e-12, dinb_delay_rise_s=32e-12, dinb_delay_fall_s=32e-12)
    assert link.slower_edges(x, r, q) == pytest.approx([1.0e-9 + 8e-12, 1.125e-9, 1.5e-9 + 8e-12])


def test_a_pulse_just_after_the_boundary_goes_with_a_flagged_word_before_it_and_flags_nothing():
    cap = {"capture_s": -37e-12, "clear_end_s": -37e-12, "merge_end_s": 58e-12}
    just_after = [(0.0, 0.1e-9)]                         # starts 37 ps after the boundary at -37 ps
    assert not link.fd_sw_flags(just_after, 0.0, 2e-9, cap, prev_flag=True)
    assert link.fd_sw_flags(just_after, 0.0, 2e-9, cap, prev_flag=False)
    later = [(0.059e-9, 0.16e-9)]                        # starts after the merge end: a word of its own
    assert link.fd_sw_flags(later, 0.0, 2e-9, cap, prev_flag=True)
    no_merge = {"capture_s": -37e-12, "clear_end_s": -37e-12}
    assert link.fd_sw_flags(just_after, 0.0, 2e-9, no_merge, prev_flag=True)


def test_sw_capture_takes_a_merge_end_not_before_its_capture_and_nothing_else():
    p = link.placeholder_params()
    q = dataclasses.replace(p, sw_capture={"capture_s": -37e-12, "clear_end_s": -37e-12, "merge_end_s": 58e-12})
    assert q.sw_capture["merge_end_s"] == pytest.approx(58e-12)
    assert p.sw_capture["merge_end_s"] == p.sw_capture["capture_s"]      # no merge unless measured
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, sw_capture={"capture_s": 10e-12, "clear_end_s": 10e-12, "merge_end_s": 5e-12})
    with pytest.raises(link.LinkParamsError):
        dataclasses.replace(p, sw_capture={"capture_s": 10e-12, "clear_end_s": 10e-12, "other": 5e-12})
