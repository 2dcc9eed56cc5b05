"""Known answers for skacq.blockcurrent: every block probed once, a split that adds up, word averages."""
import math

import numpy as np
import pytest

from skacq import ROOT, blockcurrent
from skacq.blockcurrent import group_of, mean_over, probe_slice, rising, split

SLICE = (ROOT / "spice" / "rx_slice.sp").read_text()


def test_every_instance_of_the_slice_gets_its_own_ammeter():
    text, cells = probe_slice(SLICE)
    assert len(cells) == 21
    for inst in cells:
        assert f"\nVp_{inst} vdd vdd_{inst} 0\n" in text
        assert text.count(f" vdd_{inst} vss ") == 1
    assert ".subckt rx_slice_probe " in text and ".ends rx_slice_probe" in text
    by = group_of(cells)
    assert sorted(by["clk_buf"]) == ["xbi", "xbib", "xbq", "xbqb"]
    assert sorted(by["clk_mix"]) == ["xbe", "xbqe"]
    assert sorted(by["front_end"]) == ["xbias", "xctle", "xlim", "xterm"]
    assert by["dac"] == ["xdac"] and by["deser"] == ["xdes"]
    assert sum(len(v) for v in by.values()) == 21


def test_a_garbled_slice_is_refused():
    with pytest.raises(ValueError):
        probe_slice(SLICE.replace("vdd vss ctle", "vss vdd ctle"))
    with pytest.raises(ValueError):
        probe_slice(SLICE.replace(".subckt rx_slice ", ".subckt rx_other "))
    with pytest.raises(ValueError):
        group_of({"xa": "idac", "xb": "mystery"})
    cells = probe_slice(SLICE)[1]
    cells = {i: c for i, c in cells.items() if c != "fd_sw"}
    with pytest.raises(ValueError):
        group_of(cells)


GROUPS = {"a": ["x1", "x2"], "b": ["x3"]}


def test_a_split_adds_up_to_its_total():
    cur = {"x1": 1.0e-3, "x2": 0.5e-3, "x3": 3.0e-3}
    s = split(cur, GROUPS, total=4.52e-3, reference=20e-6)
    assert s["a"] == pytest.approx(1.5e-3) and s["b"] == pytest.approx(3.0e-3)
    assert s["reference"] == pytest.approx(20e-6)
    assert s["error"] == pytest.approx(0.0, abs=1e-12)


def test_a_lost_probe_a_double_count_or_a_missing_current_fails():
    cur = {"x1": 1.0e-3, "x2": 0.5e-3, "x3": 3.0e-3}
    with pytest.raises(ValueError):   # x2 counted twice
        split(cur, {"a": ["x1", "x2"], "b": ["x3", "x2"]}, total=4.52e-3, reference=20e-6)
    with pytest.raises(ValueError):   # the total twice the blocks
        split(cur, GROUPS, total=9.04e-3, reference=20e-6)
    with pytest.raises(ValueError):
        split({"x1": 1e-3, "x3": 3e-3}, GROUPS, total=4.52e-3, reference=20e-6)
    with pytest.raises(ValueError):
        split({**cur, "x3": math.nan}, GROUPS, total=4.52e-3, reference=20e-6)
    with pytest.raises(ValueError):
        split(cur, GROUPS, total=-4.52e-3, reference=20e-6)


def test_word_edges_and_the_mean_over_whole_words():
    t = np.linspace(0, 10e-9, 100001)
    clk = 0.35 + 0.35 * np.sin(2 * np.pi * 500e6 * t)      # rising through 0.35 at 0, 2, 4 ... ns
    e = rising(t, clk, 0.35)
    assert e[:3] == pytest.approx([2e-9, 4e-9, 6e-9], abs=1e-13)
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 4e9 * t)        # whole periods average to the mean
    assert mean_over(t, i, 2e-9, 6e-9) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(ValueError):
        mean_over(t, i, 2e-9, 11e-9)
    with pytest.raises(ValueError):
        mean_over(t[:2], i[:2], 0, 1e-9)


def test_the_split_error_has_a_sign():
    groups = {"a": ["Xa"], "b": ["Xb"]}
    hi = split({"Xa": 1e-3, "Xb": 2e-3}, groups, 3.0e-3 + 20e-6 - 3e-6, 20e-6, tol=1e-2)   # total 3 uA short
    assert hi["error"] == pytest.approx(3e-6 / 3.017e-3, rel=1e-9)
    lo = split({"Xa": 1e-3, "Xb": 2e-3}, groups, 3.0e-3 + 20e-6 + 3e-6, 20e-6, tol=1e-2)   # 3 uA over
    assert lo["error"] == pytest.approx(-3e-6 / 3.023e-3, rel=1e-9)


def test_printed_lines_in_ma_and_the_energies_at_8_and_4_gbps():
    by = {g: 0.0 for g in blockcurrent.GROUPS}
    by[next(iter(blockcurrent.GROUPS))] = 1.0e-3
    by.update(reference=20e-6, error=0.0)
    lines = blockcurrent.lines_of({"by": by, "total": 2.0e-3, "vdd": 0.7, "words": 2,
                                   "window_s": (7e-9, 11e-9), "reference_expected": 20e-6})
    val = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in lines if " = " in ln and not ln.startswith("#")}
    assert val[f"cur_{next(iter(blockcurrent.GROUPS))}_ma"] == pytest.approx(1.0)
    assert val["cur_total_ma"] == pytest.approx(2.0)
    assert val["cur_energy_8g_pj"] == pytest.approx(2e-3 * 0.7 / 8e9 * 1e12)   # 0.175 pJ
    assert val["cur_energy_4g_pj"] == pytest.approx(0.35)
