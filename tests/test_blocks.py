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
    table = {"f_hz": PH.f_hz, "iq_s": 61e-12, "duty": {"cki": 0.498, "ckib": 0.502, "ckq": 0.5, "ckqb": 0.5}}
    clk_word = {"clk_word_delay_s": 22e-12, "cpu_s": 90.0}
    return pulse, noise, aperture, votes, windows, table, clk_word


def test_params_take_each_figure_from_its_measurement():
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    p = blocks.params_from(pulse, noise, aperture, votes, windows, table, clk_word)
    assert (p.din_delay_rise_s, p.dinb_delay_rise_s, p.dinb_delay_fall_s) == (31e-12, 33e-12, 25e-12)
    assert (p.noise_v_rms, p.aperture_s, p.dc_v) == (2.5e-3, 1.9e-12, 1e-3)
    assert (p.fdf_start_s, p.fdf_end_s, p.fdfq_start_s, p.fdfq_end_s) == (16e-12, 129e-12, 17e-12, 128e-12)
    assert (p.fds_lead_s, p.fds_lag_s, p.up_width_s, p.dn_width_s) == (5.6e-12, 2.6e-12, 50e-12, 55e-12)
    assert p.iq_s == 61e-12 and p.duty == pytest.approx(0.5) and p.fd_period_s == 250e-12
    assert p.clk_word_delay_s == 22e-12                  # measured at the corner, not tt's constant
    # fd_sw's merge end: the later of the two flags'
    assert p.sw_capture == {"capture_s": -37e-12, "clear_end_s": -37e-12, "merge_end_s": 57.7e-12}
    lines = dict(l.split(" = ") for l in blocks.figure_lines(p, {"pulse": pulse, "windows": windows,
                 "aperture": aperture, "noise": noise, "votes": votes, "cpu_s": 1.0}))
    # the dead zone from the lone bit as fd_faster takes it: (120.6 - 112.7) / 125 ps
    assert float(lines["blk_dead_zone_edge_pct"]) == pytest.approx(6.32, abs=0.01)
    assert float(lines["blk_dinb_delay_fall_ps"]) == pytest.approx(25.0)


def test_params_refuse_votes_of_the_other_sense_and_a_missing_figure():
    pulse, noise, aperture, votes, windows, table, clk_word = _results()
    with pytest.raises(blocks.BlockError, match="up = clock late"):
        blocks.params_from(pulse, noise, aperture, dict(votes, up_means_late=False), windows, table, clk_word)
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
