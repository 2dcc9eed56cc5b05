"""The planted logic fault (tests/faults/logic_vote_sign.patch) stays appliable and buildable."""
import shutil
import subprocess

from skacq import ROOT, loop

PATCH = ROOT / "tests" / "faults" / "logic_vote_sign.patch"


def test_the_logic_fault_says_it_is_deliberate_applies_to_a_copy_and_builds(tmp_path):
    text = PATCH.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (tmp_path / "rtl" / "cdr_ctrl.sv").read_text()
    assert "v = $signed({1'b0, n_dn}) - $signed({1'b0, n_up});" in patched
    assert patched != (ROOT / "rtl" / "cdr_ctrl.sv").read_text()
    loop.build(tmp_path / "build", rtl=tmp_path / "rtl")
