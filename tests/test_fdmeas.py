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


def test_the_two_reads_of_a_pulse_name_its_word():
    assert F.word_of_reads(1, 0) == -1 and F.word_of_reads(0, 1) == 0
    assert F.word_of_reads(0, 0) is None and F.word_of_reads(1, 1) == 2


def pattern(b, hole=None, double=None, taus=None):
    """(tau, word) of pulses at taus (s) for a boundary b: -1 before it, 0 from it; None (read in no
    word) inside hole = (lo, hi), 2 (in two) inside double."""
    taus = np.linspace(-75e-12, 5e-12, 81) if taus is None else taus
    out = []
    for x in taus:
        w = -1 if x < b else 0
        if hole and hole[0] <= x < hole[1]:
            w = None
        if double and double[0] <= x < double[1]:
            w = 2
        out.append((float(x), w))
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_a_read_pattern_in_order_gives_the_span_of_its_change_in_either_order(order):
    pts = pattern(-36.4e-12)[::order]
    first0, last1 = F.refine("x", pts)
    assert first0 == pytest.approx(-36e-12) and last1 == pytest.approx(-37e-12)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kind", ["hole", "double"])
def test_a_read_pattern_with_a_pulse_read_in_no_word_or_in_two_fails_in_either_order(order, kind):
    pts = pattern(-36.4e-12, **{kind: (-36.45e-12, -36.4e-12)}, taus=np.linspace(-37e-12, -36e-12, 201))[::order]
    with pytest.raises(FdMeasError, match="no word" if kind == "hole" else "two words"):
        F.refine("x", pts)


@pytest.mark.parametrize("order", [1, -1])
def test_words_that_change_back_and_forth_pass_only_within_the_mixed_span(order):
    near = [(-36.42e-12, -1), (-36.41e-12, 0), (-36.40e-12, -1), (-36.39e-12, 0)]
    first0, last1 = F.refine("x", (pattern(-36.4e-12) + near)[::order])
    assert (first0, last1) == (pytest.approx(-36.41e-12), pytest.approx(-36.40e-12))
    far = [(-40e-12, 0), (-30e-12, -1)]
    with pytest.raises(FdMeasError, match="back and forth"):
        F.refine("x", (pattern(-36.4e-12) + far)[::order])


def test_a_read_pattern_with_one_word_only_fails():
    with pytest.raises(FdMeasError, match="not inside"):
        F.refine("x", pattern(10e-12))
    with pytest.raises(FdMeasError, match="not inside"):
        F.refine("x", pattern(-80e-12))


def fake_fd_sw(monkeypatch, bounds, hole_s=0.0):
    """boundary_search against a stand-in for the simulation: every pulse read in the word its
    case's boundary gives (bounds: case -> s), or in no word within hole_s after the boundary."""
    def run(deck, folder, name, wave):
        return {"deck": deck}

    def reads(w, k, vdd, tests):
        rows = fake_fd_sw.rows
        out = []
        for flag, d, m in tests:
            x = rows[int(k[1:])][(flag, d)]
            b = bounds[(flag, d)]
            word = None if b <= x < b + hole_s else (-1 if x < b else 0)
            out.append((flag, d, x + 0.25e-12, 40e-12, word))
        return out

    def deck(corner, rows, extra=None):
        fake_fd_sw.rows = rows
        return "deck"
    monkeypatch.setattr(F, "_run", run)
    monkeypatch.setattr(F, "instance_reads", reads)
    monkeypatch.setattr(F, "search_deck", deck)


BOUNDS = {("dn", "rise"): -38.123e-12, ("dn", "fall"): -36.5e-12, ("up", "rise"): -33.3e-12, ("up", "fall"): -37.7e-12}


def test_the_boundary_search_finds_each_boundary_to_its_finest_step(monkeypatch, tmp_path):
    fake_fd_sw(monkeypatch, BOUNDS)
    out = F.boundary_search("tt", tmp_path)
    for (f, d), b in BOUNDS.items():
        assert out[f"sw_boundary_{f}_{d}_s"] == pytest.approx(b + 0.25e-12, abs=F.CAP_STEP_S)
    assert out["sw_resolution_s"] <= F.CAP_STEP_S and out["sw_finest_step_s"] <= F.CAP_STEP_S
    assert out["sw_mixed_s"] == 0.0
    assert out["sw_search_pulses"] == 4 * out["sw_search_rounds"]          # one fd_sw a round
    # the bracket halves from CAP_RANGE_S each round: 80 ps to 0.005 ps in 14 rounds
    width = F.CAP_RANGE_S[1] - F.CAP_RANGE_S[0]
    assert out["sw_search_rounds"] == int(np.ceil(np.log2(width / F.CAP_STEP_S)))
    assert out["sw_boundary_rise_s"] == pytest.approx(0.5 * (BOUNDS[("dn", "rise")] + BOUNDS[("up", "rise")]) + 0.25e-12,
                                                      abs=F.CAP_STEP_S)


def test_the_boundary_search_finds_a_boundary_near_either_end_of_its_range(monkeypatch, tmp_path):
    near = {("dn", "rise"): F.CAP_RANGE_S[0] + 0.3e-12, ("dn", "fall"): F.CAP_RANGE_S[1] - 0.3e-12,
            ("up", "rise"): -50.0e-12, ("up", "fall"): -20.0e-12}
    fake_fd_sw(monkeypatch, near)
    out = F.boundary_search("tt", tmp_path)
    for (f, d), b in near.items():
        assert out[f"sw_boundary_{f}_{d}_s"] == pytest.approx(b + 0.25e-12, abs=F.CAP_STEP_S)


@pytest.mark.parametrize("outside_s", [F.CAP_RANGE_S[0] - 1e-12, F.CAP_RANGE_S[1] + 1e-12])
def test_a_boundary_outside_the_search_range_fails(monkeypatch, tmp_path, outside_s):
    fake_fd_sw(monkeypatch, {**BOUNDS, ("up", "fall"): outside_s})
    with pytest.raises(FdMeasError, match="not inside"):
        F.boundary_search("tt", tmp_path)


@pytest.mark.parametrize("hole_s", [0.012e-12, 0.065e-12, 2e-12])
def test_the_boundary_search_finds_a_hole_at_the_boundary(monkeypatch, tmp_path, hole_s):
    fake_fd_sw(monkeypatch, BOUNDS, hole_s=hole_s)
    with pytest.raises(FdMeasError, match="no word"):
        F.boundary_search("tt", tmp_path)


def search_wave(reads_up, reads_dn, up_starts, dn_starts):
    """A boundary deck's instance: clk_word as cap_clock(BOUNDARY_HOLD), flag pulses (40 ps) at the
    given starts (s), fd_up / fd_dn high over the reads listed (n: the read at E_n), changing
    40 ps after clk_word's falling edges as fd_sw's registers do."""
    clock = F.cap_clock(F.BOUNDARY_HOLD)
    falls = [tm for tm, lv in clock if lv == 0]
    t = grid(F.cap_edges(F.BOUNDARY_HOLD)[-1] - F.CAP_READ_S + 30e-12, step=1e-12)

    def flag(ns):
        ch = []
        for n in sorted(ns):
            ch += [(falls[n - 1] + 40e-12, 1), (falls[n] + 40e-12, 0)]
        return wave(t, ch, ramp=10e-12)

    def pul(starts):
        ch = []
        for x in sorted(starts):
            ch += [(x, 1), (x + 40e-12, 0)]
        return wave(t, ch, ramp=10e-12)
    return {"time": t, "v(ck_c0)": wave(t, clock), "v(up_c0)": pul(up_starts), "v(dn_c0)": pul(dn_starts),
            "v(fu_c0)": flag(reads_up), "v(fdn_c0)": flag(reads_dn)}


def test_the_boundary_decks_hold_clk_word_high_after_each_tested_edge():
    e = F.cap_edges(F.BOUNDARY_HOLD)
    assert len(e) == F.CAP_EDGES and e[0] == F.CAP_E0_S
    assert np.diff(e)[list(F.BOUNDARY_HOLD)] == pytest.approx(F.CAP_HOLD_S + F.CAP_LOW_S)
    assert np.diff(e)[[1, 3, 5, 7]] == pytest.approx(F.CAP_WORD_S)
    assert np.diff(F.cap_edges((), F.SIDE_EDGES)) == pytest.approx(F.CAP_WORD_S)
    highs = np.diff([tm for tm, _ in F.cap_clock(F.BOUNDARY_HOLD)])[0::2]
    assert highs[0] == pytest.approx(F.CAP_HOLD_S) and highs[1] == pytest.approx(F.CAP_HIGH_S)


def test_instance_reads_give_each_tests_word_and_start():
    e = F.cap_edges(F.BOUNDARY_HOLD).__getitem__
    w = search_wave([5, 8], [1, 4], [e(4) - 30e-12, e(6) - 40e-12], [e(0) - 50e-12, e(2) - 20e-12])
    got = F.instance_reads(w, "c0", VDD, F.CAP_TESTS)
    assert [(f, d, word) for f, d, _, _, word in got] == [
        ("up", "rise", -1), ("up", "fall", 0), ("dn", "rise", -1), ("dn", "fall", 0)]
    assert [x for _, _, x, _, _ in got] == pytest.approx([-30e-12, -40e-12, -50e-12, -20e-12], abs=0.3e-12)


def test_instance_reads_catch_a_lost_a_double_and_a_stray_read():
    e = F.cap_edges(F.BOUNDARY_HOLD).__getitem__
    pulses_up, pulses_dn = [e(4) - 30e-12, e(6) - 40e-12], [e(0) - 50e-12, e(2) - 20e-12]
    lost = F.instance_reads(search_wave([5, 8], [4], pulses_up, pulses_dn), "c0", VDD, F.CAP_TESTS)
    assert [word for *_, word in lost] == [-1, 0, None, 0]
    both = F.instance_reads(search_wave([5, 6, 8], [1, 4], pulses_up, pulses_dn), "c0", VDD, F.CAP_TESTS)
    assert [word for *_, word in both] == [2, 0, -1, 0]
    with pytest.raises(FdMeasError, match="where no pulse can be"):
        F.instance_reads(search_wave([2, 5, 8], [1, 4], pulses_up, pulses_dn), "c0", VDD, F.CAP_TESTS)
    with pytest.raises(FdMeasError, match="pulses"):
        F.instance_reads(search_wave([5, 8], [1, 4], pulses_up[:1], pulses_dn), "c0", VDD, F.CAP_TESTS)
    w = search_wave([5, 8], [1, 4], pulses_up, pulses_dn)
    del w["v(fdn_c0)"]
    with pytest.raises(FdMeasError):
        F.instance_reads(w, "c0", VDD, F.CAP_TESTS)


def test_the_capture_is_the_mean_of_the_four_boundaries():
    bound = {f"sw_boundary_{f}_{d}_s": b for (f, d), b in BOUNDS.items()}
    bound["_table"] = [("up", "rise", -30e-12, 0)]
    out = F.capture_figures(bound, {"_table": [("dn", "merge", 50e-12, -1)]}, {"_table": []})
    assert out["sw_capture"]["capture_s"] == pytest.approx(np.mean(list(BOUNDS.values())))
    assert out["sw_capture"]["clear_end_s"] == out["sw_capture"]["capture_s"]
    assert len(out["sw_table"]) == 2 and "_table" not in out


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


def test_a_pulse_just_after_an_edge_goes_with_one_waiting_from_the_word_before():
    # up at 1.5 ns waits at the edge at 3 ns; one 10 ps after that edge is read with it (before 5 ns)
    w = rates_wave([1.5e-9, 3.01e-9], [], fd_up_words=(2,))
    s = F.segment_counts(w["time"], w, TIMING, VDD)[0]
    assert s["up_words_missed"] == 0 and s["up_words_extra"] == 0
    # alone, it belongs to the word from the edge (read before 7 ns): reading it before 5 ns is wrong
    w = rates_wave([3.01e-9], [], fd_up_words=(2,))
    s = F.segment_counts(w["time"], w, TIMING, VDD)[0]
    assert s["up_words_missed"] == 1 and s["up_words_extra"] == 1
    w = rates_wave([3.01e-9], [], fd_up_words=(3,))
    s = F.segment_counts(w["time"], w, TIMING, VDD)[0]
    assert s["up_words_missed"] == 0 and s["up_words_extra"] == 0


def test_reads_after_the_edge_take_the_level_then_and_a_read_past_the_end_fails():
    t = grid(4e-9, step=2e-12)
    clk = wave(t, [(1e-9, 1), (2e-9, 0), (3e-9, 1)])
    flag = wave(t, [(1.03e-9, 1)])                       # rises 30 ps after edge 1
    assert list(F.reads(t, flag, clk, LV, t_read_s=-60e-12)[0]) == [1, 1]
    assert list(F.reads(t, flag, clk, LV)[0]) == [0, 1]
    with pytest.raises(FdMeasError, match="outside"):
        F.reads(t[t < 3.05e-9], flag[t < 3.05e-9], clk[t < 3.05e-9], LV, t_read_s=-60e-12)


@pytest.mark.parametrize("bad", ["missing", "nan"])
def test_window_figures_of_a_missing_or_garbled_window_fail(bad):
    r = searches()
    if bad == "missing":
        del r["fdfq_end_101"]
    else:
        r["fdf_start_010"] = float("nan")
    with pytest.raises(FdMeasError):
        F.window_figures(r)


def test_a_window_that_closes_is_a_figure_said_on_stderr(capsys):
    r = searches()
    r["fdf_end_101"] = 10e-12                                      # 101 on cki: 15 ps to 10 ps
    out = F.window_figures(r)
    assert out["fdf_width_min_s"] == pytest.approx(-5e-12)
    assert out["fdf_width_s"] > 100e-12                            # the other three stay open
    assert "ends before it starts (-5.00 ps)" in capsys.readouterr().err


def test_a_detector_that_never_flags_gives_flags_0_and_no_window_figures(monkeypatch, tmp_path, capsys):
    """fd_faster and fd_slower with no pulse at their outputs in any test: up_flags = dn_flags = 0,
    said on stderr, and combine_windows keeps no window figure of either half."""
    t = np.arange(0.0, 40e-9, 1e-12)
    quiet = {"time": t, **{f"v({n})": np.zeros_like(t) for n in ("din", "cki", "ckq", "xf.upi", "xf.upq", "up",
                                                                    "xs.dni", "xs.dnq", "dn")}}
    monkeypatch.setattr(F, "fdf_deck", lambda corner, x, cell=None, tck_s=F.TCK_S, **kw: ("deck", {}))
    monkeypatch.setattr(F, "fdf_clock_delay", lambda corner, folder, tck_s=F.TCK_S, cell=None: {"cki_delay_s": 40e-12})
    monkeypatch.setattr(F, "clock_leads", lambda t, w, lv, tck_s, t_from: {})
    monkeypatch.setattr(F, "fds_deck", lambda corner, x, long_one=False, tck_s=F.TCK_S: ("deck", {}))
    monkeypatch.setattr(F, "_run", lambda deck, folder, name, wave: quiet)
    monkeypatch.setattr(F, "FDF_SEARCHES", ())
    monkeypatch.setattr(F, "FDS_SEARCHES", ())
    up = F.fd_faster_windows("tt", tmp_path, iterations=2)
    dn = F.fd_slower_enclosure("tt", tmp_path, iterations=2)
    assert up == {"up_flags": 0} and dn == {"dn_flags": 0}
    err = capsys.readouterr().err
    assert "fd_faster: no up pulse" in err and "fd_slower: no dn pulse" in err
    out = F.combine_windows({**up, **dn})
    assert out == {"up_flags": 0, "dn_flags": 0}


def test_window_figures_give_the_widest_and_narrowest_of_the_four_windows():
    out = F.window_figures(searches(start_010=20e-12, end_010=130e-12))
    assert out["fdf_width_s"] == pytest.approx(114e-12)            # 101 on cki: 15 to 129 ps
    assert out["fdf_width_min_s"] == pytest.approx(108.6e-12)      # 010 on ckq: 20.7 to 129.3 ps
    assert out["fds_lead_i"] == 6e-12                              # other keys are kept as they are


def test_a_copy_of_fd_faster_is_defined_in_the_window_deck_and_tested_in_its_place(monkeypatch):
    monkeypatch.setattr(F.spice, "header", lambda corner=None: "* header\n")
    x = {n: 0.5 * (a + b) for n, _, _, w, _, _ in F.FDF_SEARCHES
         for a, b in [F.FDF_START_RANGE_S if w == "start" else F.FDF_END_RANGE_S]}
    copy = ".subckt fd_faster_s3 din dinb cki ckib ckq ckqb ckeb ckqeb rst up vdd vss\nR1 up 0 1k\n.ends fd_faster_s3\n"
    deck, _ = F.fdf_deck("tt", x, copy)
    assert ".subckt fd_faster_s3 din dinb" in deck
    assert "XF din dinb cki ckib ckq ckqb ckeb ckqeb rst up vdd 0 fd_faster_s3" in deck.splitlines()
    plain, _ = F.fdf_deck("tt", x)
    assert "XF din dinb cki ckib ckq ckqb ckeb ckqeb rst up vdd 0 fd_faster" in plain.splitlines() and "fd_faster_s3" not in plain
    with pytest.raises(FdMeasError):
        F.fdf_deck("tt", x, "R1 up 0 1k\n")


def test_the_command_gives_the_dead_zone_against_the_pulse_runs_lone_bit_and_takes_a_point(monkeypatch, capsys, tmp_path):
    from types import SimpleNamespace
    from skacq import fdseeds, frontend
    fake = F.combine_windows(searches())                           # widest window 114 ps
    fake.update({"sw_capture": {"capture_s": 48e-12, "clear_end_s": 48e-12}, "cpu_s": 1.0, "sw_table": []})
    seen = {}

    def windows(corner, folder):
        seen["corner"] = corner
        return fake
    monkeypatch.setattr(F, "windows", windows)
    monkeypatch.setattr(frontend, "pulse_response", lambda corner, folder: SimpleNamespace(fdf_lone_bit_min_s=119e-12))
    monkeypatch.setattr(fdseeds, "set_point", lambda corner, at, folder: seen.update(point=(corner, at)))
    assert F.main(["--corner", "ff", "--at", "temp=0", "--lone-bit", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "fdf_lone_bit_min_ps = 119.00" in lines and "lone_bit_margin_ps = 5.00" in lines
    assert "dead_zone_pulse_pct = 4.000" in lines                   # 5 ps over half of 250 ps
    assert seen["point"] == ("ff", {"temp": 0.0}) and seen["corner"] is None
    assert F.main(["--corner", "ff", "--at", "temp=cold", "--folder", str(tmp_path)]) == 1
    monkeypatch.setattr(frontend, "pulse_response", lambda corner, folder: SimpleNamespace(fdf_lone_bit_min_s=float("nan")))
    assert F.main(["--corner", "ff", "--lone-bit", "--folder", str(tmp_path)]) == 1


# ---- the rates run at another data rate


def _rates_deck(monkeypatch, **kw):
    monkeypatch.setattr(F.spice, "header", lambda corner=None: "* header\n")
    return F.rates_deck("tt", F.RATE_OFFSETS_PCT, **kw)


def _tx_edges(deck: str) -> np.ndarray:
    """Mid times (s) of the changes of the bench transmitter's p EMF (Vtx_p's PWL)."""
    lines = deck.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("Vtx_p "))
    text = lines[i].split("pwl(", 1)[1]
    for l in lines[i + 1:]:
        if not l.startswith("+"):
            break
        text += " " + l[1:]
    nums = [float(v) for v in text.replace("(", " ").replace(")", " ").split()]
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    k = np.flatnonzero(np.diff(v) != 0)
    return 0.5 * (t[k] + t[k + 1])


def _sffm(deck: str) -> list[float]:
    line = next(l for l in deck.splitlines() if l.startswith("Vsp1p "))
    return [float(v) for v in line.split("sffm(", 1)[1].rstrip(")").split()]


def test_the_rates_deck_at_4_gbps_sends_250_ps_bits_and_sweeps_the_clock_around_2_ghz(monkeypatch):
    from skacq.prbs import prbs7
    deck, tm = _rates_deck(monkeypatch, rate_gbps=4.0)
    assert "* bench transmitter (skacq/tx.py): 150 bits, UI 250 ps, first bit at 200 ps," in deck
    bits = np.asarray(prbs7(150))
    # the EMF leaves 0 V at the first bit, then changes where the bits do, each on a 250 ps bit edge
    want = F.RATE_TX_DELAY_S + 250e-12 * np.concatenate([[0], 1 + np.flatnonzero(np.diff(bits))])
    assert _tx_edges(deck) == pytest.approx(want, abs=0.01e-12)
    assert want[:3] == pytest.approx([0.2e-9, 1.7e-9, 1.95e-9])        # 0.95 and 1.075 ns at 8 Gb/s
    vo, va, fm, mdi, fc, *_ = _sffm(deck)
    f0, f1 = 2e9 / 0.90, 2e9 / 1.15                                      # -10 % and +15 % around 2 GHz
    assert fc == pytest.approx(0.5 * (f0 + f1), rel=1e-8) and mdi * fm == pytest.approx(0.5 * (f0 - f1), rel=1e-6)
    assert fm == pytest.approx(1 / (2 * 32e-9), rel=1e-9)                # 128 bits of 250 ps
    assert "tran 0.5p 37200.0p 0 1.5p" in deck.splitlines()
    sw = tm["sweep"]
    assert sw.freq(sw.time_of_offset(0.0)) == pytest.approx(2e9, rel=1e-9)
    assert sw.offset_pct([tm["seg_starts_s"][0], tm["seg_ends_s"][-1]]) == pytest.approx([-10.0, 15.0])
    assert tm["ui_s"] == 250e-12 and tm["tw_s"] == pytest.approx(4e-9) and tm["sweep_s"] == pytest.approx(32e-9)
    rises = [t for t, lv in F.word_clock_changes(tm["seg_ends_s"][-1], sw.cycles) if lv == 1]
    t0 = sw.time_of_offset(0.0)
    k = int(np.searchsorted(rises, t0))
    assert rises[k] - rises[k - 1] == pytest.approx(4e-9, rel=0.01)      # clk_word at 250 MHz at lock
    assert deck.splitlines()[0].endswith(", data at 4 Gb/s")


def test_the_rates_deck_at_8_gbps_is_the_one_it_was(monkeypatch):
    deck, tm = _rates_deck(monkeypatch)
    assert deck == _rates_deck(monkeypatch, rate_gbps=8.0)[0] == _rates_deck(monkeypatch, sweep_s=16e-9)[0]
    lines = deck.splitlines()
    assert lines[0] == "fd flag rates at tt: clock swept over [-10.0, -5.0, 0.0, 5.0, 10.0, 15.0] %"
    assert "* bench transmitter (skacq/tx.py): 170 bits, UI 125 ps, first bit at 200 ps," in lines
    assert _tx_edges(deck)[:3] == pytest.approx([0.2e-9, 0.95e-9, 1.075e-9], abs=0.01e-12)
    assert _sffm(deck)[2:5] == [31250000.0, 15.4589372, 3.96135266e9]  # as written before the rate argument
    assert "tran 0.5p 21200.0p 0 1.5p" in lines
    assert tm["ui_s"] == F.UI_S and tm["tw_s"] == F.TW_S and tm["sweep"].f_lock == 4e9


@pytest.mark.parametrize("rate", [3.9, 8.1, 2.0, 16.0, float("nan"), "fast", True])
def test_a_rate_outside_4_to_8_gbps_is_refused_before_any_run(monkeypatch, tmp_path, rate):
    def no_run(*a, **k):
        raise AssertionError("a run was started")
    monkeypatch.setattr(F, "_run", no_run)
    monkeypatch.setattr(F.spice, "header", lambda corner=None: "* header\n")
    with pytest.raises(ValueError):
        F.flag_rates("tt", tmp_path, rate_gbps=rate)
    with pytest.raises(ValueError):
        F.rates_deck("tt", F.RATE_OFFSETS_PCT, rate_gbps=rate)


def test_the_rate_timing_of_the_ends_of_the_range():
    assert F.rate_timing(8.0) == (125e-12, 4e9) and F.rate_timing() == (F.UI_S, 4e9)
    assert F.rate_timing(4) == (250e-12, 2e9)
    ui, f = F.rate_timing(6.0)
    assert ui == pytest.approx(1e-9 / 6) and f == pytest.approx(3e9)


def fake_rates(lone_s=240e-12):
    arr = {k: np.zeros(2) for k in ("up_per_ns", "dn_per_ns", "fd_up_per_word", "fd_dn_per_word", "up_pulses",
                                     "dn_pulses", "words", "up_words_missed", "up_words_extra",
                                     "dn_words_missed", "dn_words_extra")}
    return {"offsets_pct": np.array([-5.0, 5.0]), **arr, "din_lone_bit_min_s": lone_s, "bits": 128, "cpu_s": 1.0}


def test_the_command_at_4_gbps_runs_the_windows_at_500_ps_and_the_rates_at_4_gbps(monkeypatch, capsys, tmp_path):
    fake = F.combine_windows(searches())                           # widest window 114 ps
    fake.update({"sw_capture": {"capture_s": 48e-12, "clear_end_s": 48e-12}, "cpu_s": 1.0, "sw_table": []})
    seen = {}

    def windows(corner, folder, **kw):
        seen["windows"] = (corner, kw)
        return dict(fake, fdf_width_s=235e-12)

    def flag_rates(corner, folder, **kw):
        seen["rates"] = (corner, kw)
        return fake_rates(240e-12)
    monkeypatch.setattr(F, "windows", windows)
    monkeypatch.setattr(F, "flag_rates", flag_rates)
    assert F.main(["--corner", "tt", "--rates", "--rate-gbps", "4", "--folder", str(tmp_path)]) == 0
    assert seen["windows"] == ("tt", {"tck_s": 500e-12}) and seen["rates"] == ("tt", {"rate_gbps": 4.0})
    lines = capsys.readouterr().out.splitlines()
    assert "dead_zone_edge_pct = 2.000" in lines                   # 5 ps over half of 500 ps
    assert "up_per_ns_m5 = 0" in lines and "rates_bits = 128" in lines
    assert F.main(["--corner", "tt", "--rates", "--folder", str(tmp_path)]) == 0
    assert seen["windows"] == ("tt", {}) and seen["rates"] == ("tt", {})
    assert "dead_zone_edge_pct = 4.000" in capsys.readouterr().out.splitlines()   # 5 ps over half of 250 ps
    assert F.main(["--corner", "tt", "--rates", "--rate-gbps", "9", "--folder", str(tmp_path)]) == 1
    assert F.main(["--corner", "tt", "--lone-bit", "--rate-gbps", "4", "--folder", str(tmp_path)]) == 1


def test_the_command_runs_the_rates_at_the_point_that_at_sets(monkeypatch, capsys, tmp_path):
    from skacq import fdseeds
    fake = F.combine_windows(searches())
    fake.update({"sw_capture": {"capture_s": 48e-12, "clear_end_s": 48e-12}, "cpu_s": 1.0, "sw_table": []})
    seen = {}
    monkeypatch.setattr(F, "windows", lambda corner, folder, **kw: seen.update(windows=corner) or fake)
    monkeypatch.setattr(F, "flag_rates", lambda corner, folder, **kw: seen.update(rates=corner) or fake_rates())
    monkeypatch.setattr(fdseeds, "set_point", lambda corner, at, folder: None)
    assert F.main(["--corner", "ff", "--at", "temp=0", "--rates", "--folder", str(tmp_path)]) == 0
    assert seen == {"windows": None, "rates": None}               # both at the point's header


# ---- fd_faster's window ends on the slice's clocks (ckeb, ckqeb from clk_mix)


def clock_wave(t, t_rise, period, level0=0):
    """A 50 % clock rising through LV at t_rise + k period (20 ps ramps)."""
    ch, k = [], 0
    while t_rise + k * period < t[-1]:
        ch += [(t_rise + k * period, 1), (t_rise + (k + 0.5) * period, 0)]
        k += 1
    return wave(t, [c for c in ch if c[0] > 10e-12], level0)


def test_the_end_clocks_lead_is_measured_against_the_nearest_edge_both_ways():
    t = grid(3e-9)
    T = 250e-12
    w = {"v(ckib)": clock_wave(t, 225e-12, T), "v(ckeb)": clock_wave(t, 211e-12, T),      # ckeb 14 ps early
         "v(ckqb)": clock_wave(t, 287.5e-12, T), "v(ckqeb)": clock_wave(t, 279.5e-12, T)}  # ckqeb 8 ps early
    out = F.clock_leads(t, w, LV, T, 0.5e-9)
    assert out["end_lead_i_s"] == pytest.approx(14e-12, abs=0.05e-12)
    assert out["end_lead_q_s"] == pytest.approx(8e-12, abs=0.05e-12)
    assert out["end_lead_i_fall_s"] == pytest.approx(14e-12, abs=0.05e-12)
    # swapped: a clock that lags reads a negative lead, not its distance to the edge before
    w2 = {**w, "v(ckeb)": w["v(ckib)"], "v(ckib)": w["v(ckeb)"]}
    assert F.clock_leads(t, w2, LV, T, 0.5e-9)["end_lead_i_s"] == pytest.approx(-14e-12, abs=0.05e-12)
    with pytest.raises(FdMeasError):
        F.clock_leads(t, {k: v for k, v in w.items() if k != "v(ckqeb)"}, LV, T, 0.5e-9)
    with pytest.raises(FdMeasError):                 # an end clock with no edge near ckib's
        F.clock_leads(t, {**w, "v(ckeb)": np.zeros_like(t)}, LV, T, 0.5e-9)


def test_the_clock_run_gives_ckis_delay_after_p1p_and_the_windows_are_placed_by_it(monkeypatch, tmp_path):
    T = 250e-12
    p1 = (F.FDF_T0_S - F.FDF_CKI_DELAY_S) % T              # the clock run's p1p crossing
    t = grid(F.FDF_T0_S + 4 * T)
    w = {"time": t, "v(cki)": clock_wave(t, p1 + 43e-12, T), "v(ckib)": clock_wave(t, p1 + 43e-12 + T / 2, T),
         "v(xf.dib)": clock_wave(t, p1 + 50e-12 + T / 2, T), "v(xf.dqb)": clock_wave(t, p1 + 50e-12 + 0.75 * T, T),
         "v(ckeb)": clock_wave(t, p1 + 30e-12 + T / 2, T), "v(ckqb)": clock_wave(t, p1 + 43e-12 + 0.75 * T, T),
         "v(ckqeb)": clock_wave(t, p1 + 32e-12 + 0.75 * T, T)}
    seen = {}

    def run(deck, folder, name, wave_):
        seen["deck"] = deck
        return w
    monkeypatch.setattr(F, "_run", run)
    out = F.fdf_clock_delay("tt", tmp_path, T)
    assert out["cki_delay_s"] == pytest.approx(43e-12, abs=0.05e-12)
    assert out["end_lead_i_s"] == pytest.approx(13e-12, abs=0.05e-12)
    assert out["end_lead_q_s"] == pytest.approx(11e-12, abs=0.05e-12)
    assert out["arm_rise_i_s"] == pytest.approx(7e-12, abs=0.05e-12) and out["arm_fall_q_s"] == pytest.approx(7e-12, abs=0.05e-12)
    assert "Vdin" in seen["deck"] and "pwl(0.0000p 0)" in seen["deck"]     # din at rest in the clock run
    with pytest.raises(FdMeasError):
        monkeypatch.setattr(F, "_run", lambda *a: {**w, "v(cki)": np.zeros_like(t)})
        F.fdf_clock_delay("tt", tmp_path, T)


def test_the_window_deck_takes_the_slices_clock_path_on_eight_bench_ring_phases(monkeypatch):
    monkeypatch.setattr(F.spice, "header", lambda corner=None: "* header\n")
    T = 500e-12
    x = {n: 0.5 * (a + b) for n, _, _, w, _, _ in F.FDF_SEARCHES
         for a, b in [F.FDF_START_RANGE_S if w == "start" else F.fdf_end_range(T)]}
    deck, tests = F.fdf_deck("tt", x, tck_s=T, cki_delay_s=31e-12)
    lines = deck.splitlines()
    src = {l.split()[0]: l for l in lines if l.startswith("Vsp")}
    assert sorted(src) == [f"Vsp{k}{s}" for k in "1234" for s in "np"]
    td = {k: float(v.split("sin(")[1].split()[3].rstrip(")")) for k, v in src.items()}
    p1 = (F.FDF_T0_S - 31e-12) % T                         # cki placed at FDF_T0_S + k T
    assert td["Vsp1p"] == pytest.approx(p1, abs=1e-15) and td["Vsp1n"] == td["Vsp1p"]
    for k, lag in (("2", T / 8), ("3", T / 4), ("4", 3 * T / 8)):   # each tap 45 degrees behind the one before
        assert td[f"Vsp{k}p"] == pytest.approx(p1 + lag, abs=1e-15)
    for inst in ("Xbe p1n p4p p1p p4n ckeb", "Xbqe p3n p2n p3p p2p ckqeb", "Xbib p1n p1p ckib"):
        assert any(l.startswith(inst) for l in lines), inst
    assert sum(l.endswith(" clk_mix") for l in lines) == 2                 # the slice's two, no dummies
    assert "XF din dinb cki ckib ckq ckqb ckeb ckqeb rst up vdd 0 fd_faster" in lines
    assert not any(l.startswith("Vcki") for l in lines)     # no ideal clock source
    a, b = tests["fdf_end_010"]
    assert a == pytest.approx(F._ref(1, 0, "i", T, F.FDF_T0_S) + F.FDF_FIRST_IN_S)
    with pytest.raises(FdMeasError):
        F.fdf_deck("tt", x, tck_s=T, cki_delay_s=math.nan)


def test_the_swept_ring_phases_take_all_eight_when_the_slices_clk_mix_are_in():
    mid = "0.53"
    lines = [f"Vsp{k}{s} p{k}{s}_s 0 sin({mid} {'-' if s == 'n' else ''}0.15 4e9 0)" for k in "1234" for s in "pn"]
    sw = F.Sweep(4e9 / 0.9, 4e9 / 1.1, 5e-9, 21e-9)
    out = F.swept_clock_lines(lines, VDD, sw)
    assert sum(" sffm(" in l for l in out) == 8
    pc = {l.split()[0]: float(l.split()[-1].rstrip(")")) for l in out}
    # p2 an eighth and p4 three eighths of a cycle behind p1, p1n on p1p's carrier
    assert pc["Vsp2p"] - pc["Vsp1p"] == pytest.approx(-45.0) and pc["Vsp4n"] - pc["Vsp1n"] == pytest.approx(-135.0)
    assert pc["Vsp3p"] - pc["Vsp1p"] == pytest.approx(-90.0)


def test_the_arming_margins_are_the_end_chains_delay_behind_ckib_both_ways():
    t = grid(3e-9)
    T = 500e-12
    ckib, ckqb = clock_wave(t, 350e-12, T), clock_wave(t, 475e-12, T)
    # dib rises 6 ps after ckib and falls 11 ps after it; dqb rises 2 ps before ckqb (saturated end)
    dib = wave(t, [c for k in range(6) for c in ((350e-12 + 6e-12 + k * T, 1), (600e-12 + 11e-12 + k * T, 0))])
    dqb = wave(t, [c for k in range(6) for c in ((475e-12 - 2e-12 + k * T, 1), (725e-12 + 4e-12 + k * T, 0))])
    w = {"v(ckib)": ckib, "v(ckqb)": ckqb, "v(xf.dib)": dib, "v(xf.dqb)": dqb}
    m = F.arming_margins(t, w, LV, T, 0.3e-9)
    assert m["arm_rise_i_s"] == pytest.approx(6e-12, abs=0.05e-12)
    assert m["arm_fall_i_s"] == pytest.approx(11e-12, abs=0.05e-12)
    assert m["arm_rise_q_s"] == pytest.approx(-2e-12, abs=0.05e-12)      # a negative margin: the end saturates
    assert m["arm_fall_q_s"] == pytest.approx(4e-12, abs=0.05e-12)
    with pytest.raises(FdMeasError):
        F.arming_margins(t, {k: v for k, v in w.items() if k != "v(xf.dqb)"}, LV, T, 0.3e-9)


def test_the_rates_deck_sweeps_all_eight_ring_phases_into_the_slices_clk_mix(monkeypatch):
    monkeypatch.setattr(F.spice, "header", lambda corner=None: "* header\n")
    deck, timing = F.rates_deck("tt", (-5.0, 0.0, 5.0), sweep_s=2e-9)
    lines = deck.splitlines()
    sffm = [l for l in lines if " sffm(" in l]
    assert sorted(l.split()[0] for l in sffm) == sorted(f"Vsp{k}{s}" for k in "1234" for s in "pn")
    assert not any(" sin(" in l and l.startswith("Vsp") for l in lines)     # every phase swept
    assert "Xfdf din dinb cki ckib ckq ckqb ckeb ckqeb fd_rst fd_upr vddfd 0 fd_faster" in lines
    for inst in ("Xbe p1n p4p p1p p4n ckeb", "Xbqe p3n p2n p3p p2p ckqeb"):
        assert any(l.startswith(inst) for l in lines), inst
    assert sum(l.endswith(" clk_mix") for l in lines) == 2                 # the slice's two, no dummies
    assert any(l.endswith("clk_mix.sp") for l in lines)                   # the cell is included
