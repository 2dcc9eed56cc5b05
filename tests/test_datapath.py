"""The data path's timing bench: the deck writes every node that skacq.datapath measures, the
comparison options change the deck as they say, and a missing node fails."""
import re

import numpy as np
import pytest

from skacq import datapath


def _written():
    text = datapath.DECK.read_text()
    line = next(l for l in text.splitlines() if l.startswith("wrdata datapath.txt"))
    return set(re.findall(r"v\(([^)]+)\)", line))


def test_the_deck_writes_every_node_that_the_bench_measures():
    written = _written()
    need = set(datapath.OUTPUTS) | set(datapath.INNER) | set(datapath.CAPTURES) | {"clk_word", "cki", "ckib",
                                                                                 "ckq", "ckqb", "xd.p"}
    for data, clocks, edge in datapath.PATHS.values():
        need |= set(data) | set(clocks)
        assert edge in ("rise", "fall")
    need |= {f"xd.jx{i}" for i in range(4)} | {"d0", "d1", "e0", "e1"}
    assert need <= written, sorted(need - written)


def test_the_deck_has_no_shunt_and_the_comparison_options_add_one_and_shorten_it():
    base = datapath.deck("tt")
    assert not re.search(r"^\s*\.option.*rshunt", base, re.M | re.I) and ".tran 1p 20450p 0 1p uic" in base
    cmp_ = datapath.deck("tt", rshunt=1e8, stop_s=8.45e-9)
    assert ".option rshunt=1e+08" in cmp_ and ".tran 1p 8450p 0 1p uic" in cmp_


def test_a_waveform_without_the_measured_nodes_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(KeyError):
        datapath.figures({"time": t, "v(cki)": np.zeros_like(t)}, 0.7)


def _clocks(d_rise, d_fall, every=8, t_stop=8e-9, dt=0.25e-12, f=4e9, ramp=6e-12, vdd=0.7):
    """cki: a 4 GHz trapezoid, rising through vdd/2 a quarter period into each period and falling
    half a period later; clk_word: rising d_rise after every `every`-th cki rise (d_rise one value
    or one a rise), falling d_fall after the cki rise `every`/2 periods later."""
    from skacq import measure
    t = np.arange(0, t_stop, dt)
    per = 1 / f
    ph = t % per
    ck = np.clip(vdd / 2 + vdd * np.where(ph < per / 2, ph - per / 4, 3 * per / 4 - ph) / ramp, 0, vdd)
    r = measure.crossings(t, ck, vdd / 2, rising=True)
    rises = r[::every]
    d = np.broadcast_to(np.asarray(d_rise, dtype=float), rises.shape) if np.ndim(d_rise) == 0 else np.asarray(d_rise)
    cw = np.zeros_like(t)
    for k, e in enumerate(rises[: d.size]):
        up = e + d[k]
        j = np.searchsorted(r, e + (every / 2 - 0.5) * per)
        if j >= r.size:
            break
        dn = r[j] + d_fall
        cw = np.where((t >= up) & (t < dn), vdd, cw)
    return t, ck, cw, r


def test_the_word_clock_delay_of_a_known_wave_is_its_lag_behind_cki():
    t, ck, cw, _ = _clocks(17e-12, 25e-12)
    d = datapath.clk_word_from_wave(t, ck, cw, 0.7, t_start=0.5e-9)
    assert d["delay_s"] == pytest.approx(17e-12, abs=0.3e-12)
    assert d["fall_delay_s"] == pytest.approx(25e-12, abs=0.3e-12)      # the falling edge is not the rising one
    assert d["edges"] >= 2


def test_the_word_clock_delay_takes_unequal_edges_in_both_orders():
    for ds in ([12e-12, 20e-12, 12e-12, 20e-12], [20e-12, 12e-12, 20e-12, 12e-12]):
        t, ck, cw, _ = _clocks(ds, 25e-12)
        d = datapath.clk_word_from_wave(t, ck, cw, 0.7, t_start=0.1e-9)
        assert d["delay_min_s"] == pytest.approx(12e-12, abs=0.3e-12)
        assert d["delay_max_s"] == pytest.approx(20e-12, abs=0.3e-12)


def test_a_word_clock_at_half_or_twice_the_word_or_garbled_fails():
    t, ck, cw, _ = _clocks(17e-12, 25e-12, every=4)       # divide by 4: twice the word rate
    with pytest.raises(datapath.measure.MeasureError, match="8 cki periods"):
        datapath.clk_word_from_wave(t, ck, cw, 0.7, t_start=0.5e-9)
    t, ck, cw, _ = _clocks(17e-12, 25e-12, every=16, t_stop=12e-9)
    with pytest.raises(datapath.measure.MeasureError, match="8 cki periods"):
        datapath.clk_word_from_wave(t, ck, cw, 0.7, t_start=0.5e-9)
    t, ck, cw, _ = _clocks(140e-12, 160e-12)              # more than half a cki period behind
    with pytest.raises(datapath.measure.MeasureError, match="half a cki period"):
        datapath.clk_word_from_wave(t, ck, cw, 0.7, t_start=0.5e-9)
    t, ck, cw, _ = _clocks(17e-12, 25e-12)
    with pytest.raises(datapath.measure.MeasureError, match="edges"):
        datapath.clk_word_from_wave(t, ck, np.zeros_like(t), 0.7)
    bad = cw.copy()
    bad[1000] = np.nan
    with pytest.raises(datapath.measure.MeasureError, match="NaN"):
        datapath.clk_word_from_wave(t, ck, bad, 0.7)
    with pytest.raises(datapath.measure.MeasureError):
        datapath.clk_word_from_wave(t, ck[:-5], cw, 0.7)


def test_the_word_clock_deck_clocks_a_real_deser_through_clk_buf_and_loads_clk_word_with_fd_sw():
    op = datapath.clk_word_deck("tt")
    assert "Xd " not in op and " op" in op.replace("\n", " ") and "uic" not in op
    deck = datapath.clk_word_deck("tt", ".ic v(cki)=0\n").splitlines()
    assert sum(1 for l in deck if l.startswith("X") and l.endswith(" clk_buf")) == 2
    xd = next(l for l in deck if l.startswith("Xd "))
    assert xd.split()[7:9] == ["cki", "ckib"] and xd.split()[-4:] == ["clk_word", "vdd", "0", "deser"]
    assert any(l.startswith("Xfsw ") and l.split()[4] == "clk_word" and l.endswith("fd_sw") for l in deck)
    netlist = deck[:deck.index(".control")]
    assert not any(l.split()[0][0].upper() in "EGFHB" for l in netlist if l and not l.startswith(("*", ".", "+")))
    assert any(l.startswith(".tran") and l.endswith("uic") for l in deck)


def test_one_word_after_the_start_is_enough_and_its_edges_must_be_half_a_word_apart():
    from skacq import measure
    t, ck, cw, r = _clocks(17e-12, 25e-12, t_stop=datapath.CW_T_STOP_S)
    d = datapath.clk_word_from_wave(t, ck, cw, 0.7)                  # the deck's own window: one word
    assert d["edges"] >= 1 and d["delay_s"] == pytest.approx(17e-12, abs=0.3e-12)
    assert d["fall_delay_s"] == pytest.approx(25e-12, abs=0.3e-12)
    # a word whose fall comes two cki periods early (duty a quarter) fails, one edge of each sense or more
    rises = measure.crossings(t, cw, 0.35, rising=True)
    short = np.where(np.any([(t >= e + 500e-12) & (t < e + 1000e-12) for e in rises], axis=0), 0.0, cw)
    with pytest.raises(datapath.measure.MeasureError, match="8 cki periods"):
        datapath.clk_word_from_wave(t, ck, short, 0.7)
    # a run that ends before the word's fall: one rise after the start and no fall
    first = rises[rises > datapath.CW_T_START_S][0]
    cut = t < first + 0.3e-9
    held = np.where(t[cut] >= first, 0.7, 0.0)
    with pytest.raises(datapath.measure.MeasureError, match="0 falling edges"):
        datapath.clk_word_from_wave(t[cut], ck[cut], held, 0.7)
