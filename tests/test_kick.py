"""Known answers for skacq.kick: a kick's peak, its recovery time, the code lines' edges."""
import math

import numpy as np
import pytest

from skacq import kick
from skacq.kick import code_source, dither_figures, kick_figures, window_mean

TS = 3e-9


def pulse(amp=0.023, tau=0.4e-9, before=40e-6, after=40.4e-6, t_stop=9e-9, n=30000, ripple=0.0):
    """before until TS, then after x (1 + amp exp(-(t - TS) / tau)), on a non-uniform grid."""
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0.0, TS, t_stop], rng.uniform(0, t_stop, n)]))
    x = np.where(t <= TS, before, after * (1 + amp * np.exp(-(t - TS) / tau)))
    x = x * (1 + ripple * np.sin(2 * np.pi * 8e9 * t))
    return t, x


def test_the_peak_and_recovery_of_a_known_exponential_kick():
    t, x = pulse()
    k = kick_figures(t, x, TS)
    assert k["peak_rel"] == pytest.approx(0.023, rel=1e-3)
    assert k["peak"] == pytest.approx(0.023 * 40.4e-6, rel=1e-3)
    assert k["t_peak"] == pytest.approx(0.0, abs=2e-12)
    # |x / after - 1| = amp exp(-t / tau) falls to 0.2 % at tau ln(amp / 0.002)
    assert k["recover_s"] == pytest.approx(0.4e-9 * math.log(0.023 / 0.002), abs=5e-12)
    assert k["shift_rel"] == pytest.approx(0.01, rel=1e-4)
    assert k["before"] == pytest.approx(40e-6) and k["after"] == pytest.approx(40.4e-6, rel=1e-6)
    assert k["ripple_rel"] == pytest.approx(0.0, abs=1e-12)


def test_a_dip_is_negative_and_a_twice_slower_kick_recovers_twice_later():
    t, x = pulse(amp=-0.012, tau=0.8e-9)
    k = kick_figures(t, x, TS)
    assert k["peak_rel"] == pytest.approx(-0.012, rel=1e-2)
    assert k["recover_s"] == pytest.approx(0.8e-9 * math.log(0.012 / 0.002), abs=2e-11)
    t, x = pulse(amp=0.0015)
    assert kick_figures(t, x, TS)["recover_s"] == 0.0


def test_the_ripple_before_the_step_is_seen():
    t, x = pulse(ripple=0.001)
    assert kick_figures(t, x, TS)["ripple_rel"] == pytest.approx(0.001, rel=2e-2)


@pytest.mark.parametrize("bad", ["nan", "short", "step_late", "step_early", "unordered"])
def test_kick_figures_refuse_a_garbled_waveform(bad):
    t, x = pulse()
    step = TS
    if bad == "nan":
        x = x.copy(); x[100] = np.nan
    elif bad == "short":
        t, x = t[:2], x[:2]
    elif bad == "step_late":
        step = 8.5e-9
    elif bad == "step_early":
        step = 0.5e-9
    elif bad == "unordered":
        t = t[::-1]
    with pytest.raises(ValueError):
        kick_figures(t, x, step)


def test_window_mean_of_a_ramp_and_of_a_window_outside():
    t = np.linspace(0, 1e-9, 7)
    x = 2.0 * t / 1e-9  # 0..2
    assert window_mean(t, x, 0.25e-9, 0.75e-9) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        window_mean(t, x, 0.5e-9, 2e-9)


def test_dither_figures_against_a_static_value():
    t = np.linspace(0, 4e-9, 4001)
    x = 1.0 + 0.01 * np.sign(np.sin(2 * np.pi * t / 2e-9 + 0.1)) + 0.002
    d = dither_figures(t, x, 0.0, 4e-9, 1.0)
    assert d["peak"] == pytest.approx(0.012, rel=1e-6)
    assert d["mean"] == pytest.approx(1.002, abs=1e-4)
    with pytest.raises(ValueError):
        dither_figures(t, x, 0.0, 4e-9, 0.0)


def test_code_lines_step_each_bit_of_127_to_128():
    lines = [l for i in range(8) for l in code_source(i, [(0.0, 127), (TS, 128)], 0.7)]
    assert lines[0] == f"Vc0 c0_s 0 PWL(0 0.7 {TS:.6g} 0.7 {TS + kick.EDGE_S:.6g} 0)"
    assert lines[14] == f"Vc7 c7_s 0 PWL(0 0 {TS:.6g} 0 {TS + kick.EDGE_S:.6g} 0.7)"
    assert lines[1] == "Rc0 c0_s code0 1000"
    with pytest.raises(ValueError):
        code_source(0, [(0.0, 0), (1e-12, 255)], 0.7)
    with pytest.raises(ValueError):
        code_source(0, [(1e-9, 0)], 0.7)
    with pytest.raises(ValueError):
        kick.kick_deck([(0.0, 0), (TS, 256)], 9e-9, "tt", 0.5)


@pytest.mark.parametrize("first,second", [(+0.004, -0.012), (-0.004, +0.012), (+0.012, -0.004), (-0.012, +0.004)])
def test_the_peak_is_the_largest_excursion_in_either_order_and_sign(first, second):
    # two bumps after the step: the peak is the larger in magnitude, with its sign, wherever it falls
    t = np.linspace(0, 9e-9, 90001)
    after = 40e-6
    x = np.where(t <= TS, after, after * (1 + first * np.exp(-((t - TS - 0.3e-9) / 0.05e-9) ** 2)
                                          + second * np.exp(-((t - TS - 1.0e-9) / 0.05e-9) ** 2)))
    k = kick_figures(t, x, TS)
    big = first if abs(first) > abs(second) else second
    assert k["peak_rel"] == pytest.approx(big, rel=1e-3)
    assert k["t_peak"] == pytest.approx(0.3e-9 if big == first else 1.0e-9, abs=2e-12)


def test_a_kick_that_never_settles_has_no_recovery_time():
    t, x = pulse(amp=0.5, tau=20e-9)     # still 0.5 exp(-6/20) = 37 % off at the run's end
    assert math.isnan(kick_figures(t, x, TS)["recover_s"])


def test_dither_peak_keeps_its_sign_below_the_static_value():
    t = np.linspace(0, 4e-9, 4001)
    x = 1.0 + 0.01 * np.sign(np.sin(2 * np.pi * t / 2e-9 + 0.1)) - 0.002
    d = dither_figures(t, x, 0.0, 4e-9, 1.0)
    assert d["peak"] == pytest.approx(-0.012, rel=1e-6)
