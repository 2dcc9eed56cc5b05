"""fd_faster's dead zone at 4, 6 and 8 Gb/s, the model bench's fd_dead_zone_min_pct (skacq.blocks:
dead_zone_at, dead_zones, dead_zone_lines, fdf_window_at, lone_bit_at and measure's runs of them):
known answers, the smallest in every order, and missing or garbled inputs, which must fail. No
simulation: the window searches and the slicer runs are replaced by functions that record what
they were asked."""
import numpy as np
import pytest

from skacq import blocks, fdmeas, frontend, link

PS = 1e-12
UI6 = link.ui_of_rate(6.0)


def _window(width_s, tck_s, start_s=20 * PS, resolution_s=0.78 * PS):
    """window_figures' keys of fd_faster's four windows at a clock of tck_s: every window from
    start_s, the widest (ckq, '101') width_s wide, the others 1 ps narrower."""
    r = {}
    for pre, pat in fdmeas.FDF_WINDOWS:
        r[f"{pre}_start_{pat}"] = start_s
        r[f"{pre}_end_{pat}"] = start_s + width_s - (0.0 if (pre, pat) == ("fdfq", "101") else 1 * PS)
    out = fdmeas.window_figures(dict(r, fdf_resolution_s=resolution_s, up_flags=1))
    out["tck_s"] = tck_s
    return out


def _results(lone=None, width=None):
    """measure's results with known lone bits and windows at 4, 6 and 8 Gb/s (s): by default
    4 Gb/s 244 / 236.5 (3 %), 6 Gb/s 160 / 150 over 166.67 ps (6 %), 8 Gb/s 121 / 111 (8 %)."""
    lone = {4.0: 244 * PS, 6.0: 160 * PS, 8.0: 121 * PS, **(lone or {})}
    width = {4.0: 236.5 * PS, 6.0: 150 * PS, 8.0: 111 * PS, **(width or {})}
    w8 = _window(width[8.0], 250 * PS)
    del w8["tck_s"]                                   # the model's windows (fdmeas.windows) carry no tck_s
    return {"windows": w8, "pulse": {"fdf_lone_bit_min_s": lone[8.0]},
            "dead_zone_windows": {r: _window(width[r], 2 * link.ui_of_rate(r)) for r in (4.0, 6.0)},
            "dead_zone_runs": {r: {"fdf_lone_bit_min_s": lone[r]} for r in (4.0, 6.0)}}


# ---- the known answer

def test_the_dead_zone_is_the_lone_bit_less_the_window_over_the_ui():
    """(244 - 236.5) / 250 = 3 %: a share of the UI, not of the clock's period (1.5 %), and
    positive when the lone bit is the wider (-3 % the other way round)."""
    assert blocks.dead_zone_at(244 * PS, 236.5 * PS, 250 * PS) == pytest.approx(3.0, abs=1e-9)
    assert blocks.dead_zone_at(236.5 * PS, 244 * PS, 250 * PS) == pytest.approx(-3.0, abs=1e-9)
    assert blocks.dead_zone_at(121 * PS, 111 * PS, 125 * PS) == pytest.approx(8.0, abs=1e-9)
    assert blocks.dead_zone_at(160 * PS, 150 * PS, UI6) == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("bad", [(0.0, 236.5 * PS, 250 * PS), (244 * PS, 0.0, 250 * PS), (244 * PS, -1 * PS, 250 * PS),
                                 (float("nan"), 236.5 * PS, 250 * PS), (244 * PS, 236.5 * PS, 0.0),
                                 (244 * PS, 236.5 * PS, float("inf"))])
def test_the_dead_zone_of_a_width_or_ui_that_is_not_positive_and_finite_fails(bad):
    with pytest.raises(blocks.BlockError):
        blocks.dead_zone_at(*bad)


def test_the_dead_zones_of_known_lone_bits_and_windows_at_each_rate():
    dz = blocks.dead_zones(_results())
    assert sorted(dz["rates"]) == [4.0, 6.0, 8.0]
    d4, d6, d8 = (dz["rates"][r] for r in (4.0, 6.0, 8.0))
    assert d4["pct"] == pytest.approx(3.0, abs=1e-9) and d6["pct"] == pytest.approx(6.0, abs=1e-9)
    assert d8["pct"] == pytest.approx(8.0, abs=1e-9)
    assert d4["window_s"] == pytest.approx(236.5 * PS) and d4["lone_bit_s"] == pytest.approx(244 * PS)
    assert d4["margin_s"] == pytest.approx(7.5 * PS) and d4["tck_s"] == pytest.approx(500 * PS)
    assert d8["tck_s"] == pytest.approx(250 * PS) and d6["ui_s"] == pytest.approx(UI6)
    assert d4["resolution_s"] == pytest.approx(0.78 * PS)
    assert dz["min_pct"] == pytest.approx(3.0, abs=1e-9) and dz["min_rate"] == 4.0


# ---- the smallest, wherever it lies and in whatever order the rates come

@pytest.mark.parametrize("order", [(4.0, 6.0, 8.0), (8.0, 6.0, 4.0), (6.0, 8.0, 4.0)])
@pytest.mark.parametrize("lone, rate, pct", [({}, 4.0, 3.0),                       # 3 / 6 / 8 %
                                             ({8.0: 113 * PS}, 8.0, 1.6),           # 3 / 6 / 1.6 %
                                             ({6.0: 152.5 * PS}, 6.0, 1.5),         # 3 / 1.5 / 8 %
                                             ({4.0: 230 * PS}, 4.0, -2.6)])         # -2.6 / 6 / 8 %
def test_the_smallest_dead_zone_picks_its_rate_with_unequal_values_in_either_order(order, lone, rate, pct):
    res = _results(lone=lone)
    res["dead_zone_windows"] = {r: res["dead_zone_windows"][r] for r in order if r != 8.0}
    res["dead_zone_runs"] = {r: res["dead_zone_runs"][r] for r in reversed(order) if r != 8.0}
    dz = blocks.dead_zones(res, rates=order)
    assert dz["min_rate"] == rate and dz["min_pct"] == pytest.approx(pct, abs=1e-9)
    assert dz["min_pct"] == min(d["pct"] for d in dz["rates"].values())


def test_equal_dead_zones_name_the_lower_rate():
    """8 Gb/s's lone bit and window exactly half of 4 Gb/s's, over half the UI: the same 3 %."""
    dz = blocks.dead_zones(_results(lone={8.0: 122 * PS}, width={8.0: 118.25 * PS}))
    assert dz["rates"][8.0]["pct"] == dz["rates"][4.0]["pct"] == pytest.approx(3.0)
    assert dz["min_rate"] == 4.0


# ---- a missing or garbled input fails

@pytest.mark.parametrize("spoil", ["no_window_4", "no_run_6", "no_windows_8", "no_pulse_8", "nan_lone_8",
                                   "no_width_6", "never_flagged_4", "closed_window_6", "garbled_lone_4",
                                   "window_at_8_gbps_clock_for_4", "no_dead_zone_keys"])
def test_a_missing_or_garbled_window_or_lone_bit_fails(spoil):
    res = _results()
    if spoil == "no_window_4":
        del res["dead_zone_windows"][4.0]
    elif spoil == "no_run_6":
        del res["dead_zone_runs"][6.0]
    elif spoil == "no_windows_8":
        del res["windows"]
    elif spoil == "no_pulse_8":
        del res["pulse"]
    elif spoil == "nan_lone_8":           # a PulseResponse whose lone bit was never measured stays NaN
        res["pulse"] = frontend.PulseResponse(dt_s=1e-12, t0_s=0.0, v=np.zeros(4), dc_v=0.0, residual_v_rms=0.0)
    elif spoil == "no_width_6":
        del res["dead_zone_windows"][6.0]["fdf_width_s"]
    elif spoil == "never_flagged_4":
        res["dead_zone_windows"][4.0] = {"up_flags": 0, "tck_s": 500 * PS}
    elif spoil == "closed_window_6":
        res["dead_zone_windows"][6.0] = _window(-2 * PS, 2 * UI6)
    elif spoil == "garbled_lone_4":
        res["dead_zone_runs"][4.0]["fdf_lone_bit_min_s"] = "244 ps"
    elif spoil == "window_at_8_gbps_clock_for_4":
        res["dead_zone_windows"][4.0] = _window(236.5 * PS, 250 * PS)
    else:
        del res["dead_zone_windows"], res["dead_zone_runs"]
    with pytest.raises(blocks.BlockError):
        blocks.dead_zones(res)


def test_no_rate_and_a_rate_outside_the_mode_fail():
    with pytest.raises(blocks.BlockError):
        blocks.dead_zones(_results(), rates=())
    with pytest.raises(ValueError):
        blocks.dead_zones(_results(), rates=(3.0, 8.0))


# ---- the printed lines

def test_the_lines_give_the_smallest_its_rate_and_each_rates_lone_bit_window_and_dead_zone():
    lines = blocks.dead_zone_lines(blocks.dead_zones(_results(lone={6.0: 152.5 * PS})))
    figs = dict(ln.split(" = ") for ln in lines if not ln.startswith("#"))
    assert figs["fd_dead_zone_min_pct"] == "1.500" and figs["fd_dead_zone_min_rate_gbps"] == "6"
    assert figs["fd_dead_zone_4g_pct"] == "3.000" and figs["fd_dead_zone_8g_pct"] == "8.000"
    assert figs["fd_dead_zone_4g_lone_bit_ps"] == "244.00" and figs["fd_dead_zone_4g_window_ps"] == "236.50"
    assert figs["fd_dead_zone_4g_margin_ps"] == "7.50" and figs["fd_dead_zone_4g_tck_ps"] == "500.00"
    assert figs["fd_dead_zone_6g_lone_bit_ps"] == "152.50" and figs["fd_dead_zone_6g_tck_ps"] == "333.33"
    assert figs["fd_dead_zone_8g_resolution_ps"] == "0.78"
    assert len(figs) == len(set(figs)) == 2 + 3 * 6                       # no name printed twice
    assert lines[-1].startswith("# fd_dead_zone: smallest at 6 Gb/s")


def test_a_figure_that_is_not_finite_fails_the_lines():
    dz = blocks.dead_zones(_results())
    dz["min_pct"] = float("nan")
    with pytest.raises(blocks.BlockError):
        blocks.dead_zone_lines(dz)


# ---- the runs: what each asks of the window search and of the slicer run

def _pulse():
    p = link.placeholder_params()
    return dict(dt_s=p.dt_s, t0_s=p.t0_s, v=np.asarray(p.v), dc_v=p.dc_v, fdf_lone_bit_min_s=121 * PS)


def test_the_window_at_a_rate_is_searched_under_a_clock_of_two_ui_with_the_models_steps(monkeypatch, tmp_path):
    seen = {}

    def search(corner, folder, iterations, cell, tck_s):
        seen.update(corner=corner, folder=folder, iterations=iterations, cell=cell, tck_s=tck_s)
        w = _window(236.5 * PS, tck_s)
        return {k[:-2]: v for k, v in w.items() if k[:-2] in {f"{p}_{e}_{pat}" for p, pat in fdmeas.FDF_WINDOWS
                                                                 for e in ("start", "end")}} | {"up_flags": 1}
    monkeypatch.setattr(fdmeas, "fd_faster_windows", search)
    w = blocks.fdf_window_at("tt", tmp_path / "w4", 4.0)
    assert seen == {"corner": "tt", "folder": tmp_path / "w4", "iterations": fdmeas.ITERATIONS, "cell": None,
                    "tck_s": pytest.approx(500 * PS)}
    assert w["fdf_width_s"] == pytest.approx(236.5 * PS) and w["tck_s"] == pytest.approx(500 * PS)
    blocks.fdf_window_at("tt", tmp_path / "w6", 6.0)
    assert seen["tck_s"] == pytest.approx(2 * UI6)
    monkeypatch.setattr(fdmeas, "fd_faster_windows", lambda *a: {"up_flags": 0})
    assert blocks.fdf_window_at("tt", tmp_path, 4.0) == {"up_flags": 0, "tck_s": pytest.approx(500 * PS)}
    with pytest.raises(ValueError):
        blocks.fdf_window_at("tt", tmp_path, 9.0)


def test_the_lone_bit_at_a_rate_comes_from_the_slicer_run_at_the_8_gbps_pulses_phase(monkeypatch, tmp_path):
    seen = {}

    def run(corner, folder, ui_s, clock_phase_s):
        seen.update(corner=corner, folder=folder, ui=ui_s, phase=clock_phase_s)
        return {"t": np.zeros(3), "fdf_lone_bit_min_s": 237.3 * PS, "fdf_lone_bits": 11, "din_lone_bit_min_s": 236 * PS,
                "vcm_v": 0.54, "cpu_s": 9.0}
    monkeypatch.setattr(frontend, "slicer_run", run)
    pr = _pulse()
    got = blocks.lone_bit_at("tt", tmp_path / "l4", 4.0, pr)
    t_x = frontend.PR_DELAY_S + link.FrontEnd(link.placeholder_params()).tau_x
    assert seen["ui"] == pytest.approx(250 * PS) and seen["folder"] == tmp_path / "l4"
    assert seen["phase"] == pytest.approx(frontend.rate_clock_phase(250 * PS, t_x))
    assert got == {"fdf_lone_bit_min_s": 237.3 * PS, "fdf_lone_bits": 11, "din_lone_bit_min_s": 236 * PS,
                   "vcm_v": 0.54, "rate_gbps": 4.0, "clock_phase_s": seen["phase"]}     # no waveform kept
    with pytest.raises(blocks.BlockError, match="no clock phase"):
        blocks.lone_bit_at("tt", tmp_path, 4.0, dict(pr, v=-np.asarray(pr["v"])))

    def fails(corner, folder, ui_s, clock_phase_s):
        raise frontend.FrontEndError("no lone bit at din in the slicer run at 4 Gb/s")
    monkeypatch.setattr(frontend, "slicer_run", fails)
    with pytest.raises(blocks.BlockError, match="lone bit at 4 Gb/s could not be measured"):
        blocks.lone_bit_at("tt", tmp_path, 4.0, pr)
    monkeypatch.setattr(frontend, "slicer_run", lambda *a: {"fdf_lone_bit_min_s": 1e-10})
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.lone_bit_at("tt", tmp_path, 4.0, pr)


def _fake_blocks(monkeypatch, pulse=None, slicer=None):
    """Every block measurement of skacq.blocks.measure replaced (tests/test_blocks.py's), the window
    searches and slicer runs recorded by rate."""
    from test_blocks import _fake_measurements, _results as block_results
    p0 = block_results()[0]
    p0 = dict(p0, v=np.asarray(link.placeholder_params().v), dt_s=link.placeholder_params().dt_s,
              t0_s=link.placeholder_params().t0_s)
    _fake_measurements(monkeypatch, pulse=pulse or p0)
    seen = {"windows": [], "slicer": []}

    def search(corner, folder, iterations, cell, tck_s):
        seen["windows"].append(round(1e-9 / (tck_s / 2), 6))
        w = _window(tck_s / 2 - 13 * PS, tck_s)
        keys = {f"{p}_{e}_{pat}" for p, pat in fdmeas.FDF_WINDOWS for e in ("start", "end")}
        return {k[:-2]: v for k, v in w.items() if k[:-2] in keys} | {"up_flags": 1, "fdf_resolution_s": 0.78 * PS}

    def run(corner, folder, ui_s, clock_phase_s):
        seen["slicer"].append(round(1e-9 / ui_s, 6))
        return {"fdf_lone_bit_min_s": ui_s - 5 * PS, "fdf_lone_bits": 9, "din_lone_bit_min_s": ui_s - 6 * PS,
                "vcm_v": 0.54}
    monkeypatch.setattr(fdmeas, "fd_faster_windows", search)
    monkeypatch.setattr(frontend, "slicer_run", slicer or run)
    return seen


def test_measure_runs_the_dead_zones_windows_and_lone_bits_at_every_rate_but_8_gbps(monkeypatch, tmp_path):
    seen = _fake_blocks(monkeypatch)
    _, res = blocks.measure(None, tmp_path, dead_zone_rates=blocks.DEAD_ZONE_RATES_GBPS)
    assert sorted(seen["windows"]) == [4.0, 6.0] and sorted(seen["slicer"]) == [4.0, 6.0]
    assert set(res["dead_zone_windows"]) == set(res["dead_zone_runs"]) == {4.0, 6.0}
    dz = blocks.dead_zones(res)
    # 4 and 6 Gb/s: (UI - 5) - (UI - 13) = 8 ps over the UI; 8 Gb/s the model's own (120.6 - 112.7) / 125
    assert dz["rates"][4.0]["pct"] == pytest.approx(800 / 250) and dz["rates"][6.0]["pct"] == pytest.approx(8 / UI6 * PS * 100)
    assert dz["rates"][8.0]["pct"] == pytest.approx(6.32) and dz["min_rate"] == 4.0
    _, plain = blocks.measure(None, tmp_path / "plain")                   # the lane bench asks for none
    assert plain["dead_zone_windows"] == {} and plain["dead_zone_runs"] == {}


def test_measure_fails_when_a_lone_bit_can_not_be_measured(monkeypatch, tmp_path):
    def fails(corner, folder, ui_s, clock_phase_s):
        raise frontend.FrontEndError("the slicer run did not write v(dinb)")
    _fake_blocks(monkeypatch, slicer=fails)
    with pytest.raises(blocks.BlockError, match="v\\(dinb\\)"):
        blocks.measure(None, tmp_path, dead_zone_rates=blocks.DEAD_ZONE_RATES_GBPS)


def test_measure_of_a_front_end_with_no_eye_is_a_bad_circuit_first_and_holds_no_lone_bit(monkeypatch, tmp_path):
    from test_blocks import _results as block_results
    p0 = block_results()[0]
    _fake_blocks(monkeypatch, pulse=dict(p0, v=-np.asarray(link.placeholder_params().v),
                                         dt_s=link.placeholder_params().dt_s, t0_s=link.placeholder_params().t0_s))
    with pytest.raises(blocks.BadCircuit) as e:
        blocks.measure(None, tmp_path, dead_zone_rates=blocks.DEAD_ZONE_RATES_GBPS)
    assert e.value.results["dead_zone_runs"] == {} and set(e.value.results["dead_zone_windows"]) == {4.0, 6.0}
    with pytest.raises(blocks.BlockError, match="no lone bit"):
        blocks.dead_zones(e.value.results)
