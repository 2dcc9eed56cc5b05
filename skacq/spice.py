"""ngspice plumbing for the project's own benches: the corner header, the cell netlist, one run, its data.

Under signoff a command bench gets $SIGNOFF_HEADER (models, temperature, corner parameters) and
$SIGNOFF_NETLIST (the leaf cells); both are used as they are. Run by hand, the header is made from
the corner table of signoff/skacq.limits.toml and the netlist from spice/*.sp, so that a bench
sees the same circuit either way.
"""
from __future__ import annotations

import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

from . import ROOT

LIMITS = ROOT / "signoff" / "skacq.limits.toml"
LEAF_CELLS = ("rx_term", "bias_gen", "ctle", "sampler", "bbpd", "deser", "din_buf",
              "fd_faster", "fd_slower", "fd_sw", "ring_stage", "idac", "clk_buf", "clk_mix")
LEVELS = ("ring", "rx_slice")
"""Subcircuits above the leaf cells: .included by the decks, never listed as cells."""
JUNCTION = ROOT / "spice" / "junction.spice"
"""The per-fin junction rule (.param a_fin, p_fin) that every transistor line reads."""


def junction(nfin) -> str:
    """The junction areas and perimeters of a transistor of nfin fins (a number or a SPICE
    expression), by the rule of spice/junction.spice: asej, adej = nfin a_fin; psej, pdej = nfin p_fin."""
    return (f"asej={{{nfin}*a_fin}} adej={{{nfin}*a_fin}} "
            f"psej={{{nfin}*p_fin}} pdej={{{nfin}*p_fin}}")


class SpiceError(RuntimeError):
    """A simulation that failed, stopped early or left a measure without its event. log: the whole
    log of the ngspice run that failed, when there was one (run decides its retry on it)."""

    def __init__(self, message: str, log: str | None = None):
        super().__init__(message)
        self.log = log


def corners() -> dict[str, dict]:
    """The specification's corners, by name: process, vdd (V), temp (C) and params."""
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in table["corner"]}


def corner_name() -> str:
    """The corner that signoff set, else tt."""
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_vdd(name: str | None = None) -> float:
    """Supply of a corner in volts."""
    if "SIGNOFF_VDD" in os.environ and name is None:
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[name or corner_name()]["vdd"])


def header(name: str | None = None) -> str:
    """Models, temperature and parameters of a corner, as SPICE lines, and the junction rule
    (spice/junction.spice), which a deck's own transistors read as the cells' do."""
    rule = f".include {JUNCTION}\n"
    if name is None and os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"]).read_text() + "\n" + rule
    c = corners()[name or corner_name()]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set: the ASAP7 models can't be found")
    model = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
    if not model.exists():
        raise SpiceError(f"model file missing: {model}")
    lines = [f".include {model}", ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c["params"].items()]
    return "\n".join(lines) + "\n" + rule


def netlist_lines(cells=LEAF_CELLS) -> str:
    """The leaf cells: $SIGNOFF_NETLIST under signoff, else spice/CELL.sp for each cell."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    out = []
    for cell in cells:
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.exists():
            raise SpiceError(f"cell file missing: {path}")
        out.append(f".include {path}")
    return "\n".join(out) + "\n"


def child_cpu_s() -> float:
    """CPU seconds (user + system) of this process's finished children: the simulators it ran."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cpu_line(corner: str) -> str:
    """The comment line a bench prints last: its simulators' CPU seconds at the corner."""
    return f"# {child_cpu_s():.0f} CPU s of simulation at {corner}"


def idac_reference_diode(pin: str, tag: str = "dac") -> list[str]:
    """idac's reference diode and its resistor (NPR over RR) as the cell draws them, on `pin`: the
    load that sinks bias_gen's ib_dac in the decks that leave the DAC out (its operating point is
    the cell's own, whatever its size; read from the cell each run so that it follows the cell).
    The cell is read as the mismatch benches read theirs (skacq.seeds.cell_text and subckt_lines:
    $SIGNOFF_NETLIST under signoff, continuations joined, the subcircuit found exactly once).
    Nodes: the diode's source becomes s<tag>; vdd stays. SpiceError when the cell is missing or
    doubled, or NPR or RR is missing, doubled or not of the form NPR <d> <d> <s> vdd ... / RR vdd <s> R."""
    from .seeds import SeedError, cell_text, subckt_lines   # seeds imports this module
    try:
        body = subckt_lines(cell_text("idac"), "idac")
    except SeedError as err:
        raise SpiceError(f"idac's reference diode: {err}") from err
    found: dict[str, list[list[str]]] = {}
    for ln in body:
        w = ln.split()
        if w and w[0].upper() in ("NPR", "RR"):
            found.setdefault(w[0].upper(), []).append(w)
    npr, rr = found.get("NPR", []), found.get("RR", [])
    if len(npr) != 1 or len(rr) != 1:
        raise SpiceError(f"idac's reference diode: {len(npr)} NPR and {len(rr)} RR lines in the cell")
    npr, rr = npr[0], rr[0]
    if len(npr) < 6 or len(rr) != 4 or npr[1] != npr[2] or npr[4] != "vdd" or rr[1] != "vdd" or rr[2] != npr[3]:
        raise SpiceError(f"idac's reference diode not found as NPR <d> <d> <s> vdd ... / RR vdd <s> R: {npr} {rr}")
    return [" ".join([f"NP{tag}", pin, pin, f"s{tag}", "vdd", *npr[5:]]),
            " ".join([f"R{tag}", "vdd", f"s{tag}", rr[3]])]


def levels(names=LEVELS) -> str:
    """.include lines for the subcircuits above the leaf cells."""
    return "".join(f".include {ROOT / 'spice' / (n + '.sp')}\n" for n in names)


def _spiceinit(folder: Path) -> None:
    pdk = os.environ.get("PDK_ROOT", "")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SpiceError(f"BSIM-CMG OSDI missing: {osdi}")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" f"osdi {osdi}\n")


_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit", re.I | re.M)
END_MARK = "skacq_run_complete"


RETRY_STEP = 2 / 3
"""A deck that stops on "Timestep too small" runs once more with its transients' largest step
at this share of the one it asked for (1.5 ps -> 1 ps, 2 ps -> 1.33 ps): ASAP7's OSDI devices can
turn a Newton iterate NaN at one step and not at a finer one (doc/notes/lane-step-nan.md; the votes
deck at ff 0 C stopped at 2 ps and ran at 1.5 ps)."""
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_TIMESTEP = re.compile(r"Timestep too small", re.I)


def stopped_on_step(err: SpiceError, tolerate: re.Pattern | None = None) -> bool:
    """Whether a failed run stopped on "Timestep too small": searched in every line of the run's whole
    log when the error carries one (its message keeps only the first error lines, and a deck can
    print several other "Error:" lines before the stop), less the lines that tolerate matches whole
    (a deck's own handled failures, such as a retried operating point's "Transient op failed,
    timestep too small", decide no retry); else in the message."""
    if err.log is None:
        return bool(_TIMESTEP.search(str(err)))
    return any(_TIMESTEP.search(l) for l in _error_lines(err.log, tolerate))


_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
_TRAN = re.compile(r"^(\s*\.?tran)\s+(.*)$", re.M | re.I)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (1.5p, 2e-12, 10meg), as a float; ValueError otherwise."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def finer_step(deck: str, share: float = RETRY_STEP) -> tuple[str, list[tuple[float, float]]]:
    """The deck with the largest step of each transient (`tran` or `.tran` TSTEP TSTOP [TSTART
    [TMAX]] [uic]) at share of what it asked; a transient that gives no TMAX gets share x TSTEP
    (ngspice's own limit is then (TSTOP - TSTART) / 50, far coarser). Returns the new deck and
    each transient's (old, new) largest step in s. ValueError when the deck has no transient or
    a transient's numbers can't be read."""
    changes: list[tuple[float, float]] = []

    def one(m: re.Match) -> str:
        words = m.group(2).split()
        uic = [w for w in words if w.lower() == "uic"]
        nums = [w for w in words if w.lower() != "uic"]
        if len(nums) < 2 or len(nums) > 4:
            raise ValueError(f"a transient line that can't be read: {m.group(0).strip()!r}")
        vals = [spice_number(w) for w in nums]
        old = vals[3] if len(vals) == 4 else vals[0]
        new = old * share
        nums = nums[:2] + [nums[2] if len(nums) > 2 else "0", f"{new:.4g}"]
        changes.append((old, new))
        return " ".join([m.group(1)] + nums + uic)

    out = _TRAN.sub(one, deck)
    if not changes:
        raise ValueError("the deck has no transient to run at a finer step")
    return out, changes


def run(deck: str, folder: Path, name: str = "run", timeout_s: float | None = None,
        tolerate: re.Pattern | None = None) -> str:
    """Run one deck (title line first, .end last) in folder; return the log text.

    The deck's .control block must `echo skacq_run_complete` as its last step: an aborted ASAP7
    run can exit with code 0, so the mark is the proof that every analysis ran to its end.
    A run that stops on "Timestep too small" (anywhere in its log: stopped_on_step) is run once more
    at a finer step (finer_step, RETRY_STEP of the largest step it asked), in the same folder, and
    says so on stderr; the first run's log is kept as NAME.coarse.log. A second stop, or any other failure, raises SpiceError.
    tolerate: a compiled pattern of whole log lines that the deck handles itself (a deck that retries
    a failed operating point another way and marks each result it got); such lines are not errors,
    and decide no retry; anything else given as tolerate raises TypeError before any run.
    """
    if tolerate is not None and not isinstance(tolerate, re.Pattern):
        raise TypeError(f"{name}: tolerate must be a compiled pattern (re.compile), not {type(tolerate).__name__}")
    kw = {} if tolerate is None else {"tolerate": tolerate}
    try:
        return _run_once(deck, folder, name, timeout_s, **kw)
    except SpiceError as err:
        if not stopped_on_step(err, tolerate):
            raise
        first = err
    try:
        finer, steps = finer_step(deck)
    except ValueError as e:
        raise SpiceError(f"{name}: timestep too small, and no finer step to try: {e}") from first
    folder = Path(folder).absolute()
    (folder / f"{name}.log").replace(folder / f"{name}.coarse.log")
    said = ", ".join(f"{a * 1e12:.4g} ps -> {b * 1e12:.4g} ps" for a, b in steps)
    print(f"# {name}: timestep too small in {folder}; run again once at a finer largest step ({said})",
          file=sys.stderr, flush=True)
    return _run_once(finer, folder, name, timeout_s, **kw)


def _error_lines(log: str, tolerate: re.Pattern | None) -> list[str]:
    """The log's lines that hold an error (_ERROR), in their order, less those that tolerate matches
    whole (re.fullmatch: a line that only contains a tolerated text is still an error)."""
    return [l for l in log.splitlines() if _ERROR.search(l) and not (tolerate and tolerate.fullmatch(l))]


JOBS_ENV = "SKACQ_SPICE_JOBS"
"""At most this many ngspice processes at once from one Python process, when set (a whole number of
at least 1): a bench's own workers (the ring bench's three, the detector's two) wait for a slot, so
a run can be held to the cores it was given (`make iref-ends JOBS=1`). Unset: each bench's own
count. It does not reach across processes (skacq.frontend's main runs its four measurements in
processes of their own)."""
_SLOTS: dict[int, threading.BoundedSemaphore] = {}
_SLOTS_LOCK = threading.Lock()


def jobs() -> int | None:
    """$SKACQ_SPICE_JOBS as a count, or None when it is unset (or blank). SpiceError when it is not a
    whole number of at least 1."""
    text = os.environ.get(JOBS_ENV, "").strip()
    if not text:
        return None
    try:
        n = int(text)
    except ValueError:
        n = 0
    if n < 1:
        raise SpiceError(f"{JOBS_ENV} = {text!r}: need a whole number of processes, at least 1")
    return n


def slots() -> threading.BoundedSemaphore | None:
    """The semaphore of $SKACQ_SPICE_JOBS (one for each count, shared by the threads of this process),
    or None when it is unset. SpiceError when it is not a whole number of at least 1 (jobs)."""
    n = jobs()
    if n is None:
        return None
    with _SLOTS_LOCK:
        return _SLOTS.setdefault(n, threading.BoundedSemaphore(n))


def _run_once(deck: str, folder: Path, name: str, timeout_s: float | None,
              tolerate: re.Pattern | None = None) -> str:
    """One ngspice run of deck in folder (run, without the retry), in one of the slots of
    $SKACQ_SPICE_JOBS when it is set."""
    sem = slots()
    if sem is None:
        return _run_now(deck, folder, name, timeout_s, tolerate)
    with sem:
        return _run_now(deck, folder, name, timeout_s, tolerate)


def _run_now(deck: str, folder: Path, name: str, timeout_s: float | None,
             tolerate: re.Pattern | None = None) -> str:
    """One ngspice run of deck in folder, at once."""
    folder = Path(folder).absolute()  # ngspice runs in folder: a relative path would point elsewhere
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise SpiceError(f"{name}: ngspice did not finish") from e
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = _error_lines(log, tolerate)
    if done.returncode != 0 or bad or END_MARK not in log:
        lines = bad[:5] + [l for l in bad[5:] if _TIMESTEP.search(l)][:1]
        raise SpiceError(f"{name}: ngspice failed (exit {done.returncode}, "
                         f"{'end reached' if END_MARK in log else 'end not reached'}): {lines}; log {folder / (name + '.log')}",
                         log=log)
    return log


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def values(log: str) -> dict[str, float]:
    """The `name = number` lines of a log (ngspice's echo and print)."""
    return {k: float(v) for k, v in _VALUE.findall(log)}


def measure(log: str, *names: str) -> dict[str, float]:
    """The named .meas results of a log; a measure that failed or is absent raises SpiceError."""
    got = {}
    for n in names:
        if re.search(rf"^\s*{n}\b.*failed", log, re.M | re.I):
            raise SpiceError(f"measure {n} found no event")
        m = re.search(rf"^\s*{n}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not m:
            raise SpiceError(f"measure {n} missing from the log")
        got[n] = float(m.group(1))
    return got


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames set.

    Returns one array per column, keyed by the header's names (time first, in seconds).
    """
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SpiceError(f"waveform file missing or empty: {path}")
    with path.open() as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise SpiceError(f"waveform file garbled: {path}: {e}") from e
    if data.size == 0 or data.shape[1] != len(names):
        raise SpiceError(f"waveform file garbled: {path}: {len(names)} names, shape {data.shape}")
    return {n: data[:, i] for i, n in enumerate(names)}
