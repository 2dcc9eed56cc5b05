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
    text = (ROOT / "benches" / "blocks" / "din_buf_op.sp").read_text().replace("@n.xlim.nt[", "@n.xlim.nt9[")
    bad = [(i, d) for i, d in reads(text) if d not in devices(DECKS["din_buf_op"][i])]
    assert bad == [("xlim", "nt9")]


def _run(tmp_path, text):
    return spice.values(spice.run(bench.compose(text, "tt"), tmp_path, "deck"))


def test_din_buf_op_margins_are_vds_less_vdsat_and_the_sweep_ends_where_asked(tmp_path):
    v = _run(tmp_path, (ROOT / "benches" / "blocks" / "din_buf_op.sp").read_text())
    a = v["dinbuf_tail_vds_v"] - v["dinbuf_tail_vdsat_v"]
    assert v["dinbuf_tail_margin_v"] == pytest.approx(a, abs=1e-5)
    # the sweep starts at the balanced point, so its least margins are no more than the balanced ones
    assert v["dinbuf_tail_margin_min_v"] <= a + 1e-5
    assert v["dinbuf_pair_vds_min_v"] <= v["dinbuf_pair_vds_v"] + 1e-5
    # the pair's drain sits under the outputs' common mode, the balanced pair's Vds their difference
    assert v["dinbuf_pair_vds_v"] == pytest.approx(v["dinbuf_out_cm_v"] - v["dinbuf_tail_vds_v"], abs=1e-5)
    # the tail sits under the pair: its Vds is the input common mode less a pair Vgs of 0.2-0.4 V
    assert 0.2 < v["dinbuf_in_cm_v"] - v["dinbuf_tail_vds_v"] < 0.4
    # 2 mA through the 100 ohm termination is 0.2 V at the pads, about a third of it at the slicer
    assert 0.03 < v["dinbuf_sweep_vd_max_mv"] / 1e3 < 0.1


def test_a_deck_that_reads_a_missing_device_fails(tmp_path):
    text = (ROOT / "benches" / "blocks" / "din_buf_op.sp").read_text().replace("@n.xlim.nt[", "@n.xlim.nt9[")
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, text)


def test_idac_op_margins_drops_and_currents_hold_together(tmp_path):
    v = _run(tmp_path, (ROOT / "benches" / "blocks" / "idac_op.sp").read_text())
    units = [f"idac_unit{k}" for k in range(1, 16)]
    lows = [f"idac_low{i}" for i in range(4)]
    drops = [v[f"idac_path{k}_drop_mv"] for k in range(1, 16)] + [v[f"{n}_drop_mv"] for n in lows]
    assert v["idac_path_drop_max_mv"] == pytest.approx(max(drops), abs=1e-4)
    margins = [v[f"{n}_vsd_v"] - v[f"{n}_vdsat_v"] for n in units + lows + ["idac_base"]]
    assert v["idac_sink_margin_min_mv"] == pytest.approx(1e3 * min(margins), abs=1e-3)
    # every unit, low-nibble element and the base is saturated at code 255 (tt)
    assert min(margins) > 0.05
    # a unit's drain sits over vbn by its switches' drop: unit 15 behind four switches in series, unit 8
    # behind one, so 15's drop is the larger; the low nibble's switches carry their currents at one drop
    assert v["idac_path15_drop_mv"] > 2 * v["idac_path8_drop_mv"] > 0
    low = [v[f"{n}_drop_mv"] for n in lows]
    assert max(low) / min(low) < 1.2
    # the reference: 19.5 x the bench's 20 uA (ib_dac), and code 0 carries the base alone, 156 LSB
    # against 156 + 255 at code 255 (0.38)
    assert 350 < v["idac_ib_dac_ua"] < 430
    assert 0.34 < v["idac_tail_code0_ua"] / v["idac_tail_ua"] < 0.45
    # idac's supply: the reference, then 8 ring tails' worth into vbn's stack, 2 into the replica and
    # the keeper's 12 LSB (about 0.2 of a tail at code 255)
    assert 9 < (v["idac_vdd_ua"] - v["idac_ib_dac_ua"]) / v["idac_tail_ua"] < 11.5
    # steering: a unit dumped at code 0 carries what it carries into vbn at code 255 (within 3 %),
    # the dump diode takes the 15 units, the low nibble's 15 LSB and the keeper's 12 (267 / 240 of the
    # units), and what the off switches leak into vbn is under 1.5 % of an LSB (1.8 uA into vbn's stack)
    for k in range(1, 16):
        assert v[f"idac_unit{k}_dump_ua"] == pytest.approx(v[f"idac_unit{k}_ua"], rel=0.03)
    dumped = sum(v[f"idac_unit{k}_dump_ua"] for k in range(1, 16))
    assert v["idac_dump_ua"] == pytest.approx(dumped * 267 / 240, rel=0.01)
    assert abs(v["idac_leak_na"]) < 26
    # code7's gates: more in strong inversion (code 255) than off (code 0)
    assert v["idac_code7_cin_ff"] > v["idac_code7_cin_code0_ff"] > 10
