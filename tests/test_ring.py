"""Known answers for skacq.ring.measure_clock: synthetic clocks of set frequency, duty and phase."""
import numpy as np
import pytest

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


def test_band_figures_in_both_orders():
    a = {0: [3.2e9, 3.7e9, 4.1e9], 1: [3.9e9, 4.4e9, 4.8e9]}
    f = band_figures(a)
    assert f["fmin_ghz"] == pytest.approx(3.2)
    assert f["fmax_ghz"] == pytest.approx(4.8)
    assert f["overlap_pct"] == pytest.approx(100 * 0.2 / 0.9)
    b = band_figures({0: a[1], 1: a[0]})
    assert b == pytest.approx(f)
    assert band_figures({0: [3e9, 3.5e9], 1: [3.6e9, 4.5e9]})["overlap_pct"] == 0.0


def _ring_like(band, code):
    """A known answer: band 0 from 3.0 to 4.2 GHz, band 1 from 3.6 to 4.9 GHz, slightly bowed."""
    x = code / 255
    lo, hi = (3.0e9, 4.2e9) if band == 0 else (3.6e9, 4.9e9)
    return lo + (hi - lo) * (0.8 * x + 0.2 * x * x)


def _nearest(band, f):
    return min(range(256), key=lambda c: abs(_ring_like(band, c) - f))


def test_find_code_gives_the_nearest_code_in_the_middle_band():
    calls = []
    band, code, f = find_code(f_target=4.0e9, runner=lambda b, c: calls.append((b, c)) or _ring_like(b, c))
    # 4 GHz sits nearer the middle of band 1 (3.6 to 4.9) than of band 0 (3.0 to 4.2)
    assert band == 1
    assert code == _nearest(1, 4.0e9)
    assert f == pytest.approx(_ring_like(1, code))
    assert len(calls) <= 14 and len(set(calls)) == len(calls)


def test_find_code_at_other_targets_and_bands():
    # 3.9 GHz: 0.30 GHz from band 0's middle, 0.35 GHz from band 1's; 4.1 GHz: 0.50 and 0.15
    for target, want_band in ((3.2e9, 0), (4.7e9, 1), (3.9e9, 0), (4.1e9, 1)):
        band, code, _ = find_code(f_target=target, runner=_ring_like)
        assert band == want_band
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
