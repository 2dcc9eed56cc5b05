"""Known answers and garbled inputs for the block checks at the continuous-rate mode's rates
(skacq.rateblocks) and the rate arguments of the measurements they run (skacq.fdmeas,
skacq.datapath, skacq.frontend)."""
import math

import numpy as np
import pytest

from skacq import datapath, fdmeas, frontend, link, measure, tx
from skacq import rateblocks as RB
from skacq.rateblocks import RateBlocksError

PS = 1e-12


def ref_windows(start=20 * PS, end=130 * PS):
    """window_figures' eight keys: every start `start`, every end `end`, but '101' on ckq 1 ps wider."""
    out = {k: (start if "_start_" in k else end) for k in RB.WINDOW_KEYS}
    out["fdfq_end_101_s"] = end + 1 * PS
    return out


# ---- rates and periods


def test_the_clock_period_is_two_ui_of_the_rate_and_a_rate_outside_the_range_fails():
    assert RB.tck_of_rate(4) == pytest.approx(500 * PS)
    assert RB.tck_of_rate(6) == pytest.approx(1e-9 / 3)
    assert RB.tck_of_rate(8) == pytest.approx(250 * PS)
    assert [RB.rate_tag(r) for r in (4, 6.5, 8)] == ["rb4_", "rb6p5_", "rb8_"]
    for bad in (3.0, 9.0, float("nan"), "fast"):
        with pytest.raises(ValueError):
            RB.tck_of_rate(bad)


# ---- the window's law


def test_the_windows_end_moves_by_half_the_period_less_the_end_clocks_share_and_its_start_stays():
    ref = ref_windows()
    law = RB.window_law(ref, 250 * PS, 500 * PS, phase=0.04)
    assert law["fdf_start_010_s"] == pytest.approx(20 * PS) and law["fdfq_start_101_s"] == pytest.approx(20 * PS)
    assert law["fdf_end_010_s"] == pytest.approx(245 * PS)        # 130 + (500 - 250) (1/2 - 0.04)
    assert law["fdfq_end_101_s"] == pytest.approx(246 * PS)
    back = RB.window_law(law, 500 * PS, 250 * PS, phase=0.04)     # and back again
    assert back["fdf_end_101_s"] == pytest.approx(130 * PS)
    assert RB.window_law(ref, 250 * PS, 500 * PS, duty=0.4, phase=0.04)["fdf_end_010_s"] == pytest.approx(220 * PS)
    # a share of 0: the end follows the clock's fall (the cell before the end clocks)
    assert RB.window_law(ref, 250 * PS, 500 * PS, phase=0.0)["fdf_end_010_s"] == pytest.approx(255 * PS)
    # unless given, the model's share (skacq.link.LinkParams.fdf_end_phase)
    phi = link.LinkParams.fdf_end_phase
    assert RB.window_law(ref, 250 * PS, 500 * PS)["fdf_end_010_s"] == pytest.approx((130 + 250 * (0.5 - phi)) * PS)
    for bad in (-0.01, 0.5, math.nan):
        with pytest.raises(RateBlocksError):
            RB.window_law(ref, 250 * PS, 500 * PS, phase=bad)


@pytest.mark.parametrize("bad", ["missing", "nan", "text", "period", "duty"])
def test_the_windows_law_of_a_missing_or_garbled_figure_fails(bad):
    ref = ref_windows()
    args = [250 * PS, 500 * PS]
    kw = {}
    if bad == "missing":
        del ref["fdfq_start_010_s"]
    elif bad == "nan":
        ref["fdf_end_101_s"] = math.nan
    elif bad == "text":
        ref["fdf_end_101_s"] = "130 ps"
    elif bad == "period":
        args[1] = -1.0
    else:
        kw["duty"] = 1.0
    with pytest.raises(RateBlocksError):
        RB.window_law(ref, *args, **kw)


@pytest.mark.parametrize("order", [1, -1])
def test_the_laws_error_is_measured_less_predicted_and_the_worst_is_the_largest_magnitude_in_either_order(order):
    pred = ref_windows()
    meas = dict(pred)
    a, b = ("fdf_end_010_s", "fdfq_start_101_s")[::order]
    meas[a] += 0.3 * PS
    meas[b] -= 0.7 * PS
    err = RB.law_errors(meas, pred)
    assert err[a] == pytest.approx(0.3 * PS) and err[b] == pytest.approx(-0.7 * PS)
    assert err["max_abs_s"] == pytest.approx(0.7 * PS) and err["worst"] == b
    del meas[a]
    with pytest.raises(RateBlocksError):
        RB.law_errors(meas, pred)


# ---- the front end's superposition


def test_the_superposition_difference_of_a_known_sine_is_its_rms_and_peak_on_uneven_steps():
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 10e-9, 40000))
    vm = 0.1 * np.sign(np.sin(2 * np.pi * 0.4e9 * t))
    d = 3e-3 * np.sin(2 * np.pi * 1e9 * t)
    t[:20000] = np.linspace(0, 5e-9, 20000, endpoint=False)      # half the points on a finer grid
    t = np.sort(t)
    d = 3e-3 * np.sin(2 * np.pi * 1e9 * t)
    out = RB.superposition(t, vm + d, vm, 1e-9, 9e-9)
    assert out["rms_v"] == pytest.approx(3e-3 / math.sqrt(2), rel=0.01)
    assert out["peak_v"] == pytest.approx(3e-3, rel=0.01)
    assert abs(out["mean_v"]) < 0.05e-3
    neg = RB.superposition(t, vm - 2e-3, vm, 1e-9, 9e-9)           # a sign shows in the mean
    assert neg["mean_v"] == pytest.approx(-2e-3) and neg["rms_v"] == pytest.approx(2e-3)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "window"])
def test_the_superposition_of_a_garbled_waveform_fails(bad):
    t = np.linspace(0, 1e-9, 100)
    a, b, win = np.zeros(100), np.zeros(100), (0.1e-9, 0.9e-9)
    if bad == "nan":
        a[5] = math.nan
    elif bad == "short":
        b = b[:50]
    elif bad == "backwards":
        t = t[::-1]
    else:
        win = (0.9e-9, 0.1e-9)
    with pytest.raises(RateBlocksError):
        RB.superposition(t, a, b, *win)


def square_bits(bits, ui, t, t0=0.0, edge=20 * PS):
    """A clean NRZ waveform (+-0.1 V) of bits from t0, linear edges of `edge` centred on each bit's start."""
    bt, bv = [t[0]], [-0.1 if bits[0] == 0 else 0.1]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tm = t0 + k * ui
            bt += [tm - edge / 2, tm + edge / 2]
            bv += [0.1 if bits[k - 1] else -0.1, 0.1 if bits[k] else -0.1]
    bt.append(t[-1])
    bv.append(bv[-1])
    return np.interp(t, bt, bv)


@pytest.mark.parametrize("swap", [False, True])
def test_the_models_lone_bit_takes_dins_rise_and_dinbs_rise(swap):
    ui = 250 * PS
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1]
    t = np.linspace(0, len(bits) * ui, 20000)
    v = square_bits(bits, ui, t)
    rise, fall = (36 * PS, 32 * PS) if not swap else (32 * PS, 36 * PS)
    out = RB.model_lone_bits(t, v, bits, 0.0, ui, 0.0, 0.0, t[-1], rise, fall)
    # a lone '1' lasts from a rise to a fall: ui + fall - rise; a lone '0' ui + rise - fall
    assert out["lone_bit_min_s"] == pytest.approx(ui - 4 * PS, abs=0.01 * PS)
    assert out["lone_bits"] == 4        # the 1 at 2, the 0 at 7, the 1 at 13, the 0 at 14
    # a wander through zero near a crossing is one transition, not three
    wob = v + np.where(np.abs(t - 2 * ui) < 3 * PS, 0.2 * np.sin((t - 2 * ui) / (3 * PS) * np.pi), 0.0)
    assert RB.model_lone_bits(t, wob, bits, 0.0, ui, 0.0, 0.0, t[-1], rise, fall)["lone_bits"] == 4
    with pytest.raises(RateBlocksError):                        # the bits say a transition where none is
        RB.model_lone_bits(t, v, [1 - b for b in bits[:3]] + bits[3:], 0.0, ui, 0.0, 0.0, t[-1], rise, fall)
    with pytest.raises(RateBlocksError):
        RB.model_lone_bits(t, np.full_like(t, 0.1), bits, 0.0, ui, 0.0, 0.0, t[-1], rise, fall)   # no crossing
    with pytest.raises(RateBlocksError):
        RB.model_lone_bits(t, v, bits, 0.0, ui, 0.0, 0.0, t[-1], math.nan, fall)


def pulse_of(main=0.14, ui=link.UI_S, dt=link.UI_S / 32, t0=4.0e-9):
    """A pulse response whose main cursor is a raised cosine 2 UI wide at t0 + 2 UI: p = main there."""
    tau = t0 + dt * np.arange(32 * 16)
    x = (tau - (t0 + 2 * ui)) / ui
    v = np.where(np.abs(x) < 1, 0.5 * main * (1 + np.cos(np.pi * x)), 0.0)
    return {"dt_s": dt, "t0_s": t0, "v": v, "dc_v": 0.0, "din_delay_rise_s": 36 * PS, "dinb_delay_rise_s": 32 * PS}


@pytest.mark.parametrize("rate", [4.0, 6.0])
def test_the_front_end_check_of_the_models_own_waveform_shows_no_difference_and_an_offset_shows(rate):
    pr = pulse_of()
    ui = link.ui_of_rate(rate)
    t_a, t_b = frontend.pulse_window(ui_s=ui)
    bits = tx.bits(frontend.pulse_run_bits(ui_s=ui))
    t = np.arange(t_a - 0.2e-9, t_b + 0.2e-9, 1.1 * PS)
    vm = link.slicer_waveform(RB.pulse_model(pr), bits, frontend.PR_DELAY_S, t, ui_s=ui)
    run = {"t": t, "v": vm, "bits": bits, "t_a": t_a, "t_b": t_b, "ui_s": ui}
    out = RB.front_end_check(pr, run)
    assert out["rms_v"] < 1e-9 and out["peak_v"] < 1e-9
    assert out["eye_tr_v"] == pytest.approx(out["eye_model_v"], abs=0.5e-3)
    # the raised cosine's lone bit at the slicer is a whole UI; din takes it 4 ps narrower
    assert out["model_fdf_lone_bit_min_s"] == pytest.approx(ui - 4 * PS, abs=0.1 * PS)
    off = RB.front_end_check(pr, {**run, "v": vm + 2e-3})
    assert off["mean_v"] == pytest.approx(2e-3) and off["peak_v"] == pytest.approx(2e-3)
    with pytest.raises(RateBlocksError):
        RB.front_end_check(pr, {k: v for k, v in run.items() if k != "bits"})
    with pytest.raises(RateBlocksError):
        RB.front_end_check({**pr, "v": -pr["v"]}, run)             # no positive step: no model


def test_the_step_crossing_of_a_known_pulse_is_half_its_settled_step():
    pr = pulse_of()
    # the step of a raised cosine 2 UI wide reaches half at the cosine's centre less half a UI
    assert RB.step_crossing(pr) == pytest.approx(4.0e-9 + 2 * link.UI_S - link.UI_S / 2, abs=0.2 * PS)
    with pytest.raises(RateBlocksError):
        RB.pulse_model({"dt_s": 1 * PS})


# ---- fd_sw's read check at a rate


def test_the_read_check_at_a_rate_is_ok_when_each_pulse_is_read_as_the_boundary_says(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(fdmeas, "read_check", lambda corner, folder, found, tw_s: seen.update(tw=tw_s) or {"_table": []})
    assert RB.read_check_at("tt", tmp_path, {}, 4e-9) == {"ok": 1, "faults": ""} and seen["tw"] == 4e-9

    def faulty(corner, folder, found, tw_s):
        raise fdmeas.FdMeasError("fd_sw read check: up: read before edge 4: 0, expected 1")
    monkeypatch.setattr(fdmeas, "read_check", faulty)
    assert RB.read_check_at("tt", tmp_path, {}, 4e-9)["ok"] == 0

    def lost(corner, folder, found, tw_s):
        raise fdmeas.FdMeasError("read check: 1 up pulses, not 2")
    monkeypatch.setattr(fdmeas, "read_check", lost)
    with pytest.raises(fdmeas.FdMeasError):
        RB.read_check_at("tt", tmp_path, {}, 4e-9)


# ---- the figure lines


def fake_measurements():
    """measure_rates' results at 8 and 4 Gb/s with known figures: at 4 Gb/s every window end 0.5 ps
    past the law, fd_slower's lead 1 ps longer, the word clock 0.4 ps later; the front end at 4
    Gb/s is the model's own waveform."""
    def win(d_end, lead):
        r = {k[:-2]: v for k, v in ref_windows(end=130 * PS + d_end).items()}
        r.update({"fds_lead_i": lead, "fds_lead_q": lead - 1 * PS, "fds_lag_i": 2 * PS, "fds_lag_q": 5 * PS,
                  "fdf_resolution_s": 0.78 * PS, "up_flags": 1, "dn_flags": 1})
        return fdmeas.combine_windows(r)
    pr = {**pulse_of(), "fdf_lone_bit_min_s": 121 * PS, "din_lone_bit_min_s": 117 * PS}
    ui = link.ui_of_rate(4)
    t_a, t_b = frontend.pulse_window(ui_s=ui)
    bits = tx.bits(frontend.pulse_run_bits(ui_s=ui))
    t = np.arange(t_a - 0.2e-9, t_b + 0.2e-9, 1.1 * PS)
    vm = link.slicer_waveform(RB.pulse_model(pr), bits, frontend.PR_DELAY_S, t, ui_s=ui)
    din = 0.35 + 0.35 * np.tanh(np.interp(t - 37 * PS, t, vm) / 0.01)     # din 37 ps after the slicer
    dinb = 0.35 - 0.35 * np.tanh(np.interp(t - 30 * PS, t, vm) / 0.01)    # dinb 30 ps after it
    run4 = {"t": t, "v": vm, "bits": bits, "t_a": t_a, "t_b": t_b, "ui_s": ui, "fdf_lone_bit_min_s": 244 * PS,
            "din_lone_bit_min_s": 240 * PS, "clock_phase_s": 20.5 * PS, "din": din, "dinb": dinb}
    cw = {8.0: 22.8 * PS, 4.0: 23.2 * PS}
    return {"rates": [8.0, 4.0], "tck": {8.0: 250 * PS, 4.0: 500 * PS}, "pulse": pr, "runs": {4.0: run4},
            "sw": {"sw_capture": {"capture_s": -36.9 * PS}, "sw_merge_end_up_s": 57.8 * PS, "sw_merge_end_dn_s": 57.7 * PS},
            "reads": {8.0: {"ok": 1}, 4.0: {"ok": 1}},
            "cw": {r: {"clk_word_delay_s": d, "clk_word_delay_min_s": d - 0.01 * PS, "clk_word_delay_max_s": d + 0.01 * PS}
                   for r, d in cw.items()},
            "windows": {8.0: win(0.0, 5 * PS), 4.0: {**win(D4 * PS + 0.5 * PS, 6 * PS), "fdf_end_lead_i_s": 25 * PS}},
            "vdd": 0.7, "cpu_s": 12.0}


D4 = 250 * (0.5 - link.LinkParams.fdf_end_phase)
"""The law's move of each window end from 8 to 4 Gb/s, ps."""


def test_the_figure_lines_give_each_laws_error_and_the_dead_zone_at_each_rate():
    lines = RB.figure_lines(fake_measurements())
    d = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in lines}
    assert d["rb4_tck_ps"] == pytest.approx(500.0)
    assert d["rb4_fdf_end_ps"] == pytest.approx(130.5 + D4) and d["rb4_fdf_end_law_ps"] == pytest.approx(130 + D4)
    assert d["rb4_fdf_end_err_ps"] == pytest.approx(0.5) and d["rb4_fdf_start_err_ps"] == pytest.approx(0.0)
    assert d["rb4_fdfq_end_ps"] == pytest.approx(131.5 + D4)      # the later of '010' and '101'
    assert d["rb4_window_law_err_max_ps"] == pytest.approx(0.5) and d["rb8_window_law_err_max_ps"] == 0.0
    assert d["rb4_fdf_width_ps"] == pytest.approx(111.5 + D4)     # 20 to 131.5 + D4 on ckq
    assert d["rb4_end_lead_i_ps"] == pytest.approx(25.0) and d["rb4_end_lead_i_pct"] == pytest.approx(5.0)
    assert "rb8_end_lead_i_ps" not in d                           # a run that gave no lead prints none
    assert d["rb4_fds_lead_ps"] == pytest.approx(6.0) and d["rb4_fds_lead_err_ps"] == pytest.approx(1.0)
    assert d["rb4_clk_word_delay_err_ps"] == pytest.approx(0.4)
    assert d["rb4_sw_word_ns"] == pytest.approx(4.0) and d["rb8_sw_word_ns"] == pytest.approx(2.0)
    # dead zones: 8 Gb/s (121 - 111) / 125 = 8 %; 4 Gb/s (244 - (111.5 + D4)) / 250
    assert d["rb8_dead_zone_pct"] == pytest.approx(8.0)
    assert d["rb4_dead_zone_pct"] == pytest.approx((244 - 111.5 - D4) / 250 * 100)
    assert d["rb4_lone_bit_margin_ps"] == pytest.approx(244 - 111.5 - D4)
    assert d["rb4_fe_rms_mv"] < 1e-6 and "rb8_fe_rms_mv" not in d     # no pulse folder: no 8 Gb/s check
    assert d["rb4_model_fdf_lone_bit_min_ps"] == pytest.approx(246.0, abs=0.1)
    assert d["rb4_model_dead_zone_pct"] == pytest.approx((246.0 - 111.0 - D4) / 250 * 100, abs=0.05)
    # din's delays: 37 and 30 ps at 4 Gb/s against the pulse's 36 and 32 (a swapped edge would give -6 / +5)
    assert d["rb4_din_delay_rise_ps"] == pytest.approx(37.0, abs=0.1)
    assert d["rb4_din_delay_rise_err_ps"] == pytest.approx(1.0, abs=0.1)
    assert d["rb4_dinb_delay_rise_err_ps"] == pytest.approx(-2.0, abs=0.1)
    assert d["rb8_din_delay_rise_ps"] == pytest.approx(36.0)
    assert d["rb_cpu_s"] == 12


def test_the_figure_lines_fail_on_a_missing_window_or_waveform():
    m = fake_measurements()
    del m["windows"][4.0]["fdf_end_010_s"]
    with pytest.raises(RateBlocksError):
        RB.figure_lines(m)
    m = fake_measurements()
    del m["runs"][4.0]["dinb"]
    with pytest.raises(RateBlocksError):
        RB.figure_lines(m)


def test_the_command_fails_when_a_measure_finds_nothing(monkeypatch, tmp_path, capsys):
    def fails(corner, folder):
        raise fdmeas.FdMeasError("fdf_end_010: never flagged in 6 steps")
    monkeypatch.setattr(RB, "measure_rates", fails)
    assert RB.main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "never flagged" in capsys.readouterr().err


# ---- the rate arguments of the measurements


def test_the_window_decks_take_a_clock_period_and_keep_their_tests_in_place():
    tck = 500 * PS
    d4 = 250 * PS * (0.5 - link.LinkParams.fdf_end_phase)            # the law's move of the end
    assert fdmeas.fdf_end_range(tck) == pytest.approx((100 * PS + d4, 150 * PS + d4))
    assert fdmeas.fdf_end_range() == fdmeas.FDF_END_RANGE_S
    src = fdmeas.clock_sources(100 * PS, tck_s=tck)
    assert "500.0000p)" in src[0] and "230.0000p" in src[0]       # period and high time (less the ramp)
    x = {n: (22 * PS if w == "start" else 250 * PS) for n, _, _, w, _, _ in fdmeas.FDF_SEARCHES}
    deck, tests = fdmeas.fdf_deck("tt", x, tck_s=tck)
    a, b = tests["fdfq_end_101"]
    assert b - fdmeas._ref(4, 1, "q", tck, fdmeas.FDF_T0_S) == pytest.approx(250 * PS)
    assert "clock period 500.000 ps" in deck.splitlines()[0]
    y = {n: 3 * PS for n, *_ in fdmeas.FDS_SEARCHES}
    _, t2 = fdmeas.fds_deck("tt", y, tck_s=tck)
    r, f, ref = t2["fds_lag_i"]
    assert f - ref == pytest.approx(tck / 2 + 3 * PS) and ref - r == pytest.approx(fdmeas.FDS_RANGE_S[0])
    plain, _ = fdmeas.fdf_deck("tt", x)
    assert "clock period" not in plain
    for bad in (100 * PS, 1e-9, math.nan, "slow"):
        with pytest.raises(fdmeas.FdMeasError):
            fdmeas.fdf_deck("tt", x, tck_s=bad)


def test_the_read_check_deck_takes_the_word_period():
    d = fdmeas.read_check_deck("tt", [(3, -40 * PS, 80 * PS)], [(1, -40 * PS, 80 * PS)], 5, tw_s=4e-9)
    assert "4000.0000p)" in d and "word period 4.0000 ns" in d.splitlines()[0]
    assert fdmeas.word_of_pulse(1.5e-9, -37 * PS, tw_s=4e-9) == 0
    with pytest.raises(fdmeas.FdMeasError):
        fdmeas.word_of_pulse(1.5e-9, -37 * PS)                     # past half of a 2 ns word
    with pytest.raises(fdmeas.FdMeasError):
        fdmeas.read_check_deck("tt", [(3, 0.0, 80 * PS)], [], 5, tw_s=8e-9)


def test_the_word_clock_run_scales_its_start_with_the_cki_period():
    assert datapath.cw_times() == (datapath.CW_T_START_S, datapath.CW_T_STOP_S)
    t0, t1 = datapath.cw_times(2e9)
    assert t0 == pytest.approx(2e-9) and t1 == pytest.approx(2e-9 + 4e-9 + 0.1e-9)
    for bad in (1e9, 5e9, math.nan):
        with pytest.raises(ValueError):
            datapath.cw_times(bad)
    deck = datapath.clk_word_deck("tt", ".ic v(x)=0\n", 2e9)
    assert "cki at 2 GHz" in deck.splitlines()[0] and f".tran 0.5p {t1:.6g} 0 2p uic" in deck


def word_clock_waves(f_ck, delay, n=40):
    """cki at f_ck from t = 0 (rising at k / f_ck) and clk_word rising `delay` after every 8th rise."""
    t = np.linspace(0, n / f_ck, n * 400)
    ph = (t * f_ck) % 1
    cki = np.where(ph < 0.5, 0.7, 0.0)
    cw_ph = ((t - delay) * f_ck / 8) % 1
    cw = np.where((cw_ph < 0.5) & (t >= delay), 0.7, 0.0)
    return t, cki, cw


def test_the_word_clocks_delay_at_2_ghz_is_read_with_its_own_period_and_fails_with_4_ghz():
    t, cki, cw = word_clock_waves(2e9, 25 * PS)
    d = datapath.clk_word_from_wave(t, cki, cw, 0.7, 2e-9, 2e9)
    assert d["delay_s"] == pytest.approx(25 * PS, abs=0.2 * PS)
    with pytest.raises(measure.MeasureError):
        datapath.clk_word_from_wave(t, cki, cw, 0.7, 2e-9, 4e9)   # words of 16 periods of a 4 GHz clock


def test_the_clock_phase_at_another_rate_keeps_the_8_gbps_placement():
    t_x = 4443.39 * PS
    assert frontend.rate_clock_phase(frontend.UI, t_x) == pytest.approx(frontend.PR_CLOCK_PHASE_S)
    # 8 Gb/s: cki rises d = (t_x + 62.5 - 83) mod 125 = 47.89 ps after p1p; at 4 Gb/s the centre is
    # t_x + 125 ps: (t_x + 125 - d) mod 250
    d = (t_x + 62.5 * PS - frontend.PR_CLOCK_PHASE_S) % frontend.UI
    assert frontend.rate_clock_phase(250 * PS, t_x) == pytest.approx((t_x + 125 * PS - d) % (250 * PS))
    assert frontend.rate_clock_phase(250 * PS, t_x + 250 * PS) == pytest.approx(frontend.rate_clock_phase(250 * PS, t_x))
    # the crossing sets the placement's parity only: the 8 Gb/s phase holds it within a UI there, so a
    # crossing 10 ps later moves nothing and one a whole 8 Gb/s UI later moves the 4 Gb/s phase by that UI
    assert frontend.rate_clock_phase(250 * PS, t_x + 10 * PS) == pytest.approx(frontend.rate_clock_phase(250 * PS, t_x))
    assert (frontend.rate_clock_phase(250 * PS, t_x + 125 * PS) - frontend.rate_clock_phase(250 * PS, t_x)) % (250 * PS) \
        == pytest.approx(125 * PS)
    for bad in ((100 * PS, t_x), (250 * PS, math.nan)):
        with pytest.raises(frontend.FrontEndError):
            frontend.rate_clock_phase(*bad)


def test_the_pulse_deck_at_4_gbps_sends_its_bits_at_250_ps_with_cki_at_2_ghz():
    ui = 250 * PS
    t_a, t_b = frontend.pulse_window(ui_s=ui)
    assert (t_a, t_b) == pytest.approx((frontend.pulse_window()[0], frontend.pulse_window()[0] + 128 * ui))
    assert frontend.pulse_run_bits(ui_s=ui) == int(np.ceil((t_b - frontend.PR_DELAY_S) / ui)) + 1
    deck = frontend.pulse_deck("tt", "p.txt", ui_s=ui, clock_phase_s=20.5 * PS, start=(0.5, ".ic v(x)=0\n"))
    assert "UI 250 ps" in deck and "0.13 2e+09 2.050000e-11)" in deck and "4 Gb/s" in deck.splitlines()[0]
    plain = frontend.pulse_deck("tt", "p.txt", start=(0.5, ".ic v(x)=0\n"))
    assert "UI 125 ps" in plain and " 4e+09 " in plain
    with pytest.raises(frontend.FrontEndError):
        frontend.pulse_deck("tt", "p.txt", ui_s=100 * PS)


def test_the_step_ripple_of_a_pulse_with_one_phase_heavier_is_twice_the_extra_area():
    pr = pulse_of()
    assert RB.step_ripple(pr) == pytest.approx(0.0, abs=1e-12)
    heavy = dict(pr, v=pr["v"].copy())
    heavy["v"][32 * 10 + 5] += 3e-3                               # phase 5 of the UI, 10 UI into the tail
    assert RB.step_ripple(heavy) == pytest.approx(6e-3)
    light = dict(pr, v=pr["v"].copy())
    light["v"][32 * 10 + 5] -= 3e-3                               # the other sign: the same spread
    assert RB.step_ripple(light) == pytest.approx(6e-3)
    with pytest.raises(RateBlocksError):
        RB.step_ripple(dict(pr, v=pr["v"][:-3]))                  # not whole UIs


def test_a_pulse_fitted_at_the_runs_own_rate_leaves_no_difference_on_a_linear_waveform():
    pr = pulse_of()
    ui = link.ui_of_rate(6)
    t_a, t_b = frontend.pulse_window(ui_s=ui)
    bits = tx.bits(frontend.pulse_run_bits(ui_s=ui))
    t = np.arange(2e-9, t_b + 0.2e-9, 1.1 * PS)
    vm = link.slicer_waveform(RB.pulse_model(pr), bits, frontend.PR_DELAY_S, t, ui_s=ui)
    run = {"t": t, "v": vm, "bits": bits, "t_a": t_a, "t_b": t_b, "ui_s": ui}
    fit = RB.rate_fit_check(run, pr)
    assert fit["residual_v"] < 0.05e-3 and fit["rms_v"] < 0.05e-3
    assert fit["model_fdf_lone_bit_min_s"] == pytest.approx(ui - 4 * PS, abs=0.2 * PS)
    with pytest.raises(RateBlocksError):
        RB.rate_fit_check({**run, "v": vm[::-1].copy() * 0 + np.random.default_rng(1).normal(0, 0.1, t.size)}, pr)
    with pytest.raises(RateBlocksError):
        RB.rate_fit_check({k: v for k, v in run.items() if k != "t_a"}, pr)
