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
    need |= set(datapath.WORD_HELD) | set(datapath.FF_NODES)
    assert {c for c, _ in datapath.FF_NODES.values()} <= {"cki", "ckib"}
    assert {e for _, e in datapath.FF_NODES.values()} == {"rise", "fall"}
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


# ---------------------------------------------------------------------------------------------
# The bench at another rate, and the held levels of its dynamic nodes

def _pwl(text, head):
    """The (t in ps, V) points of the PWL source whose line starts with head, continuations joined."""
    m = re.search(r"^" + re.escape(head) + r" PWL\((.*?)\)\s*$", text, re.S | re.M)
    words = m.group(1).replace("+", " ").split()
    return np.array([(float(words[i][:-1]), float(words[i + 1])) for i in range(0, len(words), 2)])


def _pulse(text, name):
    """(v1, v2, delay, rise, fall, width, period) of a PULSE source line, times in ps."""
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    a = re.search(r"PULSE\((.*)\)", line).group(1).split()
    return a[:2] + [float(x.rstrip("p")) for x in a[2:]]


def test_the_rate_generator_at_8_gbps_gives_the_committed_deck_sources():
    text = datapath.DECK.read_text()
    assert [l for l in text.splitlines() if l.startswith("Vck")] == datapath.clock_source_lines(8)
    bits = datapath.prbs.prbs7(datapath.BITS)
    for head, inv in (("Vip inp0 0", False), ("Vin inn0 0", True)):
        got = np.array([(t * 1e12, v) for t, v in datapath.data_points(bits, 8, invert=inv)])
        want = _pwl(text, head)
        assert got.shape == want.shape and np.abs(got - want).max() < 0.006
    assert datapath.deck_at_rate(text, 8.0) == text
    assert ".tran 1p 20450p 0 1p uic" in datapath.deck("tt") and "PULSE(0 {vdd} 200.00p 15p 15p 110p 250p)" in datapath.deck("tt")


def test_at_4_gbps_the_clocks_run_at_2_ghz_in_quadrature_and_each_bit_is_250_ps_centred_on_its_edge():
    text = datapath.deck_at_rate(datapath.DECK.read_text(), 4)
    ki, kib, kq, kqb = (_pulse(text, n) for n in ("Vcki", "Vckib", "Vckq", "Vckqb"))
    assert ki[:2] == ["0", "{vdd}"] and kib[:2] == ["{vdd}", "0"] and kq[:2] == ["0", "{vdd}"]
    for k in (ki, kib, kq, kqb):
        assert k[6] == 500 and k[3] == k[4] == 15 and k[5] + k[3] == 250      # 2 GHz, half high
    assert ki[2] == kib[2] == 200 and kq[2] == kqb[2] == 325                   # q a quarter period late
    pts = _pwl(text, "Vip inp0 0")
    mids = (pts[1::2, 0] + pts[2::2, 0]) / 2                                  # ramp centres: bit boundaries
    k = (mids - (213 - 125)) / 250
    assert np.abs(k - np.round(k)).max() < 1e-6 and mids[0] == pytest.approx(213 + 5.5 * 250)  # bit 6 starts
    assert np.allclose(pts[1::2, 0] + 30, pts[2::2, 0])                       # 30 ps transitions
    inn = _pwl(text, "Vin inn0 0")
    assert np.allclose(inn[:, 0], pts[:, 0]) and np.allclose(inn[:, 1] + pts[:, 1], 0.94)
    assert ".tran 1p 40700p 0 1p uic" in text and "from=3800p to=40500p" in text
    # the clock-charge windows each hold one rising edge of their clock, 17.5 ps after the window opens
    for q, ck_rise in (("q_xi", 207.5 + 2 * 500), ("q_xib", 207.5 + 250 + 2 * 500)):
        m = re.search(rf"meas tran {q} integ \S+ from=([\d.]+)p to=([\d.]+)p", text)
        assert float(m.group(1)) == pytest.approx(ck_rise - 17.5) and float(m.group(2)) == pytest.approx(ck_rise + 82.5)
    assert datapath.t_startup(4) == pytest.approx(9e-9) and datapath.t_startup(8) == datapath.T_STARTUP
    assert datapath.deck("tt", stop_s=9e-9, rate_gbps=4).count(".tran 1p 9000p 0 1p uic") == 1


def test_a_rate_outside_the_mode_or_garbled_or_a_deck_without_its_sources_fails():
    for bad in (2, 3.99, 8.01, 16, float("nan"), "x", None):
        with pytest.raises(ValueError):
            datapath.check_rate(bad)
    assert datapath.main(["--rate", "2", "--corner", "tt"]) == 2
    text = datapath.DECK.read_text()
    no_q = "\n".join(l for l in text.splitlines() if not l.startswith("Vckq "))
    with pytest.raises(datapath.spice.SpiceError, match="Vckq"):
        datapath.deck_at_rate(no_q, 4)
    with pytest.raises(datapath.spice.SpiceError, match="20450p"):
        datapath.deck_at_rate(text.replace("20450p", "20000p"), 4)
    with pytest.raises(ValueError):
        datapath.data_points([1, 0, 2, 1], 4)


def _held(droops, rises, vdd=0.7, period=1e-9, dt=1e-12):
    """A dynamic node: hold k runs from close k (k periods + 0.2 ns) to open k (0.9 ns later), high
    drooping droops[k] V linearly (or low rising rises[k] V) when the k-th entry is given; between
    holds it is driven and swings through mid-rail to its next level. Returns t, v, close, open."""
    n = len(droops)
    t = np.arange(0, (n + 1) * period, dt)
    v = np.zeros_like(t)
    close = 0.2e-9 + period * np.arange(n)
    open_ = close + 0.9e-9
    start = [vdd if d is not None else 0.0 for d in droops]
    end = [vdd - d if d is not None else r for d, r in zip(droops, rises)]
    for k in range(n):
        x = (t - close[k]) / (open_[k] - close[k])
        inside = (t >= close[k]) & (t <= open_[k])
        v[inside] = start[k] + (end[k] - start[k]) * x[inside]
        nxt = close[k + 1] if k + 1 < n else t[-1] + dt
        drive = (t > open_[k]) & (t < nxt)
        y = (t[drive] - open_[k]) / (nxt - open_[k])
        line = end[k] + ((start[k + 1] if k + 1 < n else end[k]) - end[k]) * y
        v[drive] = line + (vdd / 2 - line) * np.sin(np.pi * y)           # through mid-rail, continuous
    v[t < close[0]] = start[0]
    return t, v, close, open_


def test_the_held_extremes_of_a_known_droop_are_its_end_levels_in_either_order():
    for droops, rises in (([0.040, None, 0.025, None], [None, 0.015, None, 0.008]),
                          ([0.025, None, 0.040, None], [None, 0.008, None, 0.015])):
        t, v, c, o = _held(droops, rises)
        hi, lo = datapath.held_extremes(t, v, c, o, 0.7)
        assert hi == pytest.approx(0.7 - 0.040, abs=0.3e-3)
        assert lo == pytest.approx(0.015, abs=0.3e-3)
    # a droop twice as large reads twice as large
    t, v, c, o = _held([0.080, None], [None, 0.015])
    assert 0.7 - datapath.held_extremes(t, v, c, o, 0.7)[0] == pytest.approx(0.080, abs=0.3e-3)
    # the edges swapped: the "holds" are the driven stretches, which swing through mid-rail
    t, v, c, o = _held([0.040, None, 0.025, None], [None, 0.015, None, 0.008])
    hi, lo = datapath.held_extremes(t, v, o, c, 0.7)
    assert not (hi == pytest.approx(0.66, abs=0.05)) and not (lo == pytest.approx(0.015, abs=0.05))
    # only highs held: the lows are NaN
    t, v, c, o = _held([0.040, 0.010], [None, None])
    hi, lo = datapath.held_extremes(t, v, c, o, 0.7)
    assert hi == pytest.approx(0.66, abs=0.3e-3) and np.isnan(lo)


def test_held_extremes_of_a_garbled_or_missing_node_or_without_a_whole_hold_fails():
    t, v, c, o = _held([0.040, None], [None, 0.015])
    bad = v.copy()
    bad[100] = np.nan
    for args in ((t, bad, c, o, 0.7), (t, v[:-3], c, o, 0.7), (t, v, c, o, 0.0), (t, v, [np.nan], o, 0.7),
                 (t, v, c, o - 5e-9, 0.7), (t, v, c + 5e-9, o + 5e-9, 0.7), (t, None, c, o, 0.7)):
        with pytest.raises(datapath.measure.MeasureError):
            datapath.held_extremes(*args)


def test_the_worst_of_several_nodes_takes_highs_and_lows_from_every_node_in_either_order():
    for pairs in ([(0.70, float("nan")), (0.66, 0.02), (float("nan"), 0.05)],
                  [(float("nan"), 0.05), (0.66, 0.02), (0.70, float("nan"))]):
        assert datapath._worst(iter(pairs)) == (0.66, 0.05)      # a generator, as figures gives it
    hi, lo = datapath._worst([(0.7, float("nan"))])
    assert hi == 0.7 and np.isnan(lo)
