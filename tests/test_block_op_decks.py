"""The operating-point decks din_buf_op and idac_op: what they read exists, and what they print holds together."""
import re

import pytest

from skacq import ROOT, bench, spice

DECKS = {"din_buf_op": {"xlim": "din_buf", "xbias": "bias_gen"},
         "idac_op": {"xdac": "idac", "xbias": "bias_gen"}}
"""Each deck's instances whose devices it reads (@n.INSTANCE.DEVICE[...]), and their cells."""


def devices(cell: str) -> set[str]:
    """Device names of a cell file (the N lines), lower case, as ngspice names them under an instance."""
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    return {m.lower() for m in re.findall(r"^(N\w+)\s", text, re.M)}


def reads(text: str) -> set[tuple[str, str]]:
    return {(i, d) for i, d in re.findall(r"@n\.(\w+)\.(\w+)\[", text)}


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_every_device_the_deck_reads_is_a_device_of_its_cell(deck):
    got = reads((ROOT / "benches" / "blocks" / f"{deck}.sp").read_text())
    assert got, f"{deck} reads no device"
    for inst, dev in got:
        assert inst in DECKS[deck], f"{deck}: instance {inst} not known"
        assert dev in devices(DECKS[deck][inst]), f"{deck}: {dev} is no device of {DECKS[deck][inst]}"


def test_the_check_sees_a_renamed_device():
    text = (ROOT / "benches" / "blocks" / "din_buf_op.sp").read_text().replace("@n.xlim.nta[", "@n.xlim.nt9[")
    bad = [(i, d) for i, d in reads(text) if d not in devices(DECKS["din_buf_op"][i])]
    assert bad == [("xlim", "nt9")]


def _run(tmp_path, text):
    return spice.values(spice.run(bench.compose(text, "tt"), tmp_path, "deck"))


def test_din_buf_op_margins_are_vds_less_vdsat_and_the_sweep_ends_where_asked(tmp_path):
    v = _run(tmp_path, (ROOT / "benches" / "blocks" / "din_buf_op.sp").read_text())
    a = v["dinbuf_tail_a_vds_v"] - v["dinbuf_tail_a_vdsat_v"]
    b = v["dinbuf_tail_b_vds_v"] - v["dinbuf_tail_b_vdsat_v"]
    assert v["dinbuf_tail_margin_v"] == pytest.approx(min(a, b), abs=1e-5)
    # the sweep starts at the balanced point, so its least margin is no more than the balanced one
    assert v["dinbuf_tail_margin_min_v"] <= a + 1e-5
    # the tail sits under the pair: its Vds is the input common mode less a pair Vgs of 0.2-0.4 V
    assert 0.2 < v["dinbuf_in_cm_v"] - v["dinbuf_tail_a_vds_v"] < 0.4
    # 2 mA through the 100 ohm termination is 0.2 V at the pads, about a third of it at the slicer
    assert 0.03 < v["dinbuf_sweep_vd_max_mv"] / 1e3 < 0.1


def test_a_deck_that_reads_a_missing_device_fails(tmp_path):
    text = (ROOT / "benches" / "blocks" / "din_buf_op.sp").read_text().replace("@n.xlim.nta[", "@n.xlim.nt9[")
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, text)


def test_idac_op_drop_is_sum_less_the_switch_source_and_off_switches_carry_little(tmp_path):
    v = _run(tmp_path, (ROOT / "benches" / "blocks" / "idac_op.sp").read_text())
    drops = [v[f"idac_sw{k}_drop_mv"] for k in range(8)]
    assert v["idac_sw_drop_max_mv"] == pytest.approx(max(drops), abs=1e-4)
    # the switch's Vgs and its drop add up to vdd less sum
    for k in range(8):
        assert v[f"idac_sw{k}_vgs_v"] - v[f"idac_sw{k}_drop_mv"] / 1e3 == pytest.approx(0.70 - v["idac_sum_v"], abs=1e-5)
    # low nibble: 1, 2, 4, 8 LSB on one fin each, so the drop doubles from bit to bit
    for k in range(3):
        assert 1.7 < drops[k + 1] / drops[k] < 2.3
    # code 0 carries the base alone: 12 units against 12 + 15.94 at code 255 (0.43)
    assert 0.38 < v["idac_tail_code0_ua"] / v["idac_tail_ua"] < 0.48
    assert all(abs(v[f"idac_sw{k}_off_na"]) < 30 for k in range(8))
