"""Lock and false-lock judgement, lock-time figures and the jitter-tolerance search, on the traces
that skacq.loop records (cdr_ctrl in Icarus, closed around the link model).

Judgement of one acquisition (judge_lock), over a span of words [start, end) of a trace:
    lock_word   the first word of the span whose lock output is 1 (None: never raised)
    lock_time   t_s[lock_word] - t_s[start] + one word: from the first word that the span runs
                (the logic's first word after en rose or after the event that starts the span)
                to the clk_word edge that presents lock = 1, in seconds
    too late    lock_word is in the last JUDGE_WORDS (256) words of the span: too few words are
                left to judge it, and the start counts as unlocked (held False, not a false lock)
    held        lock stays 1 from lock_word to the end of the span (so for at least
                JUDGE_WORDS + 1 words)
    false lock  lock was raised and, in a word from lock_word to the end of the span with lock
                1, a data bit was in error or a bit slipped (skacq.link.Word.bit_errors,
                slips), or the cki frequency averaged over the words with lock 1 (at least
                JUDGE_WORDS + 1 of them when held) differs from the data's by more than
                FREQ_TOL_PPM (a lock at a wrong rate or a harmonic): the logic said lock while the
                data were wrong
    locked      lock raised, not too late, held, and not a false lock
A trace that can't be judged (a field missing, lengths unequal, a value not finite, an output
that was X or Z) raises JudgeError: a check that can't run fails.

Figures over many starts (lock_figures): lock_time_us the worst (largest) lock time of the starts
that locked (None when none did: then no lock time is printed, and its row fails); lock_starts the
number of starts judged; false_locks the number of starts judged a false lock; unlocked_starts the
number that end the run with no lock (lock never raised, or raised and not held to the end).

Hand-over (handovers): the words at which cdr_ctrl's state goes from FREQ to SWEEP, the frequency
loop handing the code to the phase loop, and at each the clock's frequency error against the data,
    error_pct = (f_hz[band, code] / f_data - 1) * 100
with band and code the logic's outputs at that word (the code that the frequency loop handed
over, which the ring runs two words later) in the ring table of the run, and f_data the cki
frequency that the data's rate asks for at that word: negative when the clock is slow. Over many
starts (handover_range) the slowest and the fastest first hand-over of an acquisition.

Jitter tolerance (jtol): after lock, sinusoidal jitter at JTOL_SJ_HZ is switched on at a zero of the
sine and stepped up through JTOL_AMPLITUDES_UIPP, JTOL_WORDS words at each; an amplitude passes
when lock stays 1, no bit is in error, none slips, and the estimated error rate (error_rate: the
sum of the samples' estimated error probabilities over the bits compared, from the model's
margins, its input-referred noise and its clock jitter) stays at or below JTOL_BER. The tolerance
is largest_passing() of the amplitudes run: the largest amplitude that passed with every smaller
one passing. It is an estimate from the model, at the noise and random jitter that the model's
parameters state. jtol_case runs it at any rate of the continuous-rate range (the model's random
jitter is in UI of the data's rate); the model bench runs it at 8 and at 4 Gb/s.

Starting points: default_starts, at 8 Gb/s (72); cr_starts, the continuous-rate run (67 over 4.0
to 8.0 Gb/s in steps of 0.5: at each rate both ends of every band and the cold start, and at 4 and
8 Gb/s the warm starts at the harmonic clocks, picked from the run's ring table). Figures of the
continuous-rate run (cr_figures): the rates run, the worst lock in words (judge_lock's lock word
plus one, as lock_time counts it) and in us at any rate (none when no start locked), the false and
the unlocked starts, and each rate's worst lock and hand-over range.

Runs (model_runs): every case of the model bench (the 8 Gb/s starts, the continuous-rate starts,
the two searches) from one Icarus build, dealt by words to a few cocotb processes side by side
(split_cases, run_split: $SKACQ_SPICE_JOBS of them, else LOOP_PROCESSES), each in its own run
folder, their traces merged (merge_traces; a trace missing, doubled or not asked for is an error).
Each case resets the logic and has its own seeds, so its trace does not depend on the process
that plays it. With the model bench's rate_params, every case at a rate other than 8 Gb/s (the
continuous-rate starts there and the 4 Gb/s search) runs on its rate's parameters, the slicer-input
pulse measured at that rate (skacq.blocks.params_at_rate), and the 8 Gb/s cases on the 8 Gb/s
pulse; the starts at a rate whose pulse makes no NRZ eye are not run and are judged unlocked
(no_model_verdict, no_model_jtol). Every case runs its whole length: judge_lock's verdict needs the lock held, and no
bit in error, to the end of the run, so a case cut short once its lock is judged could be given
another verdict.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, link

JUDGE_WORDS = 256
"""Words a lock must be followed by, within its span, to be judged: a lock raised in the last 256
words of a run is too late to judge and counts as unlocked. 256 words (512 ns) hold 4096 bits for
the error and slip count and span the false-lock judge's frequency average: a lock 500 ppm off
slips a bit in 2000 bits, so 256 words show it twice over in slips as well as in the mean."""
FREQ_TOL_PPM = 500.0
"""Largest mean frequency error of a lock (ppm): a lock at a wrong rate or a harmonic is off by
percent; the loop's own dither (the sigma-delta and the proportional step) averages out."""
TRACE_NEEDS = ("lock", "t_s", "f_ck_hz", "f_data_hz", "bit_errors", "slips", "p_err",
               "bits_compared", "code", "band", "cal_fail", "state", "unknown")
"""Fields of a loop trace that the judgement reads."""
LOCK_WORDS = 3000
"""Words each starting point runs (6 us; the lock_time row asks for lock within 4 us)."""
S_FREQ, S_SWEEP = 3, 4
"""cdr_ctrl's state codes of the frequency loop and of the coarse sweep (its state output)."""
JTOL_SJ_HZ = 5e6
JTOL_BER = 1e-12
JTOL_AMPLITUDES_UIPP = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0)
"""Sinusoidal jitter amplitudes of the search (UIpp), run in this order after one lock."""
JTOL_WORDS = 500
"""Words run at each amplitude (1 us: five periods of 5 MHz)."""
JTOL_LOCK_WORDS = 2500
"""Words allowed for the lock before the jitter is switched on."""
JTOL_PPM = 0.0
"""Rate offset of the jitter-tolerance run (ppm)."""


class JudgeError(ValueError):
    """A trace or a set of results that can't be judged."""


class TrainingNoLock(JudgeError):
    """A training (train) that was run and judged, and did not lock, or locked falsely: the logic
    found no band and code to hand to the lane. verdict: its LockVerdict; stall: (word, band, code)
    where the model's clock stopped (a code with no regular clock, skacq.loop), or None."""

    def __init__(self, message: str, verdict: "LockVerdict", stall=None):
        super().__init__(message)
        self.verdict, self.stall = verdict, stall


def stall_of(trace: dict):
    """(word, band, code): the first word of a trace recorded after the model's clock stopped (its
    no_clock field, skacq.loop) and the band and code of the period that had no clock (no_clock_at),
    or None when it never stopped or the trace has no such field."""
    nc = trace.get("no_clock")
    if not nc or not any(nc):
        return None
    k = next(i for i, x in enumerate(nc) if x)
    band, code = trace.get("no_clock_at", (trace["band"][k], trace["code"][k]))
    return k, int(band), int(code)


# --------------------------------------------------------------------------------------------
# Judgement


def check_trace(trace: dict) -> dict[str, np.ndarray]:
    """The trace's judged fields as float arrays; JudgeError when one is missing, the lengths
    differ, the trace is empty, a value is not finite, or an output was X or Z in some word."""
    if not isinstance(trace, dict):
        raise JudgeError(f"a trace must be a dict, not {type(trace).__name__}")
    missing = [k for k in TRACE_NEEDS if k not in trace]
    if missing:
        raise JudgeError(f"trace fields missing: {missing}")
    try:
        arr = {k: np.asarray(trace[k], dtype=float) for k in TRACE_NEEDS}
    except (TypeError, ValueError) as e:
        raise JudgeError(f"trace holds a value that is not a number: {e}") from e
    n = {k: a.shape for k, a in arr.items()}
    if len(set(n.values())) != 1 or next(iter(n.values())) == (0,) or arr["lock"].ndim != 1:
        raise JudgeError(f"trace fields empty or of unequal length: {n}")
    bad = [k for k, a in arr.items() if not np.all(np.isfinite(a))]
    if bad:
        raise JudgeError(f"trace fields with values that are not finite: {bad}")
    if np.any(arr["unknown"] != 0):
        k = int(np.flatnonzero(arr["unknown"])[0])
        raise JudgeError(f"an output was X or Z at word {k}")
    if not np.all(np.isin(arr["lock"], (0, 1))):
        raise JudgeError("lock holds values other than 0 and 1")
    if np.any(arr["f_data_hz"] <= 0) or np.any(arr["f_ck_hz"] <= 0):
        raise JudgeError("frequencies must be positive")
    return arr


@dataclass(frozen=True)
class LockVerdict:
    """The judgement of one acquisition (module docstring)."""
    lock_word: int | None
    lock_time_s: float | None
    held: bool
    false_lock: bool
    locked: bool
    errors_after_lock: int
    slips_after_lock: int
    freq_error_ppm: float | None
    reason: str


def judge_lock(trace: dict, start: int = 0, end: int | None = None,
               freq_tol_ppm: float = FREQ_TOL_PPM) -> LockVerdict:
    """Judge the acquisition in words [start, end) of a trace (module docstring)."""
    a = check_trace(trace)
    n = a["lock"].size
    end = n if end is None else end
    if not 0 <= start < end <= n or end - start < 2:
        raise JudgeError(f"span [{start}, {end}) does not fit a trace of {n} words")
    lock = a["lock"][start:end]
    up = np.flatnonzero(lock == 1)
    if up.size == 0:
        return LockVerdict(None, None, False, False, False, 0, 0, None, "lock never raised")
    k = start + int(up[0])
    word_s = float(a["t_s"][start + 1] - a["t_s"][start])
    if not word_s > 0:
        raise JudgeError("t_s does not increase")
    t_lock = float(a["t_s"][k] - a["t_s"][start]) + word_s
    if k >= end - JUDGE_WORDS:
        return LockVerdict(k, t_lock, False, False, False, 0, 0, None,
                           f"lock raised at word {k}, in the last {JUDGE_WORDS} words of the span "
                           f"(it ends at word {end - 1}): too late to judge")
    held = bool(np.all(a["lock"][k:end] == 1))
    locked_words = a["lock"][k:end] == 1
    errs = int(a["bit_errors"][k:end][locked_words].sum())
    slips = int(a["slips"][k:end][locked_words].sum())
    ratio = a["f_ck_hz"][k:end][locked_words] / a["f_data_hz"][k:end][locked_words]
    ppm = float((ratio.mean() - 1.0) * 1e6)
    why = []
    if errs:
        why.append(f"{errs} bit errors after lock")
    if slips:
        why.append(f"{slips} slips after lock")
    if abs(ppm) > freq_tol_ppm:
        why.append(f"mean frequency error {ppm:+.0f} ppm after lock")
    false = bool(why)
    if not held:
        drop = k + int(np.flatnonzero(a["lock"][k:end] == 0)[0])
        why.append(f"lock fell at word {drop}")
    return LockVerdict(k, t_lock, held, false, held and not false, errs, slips, ppm,
                       "; ".join(why) if why else "locked")


def lock_figures(verdicts: list[LockVerdict]) -> dict:
    """lock_time_us (the worst start of those that locked; None when none locked), worst_start (its
    index, None with it), lock_starts, false_locks, unlocked_starts (module docstring). JudgeError on
    an empty input or a locked start without a positive, finite lock time."""
    if not verdicts:
        raise JudgeError("need at least one verdict")
    times = {i: v.lock_time_s for i, v in enumerate(verdicts) if v.locked}
    if not all(t is not None and math.isfinite(t) and t > 0 for t in times.values()):
        raise JudgeError(f"lock times must be positive and finite: {times}")
    worst = max(times, key=times.get) if times else None
    return {"lock_time_us": times[worst] * 1e6 if times else None, "worst_start": worst,
            "lock_starts": len(verdicts),
            "false_locks": sum(v.false_lock for v in verdicts),
            "unlocked_starts": sum(not v.held for v in verdicts)}


def error_rate(trace: dict, start: int, end: int) -> float:
    """Estimated error rate over words [start, end): sum of p_err / sum of bits_compared.
    JudgeError when the span is empty or compares no bit."""
    a = check_trace(trace)
    if not 0 <= start < end <= a["lock"].size:
        raise JudgeError(f"span [{start}, {end}) does not fit the trace")
    bits = float(a["bits_compared"][start:end].sum())
    if bits <= 0:
        raise JudgeError("no bit compared in the span")
    pe = a["p_err"][start:end]
    if np.any(pe < 0):
        raise JudgeError("negative error probability")
    return float(pe.sum() / bits)


def largest_passing(amplitudes, passed) -> float:
    """The largest amplitude that passed with every smaller amplitude run also passing; 0.0 when
    the smallest failed. JudgeError on empty, unequal, repeated or non-finite input."""
    amp = np.asarray(amplitudes, dtype=float)
    ok = np.asarray(passed)
    if amp.ndim != 1 or amp.size == 0 or ok.shape != amp.shape:
        raise JudgeError("need one pass/fail for each amplitude")
    if not np.all(np.isfinite(amp)) or np.any(amp < 0) or np.unique(amp).size != amp.size:
        raise JudgeError(f"amplitudes must be distinct, finite and not negative: {amp.tolist()}")
    if ok.dtype != bool:
        raise JudgeError("pass/fail must be booleans")
    order = np.argsort(amp)
    best = 0.0
    for i in order:
        if not ok[i]:
            break
        best = float(amp[i])
    return best


def rtl_parameter(name: str, path: Path | None = None) -> int:
    """The default value of an integer parameter of cdr_ctrl (rtl/cdr_ctrl.sv), the design as
    written; JudgeError when it is not found exactly once."""
    path = path or ROOT / "rtl" / "cdr_ctrl.sv"
    text = Path(path).read_text()
    hits = re.findall(rf"^\s*parameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*[,)]", text, re.M)
    if len(hits) != 1:
        raise JudgeError(f"parameter {name} found {len(hits)} times in {path}")
    return int(hits[0])


def kp_step_ppm(f_hz: np.ndarray, band: int, code: float, kp_lsb: float) -> float:
    """The proportional path's frequency step (ppm): kp_lsb codes times the ring's local slope
    at (band, code), over f there. f_hz: the (3, 256) table (Hz), band 0, 1 or 2; the slope is
    taken over the codes within 2 of code."""
    f_hz = np.asarray(f_hz, dtype=float)
    if (f_hz.shape != (link.N_BANDS, link.CODES) or band not in range(link.N_BANDS)
            or not 0 <= code <= 255 or not kp_lsb > 0):
        raise JudgeError("f_hz must be (3, 256), band 0, 1 or 2, code within 0..255, kp positive")
    c0, c1 = max(0, int(math.floor(code)) - 2), min(255, int(math.floor(code)) + 2)
    slope = (f_hz[band, c1] - f_hz[band, c0]) / (c1 - c0)
    f = float(np.interp(code, np.arange(256), f_hz[band]))
    return float(kp_lsb * slope / f * 1e6)


def handovers(trace: dict, f_hz) -> list[dict]:
    """Every hand-over of the trace from the frequency loop to the phase loop (module docstring):
    a list, in the order of the trace, of {'word', 't_s', 'band', 'code', 'error_pct'}. f_hz: the
    ring table of the run, (3, 256) Hz. JudgeError when the trace can't be judged, a band or code
    at a hand-over is outside the table, or the table is not a ring table."""
    a = check_trace(trace)
    try:
        f_hz = link.check_ring_table(f_hz)
    except link.LinkParamsError as e:
        raise JudgeError(f"not a ring table: {e}") from e
    st = a["state"]
    out = []
    for k in (np.flatnonzero((st[1:] == S_SWEEP) & (st[:-1] == S_FREQ)) + 1).tolist():
        band, code = a["band"][k], a["code"][k]
        if band not in range(link.N_BANDS) or code not in range(link.CODES):
            raise JudgeError(f"hand-over at word {k} at band {band} code {code}: not in the table")
        f = float(f_hz[int(band), int(code)])
        out.append({"word": k, "t_s": float(a["t_s"][k]), "band": int(band), "code": int(code),
                    "error_pct": (f / float(a["f_data_hz"][k]) - 1.0) * 100.0})
    return out


def handover_range(errors_pct) -> dict:
    """The slowest (most negative) and the fastest hand-over error (%) of a set, and where each is:
    {'slowest_pct', 'slowest', 'fastest_pct', 'fastest'} (the indices or keys of errors_pct, a list
    or a dict). JudgeError on an empty set or a value that is not finite."""
    try:
        items = list(errors_pct.items()) if isinstance(errors_pct, dict) else list(enumerate(errors_pct))
    except TypeError as e:
        raise JudgeError(f"hand-over errors must be a list or a dict: {e}") from e
    if not items:
        raise JudgeError("no hand-over to judge")
    try:
        vals = [float(v) for _, v in items]
    except (TypeError, ValueError) as e:
        raise JudgeError(f"a hand-over error is not a number: {e}") from e
    if not all(math.isfinite(v) for v in vals):
        raise JudgeError(f"a hand-over error is not finite: {vals}")
    i_lo = min(range(len(vals)), key=vals.__getitem__)
    i_hi = max(range(len(vals)), key=vals.__getitem__)
    return {"slowest_pct": vals[i_lo], "slowest": items[i_lo][0],
            "fastest_pct": vals[i_hi], "fastest": items[i_hi][0]}


# --------------------------------------------------------------------------------------------
# Starting points and runs


DEFAULT_PPM = tuple(-2000.0 + 500.0 * k for k in range(9))
"""Rate offsets of the 8 Gb/s starts (ppm): -2000 to +2000 in steps of 500."""
COLD_SEEDS_AT = (-2000.0, 0.0, 2000.0)
"""Offsets at which the cold start runs with three seeds of the transmitter's PRBS31 (one elsewhere)."""


def default_starts(ppm=DEFAULT_PPM, cold_seeds_at=COLD_SEEDS_AT) -> list[dict]:
    """The starting points of the 8 Gb/s lock runs, 72 with the defaults:
    - both ends of each band as warm starts (cdr_ctrl's warm start at codes 0 and 255 of bands 0,
      1 and 2) at each rate offset of ppm (-2000 to +2000 in steps of 500): 6 x 9, PRBS31;
    - the cold start (the band selection from band 2 code 0) with three seeds of the transmitter's
      PRBS31 at each offset of cold_seeds_at (-2000, 0, +2000 ppm) and one seed at each other
      offset: 3 x 3 + 6;
    - a mid-band warm start in each band (code 128) at 0 ppm: 3, PRBS7 (the lane's pattern).
    Each gets its own Link seed and transmitter phase (fixed: start i at phase 0.37 i mod 1 UI)."""
    starts = []
    i = 0
    for p in ppm:
        for band in range(link.N_BANDS):
            for code in (0, 255):
                i += 1
                starts.append(dict(name=f"warm_b{band}_c{code}_{p:+.0f}ppm", warm=1, init_band=band,
                                   init_code=code, tx=dict(pattern="prbs31", ppm=p, phase_ui=(0.37 * i) % 1),
                                   seed=100 + i))
        for s in range(3 if p in cold_seeds_at else 1):
            i += 1
            starts.append(dict(name=f"cold_s{s}_{p:+.0f}ppm", warm=0, tx=dict(pattern="prbs31", ppm=p,
                               phase_ui=(0.37 * i) % 1, seed=0x1000 + 7919 * i), seed=100 + i))
    for band in range(link.N_BANDS):
        i += 1
        starts.append(dict(name=f"warm_b{band}_c128_+0ppm", warm=1, init_band=band, init_code=128,
                           tx=dict(pattern="prbs7", ppm=0.0, phase_ui=(0.37 * i) % 1), seed=100 + i))
    return starts


def lock_cases(starts: list[dict], words: int = LOCK_WORDS) -> list[dict]:
    """The loop's cases (skacq.loop) of a list of starts, each run for `words` words."""
    return [dict(s, words=words) for s in starts]


def judge_runs(starts: list[dict], traces: dict, f_hz) -> dict:
    """Judge each start's trace (judge_lock over the whole trace) and its first hand-over.

    Returns lock_figures' lock_time_us, lock_starts, false_locks, unlocked_starts, worst_start
    (the start's name, None with lock_time_us), verdicts (name: LockVerdict), handover_pct (name:
    the error of the start's first hand-over against the data's rate at that word, %, None for a
    start that never handed over) and handover (handover_range of those that did, None when none
    did). JudgeError when a start has no trace or a trace can't be judged."""
    names = [s["name"] for s in starts]
    missing = [n for n in names if n not in traces]
    if missing:
        raise JudgeError(f"starts without a trace: {missing}")
    verdicts = {n: judge_lock(traces[n]) for n in names}
    figs = lock_figures([verdicts[n] for n in names])
    figs["worst_start"] = None if figs["worst_start"] is None else names[figs["worst_start"]]
    figs["verdicts"] = verdicts
    first = {n: handovers(traces[n], f_hz) for n in names}
    figs["handover_pct"] = {n: (h[0]["error_pct"] if h else None) for n, h in first.items()}
    done = {n: e for n, e in figs["handover_pct"].items() if e is not None}
    figs["handover"] = handover_range(done) if done else None
    return figs


def lock_runs(params, folder: Path, starts: list[dict] | None = None, words: int = LOCK_WORDS) -> dict:
    """Run each starting point for `words` words on the model with `params` and judge it
    (judge_runs), in one Icarus build and one simulator process. Returns judge_runs' figures and
    traces, cpu_s."""
    from . import loop
    folder = Path(folder)
    starts = default_starts() if starts is None else starts
    t0 = time.process_time()
    b = loop.build(folder / "build")
    traces = loop.run_cases(b, folder / "run", params, lock_cases(starts, words))
    figs = judge_runs(starts, traces, params.f_hz)
    figs["cpu_s"] = time.process_time() - t0 + sum(float(traces[s["name"]].get("cpu_s", 0.0)) for s in starts)
    figs["traces"] = traces
    return figs


def jtol_case(rate_gbps: float = link.RATE_MAX_GBPS, seed: int = 7, name: str = "jtol") -> dict:
    """The loop's case of the jitter-tolerance search (module docstring) at a data rate (Gb/s, within
    the continuous-rate range: link.ui_of_rate): JTOL_LOCK_WORDS words at JTOL_PPM, PRBS31, then
    each amplitude of JTOL_AMPLITUDES_UIPP at JTOL_SJ_HZ for JTOL_WORDS words, each switched on at
    a zero of the sine; every transmitter of it at the rate's UI."""
    ui = link.ui_of_rate(rate_gbps)
    events, at = [], JTOL_LOCK_WORDS
    for A in JTOL_AMPLITUDES_UIPP:
        events.append({"at": at, "do": "tx_sj_at_zero",
                       "tx": dict(pattern="prbs31", ppm=JTOL_PPM, sj_uipp=A, sj_hz=JTOL_SJ_HZ, ui_s=ui)})
        at += JTOL_WORDS
    return dict(name=name, words=at, tx=dict(pattern="prbs31", ppm=JTOL_PPM, ui_s=ui), seed=seed,
                events=events, rate_gbps=float(rate_gbps))


def judge_jtol(tr: dict, params) -> dict:
    """The jitter tolerance of a jtol_case's trace (module docstring).

    Returns jtol_5mhz_uipp, the assumptions jtol_rj_ui_rms (the model's clock random jitter, in UI
    of the data's rate), jtol_noise_mv_rms (its input-referred noise), jtol_kp_step_ppm (the
    proportional step K_P at the lock code), and amplitudes, passed, rates (estimated error rate at
    each amplitude run), lock_word, locked_before, cpu_s (the case's own), trace. JudgeError when the
    trace can't be judged or is not a whole search."""
    amps = list(JTOL_AMPLITUDES_UIPP)
    a = check_trace(tr)
    if a["lock"].size != JTOL_LOCK_WORDS + len(amps) * JTOL_WORDS:
        raise JudgeError(f"a jitter-tolerance trace of {a['lock'].size} words, not "
                         f"{JTOL_LOCK_WORDS + len(amps) * JTOL_WORDS}")
    # A run that did not lock before the jitter is judged as any other: every amplitude needs lock
    # held through its words, so none passes and the tolerance is 0 (below the smallest run).
    v = judge_lock(tr, 0, JTOL_LOCK_WORDS)
    passed, rates = [], []
    for j, A in enumerate(amps):
        s, e = JTOL_LOCK_WORDS + j * JTOL_WORDS, JTOL_LOCK_WORDS + (j + 1) * JTOL_WORDS
        s_meas = s + 10                      # the switch waits for the sine's zero: under 10 words
        # words with no bit compared (the model's clock stopped: skacq.loop) have no rate, and fail
        ber = error_rate(tr, s_meas, e) if a["bits_compared"][s_meas:e].sum() > 0 else float("nan")
        ok = bool(np.all(a["lock"][s:e] == 1) and a["bit_errors"][s:e].sum() == 0
                  and a["slips"][s:e].sum() == 0 and ber <= JTOL_BER)
        passed.append(ok)
        rates.append(ber)
    band = int(round(a["band"][JTOL_LOCK_WORDS - 200:JTOL_LOCK_WORDS].mean()))
    code = float(a["code"][JTOL_LOCK_WORDS - 200:JTOL_LOCK_WORDS].mean())
    kp_lsb = rtl_parameter("KP") / 2 ** rtl_parameter("FB")
    return {"jtol_5mhz_uipp": largest_passing(amps, passed),
            "jtol_rj_ui_rms": float(params.rj_ui_rms),
            "jtol_noise_mv_rms": float(params.noise_v_rms) * 1e3,
            "jtol_kp_step_ppm": kp_step_ppm(params.f_hz, band, code, kp_lsb),
            "amplitudes": amps, "passed": passed, "rates": rates, "lock_word": v.lock_word,
            "locked_before": v.locked, "cpu_s": float(tr.get("cpu_s", 0.0)), "trace": tr}


def jtol(params, folder: Path, seed: int = 7, rate_gbps: float = link.RATE_MAX_GBPS) -> dict:
    """The jitter tolerance at JTOL_SJ_HZ on the model at a data rate (jtol_case, judge_jtol), in
    its own Icarus build and simulator process; cpu_s counts both."""
    from . import loop
    folder = Path(folder)
    t0 = time.process_time()
    b = loop.build(folder / "build")
    case = jtol_case(rate_gbps, seed)
    out = judge_jtol(loop.run_cases(b, folder / "run", params, [case])[case["name"]], params)
    out["cpu_s"] += time.process_time() - t0
    return out


# --------------------------------------------------------------------------------------------
# The continuous-rate run

CR_RATES_GBPS = tuple(link.RATE_MIN_GBPS + 0.5 * k for k in range(9))
"""The continuous-rate run's data rates by default (Gb/s): 4.0 to 8.0 in steps of 0.5."""
CR_JTOL_RATE_GBPS = link.RATE_MIN_GBPS
"""The rate of the continuous-rate jitter-tolerance search (cr_jtol_5mhz_4g_uipp), Gb/s."""
RATE_EPS = 1e-9
"""Rates (Gb/s) closer than this are one rate."""


class RateListError(ValueError):
    """A list of data rates that can't be run: empty, garbled, or a rate outside 4 to 8 Gb/s."""


def parse_rates(text: str) -> tuple[float, ...]:
    """The data rates (Gb/s) of `start:stop:step` (start, start + step, ... up to stop, stop
    included when it falls on a step within RATE_EPS) or of a comma list (`4,5.5,8`), in rising
    order. RateListError on an empty or garbled text, a step that is not positive, a stop below the
    start, a repeated rate, or a rate outside the continuous-rate range (link.ui_of_rate)."""
    if not isinstance(text, str) or not text.strip():
        raise RateListError("an empty list of data rates")

    def num(x: str) -> float:
        try:
            v = float(x)
        except ValueError:
            raise RateListError(f"{x.strip()!r} in {text!r} is not a number of Gb/s") from None
        if not math.isfinite(v):
            raise RateListError(f"{x.strip()!r} in {text!r} is not a finite number of Gb/s")
        return v

    t = text.strip()
    if ":" in t:
        parts = t.split(":")
        if len(parts) != 3:
            raise RateListError(f"{text!r}: a range is start:stop:step")
        start, stop, step = (num(x) for x in parts)
        if not step > 0:
            raise RateListError(f"{text!r}: the step must be positive")
        if stop < start:
            raise RateListError(f"{text!r}: the stop is below the start")
        n = int(math.floor((stop - start) / step + RATE_EPS))
        rates = [round(start + k * step, 9) for k in range(n + 1)]
    else:
        rates = [num(x) for x in t.split(",")]
    for r in rates:
        try:
            link.ui_of_rate(r)
        except ValueError as e:
            raise RateListError(str(e)) from None
    rates = sorted(rates)
    if any(b - a < RATE_EPS for a, b in zip(rates, rates[1:])):
        raise RateListError(f"{text!r}: a rate is given twice")
    return tuple(float(r) for r in rates)


def nearest_code(f_hz, band: int, target_hz: float) -> int:
    """The code of `band` whose frequency in the ring table f_hz (3, 256, Hz) is nearest target_hz
    (the lowest such code on a tie)."""
    return int(np.argmin(np.abs(np.asarray(f_hz, dtype=float)[band] - target_hz)))


def cr_starts(rates=CR_RATES_GBPS, f_hz=None) -> list[dict]:
    """The starting points of the continuous-rate run, 67 with the default rates:
    - at each rate (Gb/s, within 4 to 8: link.ui_of_rate), the warm start at both ends of every band
      (codes 0 and 255 of bands 0, 1 and 2: 6) and the cold start (the band selection from band 2
      code 0: 1), all PRBS31 at 0 ppm;
    - at 4 Gb/s also the warm start at the harmonic clock, twice the rate's half (4 GHz): the code of
      band 2 and the code of band 1 whose ring-table frequency is nearest 4 GHz (2);
    - at 8 Gb/s also the warm start at half the rate's half (2 GHz): the code of band 0 and of band 1
      nearest 2 GHz (2).
    f_hz: the ring table of the run (3, 256, Hz), which the harmonic codes are picked from. Each
    start gets its own Link seed and transmitter phase (start i at 0.37 i mod 1 UI; the cold starts
    each its own PRBS31 seed), the transmitter's UI of its rate, and rate_gbps and kind ('edge',
    'cold' or 'harmonic') for the judgement. RateListError on an empty list, a repeated rate or one
    outside the range; JudgeError when f_hz is not a ring table."""
    rates = [float(r) for r in rates]
    if not rates:
        raise RateListError("an empty list of data rates")
    for r in rates:
        try:
            link.ui_of_rate(r)
        except ValueError as e:
            raise RateListError(str(e)) from None
    if len({round(r, 9) for r in rates}) != len(rates):
        raise RateListError(f"a rate is given twice: {rates}")
    try:
        f_hz = link.check_ring_table(f_hz)
    except link.LinkParamsError as e:
        raise JudgeError(f"not a ring table: {e}") from e
    starts = []
    i = 0

    def add(rate, kind, warm, band=2, code=0):
        nonlocal i
        i += 1
        ui = link.ui_of_rate(rate)
        tag = f"cr_{rate:.2f}g"
        name = f"{tag}_cold" if not warm else f"{tag}_{'warm' if kind == 'edge' else 'harm'}_b{band}_c{code}"
        tx = dict(pattern="prbs31", ppm=0.0, phase_ui=(0.37 * i) % 1, ui_s=ui)
        if not warm:
            tx["seed"] = 0x2000 + 7919 * i
        s = dict(name=name, warm=warm, tx=tx, seed=1000 + i, rate_gbps=rate, kind=kind)
        if warm:
            s.update(init_band=band, init_code=code)
        starts.append(s)

    for r in rates:
        for band in range(link.N_BANDS):
            for code in (0, 255):
                add(r, "edge", 1, band, code)
        add(r, "cold", 0)
        f_half = r * 1e9 / 2                               # the cki that the rate asks for
        if abs(r - link.RATE_MIN_GBPS) < RATE_EPS:         # the clock at twice it: a harmonic
            for band in (2, 1):
                add(r, "harmonic", 1, band, nearest_code(f_hz, band, 2 * f_half))
        if abs(r - link.RATE_MAX_GBPS) < RATE_EPS:         # the clock at half of it
            for band in (0, 1):
                add(r, "harmonic", 1, band, nearest_code(f_hz, band, f_half / 2))
    return starts


def cr_start_count(rates=CR_RATES_GBPS) -> int:
    """The number of cr_starts at these rates (it does not depend on the ring table)."""
    return len(cr_starts(rates, link.synthetic_ring_table()))


def cr_figures(starts: list[dict], verdicts: dict, handover_pct: dict | None = None) -> dict:
    """The continuous-rate run's figures from each start's verdict (judge_lock) and first hand-over:
        cr_rates            the number of rates run; cr_rate_min_gbps, cr_rate_max_gbps
        cr_lock_starts      the starts judged
        cr_lock_words       the worst (largest) lock word + 1 of the starts that locked, at any
                            rate: the word clocks from the start to the one that presents lock,
                            as lock_time counts them (None when none locked)
        cr_lock_time_us     the worst lock time of the starts that locked, us (None with it)
        cr_false_locks      starts judged a false lock (a lock at a clock off the rate's half, a
                            harmonic among them, or with bits in error or slips after it)
        cr_unlocked_starts  starts that end with no lock (never raised, or not held to the end)
        worst_words, worst_us   the names of the starts that gave the two worst figures (None)
        per_rate            {rate: {'starts', 'locked', 'false', 'unlocked', 'words', 'us', 'worst',
                            'handover'}}: each rate's worst lock in words and us (None when none
                            locked there), the start of its worst words, and handover_range of its
                            starts' first hand-overs (None when none handed over)
    starts: each with name and rate_gbps; verdicts and handover_pct keyed by name. JudgeError on no
    start, a start without a verdict or a rate, or a locked start without a lock word and a
    positive, finite lock time."""
    if not starts:
        raise JudgeError("need at least one start")
    handover_pct = handover_pct or {}
    try:
        names = [s["name"] for s in starts]
        rate = {s["name"]: float(s["rate_gbps"]) for s in starts}
    except (KeyError, TypeError, ValueError) as e:
        raise JudgeError(f"a start without a name or a rate: {e}") from e
    missing = [n for n in names if n not in verdicts]
    if missing:
        raise JudgeError(f"starts without a verdict: {missing}")
    words, us = {}, {}
    for n in names:
        v = verdicts[n]
        if v.locked:
            if v.lock_word is None or v.lock_time_s is None or not (math.isfinite(v.lock_time_s)
                                                                    and v.lock_time_s > 0):
                raise JudgeError(f"start {n}: locked without a lock word and a positive lock time")
            words[n], us[n] = int(v.lock_word) + 1, float(v.lock_time_s) * 1e6
    worst_w = max(words, key=words.get) if words else None     # the first such start on a tie
    worst_u = max(us, key=us.get) if us else None
    rates = sorted(set(rate.values()))
    per = {}
    for r in rates:
        at = [n for n in names if rate[n] == r]
        w = {n: words[n] for n in at if n in words}
        ww = max(w, key=w.get) if w else None
        ho = {n: handover_pct[n] for n in at if handover_pct.get(n) is not None}
        per[r] = {"starts": len(at), "locked": len(w), "false": sum(verdicts[n].false_lock for n in at),
                  "unlocked": sum(not verdicts[n].held for n in at),
                  "words": w[ww] if w else None, "us": max(us[n] for n in w) if w else None,
                  "worst": ww, "handover": handover_range(ho) if ho else None}
    return {"cr_rates": len(rates), "cr_rate_min_gbps": rates[0], "cr_rate_max_gbps": rates[-1],
            "cr_lock_starts": len(names),
            "cr_lock_words": words[worst_w] if words else None,
            "cr_lock_time_us": us[worst_u] if us else None,
            "cr_false_locks": sum(verdicts[n].false_lock for n in names),
            "cr_unlocked_starts": sum(not verdicts[n].held for n in names),
            "worst_words": worst_w, "worst_us": worst_u, "per_rate": per}


# --------------------------------------------------------------------------------------------
# The model bench's runs, split over simulator processes side by side

LOOP_PROCESSES = 3
"""cocotb processes run side by side by the model bench when $SKACQ_SPICE_JOBS is not set; with it
set, that many (the bench's share of the machine's cores)."""


def loop_processes() -> int:
    """The number of cocotb processes of the model bench: $SKACQ_SPICE_JOBS when set (a whole number
    of at least 1, skacq.spice.slots' rule), else LOOP_PROCESSES."""
    from . import spice
    try:
        n = spice.jobs()
    except spice.SpiceError as e:
        raise ValueError(str(e)) from None
    return LOOP_PROCESSES if n is None else n


def split_cases(cases: list[dict], processes: int) -> list[list[dict]]:
    """The cases dealt to at most `processes` groups of about equal words: longest first, each to
    the group with the fewest words so far (the lowest group on a tie); each group keeps the cases'
    own order. Empty groups are left out. ValueError when processes < 1 or a name repeats."""
    if processes < 1:
        raise ValueError("need at least one process")
    names = [c["name"] for c in cases]
    if len(set(names)) != len(names):
        raise ValueError(f"case names repeat: {names}")
    load, groups = [0] * processes, [[] for _ in range(processes)]
    for i in sorted(range(len(cases)), key=lambda i: (-int(cases[i]["words"]), i)):
        g = min(range(processes), key=lambda g: (load[g], g))
        groups[g].append(i)
        load[g] += int(cases[i]["words"])
    return [[cases[i] for i in sorted(g)] for g in groups if g]


def merge_traces(cases: list[dict], parts: list[dict]) -> dict:
    """One {name: trace} of the groups' results; JudgeError when a case's trace is missing or a
    name comes back from two groups (or was never asked for)."""
    out = {}
    for part in parts:
        twice = set(out) & set(part)
        if twice:
            raise JudgeError(f"traces returned by two runs: {sorted(twice)}")
        out.update(part)
    asked = [c["name"] for c in cases]
    missing = [n for n in asked if n not in out]
    extra = sorted(set(out) - set(asked))
    if missing or extra:
        raise JudgeError(f"split runs: traces missing {missing}, not asked for {extra}")
    return out


def run_split(build_dir: Path, folder: Path, params, cases: list[dict], processes: int,
              run=None, rate_params: dict | None = None) -> dict:
    """Run the cases in up to `processes` cocotb processes side by side from one build (split_cases),
    each in its own run folder folder/runK; their traces merged (merge_traces). run: the function
    that runs one group (default skacq.loop.run_cases: run(build_dir, folder, params, cases), and
    rate_params=rate_params when given: the parameters that cases name, skacq.loop.run_cases)."""
    from concurrent.futures import ThreadPoolExecutor
    from . import loop
    run = loop.run_cases if run is None else run
    kw = {} if rate_params is None else {"rate_params": rate_params}
    groups = split_cases(cases, processes)
    folder = Path(folder)
    with ThreadPoolExecutor(len(groups)) as pool:
        parts = list(pool.map(lambda kg: run(build_dir, folder / f"run{kg[0]}", params, kg[1], **kw),
                              enumerate(groups)))
    return merge_traces(cases, parts)


def params_key(rate_gbps: float) -> str:
    """The name under which a case names its rate's parameters (skacq.loop.run_cases' rate_params):
    the rate in Gb/s to 1e-6 (skacq.blocks.rate_key), as text."""
    return f"{round(float(rate_gbps), 6):g}"


def no_model_verdict(rate_gbps: float, why: str) -> LockVerdict:
    """The verdict of a start that was not run because its rate's pulse makes no model (no NRZ eye at
    that rate: skacq.blocks.rate_models): unlocked, with the reason."""
    return LockVerdict(None, None, False, False, False, 0, 0, None,
                       f"not run: the pulse at {rate_gbps:g} Gb/s makes no model ({why})")


def no_model_jtol(params, rate_gbps: float, why: str) -> dict:
    """judge_jtol's figures for a search that was not run because its rate has no model: no lock
    before the jitter, no amplitude passed (tolerance 0), no error rate; its assumptions as stated."""
    amps = list(JTOL_AMPLITUDES_UIPP)
    return {"jtol_5mhz_uipp": 0.0, "jtol_rj_ui_rms": float(params.rj_ui_rms),
            "jtol_noise_mv_rms": float(params.noise_v_rms) * 1e3, "jtol_kp_step_ppm": float("nan"),
            "amplitudes": amps, "passed": [False] * len(amps), "rates": [float("nan")] * len(amps),
            "lock_word": None, "locked_before": False, "cpu_s": 0.0, "trace": {},
            "not_run": f"not run: the pulse at {rate_gbps:g} Gb/s makes no model ({why})"}


def model_runs(params, folder: Path, cr_rates=CR_RATES_GBPS, processes: int | None = None,
               starts: list[dict] | None = None, rate_params: dict | None = None,
               bad_rates: dict | None = None) -> dict:
    """Every run of the model bench on the model with `params`: the 8 Gb/s starts (default_starts,
    LOCK_WORDS words each), the jitter-tolerance search at 8 Gb/s, the continuous-rate starts at
    cr_rates (cr_starts, LOCK_WORDS words each) and the search at CR_JTOL_RATE_GBPS, from one
    Icarus build in up to `processes` cocotb processes side by side (loop_processes() by default).

    rate_params: {rate (Gb/s): LinkParams at that rate} (skacq.blocks.rate_models: the rate's own
    pulse, every other figure params'); when given, every start of the continuous-rate run and the
    search at a rate other than 8 Gb/s runs on its rate's parameters (the case names them:
    params_key), and a rate with none there is refused (JudgeError) unless it is in bad_rates
    ({rate: why}: its pulse makes no model), whose starts are not run and are judged unlocked
    (no_model_verdict; the search, no_model_jtol). None: every run on params (the 8 Gb/s pulse).

    Returns lock (judge_runs of the 8 Gb/s starts, with traces), jtol (judge_jtol at 8 Gb/s), cr
    (cr_figures of the continuous-rate starts, with verdicts, handover_pct, starts and traces),
    cr_jtol (judge_jtol at CR_JTOL_RATE_GBPS), processes, cases, wall_s (the cocotb runs' wall
    time) and cpu_s (the cases' own CPU in the simulators)."""
    from . import loop
    folder = Path(folder)
    starts = default_starts() if starts is None else starts
    crs = cr_starts(cr_rates, params.f_hz)
    processes = loop_processes() if processes is None else processes
    bad = {params_key(r): (float(r), why) for r, why in (bad_rates or {}).items()}
    by_key = None if rate_params is None else {params_key(r): p for r, p in rate_params.items()}

    def named(case: dict) -> dict | None:
        """The case with its rate's parameters named, or None when its rate has no model."""
        r = float(case["rate_gbps"])
        if by_key is None or abs(r - link.RATE_MAX_GBPS) <= RATE_EPS:
            return case
        k = params_key(r)
        if k in bad:
            return None
        if k not in by_key:
            raise JudgeError(f"no parameters at {r:g} Gb/s for {case['name']} (given at: {sorted(by_key)})")
        return dict(case, params=k)
    j8 = jtol_case(link.RATE_MAX_GBPS, name="jtol")
    j4 = named(jtol_case(CR_JTOL_RATE_GBPS, name="cr_jtol_4g"))
    cr_cases = [(c, named(c)) for c in lock_cases(crs)]
    run_cr = [n for _, n in cr_cases if n is not None]
    skipped = {c["name"]: no_model_verdict(c["rate_gbps"], bad[params_key(c["rate_gbps"])][1])
               for c, n in cr_cases if n is None}
    cases = lock_cases(starts) + [j8] + run_cr + ([j4] if j4 is not None else [])
    b = loop.build(folder / "build")
    t0 = time.monotonic()
    traces = run_split(b, folder, params, cases, processes,
                       rate_params=None if not by_key else {k: by_key[k] for k in sorted(by_key)})
    wall = time.monotonic() - t0
    lk = judge_runs(starts, traces, params.f_hz)
    lk["traces"] = {s["name"]: traces[s["name"]] for s in starts}
    ran = [s for s in crs if s["name"] not in skipped]
    cj = judge_runs(ran, traces, params.f_hz) if ran else {"verdicts": {}, "handover_pct": {}}
    verdicts = {s["name"]: cj["verdicts"].get(s["name"], skipped.get(s["name"])) for s in crs}
    handover = {s["name"]: cj["handover_pct"].get(s["name"]) for s in crs}
    cr = cr_figures(crs, verdicts, handover)
    cr.update(verdicts=verdicts, handover_pct=handover, starts=crs,
              traces={s["name"]: traces.get(s["name"], {}) for s in crs})
    r4 = params_key(CR_JTOL_RATE_GBPS)
    cr_jtol = (no_model_jtol(params, CR_JTOL_RATE_GBPS, bad[r4][1]) if j4 is None
               else judge_jtol(traces["cr_jtol_4g"], params))
    return {"lock": lk, "cr": cr, "jtol": judge_jtol(traces["jtol"], params),
            "cr_jtol": cr_jtol, "processes": processes,
            "cases": len(cases), "wall_s": wall, "skipped": len(skipped) + (j4 is None),
            "cpu_s": sum(float(t.get("cpu_s", 0.0)) for t in traces.values())}


def train(params, folder: Path, seed: int = 1, words: int = LOCK_WORDS, ppm: float = 0.0,
          rate_gbps: float = link.RATE_MAX_GBPS) -> dict:
    """A cold acquisition on the model; the band and code that the logic found, for the lane.

    rate_gbps: the data's rate (4 to 8 Gb/s: link.ui_of_rate, ValueError otherwise), the
    transmitter at its UI; params must be the model at that rate (skacq.blocks.params_at_rate: its
    pulse fitted at the rate), which this can't tell and does not check.

    Returns band, code (the mean code of the last 256 locked words, rounded: a static code for a
    lane run), f_error_ppm (the ring table's frequency at that band and code against the data's),
    lock_time_us, verdict, cpu_s. TrainingNoLock (a JudgeError) when the logic does not lock or
    locks falsely, with the verdict and where the model's clock stopped (stall_of), so that the
    lane can print its failing figures; JudgeError when the trace can't be judged.
    """
    from . import loop
    folder = Path(folder)
    t0 = time.process_time()
    b = loop.build(folder / "build")
    ui = link.ui_of_rate(rate_gbps)
    txd = dict(pattern="prbs31", ppm=ppm)
    if abs(float(rate_gbps) - link.RATE_MAX_GBPS) > RATE_EPS:
        txd["ui_s"] = ui                  # 8 Gb/s keeps the transmitter's own default, as before
    case = dict(name="train", words=words, tx=txd, seed=seed)
    tr = loop.run_cases(b, folder / "run", params, [case])["train"]
    v = judge_lock(tr)
    if not v.locked:
        stall = stall_of(tr)
        where = "" if stall is None else (f"; the model's clock stopped at word {stall[0]}: band {stall[1]} "
                                          f"code {stall[2]} has no regular clock")
        raise TrainingNoLock(f"training did not lock: {v.reason}{where}", v, stall)
    a = check_trace(tr)
    tail = slice(max(v.lock_word, a["code"].size - 256), a["code"].size)
    band = int(round(a["band"][tail].mean()))
    code = int(round(a["code"][tail].mean()))
    f_data = float(a["f_data_hz"][-1])
    return {"band": band, "code": code,
            "f_error_ppm": (float(params.f_hz[band, code]) / f_data - 1.0) * 1e6,
            "lock_time_us": v.lock_time_s * 1e6, "verdict": v,
            "cpu_s": time.process_time() - t0 + float(tr.get("cpu_s", 0.0))}
