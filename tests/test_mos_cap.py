"""The MOS capacitor deck (benches/blocks/mos_cap.sp): its measure reads a known capacitor, and its
figures hold together (the off state is a fringe alike for both flavours, the on state the larger)."""
import pytest

from skacq import ROOT, bench, spice

DECK = ROOT / "benches" / "blocks" / "mos_cap.sp"
LEVELS = ("0p3", "0p5", "0p7")


def _run(tmp_path, text):
    return spice.values(spice.run(bench.compose(text, "tt"), tmp_path, "mos_cap"))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("mos_cap"), DECK.read_text())


def test_the_measure_reads_its_one_femtofarad_check(figures):
    assert figures["c_check_ff"] == pytest.approx(1.0, rel=1e-3)


def test_the_measure_reads_a_check_of_twice_the_value_as_twice(tmp_path):
    text = DECK.read_text().replace("Cck ck 0 1f", "Cck ck 0 2f")
    assert _run(tmp_path, text)["c_check_ff"] == pytest.approx(2.0, rel=1e-3)


def test_off_is_one_fringe_for_both_flavours_and_every_gate_level(figures):
    off = [figures[f"c_off_{f}_{v}"] for f in ("lvt", "slvt") for v in LEVELS]
    assert min(off) > 0.01 and max(off) / min(off) < 1.02


def test_on_exceeds_off_rises_with_the_gate_and_slvt_holds_more(figures):
    for f in ("lvt", "slvt"):
        on = [figures[f"c_on_{f}_{v}"] for v in LEVELS]
        assert on == sorted(on) and on[0] > figures[f"c_off_{f}_0p3"] * 1.5
    for v in LEVELS:
        assert figures[f"c_on_slvt_{v}"] > figures[f"c_on_lvt_{v}"]


def test_a_deck_without_its_end_mark_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, DECK.read_text().replace("echo skacq_run_complete", "echo done"))
