"""The logic bench's case list and case judgements (skacq.logic_bench) on traces written here."""
import numpy as np
import pytest

from skacq import logic_bench as lb
from skacq.acquire import JudgeError

W = 2e-9            # one word


def tr(n, lock=None, errors=(), cal_fail=None, fd_en=None, fd_up=(), code=None, dn_pulses=None, rst=()):
    t = {"lock": [0] * n, "t_s": list(W * (np.arange(n) + 1)), "f_ck_hz": [4e9] * n, "f_data_hz": [4e9] * n,
         "bit_errors": [0] * n, "slips": [0] * n, "p_err": [0.0] * n, "bits_compared": [16] * n,
         "code": [100] * n, "band": [1] * n, "cal_fail": [0] * n, "state": [7] * n, "unknown": [0] * n,
         "fd_en": [0] * n, "fd_up": [0] * n, "fd_dn": [0] * n, "n_up": [3] * n, "n_dn": [4] * n,
         "n_dn_pulses": [0] * n, "n_up_pulses": [0] * n, "rst_n": [1] * n}
    for a, b in (lock or ()):
        t["lock"][a:b] = [1] * (b - a)
    for k in errors:
        t["bit_errors"][k] = 2
    if cal_fail is not None:
        t["cal_fail"][cal_fail:] = [1] * (n - cal_fail)
    if fd_en is not None:
        t["fd_en"][fd_en[0]:fd_en[1]] = [1] * (fd_en[1] - fd_en[0])
    for k in fd_up:
        t["fd_up"][k] = 1
    if code is not None:
        t["code"] = list(code)
    if dn_pulses is not None:
        t["n_dn_pulses"] = list(dn_pulses)
    for k in rst:
        t["rst_n"][k] = 0
    return t


LOCK = {"name": "c", "judge": {"kind": "lock"}}


def test_a_lock_within_4_us_held_and_clean_passes():
    r = lb.judge_case(LOCK, tr(3000, lock=[(1000, 3000)]))
    assert r.ok and "2.00 us" in r.reason


def test_a_lock_after_4_us_fails_at_its_word():
    r = lb.judge_case(LOCK, tr(3000, lock=[(2001, 3000)]))
    assert not r.ok and r.word == 2001


def test_errors_while_locked_fail_at_the_first_bad_word():
    r = lb.judge_case(LOCK, tr(3000, lock=[(500, 3000)], errors=(900, 1200)))
    assert not r.ok and r.word == 900


def test_a_trace_with_an_unknown_output_can_not_be_judged():
    t = tr(100)
    t["unknown"][7] = 1
    with pytest.raises(JudgeError):
        lb.judge_case(LOCK, t)


def test_no_band_passes_with_cal_fail_and_no_lock_and_fails_otherwise():
    c = {"name": "nb", "judge": {"kind": "cal_fail"}}
    assert lb.judge_case(c, tr(500, cal_fail=300)).ok
    r = lb.judge_case(c, tr(500, cal_fail=300, lock=[(100, 120)]))
    assert not r.ok and r.word == 100
    r = lb.judge_case(c, tr(500))
    assert not r.ok and r.word == 499


def test_long_runs_pass_when_the_code_never_steps_down_after_the_first_up():
    code = [0] * 20 + [8] * 30 + [16] * 50 + [100] * 700
    ok = tr(800, lock=[(300, 800)], fd_en=(5, 100), fd_up=(19, 49), code=code, dn_pulses=[1] * 800)
    c = {"name": "lr", "judge": {"kind": "long_runs"}}
    assert lb.judge_case(c, ok).ok
    down = list(code)
    down[70] = 12                                       # a step down while the detector has control
    r = lb.judge_case(c, tr(800, lock=[(300, 800)], fd_en=(5, 100), fd_up=(19, 49), code=down,
                            dn_pulses=[1] * 800))
    assert not r.ok and r.word == 70
    r = lb.judge_case(c, tr(800, lock=[(300, 800)], fd_en=(5, 100), fd_up=(19, 49), code=code,
                            dn_pulses=[0] * 800))
    assert not r.ok and "proves nothing" in r.reason


def test_lost_lock_must_fall_within_1_us_and_lock_again():
    c = {"name": "ll", "judge": {"kind": "relock", "at": 2000}}
    assert lb.judge_case(c, tr(5000, lock=[(600, 2300), (3000, 5000)])).ok
    r = lb.judge_case(c, tr(5000, lock=[(600, 2600), (3000, 5000)]))     # fell 600 words = 1.2 us late
    assert not r.ok and "not noticed" in r.reason and r.word == 2500
    r = lb.judge_case(c, tr(5000, lock=[(600, 2300)]))                    # never again
    assert not r.ok and "after the loss" in r.reason


def test_reset_must_drop_lock_and_lock_again():
    c = {"name": "rs", "judge": {"kind": "reset", "at": 1800}}
    assert lb.judge_case(c, tr(4300, lock=[(600, 1800), (2500, 4300)], rst=range(1800, 1804))).ok
    r = lb.judge_case(c, tr(4300, lock=[(600, 1802), (2500, 4300)], rst=range(1800, 1804)))
    assert not r.ok and r.word == 1800 and "during reset" in r.reason
    r = lb.judge_case(c, tr(4300, lock=[(600, 1800), (2500, 4300)]))
    assert not r.ok and "not applied" in r.reason


def test_the_case_list_has_every_kind_both_edges_of_each_band_and_rates_outside_the_bands():
    f = np.vstack([1.5e9 + 4e6 * np.arange(256), 2.4e9 + 5e6 * np.arange(256), 3.4e9 + 6e6 * np.arange(256)])
    cs = lb.cases(f)
    assert len(cs) >= 6 and len({c["name"] for c in cs}) == len(cs)
    kinds = {c["judge"]["kind"] for c in cs}
    assert kinds == {"lock", "long_runs", "cal_fail", "relock", "reset", "dead", "rate_step"}
    dead = {c["name"]: c for c in cs if c["judge"]["kind"] == "dead"}
    assert dead["dead_input"]["judge"]["locked_before"] and not dead["dead_while_acquiring"]["judge"]["locked_before"]
    assert dead["dead_input"]["tx"]["gap_s"] == [5e-6, 6e-6]
    cyc = [c for c in cs if "f_hz" in c]
    assert [c["name"] for c in cyc] == ["cycle_between_bands"] and not cyc[0].get("warm")
    nb = {c["name"]: c for c in cs if c["judge"]["kind"] == "cal_fail"}
    assert set(nb) == {"no_band_low", "no_band_high"}
    assert nb["no_band_low"]["tx"]["ppm"] == pytest.approx((0.85 * 1.5e9 / 4e9 - 1) * 1e6)    # -681250 ppm
    top = 3.4e9 + 6e6 * 255                                                                  # 4.93 GHz
    assert nb["no_band_high"]["tx"]["ppm"] == pytest.approx((1.15 * top / 4e9 - 1) * 1e6)     # +417375 ppm
    assert all(not c.get("warm") for c in nb.values())                    # cold: the band selection
    ends = {(c["init_band"], c["init_code"]) for c in cs if c.get("warm")}
    assert {(b, c) for b in (0, 1, 2) for c in (0, 255)} <= ends
    edges = [c for c in cs if c["name"].startswith("band")]
    assert len(edges) == 6 and {c["tx"]["ppm"] for c in edges} == {-300.0, 0.0, 300.0}
    with pytest.raises(ValueError):
        lb.cases(f[:2])                                                   # the two-band table
    with pytest.raises(ValueError):
        lb.cases(f[:, ::-1])                                              # falling with the code


def test_a_failure_line_names_the_code_and_the_flags_at_its_word():
    t = tr(3000, lock=[(2001, 3000)])
    t["code"][2001], t["fd_up"][2001] = 77, 1
    r = lb.judge_case(LOCK, t)
    line = lb._failure_line(r, t)
    assert line.startswith("FAIL c:") and "code 77" in line and "fd_up 1" in line and "word 2001" in line


DEAD = {"name": "d", "tx": {"gap_s": [5e-6, 6e-6]}, "judge": {"kind": "dead", "locked_before": True}}
DEAD_ACQ = {"name": "da", "tx": {"gap_s": [0.6e-6, 4.6e-6]}, "judge": {"kind": "dead", "locked_before": False}}


def test_a_dead_input_passes_when_lock_falls_stays_low_and_comes_back():
    # words 2 ns apart: the gap is words 2499 .. 2999 (t_s = 2 ns (k + 1))
    ok = tr(6200, lock=[(1000, 2600), (3800, 6200)])
    r = lb.judge_case(DEAD, ok)
    assert r.ok and "fell 0.202 us" in r.reason and "1.60 us after they returned" in r.reason, r
    assert lb.run_bench.__doc__ and "dead_input_relocks" in lb.run_bench.__doc__


def test_a_dead_input_fails_where_lock_stays_rises_in_the_gap_cal_fails_or_never_returns():
    r = lb.judge_case(DEAD, tr(6200, lock=[(1000, 3100), (3800, 6200)]))      # lock never fell in the gap
    assert not r.ok and "did not fall" in r.reason and r.word == 2499 + 500 - 1
    r = lb.judge_case(DEAD, tr(6200, lock=[(1000, 2600), (2800, 2900), (3800, 6200)]))
    assert not r.ok and "while the data were stopped" in r.reason and r.word == 2800
    r = lb.judge_case(DEAD, tr(6200, lock=[(1000, 2600), (3800, 6200)], cal_fail=2700))
    assert not r.ok and "cal_fail" in r.reason and r.word == 2700
    r = lb.judge_case(DEAD, tr(6200, lock=[(1000, 2600)]))                    # never again
    assert not r.ok and "after the data returned" in r.reason
    r = lb.judge_case(DEAD, tr(6200, lock=[(1000, 2600), (5100, 6200)]))      # 4.2 us after the return
    assert not r.ok and "after the data returned" in r.reason
    r = lb.judge_case(DEAD, tr(6200, lock=[(1000, 2600), (6000, 6200)]))      # too late to judge
    assert not r.ok and "too late" in r.reason
    r = lb.judge_case(DEAD, tr(6200, lock=[(2300, 2600), (3800, 6200)]))      # raised 56 words before the stop
    assert not r.ok and "before the data stopped" in r.reason


def test_a_dead_input_while_acquiring_must_not_lock_before_nor_fail_and_then_lock():
    assert lb.judge_case(DEAD_ACQ, tr(5000, lock=[(2900, 5000)])).ok
    r = lb.judge_case(DEAD_ACQ, tr(5000, lock=[(100, 5000)]))
    assert not r.ok and "before the data stopped" in r.reason
    r = lb.judge_case(DEAD_ACQ, tr(5000, lock=[(2900, 5000)], cal_fail=1000))
    assert not r.ok and "cal_fail" in r.reason


def test_a_dead_input_case_without_its_gap_or_with_a_gap_outside_the_run_can_not_be_judged():
    with pytest.raises(JudgeError):
        lb.judge_case({"name": "x", "tx": {}, "judge": {"kind": "dead"}}, tr(6200))
    with pytest.raises(JudgeError):
        lb.judge_case(DEAD, tr(1000))


def test_the_band_cycle_table_overlaps_bands_1_and_2_by_3_pct_with_the_data_5_5_pct_over_band_2s_bottom():
    f = np.vstack([1.5e9 + 4e6 * np.arange(256), 2.4e9 + 5e6 * np.arange(256), 3.4e9 + 6e6 * np.arange(256)])
    t = lb.band_cycle_table(f)
    assert np.array_equal(t[0], f[0])
    assert 4e9 / t[2, 0] - 1 == pytest.approx(0.055) and t[1, -1] / t[2, 0] - 1 == pytest.approx(0.03)
    assert t[1, -1] < 4e9 < t[2, -1] and t[1, 0] == pytest.approx(2.9e9)


RATE = {"name": "r", "judge": {"kind": "lock", "limit_words": 2000, "rate": True}}


def test_a_rate_case_is_judged_in_words_2000_passes_and_2001_fails():
    t = tr(3000, lock=[(1999, 3000)])            # lock presented at the 2000th word
    for k in range(3000):
        t["t_s"][k] = 4e-9 * (k + 1)             # 4 Gb/s: 4 ns a word, so 8 us; the 4 us limit is not used
    assert lb.judge_case(RATE, t).ok
    t["lock"][1999] = 0
    r = lb.judge_case(RATE, t)
    assert not r.ok and r.word == 2000 and "2001 words" in r.reason


def _step_case(at=1500, limit=2000):
    return {"name": "s", "judge": {"kind": "rate_step", "at": at, "limit_words": limit}}


def test_a_rate_step_passes_when_lock_falls_and_rises_within_2000_words_of_the_step():
    r = lb.judge_case(_step_case(), tr(4000, lock=[(600, 1520), (3000, 4000)]))
    assert r.ok and "20 words after the step" in r.reason and "1501 words after it" in r.reason


def test_a_rate_step_fails_late_unfallen_or_unlocked_before_and_both_orders_of_its_words():
    late = lb.judge_case(_step_case(), tr(4000, lock=[(600, 1520), (3500, 4000)]))
    assert not late.ok and late.word == 3500 and "2001 words after the step" in late.reason
    stuck = lb.judge_case(_step_case(), tr(4000, lock=[(600, 4000)]))
    assert not stuck.ok and "never fell" in stuck.reason
    before = lb.judge_case(_step_case(), tr(4000, lock=[(1000, 1100), (3000, 4000)]))
    assert not before.ok and "before the rate step" in before.reason
    slow_first = lb.judge_case(_step_case(), tr(4000, lock=[(2000, 4000)]))   # locked after the step only
    assert not slow_first.ok


def test_a_rate_step_case_without_its_word_or_with_a_step_outside_the_run_can_not_be_judged():
    with pytest.raises(JudgeError):
        lb.judge_case({"name": "s", "judge": {"kind": "rate_step", "limit_words": 2000}}, tr(4000))
    with pytest.raises(JudgeError):
        lb.judge_case(_step_case(at=5000), tr(4000))


def test_the_rate_cases_run_at_4_5_6_7_8_gbps_and_step_both_ways():
    f = np.vstack([1.5e9 + 4e6 * np.arange(256), 2.4e9 + 5e6 * np.arange(256), 3.4e9 + 6e6 * np.arange(256)])
    cs = {c["name"]: c for c in lb.rate_cases(f)}
    ui = {n: c["tx"]["ui_s"] for n, c in cs.items()}
    assert [ui[f"rate_cold_{r}g"] for r in (4, 5, 6, 7, 8)] == pytest.approx([250e-12, 200e-12, 1e-9 / 6, 1e-9 / 7, 125e-12])
    assert cs["rate_harmonic_4g"]["init_band"] == 2 and cs["rate_harmonic_4g"]["init_code"] == 100   # 3.4 + 0.6 GHz
    assert cs["rate_subharmonic_8g"]["init_code"] == 125                                                # 1.5 + 0.5 GHz
    down, up = cs["rate_step_down"], cs["rate_step_up"]
    assert (down["tx"]["ui_s"], down["events"][0]["tx"]["ui_s"]) == pytest.approx((125e-12, 250e-12))
    assert (up["tx"]["ui_s"], up["events"][0]["tx"]["ui_s"]) == pytest.approx((250e-12, 125e-12))
