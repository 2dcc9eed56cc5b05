"""The link model (skacq.link): known answers of each block, the loop's timing, garbled parameters."""
from __future__ import annotations

import numpy as np
import pytest

from skacq import link


def test_placeholder_params_round_trip_through_json():
    p = link.placeholder_params()
    q = link.LinkParams.from_json(p.to_json())
    assert np.array_equal(p.v, q.v) and np.array_equal(p.f_hz, q.f_hz)
    assert q.sw_capture == p.sw_capture and q.rj_ui_rms == p.rj_ui_rms


def test_a_locked_link_at_the_data_rate_makes_no_errors_and_no_slips():
    p = link.placeholder_params()
    lk = link.Link(p, link.Tx("prbs7"), seed=1, clock_hz=4e9)
    ws = [lk.word(0, 0, False) for _ in range(50)]
    assert sum(w.bit_errors for w in ws) == 0 and sum(w.slips for w in ws) == 0
    assert sum(w.bits_compared for w in ws) == 800
