"""The pulse at each rate of the continuous-rate run (skacq.frontend.rate_pulse_plan, rate_pulse_fit;
skacq.blocks.params_at_rate, rate_models, pulse_rates, rate_pulse_lines; skacq.acquire.model_runs
with each rate's parameters): known answers on waveforms and pulses written here, and missing or
garbled inputs, which must fail."""
import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from skacq import acquire, blocks, frontend, link, loop, prbs

PS = 1e-12


def test_the_short_runs_plan_at_4_and_6_gbps_has_its_pattern_span_and_stop_time_from_its_inputs():
    p4 = frontend.rate_pulse_plan(250 * PS)
    assert p4["span_ui"] == 16 and p4["taps"] == (5, 3)
    assert p4["t_a"] == pytest.approx(0.2e-9 + 3.875e-9)
    assert p4["t_b"] == pytest.approx(p4["t_a"] + (16 + 32) * 250 * PS)
    assert p4["t_stop_s"] == pytest.approx(16.085e-9)
    assert p4["bits"].size == 65 and np.array_equal(p4["bits"][:31], p4["bits"][31:62])   # PRBS5: 31 bits
    assert np.array_equal(p4["bits"], prbs.prbs7(65, seed=0x1F, taps=(5, 3)))
    p6 = frontend.rate_pulse_plan(link.ui_of_rate(6.0))
    assert p6["span_ui"] == 24 and p6["bits"].size == 81
    assert p6["t_stop_s"] == pytest.approx(0.2e-9 + 3.875e-9 + 56 * link.ui_of_rate(6.0) + 10 * PS)
    p6x = frontend.rate_pulse_plan(link.ui_of_rate(6.0), extra_ui=64, taps=(6, 5))
    assert p6x["t_b"] - p6x["t_a"] == pytest.approx(88 * link.ui_of_rate(6.0)) and p6x["taps"] == (6, 5)


@pytest.mark.parametrize("kw", [dict(ui_s=100 * PS), dict(ui_s=250 * PS, taps=(4, 3)),
                                dict(ui_s=250 * PS, extra_ui=0), dict(ui_s=250 * PS, taps="x")])
def test_a_plan_outside_the_range_with_a_pattern_shorter_than_its_span_or_no_rows_is_refused(kw):
    with pytest.raises(frontend.FrontEndError):
        frontend.rate_pulse_plan(**kw)


def test_the_short_runs_deck_sends_the_plans_bits_to_its_stop_and_saves_only_what_the_fit_reads():
    ui = 250 * PS
    plan = frontend.rate_pulse_plan(ui)
    deck = frontend.pulse_deck("tt", "r.txt", ui_s=ui, clock_phase_s=20.5 * PS, plan=plan, start=(0.5, ".ic v(x)=0\n"))
    assert ".save v(slp) v(sln) v(vcm)" in deck and ".tran 2p 1.6085e-08 0 2p" in deck   # max_step as given
    assert plan["max_step"] == "4p"
    deck4 = frontend.pulse_deck("tt", "r.txt", ui_s=ui, clock_phase_s=20.5 * PS, plan=plan, max_step=plan["max_step"],
                                start=(0.5, ".ic v(x)=0\n"))
    assert ".tran 2p 1.6085e-08 0 4p" in deck4
    assert "wrdata r.txt v(slp) v(sln) v(vcm)" in deck
    plain = frontend.pulse_deck("tt", "r.txt", ui_s=ui, clock_phase_s=20.5 * PS, start=(0.5, ".ic v(x)=0\n"))
    assert ".save" not in plain and "v(din)" in plain                       # the full run's deck as it was
    with pytest.raises(frontend.FrontEndError, match="plan"):
        frontend.pulse_deck("tt", "r.txt", ui_s=link.ui_of_rate(6.0), plan=plan)


def _wave(plan, p, dc=0.01, vcm=None, t_end=None):
    """The slicer input of the plan's bits through a known pulse p (on the plan's grid), as the fit's
    model says, on a 1 ps grid; vcm at rx_term's divider."""
    ui = plan["ui_s"]
    t = np.arange(0.0, (t_end or plan["t_stop_s"]), 1 * PS)
    fe = SimpleNamespace(dt_s=ui / 32, t0_s=frontend.PULSE_T0_S, v=p, dc_v=dc, ui_s=ui)
    a = 2.0 * plan["bits"] - 1.0
    v = np.full(t.size, dc)
    grid = fe.t0_s + fe.dt_s * np.arange(p.size)
    for k, ak in enumerate(a):
        v += ak * np.interp(t - frontend.PR_DELAY_S - k * ui, grid, p, left=0.0, right=0.0)
    last = a[-1]
    for k in range(a.size, a.size + 80):                   # the EMF holds its last level
        v += last * np.interp(t - frontend.PR_DELAY_S - k * ui, grid, p, left=0.0, right=0.0)
    vdd = 0.7
    return {"time": t, "v(slp)": 0.5 * v + 0.4, "v(sln)": -0.5 * v + 0.4,
            "v(vcm)": np.full(t.size, frontend.VCM_SHARE * vdd if vcm is None else vcm)}, vdd


def _known_pulse(plan):
    m = plan["span_ui"] * 32
    j = np.arange(m)
    return 0.15 * np.exp(-0.5 * ((j - 40) / 9.0) ** 2) + 0.02 * np.exp(-j / 60.0) * (j > 40)


def test_the_fit_of_a_short_run_recovers_a_known_pulse_and_its_mean():
    plan = frontend.rate_pulse_plan(250 * PS)
    p = _known_pulse(plan)
    w, vdd = _wave(plan, p)
    pr = frontend.rate_pulse_fit(w, plan, vdd)
    assert pr.ui_s == 250 * PS and pr.dt_s == pytest.approx(250 * PS / 32) and pr.v.size == p.size
    assert np.max(np.abs(pr.v - p)) < 1e-3 and pr.dc_v == pytest.approx(0.01, abs=2e-4)
    assert pr.main_cursor_v == pytest.approx(p.max(), rel=0.01) and pr.residual_v_rms < 3e-4
    assert pr.vcm_v == pytest.approx(frontend.VCM_SHARE * vdd)
    w2, _ = _wave(plan, 2 * p)                              # a factor of 2 shows
    assert frontend.rate_pulse_fit(w2, plan, vdd).main_cursor_v == pytest.approx(2 * p.max(), rel=0.01)


@pytest.mark.parametrize("spoil", ["no_vcm", "no_sln", "nan", "short", "vcm_off"])
def test_a_missing_or_garbled_short_run_output_fails(spoil):
    plan = frontend.rate_pulse_plan(250 * PS)
    w, vdd = _wave(plan, _known_pulse(plan))
    if spoil == "no_vcm":
        del w["v(vcm)"]
    elif spoil == "no_sln":
        del w["v(sln)"]
    elif spoil == "nan":
        w["v(slp)"][5000] = np.nan
    elif spoil == "short":
        w = {k: x[: x.size // 2] for k, x in w.items()}
    else:
        w["v(vcm)"] = w["v(vcm)"] + 0.01
    with pytest.raises(frontend.FrontEndError):
        frontend.rate_pulse_fit(w, plan, vdd)


def test_an_unreadable_run_output_fails(tmp_path):
    (tmp_path / "rate_pulse.txt").write_text("time v(slp)\n1e-12 garbled\n")
    with pytest.raises(Exception):
        frontend.rate_pulse_fit(frontend.read_wave(tmp_path / "rate_pulse.txt"), frontend.rate_pulse_plan(250 * PS), 0.7)
    with pytest.raises(Exception):
        frontend.read_wave(tmp_path / "missing.txt")


def _pulse_at(rate, scale=1.0, dc=0.003):
    p = link.placeholder_params()
    return dict(dt_s=link.ui_of_rate(rate) / 32, t0_s=3.875e-9, v=scale * np.asarray(p.v), dc_v=dc,
                ui_s=link.ui_of_rate(rate), main_cursor_v=0.1, residual_v_rms=0.002)


def test_the_params_at_a_rate_take_that_rates_pulse_and_keep_every_other_figure():
    p = link.placeholder_params()
    pulses = {4.0: _pulse_at(4.0, 0.5), 6.0: _pulse_at(6.0, 2.0, dc=-0.004)}
    for r, d in pulses.items():
        q = blocks.params_at_rate(p, pulses, r)
        assert q is not p and q.ui_s == link.ui_of_rate(r) and q.dt_s == d["dt_s"] and q.dc_v == d["dc_v"]
        assert np.array_equal(q.v, d["v"]) and q.t0_s == d["t0_s"]
        for f in dataclasses.fields(p):
            if f.name not in blocks.PULSE_FIELDS:
                assert np.array_equal(np.asarray(getattr(q, f.name), dtype=object),
                                      np.asarray(getattr(p, f.name), dtype=object)), f.name
    assert blocks.params_at_rate(p, pulses, 8.0) is p                      # 8 Gb/s keeps its pulse
    assert blocks.params_at_rate(p, pulses, 4.0).v[10] == pytest.approx(0.5 * p.v[10])
    assert blocks.params_at_rate(p, pulses, 6.0).v[10] == pytest.approx(2.0 * p.v[10])


def test_a_rate_with_no_pulse_a_pulse_of_another_rate_or_a_garbled_pulse_is_refused():
    p = link.placeholder_params()
    with pytest.raises(blocks.BlockError, match="no pulse was measured at 5"):
        blocks.params_at_rate(p, {4.0: _pulse_at(4.0)}, 5.0)
    with pytest.raises(blocks.BlockError, match="fitted at a UI"):
        blocks.params_at_rate(p, {5.0: _pulse_at(4.0)}, 5.0)
    bad = _pulse_at(4.0)
    del bad["dc_v"]
    with pytest.raises(blocks.BlockError, match="lacks"):
        blocks.params_at_rate(p, {4.0: bad}, 4.0)
    with pytest.raises(blocks.BlockError, match="makes no model"):
        blocks.params_at_rate(p, {4.0: dict(_pulse_at(4.0), v=[0.1, np.nan, 0.1, 0.1])}, 4.0)
    with pytest.raises(ValueError):
        blocks.params_at_rate(p, {}, 9.0)


def test_a_pulse_with_no_nrz_eye_puts_its_rate_apart_and_says_so(capsys):
    p = link.placeholder_params()
    good, bad = blocks.rate_models(p, {4.0: _pulse_at(4.0), 6.0: _pulse_at(6.0, -1.0)})
    assert set(good) == {4.0} and set(bad) == {6.0} and "settled step" in bad[6.0]
    assert "6 Gb/s" in capsys.readouterr().err
    lines = blocks.rate_pulse_lines({"rate_pulses": {4.0: _pulse_at(4.0), 6.0: _pulse_at(6.0, -1.0)}}, bad)
    figs = dict(l.split(" = ") for l in lines if not l.startswith("#"))
    assert figs["blk_pulse_4g_main_mv"] == "100.00" and "blk_pulse_4g_model_eye_mv" in figs
    assert "blk_pulse_6g_model_eye_mv" not in figs and any(l.startswith("# blk_pulse_6g") for l in lines)


def test_the_rates_that_need_their_own_pulse_are_the_runs_but_8_gbps_once_each():
    assert blocks.pulse_rates((8.0, 4.0, 6.0, 4.0)) == [4.0, 6.0]
    assert blocks.pulse_rates(acquire.CR_RATES_GBPS) == [4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5]
    assert blocks.rate_tag(4.5) == "4p5g" and blocks.rate_tag(4.0) == "4g"
    with pytest.raises(ValueError):
        blocks.pulse_rates((3.0,))


def _trace(n, lock_from=100):
    lock = np.zeros(n, dtype=int)
    lock[lock_from:] = 1
    return {"lock": lock.tolist(), "t_s": (2e-9 * (np.arange(n) + 1)).tolist(), "f_ck_hz": [4e9] * n,
            "f_data_hz": [4e9] * n, "bit_errors": [0] * n, "slips": [0] * n, "p_err": [0.0] * n,
            "bits_compared": [16] * n, "code": [100] * n, "band": [1] * n, "cal_fail": [0] * n,
            "state": [7] * n, "unknown": [0] * n}


def _fake_split(seen):
    def run(build_dir, folder, params, cases, processes, rate_params=None):
        seen["named"] = {c["name"]: c.get("params") for c in cases}
        seen["rate_params"] = rate_params
        return {c["name"]: _trace(c["words"]) for c in cases}
    return run


def test_the_model_runs_put_each_rates_starts_and_the_4_gbps_search_on_that_rates_parameters(monkeypatch, tmp_path):
    p = link.placeholder_params()
    q4 = blocks.params_at_rate(p, {4.0: _pulse_at(4.0, 0.7)}, 4.0)
    seen = {}
    monkeypatch.setattr(loop, "build", lambda folder: folder)
    monkeypatch.setattr(acquire, "run_split", _fake_split(seen))
    starts = acquire.default_starts()[:2]
    out = acquire.model_runs(p, tmp_path, (4.0, 8.0), 2, starts=starts, rate_params={4.0: q4})
    named = seen["named"]
    assert named["cr_jtol_4g"] == "4" and named["jtol"] is None
    assert all(named[n] == "4" for n in named if n.startswith("cr_4.00g"))
    assert all(named[n] is None for n in named if n.startswith("cr_8.00g") or n in {s["name"] for s in starts})
    assert seen["rate_params"] == {"4": q4} and out["skipped"] == 0
    with pytest.raises(acquire.JudgeError, match="no parameters at 4"):
        acquire.model_runs(p, tmp_path, (4.0, 8.0), 2, starts=starts, rate_params={6.0: q4})


def test_the_starts_at_a_rate_with_no_model_are_not_run_and_counted_unlocked(monkeypatch, tmp_path):
    p = link.placeholder_params()
    seen = {}
    monkeypatch.setattr(loop, "build", lambda folder: folder)
    monkeypatch.setattr(acquire, "run_split", _fake_split(seen))
    starts = acquire.default_starts()[:2]
    out = acquire.model_runs(p, tmp_path, (4.0, 8.0), 2, starts=starts, rate_params={},
                             bad_rates={4.0: "the pulse's settled step is not positive"})
    assert not any(n.startswith("cr_4.00g") or n == "cr_jtol_4g" for n in seen["named"])
    cr = out["cr"]
    at4 = [s["name"] for s in cr["starts"] if s["rate_gbps"] == 4.0]
    assert len(at4) == 9 and out["skipped"] == 10
    assert all(not cr["verdicts"][n].locked and "not run" in cr["verdicts"][n].reason for n in at4)
    assert cr["per_rate"][4.0]["unlocked"] == 9 and cr["per_rate"][8.0]["locked"] == cr["per_rate"][8.0]["starts"]
    assert out["cr_jtol"]["jtol_5mhz_uipp"] == 0.0 and not out["cr_jtol"]["locked_before"]
    from skacq import lane
    lines = lane.cr_lines(cr, out["cr_jtol"])
    figs = dict(l.split(" = ") for l in lines if not l.startswith("#"))
    assert figs["cr_jtol_5mhz_4g_uipp"] == "0.000" and "cr_jtol_4g_kp_step_ppm" not in figs
    assert any("not run" in l for l in lines)


def test_a_rate_whose_pulse_can_not_be_measured_is_a_clear_error(monkeypatch, tmp_path):
    p = link.placeholder_params()
    pulse = dict(dt_s=p.dt_s, t0_s=p.t0_s, v=p.v, dc_v=p.dc_v)

    def fails(corner, folder, ui_s, clock_phase_s):
        raise frontend.FrontEndError("the pulse run at 5 Gb/s did not write v(vcm)")
    monkeypatch.setattr(frontend, "rate_pulse", fails)
    with pytest.raises(blocks.BlockError, match="the pulse at 5 Gb/s could not be measured: .*v\\(vcm\\)"):
        blocks.rate_pulse("tt", tmp_path, 5.0, pulse)
    seen = {}

    def ok(corner, folder, ui_s, clock_phase_s):
        seen.update(ui=ui_s, phase=clock_phase_s)
        return "pulse"
    monkeypatch.setattr(frontend, "rate_pulse", ok)
    assert blocks.rate_pulse("tt", tmp_path, 5.0, pulse) == "pulse" and seen["ui"] == 200e-12
    t_x = frontend.PR_DELAY_S + link.FrontEnd(p).tau_x
    assert seen["phase"] == pytest.approx(frontend.rate_clock_phase(200e-12, t_x))
    with pytest.raises(blocks.BlockError, match="no clock phase"):
        blocks.rate_pulse("tt", tmp_path, 5.0, dict(pulse, v=-np.asarray(p.v)))
