"""The logic bench: `python3 -m skacq.logic_bench`, the self-checking cocotb bench that closes the
loops of cdr_ctrl (rtl/) around the link model at the typical corner.

It measures the model's parameters at tt (skacq.blocks.measure: the blocks on transistors, in
subfolders of its run folder build/logic_bench/), builds the logic once in Icarus, runs the
Icarus reset test and then the cases below in one cocotb run, judges each case on its trace
(skacq.acquire's judgement), and prints

    failures          cases that failed (the reset test counts as a case: an output X or Z, or
                      band 3, fails it)
    cases             cases run
    cal_fail_flagged  cases where no band reaches the data rate that end with cal_fail 1 and lock 0
    dead_input_relocks  cases where the data stop while locked that pass: lock falls, stays low
                      with no cal_fail while the line is quiet, and the slice locks again when
                      the data return
    unknown_outputs   output samples that were X or Z in the reset test
    rate_cases        rate cases (below) that pass: the logic trains around the model at a data
                      rate of the continuous-rate mode, 4 to 8 Gb/s, and locks within
                      RATE_LOCK_WORDS words
    rate_step_relocks rate steps (below) that pass: the data rate steps between 8 and 4 Gb/s while
                      locked, lock falls, and the slice trains and locks at the new rate

A failing case prints its reason and the logic's outputs, the detector's flags and the clock's
frequency error at the word where it failed. Exit status 0 when every figure could be made (the
figures themselves are judged by signoff), 1 when a simulation or a measurement failed.

Cases (cases()), all PRBS31 at 8 Gb/s with a rate offset unless stated, one Link seed each:
    band0_bottom, band0_top, band1_bottom, band1_top, band2_bottom, band2_top   warm starts at
        codes 0 and 255 of each of the three bands (EDGE_PPM: -300, 0, +300, 0, -300, +300 ppm):
        lock within LOCK_LIMIT_S, held to the end, no false lock (acquire.judge_lock); from bands
        0 and 1 the logic must walk up to band 2 (its saturation moves)
    long_runs      warm start at band 0 code 0 (the clock far slower than the data), 0 ppm: as
        above, and once the first up flag has set the detector's SW latch the frequency loop never
        steps the code down within a band while it has control, although fd_slower fires on
        PRBS31's long runs (n_dn_pulses > 0 in those words): the runs do not reverse the detector
    no_band_low    a cold start with the data at CAL_FAIL_LOW of band 0's lowest frequency (the
        cki frequency that the data ask for, 15 % under band 0's bottom): cal_fail 1 and lock 0 at
        the end, lock never raised
    no_band_high   the same with the data at CAL_FAIL_HIGH of band 2's highest frequency (15 %
        over band 2's top)
    track          cold start at +300 ppm; at word TRACK_AT sinusoidal jitter of TRACK_SJ_UIPP at
        TRACK_SJ_HZ comes on (at a zero of the sine): lock within LOCK_LIMIT_S, held to the end,
        no bit error or slip while locked
    lost_lock      cold start at 0 ppm; at word LOST_AT the far end restarts at LOST_PPM: lock
        must fall within LOSS_LIMIT_S, rise again within LOCK_LIMIT_S of the fall, and hold to
        the end without a false lock
    reset          cold start; rst_n low for RESET_WORDS words at word RESET_AT: lock low in the
        reset, up again within LOCK_LIMIT_S of its release, held, no false lock
    dead_input     cold start at 0 ppm; the transmitter's data stop (skacq.link.Tx's gap_s: a
        constant low on the line) from DEAD_AT_S for DEAD_S, then return: locked within
        LOCK_LIMIT_S before the stop, lock falls within LOSS_LIMIT_S of it, stays low with no
        cal_fail while the line is quiet, and the slice locks again within LOCK_LIMIT_S of the
        data's return, held to the end with no false lock (counted in dead_input_relocks)
    dead_while_acquiring  cold start; the data stop DEAD_ACQ_AT_S after it, during the
        acquisition, for DEAD_ACQ_S (longer than any few restarts would take): no lock and no
        cal_fail while the line is quiet, then lock within LOCK_LIMIT_S of the return, held
    cycle_between_bands  a cold start on a ring table of its own (band_cycle_table: bands 1 and 2
        overlapping by CYCLE_OVERLAP, under the frequency detector's dead zone, with the data
        above band 1's top and CYCLE_ABOVE_BOTTOM above band 2's bottom, inside the dead zone):
        where the logic went round between bands 1 and 2, it must lock within LOCK_LIMIT_S,
        held, no false lock
    rate_cold_4g, rate_cold_5g, rate_cold_6g, rate_cold_7g, rate_cold_8g   cold starts at 4, 5, 6,
        7 and 8 Gb/s (the transmitter's ui_s from skacq.link.ui_of_rate), 0 ppm: lock within
        RATE_LOCK_WORDS words (the specification's cr_lock_words: 2000 word clocks, 8 us at 4 Gb/s),
        held to the end, no false lock; each counts in rate_cases
    rate_harmonic_4g  warm start at 4 Gb/s from band 2's code whose table frequency is nearest
        4 GHz (twice the cki frequency that the data ask for): the same judgement (a lock at the
        harmonic is false: judge_lock's frequency test); counts in rate_cases
    rate_subharmonic_8g  warm start at 8 Gb/s from band 0's code nearest 2 GHz (half the cki
        frequency): the same; counts in rate_cases
    rate_step_down, rate_step_up   cold start at 8 (4) Gb/s; at word RATE_STEP_AT the far end
        restarts at 4 (8) Gb/s: lock within RATE_LOCK_WORDS words before the step, lock falls after
        it, and lock rises again within RATE_LOCK_WORDS words of the step at the new rate, held to
        the end with no false lock; each counts in rate_step_relocks
Every judgement of a lock (acquire.judge_lock) counts one raised in the last 256 words of its
span as too late to judge, and so as no lock.
"""
from __future__ import annotations

import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, acquire, link, loop

LOCK_LIMIT_S = 4e-6
"""The specification's lock_time row: lock within 4 us of every start."""
LOSS_LIMIT_S = 1e-6
"""The bench's limit for noticing a lost lock: lock must fall within 1 us of the far end's rate
change (the logic's watch; no row of the specification states it)."""
CAL_FAIL_LOW = 0.85
"""The no_band_low case's data rate, as a share of band 0's lowest cki frequency (f_hz[0, 0])."""
CAL_FAIL_HIGH = 1.15
"""The no_band_high case's data rate, as a share of band 2's highest cki frequency (f_hz[2, 255])."""
EDGE_PPM = {(0, 0): -300.0, (0, 255): 0.0, (1, 0): 300.0, (1, 255): 0.0, (2, 0): -300.0, (2, 255): 300.0}
"""The rate offset of each band-edge case, (band, code): ppm."""
CAL_FAIL_WORDS = 2000
"""Words of each no_band case (4 us)."""
TRACK_AT, TRACK_SJ_UIPP, TRACK_SJ_HZ = 2500, 0.3, 5e6
LOST_AT, LOST_PPM = 2000, -20000.0
RESET_AT, RESET_WORDS = 1800, 4
LOCK_CASE_WORDS = 3000
RATE_LOCK_WORDS = 2000
"""The specification's cr_lock_words: word clocks from the start to lock at any rate of the
continuous-rate mode (4 us at 8 Gb/s, 8 us at 4 Gb/s)."""
RATE_GBPS = (4.0, 5.0, 6.0, 7.0, 8.0)
"""The rates of the cold rate cases (Gb/s)."""
RATE_STEP_AT = 2200
"""The word at which the rate steps (every rate case locks within 2000 words); the step cases run
RATE_STEP_AT + RATE_LOCK_WORDS + 300 words (the judgement's 256 words after the last lock allowed)."""
DEAD_AT_S, DEAD_S, DEAD_CASE_WORDS = 5e-6, 1e-6, 6200
"""The dead_input case: the data stop at 5 us (every start locks within 4 us), for 1 us, and the
case runs 6200 words (about 12.4 us: 6 us and more after the return)."""
DEAD_ACQ_AT_S, DEAD_ACQ_S, DEAD_ACQ_WORDS = 0.6e-6, 4e-6, 5000
"""The dead_while_acquiring case: the data stop 0.6 us after the start (the band selection or
the frequency loop), for 4 us, and the case runs 5000 words."""
CYCLE_OVERLAP, CYCLE_ABOVE_BOTTOM, CYCLE_WORDS = 0.03, 0.055, 4000
"""The cycle_between_bands case: bands 1 and 2 overlap by 3 % (f_top(1) / f_bot(2) - 1), the data (8 Gb/s)
sit 5.5 % above band 2's bottom, both inside the detector's dead zone (about 7 % at tt: the model's
up flags start between 6 and 7 % slow, skacq.link.fd_flag_rates on the tt fit), so 2.4 % above
band 1's top; the case runs 4000 words."""


@dataclass(frozen=True)
class CaseResult:
    """One case's verdict: ok, the word where it failed (None when it passed or has no word), and
    the reason."""
    name: str
    ok: bool
    word: int | None
    reason: str


def band_cycle_table(f_hz) -> np.ndarray:
    """The cycle_between_bands case's ring table: band 0 as in f_hz, bands 1 and 2 synthetic
    (skacq.link.synthetic_ring_table's shape), band 2 from 4 GHz / (1 + CYCLE_ABOVE_BOTTOM) to
    5.0 GHz, band 1 from 2.9 GHz to band 2's bottom times (1 + CYCLE_OVERLAP)."""
    f_hz = link.check_ring_table(f_hz)
    f_data = 0.5 / link.UI_S
    bot2 = f_data / (1.0 + CYCLE_ABOVE_BOTTOM)
    top1 = bot2 * (1.0 + CYCLE_OVERLAP)
    t = link.synthetic_ring_table(((float(f_hz[0, 0]), float(f_hz[0, -1])), (2.9e9, top1), (bot2, 5.0e9)))
    t[0] = f_hz[0]
    return link.check_ring_table(t)


def cases(f_hz) -> list[dict]:
    """The bench's cases (module docstring) for a ring table f_hz (3, 256), Hz. Each case is a
    loop case (skacq.loop) with a `judge` entry: the judgement and its arguments. ValueError
    (skacq.link.LinkParamsError) when f_hz is not a ring table, or a band does not rise with the
    code (the cases are placed at each band's codes 0 and 255, its ends only in a rising band)."""
    f_hz = link.check_ring_table(f_hz)
    if np.any(np.diff(f_hz, axis=1) <= 0):
        raise link.LinkParamsError("the logic bench's cases need a ring table that rises with the code in each band")
    f_data = 0.5 / link.UI_S                    # the cki frequency that 8 Gb/s asks for
    out = []
    for i, ((band, code), ppm) in enumerate(sorted(EDGE_PPM.items())):
        out.append(dict(name=f"band{band}_{'bottom' if code == 0 else 'top'}", words=LOCK_CASE_WORDS,
                        warm=1, init_band=band, init_code=code, seed=11 + i,
                        tx=dict(pattern="prbs31", ppm=ppm, phase_ui=(0.21 * i) % 1), judge=dict(kind="lock")))
    out.append(dict(name="long_runs", words=LOCK_CASE_WORDS, warm=1, init_band=0, init_code=0, seed=21,
                    tx=dict(pattern="prbs31", ppm=0.0, phase_ui=0.4), judge=dict(kind="long_runs")))
    for name, f, seed in (("no_band_low", CAL_FAIL_LOW * float(f_hz[0, 0]), 22),
                          ("no_band_high", CAL_FAIL_HIGH * float(f_hz[-1, -1]), 26)):
        out.append(dict(name=name, words=CAL_FAIL_WORDS, seed=seed,
                        tx=dict(pattern="prbs31", ppm=(f / f_data - 1.0) * 1e6), judge=dict(kind="cal_fail")))
    out.append(dict(name="track", words=TRACK_AT + 1500, seed=23, tx=dict(pattern="prbs31", ppm=300.0),
                    events=[{"at": TRACK_AT, "do": "tx_sj_at_zero",
                             "tx": dict(pattern="prbs31", ppm=300.0, sj_uipp=TRACK_SJ_UIPP, sj_hz=TRACK_SJ_HZ)}],
                    judge=dict(kind="lock")))
    out.append(dict(name="lost_lock", words=LOST_AT + 3000, seed=24, tx=dict(pattern="prbs31", ppm=0.0),
                    events=[{"at": LOST_AT, "do": "tx", "tx": dict(pattern="prbs31", ppm=LOST_PPM, phase_ui=0.3)}],
                    judge=dict(kind="relock", at=LOST_AT)))
    out.append(dict(name="reset", words=RESET_AT + 2500, seed=25, tx=dict(pattern="prbs31", ppm=-300.0),
                    events=[{"at": RESET_AT, "do": "reset", "words": RESET_WORDS}],
                    judge=dict(kind="reset", at=RESET_AT)))
    out.append(dict(name="dead_input", words=DEAD_CASE_WORDS, seed=27,
                    tx=dict(pattern="prbs31", ppm=0.0, phase_ui=0.6, gap_s=[DEAD_AT_S, DEAD_AT_S + DEAD_S]),
                    judge=dict(kind="dead", locked_before=True)))
    out.append(dict(name="dead_while_acquiring", words=DEAD_ACQ_WORDS, seed=28,
                    tx=dict(pattern="prbs31", ppm=300.0, phase_ui=0.1,
                            gap_s=[DEAD_ACQ_AT_S, DEAD_ACQ_AT_S + DEAD_ACQ_S]),
                    judge=dict(kind="dead", locked_before=False)))
    out.extend(rate_cases(f_hz))
    out.append(dict(name="cycle_between_bands", words=CYCLE_WORDS, seed=29, tx=dict(pattern="prbs31", ppm=0.0, phase_ui=0.8),
                    f_hz=band_cycle_table(f_hz).tolist(), judge=dict(kind="lock")))
    return out


def rate_cases(f_hz) -> list[dict]:
    """The rate cases and the rate steps (module docstring) for a ring table f_hz (3, 256), Hz."""
    f_hz = link.check_ring_table(f_hz)
    out = []
    lock = dict(kind="lock", limit_words=RATE_LOCK_WORDS, rate=True)
    for j, r in enumerate(RATE_GBPS):
        out.append(dict(name=f"rate_cold_{r:g}g", words=LOCK_CASE_WORDS, seed=40 + j,
                        tx=dict(pattern="prbs31", ppm=0.0, phase_ui=(0.29 * j) % 1, ui_s=link.ui_of_rate(r)),
                        judge=lock))
    for name, band, f_ck, r, seed in (("rate_harmonic_4g", 2, 4e9, 4.0, 46), ("rate_subharmonic_8g", 0, 2e9, 8.0, 47)):
        code = int(np.argmin(np.abs(f_hz[band] - f_ck)))
        out.append(dict(name=name, words=LOCK_CASE_WORDS, warm=1, init_band=band, init_code=code, seed=seed,
                        tx=dict(pattern="prbs31", ppm=0.0, phase_ui=0.55, ui_s=link.ui_of_rate(r)), judge=lock))
    for name, r0, r1, seed in (("rate_step_down", 8.0, 4.0, 48), ("rate_step_up", 4.0, 8.0, 49)):
        out.append(dict(name=name, words=RATE_STEP_AT + RATE_LOCK_WORDS + 300, seed=seed,
                        tx=dict(pattern="prbs31", ppm=0.0, ui_s=link.ui_of_rate(r0)),
                        events=[{"at": RATE_STEP_AT, "do": "tx",
                                 "tx": dict(pattern="prbs31", ppm=0.0, phase_ui=0.3, ui_s=link.ui_of_rate(r1))}],
                        judge=dict(kind="rate_step", at=RATE_STEP_AT, limit_words=RATE_LOCK_WORDS)))
    return out


def _word_s(a: dict) -> float:
    return float(a["t_s"][1] - a["t_s"][0])


def _limit_words(a: dict, seconds: float) -> int:
    return int(round(seconds / _word_s(a)))


def judge_case(case: dict, trace: dict) -> CaseResult:
    """The verdict of one case on its trace (module docstring). JudgeError (skacq.acquire) when the
    trace can't be judged."""
    a = acquire.check_trace(trace)
    kind = case["judge"]["kind"]
    name = case["name"]
    n = a["lock"].size
    if kind in ("lock", "long_runs"):
        v = acquire.judge_lock(trace)
        limit_words = case["judge"].get("limit_words")
        if v.lock_word is None:
            return CaseResult(name, False, (limit_words or _limit_words(a, LOCK_LIMIT_S)) - 1, v.reason)
        if limit_words is not None:
            if v.lock_word + 1 > int(limit_words):
                return CaseResult(name, False, v.lock_word, f"lock after {v.lock_word + 1} words")
        elif v.lock_time_s > LOCK_LIMIT_S:
            return CaseResult(name, False, v.lock_word, f"lock after {v.lock_time_s * 1e6:.2f} us")
        if not v.locked:
            return CaseResult(name, False, _first_bad_word(a, v.lock_word), v.reason)
        if kind == "long_runs":
            return _judge_long_runs(name, trace, a)
        return CaseResult(name, True, None, f"locked after {v.lock_time_s * 1e6:.2f} us ({v.lock_word + 1} words)")
    if kind == "rate_step":
        return _judge_rate_step(case, trace, a)
    if kind == "cal_fail":
        if np.any(a["lock"] == 1):
            return CaseResult(name, False, int(np.flatnonzero(a["lock"] == 1)[0]), "lock raised")
        if a["cal_fail"][-1] != 1:
            return CaseResult(name, False, n - 1, "cal_fail low at the end")
        return CaseResult(name, True, None, f"cal_fail from word {int(np.flatnonzero(a['cal_fail'] == 1)[0])}")
    if kind == "relock":
        at = int(case["judge"]["at"])
        v0 = acquire.judge_lock(trace, 0, at)
        if not v0.locked or v0.lock_time_s > LOCK_LIMIT_S:
            return CaseResult(name, False, v0.lock_word or at - 1, f"before the rate change: {v0.reason}")
        low = np.flatnonzero(a["lock"][at:] == 0)
        if low.size == 0 or low[0] > _limit_words(a, LOSS_LIMIT_S):
            return CaseResult(name, False, min(n - 1, at + _limit_words(a, LOSS_LIMIT_S)),
                              "the lost lock was not noticed in time")
        fall = at + int(low[0])
        v1 = acquire.judge_lock(trace, fall, n)
        if v1.lock_word is None or v1.lock_time_s > LOCK_LIMIT_S or not v1.locked:
            return CaseResult(name, False, _first_bad_word(a, v1.lock_word) if v1.lock_word else n - 1,
                              f"after the loss at word {fall}: {v1.reason}")
        return CaseResult(name, True, None, f"lock fell {(fall - at) * _word_s(a) * 1e6:.2f} us after the "
                          f"change, again {v1.lock_time_s * 1e6:.2f} us later")
    if kind == "reset":
        at = int(case["judge"]["at"])
        v0 = acquire.judge_lock(trace, 0, at)
        if not v0.locked:
            return CaseResult(name, False, v0.lock_word or at - 1, f"before the reset: {v0.reason}")
        rst = np.flatnonzero(np.asarray(trace["rst_n"]) == 0)
        if rst.size == 0:
            return CaseResult(name, False, at, "the reset was not applied")
        if np.any(a["lock"][rst] == 1):
            return CaseResult(name, False, int(rst[a["lock"][rst] == 1][0]), "lock high during reset")
        start = int(rst[-1]) + 1
        v1 = acquire.judge_lock(trace, start, n)
        if v1.lock_word is None or v1.lock_time_s > LOCK_LIMIT_S or not v1.locked:
            return CaseResult(name, False, _first_bad_word(a, v1.lock_word) if v1.lock_word else n - 1,
                              f"after the reset: {v1.reason}")
        return CaseResult(name, True, None, f"locked again {v1.lock_time_s * 1e6:.2f} us after the reset")
    if kind == "dead":
        return _judge_dead(case, a)
    raise acquire.JudgeError(f"case {name}: unknown judgement {kind!r}")


def _judge_rate_step(case: dict, trace: dict, a: dict) -> CaseResult:
    """A rate step (module docstring), counted in words of the trace: locked within limit_words
    before the step at word `at`, lock 0 in some word after it, and the first lock after that fall
    raised within limit_words of the step, held to the end with no false lock."""
    name, n = case["name"], a["lock"].size
    try:
        at, limit = int(case["judge"]["at"]), int(case["judge"]["limit_words"])
    except (KeyError, TypeError, ValueError) as e:
        raise acquire.JudgeError(f"case {name}: a rate step needs its word and limit: {e}") from e
    if not 0 < at < n - 1:
        raise acquire.JudgeError(f"case {name}: the step at word {at} is not inside the run of {n} words")
    v0 = acquire.judge_lock(trace, 0, at)
    if not v0.locked or v0.lock_word + 1 > limit:
        return CaseResult(name, False, v0.lock_word or at - 1, f"before the rate step: {v0.reason}"
                          + ("" if v0.lock_word is None else f" (lock after {v0.lock_word + 1} words)"))
    low = np.flatnonzero(a["lock"][at:] == 0)
    if low.size == 0:
        return CaseResult(name, False, n - 1, "lock never fell after the rate step")
    fall = at + int(low[0])
    v1 = acquire.judge_lock(trace, fall, n)
    if v1.lock_word is None or not v1.locked:
        return CaseResult(name, False, _first_bad_word(a, v1.lock_word) if v1.lock_word else n - 1,
                          f"after the fall at word {fall}: {v1.reason}")
    if v1.lock_word - at + 1 > limit:
        return CaseResult(name, False, v1.lock_word, f"lock again {v1.lock_word - at + 1} words after the step")
    return CaseResult(name, True, None, f"lock fell {fall - at} words after the step, rose again "
                      f"{v1.lock_word - at + 1} words after it")


def _judge_dead(case: dict, a: dict) -> CaseResult:
    """The dead-input cases (module docstring): the gap from the case's transmitter (tx gap_s),
    found in the trace by the words' times."""
    name = case["name"]
    n = a["lock"].size
    try:
        g0, g1 = (float(x) for x in case["tx"]["gap_s"])
    except (KeyError, TypeError, ValueError) as e:
        raise acquire.JudgeError(f"case {name}: a dead-input case needs tx gap_s: {e}") from e
    t = a["t_s"]
    ks, kr = int(np.searchsorted(t, g0)), int(np.searchsorted(t, g1))
    if not 0 < ks < kr < n:
        raise acquire.JudgeError(f"case {name}: the gap {g0:.3g} to {g1:.3g} s is not inside the run")
    if case["judge"].get("locked_before", True):
        v0 = acquire.judge_lock(a, 0, ks)
        if not v0.locked or v0.lock_time_s > LOCK_LIMIT_S:
            return CaseResult(name, False, v0.lock_word or ks - 1, f"before the data stopped: {v0.reason}")
        low = np.flatnonzero(a["lock"][ks:kr] == 0)
        if low.size == 0 or low[0] > _limit_words(a, LOSS_LIMIT_S):
            return CaseResult(name, False, min(kr - 1, ks + _limit_words(a, LOSS_LIMIT_S)),
                              "lock did not fall in time when the data stopped")
        fall = ks + int(low[0])
    else:
        fall = ks
        if np.any(a["lock"][:ks] == 1):
            return CaseResult(name, False, int(np.flatnonzero(a["lock"][:ks] == 1)[0]),
                              "lock raised before the data stopped (the case must stop them during acquisition)")
    quiet = slice(fall, kr)
    if np.any(a["lock"][quiet] == 1):
        return CaseResult(name, False, fall + int(np.flatnonzero(a["lock"][quiet] == 1)[0]),
                          "lock raised while the data were stopped")
    if np.any(a["cal_fail"][fall:] == 1):
        return CaseResult(name, False, fall + int(np.flatnonzero(a["cal_fail"][fall:] == 1)[0]),
                          "cal_fail raised after the data stopped")
    v1 = acquire.judge_lock(a, kr, n)
    if v1.lock_word is None or v1.lock_time_s > LOCK_LIMIT_S or not v1.locked:
        return CaseResult(name, False, _first_bad_word(a, v1.lock_word) if v1.lock_word else n - 1,
                          f"after the data returned at word {kr}: {v1.reason}")
    after = f"rose {v1.lock_time_s * 1e6:.2f} us after they returned"
    if case["judge"].get("locked_before", True):
        return CaseResult(name, True, None, f"lock fell {(fall - ks) * _word_s(a) * 1e6:.3f} us after the data "
                          f"stopped, and {after}")
    return CaseResult(name, True, None, f"no lock and no cal_fail while the data were stopped; lock {after}")


def _first_bad_word(a: dict, lock_word: int | None) -> int:
    """The first word from lock_word on with lock 1 and a bit error or slip, or with lock 0."""
    k0 = lock_word or 0
    bad = (a["lock"][k0:] == 0) | ((a["lock"][k0:] == 1) & ((a["bit_errors"][k0:] > 0) | (a["slips"][k0:] > 0)))
    idx = np.flatnonzero(bad)
    return k0 + int(idx[0]) if idx.size else a["lock"].size - 1


def _judge_long_runs(name: str, trace: dict, a: dict) -> CaseResult:
    """Once the first fd_up of the acquisition has come (SW set), the code never steps down in
    the words where the frequency detector has control (fd_en 1, same band), and fd_slower fired
    in some of those words."""
    fd_en = np.asarray(trace["fd_en"], dtype=float)
    dn_pulses = np.asarray(trace["n_dn_pulses"], dtype=float)
    ups = np.flatnonzero((fd_en == 1) & (a["code"] >= 0) & (np.asarray(trace["fd_up"]) == 1))
    if ups.size == 0:
        return CaseResult(name, False, None, "no up flag while the detector had control")
    k0 = int(ups[0])
    k1 = k0 + int(np.flatnonzero(np.append(fd_en[k0:], 0) == 0)[0])     # the detector's control ends
    code, band = a["code"][k0:k1], a["band"][k0:k1]
    down = np.flatnonzero((np.diff(code) < 0) & (np.diff(band) == 0))
    if down.size:
        return CaseResult(name, False, k0 + int(down[0]) + 1, "the code stepped down after SW was set")
    fired = int(dn_pulses[k0:k1].sum())
    if fired == 0:
        return CaseResult(name, False, k0, "fd_slower never fired after SW was set: the case proves nothing")
    return CaseResult(name, True, None, f"{fired} dn pulses masked after the first up, code never down")


def _failure_line(res: CaseResult, trace: dict) -> str:
    line = f"FAIL {res.name}: {res.reason}"
    if res.word is None:
        return line
    k = max(0, min(res.word, len(trace["code"]) - 1))
    err = (trace["f_ck_hz"][k] / trace["f_data_hz"][k] - 1.0) * 1e6
    return (line + f"; at word {k} ({trace['t_s'][k] * 1e6:.3f} us): state {trace['state'][k]} code "
            f"{trace['code'][k]} band {trace['band'][k]} fd_en {trace['fd_en'][k]} fd_up {trace['fd_up'][k]} "
            f"fd_dn {trace['fd_dn'][k]} lock {trace['lock'][k]} cal_fail {trace['cal_fail'][k]} "
            f"votes up {trace['n_up'][k]} dn {trace['n_dn'][k]}, clock {err:+.0f} ppm from the data")


def run_bench(params, folder: Path, case_list: list[dict] | None = None) -> dict:
    """Build, run the reset test and the cases on the model with params, judge them.

    Returns failures, cases, cal_fail_flagged, dead_input_relocks, rate_cases, rate_step_relocks,
    unknown_outputs, results
    (CaseResult list) and lines (the failure lines to print). A case with its own ring table
    (f_hz) runs in a cocotb run of its own on params with that table."""
    import dataclasses
    folder = Path(folder)
    b = loop.build(folder / "build")
    reset = loop.reset_test(b, folder / "reset")
    unknown, band_3 = reset["unknown_outputs"], reset["band_3"]
    case_list = cases(params.f_hz) if case_list is None else case_list

    def loop_case(c):
        return {k: v for k, v in c.items() if k not in ("judge", "f_hz")}

    traces = loop.run_cases(b, folder / "cases", params, [loop_case(c) for c in case_list if "f_hz" not in c])
    for c in case_list:
        if "f_hz" in c:
            own = dataclasses.replace(params, f_hz=link.check_ring_table(c["f_hz"]))
            traces.update(loop.run_cases(b, folder / f"cases_{c['name']}", own, [loop_case(c)]))
    results, lines = [], []
    for c in case_list:
        r = judge_case(c, traces[c["name"]])
        results.append(r)
        if not r.ok:
            lines.append(_failure_line(r, traces[c["name"]]))
    if unknown:
        lines.append(f"FAIL reset_test: {unknown} output samples X or Z")
    if band_3:
        lines.append(f"FAIL reset_test: band 3 in {band_3} words")
    flagged = sum(r.ok for c, r in zip(case_list, results) if c["judge"]["kind"] == "cal_fail")
    relocks = sum(r.ok for c, r in zip(case_list, results)
                  if c["judge"]["kind"] == "dead" and c["judge"].get("locked_before", True))
    rate_ok = sum(r.ok for c, r in zip(case_list, results) if c["judge"].get("rate"))
    steps = sum(r.ok for c, r in zip(case_list, results) if c["judge"]["kind"] == "rate_step")
    failures = sum(not r.ok for r in results) + (unknown > 0 or band_3 > 0)
    return {"failures": failures, "cases": len(results) + 1, "cal_fail_flagged": flagged,
            "dead_input_relocks": relocks, "rate_cases": rate_ok, "rate_step_relocks": steps,
            "unknown_outputs": unknown, "results": results, "lines": lines, "traces": traces}


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", type=Path,
                    help="a LinkParams JSON file (LinkParams.to_json) in place of the block measurements: "
                         "a design study on parameters that are not the slice's (the run says so in "
                         "its first line); signoff runs without it")
    ap.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/logic_bench)")
    a = ap.parse_args(argv)
    t0 = time.time()
    folder = a.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    corner = None if os.environ.get("SIGNOFF_HEADER") else "tt"
    try:
        if a.params is not None:
            params = link.LinkParams.from_json(a.params.read_text())
            print(f"# params_source = file {a.params.name}: not the slice's block measurements")
        else:
            from . import blocks
            params, _ = blocks.measure(corner, folder / "blocks")
        r = run_bench(params, folder)
    except Exception as e:          # a check that can't run fails: no figure is printed
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for line in r["lines"]:
        print(line)
    for res in r["results"]:
        print(f"# {res.name}: {'pass' if res.ok else 'FAIL'}: {res.reason}")
    cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"failures = {r['failures']}")
    print(f"cases = {r['cases']}")
    print(f"cal_fail_flagged = {r['cal_fail_flagged']}")
    print(f"dead_input_relocks = {r['dead_input_relocks']}")
    print(f"rate_cases = {r['rate_cases']}")
    print(f"rate_step_relocks = {r['rate_step_relocks']}")
    print(f"unknown_outputs = {r['unknown_outputs']}")
    print(f"bench_cpu_s = {cpu:.0f}")
    print(f"bench_wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
