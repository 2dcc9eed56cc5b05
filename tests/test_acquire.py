"""Known answers and garbled inputs for the lock, false-lock, lock-time and jitter-tolerance
judgement of skacq.acquire, on traces written here."""
import math
import re

import numpy as np
import pytest

from skacq import ROOT, acquire
from skacq.acquire import JudgeError, LockVerdict

WORD_S = 2e-9
F_DATA = 4e9


def trace(n=400, lock_from=None, lock_until=None, err_words=(), slip_words=(), ppm=0.0, p_err=0.0):
    """A trace of n words, 2 ns apart, lock 1 in [lock_from, lock_until), cki at ppm from the data."""
    lock = np.zeros(n, dtype=int)
    if lock_from is not None:
        lock[lock_from:lock_until] = 1
    errs = np.zeros(n, dtype=int)
    errs[list(err_words)] = 3
    slips = np.zeros(n, dtype=int)
    slips[list(slip_words)] = 1
    return {"lock": lock.tolist(), "t_s": (WORD_S * (np.arange(n) + 1)).tolist(),
            "f_ck_hz": [F_DATA * (1 + ppm * 1e-6)] * n, "f_data_hz": [F_DATA] * n,
            "bit_errors": errs.tolist(), "slips": slips.tolist(), "p_err": [p_err] * n,
            "bits_compared": [16] * n, "code": [100] * n, "band": [1] * n, "cal_fail": [0] * n,
            "state": [7] * n, "unknown": [0] * n}


def test_lock_time_is_from_the_span_start_to_the_word_that_presents_lock():
    v = acquire.judge_lock(trace(lock_from=40))
    assert v.lock_word == 40
    assert v.lock_time_s == pytest.approx(41 * WORD_S)          # words 0..40 inclusive
    assert v.locked and v.held and not v.false_lock and v.reason == "locked"


def test_lock_time_of_a_later_span_counts_from_that_span():
    v = acquire.judge_lock(trace(n=500, lock_from=150), start=100)
    assert v.lock_time_s == pytest.approx(51 * WORD_S)


def test_never_raised_is_not_locked_and_not_false():
    v = acquire.judge_lock(trace())
    assert v.lock_word is None and not v.locked and not v.false_lock


def test_bit_errors_while_locked_make_a_false_lock():
    v = acquire.judge_lock(trace(lock_from=20, err_words=(30,)))
    assert v.false_lock and not v.locked and v.errors_after_lock == 3


def test_errors_before_lock_or_while_lock_is_low_do_not_count():
    v = acquire.judge_lock(trace(lock_from=20, err_words=(5, 19)))
    assert v.locked and v.errors_after_lock == 0
    v = acquire.judge_lock(trace(lock_from=20, lock_until=60, err_words=(70,)))
    assert not v.false_lock and not v.held and not v.locked and "fell at word 60" in v.reason


def test_slips_while_locked_make_a_false_lock():
    v = acquire.judge_lock(trace(lock_from=20, slip_words=(50, 51)))
    assert v.false_lock and v.slips_after_lock == 2


@pytest.mark.parametrize("ppm,false", [(499.0, False), (-499.0, False), (501.0, True), (-501.0, True),
                                       (-500000.0, True)])
def test_a_lock_at_a_wrong_rate_or_a_harmonic_is_false(ppm, false):
    v = acquire.judge_lock(trace(lock_from=20, ppm=ppm))
    assert v.false_lock is false
    assert v.freq_error_ppm == pytest.approx(ppm, abs=1e-6)


@pytest.mark.parametrize("bad,match", [
    ({"lock": None}, "not a number|missing"),
    ({"lock": [0, 1]}, "unequal"),
    ({"p_err": [float("nan")] * 400}, "not finite"),
    ({"unknown": [0] * 50 + [1] + [0] * 349}, "X or Z at word 50"),
    ({"lock": [2] * 400}, "other than 0 and 1"),
])
def test_a_garbled_trace_fails(bad, match):
    t = trace()
    for k, v in bad.items():
        if v is None:
            del t[k]
        else:
            t[k] = v
    with pytest.raises(JudgeError, match=match):
        acquire.judge_lock(t)


def test_a_lock_raised_in_the_last_256_words_is_too_late_to_judge_and_unlocked():
    n = 1000
    for k in (n - 1, n - 256):                    # the last word, and 256 words from the end
        v = acquire.judge_lock(trace(n=n, lock_from=k))
        assert v.lock_word == k and not v.locked and not v.held and not v.false_lock, v
        assert "too late" in v.reason
        assert acquire.lock_figures([v])["unlocked_starts"] == 1
    v = acquire.judge_lock(trace(n=n, lock_from=n - 257))   # 257 words from the end: judged
    assert v.locked and v.held and v.reason == "locked"
    # the same edge at the end of a span inside the trace
    assert not acquire.judge_lock(trace(n=n, lock_from=500), 0, 756).held
    assert acquire.judge_lock(trace(n=n, lock_from=500), 0, 757).locked


def test_a_false_lock_is_caught_by_the_frequency_average_over_the_judged_span():
    n = 1000
    t = trace(n=n, lock_from=n - 257)
    # 600 ppm fast over the 257 judged words, 0 ppm before the lock: the mean of the locked words
    t["f_ck_hz"] = [F_DATA] * (n - 257) + [F_DATA * (1 + 600e-6)] * 257
    v = acquire.judge_lock(t)
    assert v.false_lock and not v.locked and v.freq_error_ppm == pytest.approx(600.0)
    # half the judged words 1000 ppm off, half on the rate: a mean of about 500 ppm (just over)
    t["f_ck_hz"] = [F_DATA] * (n - 257) + [F_DATA * (1 + 1000e-6)] * 129 + [F_DATA] * 128
    v = acquire.judge_lock(t)
    assert v.false_lock and v.freq_error_ppm == pytest.approx(1000 * 129 / 257)


def test_a_span_that_does_not_fit_fails():
    with pytest.raises(JudgeError):
        acquire.judge_lock(trace(n=10), start=9)


def _v(t):
    return LockVerdict(1, t, True, False, True, 0, 0, 0.0, "locked")


def test_lock_figures_take_the_worst_start_in_either_order():
    a = acquire.lock_figures([_v(1e-6), _v(3e-6)])
    b = acquire.lock_figures([_v(3e-6), _v(1e-6)])
    assert a["lock_time_us"] == pytest.approx(3.0) and b["lock_time_us"] == pytest.approx(3.0)
    assert (a["worst_start"], b["worst_start"]) == (1, 0)
    assert a["lock_starts"] == 2 and a["false_locks"] == 0 and a["unlocked_starts"] == 0


NEVER = LockVerdict(None, None, False, False, False, 0, 0, None, "lock never raised")
DROPPED = LockVerdict(5, 0.5e-6, False, False, False, 0, 0, 0.0, "lock fell at word 90")
FALSE = LockVerdict(5, 5e-6, True, True, False, 9, 0, 0.0, "9 bit errors after lock")


def test_lock_time_holds_over_the_starts_that_locked_and_the_others_are_counted():
    f = acquire.lock_figures([_v(1e-6), NEVER, FALSE, DROPPED, _v(2e-6)])
    assert f["lock_time_us"] == pytest.approx(2.0) and f["worst_start"] == 4
    assert f["false_locks"] == 1 and f["unlocked_starts"] == 2 and f["lock_starts"] == 5


def test_with_no_start_locked_there_is_no_lock_time():
    f = acquire.lock_figures([NEVER, DROPPED])
    assert f["lock_time_us"] is None and f["worst_start"] is None
    assert f["unlocked_starts"] == 2


def test_lock_figures_of_nothing_or_a_locked_start_without_a_time_fail():
    with pytest.raises(JudgeError):
        acquire.lock_figures([])
    with pytest.raises(JudgeError):
        acquire.lock_figures([LockVerdict(1, None, True, False, True, 0, 0, 0.0, "locked")])


def test_error_rate_is_the_summed_probability_over_the_bits_compared():
    t = trace(n=100, p_err=1.6e-11)              # 16 bits a word: 1e-12 a bit
    assert acquire.error_rate(t, 0, 100) == pytest.approx(1e-12)
    t["p_err"] = [0.0] * 90 + [1.6e-10] * 10    # only the last ten words
    assert acquire.error_rate(t, 90, 100) == pytest.approx(1e-11)
    assert acquire.error_rate(t, 0, 90) == 0.0


def test_error_rate_with_no_bit_compared_or_a_negative_probability_fails():
    t = trace(n=100)
    t["bits_compared"] = [0] * 100
    with pytest.raises(JudgeError):
        acquire.error_rate(t, 0, 100)
    t = trace(n=100, p_err=-1e-3)
    with pytest.raises(JudgeError):
        acquire.error_rate(t, 0, 100)


def test_largest_passing_is_the_last_of_an_unbroken_run_from_the_smallest():
    assert acquire.largest_passing([0.2, 0.3, 0.5, 0.8], [True, True, False, True]) == 0.3
    assert acquire.largest_passing([0.8, 0.5, 0.3, 0.2], [True, False, True, True]) == 0.3   # order
    assert acquire.largest_passing([0.2, 0.3], [True, True]) == 0.3
    assert acquire.largest_passing([0.2, 0.3], [False, True]) == 0.0


@pytest.mark.parametrize("amps,passed", [([], []), ([0.2, 0.2], [True, True]), ([0.2], [1]),
                                         ([0.2, float("nan")], [True, True]), ([0.2], [True, False])])
def test_largest_passing_of_garbled_input_fails(amps, passed):
    with pytest.raises(JudgeError):
        acquire.largest_passing(amps, passed)


def test_rtl_parameter_reads_the_design_as_written(tmp_path):
    p = tmp_path / "top.sv"
    p.write_text("module m #(\n    parameter int KP = 512,   // 2 LSB\n    parameter int FB = 8\n) ();\nendmodule\n")
    assert acquire.rtl_parameter("KP", p) == 512 and acquire.rtl_parameter("FB", p) == 8
    with pytest.raises(JudgeError):
        acquire.rtl_parameter("KI", p)
    assert acquire.rtl_parameter("FB") >= 4                  # the project's own cdr_ctrl


def _table():
    """Three straight bands: 1.5 GHz + 3 MHz, 2.4 GHz + 4 MHz, 3.5 GHz + 5 MHz a code."""
    c = np.arange(256)
    return np.vstack([1.5e9 + 3e6 * c, 2.4e9 + 4e6 * c, 3.5e9 + 5e6 * c])


def test_kp_step_is_the_code_step_times_the_local_slope_over_f():
    f = _table()
    got = acquire.kp_step_ppm(f, 2, 100, 2.0)
    assert got == pytest.approx(2 * 5e6 / (3.5e9 + 5e8) * 1e6)            # 2500 ppm
    assert acquire.kp_step_ppm(f, 1, 100, 2.0) == pytest.approx(2 * 4e6 / 2.8e9 * 1e6)
    assert acquire.kp_step_ppm(f, 0, 100, 2.0) == pytest.approx(2 * 3e6 / 1.8e9 * 1e6)
    with pytest.raises(JudgeError):
        acquire.kp_step_ppm(f[:2], 0, 100, 2.0)                           # the two-band table
    with pytest.raises(JudgeError):
        acquire.kp_step_ppm(f, 3, 100, 2.0)


def test_default_starts_hold_both_ends_of_each_band_at_nine_rates_and_are_seventy_two():
    s = acquire.default_starts()
    ppms = [-2000.0, -1500.0, -1000.0, -500.0, 0.0, 500.0, 1000.0, 1500.0, 2000.0]
    assert len(s) == 72 and len({x["name"] for x in s}) == len(s)
    warm = [(x["init_band"], x["init_code"], x["tx"]["ppm"]) for x in s if x["warm"]]
    assert len(warm) == 57 and len(set(warm)) == 57
    for band in (0, 1, 2):
        for code in (0, 255):
            for ppm in ppms:
                assert (band, code, ppm) in warm
        assert (band, 128, 0.0) in warm                                   # mid-band
    cold = [x for x in s if not x["warm"]]
    assert len(cold) == 15
    per = {p: sum(x["tx"]["ppm"] == p for x in cold) for p in ppms}
    assert per == {p: (3 if p in (-2000.0, 0.0, 2000.0) else 1) for p in ppms}
    assert len({x["tx"]["seed"] for x in cold}) == 15                     # each cold start its own seed
    prbs7 = {x["name"] for x in s if x["tx"]["pattern"] == "prbs7"}
    assert prbs7 == {"warm_b0_c128_+0ppm", "warm_b1_c128_+0ppm", "warm_b2_c128_+0ppm"}
    assert all(x["tx"]["pattern"] == "prbs31" for x in s if x["name"] not in prbs7)
    assert len({x["seed"] for x in s}) == len(s)
    assert len({round(x["tx"]["phase_ui"], 9) for x in s}) > 60           # phases spread
    assert all("ui_s" not in x["tx"] for x in s)                          # 8 Gb/s: the Tx's own UI


# ---- the continuous-rate run


def test_cr_starts_are_sixty_seven_by_default_with_the_harmonic_codes_of_the_table():
    from skacq import link
    f = link.synthetic_ring_table()        # bands 1.60-2.50, 2.35-3.55, 3.35-4.75 GHz
    s = acquire.cr_starts(acquire.CR_RATES_GBPS, f)
    assert len(s) == 67 and acquire.cr_start_count() == 67
    assert len({x["name"] for x in s}) == 67 and len({x["seed"] for x in s}) == 67
    assert acquire.CR_RATES_GBPS == (4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0)
    for r in acquire.CR_RATES_GBPS:
        at = [x for x in s if x["rate_gbps"] == r]
        edges = {(x["init_band"], x["init_code"]) for x in at if x["kind"] == "edge"}
        assert edges == {(b, c) for b in (0, 1, 2) for c in (0, 255)}
        assert sum(x["kind"] == "cold" and not x["warm"] for x in at) == 1
        assert all(x["tx"]["ui_s"] == pytest.approx(1e-9 / r) for x in at)
        assert len(at) == (9 if r in (4.0, 8.0) else 7)
    harm = {(x["rate_gbps"], x["init_band"]): x["init_code"] for x in s if x["kind"] == "harmonic"}
    assert set(harm) == {(4.0, 2), (4.0, 1), (8.0, 0), (8.0, 1)}
    # nearest codes, from the table's own formula: band 2 reaches 4 GHz near code 135, band 1 tops
    # out at 3.55 GHz (code 255), band 0 passes 2 GHz near code 127, band 1 starts at 2.35 (code 0)
    for (r, band), code in harm.items():
        target = 4e9 if r == 4.0 else 2e9
        err = np.abs(f[band] - target)
        assert err[code] == err.min()
    assert harm[(4.0, 1)] == 255 and harm[(8.0, 1)] == 0
    assert 120 < harm[(4.0, 2)] < 150 and 110 < harm[(8.0, 0)] < 145
    assert abs(f[2, harm[(4.0, 2)]] - 4e9) < 6e6 and abs(f[0, harm[(8.0, 0)]] - 2e9) < 4e6


def test_cr_starts_without_the_ends_of_the_range_have_no_harmonic_start():
    from skacq import link
    s = acquire.cr_starts((5.0, 6.25), link.synthetic_ring_table())
    assert len(s) == 14 and not any(x["kind"] == "harmonic" for x in s)
    assert acquire.cr_start_count((4.0,)) == 9 and acquire.cr_start_count((8.0, 4.0)) == 18


@pytest.mark.parametrize("rates", [(), (3.9,), (8.01,), (4.0, 4.0), (float("nan"),)])
def test_cr_starts_refuse_an_empty_repeated_or_out_of_range_list(rates):
    from skacq import link
    with pytest.raises(acquire.RateListError):
        acquire.cr_starts(rates, link.synthetic_ring_table())


def test_cr_starts_refuse_a_table_that_is_not_a_ring_table():
    from skacq import link
    with pytest.raises(JudgeError):
        acquire.cr_starts((4.0,), link.synthetic_ring_table()[:2])


@pytest.mark.parametrize("text, rates", [
    ("4:8:0.5", (4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0)),
    ("4:8:0.25", tuple(4.0 + 0.25 * k for k in range(17))),
    ("4:7.9:1", (4.0, 5.0, 6.0, 7.0)),
    (" 8, 4,5.5 ", (4.0, 5.5, 8.0)),
    ("6", (6.0,)),
    ("4:4:1", (4.0,)),
])
def test_parse_rates_reads_a_range_or_a_list(text, rates):
    assert acquire.parse_rates(text) == pytest.approx(rates)


@pytest.mark.parametrize("text", ["", "  ", "3.5:8:0.5", "4:8.5:0.5", "4:8:0", "4:8:-0.5", "8:4:0.5",
                                  "4:8", "4:8:0.5:1", "four", "4,,8", "4;8", "4,9", "nan", "inf",
                                  "4,4.0", "0"])
def test_parse_rates_refuses_empty_garbled_or_out_of_range(text):
    with pytest.raises(acquire.RateListError):
        acquire.parse_rates(text)


def _lv(word, word_s=2e-9):
    """A locked verdict whose lock word is `word` (lock time (word + 1) words of word_s)."""
    return LockVerdict(word, (word + 1) * word_s, True, False, True, 0, 0, 0.0, "locked")


def _st(name, rate):
    return {"name": name, "rate_gbps": rate}


def test_cr_figures_take_the_worst_start_in_either_order_in_words_and_in_us():
    # at 4 Gb/s a word is 4 ns: 999 words there (4.0 us) beat 1499 words at 8 Gb/s in us only
    starts = [_st("a", 8.0), _st("b", 4.0), _st("c", 8.0)]
    v = {"a": _lv(1499), "b": _lv(999, 4e-9), "c": _lv(10)}
    for order in (starts, starts[::-1]):
        f = acquire.cr_figures(order, v)
        assert f["cr_lock_words"] == 1500 and f["worst_words"] == "a"
        assert f["cr_lock_time_us"] == pytest.approx(4.0) and f["worst_us"] == "b"
        assert f["cr_rates"] == 2 and f["cr_rate_min_gbps"] == 4.0 and f["cr_rate_max_gbps"] == 8.0
        assert f["cr_lock_starts"] == 3 and f["cr_false_locks"] == 0 and f["cr_unlocked_starts"] == 0
        assert f["per_rate"][8.0]["words"] == 1500 and f["per_rate"][8.0]["worst"] == "a"
        assert f["per_rate"][8.0]["us"] == pytest.approx(3.0)
        assert f["per_rate"][4.0]["words"] == 1000 and f["per_rate"][4.0]["us"] == pytest.approx(4.0)
        assert list(f["per_rate"]) == [4.0, 8.0]


def test_cr_figures_count_a_false_lock_and_an_unlocked_start_and_leave_them_out_of_the_worst():
    starts = [_st("ok", 6.0), _st("false", 6.0), _st("never", 5.0), _st("dropped", 5.0)]
    v = {"ok": _lv(300), "false": FALSE, "never": NEVER, "dropped": DROPPED}
    f = acquire.cr_figures(starts, v, {"ok": -1.5, "false": 2.5, "never": None})
    assert f["cr_false_locks"] == 1 and f["cr_unlocked_starts"] == 2 and f["cr_lock_starts"] == 4
    assert f["cr_lock_words"] == 301 and f["worst_words"] == "ok"
    assert f["per_rate"][5.0]["words"] is None and f["per_rate"][5.0]["handover"] is None
    assert f["per_rate"][5.0]["unlocked"] == 2 and f["per_rate"][6.0]["false"] == 1
    h = f["per_rate"][6.0]["handover"]
    assert (h["slowest_pct"], h["slowest"], h["fastest_pct"], h["fastest"]) == (-1.5, "ok", 2.5, "false")


def test_cr_figures_with_no_start_locked_give_no_lock_figure():
    f = acquire.cr_figures([_st("n", 4.0), _st("d", 8.0)], {"n": NEVER, "d": DROPPED})
    assert f["cr_lock_words"] is None and f["cr_lock_time_us"] is None
    assert f["worst_words"] is None and f["worst_us"] is None
    assert f["cr_unlocked_starts"] == 2 and f["cr_rates"] == 2


def test_cr_figures_of_garbled_input_fail():
    with pytest.raises(JudgeError):
        acquire.cr_figures([], {})
    with pytest.raises(JudgeError):
        acquire.cr_figures([_st("a", 4.0)], {})                            # no verdict
    with pytest.raises(JudgeError):
        acquire.cr_figures([{"name": "a"}], {"a": _lv(3)})                 # no rate
    with pytest.raises(JudgeError):
        acquire.cr_figures([_st("a", 4.0)], {"a": LockVerdict(None, None, True, False, True, 0, 0, 0.0, "")})


# ---- the split runs


def _case(name, words):
    return {"name": name, "words": words, "tx": {}, "seed": 1}


def test_split_cases_deal_by_words_and_keep_every_case_once():
    cases = [_case("a", 3000), _case("j", 8000), _case("b", 3000), _case("c", 3000), _case("d", 3000)]
    g = acquire.split_cases(cases, 2)
    assert [[c["name"] for c in x] for x in g] == [["j", "d"], ["a", "b", "c"]]
    g3 = acquire.split_cases(cases, 3)
    assert sorted(c["name"] for x in g3 for c in x) == ["a", "b", "c", "d", "j"]
    assert [sum(c["words"] for c in x) for x in g3] == [8000, 6000, 6000]
    assert len(acquire.split_cases(cases[:2], 5)) == 2                     # no empty group
    with pytest.raises(ValueError):
        acquire.split_cases(cases, 0)
    with pytest.raises(ValueError):
        acquire.split_cases(cases + [_case("a", 1)], 2)


def test_run_split_merges_each_groups_traces_from_its_own_folder(tmp_path):
    cases = [_case(n, w) for n, w in (("a", 5), ("b", 4), ("c", 3), ("d", 2))]
    seen = []

    def fake(build_dir, folder, params, group):
        seen.append((folder.name, [c["name"] for c in group]))
        return {c["name"]: {"from": folder.name} for c in group}
    got = acquire.run_split(tmp_path / "b", tmp_path, None, cases, 2, run=fake)
    assert set(got) == {"a", "b", "c", "d"}
    assert sorted(seen) == [("run0", ["a", "d"]), ("run1", ["b", "c"])]
    assert got["a"]["from"] == "run0" and got["c"]["from"] == "run1"


def test_merge_traces_fails_on_a_missing_doubled_or_stray_trace():
    cases = [_case("a", 1), _case("b", 1)]
    assert set(acquire.merge_traces(cases, [{"a": {}}, {"b": {}}])) == {"a", "b"}
    with pytest.raises(JudgeError):
        acquire.merge_traces(cases, [{"a": {}}])
    with pytest.raises(JudgeError):
        acquire.merge_traces(cases, [{"a": {}, "b": {}}, {"b": {}}])
    with pytest.raises(JudgeError):
        acquire.merge_traces(cases, [{"a": {}, "b": {}, "x": {}}])


def test_loop_processes_come_from_the_jobs_variable_or_three(monkeypatch):
    monkeypatch.delenv("SKACQ_SPICE_JOBS", raising=False)
    assert acquire.loop_processes() == 3
    monkeypatch.setenv("SKACQ_SPICE_JOBS", "2")
    assert acquire.loop_processes() == 2
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("SKACQ_SPICE_JOBS", bad)
        with pytest.raises(ValueError):
            acquire.loop_processes()


def test_the_jitter_case_at_4_gbps_keeps_the_rate_through_every_amplitude():
    c = acquire.jtol_case(4.0, name="j4")
    assert c["tx"]["ui_s"] == pytest.approx(250e-12) and c["name"] == "j4"
    assert [e["tx"]["sj_uipp"] for e in c["events"]] == list(acquire.JTOL_AMPLITUDES_UIPP)
    assert all(e["tx"]["ui_s"] == pytest.approx(250e-12) for e in c["events"])
    assert c["words"] == acquire.JTOL_LOCK_WORDS + len(acquire.JTOL_AMPLITUDES_UIPP) * acquire.JTOL_WORDS
    with pytest.raises(ValueError):
        acquire.jtol_case(3.0)


def test_judge_jtol_refuses_a_trace_that_is_not_a_whole_search():
    with pytest.raises(JudgeError):
        acquire.judge_jtol(trace(n=400), None)


def _handover_trace(states, band, code, f_data=4e9):
    n = len(states)
    t = trace(n)
    t["state"], t["band"], t["code"] = list(states), list(band), list(code)
    t["f_data_hz"] = [f_data] * n
    return t


def test_a_hand_over_is_the_step_from_freq_to_sweep_with_its_clock_error():
    f = _table()
    # FREQ at band 2 code 80 (3.9 GHz), then SWEEP from word 5 at code 80: 2.5 % slow of 4 GHz
    st = [2, 3, 3, 3, 3, 4, 4, 9, 5, 6, 7, 7]
    h = acquire.handovers(_handover_trace(st, [2] * 12, [0, 10, 40, 70, 80, 80, 81, 82, 83, 83, 83, 83]), f)
    assert len(h) == 1 and h[0]["word"] == 5 and (h[0]["band"], h[0]["code"]) == (2, 80)
    assert h[0]["error_pct"] == pytest.approx(-2.5)
    assert h[0]["t_s"] == pytest.approx(6 * WORD_S)
    # fast of the data: positive; in band 1
    h = acquire.handovers(_handover_trace([3, 3, 4, 4], [1] * 4, [150] * 4, f_data=2.9e9), f)
    assert h[0]["error_pct"] == pytest.approx((3.0e9 / 2.9e9 - 1) * 100)
    # two acquisitions (a CLEAR between): two hand-overs, in order; a SWEEP not after FREQ is none
    st = [3, 4, 4, 1, 2, 3, 3, 4, 4, 4, 4, 4]
    h = acquire.handovers(_handover_trace(st, [2] * 12, [100] * 5 + [60] * 7), f)
    assert [x["word"] for x in h] == [1, 7]
    assert acquire.handovers(_handover_trace([4, 4, 9, 4], [2] * 4, [50] * 4), f) == []


def test_a_hand_over_that_can_not_be_judged_fails():
    f = _table()
    with pytest.raises(JudgeError, match="ring table"):
        acquire.handovers(_handover_trace([3, 4], [2, 2], [5, 5]), f[:2])
    with pytest.raises(JudgeError, match="not in the table"):
        acquire.handovers(_handover_trace([3, 4], [3, 3], [5, 5]), f)
    t = _handover_trace([3, 4], [2, 2], [5, 5])
    t["unknown"][1] = 1
    with pytest.raises(JudgeError):
        acquire.handovers(t, f)


def test_handover_range_takes_the_slowest_and_the_fastest_in_either_order():
    a = acquire.handover_range({"x": -12.0, "y": -3.0, "z": -7.5})
    b = acquire.handover_range({"z": -7.5, "y": -3.0, "x": -12.0})
    for r in (a, b):
        assert (r["slowest_pct"], r["slowest"], r["fastest_pct"], r["fastest"]) == (-12.0, "x", -3.0, "y")
    c = acquire.handover_range([0.5, -9.0])
    assert (c["slowest"], c["fastest"]) == (1, 0)
    for bad in ([], {"x": float("nan")}, ["slow"], None):
        with pytest.raises(JudgeError):
            acquire.handover_range(bad)


def test_the_hand_over_state_codes_are_cdr_ctrls():
    text = (ROOT / "rtl" / "cdr_ctrl.sv").read_text()
    code = {m.group(1): int(m.group(2)) for m in re.finditer(r"(S_[A-Z]+) = 4'd(\d+)", text)}
    assert (code["S_FREQ"], code["S_SWEEP"]) == (acquire.S_FREQ, acquire.S_SWEEP) == (3, 4)
