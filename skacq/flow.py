"""The flow bench: `python3 -m skacq.flow`, cdr_ctrl (rtl/) through OpenROAD-flow-scripts' stock
asap7 platform by one configuration (flow/config.mk, flow/constraint.sdc, flow/post_cts.tcl), and
its figures read from the flow's own reports.

It runs the stock flow from synthesis to the routed and filled design (make in $FLOW_HOME with
WORK_HOME in the run folder), then flow/sta_corner.tcl through the flow's `make run` once at the
slow and once at the fast corner, each with only that corner's Liberty loaded, on the final
database and the parasitics that the flow extracted. It prints

    route_violations     violations that the detailed router left (its last count in its log,
                         and the entries of its violation report, which must agree)
    clock_period_ns      clk_word's period as the timer read it (SDC in ps)
    derate_pct           the smaller of the early and the late derate, on cells and nets, as read
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                         OpenSTA's worst slack at each corner loaded alone
    cells, area_um2, die_um2, utilisation_pct
                         standard cells (fill cells aside), their area, the die's area and the
                         cells' share of the core (the flow's final metrics)
    power_slow_uw, power_fast_uw   the flow's power at each corner at 500 MHz (its final
                         report: OpenSTA's report_power, vectorless, with the timer's default
                         activity on the inputs)
    flow_cpu_s           CPU seconds of the flow and the two timing runs

A missing report, a report line that does not parse or a failed step is an error: exit status 1
and no figure; so is an input without its delay or an endpoint left unconstrained at either
corner (OpenSTA's check_setup in the timing report), since the slack figures would not cover its
paths. The figures are judged by signoff.
"""
from __future__ import annotations

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import ROOT

DESIGN = "cdr_ctrl"
CLOCK = "clk_word"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    """A flow step failed, or one of its reports is missing or does not parse."""


def _read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def _number(text: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return x


def worst_slack_ps(report: str, kind: str) -> float:
    """The one 'worst slack max|min VALUE' line of OpenSTA's report_worst_slack, in ps."""
    if kind not in ("max", "min"):
        raise ValueError(kind)
    lines = [ln for ln in report.splitlines() if ln.startswith(f"worst slack {kind}")]
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} 'worst slack {kind}' lines, not one")
    m = re.fullmatch(rf"worst slack {kind}\s+(\S+)\s*", lines[0])
    if not m:
        raise FlowError(f"unparsed line: {lines[0]!r}")
    return _number(m.group(1), f"worst slack {kind}")


def clock_period_ps(report: str, clock: str = CLOCK) -> float:
    """clock's period from OpenSTA's report_clock_properties table (NAME PERIOD RISE FALL ...)."""
    rows = [ln.split() for ln in report.splitlines() if ln.split()[:1] == [clock]]
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} rows for clock {clock} in the clock report, not one")
    if len(rows[0]) < 4:
        raise FlowError(f"unparsed clock row: {' '.join(rows[0])!r}")
    return _number(rows[0][1], f"period of {clock}")


def derate_pct(sdc: str) -> float:
    """The least derate, in %, of the set_timing_derate lines of an SDC as the timer wrote it:
    early and late each on cells and on nets (a line with neither -cell_delay nor -net_delay
    counts for both); 1 - early and late - 1, the smaller of them. A missing one is an error."""
    seen: dict[tuple[str, str], float] = {}
    for ln in sdc.splitlines():
        words = ln.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        flags = [w for w in words[1:] if w.startswith("-")]
        values = [w for w in words[1:] if not w.startswith("-")]
        if not values:
            raise FlowError(f"unparsed derate: {ln!r}")
        value = _number(values[0], "derate")
        sides = [s for s in ("early", "late") if f"-{s}" in flags]
        kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
        if len(sides) != 1 or len(values) < 1:
            raise FlowError(f"unparsed derate: {ln!r}")
        for k in kinds:
            seen[(sides[0], k)] = value
    pct = []
    for side in ("early", "late"):
        for k in ("cell", "net"):
            if (side, k) not in seen:
                raise FlowError(f"no {side} derate on {k}s in the SDC as read")
            v = seen[(side, k)]
            pct.append((1.0 - v) * 100.0 if side == "early" else (v - 1.0) * 100.0)
    return round(min(pct), 6)          # 0.95 and 1.05 read as 5 %, not 4.999999


def unconstrained(report: str) -> list[str]:
    """The ports and endpoints that OpenSTA's check_setup (-no_input_delay -unconstrained_endpoints
    -verbose) listed between the report's 'check_setup begin' and 'check_setup end' lines (each
    once): every 'Warning: There is 1 ... / There are N ...' line with its N indented names. An
    empty list when everything is constrained; FlowError when the section is missing or repeated,
    or a warning's count and its names disagree or do not parse."""
    lines = report.splitlines()
    if lines.count("check_setup begin") != 1 or lines.count("check_setup end") != 1:
        raise FlowError("the timing report has no single check_setup section")
    i0, i1 = lines.index("check_setup begin"), lines.index("check_setup end")
    if i1 < i0:
        raise FlowError("the check_setup section ends before it begins")
    names: list[str] = []
    want = None
    for ln in lines[i0 + 1:i1]:
        if not ln.strip():
            continue
        if ln.startswith("Warning:"):
            if want not in (None, 0):
                raise FlowError(f"check_setup listed fewer names than it counted before: {ln!r}")
            m = re.fullmatch(r"Warning: There (?:is|are) (\d+) .+\.", ln.strip())
            if not m or int(m.group(1)) == 0:
                raise FlowError(f"unparsed check_setup line: {ln!r}")
            want = int(m.group(1))
        elif ln.startswith(" ") and want:
            names.append(ln.strip())
            want -= 1
        else:
            raise FlowError(f"unparsed check_setup line: {ln!r}")
    if want not in (None, 0):
        raise FlowError("check_setup listed fewer names than it counted")
    return names


def route_violations(route_log: str, drc_report: str) -> int:
    """The detailed router's last 'Number of violations = N' in its log, which must equal the
    count of entries ('violation type:' lines) in its violation report."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+)", route_log)
    if not counts:
        raise FlowError("no 'Number of violations' line in the detailed router's log")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise FlowError(f"unparsed violation count: {counts[-1]!r}")
    n = int(last)
    entries = len(re.findall(r"^\s*violation type:", drc_report, flags=re.M))
    if entries != n:
        raise FlowError(f"the router's log counts {n} violations, its report lists {entries}")
    return n


def final_metrics(metrics: dict) -> dict:
    """Cells (fill cells aside), their area, the die's area (um2) and the utilisation from the
    flow's final metrics (6_report.json)."""
    def get(key):
        if key not in metrics:
            raise FlowError(f"no {key} in the flow's final metrics")
        return _number(str(metrics[key]), key)
    return {"cells": int(get("finish__design__instance__count__stdcell")),
            "area_um2": get("finish__design__instance__area__stdcell"),
            "die_um2": get("finish__design__die__area"),
            "utilisation_pct": 100.0 * get("finish__design__instance__utilization__stdcell")}


def power_w(finish_report: str) -> dict:
    """The total power (W) at each corner of the 'finish report_power' section of 6_finish.rpt:
    the Total row after each 'Corner: NAME' line. Both corners must be there, once each."""
    if "finish report_power" not in finish_report:
        raise FlowError("no 'finish report_power' section in the final report")
    section = finish_report.split("finish report_power", 1)[1]
    out: dict = {}
    corner = None
    for ln in section.splitlines():
        w = ln.split()
        if w[:1] == ["Corner:"] and len(w) == 2:
            corner = w[1]
        elif w[:1] == ["Total"] and corner is not None:
            if len(w) < 5 or corner in out:
                raise FlowError(f"unparsed power row at corner {corner}: {ln!r}")
            out[corner] = _number(w[4], f"total power at {corner}")
            corner = None
        elif ln.startswith("=====") and out:
            break
    for c in CORNERS:
        if c not in out:
            raise FlowError(f"no total power at the {c} corner in the final report")
    return out


def figures(reports: Path, logs: Path) -> dict:
    """Every figure of the bench from a finished run's reports/ and logs/ folders."""
    fig: dict = {}
    fig["route_violations"] = route_violations(_read(logs / "5_2_route.log"),
                                               _read(reports / "5_route_drc.rpt"))
    periods, derates = [], []
    for c in CORNERS:
        rpt = _read(reports / f"7_sta_{c}.rpt")
        sdc = _read(reports / f"7_sta_{c}.sdc")
        loose = unconstrained(rpt)
        if loose:
            raise FlowError(f"unconstrained at the {c} corner (the slack does not cover them): {loose}")
        periods.append(clock_period_ps(rpt))
        derates.append(derate_pct(sdc))
        fig[f"setup_slack_{c}_ns"] = worst_slack_ps(rpt, "max") / 1000.0
        fig[f"hold_slack_{c}_ns"] = worst_slack_ps(rpt, "min") / 1000.0
    fig["clock_period_ns"] = max(periods) / 1000.0
    fig["derate_pct"] = min(derates)
    fig.update(final_metrics(json.loads(_read(logs / "6_report.json"))))
    for c, w in power_w(_read(reports / "6_finish.rpt")).items():
        fig[f"power_{c}_uw"] = w * 1e6
    return fig


def _make(work: Path, cores: int, *targets: str, env: dict | None = None, log: Path) -> None:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
           f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT,
                           env={**os.environ, **(env or {})})
    if r.returncode != 0:
        raise FlowError(f"{' '.join(targets) or 'the flow'} failed (exit {r.returncode}): {log}")


def run(work: Path, cores: int = 2) -> dict:
    """The whole flow in work/, then the timing at each corner; returns the figures."""
    work.mkdir(parents=True, exist_ok=True)
    _make(work, cores, log=work / "flow.log")
    base = Path("asap7") / DESIGN / "base"
    for c in CORNERS:
        _make(work, cores, "run", log=work / f"sta_{c}.log",
              env={"RUN_SCRIPT": str(ROOT / "flow" / "sta_corner.tcl"),
                   "RUN_LOG_NAME_STEM": f"7_sta_{c}", "SKACQ_STA_CORNER": c})
    return figures(work / "reports" / base, work / "logs" / base)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", type=Path, help="WORK_HOME of the flow (default: the run folder)")
    ap.add_argument("--cores", type=int, default=2, help="threads of the flow's tools (2)")
    ap.add_argument("--read", action="store_true",
                    help="only read the figures of a finished run in --work (no flow is run)")
    a = ap.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    t0 = time.time()
    try:
        work = a.work or folder / "work"
        if a.read:
            base = work / "reports" / "asap7" / DESIGN / "base"
            fig = figures(base, work / "logs" / "asap7" / DESIGN / "base")
        else:
            fig = run(work, a.cores)
    except (FlowError, OSError, json.JSONDecodeError) as e:   # a check that can't run fails
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for k in ("route_violations", "clock_period_ns", "derate_pct", "setup_slack_slow_ns",
              "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "cells",
              "area_um2", "die_um2", "utilisation_pct", "power_slow_uw", "power_fast_uw"):
        v = fig[k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4g}")
    print(f"flow_cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"flow_wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
