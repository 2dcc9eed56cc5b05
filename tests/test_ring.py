"""Known answers for skacq.ring.measure_clock: synthetic clocks of set frequency, duty and phase."""
import numpy as np
import pytest

from skacq import ring
from skacq.ring import band_figures, find_code, measure_clock, relative_slope

VDD = 0.7


def square(t, f_hz, duty, delay_s, edge_s=15e-12):
    """A trapezoidal clock 0..VDD of frequency f_hz, high for duty of each period, its rising
    edge's midpoint at delay_s + k / f_hz, linear edges of edge_s (0-100 %)."""
    ph = np.mod((t - delay_s) * f_hz, 1.0) / f_hz  # time since the last rising midpoint (s)
    period = 1.0 / f_hz
    high = duty * period
    v = np.zeros_like(t)
    up = ph < edge_s / 2
    v[up] = 0.5 + ph[up] / edge_s
    flat = (ph >= edge_s / 2) & (ph < high - edge_s / 2)
    v[flat] = 1.0
    dn = (ph >= high - edge_s / 2) & (ph < high + edge_s / 2)
    v[dn] = 0.5 - (ph[dn] - high) / edge_s
    back = ph >= period - edge_s / 2
    v[back] = 0.5 + (ph[back] - period) / edge_s
    return VDD * v


def clocks(f_hz=4.1e9, duty=0.47, t0=37e-12, iq_s=62.5e-12 * 4e9 / 4.1e9, n=4000, t_stop=4e-9):
    # a non-uniform time grid, as ngspice's
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0.0, t_stop], rng.uniform(0, t_stop, n)]))
    T = 1 / f_hz
    return {"time": t, "v(cki)": square(t, f_hz, duty, t0),
            "v(ckib)": square(t, f_hz, 1 - duty, t0 + duty * T),
            "v(ckq)": square(t, f_hz, duty, t0 + iq_s),
            "v(ckqb)": square(t, f_hz, 1 - duty, t0 + iq_s + duty * T)}


def test_frequency_duty_and_iq_delay_of_a_known_clock():
    w = clocks(n=20000)
    m = measure_clock(w, vdd=VDD, t_settle_s=1e-9)
    assert m["f_hz"] == pytest.approx(4.1e9, rel=1e-3)
    assert m["duty"] == pytest.approx(0.47, abs=2e-3)
    assert m["duty_ckib"] == pytest.approx(0.53, abs=2e-3)
    assert m["delay_iq_s"] == pytest.approx(62.5e-12 * 4e9 / 4.1e9, abs=0.5e-12)
    assert m["iq_deg"] == pytest.approx(90.0, abs=0.5)
    # rising edges at t0 + k T after the settling time
    T = 1 / 4.1e9
    k = np.ceil((1e-9 - 37e-12) / T)
    assert m["rise_s"][0] == pytest.approx(37e-12 + k * T, abs=0.5e-12)
    # 20-80 % of a 15 ps linear edge is 9 ps
    assert m["rise_20_80_s"] == pytest.approx(9e-12, abs=1e-12)
    assert m["fall_20_80_s"] == pytest.approx(9e-12, abs=1e-12)


def test_a_lagging_quarter_and_a_leading_quarter_are_told_apart():
    T = 1 / 4e9
    lag = measure_clock(clocks(f_hz=4e9, duty=0.5, iq_s=0.25 * T, n=20000), vdd=VDD, t_settle_s=1e-9)
    ahead = measure_clock(clocks(f_hz=4e9, duty=0.5, iq_s=-0.25 * T, n=20000), vdd=VDD, t_settle_s=1e-9)
    assert lag["iq_deg"] == pytest.approx(90.0, abs=0.5)
    assert ahead["iq_deg"] == pytest.approx(270.0, abs=0.5)


def test_duty_above_and_below_half_in_both_orders():
    hi = measure_clock(clocks(duty=0.6, n=20000), vdd=VDD, t_settle_s=1e-9)
    lo = measure_clock(clocks(duty=0.4, n=20000), vdd=VDD, t_settle_s=1e-9)
    assert hi["duty"] == pytest.approx(0.6, abs=2e-3)
    assert lo["duty"] == pytest.approx(0.4, abs=2e-3)


def test_half_the_frequency_is_not_mistaken():
    m = measure_clock(clocks(f_hz=2e9, iq_s=125e-12, n=20000), vdd=VDD, t_settle_s=1e-9)
    assert m["f_hz"] == pytest.approx(2e9, rel=1e-3)


def test_crossings_before_settling_are_ignored():
    w = clocks(f_hz=4e9, n=20000)
    t = w["time"]
    early = t < 1e-9
    w["v(cki)"][early] = square(t[early], 9e9, 0.5, 0.0)  # a wrong start-up tone
    m = measure_clock(w, vdd=VDD, t_settle_s=1.05e-9)
    assert m["f_hz"] == pytest.approx(4e9, rel=1e-3)


def test_too_few_edges_fail():
    w = clocks(f_hz=4e9, t_stop=1.5e-9)
    with pytest.raises(ValueError, match="too few"):
        measure_clock(w, vdd=VDD, t_settle_s=1.0e-9)


def test_a_flat_or_empty_waveform_fails():
    t = np.linspace(0, 4e-9, 1000)
    with pytest.raises(ValueError):
        measure_clock({"time": t, "v(cki)": np.full_like(t, 0.7)}, vdd=VDD)
    with pytest.raises(ValueError):
        measure_clock({"time": np.array([]), "v(cki)": np.array([])}, vdd=VDD)
    with pytest.raises(ValueError):
        measure_clock({}, vdd=VDD)


def test_a_garbled_waveform_fails():
    w = clocks()
    w["v(cki)"] = w["v(cki)"][:-5]  # unequal lengths
    with pytest.raises(ValueError):
        measure_clock(w, vdd=VDD)
    w = clocks()
    w["v(cki)"][100] = np.nan
    with pytest.raises(ValueError):
        measure_clock(w, vdd=VDD)
    w = clocks()
    w["v(ckq)"] = np.zeros_like(w["time"])  # a dead ckq
    with pytest.raises(ValueError):
        measure_clock(w, vdd=VDD)


BANDS3 = {0: [1.6e9, 2.2e9, 2.8e9], 1: [2.3e9, 3.1e9, 3.9e9], 2: [3.0e9, 4.0e9, 5.0e9]}
"""Three bands with known figures: 1.6 to 5.0 GHz; band 0 and band 1 overlap by 0.5 GHz of band
0's 1.2 GHz (41.7 %), band 1 and band 2 by 0.9 GHz of band 1's 1.6 GHz (56.25 %)."""


def test_three_band_figures_are_the_ends_and_the_smaller_neighbouring_overlap():
    f = band_figures(BANDS3)
    assert f["fmin_ghz"] == pytest.approx(1.6)
    assert f["fmax_ghz"] == pytest.approx(5.0)
    assert f["overlap_pct"] == pytest.approx(100 * 0.5 / 1.2)


def test_the_smaller_neighbouring_overlap_is_picked_in_both_orders():
    # the same bands with the two overlaps swapped: band 1 and band 2 now overlap least
    swapped = {0: [1.6e9, 2.4e9, 3.2e9], 1: [2.3e9, 3.15e9, 4.0e9], 2: [3.6e9, 4.3e9, 5.0e9]}
    g = band_figures(swapped)
    # band 0 - band 1: 3.2 - 2.3 = 0.9 of 1.6 (56.25 %); band 1 - band 2: 4.0 - 3.6 = 0.4 of 1.4 (28.6 %)
    assert g["overlap_pct"] == pytest.approx(100 * 0.4 / 1.4)
    assert band_figures(BANDS3)["overlap_pct"] == pytest.approx(100 * 0.5 / 1.2)


def test_bands_are_ordered_by_frequency_not_by_their_number():
    # the band numbers shuffled: the neighbours are still 1.6-2.8 / 2.3-3.9 / 3.0-5.0 GHz, and
    # bands 0 and 2 of the shuffle (the lowest and the top) are not neighbours
    shuffled = {0: BANDS3[2], 1: BANDS3[0], 2: BANDS3[1]}
    assert band_figures(shuffled) == pytest.approx(band_figures(BANDS3))
    # the codes' order does not matter either (each band's range is its [min, max])
    assert band_figures({b: f[::-1] for b, f in BANDS3.items()}) == pytest.approx(band_figures(BANDS3))


def test_neighbours_that_do_not_overlap_give_zero():
    gap = {0: [1.6e9, 2.2e9], 1: [2.3e9, 3.4e9], 2: [3.3e9, 5.0e9]}
    assert band_figures(gap)["overlap_pct"] == 0.0


def test_band_figures_refuse_a_missing_band_or_a_garbled_frequency():
    with pytest.raises(ValueError):
        band_figures({0: BANDS3[0], 1: BANDS3[1]})                  # band 2 missing
    with pytest.raises(ValueError):
        band_figures({**BANDS3, 3: [5e9, 6e9]})                      # a band too many
    with pytest.raises(ValueError):
        band_figures({**BANDS3, 1: [2.3e9, float("nan"), 3.9e9]})
    with pytest.raises(ValueError):
        band_figures({**BANDS3, 2: [3.0e9]})                         # one frequency: no range
    with pytest.raises(ValueError):
        band_figures({**BANDS3, 2: [4.0e9, 4.0e9]})                  # no tuning range
    with pytest.raises(ValueError):
        band_figures({**BANDS3, 0: [-1.6e9, 2.8e9]})
    with pytest.raises(ValueError):
        band_figures([BANDS3[0], BANDS3[1], BANDS3[2]])


def _ring_like(band, code):
    """A known answer: band 0 from 1.6 to 2.8 GHz, band 1 from 2.3 to 3.9 GHz, band 2 from 3.2
    to 5.0 GHz, each slightly bowed."""
    x = code / 255
    lo, hi = ((1.6e9, 2.8e9), (2.3e9, 3.9e9), (3.2e9, 5.0e9))[band]
    return lo + (hi - lo) * (0.8 * x + 0.2 * x * x)


def _nearest(band, f):
    return min(range(256), key=lambda c: abs(_ring_like(band, c) - f))


def test_find_code_gives_the_nearest_code_in_the_top_band():
    calls = []
    band, code, f = find_code(f_target=4.0e9, runner=lambda b, c: calls.append((b, c)) or _ring_like(b, c))
    # 4 GHz lies in band 2 (3.2 to 5.0) alone
    assert band == 2
    assert code == _nearest(2, 4.0e9)
    assert f == pytest.approx(_ring_like(2, code))
    assert len(calls) <= 17 and len(set(calls)) == len(calls)


def test_find_code_at_other_targets_and_bands():
    # 1.8 GHz: band 0 alone; 3.5 GHz: bands 1 (middle 3.1) and 2 (middle 4.1), 0.4 and 0.6 GHz
    # from their middles; 2.5 GHz: bands 0 (middle 2.2) and 1 (middle 3.1), 0.3 and 0.6; 4.8: band 2
    for target, want_band in ((1.8e9, 0), (3.5e9, 1), (2.5e9, 0), (4.8e9, 2), (3.7e9, 2)):
        band, code, _ = find_code(f_target=target, runner=_ring_like)
        assert band == want_band, target
        assert code == _nearest(band, target)


def test_find_code_fails_on_a_ring_that_does_not_tune():
    with pytest.raises(RuntimeError):
        find_code(f_target=4e9, runner=lambda b, c: 4e9 - 1e6 * c)


def test_relative_slope_from_the_runs_either_side():
    seen = {(1, 50): 3.90e9, (1, 59): 4.00e9, (1, 64): 4.05e9, (0, 60): 3.0e9}
    assert relative_slope(seen, 1, 59) == pytest.approx((4.05e9 - 3.90e9) / 14 / 4.00e9)
    assert relative_slope(seen, 1, 64) == pytest.approx((4.05e9 - 4.00e9) / 5 / 4.05e9)
    with pytest.raises(ValueError):
        relative_slope(seen, 0, 60)  # one run only in band 0
    with pytest.raises(ValueError):
        relative_slope(seen, 1, 61)  # no run at the code itself


# ---- the ring table, its interpolation, the slice's clock loads ----

from skacq.ring import (CLOCKS, band_table, charge_per_cycle, clock_path_deck, code_near, pchip,
                        sense_slice, start_ic, table_from_runs)


def test_pchip_reproduces_a_straight_line_and_passes_through_its_points():
    x = [0, 64, 160, 255]
    y = [3.0, 3.64, 4.6, 5.55]            # 3 + 0.01 x
    xi = np.arange(256)
    assert pchip(x, y, xi) == pytest.approx(3.0 + 0.01 * xi, abs=1e-12)
    assert pchip(x, [1.0, 2.0, 7.0, 7.5], x) == pytest.approx([1.0, 2.0, 7.0, 7.5])


def test_pchip_of_a_known_concave_curve_is_close_and_stays_monotonic():
    # a ring-like law f = 3.7 (1 + 0.0016 c)^0.73: four points give it to 0.02 %
    f = lambda c: 3.7e9 * (1 + 0.0016 * np.asarray(c, float)) ** 0.73
    x = [0, 64, 160, 255]
    got = pchip(x, f(x), np.arange(256))
    assert np.max(np.abs(got / f(np.arange(256)) - 1)) < 2e-4
    assert np.all(np.diff(got) > 0)
    # a step in the data does not overshoot (monotone): values stay within each interval's ends
    z = pchip([0, 1, 2, 3], [0.0, 0.0, 1.0, 1.0], np.linspace(0, 3, 301))
    assert z.min() >= 0.0 and z.max() <= 1.0 and np.all(np.diff(z) >= -1e-15)


def test_pchip_refuses_points_outside_or_unordered():
    with pytest.raises(ValueError):
        pchip([0, 1, 2], [0, 1, 2], [2.5])
    with pytest.raises(ValueError):
        pchip([0, 2, 1], [0, 1, 2], [1.0])
    with pytest.raises(ValueError):
        pchip([0, 1, 2], [0, np.nan, 2], [1.0])


def test_band_table_has_every_code_and_fails_on_an_incomplete_or_garbled_band():
    codes = (0, 64, 160, 255)
    f = [3.7e9, 4.0e9, 4.4e9, 4.8e9]
    tab = band_table(codes, f)
    assert tab.shape == (256,)
    assert tab[[0, 64, 160, 255]] == pytest.approx(f)
    assert np.all(np.diff(tab) > 0)
    with pytest.raises(ValueError):
        band_table((0, 64, 160), f[:3])          # no run at code 255
    with pytest.raises(ValueError):
        band_table(codes, [3.7e9, 4.0e9, np.nan, 4.8e9])     # no clock at a run called regular
    with pytest.raises(ValueError):
        band_table(codes, [3.7e9, 4.0e9, -4.4e9, 4.8e9])
    with pytest.raises(ValueError):
        band_table(codes, f[:3])


def test_a_band_that_falls_is_taken_as_it_is():
    codes = (0, 64, 160, 255)
    f = [3.7e9, 4.1e9, 4.0e9, 4.8e9]                          # falls from 64 to 160
    tab, ok = ring.band_clock(codes, f)
    assert tab[[0, 64, 160, 255]] == pytest.approx(f) and ok.all()
    assert tab[100] < tab[64] and tab.min() >= 3.7e9 and tab.max() <= 4.8e9
    down = band_table(codes, f[::-1])                        # a whole band falling with the code
    assert down[0] == pytest.approx(4.8e9) and down[255] == pytest.approx(3.7e9)


def test_a_code_with_no_regular_clock_and_the_codes_beside_it_are_marked():
    codes = (0, 100, 180, 255)
    # code 0 irregular (its mean 1.956 GHz above code 100's 0.896: the slip's at ff), 100 to 255 regular
    tab, ok = ring.band_clock(codes, [1.956e9, 0.896e9, 1.2e9, 1.4e9], [False, True, True, True])
    assert not ok[:100].any() and ok[100:].all()
    assert tab[0] == pytest.approx(1.956e9) and tab[100] == pytest.approx(0.896e9)
    # a run with no clock at all in the middle: the codes between its regular neighbours are marked
    tab, ok = ring.band_clock(codes, [2e9, np.nan, 3e9, 3.5e9], [True, False, True, True])
    assert ok[0] and not ok[1:180].any() and ok[180:].all()
    assert tab[100] == pytest.approx(pchip([0, 180, 255], [2e9, 3e9, 3.5e9], [100])[0])
    # no clock at any run: 0 at every code
    tab, ok = ring.band_clock(codes, [np.nan] * 4, [False] * 4)
    assert not ok.any() and not tab.any()
    # only the first run regular: its code alone
    tab, ok = ring.band_clock(codes, [2e9, np.nan, np.nan, np.nan], [True, False, False, False])
    assert ok.sum() == 1 and ok[0] and np.all(tab == 2e9)


def _run(f, duty=0.503, iq=62e-12):
    return {"f_hz": f, "duty": duty, "duty_ckib": duty + 0.001, "duty_ckq": duty + 0.002,
            "duty_ckqb": duty + 0.003, "delay_iq_s": iq}


def test_table_from_runs_takes_duty_and_iq_from_the_run_nearest_4_ghz():
    f0 = {0: 1.7e9, 64: 1.95e9, 160: 2.4e9, 255: 2.9e9}
    f1 = {0: 2.3e9, 64: 2.6e9, 160: 3.2e9, 255: 3.96e9}
    f2 = {0: 3.2e9, 64: 3.6e9, 160: 4.03e9, 255: 5.0e9}
    runs = {(0, c): _run(f, iq=70e-12) for c, f in f0.items()}
    runs.update({(1, c): _run(f, iq=70e-12) for c, f in f1.items()})
    runs.update({(2, c): _run(f, iq=70e-12) for c, f in f2.items()})
    runs[(2, 160)] = _run(f2[160], duty=0.48, iq=61e-12)     # 4.03 GHz: the nearest in band 2, the band of 4 GHz
    t = table_from_runs(runs)
    assert t["f_hz"].shape == (3, 256)
    assert t["f_hz"][2, 160] == pytest.approx(4.03e9) and t["f_hz"][0, 255] == pytest.approx(2.9e9)
    assert t["f_hz"][1, 64] == pytest.approx(2.6e9)
    assert t["point"] == (2, 160)
    assert t["iq_s"] == pytest.approx(61e-12)
    assert t["duty"] == pytest.approx({"cki": 0.48, "ckib": 0.481, "ckq": 0.482, "ckqb": 0.483})
    assert t["codes"] == (0, 64, 160, 255)
    # a run nearer 4 GHz in a band that does not hold 4 GHz is not taken: band 1's top at 3.99
    runs[(1, 255)] = _run(3.99e9, duty=0.40, iq=50e-12)
    t = table_from_runs(runs)
    assert t["point"] == (2, 160) and t["iq_s"] == pytest.approx(61e-12)


def test_table_from_runs_fails_on_missing_band_or_unequal_codes():
    runs = {(b, c): _run(2e9 + b * 7e8 + c * 4e6) for b in (0, 1) for c in (0, 128, 255)}
    with pytest.raises(ValueError):
        table_from_runs(runs)                                   # band 2 missing
    runs.update({(2, c): _run(3.4e9 + c * 4e6) for c in (0, 100, 255)})
    with pytest.raises(ValueError):
        table_from_runs(runs)                                   # band 2 run at other codes
    bad = {(b, c): _run(2e9 + b * 7e8 + c * 4e6) for b in (0, 1, 2) for c in (0, 128, 255)}
    del bad[(2, 128)]["delay_iq_s"]
    bad[(2, 128)]["f_hz"] = 4.0e9
    with pytest.raises(ValueError):
        table_from_runs(bad)


def test_code_near_picks_the_band_with_room_and_the_local_step():
    c = np.arange(256)
    f = np.vstack([1.7e9 * (1 + 0.0028 * c), 2.4e9 * (1 + 0.0024 * c), 3.1e9 * (1 + 0.0024 * c)])
    # band 1 runs from 2.4 to 3.87 GHz, band 2 from 3.1 to 5.0 GHz: 3.8 GHz is 1.8 % under band
    # 1's top and 22.6 % over band 2's bottom, so band 2 has the room
    band, code, step = code_near(f, 3.8e9)
    assert band == 2
    assert code == int(np.argmin(np.abs(f[2] - 3.8e9)))
    assert step == pytest.approx(0.0024 * 3.1e9 / f[2, code], rel=1e-9)
    # 3.1 GHz: band 1 (29 % over its bottom, 20 % under its top) against band 2's bottom
    assert code_near(f, 3.1e9)[0] == 1
    # 2.0 GHz: band 0 alone (band 1 starts at 2.4)
    assert code_near(f, 2.0e9)[0] == 0
    # the same table with the bands in the other order gives the other band numbers
    assert code_near(f[::-1], 3.8e9)[0] == 0
    with pytest.raises(ValueError):
        code_near(f[:, :100], 4e9)
    with pytest.raises(ValueError):
        code_near(f[:2], 4e9)                                   # two bands: not this ring's table
    bad = f.copy()
    bad[1, 7] = np.nan
    with pytest.raises(ValueError):
        code_near(bad, 4e9)


def test_charge_per_cycle_of_a_known_capacitor_and_of_the_reverse_current():
    # a capacitor of 12 fF charged to 0.7 V once a cycle: i = C dv/dt on a trapezoidal clock
    f = 4e9
    t = np.linspace(0, 4e-9, 40001)
    v = square(t, f, 0.5, 50e-12, edge_s=20e-12)
    i = 12e-15 * np.gradient(v, t)
    edges = 50e-12 - 10e-12 + np.arange(16) / f        # just before each rising edge
    assert charge_per_cycle(t, i, edges) == pytest.approx(12e-15 * VDD, rel=1e-3)
    # only the positive part counts: the whole |i| would read 2 C vdd; a capacitor returns on its
    # falling edge what it took on its rising one, so the reversed current reads the same C vdd
    assert charge_per_cycle(t, -i, edges) == pytest.approx(12e-15 * VDD, rel=1e-3)
    assert charge_per_cycle(t, 2 * i, edges) == pytest.approx(24e-15 * VDD, rel=1e-3)


def test_charge_per_cycle_fails_on_a_garbled_waveform():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        charge_per_cycle(t, np.zeros(99), [0.1e-9, 0.5e-9])
    with pytest.raises(ValueError):
        charge_per_cycle(t, np.zeros(100), [0.5e-9])
    i = np.zeros(100)
    i[3] = np.nan
    with pytest.raises(ValueError):
        charge_per_cycle(t, i, [0.1e-9, 0.5e-9])


SLICE = """* a slice
.subckt rx_slice padp padn iref vdd vss
Xring vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n vdd vss ring
Xbi p1p p1n cki vdd vss clk_buf
Xbib p1n p1p ckib
+ vdd vss clk_buf
Xbq p3p p3n ckq vdd vss clk_buf
Xbqb p3n p3p ckqb vdd vss clk_buf
Xsd0 slp sln cki d0 d0b vdd vss sampler
.ends rx_slice
"""


def test_sense_slice_puts_a_zero_volt_source_between_each_buffer_and_its_clock():
    out = sense_slice(SLICE)
    assert ".subckt rx_slice_sense padp padn iref vdd vss" in out
    assert ".ends rx_slice_sense" in out
    for ck, inp in (("cki", "p1p p1n"), ("ckib", "p1n p1p"), ("ckq", "p3p p3n"), ("ckqb", "p3n p3p")):
        assert f"{inp} {ck}_drv vdd vss clk_buf" in out
        assert f"Vs_{ck} {ck}_drv {ck} 0" in out
    # the loads stay on the clock itself
    assert "Xsd0 slp sln cki d0 d0b vdd vss sampler" in out


def test_sense_slice_fails_without_its_four_buffers():
    with pytest.raises(ValueError):
        sense_slice(SLICE.replace("Xbqb p3n p3p ckqb vdd vss clk_buf\n", ""))
    with pytest.raises(ValueError):
        sense_slice(SLICE.replace("rx_slice", "other"))


def test_start_ic_holds_stages_1_and_3_only_when_asked():
    held = start_ic(0.7, 0.4712)
    assert held == (".ic v(p2p)=0.650 v(p2n)=0.450 v(p1p)=0.4712 v(p1n)=0.4712"
                    " v(p3p)=0.4712 v(p3n)=0.4712")
    assert start_ic(0.665, None, "xs.") == ".ic v(xs.p2p)=0.615 v(xs.p2n)=0.415"


def test_clock_path_deck_puts_each_clock_load_on_its_clock_and_refuses_a_bad_one(monkeypatch):
    monkeypatch.setattr("skacq.spice.header", lambda corner=None: "* header\n")
    monkeypatch.setattr("skacq.spice.netlist_lines", lambda cells=None: "* cells\n")
    monkeypatch.setattr("skacq.ring._corner_vdd", lambda corner=None: 0.7)
    loads = {"cki": 11e-15, "ckib": 12e-15, "ckq": 13e-15, "ckqb": 14e-15}
    deck = clock_path_deck(1, 57, 3e-9, None, cm=0.47, loads=loads)
    for ck, c in loads.items():
        assert f"CL{ck} {ck} 0 {c:g}" in deck
    assert "v(p1p)=0.4700" in deck and "Vband0 band0 0 {vdd}" in deck and "Vband1 band1 0 {0}" in deck
    assert "Xring vbn vbp band0 band1 p1p" in deck
    top = clock_path_deck(2, 57, 3e-9, None, cm=0.47, loads=loads)
    assert "Vband0 band0 0 {0}" in top and "Vband1 band1 0 {vdd}" in top
    low = clock_path_deck(0, 57, 3e-9, None, cm=0.47, loads=loads)
    assert "Vband0 band0 0 {0}" in low and "Vband1 band1 0 {0}" in low
    assert "Vc0 code0 0 {vdd}" in deck and "Vc1 code1 0 {0}" in deck
    op = clock_path_deck(0, 0, 0, None)
    assert "\nop\n" in op and ".ic" not in op and "tran" not in op
    with pytest.raises(ValueError):
        clock_path_deck(1, 57, 3e-9, None, loads={"cki": 1e-15})
    with pytest.raises(ValueError):
        clock_path_deck(1, 256, 3e-9, None)
    with pytest.raises(ValueError):
        clock_path_deck(3, 0, 3e-9, None)           # the logic never drives band 3
    with pytest.raises(ValueError):
        clock_path_deck(-1, 0, 3e-9, None)


def test_clock_path_deck_takes_other_subcircuits_for_its_parts(monkeypatch):
    monkeypatch.setattr("skacq.spice.header", lambda corner=None: "* header\n")
    monkeypatch.setattr("skacq.spice.netlist_lines", lambda cells=None: "* cells\n")
    monkeypatch.setattr("skacq.ring._corner_vdd", lambda corner=None: 0.7)
    names = {"bias_gen": "bias_gen_s3", "idac": "idac_s3", "ring": "ring_s3"}
    defs = ".subckt ring_s3 a b\n.ends ring_s3\n"
    for t in (3e-9, 0):
        deck = clock_path_deck(2, 255, t, None, cm=0.47 if t else None, subckts=names, defs=defs)
        lines = deck.splitlines()
        assert next(l for l in lines if l.startswith("Xbias")).split()[-1] == "bias_gen_s3"
        assert next(l for l in lines if l.startswith("Xdac")).split()[-1] == "idac_s3"
        assert next(l for l in lines if l.startswith("Xring")).split()[-1] == "ring_s3"
        bufs = [l for l in lines if l.split()[:1] in (["Xbi"], ["Xbib"], ["Xbq"], ["Xbqb"])]
        assert len(bufs) == 4 and all(l.split()[-1] == "clk_buf" for l in bufs)    # clk_buf as it is
        assert ".subckt ring_s3 a b" in deck and deck.index(".subckt ring_s3") < deck.index("Xring")
    plain = clock_path_deck(2, 255, 3e-9, None, cm=0.47)
    assert next(l for l in plain.splitlines() if l.startswith("Xring")).split()[-1] == "ring"
    with pytest.raises(ValueError, match="none of"):
        clock_path_deck(2, 255, 3e-9, None, subckts={"sampler": "x"})


def test_table_of_a_known_ring_matches_it_at_every_code():
    # the ring-like law of _ring_like, sampled at the table's codes, gives it back within 0.05 %
    def runner(band, code):
        return {**_run(_ring_like(band, code)), "idd_a": 5e-4}
    t = __import__("skacq.ring", fromlist=["table"]).table(None, "unused", workers=1, runner=runner)
    want = np.array([[_ring_like(b, c) for c in range(256)] for b in (0, 1, 2)])
    assert t["f_hz"].shape == (3, 256)
    assert np.max(np.abs(t["f_hz"] / want - 1)) < 5e-4
    # 4 GHz lies in band 2 alone (band 1 ends at 3.9 GHz); of band 2's runs code 100 (3.82 GHz) is
    # the nearest (code 180: 4.40 GHz), though band 1's code 255 is nearer still
    assert t["point"] == (2, 100)
    assert set(t["duty"]) == set(CLOCKS) and t["idd_a"][(0, 0)] == 5e-4


def test_table_takes_a_band_that_falls_and_says_so(capsys):
    def runner(band, code):
        return _run(4.0e9 - 1e6 * code if band == 1 else 2.5e9 + band * 1e9 + 1e6 * code)
    t = ring.table(None, "unused", workers=1, runner=runner)
    assert t["f_hz"][1, 0] == pytest.approx(4.0e9) and t["f_hz"][1, 255] == pytest.approx(3.745e9)
    assert t["regular"].all()
    assert "band 1 does not rise with the code" in capsys.readouterr().err


def test_table_keeps_a_code_with_no_regular_clock_and_takes_duty_from_a_regular_run(capsys):
    def runner(band, code):
        if band == 2 and code == 100:                          # nearest 4 GHz, but irregular
            return dict(_run(4.0e9, duty=0.3, iq=40e-12), period_spread=0.8, regular=False)
        if band == 0 and code == 0:                            # a ring that does not oscillate
            return dict(ring.no_clock_run("too few rising edges"), idd_a=1e-4)
        return dict(_run(2.0e9 + band * 1e9 + 4e6 * code), period_spread=1e-4, regular=True)
    t = ring.table(None, "unused", workers=1, runner=runner)
    assert t["regular"][2, 0] and not t["regular"][2, 1:180].any() and t["regular"][2, 180:].all()
    assert not t["regular"][0, :100].any() and t["regular"][0, 100:].all()
    assert t["f_hz"][0, 0] == pytest.approx(t["f_hz"][0, 100])             # held flat to the first clock
    assert t["point"] != (2, 100) and t["duty"]["cki"] == pytest.approx(0.503)
    err = capsys.readouterr().err
    assert "band 2 code 100 has no regular clock: periods spread by 80.0 %" in err
    assert "band 0 code 0 has no regular clock: too few rising edges" in err


def test_table_with_no_regular_clock_anywhere_fails_as_no_regular_clock():
    with pytest.raises(ring.NoRegularClock):
        ring.table(None, "unused", workers=1, runner=lambda b, c: dict(_run(2e9), regular=False, period_spread=0.5))


def _square(f_hz, t_stop, vdd=0.7, dt=1e-12):
    t = np.arange(0.0, t_stop, dt)
    v = np.where((t * f_hz) % 1.0 < 0.5, vdd, 0.0)
    return {"time": t, "v(cki)": v}


def test_a_clock_run_with_too_few_edges_is_run_again_longer_until_it_has_them(monkeypatch, tmp_path):
    """A ring at 0.8 GHz in a 3 ns run (1 edge after settling) is measured in a 4x longer one."""
    stops = []
    monkeypatch.setattr(ring, "balanced_cm", lambda *a, **k: 0.4)
    monkeypatch.setattr(ring, "clock_path_deck", lambda band, code, t_stop, *a, **k: stops.append(t_stop) or "deck")
    monkeypatch.setattr(ring.spice, "run", lambda *a, **k: "iavg = -1e-4\niring = -2e-4\nibuf = -1e-4\n")
    monkeypatch.setattr(ring.spice, "read_wrdata", lambda path: _square(0.8e9, stops[-1]))
    m = ring.run_clock(0, 0, tmp_path, "tt", t_stop_s=3e-9)
    assert stops == [pytest.approx(3e-9), pytest.approx(1.5e-9 + 4 * 1.5e-9)]
    assert m["f_hz"] == pytest.approx(0.8e9, rel=1e-3)


def _ring_that_never_oscillates(monkeypatch) -> list:
    """run_clock's simulations stubbed with a cki that stays at 0 V for the whole of each run; returns
    the list that collects each run's stop time."""
    stops = []
    monkeypatch.setattr(ring, "balanced_cm", lambda *a, **k: 0.4)
    monkeypatch.setattr(ring, "clock_path_deck", lambda band, code, t_stop, *a, **k: stops.append(t_stop) or "deck")
    monkeypatch.setattr(ring.spice, "run", lambda *a, **k: "iavg = -1e-4\niring = -2e-4\nibuf = -1e-4\n")
    monkeypatch.setattr(ring.spice, "read_wrdata",
                        lambda path: {"time": np.arange(0, stops[-1], 1e-12), "v(cki)": np.zeros(int(round(stops[-1] / 1e-12)))})
    return stops


def test_a_clock_that_never_oscillates_is_a_run_with_no_clock_where_the_caller_takes_one(monkeypatch, tmp_path, capsys):
    stops = _ring_that_never_oscillates(monkeypatch)
    m = ring.run_clock(0, 0, tmp_path, "tt", t_stop_s=3e-9, no_clock_ok=True)
    assert m["regular"] is False and np.isnan(m["f_hz"]) and "too few rising edges" in m["no_clock"]
    assert m["idd_a"] == pytest.approx(4e-4) and len(stops) == ring.LONGER_RUNS + 1
    assert "no clock at this code" in capsys.readouterr().err


def test_an_irregular_clock_is_measured_and_marked_and_a_regular_one_is_not():
    t = np.arange(0.0, 8e-9, 0.5e-12)
    rises = np.concatenate([[1.6e-9], 1.6e-9 + np.cumsum([254e-12, 797e-12, 300e-12, 700e-12, 260e-12,
                                                          790e-12, 280e-12, 650e-12])])
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + 120e-12)] = VDD
    m = ring.measure_clock({"time": t, "v(cki)": v}, vdd=VDD)
    assert m["regular"] is False and m["period_spread"] > 1.0
    assert m["f_hz"] == pytest.approx(1 / np.mean(np.diff(rises)), rel=1e-3)
    tg = np.arange(0.0, 4e-9, 1e-12)
    good = ring.measure_clock({"time": tg, "v(cki)": VDD / 2 * (1 + np.sin(2 * np.pi * 4e9 * tg))}, vdd=VDD)
    assert good["regular"] is True and good["period_spread"] < 1e-3
    assert good["f_hz"] == pytest.approx(4e9, rel=1e-4)


def test_a_clock_that_never_oscillates_still_fails_after_the_longer_runs(monkeypatch, tmp_path):
    stops = _ring_that_never_oscillates(monkeypatch)
    with pytest.raises(ring.TooFewEdges):
        ring.run_clock(0, 0, tmp_path, "tt", t_stop_s=3e-9)
    assert len(stops) == ring.LONGER_RUNS + 1


# ---- the bench reference and its tolerance


def _iref_line(lines):
    (line,) = [l for l in lines if l.startswith("Iref ")]
    return line


def test_the_bench_reference_is_20_uA_unless_a_run_scales_it(monkeypatch):
    monkeypatch.delenv(ring.IREF_SCALE_ENV, raising=False)
    assert _iref_line(ring.reference_source("iref")) == "Iref vdd iref 2e-05"
    for scale, want in (("0.95", "Iref vdd iref 1.9e-05"), ("1.05", "Iref vdd iref 2.1e-05")):
        monkeypatch.setenv(ring.IREF_SCALE_ENV, scale)
        lines = ring.reference_source("iref")
        assert _iref_line(lines) == want and "Rref vdd iref 1e+06" in lines
        assert ring.iref_a() == pytest.approx(float(scale) * 20e-6, rel=1e-12)
    monkeypatch.setenv(ring.IREF_SCALE_ENV, "0.95")
    assert "1.9e-05" in ring.clock_path_deck(2, 0, corner="tt")


@pytest.mark.parametrize("bad", ["x", "nan", "95", "0.3", "19e-6"])
def test_a_garbled_or_unlikely_reference_scale_fails(monkeypatch, bad):
    monkeypatch.setenv(ring.IREF_SCALE_ENV, bad)
    with pytest.raises(ValueError):
        ring.reference_source("iref")


def test_the_ring_bench_leaves_a_code_with_no_clock_out_and_its_band_has_no_overlap(capsys):
    full = {0: [1.7e9, 2.9e9], 1: [2.3e9, 3.96e9], 2: [3.2e9, 5.0e9]}
    assert ring.clocked_band_figures(full) == band_figures(full)
    f = ring.clocked_band_figures({0: [2.9e9], 1: [2.3e9, 3.96e9], 2: [3.2e9, 5.0e9]})   # band 0 code 0 left out
    assert f == {"fmin_ghz": pytest.approx(2.3), "fmax_ghz": pytest.approx(5.0), "overlap_pct": 0.0}
    assert "band 0: 1 regular clock(s)" in capsys.readouterr().err
    assert ring.clocked_band_figures({0: [], 1: [], 2: []}) == {"fmax_ghz": 0.0, "overlap_pct": 0.0}
    with pytest.raises(ValueError):
        ring.clocked_band_figures({0: [np.nan], 1: [], 2: []})
