"""Known answers for the front end's and samplers' measurements (skacq.frontend), no simulation."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from skacq import frontend as fe
from skacq import tx

CASES = Path(__file__).parent / "cases"
UI = fe.UI
DELAY = 0.2e-9


def pulse_true(tau, t_main=4.30e-9, amp=0.13):
    """A smooth pulse: main lobe at t_main, an undershoot after it and a slow smooth tail."""
    tail = 0.004 * np.exp(-((tau - 5.0e-9) / 0.6e-9) ** 2)
    return amp * np.exp(-((tau - t_main) / 45e-12) ** 2) - 0.12 * amp * np.exp(-((tau - t_main - 110e-12) / 60e-12) ** 2) + tail


def synthetic_run(bits, p, dc=0.002, t_stop=None, seed=3):
    """v(t) = dc + sum_k a_k p(t - DELAY - k UI) on irregular time points (as ngspice's)."""
    t_stop = t_stop or DELAY + bits.size * UI
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate([np.linspace(0, t_stop, int(t_stop / 0.8e-12)), rng.uniform(0, t_stop, 4000)]))
    a = 2.0 * bits - 1.0
    v = dc + sum(a[k] * p(t - DELAY - k * UI) for k in range(bits.size))
    return t, v


@pytest.fixture(scope="module")
def run():
    bits = tx.bits(fe.pulse_run_bits(DELAY))
    t, v = synthetic_run(bits, pulse_true)
    return bits, t, v


def test_pulse_fit_recovers_a_known_pulse_its_amplitude_and_its_time(run):
    bits, t, v = run
    ta, tb = fe.pulse_window(DELAY)
    r = fe.fit_pulse(t, v, bits, DELAY, ta, tb)
    tau = r.t0_s + r.dt_s * np.arange(r.v.size)
    assert np.max(np.abs(r.v - pulse_true(tau))) < 0.002 * 0.13
    peak = pulse_true(tau).max()  # 0.13 V and the tail's 1 mV
    assert r.main_cursor_v == pytest.approx(peak, rel=0.002)
    assert 0.128 < r.main_cursor_v < 0.133
    assert abs(r.main_s - 4.30e-9) <= r.dt_s / 2
    assert r.dc_v == pytest.approx(0.002, abs=2e-5)
    assert r.residual_v_rms < 1e-4
    assert r.cursors_v[1] == pytest.approx(pulse_true(r.main_s + UI), abs=3e-4)
    assert r.cursors_v[-1] == pytest.approx(pulse_true(r.main_s - UI), abs=3e-4)
    assert r["dt_s"] == pytest.approx(UI / 32)


def test_pulse_fit_follows_a_later_pulse_by_its_delay():
    bits = tx.bits(fe.pulse_run_bits(DELAY))
    t, v = synthetic_run(bits, lambda tau: pulse_true(tau, t_main=4.35e-9, amp=0.065))
    r = fe.fit_pulse(t, v, bits, DELAY, *fe.pulse_window(DELAY))
    assert abs(r.main_s - 4.35e-9) <= r.dt_s / 2
    tau = r.t0_s + r.dt_s * np.arange(r.v.size)
    assert r.main_cursor_v == pytest.approx(pulse_true(tau, t_main=4.35e-9, amp=0.065).max(), rel=0.002)


def test_pulse_fit_refuses_a_waveform_of_other_bits(run):
    bits, t, v = run
    with pytest.raises(fe.FrontEndError, match="does not describe"):
        fe.fit_pulse(t, v, np.roll(bits, 5), DELAY, *fe.pulse_window(DELAY))


def test_pulse_fit_keeps_an_inverted_waveform_as_measured_and_says_so(run, capsys):
    bits, t, v = run
    r = fe.fit_pulse(t, v, bits, DELAY, *fe.pulse_window(DELAY))
    inv = fe.fit_pulse(t, -v, bits, DELAY, *fe.pulse_window(DELAY))
    assert inv.main_cursor_v == pytest.approx(-r.main_cursor_v, rel=1e-6) and inv.main_index == r.main_index
    assert np.allclose(inv.v, -r.v, atol=1e-9)
    assert "polarity" in capsys.readouterr().err
    from skacq import link
    with pytest.raises(link.LinkParamsError, match="settled step"):         # the model refuses it
        link.FrontEnd(link.LinkParams(**{**vars(link.placeholder_params()), "dt_s": inv.dt_s,
                                         "t0_s": inv.t0_s, "v": inv.v}))


def test_pulse_fit_refuses_garbled_and_short_input(run):
    bits, t, v = run
    ta, tb = fe.pulse_window(DELAY)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(fe.FrontEndError, match="NaN"):
        fe.fit_pulse(t, bad, bits, DELAY, ta, tb)
    with pytest.raises(fe.FrontEndError, match="not inside"):
        fe.fit_pulse(t, v, bits, DELAY, ta, tb + 2e-9)
    with pytest.raises(fe.FrontEndError, match="too short|not well posed"):
        fe.fit_pulse(t, v, bits, DELAY, ta, ta + 20 * UI)
    with pytest.raises(fe.FrontEndError):
        fe.fit_pulse(t[::-1], v, bits, DELAY, ta, tb)


def pwl_wave(times, levels, v0, t_ramp, t_stop):
    """A waveform that starts at v0 and ramps linearly (t_ramp, centred) to each level at each time."""
    pts_t, pts_v, prev = [0.0], [v0], v0
    for tc, lv in zip(times, levels):
        pts_t += [tc - t_ramp / 2, tc + t_ramp / 2]
        pts_v += [prev, lv]
        prev = lv
    pts_t.append(t_stop)
    pts_v.append(prev)
    t = np.linspace(0, t_stop, int(t_stop / 0.5e-12) + 1)
    return t, np.interp(t, pts_t, pts_v)


def din_case(rise_delay, fall_delay):
    """Slicer input and din for 64 bits of PRBS7: din follows each crossing by its edge's delay."""
    bits = tx.bits(64)
    change = np.flatnonzero(np.diff(bits)) + 1
    times = 1e-9 + change * UI
    up = bits[change] == 1
    t_stop = 1e-9 + 66 * UI
    t, vs = pwl_wave(times, np.where(up, 0.1, -0.1), 0.2 * bits[0] - 0.1, 40e-12, t_stop)
    dt = times + np.where(up, rise_delay, fall_delay)
    _, din = pwl_wave(dt, np.where(up, 0.7, 0.0), 0.7 * bits[0], 10e-12, t_stop)
    return t, vs, din, bits


def test_din_timing_tells_the_rising_delay_from_the_falling_one():
    t, vs, din, _ = din_case(30e-12, 20e-12)
    d = fe.din_timing(t, vs, din, 0.7, 1.5e-9, 1e-9 + 64 * UI)
    assert d["delay_rise_s"] == pytest.approx(30e-12, abs=0.05e-12)
    assert d["delay_fall_s"] == pytest.approx(20e-12, abs=0.05e-12)
    d2 = fe.din_timing(t, *din_case(20e-12, 30e-12)[1:3], 0.7, 1.5e-9, 1e-9 + 64 * UI)
    assert d2["delay_rise_s"] == pytest.approx(20e-12, abs=0.05e-12)
    assert d2["delay_fall_s"] == pytest.approx(30e-12, abs=0.05e-12)


def test_lone_bits_at_din_are_narrowed_by_the_edge_skew():
    """Rising 30 ps, falling 20 ps late: a lone '1' at din is UI - 10 ps, a lone '0' UI + 10 ps."""
    t, vs, din, _ = din_case(30e-12, 20e-12)
    d = fe.din_timing(t, vs, din, 0.7, 1.5e-9, 1e-9 + 64 * UI)
    assert d["lone_high_min_s"] == pytest.approx(UI - 10e-12, abs=0.05e-12)
    assert d["lone_low_min_s"] == pytest.approx(UI + 10e-12, abs=0.05e-12)
    assert d["lone_bit_min_s"] == pytest.approx(UI - 10e-12, abs=0.05e-12)
    t, vs, din, _ = din_case(20e-12, 30e-12)
    d = fe.din_timing(t, vs, din, 0.7, 1.5e-9, 1e-9 + 64 * UI)
    assert d["lone_high_min_s"] == pytest.approx(UI + 10e-12, abs=0.05e-12)
    assert d["lone_bit_min_s"] == pytest.approx(UI - 10e-12, abs=0.05e-12)


def test_din_timing_refuses_an_inverted_din_and_a_missing_edge():
    t, vs, din, _ = din_case(30e-12, 20e-12)
    with pytest.raises(fe.FrontEndError):
        fe.din_timing(t, vs, 0.7 - din, 0.7, 1.5e-9, 1e-9 + 64 * UI)
    late = din.copy()
    i = np.searchsorted(t, 3.0e-9)
    late[i:] = np.interp(t[i:] - 0.2e-9, t, din)  # din falls 200 ps behind from 3 ns on
    with pytest.raises(fe.FrontEndError):
        fe.din_timing(t, vs, late, 0.7, 1.5e-9, 1e-9 + 64 * UI)
    with pytest.raises(fe.FrontEndError):
        fe.din_timing(t, vs, np.full_like(din, 0.7), 0.7, 1.5e-9, 1e-9 + 64 * UI)


def synthetic_decide(flips, skew=0.3e-12):
    """A decision function: the offset as applied is the requested one plus skew; True below the flip."""
    calls = []

    def decide(req):
        calls.append(req)
        return {k: (np.asarray(o) + skew, np.asarray(o) + skew < flips[k]) for k, o in req.items()}
    return decide, calls


def test_bisection_finds_each_flip_within_its_last_bracket():
    flips = {"a": 1.7e-12, "b": -13.2e-12, "c": 22.9e-12}
    decide, calls = synthetic_decide(flips)
    got = fe.bisect_flips(decide, {k: (-40e-12, 40e-12) for k in flips}, n=15, rounds=2)
    for k, f in flips.items():
        assert got[k]["lo_s"] < f <= got[k]["hi_s"]
        assert got[k]["hi_s"] - got[k]["lo_s"] < 0.4e-12
        assert got[k]["flip_s"] == pytest.approx(f, abs=0.2e-12)
        assert got[k]["monotonic"]
    assert len(calls) == 2
    assert got["a"]["flip_s"] > got["b"]["flip_s"]


def test_plain_bisection_is_the_case_of_one_interior_trial():
    decide, _ = synthetic_decide({"a": 7.3e-12}, skew=0.0)
    got = fe.bisect_flips(decide, {"a": (-40e-12, 40e-12)}, n=2, rounds=1)
    assert (got["a"]["lo_s"], got["a"]["hi_s"]) == (-40e-12, 40e-12)
    decide, _ = synthetic_decide({"a": 7.3e-12}, skew=0.0)
    got = fe.bisect_flips(decide, {"a": (-40e-12, 40e-12)}, n=3, rounds=12)
    assert got["a"]["flip_s"] == pytest.approx(7.3e-12, abs=0.01e-12)


def test_bisection_refuses_a_bracket_without_a_flip_and_a_reversed_sense():
    decide, _ = synthetic_decide({"a": 70e-12})
    with pytest.raises(fe.FrontEndError, match="no flip"):
        fe.bisect_flips(decide, {"a": (-40e-12, 40e-12)})

    def reversed_sense(req):
        return {k: (np.asarray(o), np.asarray(o) > 0) for k, o in req.items()}
    with pytest.raises(fe.FrontEndError, match="no flip"):
        fe.bisect_flips(reversed_sense, {"a": (-40e-12, 40e-12)})


def test_step_points_put_each_step_at_its_edge_plus_offset():
    edges = np.array([1.0e-9, 1.25e-9])
    pts = fe.step_points(edges, [5e-12, -7e-12], -0.01, 0.01)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    tt = np.linspace(0.9e-9, 1.4e-9, 50001)
    vv = np.interp(tt, t, v)
    up = tt[1:][(vv[:-1] < 0) & (vv[1:] >= 0)]
    assert up == pytest.approx([1.005e-9, 1.243e-9], abs=0.02e-12)
    with pytest.raises(ValueError):
        fe.step_points(edges, [105e-12, 0.0], -0.01, 0.01)


def test_sampler_decisions_are_read_after_the_edge_and_refuse_a_middle_level():
    t = np.linspace(0, 1e-9, 1001)
    q = np.where(t > 0.5e-9, 0.7, 0.0)
    assert list(fe._decisions(t, q, [0.1e-9, 0.4e-9], 0.7)) == [False, True]
    with pytest.raises(fe.FrontEndError, match="unresolved"):
        fe._decisions(t, np.full_like(t, 0.35), [0.1e-9], 0.7)


def test_match_edges_picks_the_nearest_and_refuses_a_missing_edge():
    meas = np.array([40e-12, 290e-12, 540e-12])
    assert fe.match_edges(meas, np.array([50e-12, 530e-12])) == pytest.approx([40e-12, 540e-12])
    with pytest.raises(fe.FrontEndError):
        fe.match_edges(meas, np.array([900e-12]))


def vote_streams():
    """Votes held for a cki period after each edge (4 GHz): upe high in periods 2, 3, 7; dno in 5."""
    t = np.linspace(0, 10 / fe.F_CK, 10001)
    edges = np.arange(10) / fe.F_CK + 20e-12
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, None)
    upe = np.where(np.isin(k, (2, 3, 7)), 0.7, 0.0)
    dno = np.where(k == 5, 0.7, 0.0)
    zero = np.zeros_like(t)
    return t, edges, {"upe": upe, "dne": zero, "upo": zero, "dno": dno}


def test_vote_counter_counts_levels_once_a_period():
    t, edges, v = vote_streams()
    c = fe.count_votes(t, v, edges + fe.VOTE_READ_S, 0.7)
    assert c == {"upe": 3, "dne": 0, "upo": 0, "dno": 1}
    c = fe.count_votes(t, v, edges[:4] + fe.VOTE_READ_S, 0.7)
    assert c["upe"] == 2 and c["dno"] == 0


def test_vote_counter_refuses_a_vote_in_mid_swing():
    t, edges, v = vote_streams()
    v["upe"] = np.full_like(t, 0.33)
    with pytest.raises(fe.FrontEndError, match="unresolved"):
        fe.count_votes(t, v, edges + fe.VOTE_READ_S, 0.7)


def test_vote_direction_in_both_orders_and_when_it_cannot_tell():
    assert fe.vote_direction(up_early=1, dn_early=9, up_late=8, dn_late=2) is True
    assert fe.vote_direction(up_early=9, dn_early=1, up_late=2, dn_late=8) is False
    with pytest.raises(fe.FrontEndError):
        fe.vote_direction(up_early=5, dn_early=1, up_late=6, dn_late=1)
    with pytest.raises(fe.FrontEndError):
        fe.vote_direction(0, 0, 0, 0)


def test_vote_data_edges_sit_after_the_edge_clock_then_before_it():
    bits, bounds, t_switch, _ = fe.vote_bits(70e-12, 190e-12)
    k = np.arange(bits.size)
    nominal = fe.VOTE_WARM / fe.F_CK + np.where(k % 2 == 0, 70e-12, 190e-12) + (k // 2) / fe.F_CK - fe.VOTE_RC_S
    half = bits.size // 2
    assert bounds[:half] - nominal[:half] == pytest.approx(np.full(half, fe.VOTE_SHIFT_S))
    assert bounds[half:] - nominal[half:] == pytest.approx(np.full(half, -fe.VOTE_SHIFT_S))
    assert t_switch == bounds[half]


def test_vote_deck_has_no_shunt_and_starts_the_bbpd_under_uic_from_the_deck_without_it():
    op = fe.vote_deck("tt", 0.48)
    start = fe.ic_lines("slp = 4.3e-01\nsln = 5.3e-01\ncki = 0\n")
    tran = fe.vote_deck("tt", 0.48, start)
    for deck in (op, tran):
        assert not re.search(r"^\s*\.option\b.*\brshunt", deck, re.M | re.I)
        netlist = deck.split("\n.control\n")[0].splitlines()[1:]
        assert not any(ln[:1].upper() in "BEFGH" for ln in netlist if ln and ln[0] not in "*+.")
        assert sum(1 for ln in deck.splitlines() if ln.startswith("Xs_") and ln.endswith(" sampler")) == 4
    # the operating point: without the bbpd and its loads, no transient
    assert "bbpd" not in " ".join(ln for ln in op.splitlines() if ln.startswith("X"))
    assert not any(ln.startswith("Nldes_") for ln in op.splitlines())
    assert re.search(r"^op$", op, re.M) and "uic" not in op and ".tran" not in op
    # the transient: the real bbpd, loaded, started from those nodes under uic
    assert "Xpd d0 d1 e0 e1 cki ckib upe dne upo dno vdd 0 bbpd" in tran.splitlines()
    assert sum(1 for ln in tran.splitlines() if ln.startswith("Nldes_")) == 8  # the four votes' loads
    assert start in tran and re.search(r"^\.tran .* uic$", tran, re.M)
    assert tran.rstrip().endswith(".end") and "echo skacq_run_complete" in tran


def test_sampler_noise_of_a_constant_gm_is_4kT_gamma_over_gm_T():
    vdd, edge, t_int = 0.7, 1e-9, 5e-12
    t = np.linspace(0.8e-9, 1.2e-9, 40001)
    gm_sum = np.where((t >= edge) & (t <= edge + t_int), 2e-3, 0.0)  # 1 mS a side
    cm = np.where(t < edge, vdd, vdd - (t - edge) * (0.3 / t_int))  # reaches vdd - 0.3 V at edge + t_int
    g, t_end = fe.integrated_gm(t, gm_sum, cm, np.full_like(t, -0.3), vdd, edge)
    assert t_end == pytest.approx(edge + t_int, abs=0.02e-12)
    assert g == pytest.approx(2e-3 * t_int, rel=0.01)
    s = fe.sampler_noise_v_rms(g, 1.0, 26.85)
    assert s == pytest.approx(np.sqrt(4 * fe.K_BOLTZMANN * 300.0 / (1e-3 * t_int)), rel=0.01)
    assert s == pytest.approx(1.82e-3, rel=0.01)
    g2, _ = fe.integrated_gm(t, 2 * gm_sum, cm, np.full_like(t, -0.3), vdd, edge)
    assert fe.sampler_noise_v_rms(g2, 1.0, 26.85) == pytest.approx(s / np.sqrt(2), rel=0.01)
    with pytest.raises(fe.FrontEndError):
        fe.integrated_gm(t, gm_sum, np.full_like(t, vdd), np.full_like(t, -0.3), vdd, edge)


def test_noise_parts_add_up_by_block_and_refuse_a_log_that_does_not():
    log = (CASES / "frontend_noise2.log").read_text()
    p = fe.noise_parts(log)
    assert p["total_v_rms"] == pytest.approx(1.0e-3)
    assert p["ctle"] == pytest.approx(np.sqrt(0.8e-3 ** 2 + 0.4e-3 ** 2 + 0.2e-3 ** 2), rel=1e-6)
    assert p["rx_term"] == pytest.approx(0.2e-3)
    assert p["channel"] == pytest.approx(np.sqrt(0.2e-3 ** 2 + 0.1e-3 ** 2 + 0.1e-3 ** 2), rel=1e-6)
    assert p["source"] == pytest.approx(0.1e-3)
    assert p["other"] == 0.0
    with pytest.raises(fe.FrontEndError, match="add up"):
        fe.noise_parts(log.replace("onoise_total = 1.0000000000e-03", "onoise_total = 2.0000000000e-03"))
    with pytest.raises(fe.FrontEndError, match="not found"):
        fe.noise_parts("onoise_spectrum = 1e-9\n")


def test_gamma_is_the_drain_noise_over_4kT_gm():
    log = (CASES / "frontend_gamma.log").read_text()
    gamma, gm = fe.gamma_from_log(log, 26.85)
    # S_id = (4.8e-12 V/rtHz / 1 ohm)^2 = 2.304e-23 A^2/Hz; 4 k T gm = 6.627e-24 at 300 K, gm 1.6 mS
    assert gm == pytest.approx(1.6e-3)
    assert gamma == pytest.approx(2.304e-23 / (4 * fe.K_BOLTZMANN * 300.0 * 1.6e-3), rel=1e-3)
    with pytest.raises(fe.FrontEndError):
        fe.gamma_from_log(log.replace("onoise_npair_id", "onoise_other"), 26.85)


def test_ic_lines_take_nodes_only_and_refuse_a_failed_operating_point():
    log = "slp = 4.8e-01\nxs_d0.on = 7.0e-01\nvdd#branch = -1e-3\nn.xs_d0.n1#dint = 0.1\n"
    ic = fe.ic_lines(log)
    assert "v(slp)=0.48" in ic and "v(xs_d0.on)=0.7" in ic
    assert "branch" not in ic and "n.xs_d0" not in ic
    with pytest.raises(fe.FrontEndError):
        fe.ic_lines("slp = nan\n")
    with pytest.raises(fe.FrontEndError):
        fe.ic_lines("nothing here\n")


def test_read_wave_drops_a_repeated_time_point(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text(" time v(a)\n 0 0\n 1e-12 1\n 1e-12 1.5\n 2e-12 2\n")
    w = fe.read_wave(f)
    assert list(w["time"]) == [0, 1e-12, 2e-12]
    assert np.all(np.diff(w["time"]) > 0)


def test_front_end_lines_have_the_slice_cells_and_no_ideal_controlled_sources():
    lines = fe.front_end_lines(tx.bits(16), 0.2e-9, "tt", models=False, sampler_load="bbpd")
    text = "\n".join(lines)
    assert sum(1 for ln in lines if ln.endswith(" sampler") and ln[0] == "X") == 4
    assert sum(1 for ln in lines if ln.endswith(" clk_buf") and ln[0] == "X") == 4
    for cell in ("rx_term", "bias_gen", "ctle", "din_buf", "bbpd"):
        assert any(ln.endswith(" " + cell) and ln[0] == "X" for ln in lines), cell
    assert "Xch tp tn padp padn host_channel" in text
    assert not any(ln[:1].upper() in "BEFGH" for ln in lines if ln and ln[0] not in "*+.")
    assert "uic" not in text
    for c, q in fe.SAMPLER_OUT.items():
        assert f"Xs_{q} slp sln {c} {q} {q}b vdd 0 sampler" in lines
    with pytest.raises(ValueError):
        fe.front_end_lines(tx.bits(16), 0.2e-9, "tt", models=False, sampler_load="none")


def test_clock_phases_start_where_asked_and_ckq_lags_a_quarter_period():
    lines = fe.clock_lines(0.7, phase_s=300e-12)
    p1 = next(ln for ln in lines if ln.startswith("Vsp1p"))
    p3 = next(ln for ln in lines if ln.startswith("Vsp3p"))
    td1 = float(p1.split()[-1].rstrip(")"))
    td3 = float(p3.split()[-1].rstrip(")"))
    assert td1 == pytest.approx(50e-12)
    assert td3 - td1 == pytest.approx(62.5e-12)
    only = fe.clock_lines(0.7, clocks=("cki",))
    assert not any(ln.startswith("Vsp3") for ln in only)
    assert sum(1 for ln in only if ln.endswith(" clk_buf") and ln[0] == "X") == 1


def test_front_end_lines_refuse_a_cell_that_is_not_a_leaf_cell():
    with pytest.raises(ValueError, match="not leaf cells"):
        fe.front_end_lines(tx.bits(16), 0.2e-9, "tt", models=False, cells=("fd_fastr",))


def _fails(corner, folder):
    raise fe.FrontEndError("a measure found nothing")


def _pulse(corner, folder):
    return fe.PulseResponse(dt_s=UI / 32, t0_s=3.875e-9, v=_bump_pulse(0.1)["v"], dc_v=0.0, residual_v_rms=1e-3,
                            main_cursor_v=0.1, main_s=4.3e-9, cursors_v={-1: 0.0, 0: 0.1, 1: -0.01},
                            din_delay_rise_s=29e-12, din_delay_fall_s=28e-12, din_lone_bit_min_s=120e-12,
                            din_lone_high_min_s=120e-12, din_lone_low_min_s=123e-12, dinb_delay_rise_s=29e-12,
                            dinb_delay_fall_s=27e-12, fdf_lone_bit_min_s=121e-12, cpu_s=1.0)


def test_main_fails_when_a_measurement_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(fe, "pulse_response", _pulse)
    monkeypatch.setattr(fe, "noise", _fails)
    monkeypatch.setattr(fe, "aperture", _fails)
    monkeypatch.setattr(fe, "votes", _fails)
    assert fe.main(["--corner", "tt", "--jobs", "1", "--folder", str(tmp_path)]) == 1
    assert "a measure found nothing" in capsys.readouterr().err


def test_report_lines_give_ps_mv_and_counts():
    nz = {"noise_v_rms": 2.4e-3, "front_end_v_rms": 1.0e-3, "sampler_v_rms": 2.2e-3, "sampler_gamma": 1.2,
          "sampler_t_int_s": 5.7e-12, "cpu_s": 5.0}
    ap = {"aperture_s": 1.8e-12, "aperture_width_s": 8.9e-12, "monotonic": 1.0, "cpu_s": 40.0}
    vt = {"up_early": 0, "dn_early": 5, "up_late": 7, "dn_late": 0, "offset_early_s": 24e-12,
          "offset_late_s": -26e-12, "up_means_late": True, "cpu_s": 50.0}
    lines = fe.report_lines(_pulse(None, None), nz, ap, vt)
    assert "pulse_main_cursor_mv = 100.000" in lines
    eye_mv = next(float(l.split("=")[1]) for l in lines if l.startswith("pulse_model_eye_height_mv"))
    assert eye_mv == pytest.approx(200.0, abs=0.5)                       # twice the lone cursor
    assert "din_lone_bit_min_ps = 120.00" in lines
    assert "noise_mv_rms = 2.4000" in lines
    assert "aperture_ps = 1.800" in lines and "aperture_width_ps = 8.900" in lines
    assert "votes_dn_early = 5" in lines and "votes_up_means_late = 1" in lines
    assert "pulse_cursor_m1_mv = 0.000" in lines and "pulse_cursor_p1_mv = -10.000" in lines


def test_clock_phases_are_the_circular_mean_of_the_crossings():
    t = np.linspace(0, 2e-9, 200001)
    period = 1 / fe.F_CK
    ck = 0.35 + 0.35 * np.sin(2 * np.pi * (t - 245e-12) / period)  # rises through 0.35 V at 245 ps + n T
    ph = fe.clock_phases(t, {"a": ck, "b": 0.35 + 0.35 * np.sin(2 * np.pi * (t - 10e-12) / period)}, 0.7, 0.5e-9)
    assert ph["a"] == pytest.approx(245e-12, abs=0.05e-12)  # wraps near the period's end
    assert ph["b"] == pytest.approx(10e-12, abs=0.05e-12)
    with pytest.raises(fe.FrontEndError):
        fe.clock_phases(t, {"a": np.zeros_like(t)}, 0.7, 0.5e-9)


def _divider_share():
    """RB / (RT + RB) as spice/rx_term.sp writes them (ohm before res_scale)."""
    text = (Path(fe.ROOT) / "spice" / "rx_term.sp").read_text()
    r = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(RT|RB) \S+ \S+ \{([0-9.eE+-]+)\*res_scale\}", text, re.M)}
    return r["RB"] / (r["RT"] + r["RB"])


def test_the_vcm_nodeset_sits_at_rx_terms_divider_on_vcm_and_both_pads():
    assert fe.VCM_SHARE == pytest.approx(_divider_share(), rel=1e-9)
    line = fe.vcm_nodeset(0.665)
    assert line.startswith(".nodeset ")
    got = dict(re.findall(r"v\((\w+)\)=([0-9.]+)", line))
    assert set(got) == {"vcm", "padp", "padn"}
    assert all(float(v) == pytest.approx(0.665 * 27 / 35, abs=1e-6) for v in got.values())
    lines = fe.front_end_lines(tx.bits(16), 0.2e-9, "ss", models=False)
    assert fe.vcm_nodeset(fe.spice.corner_vdd("ss")) in lines


def test_check_vcm_takes_the_mean_and_refuses_a_spurious_level_or_a_garbled_wave():
    t = np.linspace(0, 10e-9, 2001)
    want = fe.VCM_SHARE * 0.7
    v = want + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert fe.check_vcm(t, v, 0.7, 2e-9, 8e-9) == pytest.approx(want, abs=0.02e-3)
    with pytest.raises(fe.FrontEndError, match="divider"):
        fe.check_vcm(t, v - 0.024, 0.7, 2e-9, 8e-9)          # the state that gmin stepping left
    with pytest.raises(fe.FrontEndError, match="divider"):
        fe.check_vcm(t, np.where(t > 7e-9, want + 0.005, v), 0.7, 2e-9, 8e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(fe.FrontEndError):
        fe.check_vcm(t, bad, 0.7, 2e-9, 8e-9)
    with pytest.raises(fe.FrontEndError, match="window"):
        fe.check_vcm(t, v, 0.7, 11e-9, 12e-9)


def test_the_pulse_run_puts_cki_on_the_eye_centres():
    deck = fe.pulse_deck("tt", "pulse.txt")
    p1 = next(ln for ln in deck.splitlines() if ln.startswith("Vsp1p"))
    assert float(p1.split()[-1].rstrip(")")) == pytest.approx(fe.PR_CLOCK_PHASE_S % (1 / fe.F_CK))
    # cki rose 40 to 44 ps after the eye centre with phase 0: the phase takes that back, modulo a UI
    assert abs((fe.PR_CLOCK_PHASE_S + 42e-12 + UI / 2) % UI - UI / 2) < 1e-15
    assert "v(vcm)" in fe.PR_VECTORS and "v(cki)" in fe.PR_VECTORS


def test_the_pulse_deck_takes_another_load_on_din_and_dinb():
    plain = fe.pulse_deck("tt", "pulse.txt").splitlines()
    assert "Cl_din din 0 2e-15" in plain and "Cl_dinb dinb 0 2e-15" in plain
    load = ("NLx_din_0 0 din 0 0 nmos_lvt nfin=8 l=20n", "NLx_dinb_1 0 dinb 0 0 nmos_lvt nfin=10 l=20n")
    for start in (None, (0.54, ".ic v(vcm)=0.54\n")):
        deck = fe.pulse_deck("tt", "pulse.txt", start=start, din_load_f=0.0, din_load=load).splitlines()
        assert not any(ln.startswith("Cl_din") for ln in deck)
        assert all(ln in deck for ln in load)
        assert deck.index(load[0]) < deck.index(".control")


LEG = """* a leg
.subckt host_channel_leg a b vic=0
Cpad_a a 0 1.5e-13
Tt a 0 s0 0 z0=50 td=1n rel=10 ic={vic}, 0, {vic}, 0
R0 s0 m0 50
L0 m0 s1 1n
C0 m0 0 1p
Tc s1 0 b 0 z0=45 td=1p rel=10 ic={vic}, 0, {vic}, 0
.ends host_channel_leg
"""


def test_the_channel_legs_inner_nodes_are_read_without_ports_or_ground():
    assert fe.channel_leg_nodes(LEG) == ["s0", "m0", "s1"]
    nodes = fe.channel_leg_nodes()
    assert "s0" in nodes and "m0_y0" in nodes and "a" not in nodes and "b" not in nodes and "0" not in nodes
    with pytest.raises(fe.FrontEndError, match="host_channel_leg"):
        fe.channel_leg_nodes("* nothing\n")
    with pytest.raises(fe.FrontEndError, match="kind"):
        fe.channel_leg_nodes(LEG.replace("R0 s0 m0 50", "E0 s0 m0 x y 1"))


def test_the_channel_starts_at_the_pads_level_and_the_transmitter_side_at_zero():
    log = "\n".join(["vcm = 5.4000e-01", "padp = 5.4000e-01", "padn = 5.4000e-01", "slp = 4.8e-01",
                     "vdd#branch = -1e-3", ""])
    v, ics = fe.channel_start_lines(log)
    assert v == pytest.approx(0.54)
    assert "v(padp)=0.54" in ics and "v(slp)=0.48" in ics and "branch" not in ics
    assert "v(xch.xp.s0)=0.54" in ics and "v(xch.xn.s0)=0.54" in ics
    assert "v(tp)=0.54" in ics and "v(txp)=0" in ics and "v(txn)=0" in ics
    with pytest.raises(fe.FrontEndError, match="differ"):
        fe.channel_start_lines(log.replace("padn = 5.4000e-01", "padn = 5.1000e-01"))
    with pytest.raises(fe.FrontEndError):
        fe.channel_start_lines(log.replace("padp = 5.4000e-01", "padp = nan"))
    with pytest.raises(fe.FrontEndError, match="pads"):
        fe.channel_start_lines("vcm = 5.4e-01\n")


def test_front_end_lines_put_the_channel_in_or_out_as_asked():
    def xch(ch):
        lines = fe.front_end_lines(tx.bits(16), 0.2e-9, "tt", models=False, channel=ch)
        return [ln for ln in lines if ln.startswith("Xch ")], any(ln.startswith(".nodeset") for ln in lines), lines
    a, ns_a, _ = xch("op")
    assert a == ["Xch tp tn padp padn host_channel"] and ns_a
    b, ns_b, lines_b = xch("none")
    assert b == [] and not ns_b and not any(ln.startswith("Vtx_p") for ln in lines_b)
    c, ns_c, _ = xch(0.54)
    assert c == ["Xch tp tn padp padn host_channel vicp=0.54 vicn=0.54"] and not ns_c
    with pytest.raises(ValueError):
        xch("open")
    with pytest.raises(ValueError):
        xch(float("nan"))


def test_the_pulse_deck_solves_the_receiver_alone_then_holds_that_state_through_the_transients_own_op():
    op = fe.pulse_deck("tt", "w.txt")
    assert "Xch " not in op and "\nop\n" in op and "uic" not in op
    run = fe.pulse_deck("tt", "w.txt", start=(0.54, ".ic v(vcm)=0.54\n"))
    assert "host_channel vicp=0.54 vicn=0.54" in run and ".ic v(vcm)=0.54" in run
    tran = [ln for ln in run.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0].lower()


def test_the_noise_run_takes_the_first_variant_whose_vcm_is_the_dividers(monkeypatch, tmp_path):
    want = fe.VCM_SHARE * fe.spice.corner_vdd("tt")
    got = iter([want - 0.024, want + 0.011, want + 0.0005])
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return f"noise_vcm_v = {next(got):.6f}\nonoise_total = 1e-3\n"
    monkeypatch.setattr(fe.spice, "run", run)
    log, k = fe.noise_run("tt", tmp_path)
    assert k == 2 and fe.NOISE_OP_VARIANTS[2] in decks[2] and fe.NOISE_OP_VARIANTS[1] not in decks[2]
    got = iter([want - 0.03] * len(fe.NOISE_OP_VARIANTS))
    with pytest.raises(fe.FrontEndError, match="never"):
        fe.noise_run("tt", tmp_path)
    monkeypatch.setattr(fe.spice, "run", lambda deck, folder, name: "onoise_total = 1e-3\n")
    with pytest.raises(fe.FrontEndError, match="did not print"):
        fe.noise_run("tt", tmp_path)


def _bump_pulse(amp=0.1, post=0.0, dt=UI / 32, pre=0.0):
    """A raised-cosine main cursor of amp (one UI half width) at 4.3 ns, a post-cursor of post and a
    pre-cursor of pre."""
    tau = 3.875e-9 + dt * np.arange(32 * 32)
    x = (tau - 4.3e-9) / UI
    def bump(c):
        y = np.abs(x - c)
        return np.where(y < 1.0, 0.5 * (1 + np.cos(np.pi * y)), 0.0)
    return {"dt_s": dt, "t0_s": 3.875e-9, "v": amp * bump(0) + post * bump(1) + pre * bump(-1), "dc_v": 0.0}


def test_the_model_eye_of_a_lone_cursor_is_twice_it_and_a_post_cursor_takes_twice_its_own():
    e = fe.pulse_eye(_bump_pulse(0.1))
    assert e["height_v"] == pytest.approx(0.2, abs=0.5e-3)
    assert e["width_ui"] == pytest.approx(1.0, abs=0.01)
    e2 = fe.pulse_eye(_bump_pulse(0.2))
    assert e2["height_v"] == pytest.approx(2 * e["height_v"], rel=0.01)
    neg = fe.pulse_eye(_bump_pulse(0.1, post=-0.02))
    pos = fe.pulse_eye(_bump_pulse(0.1, post=+0.02))
    assert neg["height_v"] == pytest.approx(0.2 - 0.04, abs=1e-3)
    assert pos["height_v"] == pytest.approx(0.2 - 0.04, abs=1e-3)     # either sign closes it alike
    assert neg["width_ui"] < 1.0 and pos["width_ui"] < 1.0


def test_the_model_eye_refuses_a_garbled_pulse_and_reports_a_closed_one():
    with pytest.raises(fe.FrontEndError):
        fe.pulse_eye({"dt_s": UI / 32, "t0_s": 3.875e-9, "v": [0.1, np.nan, 0.1, 0.1], "dc_v": 0.0})
    with pytest.raises(fe.FrontEndError):
        fe.pulse_eye({"dt_s": UI / 32, "t0_s": 3.875e-9, "dc_v": 0.0})
    closed = fe.pulse_eye(_bump_pulse(0.1, post=+0.06, pre=+0.06))
    assert closed["height_v"] <= 0 and closed["width_ui"] == 0.0
    with pytest.raises(fe.FrontEndError, match="settled step"):
        fe.pulse_eye(_bump_pulse(0.1, post=-0.12))                     # a step that settles negative


# ---- the runs at a rate of the continuous-rate mode, with the simulation replaced:
# frontend.slicer_run and frontend.rate_pulse (their plan, their refusals and their read-back)

PS = 1e-12


def slicer_waves(ui, rise=37 * PS, fall=24 * PS, dinb_rise=30 * PS, dinb_fall=28 * PS, vdd=0.7, delay=4.4e-9,
                 t_stop=None):
    """What the slicer run's wrdata holds for the pulse run's bits at a UI: the slicer input slp - sln
    (+-0.1 V, a 40 ps ramp centred on each transition at PR_DELAY_S + delay + k UI), din rising `rise`
    after each rising crossing and falling `fall` after each falling one, dinb rising `dinb_rise` after
    each falling crossing and falling `dinb_fall` after each rising one (0 to vdd, 10 ps ramps), vcm
    at rx_term's divider and cki a plain square."""
    bits = tx.bits(fe.pulse_run_bits(ui_s=ui))
    t_stop = t_stop or fe.pulse_window(ui_s=ui)[1] + 30 * PS
    change = np.flatnonzero(np.diff(bits)) + 1
    times = fe.PR_DELAY_S + delay + change * ui
    keep = times < t_stop - 200 * PS
    times, up = times[keep], bits[change][keep] == 1
    v0 = 0.2 * bits[0] - 0.1
    t, vs = pwl_wave(times, np.where(up, 0.1, -0.1), v0, 40 * PS, t_stop)
    _, din = pwl_wave(times + np.where(up, rise, fall), np.where(up, vdd, 0.0), vdd * bits[0], 10 * PS, t_stop)
    _, dinb = pwl_wave(times + np.where(up, dinb_fall, dinb_rise), np.where(up, 0.0, vdd), vdd * (1 - bits[0]),
                       10 * PS, t_stop)
    return {"time": t, "v(slp)": 0.45 + vs / 2, "v(sln)": 0.45 - vs / 2, "v(din)": din, "v(dinb)": dinb,
            "v(cki)": np.where(np.sin(2 * np.pi * t / (2 * ui)) > 0, vdd, 0.0),
            "v(vcm)": np.full(t.size, fe.VCM_SHARE * vdd)}, times, up


def fake_spice(monkeypatch, waves, file, pads=(0.52, 0.52), fail_at=None):
    """spice.run replaced: an operating point's deck (name *_op) gets a `print all` log of the pads,
    vcm and a node; a transient's writes `waves` as wrdata into `file` in its folder. Every call is
    recorded (name, deck); fail_at: a run name that raises SpiceError."""
    calls = []

    def run(deck, folder, name="run", timeout_s=None, tolerate=None):
        calls.append((name, deck))
        if name == fail_at:
            raise fe.spice.SpiceError(f"{name}: ngspice stopped ('Timestep too small')")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if name.endswith("_op"):
            return f"padp = {pads[0]}\npadn = {pads[1]}\nvcm = 0.54\nxctle.sa = 0.21\nskacq_run_complete\n"
        names = list(waves)
        np.savetxt(folder / file, np.column_stack([np.asarray(waves[k]) for k in names]), header=" ".join(names),
                   comments="", fmt="%.12e")
        return "skacq_run_complete\n"
    monkeypatch.setattr(fe.spice, "run", run)
    return calls


def test_the_slicer_run_at_4_gbps_solves_the_receiver_then_runs_the_channels_prbs7_from_that_state(monkeypatch, tmp_path):
    ui = 250 * PS
    w, _, _ = slicer_waves(ui)
    calls = fake_spice(monkeypatch, w, "slicer.txt")
    out = fe.slicer_run("tt", tmp_path, ui, 20.5 * PS)
    assert [n for n, _ in calls] == ["slicer_op", "slicer"]
    op, tran = calls[0][1], calls[1][1]
    assert "\nop\n" in op and ".tran" not in op and "Xch " not in op
    assert "4 Gb/s" in tran.splitlines()[0] and "UI 250 ps" in tran and "0.13 2e+09 2.050000e-11)" in tran
    assert ".ic v(padp)=0.52" in tran and "host_channel vicp=0.52 vicn=0.52" in tran
    assert f"wrdata slicer.txt {fe.PR_VECTORS}" in tran and ".tran 0.5p" in tran and " 0 2p" in tran
    assert (out["t_a"], out["t_b"]) == pytest.approx(fe.pulse_window(ui_s=ui)) and out["ui_s"] == ui
    assert np.array_equal(out["bits"], tx.bits(fe.pulse_run_bits(ui_s=ui)))
    assert out["vcm_v"] == pytest.approx(fe.VCM_SHARE * 0.7)


def test_the_slicer_runs_lone_bits_are_fd_fasters_edges_and_dins_own_known_answers(monkeypatch, tmp_path):
    """din rises 37 ps and falls 24 ps after the slicer's crossings, dinb rises 30 ps after a falling
    one: fd_faster's lone '1' (din's rise to dinb's rise) is UI - 7 ps, its lone '0' UI + 7; din's own
    lone '1' UI - 13. A swapped edge (din's fall for dinb's rise) would give UI - 13 for fd_faster."""
    ui = 250 * PS
    w, times, up = slicer_waves(ui)
    fake_spice(monkeypatch, w, "slicer.txt")
    out = fe.slicer_run("tt", tmp_path, ui, 20.5 * PS)
    assert out["fdf_lone_bit_min_s"] == pytest.approx(ui - 7 * PS, abs=0.05 * PS)
    assert out["din_lone_bit_min_s"] == pytest.approx(ui - 13 * PS, abs=0.05 * PS)
    edges = times + np.where(up, 37 * PS, 30 * PS)
    edges = edges[edges >= out["t_a"]]
    assert out["fdf_lone_bits"] == int(np.sum(np.round(np.diff(edges) / ui) == 1)) > 10
    # the other skew: din late on a fall, so fd_faster's lone '0' is the narrow one
    w2, _, _ = slicer_waves(ui, rise=25 * PS, dinb_rise=33 * PS)
    fake_spice(monkeypatch, w2, "slicer.txt")
    assert fe.slicer_run("tt", tmp_path / "b", ui, 20.5 * PS)["fdf_lone_bit_min_s"] == pytest.approx(ui - 8 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("spoil", ["no_dinb", "short", "stuck_din", "vcm_off", "pads_differ", "run_fails"])
def test_the_slicer_run_refuses_a_missing_or_garbled_output_and_a_failed_run(monkeypatch, tmp_path, spoil):
    ui = 250 * PS
    w, _, _ = slicer_waves(ui)
    pads, fail_at = (0.52, 0.52), None
    if spoil == "no_dinb":
        del w["v(dinb)"]
    elif spoil == "short":
        w = {k: v[: v.size // 2] for k, v in w.items()}
    elif spoil == "stuck_din":
        w["v(din)"] = np.full(w["time"].size, 0.7)
    elif spoil == "vcm_off":
        w["v(vcm)"] = w["v(vcm)"] + 0.01
    elif spoil == "pads_differ":
        pads = (0.52, 0.50)
    else:
        fail_at = "slicer"
    calls = fake_spice(monkeypatch, w, "slicer.txt", pads=pads, fail_at=fail_at)
    with pytest.raises((fe.FrontEndError, fe.spice.SpiceError)):
        fe.slicer_run("tt", tmp_path, ui, 20.5 * PS)
    if spoil == "pads_differ":
        assert [n for n, _ in calls] == ["slicer_op"]          # no transient from a spurious start


def test_a_run_at_a_ui_outside_the_mode_is_refused_before_any_simulation(monkeypatch, tmp_path):
    calls = fake_spice(monkeypatch, {}, "x.txt")
    with pytest.raises(fe.FrontEndError):
        fe.slicer_run("tt", tmp_path, 100 * PS, 0.0)
    with pytest.raises(fe.FrontEndError):
        fe.rate_pulse("tt", tmp_path, 300 * PS, 0.0)
    with pytest.raises(fe.FrontEndError, match="plan"):           # a plan made for another UI
        fe.rate_pulse("tt", tmp_path, 250 * PS, 0.0, plan=fe.rate_pulse_plan(200 * PS))
    assert calls == []


def _short_run_waves(plan):
    from test_rate_pulses import _known_pulse, _wave
    p = _known_pulse(plan)
    w, vdd = _wave(plan, p)
    return w, p


def test_the_pulse_at_4_gbps_runs_its_plan_and_fits_the_waveform_it_reads_back(monkeypatch, tmp_path):
    ui = 250 * PS
    plan = fe.rate_pulse_plan(ui)
    w, p = _short_run_waves(plan)
    calls = fake_spice(monkeypatch, w, "rate_pulse.txt")
    pr = fe.rate_pulse("tt", tmp_path, ui, 20.5 * PS)
    assert [n for n, _ in calls] == ["rate_pulse_op", "rate_pulse"]
    op, tran = calls[0][1], calls[1][1]
    assert "\nop\n" in op and ".tran" not in op
    assert f".tran 2p {plan['t_stop_s']:.5g} 0 4p" in tran and ".save v(slp) v(sln) v(vcm)" in tran
    assert "wrdata rate_pulse.txt v(slp) v(sln) v(vcm)" in tran and "PRBS5" in tran.splitlines()[0]
    assert ".ic v(padp)=0.52" in tran and "0.13 2e+09 2.050000e-11)" in tran
    assert pr.ui_s == ui and pr.v.size == p.size and np.max(np.abs(pr.v - p)) < 1e-3
    assert pr.main_cursor_v == pytest.approx(p.max(), rel=0.01) and pr.dc_v == pytest.approx(0.01, abs=2e-4)
    assert pr.vcm_v == pytest.approx(fe.VCM_SHARE * 0.7) and math.isnan(pr.din_delay_rise_s)
    # a plan given: its largest step and its pattern are the run's
    plan2 = fe.rate_pulse_plan(ui, max_step="3p", taps=(6, 5))
    w2, _ = _short_run_waves(plan2)
    calls2 = fake_spice(monkeypatch, w2, "rate_pulse.txt")
    fe.rate_pulse("tt", tmp_path / "b", ui, 20.5 * PS, plan=plan2)
    assert f".tran 2p {plan2['t_stop_s']:.5g} 0 3p" in calls2[1][1] and "PRBS6" in calls2[1][1].splitlines()[0]


@pytest.mark.parametrize("spoil", ["no_vcm", "other_bits", "run_fails"])
def test_the_pulse_at_a_rate_refuses_a_missing_or_wrong_read_back_and_a_failed_run(monkeypatch, tmp_path, spoil):
    ui = 250 * PS
    plan = fe.rate_pulse_plan(ui)
    w, _ = _short_run_waves(plan)
    if spoil == "no_vcm":
        del w["v(vcm)"]
    elif spoil == "other_bits":                   # a waveform of other bits: the fit does not describe it
        rng = np.random.default_rng(5)
        w["v(slp)"] = 0.4 + 0.1 * np.sign(rng.normal(size=w["time"].size))
    fake_spice(monkeypatch, w, "rate_pulse.txt", fail_at="rate_pulse" if spoil == "run_fails" else None)
    with pytest.raises((fe.FrontEndError, fe.spice.SpiceError)):
        fe.rate_pulse("tt", tmp_path, ui, 20.5 * PS)
