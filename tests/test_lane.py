"""The lane bench's own arithmetic: the clock trim, the segments' bits, the transmitter alignment, the slice's logic-free copy."""
import numpy as np
import pytest

from skacq.lane import UI, align, bias_slice, ic_lines, segment_bits, trim_step
from skacq.prbs import prbs7


def test_trim_step_moves_towards_4_ghz_by_the_error_over_the_slope():
    assert trim_step(3.9340e9, 0.00115) == 14    # 1.65 % slow: 14.3 LSB up
    assert trim_step(4.0400e9, 0.00115) == -9    # 1 % fast: 8.7 LSB down
    assert trim_step(3.9340e9, 0.00230) == 7     # twice the slope, half the step


def test_trim_step_always_moves_at_least_one_lsb_the_right_way():
    assert trim_step(4.0e9 * (1 + 1e-4), 0.00115) == -1
    assert trim_step(4.0e9 * (1 - 1e-4), 0.00115) == 1


def test_trim_step_rejects_a_dead_clock_or_a_flat_dac():
    with pytest.raises(ValueError):
        trim_step(0.0, 0.00115)
    with pytest.raises(ValueError):
        trim_step(4.0e9, 0.0)


def test_segments_send_prbs7_from_their_own_place_in_the_pattern():
    a, b = segment_bits(0, 300), segment_bits(1, 300)
    assert np.array_equal(a, prbs7(300))
    assert np.array_equal(b, prbs7(364)[64:])
    assert np.array_equal(b[:63], a[64:127])      # bit 64 of the pattern starts segment 1
    assert not np.array_equal(a[:127], b[:127])


def test_align_puts_the_eye_centre_on_a_cki_edge_near_the_middle():
    f_ck = 4.0e9
    edges = 1e-9 + np.arange(8) / f_ck           # cki rising edges at 1 ns + k * 250 ps
    d_slicer = 4.43e-9
    delay = align(edges, f_ck, d_slicer, t_mid=25.06e-9)
    assert UI <= delay < 2 * UI
    centre = delay + 0.5 * UI + d_slicer         # bit 0's centre at the slicer input
    # some bit centre, k UI later, falls on a cki edge (every 2 UI, from 1 ns)
    phase = np.mod(centre - 1e-9, 2 * UI)
    assert min(phase, 2 * UI - phase) < 1e-15 or abs(phase - UI) < 1e-15


def test_the_logic_free_slice_drops_exactly_the_clocked_logic():
    s = bias_slice()
    assert ".subckt rx_slice_bias " in s and ".ends rx_slice_bias" in s
    cells = [l.split()[-1] for l in s.splitlines() if l[:1] in "Xx"]
    for gone in ("bbpd", "deser", "fd_faster", "fd_slower", "fd_sw"):
        assert gone not in cells
    for kept in ("rx_term", "bias_gen", "ctle", "sampler", "din_buf", "idac", "ring", "clk_buf"):
        assert kept in cells
    assert cells.count("sampler") == 4 and cells.count("clk_buf") == 4


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
band = 6.9999299694e-01
iref = 3.2356098331e-01
n.xs.xbi.na1n#di = 1.2997125476e-08
vdd#branch = -1.821e-03
xs.slp = 4.8180732137e-01
xs.xring.x2.tail = -1.5e-02
"""


def test_ic_lines_take_every_node_and_nothing_else():
    ic = ic_lines(LOG)
    assert ic == ".ic v(band)=0.699993 v(iref)=0.323561 v(xs.slp)=0.481807 v(xs.xring.x2.tail)=-0.015\n"
    many = "".join(f"n{k} = {k / 100}\n" for k in range(17))
    lines = ic_lines(many).splitlines()
    assert [len(l.split()) - 1 for l in lines] == [8, 8, 1]


def test_ic_lines_fail_on_a_failed_or_empty_operating_point():
    with pytest.raises(ValueError):
        ic_lines(LOG.replace("3.2356098331e-01", "nan"))
    with pytest.raises(ValueError):
        ic_lines("")
    with pytest.raises(ValueError):
        ic_lines("vdd#branch = -1e-3\nn.x1#di = 0.1\n")
