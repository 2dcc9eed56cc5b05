"""Synthesis check of the logic: `yosys -q -s rtl/synth.ys` from the project's root passes, and
fails on a copy with a latch or with a second driver."""
import shutil
import subprocess

import pytest

from skacq import ROOT


def _synth(root):
    return subprocess.run(["yosys", "-q", "-s", "rtl/synth.ys"], cwd=root, capture_output=True, text=True,
                          timeout=600)


def test_cdr_ctrl_synthesises_with_no_latch_and_no_multiple_driver():
    done = _synth(ROOT)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "$_DFF" in done.stdout and "cells" in done.stdout


@pytest.mark.parametrize("old,new", [
    # a latch: code not assigned in IDLE/CLEAR
    ("            S_IDLE, S_CLEAR, S_WAIT: begin\n                code = warm_code;\n", "            S_IDLE, S_CLEAR, S_WAIT: begin\n"),
    # a second driver of one net
    ("    assign pl_sweep      = (st == S_SWEEP) && !catch_now;\n",
     "    assign pl_sweep      = (st == S_SWEEP) && !catch_now;\n    assign pl_sweep      = (st == S_LOCK);\n"),
])
def test_a_latch_or_a_second_driver_fails_the_check(tmp_path, old, new):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    top = (tmp_path / "rtl" / "cdr_ctrl.sv").read_text()
    assert old in top
    (tmp_path / "rtl" / "cdr_ctrl.sv").write_text(top.replace(old, new, 1))
    assert _synth(tmp_path).returncode != 0
