"""The model's flag-rate lines (skacq.lane.fd_rate_lines): the clock phases each offset runs over."""
import dataclasses
import math
import re

import pytest

from skacq import link
from skacq import lane as L


def _narrow_window_params() -> link.LinkParams:
    """Placeholder parameters with fd_faster's window of the slow corner's order (26 to 134 ps at
    the 4 GHz bench clock, against the placeholder's 16 to 136 ps): at +20 % a lone bit then fits
    a window over a few ps of clock phase only, so the 25 ps lattice of phases decides the rate."""
    p = link.placeholder_params()
    return dataclasses.replace(p, fdf_start_s=26e-12, fdfq_start_s=26e-12, fdf_end_s=134e-12, fdfq_end_s=134e-12)


def _model_up(lines: list[str], tag: str) -> float:
    hits = [float(m.group(1)) for m in (re.fullmatch(rf"fdr_up_per_ns_model_{tag} = (\S+)", s) for s in lines) if m]
    assert len(hits) == 1, lines
    return hits[0]


def _lattice_points(offset_pct: float, phases: int) -> int:
    """Distinct clock phases (in 1/1e6 of a period) that whole-UI data edges meet over `phases`
    runs moved by k T / phases: the set {j UI / T + k / phases} mod 1."""
    r = 2 * (1 + offset_pct / 100)                  # T / UI
    return len({round(((j / r) + k / phases) % 1.0 * 1e6) % 1000000 for j in range(2000) for k in range(phases)})


def test_the_model_up_rate_at_plus_20_pct_is_the_phase_average_not_a_lattice_point():
    """At exactly +20 % (T = 12/5 UI) PRBS7's edges meet 12 clock phases only; two runs half a
    period apart stay on them and gave 0.0025 up flags a ns against 0.15 over 47 phases (564
    lattice points 0.53 ps apart). fd_rate_lines must give the 47-phase average within 12 %."""
    p = _narrow_window_params()
    f_ck = 4e9 / 1.2
    ref = link.fd_flag_rates(p, [20.0], bits=1600, clock_hz=f_ck, phases=47)["up_per_ns"][0]
    assert ref > 0.05                               # the window does take lone bits at +20 %
    lattice = link.fd_flag_rates(p, [20.0], bits=8000, clock_hz=f_ck, phases=2)["up_per_ns"][0]
    assert lattice < 0.3 * ref                      # the negative control: two phases stay on the lattice
    rates = {"offsets_pct": [20.0], "up_per_ns": [0.0], "dn_per_ns": [0.0]}
    got = _model_up(L.fd_rate_lines(p, rates), "p20")
    assert got == pytest.approx(ref, rel=0.12)


def test_the_phases_share_no_factor_with_the_clock_period_in_ui():
    """T / UI = 2 (1 + x): +20 % is 12/5 (12 phases), 0 % is 2, +25 % is 5/2, -10 % is 9/5, +5 %
    is 21/10; the count is the smallest from 5 coprime with the numerator."""
    assert L.fd_rate_phases(20.0) == 5
    assert L.fd_rate_phases(0.0) == 5
    assert L.fd_rate_phases(25.0) == 6
    assert L.fd_rate_phases(-10.0) == 5
    assert L.fd_rate_phases(5.0) == 5
    assert L.fd_rate_phases(150.0) == 6             # T = 5 UI
    assert L.fd_rate_phases(20.0, n_min=6) == 7     # 6 shares 2 and 3 with 12
    assert L.fd_rate_phases(20.0, n_min=1) == 1


@pytest.mark.parametrize("x", [20.0, 0.0, 25.0, -10.0, 5.0, 15.0])
def test_the_chosen_phases_interleave_the_lattices(x):
    """n runs coprime with the lattice's a points give a n distinct phases; two runs at +20 % give
    the same 12 as one (the negative control)."""
    a = (2 * (1 + __import__("fractions").Fraction(x) / 100)).numerator
    n = L.fd_rate_phases(x)
    assert _lattice_points(x, n) == a * n
    assert _lattice_points(20.0, 2) == _lattice_points(20.0, 1) == 12


@pytest.mark.parametrize("bad", [math.nan, math.inf, -100.0, -150.0])
def test_an_offset_that_is_not_a_finite_percentage_above_minus_100_is_refused(bad):
    with pytest.raises(ValueError):
        L.fd_rate_phases(bad)


@pytest.mark.parametrize("bad", [0, -3, 2.5, True])
def test_a_phase_floor_that_is_not_a_positive_integer_is_refused(bad):
    with pytest.raises(ValueError):
        L.fd_rate_phases(20.0, n_min=bad)


def test_each_offset_runs_over_its_own_phases(monkeypatch):
    """fd_rate_lines hands fd_flag_rates the phases of fd_rate_phases at each offset."""
    seen = []
    monkeypatch.setattr(link, "fd_flag_rates", lambda params, offs, bits, clock_hz, phases:
                        seen.append((offs[0], phases, bits)) or {"up_per_ns": [0.1], "dn_per_ns": [0.2]})
    rates = {"offsets_pct": [0.0, 20.0, 25.0], "up_per_ns": [0.0, 0.3, 0.4], "dn_per_ns": [0.4, 0.0, 0.0]}
    L.fd_rate_lines(link.placeholder_params(), rates)
    assert seen == [(0.0, 5, L.FD_RATE_BITS), (20.0, 5, L.FD_RATE_BITS), (25.0, 6, L.FD_RATE_BITS)]
