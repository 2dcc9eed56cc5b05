"""The junction rule (spice/junction.spice): every transistor line carries it, and it gives the computed junction."""
import re

import pytest

from skacq import ROOT, bench, spice

DEVICE = re.compile(r"^\s*(N\S*)\s+(?:\S+\s+){4}[np]mos_\w+\b(.*)$", re.M | re.I)
CONTROLS = {("junction_cap.sp", "N0"), ("junction_cap.sp", "N3"), ("junction_cap.sp", "N5")}
"""The junction check's controls: drawn with zero junction area on purpose (benches/blocks/junction_cap.sp)."""


def _fins(expr: str) -> str:
    return expr[1:-1] if expr.startswith("{") and expr.endswith("}") else expr


def missing_rule(text: str, name: str = "") -> list[str]:
    """Transistor lines of a netlist whose asej/adej/psej/pdej are not nfin times a_fin/p_fin."""
    bad = []
    for dev, rest in DEVICE.findall(text):
        if (name, dev) in CONTROLS:
            continue
        p = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", rest.split("$")[0]))
        n = _fins(p.get("nfin", "?"))
        want = {"asej": f"{{{n}*a_fin}}", "adej": f"{{{n}*a_fin}}",
                "psej": f"{{{n}*p_fin}}", "pdej": f"{{{n}*p_fin}}"}
        if any(p.get(k) != v for k, v in want.items()):
            bad.append(f"{name}: {dev}")
    return bad


def netlists():
    return sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches").rglob("*.sp"))


def test_every_transistor_line_carries_the_rule_for_its_own_fins():
    bad = [b for f in netlists() for b in missing_rule(f.read_text(), f.name)]
    assert bad == []
    assert sum(len(DEVICE.findall(f.read_text())) for f in netlists()) > 300


@pytest.mark.parametrize("line", [
    "N1 d g s b nmos_lvt nfin=8 l=20n",                                                          # none
    "N1 d g s b nmos_lvt nfin=8 l=20n asej={4*a_fin} adej={8*a_fin} psej={8*p_fin} pdej={8*p_fin}",   # half the fins
    "N1 d g s b pmos_lvt nfin=8 l=20n asej={8*a_fin} adej={8*p_fin} psej={8*p_fin} pdej={8*p_fin}",   # area and perimeter swapped
    "N1 d g s b nmos_slvt nfin={nf} l=20n asej={nf*a_fin} adej={nf*a_fin} psej={nf*p_fin}",          # one missing
])
def test_the_check_finds_a_line_off_the_rule(line):
    assert missing_rule(line + "\n", "x") == ["x: N1"]


def test_the_check_passes_a_line_on_the_rule_and_the_helper_writes_it():
    line = f"N1 d g s b nmos_lvt nfin=12 l=20n {spice.junction(12)}  $ twelve fins"
    assert missing_rule(line + "\n") == []
    assert missing_rule(f"N1 d g s b nmos_lvt nfin={{nf}} l=20n {spice.junction('nf')}\n") == []


def test_every_cell_with_transistors_includes_the_rule():
    for f in sorted((ROOT / "spice").glob("*.sp")):
        text = f.read_text()
        if DEVICE.search(text):
            assert re.search(r"^\.include junction\.spice\s*$", text, re.M), f.name


def test_the_rule_gives_the_junction_computed_from_the_card(tmp_path):
    """At zero bias the rule's 8-fin device less its zero-area control is 8 (CJS a_fin + CJSWS p_fin):
    CJS 5e-4 F/m2, CJSWS 5e-10 F/m, a_fin 2.21e-16 m2, p_fin 81 nm: 0.32488 fF, on each terminal and flavour."""
    deck = (ROOT / "benches" / "blocks" / "junction_cap.sp").read_text()
    got = spice.values(spice.run(bench.compose(deck, "tt"), tmp_path, "junction_cap"))
    want = 8 * (5e-4 * 2.21e-16 + 5e-10 * 81e-9) * 1e15
    assert got["c_rule_ff"] == pytest.approx(want, rel=1e-4)
    for k in ("cd_n_ff", "cs_n_ff", "cd_p_ff"):
        assert got[k] == pytest.approx(want, rel=0.01), k
