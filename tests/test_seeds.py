"""Known answers for the mismatch law's functions (skacq.seeds): the corner's threshold sigma and
the draws' refusal of a sigma that would give nominal copies. No simulation."""
import math

import numpy as np
import pytest

from skacq import seeds
from skacq.seeds import SEED, SeedError


def _header(monkeypatch, text):
    monkeypatch.delenv("SIGNOFF_SIGMA_VT_FIN", raising=False)
    monkeypatch.setattr(seeds.spice, "header", lambda corner=None: text)


def test_sigma_vt_fin_is_the_header_s_param_in_volts(monkeypatch):
    _header(monkeypatch, ".temp 25\n.param vdd=0.7\n.param sigma_vt_fin=0.025\n.param cwire=0.15e-15\n")
    assert seeds.sigma_vt_fin("tt") == 0.025
    _header(monkeypatch, ".PARAM  SIGMA_VT_FIN = 5e-2 \n")
    assert seeds.sigma_vt_fin("tt") == 0.05                          # twice, read as twice


def test_sigma_vt_fin_under_signoff_is_its_environment_s(monkeypatch):
    _header(monkeypatch, ".param sigma_vt_fin=0.025\n")
    monkeypatch.setenv("SIGNOFF_SIGMA_VT_FIN", "0.0125")
    assert seeds.sigma_vt_fin(None) == 0.0125
    assert seeds.sigma_vt_fin("tt") == 0.025                          # a corner named by hand reads its header


@pytest.mark.parametrize("text", ["", ".param vdd=0.7\n",                                 # missing
                                  ".param sigma_vt_fin=0.025\n.param sigma_vt_fin=0.03\n",  # twice
                                  ".param sigma_vt_fin=25m\n", ".param sigma_vt_fin={s}\n",  # not a number
                                  ".param sigma_vt_fin=0\n", ".param sigma_vt_fin=-0.025\n",
                                  ".param sigma_vt_fin=nan\n", ".param sigma_vt_fin=inf\n"])
def test_a_missing_garbled_or_non_positive_header_sigma_fails(monkeypatch, text):
    _header(monkeypatch, text)
    with pytest.raises(SeedError, match="sigma_vt_fin"):
        seeds.sigma_vt_fin("tt")


@pytest.mark.parametrize("value", ["0", "0.0", "-0.01", "abc", "nan", "inf"])
def test_a_garbled_or_non_positive_signoff_sigma_fails(monkeypatch, value):
    _header(monkeypatch, ".param sigma_vt_fin=0.025\n")
    monkeypatch.setenv("SIGNOFF_SIGMA_VT_FIN", value)
    with pytest.raises(SeedError, match="sigma_vt_fin"):
        seeds.sigma_vt_fin(None)


@pytest.mark.parametrize("sigma", [0, 0.0, -0.025, float("nan"), float("inf"), "0.025", None])
def test_the_draws_refuse_a_sigma_that_is_not_positive(sigma):
    with pytest.raises(SeedError, match="sigma_vt_fin"):
        seeds.draw_delvtrand({"N1": 4, "N2": 16}, sigma, 3)


def test_the_draws_follow_the_law_at_a_positive_sigma():
    d = seeds.draw_delvtrand({"N1": 4, "N2": 16}, 0.025, (3, 2))
    z = np.random.default_rng([SEED, 3, 2]).standard_normal(2)
    assert d["N1"] == pytest.approx(z[0] * 0.025 / 2) and d["N2"] == pytest.approx(z[1] * 0.025 / 4)
    assert seeds.draw_delvtrand({"N1": 4}, 0.05, (3, 2))["N1"] == pytest.approx(2 * d["N1"])
    assert math.isfinite(d["N1"])
