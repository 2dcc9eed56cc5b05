"""The settling measure of benches/blocks/idac_settle.sp on a known current: its control block run on a
PWL current through the deck's measuring source, in place of the DAC."""
import pytest

from skacq import ROOT, bench, spice

DECK = (ROOT / "benches" / "blocks" / "idac_settle.sp").read_text()
LSB = 0.2e-6
"""(I(255) - I(0)) / 255 of the waveform below: (90.3 - 39.3) uA / 255."""


def _pwl() -> str:
    """127 -> 128 at 2 ns: 5 LSB over, back to 1 LSB over at 3.0 ns (settled 1.0 ns after the step);
    128 -> 127 at 12 ns: 3 LSB under, back to 1 LSB under at 12.5 ns (0.5 ns); 127 -> 0 at 22 ns and
    255 -> 0 at 42 ns: clean 20 ps steps; 0 -> 255 at 32 ns: a ramp of 2 ns to the final value, within
    an LSB of it at 32 + 2 x 50.8 / 51 ns (1.992 ns). uA."""
    pts = [(0, 64.8), (2.0, 64.8), (2.02, 66.0), (3.0, 65.2), (3.5, 65.0), (12.0, 65.0),
           (12.02, 64.2), (12.5, 64.6), (13.0, 64.8), (22.0, 64.8), (22.02, 39.3), (32.0, 39.3),
           (34.0, 90.3), (42.0, 90.3), (42.02, 39.3), (52.0, 39.3)]
    return " ".join(f"{t}n {i}u" for t, i in pts)


def _deck(circuit: str) -> str:
    title, _, rest = DECK.partition("\n")
    control = rest[rest.index(".control"):]
    return "\n".join([title, ".option reltol=1e-4", circuit, control])


def _run(tmp_path, circuit):
    return spice.values(spice.run(bench.compose(_deck(circuit), "tt"), tmp_path, "settle"))


KNOWN = f"Vm tl2 0 0\nIw tl2 0 pwl({_pwl()})\n"


def test_settling_times_of_a_known_current_are_read_where_it_enters_the_lsb_band(tmp_path):
    v = _run(tmp_path, KNOWN)
    assert v["idac_settle_lsb_ua"] == pytest.approx(LSB * 1e6, rel=1e-3)
    assert v["idac_settle_i128_ua"] == pytest.approx(65.0, abs=1e-3)
    assert v["idac_settle_127_128_ns"] == pytest.approx(1.0, abs=0.02)    # an overshoot
    assert v["idac_settle_128_127_ns"] == pytest.approx(0.5, abs=0.02)    # an undershoot
    assert v["idac_settle_0_255_ns"] == pytest.approx(1.992, abs=0.02)    # a slow ramp from below
    assert v["idac_settle_127_0_ns"] < 0.05 and v["idac_settle_255_0_ns"] < 0.05


def test_a_current_that_never_leaves_the_band_settles_at_once(tmp_path):
    flat = KNOWN.replace("2.02n 66.0u", "2.02n 65.1u").replace("3.0n 65.2u", "3.0n 65.1u")
    assert flat != KNOWN
    assert _run(tmp_path, flat)["idac_settle_127_128_ns"] == pytest.approx(0.0, abs=0.021)


def test_a_deck_without_its_measuring_source_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, f"Iw tl2 0 pwl({_pwl()})\nRw tl2 0 1k\n")
