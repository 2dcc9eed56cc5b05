"""Lint of the logic: `verilator --lint-only -Wall` on every module of rtl/, cdr_ctrl the top, must
give no warning and no error; the waivers in the sources (lint_off comments) each say why. A
missing verilator fails: a check that can't run is no pass."""
import re
import shutil
import subprocess

from skacq import ROOT, loop

CMD = ["verilator", "--lint-only", "-Wall", "--top-module", loop.TOPLEVEL]


def _lint(rtl):
    assert shutil.which("verilator"), "verilator is not on PATH: the lint can't run"
    return subprocess.run(CMD + [str(rtl / s) for s in loop.SOURCES], capture_output=True, text=True,
                          timeout=300)


def test_verilator_lints_rtl_with_no_warning():
    done = _lint(ROOT / "rtl")
    out = done.stdout + done.stderr
    assert done.returncode == 0 and "%Warning" not in out and "%Error" not in out, out[-3000:]


def test_every_waiver_in_rtl_gives_its_reason_on_its_line():
    for s in loop.SOURCES:
        for line in (ROOT / "rtl" / s).read_text().splitlines():
            if "lint_off" in line:
                assert re.search(r"lint_off \w+ \*/\s*//\s*\S.{10,}", line), f"{s}: a waiver with no reason: {line}"


def test_a_copy_with_an_unused_signal_or_a_width_slip_fails_the_lint(tmp_path):
    for old, new in (("    logic              live;", "    logic              live;\n    logic              spare;"),
                     ("    assign live          = (up != 16'd0)", "    assign live          = (up != 8'd0)")):
        shutil.copytree(ROOT / "rtl", tmp_path / "rtl", dirs_exist_ok=True)
        top = (ROOT / "rtl" / "cdr_ctrl.sv").read_text()
        assert old in top
        (tmp_path / "rtl" / "cdr_ctrl.sv").write_text(top.replace(old, new, 1))
        done = _lint(tmp_path / "rtl")
        assert done.returncode != 0 and "%Warning" in done.stdout + done.stderr
