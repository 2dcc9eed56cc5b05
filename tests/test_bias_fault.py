"""The planted circuit fault (tests/faults/bias_dac_mirror.patch) stays appliable to the present bias_gen
and changes only NMD's resistor, to three times its value."""
import re
import shutil
import subprocess

import pytest

from skacq import ROOT

PATCH = ROOT / "tests" / "faults" / "bias_dac_mirror.patch"


def _value(text: str, name: str) -> float:
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)\*res_scale\}}", text, re.M)
    assert m, f"{name} not found"
    return float(m.group(1))


def test_the_dac_mirror_fault_says_it_is_deliberate_and_triples_nmds_resistor_alone(tmp_path):
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = (ROOT / "spice" / "bias_gen.sp").read_text()
    after = (tmp_path / "spice" / "bias_gen.sp").read_text()
    assert _value(after, "RD") == pytest.approx(3 * _value(before, "RD"), rel=1e-9)
    changed = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
    assert len(changed) == 1 and changed[0][0].startswith("RD ")
    # the copy it slips on is NMD's: 19.5 times NR, whose resistor is 19.5 times RD's (RD to 4 digits)
    assert _value(before, "RR") == pytest.approx(19.5 * _value(before, "RD"), rel=1e-4)
