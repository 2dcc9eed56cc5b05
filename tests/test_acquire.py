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


def test_default_starts_hold_both_ends_of_each_band_at_three_rates_and_are_twenty_or_more():
    s = acquire.default_starts()
    assert len(s) == 30 and len(s) >= 20 and len({x["name"] for x in s}) == len(s)
    ends = {(x["init_band"], x["init_code"], x["tx"]["ppm"]) for x in s if x["warm"]}
    for band in (0, 1, 2):
        for code in (0, 255):
            for ppm in (-300.0, 0.0, 300.0):
                assert (band, code, ppm) in ends
        assert (band, 128, 0.0) in ends                                   # mid-band
    cold = [x for x in s if not x["warm"]]
    assert len(cold) == 9 and {x["tx"]["ppm"] for x in cold} == {-300.0, 0.0, 300.0}
    assert len({x["tx"]["seed"] for x in cold}) == 9                      # three seeds an offset
    assert all(math.isfinite(x["tx"]["ppm"]) for x in s)
    prbs7 = {x["name"] for x in s if x["tx"]["pattern"] == "prbs7"}
    assert prbs7 == {"warm_b0_c128_+0ppm", "warm_b1_c128_+0ppm", "warm_b2_c128_+0ppm"}
    assert all(x["tx"]["pattern"] == "prbs31" for x in s if x["name"] not in prbs7)
    assert len({x["seed"] for x in s}) == len(s)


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
