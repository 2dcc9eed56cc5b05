"""Known answers and garbled inputs for the frequency detector's measurements (skacq.fdmeas)."""
import math

import numpy as np
import pytest

from skacq import fdmeas as F
from skacq.fdmeas import FdMeasError

VDD = 0.7
LV = VDD / 2


def grid(t_end, step=1e-12, seed=1):
    """Non-uniform time points (s), as ngspice's: a step grid with random offsets."""
    rng = np.random.default_rng(seed)
    t = np.arange(0, t_end, step) + rng.uniform(0, 0.7 * step, int(np.ceil(t_end / step)))
    return np.unique(np.clip(np.concatenate([[0.0], t, [t_end]]), 0, t_end))


def wave(t, changes, level0=0, ramp=20e-12):
    """0/VDD waveform with linear ramps of `ramp` centred on each (t_mid, level) change."""
    bt, bv, lv = [0.0], [VDD * level0], level0
    for tm, new in changes:
        bt += [tm - ramp / 2, tm + ramp / 2]
        bv += [VDD * lv, VDD * new]
        lv = new
    bt.append(t[-1] + 1)
    bv.append(VDD * lv)
    return np.interp(t, bt, bv)


# ---- crossings and pulses


def test_pulse_edges_and_widths_are_the_midpoints_of_the_ramps():
    t = grid(2e-9)
    v = wave(t, [(0.3e-9, 1), (0.352e-9, 0), (1.0e-9, 1), (1.119e-9, 0)])
    r, f = F.pulses(t, v, LV)
    assert r == pytest.approx([0.3e-9, 1.0e-9], abs=0.05e-12)
    assert f - r == pytest.approx([52e-12, 119e-12], abs=0.05e-12)


def test_an_inverted_waveform_swaps_rising_and_falling_edges():
    t = grid(1e-9)
    v = wave(t, [(0.3e-9, 1), (0.6e-9, 0)])
    assert F.edges(t, v, LV, True) == pytest.approx([0.3e-9], abs=0.05e-12)
    assert F.edges(t, VDD - v, LV, True) == pytest.approx([0.6e-9], abs=0.05e-12)
    r, f = F.pulses(t, VDD - v, LV)     # the low pulse of v is no complete high pulse of VDD - v
    assert r.size == 0


def test_a_pulse_still_high_at_the_end_is_not_a_pulse():
    t = grid(1e-9)
    r, _ = F.pulses(t, wave(t, [(0.3e-9, 1)]), LV)
    assert r.size == 0


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_garbled_waveforms_fail(bad):
    t = grid(1e-9)
    v = wave(t, [(0.3e-9, 1), (0.6e-9, 0)])
    if bad == "nan":
        v[10] = np.nan
    elif bad == "short":
        v = v[:-3]
    else:
        t = t[::-1].copy()
    with pytest.raises(FdMeasError):
        F.pulses(t, v, LV)


def test_high_within_sees_a_rise_in_the_span_or_a_level_already_high():
    t = grid(1e-9)
    v = wave(t, [(0.4e-9, 1)])
    assert F.high_within(t, v, LV, 0.3e-9, 0.5e-9)
    assert F.high_within(t, v, LV, 0.6e-9, 0.7e-9)
    assert not F.high_within(t, v, LV, 0.1e-9, 0.35e-9)
    with pytest.raises(FdMeasError):
        F.high_within(t, v, LV, 0.5e-9, 2e-9)


# ---- bisection


@pytest.mark.parametrize("flags_at,quiet_at,thr", [(60e-12, -10e-12, 16.3e-12), (100e-12, 150e-12, 127.9e-12)])
def test_bisection_finds_a_known_threshold_from_either_side(flags_at, quiet_at, thr):
    s = F.Bisection("x", flags_at, quiet_at)
    flags = (lambda x: x >= thr) if flags_at > quiet_at else (lambda x: x <= thr)
    for _ in range(10):
        x = s.next()
        s.record(x, flags(x))
    assert s.threshold() == pytest.approx(thr, abs=s.resolution())
    assert s.resolution() == pytest.approx(abs(flags_at - quiet_at) / 2 ** 10)


def test_a_search_that_never_or_always_flags_fails():
    for answer in (True, False):
        s = F.Bisection("x", 60e-12, -10e-12)
        for _ in range(6):
            s.record(s.next(), answer)
        with pytest.raises(FdMeasError):
            s.threshold()


def test_a_point_outside_the_bracket_is_refused():
    s = F.Bisection("x", 60e-12, -10e-12)
    with pytest.raises(FdMeasError):
        s.record(70e-12, True)


# ---- fd_sw capture


def test_a_pulse_is_in_the_word_that_starts_at_the_edge_from_the_boundary_on():
    assert F.word_of_pulse(50.0e-12, 50.0e-12) == 0
    assert F.word_of_pulse(49.9e-12, 50.0e-12) == -1
    assert F.word_of_pulse(-300e-12, 50e-12) == -1
    with pytest.raises(FdMeasError):
        F.word_of_pulse(1.5e-9, 50e-12)


def test_reads_that_match_each_pulse_once_have_no_fault():
    # pulses at edge 1 (before the boundary: read before edge 2) and edge 3 (after: read before 5)
    pulses = [(1, 40e-12, 45e-12), (3, 50e-12, 45e-12)]
    assert F.check_reads([0, 1, 0, 0, 1], pulses) == []


def test_a_pulse_read_twice_or_lost_or_in_the_wrong_word_is_a_fault():
    pulses = [(1, 40e-12, 45e-12), (3, 50e-12, 45e-12)]
    assert len(F.check_reads([0, 1, 1, 0, 1], pulses)) == 1          # read twice
    assert len(F.check_reads([0, 0, 0, 0, 1], pulses)) == 1          # lost
    assert len(F.check_reads([0, 1, 0, 1, 0], pulses)) == 2          # in the word before


def test_reads_are_taken_50_ps_before_each_rising_edge_of_the_word_clock():
    t = grid(7e-9, step=2e-12)
    clk = wave(t, [(1e-9, 1), (2e-9, 0), (3e-9, 1), (4e-9, 0), (5e-9, 1), (6e-9, 0)])
    # the flag changes 30 ps after edge 1 and again 40 ps before edge 3 (after that read? no: 50 ps)
    flag = wave(t, [(1.03e-9, 1), (4.96e-9, 0)])
    bits, e = F.reads(t, flag, clk, LV)
    assert e == pytest.approx([1e-9, 3e-9, 5e-9], abs=0.05e-12)
    assert list(bits) == [0, 1, 1]
    flag2 = wave(t, [(1.03e-9, 1), (4.94e-9, 0)])                    # falls 60 ps before edge 3
    assert list(F.reads(t, flag2, clk, LV)[0]) == [0, 1, 0]


def test_a_flag_that_is_moving_at_the_read_fails():
    t = grid(4e-9, step=2e-12)
    clk = wave(t, [(1e-9, 1), (2e-9, 0), (3e-9, 1)])
    flag = wave(t, [(2.95e-9, 1)])                                   # mid-ramp at the read
    with pytest.raises(FdMeasError):
        F.reads(t, flag, clk, LV)


def catch_wave(t, tau, width, new="A", into="new", flag="up", k="a"):
    """A catch_search_deck-like waveform: one clk_word edge at 0.5 ns, one flag pulse, the catchers."""
    e0 = 0.5e-9
    t0 = e0 + tau
    w = {"time": t, f"v(ck_{k})": wave(t, [(e0, 1)]), f"v({flag}_{k})": wave(t, [(t0, 1), (t0 + width, 0)])}
    cat = "cu" if flag == "up" else "cd"
    old = "B" if new == "A" else "A"
    for c in "AB":
        sets = (into == "new" and c == new) or (into == "old" and c == old) or into == "both"
        w[f"v(x{k}.{cat}{c.lower()})"] = wave(t, [(t0 + 30e-12, 1)] if sets else [])
    return w


@pytest.mark.parametrize("new", ["A", "B"])
def test_caught_names_the_word_whichever_catcher_holds_the_new_word(new):
    t = grid(1.2e-9)
    for into, want in (("new", (True, False)), ("old", (False, True)), ("both", (True, True))):
        n, o, tau, wid = F.caught(catch_wave(t, 47e-12, 40e-12, new, into), "a", "up", VDD, new)
        assert (n, o) == want
        assert tau == pytest.approx(47e-12, abs=0.05e-12)
        assert wid == pytest.approx(40e-12, abs=0.05e-12)


def test_caught_fails_on_a_missing_catcher_or_a_second_pulse():
    t = grid(1.2e-9)
    w = catch_wave(t, 47e-12, 40e-12)
    del w["v(xa.cub)"]
    with pytest.raises(FdMeasError):
        F.caught(w, "a", "up", VDD, "A")
    w = catch_wave(t, 47e-12, 40e-12)
    w["v(up_a)"] = wave(t, [(0.55e-9, 1), (0.6e-9, 0), (0.8e-9, 1), (0.85e-9, 0)])
    with pytest.raises(FdMeasError):
        F.caught(w, "a", "up", VDD, "A")


# ---- din's lone bits and the dead zone


def nrz(t, bits, ui, t0, high_shift=0.0):
    """NRZ din: bit k in [t0 + k ui, t0 + (k+1) ui); each rising edge high_shift late (narrower '1's)."""
    ch, prev = [], bits[0]
    for k in range(1, len(bits)):
        if bits[k] != prev:
            ch.append((t0 + k * ui + (high_shift if bits[k] else 0.0), bits[k]))
            prev = bits[k]
    return wave(t, ch, level0=bits[0])


def test_lone_bits_of_a_known_pattern_with_narrow_ones():
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0]
    t = grid(2.2e-9, step=1e-12)
    hi, lo = F.lone_bits(t, nrz(t, bits, 125e-12, 0.1e-9, high_shift=4e-12), LV)
    # lone '1's at bits 2 and 8 are 121 ps; lone '0's at bits 7 and 9 are 129 ps
    assert hi == pytest.approx([121e-12, 121e-12], abs=0.1e-12)
    assert lo == pytest.approx([129e-12, 129e-12], abs=0.1e-12)
    hi2, lo2 = F.lone_bits(t, VDD - nrz(t, bits, 125e-12, 0.1e-9, high_shift=4e-12), LV)
    assert hi2 == pytest.approx(lo, abs=0.1e-12) and lo2 == pytest.approx(hi, abs=0.1e-12)


def test_lone_bits_with_dinb_take_dins_rises_and_dinbs_rises():
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0]
    t = grid(2.2e-9, step=1e-12)
    din = nrz(t, bits, 125e-12, 0.1e-9)
    # dinb 3 ps late on every edge: a lone '1' (din rise to dinb rise) 3 ps longer, a lone '0' shorter
    dinb = VDD - nrz(t, bits, 125e-12, 0.1e-9 + 3e-12)
    hi, lo = F.lone_bits(t, din, LV, dinb=dinb)
    assert hi == pytest.approx([128e-12, 128e-12], abs=0.1e-12)
    assert lo == pytest.approx([122e-12, 122e-12], abs=0.1e-12)
    with pytest.raises(FdMeasError):                   # dinb given as din: two rises in a row
        F.lone_bits(t, din, LV, dinb=din)


def test_the_dead_zone_edge_is_the_width_margin_over_half_a_clock_period():
    assert F.dead_zone_edge_pct(115.2e-12, 110.2e-12) == pytest.approx(4.0)
    assert F.dead_zone_edge_pct(115.2e-12, 120.2e-12) == pytest.approx(-4.0)
    assert F.dead_zone_edge_pct(125e-12, 115e-12) == pytest.approx(2 * F.dead_zone_edge_pct(125e-12, 120e-12))
    with pytest.raises(FdMeasError):
        F.dead_zone_edge_pct(math.nan, 110e-12)


# ---- bench sources and the stepped clock


def test_pwl_source_ramps_are_centred_and_overlapping_edges_fail():
    lines = F.pwl_source("din", "din", 0, [(100e-12, 1), (225e-12, 0)])
    assert lines[0].startswith("Vdin s_din 0 pwl(0.0000p 0 90.0000p 0 110.0000p {vdd}")
    assert lines[-1] == "Rdin s_din din 500"
    with pytest.raises(FdMeasError):
        F.pwl_source("din", "din", 0, [(100e-12, 1), (110e-12, 0)])


def test_the_swept_clock_falls_from_the_first_to_the_last_frequency_and_keeps_its_phase():
    f = F.clock_freqs([-10.0, 10.0])
    assert f == pytest.approx([4e9 / 0.9, 4e9 / 1.1])
    sw = F.Sweep(f[0], f[1], 5e-9, 21e-9)
    assert sw.freq([5e-9, 13e-9, 21e-9]) == pytest.approx([f[0], 0.5 * (f[0] + f[1]), f[1]])
    assert sw.offset_pct([5e-9, 21e-9]) == pytest.approx([-10.0, 10.0])
    t = np.linspace(0, 21e-9, 200001)
    cyc = sw.cycles(t)
    assert cyc[0] == 0.0
    assert np.gradient(cyc, t)[1000:-1000] == pytest.approx(sw.freq(t)[1000:-1000], rel=1e-6)
    assert sw.time_of_offset(0.0) == pytest.approx(t[np.argmin(np.abs(sw.offset_pct(t)))], abs=0.2e-12)
    with pytest.raises(FdMeasError):
        sw.time_of_offset(12.0)
    with pytest.raises(FdMeasError):
        F.Sweep(f[1], f[0], 5e-9, 21e-9)                  # must fall in frequency
    with pytest.raises(FdMeasError):
        F.clock_freqs([float("nan")])


def test_the_word_clock_rises_every_eighth_period_and_falls_four_later():
    ch = F.word_clock_changes(10e-9, lambda t: 4e9 * np.asarray(t))
    rises = [tm for tm, lv in ch if lv == 1]
    falls = [tm for tm, lv in ch if lv == 0]
    assert rises == pytest.approx(np.array([0.25e-9, 2.25e-9, 4.25e-9, 6.25e-9, 8.25e-9]) + F.CLK_WORD_LAG_S, abs=0.3e-12)
    assert falls == pytest.approx(np.array([1.25e-9, 3.25e-9, 5.25e-9, 7.25e-9, 9.25e-9]) + F.CLK_WORD_LAG_S, abs=0.3e-12)


def test_the_front_ends_ring_phases_are_replaced_and_a_missing_one_fails():
    lines = ["Vsp1p p1p_s 0 sin(0.53 0.15 4e9 0)", "Vsp1n p1n_s 0 sin(0.53 -0.15 4e9 0)",
             "Vsp3p p3p_s 0 sin(0.53 0.15 4e9 6.25e-11)", "Vsp3n p3n_s 0 sin(0.53 -0.15 4e9 6.25e-11)",
             "Rsp1p p1p_s p1p 1000"]
    sw = F.Sweep(4e9 / 0.9, 4e9 / 1.1, 5e-9, 21e-9)
    out = F.swept_clock_lines(lines, VDD, sw)
    assert sum(" sffm(" in l for l in out) == 4 and "Rsp1p p1p_s p1p 1000" in out
    with pytest.raises(FdMeasError):
        F.swept_clock_lines(lines[1:], VDD, sw)


# ---- counting over the segments of a rates run


def rates_wave(up_times, dn_times, sw_at=None, fd_up_words=(), fd_dn_words=(), t_end=12e-9):
    """Flag pulses (55 ps) at the given starts, clk_word rising at 1 + 2n ns, fd_up / fd_dn high in
    the words read before the listed edges (their index n: read 50 ps before 1 + 2n ns)."""
    t = grid(t_end, step=2e-12)
    clk = []
    for n in range(6):
        clk += [(1e-9 + 2e-9 * n, 1), (2e-9 + 2e-9 * n, 0)]

    def pulses_of(ts):
        ch = []
        for x in sorted(ts):
            ch += [(x, 1), (x + 55e-12, 0)]
        return ch

    def word_flag(ns):
        ch = []
        for n in sorted(ns):
            ch += [(1e-9 + 2e-9 * (n - 1) + 1.1e-9, 1), (1e-9 + 2e-9 * n + 1.1e-9, 0)]
        return ch
    return {"time": t, "v(clk_word)": wave(t, clk), "v(fd_upr)": wave(t, pulses_of(up_times)),
            "v(fd_dnr)": wave(t, pulses_of(dn_times)), "v(xfsw.sw)": wave(t, [(sw_at, 1)] if sw_at else []),
            "v(fd_up)": wave(t, word_flag(fd_up_words)), "v(fd_dn)": wave(t, word_flag(fd_dn_words))}


TIMING = {"seg_starts_s": np.array([1.0e-9]), "seg_ends_s": np.array([11.5e-9]),
          "bin_edges_pct": np.array([-1.0, 1.0]), "t_en_s": 0.5e-9}


def test_segment_counts_of_known_pulses_and_words():
    # up pulses in the words [1, 3) and [5, 7) ns (+ boundary): read before edges 2 and 4 (5 and 9 ns)
    w = rates_wave([1.5e-9, 2.2e-9, 5.3e-9], [], fd_up_words=(2, 4))
    s = F.segment_counts(w["time"], w, TIMING, VDD)[0]
    assert s["up_pulses"] == 3 and s["dn_pulses"] == 0
    assert s["up_per_ns"] == pytest.approx(3 / (11.5 - 1.0))
    assert s["words"] == 4 and s["fd_up_words"] == 2
    assert s["up_words_missed"] == 0 and s["up_words_extra"] == 0


def test_segment_counts_catch_a_missed_and_an_extra_word():
    w = rates_wave([1.5e-9, 5.3e-9], [2.5e-9], fd_up_words=(3, 4), fd_dn_words=())   # want (2, 4), (2,)
    s = F.segment_counts(w["time"], w, TIMING, VDD)[0]
    assert s["up_words_missed"] == 1 and s["up_words_extra"] == 1
    assert s["dn_words_missed"] == 1 and s["dn_words_extra"] == 0


def test_dn_after_sw_is_set_must_not_be_read():
    w = rates_wave([1.5e-9], [6.3e-9], sw_at=1.6e-9, fd_up_words=(2,), fd_dn_words=(5,))
    s = F.segment_counts(w["time"], w, TIMING, VDD)[0]
    assert s["dn_words_extra"] == 1 and s["dn_words_missed"] == 0


# ---- windows' figures, the command


def searches(start_010=16e-12, start_101=15e-12, end_010=128e-12, end_101=129e-12, lead_i=6e-12, lead_q=5e-12,
             lag_i=0.0, lag_q=2.6e-12):
    r = {"fds_lead_i": lead_i, "fds_lead_q": lead_q, "fds_lag_i": lag_i, "fds_lag_q": lag_q}
    for pre, d in (("fdf", 0.0), ("fdfq", 0.7e-12)):
        r.update({f"{pre}_start_010": start_010 + d, f"{pre}_start_101": start_101 + d,
                  f"{pre}_end_010": end_010 - d, f"{pre}_end_101": end_101 - d})
    return r


@pytest.mark.parametrize("swap", [False, True])
def test_the_window_is_the_widest_of_both_patterns_and_the_margin_the_larger_phase_in_either_order(swap):
    a = dict(start_010=16e-12, start_101=15e-12, end_010=128e-12, end_101=129e-12, lead_i=6e-12, lead_q=5e-12)
    if swap:
        a = dict(start_010=15e-12, start_101=16e-12, end_010=129e-12, end_101=128e-12, lead_i=5e-12, lead_q=6e-12)
    out = F.combine_windows(searches(**a))
    assert out["fdf_start_s"] == pytest.approx(15e-12) and out["fdf_end_s"] == pytest.approx(129e-12)
    assert out["fdfq_start_s"] == pytest.approx(15.7e-12) and out["fdfq_end_s"] == pytest.approx(128.3e-12)
    assert out["fdf_width_s"] == pytest.approx(114e-12) and out["fdf_width_min_s"] == pytest.approx(110.6e-12)
    assert out["fds_lead_s"] == pytest.approx(6e-12) and out["fds_lag_s"] == pytest.approx(2.6e-12)


def test_the_command_prints_name_number_lines_and_fails_when_a_search_fails(monkeypatch, capsys, tmp_path):
    fake = F.combine_windows(searches())
    fake.update({"sw_capture": {"capture_s": 48e-12, "clear_end_s": 48e-12}, "cpu_s": 1.0,
                 "sw_table": [("up", "rise", 50e-12, 0)], "dn_long_pulses": 1})
    monkeypatch.setattr(F, "windows", lambda corner, folder: fake)
    assert F.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "fdf_start_ps = 15.000" in lines and "sw_capture_ps = 48.000" in lines
    assert all(" = " in l or l.startswith("#") for l in lines)

    def broken(corner, folder):
        raise FdMeasError("fd_faster start 010: never flagged")
    monkeypatch.setattr(F, "windows", broken)
    assert F.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
