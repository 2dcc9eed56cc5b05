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
parameters state.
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


def default_starts(ppm=(-300.0, 0.0, 300.0)) -> list[dict]:
    """The starting points of lock_runs, 30 with the default offsets:
    - both ends of each band as warm starts (cdr_ctrl's warm start at codes 0 and 255 of bands 0,
      1 and 2) at each rate offset: 6 x 3, PRBS31;
    - the cold start (the band selection from band 2 code 0) at each rate offset with three
      seeds of the transmitter's PRBS31: 3 x 3;
    - a mid-band warm start in each band (code 128) at 0 ppm: 3, PRBS7 (the lane's pattern).
    Each gets its own Link seed and transmitter phase (fixed)."""
    starts = []
    i = 0
    for p in ppm:
        for band in range(link.N_BANDS):
            for code in (0, 255):
                i += 1
                starts.append(dict(name=f"warm_b{band}_c{code}_{p:+.0f}ppm", warm=1, init_band=band,
                                   init_code=code, tx=dict(pattern="prbs31", ppm=p, phase_ui=(0.37 * i) % 1),
                                   seed=100 + i))
        for s in range(3):
            i += 1
            starts.append(dict(name=f"cold_s{s}_{p:+.0f}ppm", warm=0, tx=dict(pattern="prbs31", ppm=p,
                               phase_ui=(0.37 * i) % 1, seed=0x1000 + 7919 * i), seed=100 + i))
    for band in range(link.N_BANDS):
        i += 1
        starts.append(dict(name=f"warm_b{band}_c128_+0ppm", warm=1, init_band=band, init_code=128,
                           tx=dict(pattern="prbs7", ppm=0.0, phase_ui=(0.37 * i) % 1), seed=100 + i))
    return starts


def lock_runs(params, folder: Path, starts: list[dict] | None = None, words: int = LOCK_WORDS) -> dict:
    """Run each starting point for `words` words on the model with `params` and judge it.

    Returns lock_time_us (None when no start locked), lock_starts, false_locks, unlocked_starts,
    worst_start (its name, None with lock_time_us), verdicts (name: LockVerdict), handover_pct
    (name: the error of the start's first hand-over, %, None for a start that never handed over),
    handover (handover_range of those that did, None when none did), traces, cpu_s. The cocotb
    run is one Icarus build and one simulator process.
    """
    from . import loop
    folder = Path(folder)
    starts = default_starts() if starts is None else starts
    t0 = time.process_time()
    b = loop.build(folder / "build")
    cases = [dict(s, words=words) for s in starts]
    traces = loop.run_cases(b, folder / "run", params, cases)
    verdicts = {c["name"]: judge_lock(traces[c["name"]]) for c in cases}
    names = [c["name"] for c in cases]
    figs = lock_figures([verdicts[n] for n in names])
    figs["worst_start"] = None if figs["worst_start"] is None else names[figs["worst_start"]]
    figs["verdicts"] = verdicts
    first = {n: handovers(traces[n], params.f_hz) for n in names}
    figs["handover_pct"] = {n: (h[0]["error_pct"] if h else None) for n, h in first.items()}
    done = {n: e for n, e in figs["handover_pct"].items() if e is not None}
    figs["handover"] = handover_range(done) if done else None
    figs["cpu_s"] = time.process_time() - t0 + sum(float(traces[n].get("cpu_s", 0.0)) for n in names)
    figs["traces"] = traces
    return figs


def jtol(params, folder: Path, seed: int = 7) -> dict:
    """The jitter tolerance at JTOL_SJ_HZ on the model (module docstring).

    Returns jtol_5mhz_uipp, the assumptions jtol_rj_ui_rms (the model's clock random jitter),
    jtol_noise_mv_rms (its input-referred noise), jtol_kp_step_ppm (the proportional step K_P at
    the lock code), and amplitudes, passed, rates (estimated error rate at each amplitude run),
    lock_word, cpu_s. JudgeError when the run never locks.
    """
    from . import loop
    folder = Path(folder)
    t0 = time.process_time()
    b = loop.build(folder / "build")
    amps = list(JTOL_AMPLITUDES_UIPP)
    events = []
    at = JTOL_LOCK_WORDS
    for A in amps:
        events.append({"at": at, "do": "tx_sj_at_zero",
                       "tx": dict(pattern="prbs31", ppm=JTOL_PPM, sj_uipp=A, sj_hz=JTOL_SJ_HZ)})
        at += JTOL_WORDS
    case = dict(name="jtol", words=at, tx=dict(pattern="prbs31", ppm=JTOL_PPM), seed=seed, events=events)
    tr = loop.run_cases(b, folder / "run", params, [case])["jtol"]
    # A run that did not lock before the jitter is judged as any other: every amplitude needs lock
    # held through its words, so none passes and the tolerance is 0 (below the smallest run).
    v = judge_lock(tr, 0, JTOL_LOCK_WORDS)
    a = check_trace(tr)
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
            "locked_before": v.locked,
            "cpu_s": time.process_time() - t0 + float(tr.get("cpu_s", 0.0)), "trace": tr}


def train(params, folder: Path, seed: int = 1, words: int = LOCK_WORDS, ppm: float = 0.0) -> dict:
    """A cold acquisition on the model; the band and code that the logic found, for the lane.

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
    case = dict(name="train", words=words, tx=dict(pattern="prbs31", ppm=ppm), seed=seed)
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
