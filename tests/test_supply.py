"""Known answers for skacq.supply: ppm per mV, the split of the sensitivity, the deck's supplies."""
import math

import pytest

from skacq import supply
from skacq.supply import figures, ppm_per_mv, supplies

F0 = 4.0e9
VDD = 0.7


def test_ppm_per_mv_of_a_known_slope():
    # 292 ppm/mV over 7 mV: f rises by 0.2044 %
    f1 = F0 * (1 + 292e-6 * 7)
    assert ppm_per_mv(F0, f1, 0.700, 0.707, F0) == pytest.approx(292, rel=1e-9)
    # both ends swapped: the same slope; a frequency that falls with the supply is negative
    assert ppm_per_mv(f1, F0, 0.707, 0.700, F0) == pytest.approx(292, rel=1e-9)
    assert ppm_per_mv(f1, F0, 0.700, 0.707, F0) == pytest.approx(-292, rel=1e-3)


@pytest.mark.parametrize("args", [(F0, math.nan, 0.7, 0.707, F0), (F0, F0, 0.7, 0.7, F0),
                                  (F0, F0, 0.7, 0.707, 0.0), (F0, None, 0.7, 0.707, F0), ("4e9", F0, 0.7, 0.707, F0)])
def test_ppm_per_mv_refuses_a_garbled_input(args):
    with pytest.raises(ValueError):
        ppm_per_mv(*args)


def synthetic(total=292.0, dac=219.0, ibdac=121.0, lsb_ppm=500.0, ring=-1000.0):
    """Frequencies of the bench's runs for known sensitivities (ppm/mV), linear in the supply."""
    dv = 1e3 * VDD * supply.STEP  # mV
    f = {"nom": F0, "all_hi": F0 * (1 + total * 1e-6 * dv), "all_lo": F0 * (1 - total * 1e-6 * dv),
         "dac_hi": F0 * (1 + dac * 1e-6 * dv), "ibdac_hi": F0 * (1 + ibdac * 1e-6 * dv),
         "ring_hi": F0 * (1 + ring * 1e-6 * dv)}
    span = supply.LSB_SPAN
    return f, (F0 * (1 - lsb_ppm * 1e-6 * span), F0 * (1 + lsb_ppm * 1e-6 * span))


def test_figures_split_a_known_sensitivity():
    f, lsb = synthetic()
    g = figures(f, VDD, lsb)
    assert g["f_ghz"] == pytest.approx(4.0)
    assert g["ppm_mv"] == pytest.approx(292, rel=1e-9)
    assert g["dac_ppm_mv"] == pytest.approx(219, rel=1e-9)
    assert g["ibdac_ppm_mv"] == pytest.approx(121, rel=1e-9)
    assert g["rest_ppm_mv"] == pytest.approx(292 - 121, rel=1e-9)
    assert g["ring_ppm_mv"] == pytest.approx(-1000, rel=1e-9)
    assert g["dac_ring_cross_ppm_mv"] == pytest.approx(219 - 1000 - 292, rel=1e-9)
    assert g["lsb_ppm"] == pytest.approx(500, rel=1e-9)
    assert g["mv_per_lsb"] == pytest.approx(500 / 292, rel=1e-9)


def test_figures_tell_the_dac_from_the_ring_both_ways():
    f, lsb = synthetic(total=100.0, dac=-40.0, ibdac=-10.0, ring=140.0)
    g = figures(f, VDD, lsb)
    assert g["dac_ppm_mv"] == pytest.approx(-40, rel=1e-9)
    assert g["ibdac_ppm_mv"] == pytest.approx(-10, rel=1e-9)
    assert g["rest_ppm_mv"] == pytest.approx(110, rel=1e-9)
    assert g["ring_ppm_mv"] == pytest.approx(140, rel=1e-9)
    assert g["dac_ring_cross_ppm_mv"] == pytest.approx(0, abs=1e-6)
    assert g["mv_per_lsb"] == pytest.approx(5.0, rel=1e-9)


def test_a_missing_or_failed_run_gives_nan_where_it_is_needed():
    f, lsb = synthetic()
    del f["all_lo"]
    f["ibdac_hi"] = math.nan
    g = figures(f, VDD, lsb)
    assert math.isnan(g["ppm_mv"]) and math.isnan(g["ibdac_ppm_mv"]) and math.isnan(g["mv_per_lsb"])
    assert g["dac_ppm_mv"] == pytest.approx(219, rel=1e-9)
    g = figures({}, VDD, None)
    assert all(math.isnan(v) for v in g.values())


def test_supplies_move_only_the_parts_named():
    vs = supplies(VDD, {"bias": +1, "dac": +1})
    assert vs == pytest.approx({"bias": 0.707, "dac": 0.707, "ring": 0.7, "buf": 0.7})
    assert supplies(VDD, {p: -1 for p in supply.PARTS})["ring"] == pytest.approx(0.693)
    with pytest.raises(ValueError):
        supplies(VDD, {"idac": 1})
    with pytest.raises(ValueError):
        supplies(VDD, {"dac": 2})


def test_the_deck_puts_each_part_and_its_levels_on_its_own_supply(monkeypatch):
    monkeypatch.setattr(supply.spice, "header", lambda corner: "* header")
    monkeypatch.setattr(supply.spice, "netlist_lines", lambda cells: "* cells")
    monkeypatch.setattr(supply.spice, "levels", lambda names: "* levels")
    vs = supplies(VDD, {"bias": 1, "dac": 1})
    deck = supply.supply_deck(2, 129, vs, 3.5e-9, "tt", cm=0.5).splitlines()
    assert "Vdd vdd 0 0.707" in deck and "Vdda vdda 0 0.707" in deck and "Vddr vddr 0 0.7" in deck
    assert "Vc0 code0 0 0.707" in deck and "Vc1 code1 0 0" in deck and "Vc7 code7 0 0.707" in deck
    assert "Vband1 band1 0 0.7" in deck and "Vband0 band0 0 0" in deck
    assert any(l.startswith("Xdac ") and l.endswith(" vdda 0 idac") for l in deck)
    assert any(l.startswith("Xring ") and l.endswith(" vddr 0 ring") for l in deck)
    assert any(l.startswith("Iref vdd iref") for l in deck)
    with pytest.raises(ValueError):
        supply.supply_deck(3, 0, vs, 3.5e-9, "tt")
    with pytest.raises(ValueError):
        supply.supply_deck(2, 0, {"bias": 0.7}, 3.5e-9, "tt")


def test_lsb_at_a_clamped_end_code_uses_the_codes_run():
    # at code 0 the runs are codes 0 and 8: 8 codes apart, not 16
    f, _ = synthetic()
    lsb = (F0, F0 * (1 + 500e-6 * 8))
    g = figures(f, VDD, lsb, lsb_codes=8)
    assert g["lsb_ppm"] == pytest.approx(500, rel=1e-9)
    with pytest.raises(ValueError):
        figures(f, VDD, lsb, lsb_codes=0)
