"""The loop around the link model: cdr_ctrl (rtl/*.sv) in Icarus under cocotb, driven word by word.

One Icarus build serves every case (`build`). `run_cases` hands the model's parameters
(LinkParams.to_json) and a list of cases to one cocotb run through JSON files in its run folder,
and reads back one trace a case. In the simulator, `run_cases_test` plays each case: it resets the
logic, then every clk_word cycle

    word = link.word(code, band, fd_en)     # the period that the logic's outputs set (skacq.link)
    apply word.data, up, dn, fd_up, fd_dn to the inputs after the clock's falling edge
    rising edge of clk                       # the logic registers the word
    read code, band, fd_en, lock, cal_fail, state

so that the model sees the outputs that the logic presents after reading each word (the model
puts their effect one period later: its module docstring). Clock: Clock(dut.clk, 2, unit="ns"),
the 500 MHz word clock; the simulator's time is not the model's (the model keeps its own).

A case is a dict:
    name      text
    words     clk_word cycles run after the reset
    tx        keyword arguments of skacq.link.Tx (pattern, ppm, sj_uipp, sj_hz, seed, phase_ui)
    seed      the Link's seed
    params    (optional) the name of the parameters the case runs on, among run_cases'
              rate_params (its rate's own pulse); without it, run_cases' params
    warm, init_band, init_code   the logic's starting point (cdr_ctrl's ports; warm 0 = cold;
              init_band 0, 1 or 2, band 0 the lowest)
    events    list of dicts, each at word `at` (the cycle index, 0 = first after reset):
        {"at": n, "do": "tx", "tx": {...}}      the transmitter changes from word n on: a new Link
              with that Tx (and the case's seed) continues from the next cki edge, so the pattern
              and the rate are the new Tx's (the far end restarted, or jitter switched on)
        {"at": n, "do": "tx_sj_at_zero", "tx": {...}}   the same, but from the first word at or
              after n at which the new Tx's sinusoidal jitter passes zero (sin(2 pi f t) within
              one word of a zero): the jitter starts without a phase step
        {"at": n, "do": "reset", "words": m}    rst_n low for m words (the model runs on)
        {"at": n, "do": "en", "value": 0 or 1}  the logic's en input
A trace is a dict of equal-length lists, one entry a word, see TRACE_FIELDS.

A code with no clock: when the logic sets a band and code at which the ring gives no clock the
model can run (skacq.link.LinkParams.clock_at: an irregular clock, a ring that does not
oscillate), the model's next word raises skacq.link.NoClock. The slice's logic is clocked by that
ring's word clock, so it stops there: the case ends its play, and its remaining words are recorded
by stall_words, with the logic's outputs held, lock 0 (a slice whose clock has stopped has no lock,
whatever its register holds), no data compared, and no_clock 1; the start is then judged unlocked,
with no crash. Their t_s count the data's words on (there is no clock edge), and f_ck_hz holds the
ring table's entry at that code (the mean of an irregular clock; not a clock the slice can use), or
the data's frequency where the table has 0 (a band with no clock at all).

`reset_test` is the Icarus reset test: every output sampled while rst_n is held low with every
other input undriven, and for RESET_TEST_WORDS words after its release with the inputs driven
by a fixed-seed random stream (init_band 3 among them), must be 0 or 1, and band must never be 3;
it returns the number of (word, output) samples that were X or Z and the number of words with
band 3, and the cocotb test fails when either is not zero.
"""
from __future__ import annotations

import json
import math
import os
import random
import time
from pathlib import Path

from . import ROOT

RTL = ROOT / "rtl"
SOURCES = ("cdr_ctrl.sv", "band_select.sv", "freq_loop.sv", "phase_loop.sv", "lock_detect.sv")
"""The logic's files, one module a file; cdr_ctrl is the top."""
TOPLEVEL = "cdr_ctrl"
CLOCK_NS = 2
"""clk_word period in the simulator (ns): 500 MHz."""
OUTPUTS = ("code", "band", "fd_en", "lock", "cal_fail", "state")
"""The logic's outputs, read after each rising edge."""
TRACE_FIELDS = (
    # the logic's outputs after it read the word
    "code", "band", "fd_en", "lock", "cal_fail", "state",
    # the model's word and its truth (skacq.link.Word)
    "fd_up", "fd_dn", "n_up", "n_dn", "n_up_pulses", "n_dn_pulses", "t_s", "f_ck_hz", "f_data_hz",
    "bit_errors", "bits_compared", "slips", "p_err", "phase_ui",
    # the inputs of the cycle
    "rst_n", "en", "unknown", "no_clock")
"""Per-word fields of a trace. f_data_hz: half the transmitter's bit rate (the cki frequency
that matches the data), from the Tx that sent the word; n_up_pulses, n_dn_pulses: pulses of
fd_faster and fd_slower in the period (dn before SW's mask); unknown: outputs that were X or Z;
no_clock: 1 in the words after the logic set a band and code at which the ring gives no clock
(stall_words), 0 otherwise."""
RESET_TEST_WORDS = 200
"""Words of the reset test after rst_n is released."""
RESET_HOLD_WORDS = 4
"""Words that rst_n is held low in the reset test and before each case."""
ENV_DIR = "SKACQ_LOOP_DIR"
"""Environment variable that names the run folder to the cocotb process."""


class LoopError(RuntimeError):
    """The cocotb run failed, or left no readable result."""


# --------------------------------------------------------------------------------------------
# The bench side: build once, run many cases


def build(folder: Path, parameters: dict | None = None, rtl: Path | None = None) -> Path:
    """Build cdr_ctrl with Icarus (-g2012, timescale 1 ns / 1 ps) in folder/sim_build.

    parameters: overrides of cdr_ctrl's parameters (name: int), for design studies only; the
    benches build the design as written. rtl: the folder of the sources (default rtl/; a test's
    altered copy). Returns the build folder. Raises LoopError when a source is missing or the build
    fails.
    """
    from cocotb_tools.runner import get_runner
    rtl = Path(rtl) if rtl is not None else RTL
    for s in SOURCES:
        if not (rtl / s).exists():
            raise LoopError(f"source missing: {rtl / s}")
    folder = Path(folder).absolute()
    build_dir = folder / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl / s for s in SOURCES], hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), parameters=parameters or {},
                     always=True, log_file=folder / "build.log")
    except Exception as e:  # the runner raises on a failing compile
        raise LoopError(f"Icarus build failed: {e}; log {folder / 'build.log'}") from e
    return build_dir


def _run(build_dir: Path, folder: Path, test: str) -> None:
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    folder = Path(folder).absolute()
    results_xml = folder / f"{test}.xml"
    if results_xml.exists():
        results_xml.unlink()
    try:
        runner.test(test_module="skacq.loop", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=build_dir,
                    test_dir=folder, testcase=test, results_xml=str(results_xml),
                    extra_env={ENV_DIR: str(folder), "PYTHONHASHSEED": "0"},
                    log_file=folder / f"{test}.log")
    except (Exception, SystemExit) as e:   # the runner exits when a cocotb test fails
        raise LoopError(f"cocotb run {test} failed: {e!r}; log {folder / (test + '.log')}") from e
    text = results_xml.read_text() if results_xml.exists() else ""
    if "<testcase" not in text:
        raise LoopError(f"cocotb run {test} left no result ({results_xml})")
    if "<failure" in text or "<error" in text:
        raise LoopError(f"cocotb test {test} failed; log {folder / (test + '.log')}")


def run_cases(build_dir: Path, folder: Path, params, cases: list[dict],
              rate_params: dict | None = None) -> dict[str, dict]:
    """Run the cases in one cocotb run of the build; return {case name: trace}.

    params: skacq.link.LinkParams (handed over as params.json), the parameters of every case that
    names none; rate_params: {name: LinkParams} (rate_params.json), the parameters that a case
    names by its `params` key (the model bench: each rate's own pulse, skacq.acquire.model_runs);
    cases: as in the module docstring (checked by check_case). Raises LoopError when a case names
    parameters that are not given, the run fails or a trace is missing.
    """
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    names = [check_case(c)["name"] for c in cases]
    if len(set(names)) != len(names):
        raise LoopError(f"case names repeat: {names}")
    given = dict(rate_params or {})
    unknown = sorted({str(c["params"]) for c in cases if "params" in c} - set(given))
    if unknown:
        raise LoopError(f"cases name parameters that are not given: {unknown} (given: {sorted(given)})")
    (folder / "params.json").write_text(params.to_json())
    rp = folder / "rate_params.json"
    if given:
        rp.write_text(json.dumps({k: json.loads(p.to_json()) for k, p in given.items()}))
    elif rp.exists():
        rp.unlink()
    (folder / "cases.json").write_text(json.dumps(cases))
    out = folder / "traces.json"
    if out.exists():
        out.unlink()
    _run(build_dir, folder, "run_cases_test")
    try:
        traces = json.loads(out.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise LoopError(f"no readable traces from the cocotb run: {e}") from e
    missing = [n for n in names if n not in traces]
    if missing:
        raise LoopError(f"cases without a trace: {missing}")
    for n in names:
        lengths = {k: len(traces[n].get(k, ())) for k in TRACE_FIELDS}
        if set(lengths.values()) != {cases[names.index(n)]["words"]}:
            raise LoopError(f"case {n}: trace fields of unequal or wrong length {lengths}")
    return traces


def reset_test(build_dir: Path, folder: Path) -> dict:
    """Run the Icarus reset test; return {'unknown_outputs': X or Z output samples, 'band_3':
    words with band 3} (both 0 to pass). Raises LoopError when the run leaves no count (counts
    that are not zero are returned, and the cocotb test itself fails too)."""
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "reset_test.json"
    if out.exists():
        out.unlink()
    try:
        _run(build_dir, folder, "reset_unknowns_test")
    except LoopError:
        if not out.exists():
            raise
    try:
        got = json.loads(out.read_text())
        return {"unknown_outputs": int(got["unknown_outputs"]), "band_3": int(got["band_3"])}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as e:
        raise LoopError(f"the reset test left no count: {e}") from e


def check_case(case: dict) -> dict:
    """The case itself when it is well formed; LoopError naming what is wrong otherwise."""
    if not isinstance(case, dict):
        raise LoopError(f"a case must be a dict, not {case!r}")
    for k in ("name", "words", "tx", "seed"):
        if k not in case:
            raise LoopError(f"case {case.get('name', '?')}: missing {k}")
    if not isinstance(case["words"], int) or case["words"] <= 0:
        raise LoopError(f"case {case['name']}: words must be a positive integer")
    for ev in case.get("events", ()):
        if ev.get("do") not in ("tx", "tx_sj_at_zero", "reset", "en") or not isinstance(ev.get("at"), int):
            raise LoopError(f"case {case['name']}: bad event {ev!r}")
    return case


# --------------------------------------------------------------------------------------------
# The simulator side (cocotb tests)


def _bits(handle) -> int | None:
    """The handle's value as an integer, or None when any bit is X or Z."""
    s = str(handle.value).strip().lower()
    if not s or any(ch not in "01" for ch in s):
        return None
    return int(s, 2)


def _popcount(x: int) -> int:
    return bin(x).count("1")


def _new_link(params, tx_kw: dict, seed: int, t_first_s: float | None):
    from . import link
    tx = link.Tx(**tx_kw)
    return link.Link(params, tx, seed=seed, t_first_s=t_first_s), tx


def sj_zero_within(sj_hz: float, t_s: float, span_s: float) -> bool:
    """True when sin(2 pi sj_hz t) has a zero in [t_s, t_s + span_s) (zeros at multiples of half
    a period); True for sj_hz = 0 (no sinusoid)."""
    if sj_hz <= 0:
        return True
    half = 0.5 / sj_hz
    t_zero = math.ceil(t_s / half) * half
    return t_zero - t_s < span_s


async def _reset(dut, words: int) -> None:
    from cocotb.triggers import FallingEdge, RisingEdge
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    for _ in range(words):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


def _drive_idle(dut) -> None:
    for name in ("data", "up", "dn", "fd_up", "fd_dn", "en", "warm", "init_band", "init_code"):
        getattr(dut, name).value = 0


async def _play(dut, params, case: dict) -> dict:
    """Play one case; return its trace."""
    from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
    from . import link as _link
    tr = {k: [] for k in TRACE_FIELDS}
    tx_kw = dict(case["tx"])
    lk, tx = _new_link(params, tx_kw, case["seed"], None)
    await FallingEdge(dut.clk)                   # out of the previous case's read-only phase
    _drive_idle(dut)
    dut.rst_n.value = 1
    await _reset(dut, RESET_HOLD_WORDS)
    dut.warm.value = int(case.get("warm", 0))
    dut.init_band.value = int(case.get("init_band", 2))
    dut.init_code.value = int(case.get("init_code", 0))
    en = 1
    dut.en.value = en
    await ReadOnly()
    out = {k: _bits(getattr(dut, k)) for k in OUTPUTS}
    events = sorted(case.get("events", ()), key=lambda e: e["at"])
    pending_swap = None
    rst_left = 0
    word_s = _link.CKI_PER_WORD * 2 * tx.ui_s       # the data's rate (the transmitter's UI)
    last_t = None
    for n in range(case["words"]):
        for ev in [e for e in events if e["at"] == n]:
            if ev["do"] == "tx":
                pending_swap = dict(ev["tx"])
            elif ev["do"] == "tx_sj_at_zero":
                pending_swap = dict(ev["tx"], _at_zero=True)
            elif ev["do"] == "reset":
                rst_left = int(ev["words"])
            elif ev["do"] == "en":
                en = int(ev["value"])
        if pending_swap is not None and last_t is not None:
            at_zero = pending_swap.pop("_at_zero", False)
            if not at_zero or sj_zero_within(float(pending_swap.get("sj_hz", 5e6)), last_t, word_s):
                tx_kw = pending_swap
                lk, tx = _new_link(params, tx_kw, case["seed"], last_t - params.clk_word_delay_s)
                word_s = _link.CKI_PER_WORD * 2 * tx.ui_s   # a swap may change the data's rate
                pending_swap = None
            else:
                pending_swap["_at_zero"] = True
        unknown = [k for k in ("code", "band", "fd_en") if out[k] is None]
        code = out["code"] if out["code"] is not None else 0
        band = out["band"] if out["band"] is not None else 2
        fd_en = bool(out["fd_en"]) if out["fd_en"] is not None else False
        try:
            w = lk.word(code, band, fd_en)
        except _link.NoClock as stop:
            t_from = last_t if last_t is not None else lk.ring.t_next + params.clk_word_delay_s
            stall_words(tr, params, stop, out, case["words"] - n, t_from, word_s, 0.5 / tx.ui_tx_s, en,
                        1 if rst_left == 0 else 0)
            break
        last_t = w.t_s
        await FallingEdge(dut.clk)
        dut.data.value = w.data
        dut.up.value = w.up
        dut.dn.value = w.dn
        dut.fd_up.value = int(w.fd_up)
        dut.fd_dn.value = int(w.fd_dn)
        dut.en.value = en
        dut.rst_n.value = 0 if rst_left > 0 else 1
        rst_n = 0 if rst_left > 0 else 1
        rst_left = max(rst_left - 1, 0)
        await RisingEdge(dut.clk)
        await ReadOnly()
        out = {k: _bits(getattr(dut, k)) for k in OUTPUTS}
        bad = [k for k in OUTPUTS if out[k] is None]
        for k in OUTPUTS:
            tr[k].append(-1 if out[k] is None else out[k])
        tr["fd_up"].append(int(w.fd_up))
        tr["fd_dn"].append(int(w.fd_dn))
        tr["n_up"].append(_popcount(w.up))
        tr["n_dn"].append(_popcount(w.dn))
        tr["n_up_pulses"].append(int(w.n_up_pulses))
        tr["n_dn_pulses"].append(int(w.n_dn_pulses))
        tr["t_s"].append(w.t_s)
        tr["f_ck_hz"].append(w.f_ck_hz)
        tr["f_data_hz"].append(0.5 / tx.ui_tx_s)
        tr["bit_errors"].append(w.bit_errors)
        tr["bits_compared"].append(w.bits_compared)
        tr["slips"].append(w.slips)
        tr["p_err"].append(w.p_err)
        tr["phase_ui"].append(w.phase_ui if w.phase_ui == w.phase_ui else -1.0)
        tr["rst_n"].append(rst_n)
        tr["en"].append(en)
        tr["unknown"].append(len(set(bad) | set(unknown)))
        tr["no_clock"].append(0)
    return tr


def stall_words(tr: dict, params, stop, out: dict, n: int, t_from: float, word_s: float, f_data_hz: float,
                en: int, rst_n: int) -> None:
    """Append n words to trace tr after the model's clock stopped (skacq.link.NoClock stop, at its
    band and code; the module docstring): the logic's outputs out held, lock 0, no flag, vote, data
    or error, t_s from t_from on in steps of word_s (s), f_ck_hz the table's entry at that code (or
    f_data_hz where it is 0), no_clock 1; and tr['no_clock_at'] = [band, code] of the period that had
    no clock (the trace's band and code hold the logic's outputs, which may be a step further)."""
    tr["no_clock_at"] = [stop.band, stop.code]
    f_tab = float(params.f_hz[stop.band, stop.code])
    held = {k: (-1 if out[k] is None else out[k]) for k in OUTPUTS}
    held["lock"] = 0
    for i in range(n):
        for k in OUTPUTS:
            tr[k].append(held[k])
        for k in ("fd_up", "fd_dn", "n_up", "n_dn", "n_up_pulses", "n_dn_pulses", "bit_errors",
                  "bits_compared", "slips"):
            tr[k].append(0)
        tr["t_s"].append(t_from + word_s * (i + 1))
        tr["f_ck_hz"].append(f_tab if f_tab > 0 else f_data_hz)
        tr["f_data_hz"].append(f_data_hz)
        tr["p_err"].append(0.0)
        tr["phase_ui"].append(-1.0)
        tr["rst_n"].append(rst_n)
        tr["en"].append(en)
        tr["unknown"].append(sum(out[k] is None for k in OUTPUTS))
        tr["no_clock"].append(1)


import cocotb                          # noqa: E402  (the tests below are found by cocotb)
from cocotb.clock import Clock         # noqa: E402


@cocotb.test()
async def run_cases_test(dut):
    """Every case of cases.json is played and leaves its trace in traces.json."""
    from . import link
    folder = Path(os.environ[ENV_DIR])
    params = link.LinkParams.from_json((folder / "params.json").read_text())
    rp = folder / "rate_params.json"
    named = ({k: link.LinkParams.from_json(json.dumps(d)) for k, d in json.loads(rp.read_text()).items()}
             if rp.exists() else {})
    cases = json.loads((folder / "cases.json").read_text())
    Clock(dut.clk, CLOCK_NS, unit="ns").start()
    traces = {}
    for case in cases:
        t0 = time.process_time()
        traces[case["name"]] = await _play(dut, named[case["params"]] if "params" in case else params, case)
        traces[case["name"]]["cpu_s"] = time.process_time() - t0
    (folder / "traces.json").write_text(json.dumps(traces))


@cocotb.test()
async def reset_unknowns_test(dut):
    """Every output is 0 or 1 while rst_n is low with the other inputs undriven, and for
    RESET_TEST_WORDS words after its release under a fixed-seed random input stream (en on after
    2 words, off for one word at 120 and at 135, so that warm starts begin at words 121 and 136:
    the first from init_band 3, which the logic must take as band 2, the second from a random
    init_band); band is never 3."""
    from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
    folder = Path(os.environ[ENV_DIR])
    Clock(dut.clk, CLOCK_NS, unit="ns").start()
    unknown = band_3 = 0
    dut.rst_n.value = 0
    for _ in range(RESET_HOLD_WORDS):
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown += sum(_bits(getattr(dut, k)) is None for k in OUTPUTS)
        band_3 += _bits(dut.band) == 3
    rng = random.Random(1)
    for n in range(RESET_TEST_WORDS):
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        dut.en.value = 1 if n >= 2 and n not in (120, 135) else 0
        dut.warm.value = 1 if 100 <= n < 150 else 0
        b = rng.getrandbits(2)
        dut.init_band.value = 3 if n == 121 else b        # 3: the logic must never drive it
        dut.init_code.value = rng.getrandbits(8)
        up = rng.getrandbits(16)
        dut.up.value = up
        dut.dn.value = rng.getrandbits(16) & ~up & 0xFFFF
        dut.data.value = rng.getrandbits(16)
        dut.fd_up.value = int(rng.random() < 0.2)
        dut.fd_dn.value = int(rng.random() < 0.3)
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown += sum(_bits(getattr(dut, k)) is None for k in OUTPUTS)
        band_3 += _bits(dut.band) == 3
    (folder / "reset_test.json").write_text(json.dumps({"unknown_outputs": unknown, "band_3": band_3}))
    assert unknown == 0, f"{unknown} output samples were X or Z"
    assert band_3 == 0, f"band was 3 in {band_3} words"
