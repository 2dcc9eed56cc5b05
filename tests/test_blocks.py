"""skacq.blocks: the block measurements' results become the link model's parameters, field by field."""
import numpy as np
import pytest

from skacq import blocks, link

PH = link.placeholder_params()


def _results():
    pulse = {"dt_s": 1e-12, "t0_s": 3.5e-9, "v": np.linspace(0, 0.1, 50), "dc_v": 1e-3,
             "din_delay_rise_s": 31e-12, "dinb_delay_rise_s": 33e-12, "dinb_delay_fall_s": 25e-12,
             "din_delay_fall_s": 24e-12, "main_cursor_v": 0.13, "residual_v_rms": 3e-3,
             "din_lone_bit_min_s": 113e-12, "fdf_lone_bit_min_s": 120.6e-12}
    noise = {"noise_v_rms": 2.5e-3}
    aperture = {"aperture_s": 1.9e-12}
    votes = {"up_means_late": True, "up_late": 4, "dn_late": 0, "up_early": 0, "dn_early": 4}
    windows = {"fdf_start_s": 16e-12, "fdf_end_s": 129e-12, "fdfq_start_s": 17e-12, "fdfq_end_s": 128e-12,
               "fds_lead_s": 5.6e-12, "fds_lag_s": 2.6e-12, "up_width_s": 50e-12, "dn_width_s": 55e-12,
               "sw_capture": {"capture_s": -37e-12, "clear_end_s": -37e-12}, "fdf_width_s": 112.7e-12,
               "sw_merge_end_up_s": 57.7e-12, "sw_merge_end_dn_s": 55.1e-12}
    table = {"f_hz": PH.f_hz, "iq_s": 61e-12, "point": (2, 128), "duty": {"cki": 0.498, "ckib": 0.502, "ckq": 0.5, "ckqb": 0.5}}
    clk_word = {"clk_word_delay_s": 22e-12, "cpu_s": 90.0}
    return pulse, noise, aperture, votes, windows, table, clk_word


def test_params_take_each_figure_from_its_measurement():
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    p = blocks.params_from(pulse, noise, aperture, votes, windows, table, clk_word)
    assert (p.din_delay_rise_s, p.dinb_delay_rise_s, p.dinb_delay_fall_s) == (31e-12, 33e-12, 25e-12)
    assert (p.noise_v_rms, p.aperture_s, p.dc_v) == (2.5e-3, 1.9e-12, 1e-3)
    assert (p.fdf_start_s, p.fdf_end_s, p.fdfq_start_s, p.fdfq_end_s) == (16e-12, 129e-12, 17e-12, 128e-12)
    assert (p.fds_lead_s, p.fds_lag_s, p.up_width_s, p.dn_width_s) == (5.6e-12, 2.6e-12, 50e-12, 55e-12)
    assert p.iq_s == pytest.approx(61e-12 * PH.f_hz[2, 128] / 4e9) and p.duty == pytest.approx(0.5) and p.fd_period_s == 250e-12
    assert p.clk_word_delay_s == 22e-12                  # measured at the corner, not tt's constant
    # fd_sw's merge end: the later of the two flags'
    assert p.sw_capture == {"capture_s": -37e-12, "clear_end_s": -37e-12, "merge_end_s": 57.7e-12}
    lines = dict(l.split(" = ") for l in blocks.figure_lines(p, {"pulse": pulse, "windows": windows,
                 "aperture": aperture, "noise": noise, "votes": votes, "cpu_s": 1.0}))
    # the dead zone from the lone bit as fd_faster takes it: (120.6 - 112.7) / 125 ps
    assert float(lines["blk_dead_zone_edge_pct"]) == pytest.approx(6.32, abs=0.01)
    assert float(lines["blk_dinb_delay_fall_ps"]) == pytest.approx(25.0)


def test_votes_of_the_other_sense_are_run_so_and_said_on_stderr(capsys):
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    assert blocks.params_from(pulse, noise, aperture, votes, windows, table, clk_word).vote_sign == 1.0
    other = dict(votes, up_means_late=False, up_late=0, dn_late=4, up_early=4, dn_early=0)
    p = blocks.params_from(pulse, noise, aperture, other, windows, table, clk_word)
    assert p.vote_sign == -1.0
    assert "up votes mean 'clock early'" in capsys.readouterr().err


def test_a_detector_half_that_never_flagged_and_codes_with_no_clock_reach_the_model(capsys):
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    w = {k: v for k, v in windows.items() if not k.startswith("fdf") and k != "up_width_s"}
    reg = np.ones((3, 256), bool)
    reg[0, :100] = False
    p = blocks.params_from(pulse, noise, aperture, votes, dict(w, up_flags=0, dn_flags=1), dict(table, regular=reg),
                           clk_word)
    assert p.up_flags == 0.0 and p.dn_flags == 1.0 and not p.clock_at(0, 99) and p.clock_at(0, 100)
    err = capsys.readouterr().err
    assert "fd_faster never flagged" in err and "band 0 100 of 256" in err
    lines = dict(l.split(" = ") for l in blocks.figure_lines(p, {"pulse": pulse, "windows": w, "aperture": aperture,
                                                                  "noise": noise, "votes": votes, "cpu_s": 1.0}))
    assert lines["blk_fd_up_flags"] == "0" and lines["blk_fd_dn_flags"] == "1"
    assert "blk_fdf_start_ps" not in lines and "blk_dead_zone_edge_pct" not in lines and "blk_fds_lead_ps" in lines
    assert lines["blk_ring_irregular_codes"] == "100"
    assert float(lines["blk_ring_band0_ghz_lo"]) == pytest.approx(PH.f_hz[0, 100] / 1e9, abs=1e-4)
    with pytest.raises(blocks.BlockError):
        blocks.params_from(pulse, noise, aperture, votes, dict(windows, up_flags=2), table, clk_word)


def test_params_refuse_a_missing_figure():
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    with pytest.raises(blocks.BlockError, match="up_means_late"):
        blocks.params_from(pulse, noise, aperture, {"up_late": 4}, windows, table, clk_word)
    del pulse["dinb_delay_fall_s"]
    with pytest.raises(blocks.BlockError, match="dinb_delay_fall_s"):
        blocks.params_from(pulse, noise, aperture, votes, windows, table, clk_word)
    pulse, *_ = _results()
    with pytest.raises(blocks.BlockError):
        blocks.params_from(dict(pulse, dt_s=float("nan")), noise, aperture, votes, windows, table, clk_word)


def test_params_refuse_a_missing_word_clock_delay():
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    with pytest.raises(blocks.BlockError, match="clk_word_delay_s"):
        blocks.params_from(pulse, noise, aperture, votes, windows, table, {"cpu_s": 1.0})


def _fake_measurements(monkeypatch, pulse=None, table=None):
    from skacq import datapath, fdmeas, frontend, ring
    p0, noise, aperture, votes, windows, t0, clk_word = _results()
    got = {"pulse": pulse or p0, "noise": noise, "aperture": aperture, "votes": votes, "windows": windows,
           "table": t0, "clk_word": clk_word}
    for mod, name, key in ((frontend, "pulse_response", "pulse"), (frontend, "noise", "noise"),
                           (frontend, "aperture", "aperture"), (frontend, "votes", "votes"),
                           (fdmeas, "windows", "windows"), (datapath, "clk_word_delay", "clk_word")):
        monkeypatch.setattr(mod, name, lambda corner, folder, _k=key: got[_k])
    monkeypatch.setattr(ring, "table", table or (lambda corner, folder: got["table"]))


def test_measure_gives_a_model_for_good_blocks(monkeypatch, tmp_path):
    _fake_measurements(monkeypatch)
    p, res = blocks.measure(None, tmp_path)
    assert isinstance(p, link.LinkParams) and set(res) >= {"pulse", "table", "votes", "cpu_s"}


def test_measure_of_an_inverted_front_end_is_a_bad_circuit_with_its_results(monkeypatch, tmp_path):
    pulse = _results()[0]
    _fake_measurements(monkeypatch, pulse=dict(pulse, v=-pulse["v"], main_cursor_v=-0.13))
    with pytest.raises(blocks.BadCircuit, match="settled step is not positive") as e:
        blocks.measure(None, tmp_path)
    assert e.value.results["pulse"]["main_cursor_v"] == -0.13


def test_measure_of_a_ring_with_no_regular_clock_is_a_bad_circuit(monkeypatch, tmp_path):
    from skacq import ring

    def none(corner, folder):
        raise ring.NoRegularClock("table: no run gave a regular clock")
    _fake_measurements(monkeypatch, table=none)
    with pytest.raises(blocks.BadCircuit, match="no code gives a regular clock") as e:
        blocks.measure(None, tmp_path)
    assert "pulse" in e.value.results and "table" not in e.value.results


def test_the_quadrature_delay_is_restated_at_4_ghz_and_a_table_without_its_point_fails():
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    f = np.array(PH.f_hz, dtype=float)
    f[1, 100] = 2e9                       # the delay measured at a 2 GHz point: 125 ps is a quarter
    p = blocks.params_from(pulse, noise, aperture, votes, windows,
                           dict(table, f_hz=f, iq_s=125e-12, point=(1, 100)), clk_word)
    assert p.iq_s == pytest.approx(62.5e-12, rel=1e-9)
    for bad in ({k: v for k, v in table.items() if k != "point"}, dict(table, point=(7, 0)),
                dict(table, point="b2")):
        with pytest.raises(blocks.BlockError):
            blocks.params_from(pulse, noise, aperture, votes, windows, bad, clk_word)


# ---- whether the 8 Gb/s pulse has a step (the rates' runs stand behind its own failure)

def _step_pulse(scale=1.0):
    p = link.placeholder_params()
    return {"dt_s": p.dt_s, "t0_s": p.t0_s, "v": scale * np.asarray(p.v), "dc_v": p.dc_v}


def test_a_pulse_has_a_step_when_its_settled_step_is_positive_and_none_when_inverted_or_flat():
    from skacq import frontend
    assert blocks._pulse_has_step(_step_pulse())
    assert blocks._pulse_has_step(None)                   # no pulse yet: its own failure stands elsewhere
    pr = frontend.PulseResponse(residual_v_rms=1e-3, **_step_pulse())
    assert blocks._pulse_has_step(pr)                     # the measurement's own object, read by field
    assert not blocks._pulse_has_step(_step_pulse(-1.0))  # a polarity slip
    assert not blocks._pulse_has_step(_step_pulse(0.0))   # no gain
    assert blocks._pulse_has_step(_step_pulse(0.01))      # a small step is still a step


def test_whether_a_pulse_has_a_step_fails_on_a_missing_field():
    bad = _step_pulse()
    del bad["dc_v"]
    with pytest.raises(KeyError):
        blocks._pulse_has_step(bad)


# ---- the pulse at a rate: what blocks.rate_pulse asks of frontend.rate_pulse, and its refusals

def test_the_pulse_at_a_rate_runs_in_its_folder_at_that_rates_ui_and_the_8_gbps_pulses_phase(monkeypatch, tmp_path):
    from skacq import frontend
    seen = []

    def run(corner, folder, ui_s, clock_phase_s):
        seen.append((corner, folder, ui_s, clock_phase_s))
        return {"ui_s": ui_s}
    monkeypatch.setattr(frontend, "rate_pulse", run)
    pr = frontend.PulseResponse(residual_v_rms=1e-3, **_step_pulse())
    t_x = frontend.PR_DELAY_S + link.FrontEnd(link.placeholder_params()).tau_x
    for rate, ui in ((4.0, 250e-12), (6.0, link.ui_of_rate(6.0)), (7.5, link.ui_of_rate(7.5))):
        assert blocks.rate_pulse("ss", tmp_path / f"r{rate:g}", rate, pr) == {"ui_s": ui}
        corner, folder, u, ph = seen[-1]
        assert (corner, folder) == ("ss", tmp_path / f"r{rate:g}") and u == pytest.approx(ui)
        assert ph == pytest.approx(frontend.rate_clock_phase(ui, t_x)) and 0 <= ph < ui
    assert blocks.rate_phase(4.0, pr) == pytest.approx(seen[0][3])


def test_the_pulse_at_a_rate_refuses_a_rate_outside_the_mode_and_wraps_a_failed_run(monkeypatch, tmp_path):
    from skacq import frontend, spice
    asked = []
    monkeypatch.setattr(frontend, "rate_pulse", lambda *a: asked.append(a))
    with pytest.raises(ValueError):
        blocks.rate_pulse("tt", tmp_path, 9.0, _step_pulse())
    with pytest.raises(blocks.BlockError, match="no clock phase"):
        blocks.rate_pulse("tt", tmp_path, 4.0, _step_pulse(0.0))
    assert asked == []                                     # neither reached a run

    def stops(corner, folder, ui_s, clock_phase_s):
        raise spice.SpiceError("rate_pulse: ngspice stopped ('Timestep too small')")
    monkeypatch.setattr(frontend, "rate_pulse", stops)
    with pytest.raises(blocks.BlockError, match="the pulse at 4 Gb/s could not be measured: .*Timestep"):
        blocks.rate_pulse("tt", tmp_path, 4.0, _step_pulse())
