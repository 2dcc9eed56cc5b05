"""Known answers and garbled inputs for the lane bench's measurements."""
import numpy as np
import pytest

from skacq.checker import check
from skacq.measure import (MeasureError, transition_delay, cursor_delay, energy_pj_per_bit, frequency_hz,
                           held_levels, latency_ui, levels_at, present_edge, setup_hold, word_index_of_bit,
                           words_from_waveforms)
from skacq.prbs import prbs7

VDD = 0.7
UI = 125e-12
T_WORD = 16 * UI                 # 2 ns
T_EDGE0 = 1e-9                   # first clk_word rising edge (50 % point)
T_RAMP = 20e-12                  # clk and data 0-100 % ramps
T_CHANGE = 100e-12               # data settle this long after the edge (contract: within 300 ps)


def grid(t_end, seed=1):
    """Non-uniform time points (s): a 2 ps grid with up to 1.5 ps of random offset per point."""
    rng = np.random.default_rng(seed)
    t = np.arange(0, t_end, 2e-12) + rng.uniform(0, 1.5e-12, int(np.ceil(t_end / 2e-12)))
    return np.unique(np.clip(t, 0, t_end))


def clock(t, n_edges):
    """clk_word (V): 50 % duty, rising through vdd/2 at T_EDGE0 + i*T_WORD."""
    bt, bv = [0.0], [0.0]
    for i in range(n_edges):
        e = T_EDGE0 + i * T_WORD
        bt += [e - T_RAMP / 2, e + T_RAMP / 2, e + T_WORD / 2 - T_RAMP / 2, e + T_WORD / 2 + T_RAMP / 2]
        bv += [0.0, VDD, VDD, 0.0]
    return np.interp(t, bt, bv)


def data_lines(t, words):
    """16 data lines (V): word m is on the lines from T_CHANGE after edge m-1 to T_CHANGE after edge m,
    so that the read 50 ps before edge m gives word m."""
    out = []
    for b in range(16):
        bt, bv = [0.0], [VDD * words[0][b]]
        for m in range(1, len(words)):
            c = T_EDGE0 + (m - 1) * T_WORD + T_CHANGE
            bt += [c, c + T_RAMP]
            bv += [VDD * words[m - 1][b], VDD * words[m][b]]
        out.append(np.interp(t, bt, bv))
    return out


def lane(n_edges=6, seed=3):
    rng = np.random.default_rng(seed)
    words = rng.integers(0, 2, (n_edges, 16)).astype(np.uint8)
    t = grid(T_EDGE0 + n_edges * T_WORD)
    return t, data_lines(t, words), clock(t, n_edges), words


def test_words_read_before_each_edge_are_the_known_words_and_edges_are_exact():
    t, d, c, words = lane()
    got, edges = words_from_waveforms(t, d, c, VDD)
    assert np.array_equal(got, words)
    assert np.allclose(edges, T_EDGE0 + T_WORD * np.arange(len(words)), atol=1e-15, rtol=0)


def test_reading_after_the_edge_gives_the_next_word_not_the_known_one():
    t, d, c, words = lane()
    got, _ = words_from_waveforms(t, d, c, VDD, t_read_before=-200e-12)   # a swapped edge
    assert not np.array_equal(got, words)
    assert np.array_equal(got[:-1], words[1:])


def test_t_start_drops_the_earlier_edges():
    t, d, c, words = lane()
    got, edges = words_from_waveforms(t, d, c, VDD, t_start=T_EDGE0 + 1.5 * T_WORD)
    assert np.array_equal(got, words[2:])
    assert edges[0] == pytest.approx(T_EDGE0 + 2 * T_WORD, abs=1e-15)


def test_column_zero_is_data0():
    t, d, c, words = lane()
    d = list(d)
    d[0] = np.full_like(t, VDD)
    d[15] = np.zeros_like(t)
    got, _ = words_from_waveforms(t, d, c, VDD)
    assert np.all(got[:, 0] == 1) and np.all(got[:, 15] == 0)


def test_a_bit_near_the_threshold_at_the_read_instant_is_unresolved():
    t, d, c, _ = lane()
    d = list(d)
    d[4] = np.full_like(t, 0.41)            # 0.06 V from vdd/2, within 0.07 V
    with pytest.raises(MeasureError, match="unresolved bit: data4"):
        words_from_waveforms(t, d, c, VDD)
    d[4] = np.full_like(t, 0.43)            # 0.08 V from vdd/2: a 1
    got, _ = words_from_waveforms(t, d, c, VDD)
    assert np.all(got[:, 4] == 1)


def test_a_data_change_at_the_read_instant_is_unresolved():
    t, d, c, words = lane()
    # Reading at the middle of the data ramps (T_CHANGE + T_RAMP/2 after each edge): every line that
    # changes there is half-way.
    with pytest.raises(MeasureError, match="unresolved"):
        words_from_waveforms(t, d, c, VDD, t_read_before=-(T_CHANGE + T_RAMP / 2))


def test_a_read_instant_before_the_waveform_fails():
    t, d, c, _ = lane()
    with pytest.raises(MeasureError, match="outside the waveform"):
        words_from_waveforms(t, d, c, VDD, t_read_before=T_EDGE0 + 1e-12)
    with pytest.raises(MeasureError, match="outside the waveform"):
        words_from_waveforms(t, d, c, VDD, t_read_before=-1.2 * T_WORD)   # last edge read past the end


def test_no_clock_edge_fails():
    t, d, _, _ = lane()
    with pytest.raises(MeasureError, match="no rising crossing"):
        words_from_waveforms(t, d, np.zeros_like(t), VDD)
    with pytest.raises(MeasureError, match="no rising crossing"):
        words_from_waveforms(t, d, np.full_like(t, 0.2), VDD)    # a clock that never reaches vdd/2


@pytest.mark.parametrize("garble", ["empty", "15 lines", "short line", "nan", "time back", "short clock",
                                    "vdd"])
def test_garbled_waveforms_fail(garble):
    t, d, c, _ = lane()
    d = list(d)
    vdd = VDD
    if garble == "empty":
        t, d, c = np.array([]), [np.array([])] * 16, np.array([])
    elif garble == "15 lines":
        d = d[:15]
    elif garble == "short line":
        d[3] = d[3][:-1]
    elif garble == "nan":
        d[7] = d[7].copy()
        d[7][100] = np.nan
    elif garble == "time back":
        t = t.copy()
        t[50] = t[48]
    elif garble == "short clock":
        c = c[:-5]
    elif garble == "vdd":
        vdd = 0.0
    with pytest.raises(MeasureError):
        words_from_waveforms(t, d, c, vdd)


# energy per bit ----------------------------------------------------------------------------

def test_energy_of_10_ma_at_0v7_over_1000_bits_is_0p875_pj_per_bit():
    t = grid(200e-9, seed=5)[::5]
    i = np.full_like(t, 10e-3)
    e = energy_pj_per_bit(t, i, 0.7, 10e-9, 10e-9 + 1000 * UI, 1000)
    assert e == pytest.approx(0.875, rel=1e-9)


def test_energy_window_ends_are_interpolated_on_a_ramp():
    # i = 1 mA + 1 mA/ns * t on coarse, uneven points: integral over [1.3, 7.7] ns is exact.
    t = np.array([0, 1.0, 2.5, 3.0, 6.1, 8.0, 10.0]) * 1e-9
    i = 1e-3 + 1e6 * t
    t0, t1 = 1.3e-9, 7.7e-9
    want = 0.7 * (1e-3 * (t1 - t0) + 0.5e6 * (t1 ** 2 - t0 ** 2)) / 40 * 1e12
    assert energy_pj_per_bit(t, i, 0.7, t0, t1, 40) == pytest.approx(want, rel=1e-12)


def test_energy_with_ngspice_source_current_sign_fails():
    t = np.linspace(0, 200e-9, 1001)
    i_vdd = np.full_like(t, -10e-3)         # ngspice's i(Vdd): negative while delivering power
    with pytest.raises(MeasureError, match="negative supply energy"):
        energy_pj_per_bit(t, i_vdd, 0.7, 10e-9, 135e-9, 1000)
    assert energy_pj_per_bit(t, -i_vdd, 0.7, 10e-9, 135e-9, 1000) == pytest.approx(0.875)


def test_energy_is_doubled_by_twice_the_current_and_halved_by_twice_the_bits():
    t = np.linspace(0, 200e-9, 1001)
    i = 5e-3 + 2e-3 * np.sin(2 * np.pi * t / 7e-9)
    e = energy_pj_per_bit(t, i, 0.7, 10e-9, 135e-9, 1000)
    assert energy_pj_per_bit(t, 2 * i, 0.7, 10e-9, 135e-9, 1000) == pytest.approx(2 * e)
    assert energy_pj_per_bit(t, i, 0.7, 10e-9, 135e-9, 2000) == pytest.approx(e / 2)


@pytest.mark.parametrize("args, why", [
    ((np.array([]), np.array([]), 0.7, 0.0, 1e-9, 8), "time"),
    ((np.linspace(0, 1e-8, 11), np.ones(10), 0.7, 0.0, 1e-9, 8), "shape"),
    ((np.linspace(0, 1e-8, 11), np.full(11, np.nan), 0.7, 0.0, 1e-9, 8), "NaN"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), 0.7, 2e-9, 1e-9, 8), "empty or reversed"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), 0.7, 1e-9, 1e-9, 8), "empty or reversed"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), 0.7, -1e-9, 1e-9, 8), "outside"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), 0.7, 1e-9, 2e-8, 8), "outside"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), 0.7, 1e-9, 2e-9, 0), "bits"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), 0.7, 1e-9, 2e-9, -8), "bits"),
    ((np.linspace(0, 1e-8, 11), np.ones(11), -0.7, 1e-9, 2e-9, 8), "vdd"),
])
def test_energy_with_garbled_input_fails(args, why):
    with pytest.raises(MeasureError, match=why):
        energy_pj_per_bit(*args)


# latency, present edge, channel delay ---------------------------------------------------------

EDGES = T_EDGE0 + T_WORD * np.arange(12)


def test_latency_of_a_known_edge_and_bit_time():
    assert latency_ui(1.0e-9, 1.0e-9 + 37 * UI, UI) == pytest.approx(37.0, rel=1e-12)


def test_latency_of_an_edge_before_the_bit_fails():
    with pytest.raises(MeasureError, match="not after"):
        latency_ui(2e-9, 1e-9, UI)
    for bad in ((np.nan, 1e-9, UI), (0.0, 1e-9, 0.0), (0.0, 1e-9, -UI)):
        with pytest.raises(MeasureError):
            latency_ui(*bad)


def test_word_index_of_a_bit_at_the_word_boundaries():
    p = 21
    assert word_index_of_bit(p, p) == 0
    assert word_index_of_bit(p + 15, p) == 0
    assert word_index_of_bit(p + 16, p) == 1
    assert word_index_of_bit(p + 16 * 5 + 7, p) == 5
    with pytest.raises(MeasureError, match="before the first kept word"):
        word_index_of_bit(p - 1, p)


def test_present_edge_of_a_known_bit_counts_the_skipped_words():
    p, skip = 21, 2
    k = p + 16 * 3 + 4                      # kept word 3 = word 5 of the stream
    assert present_edge(p, skip, EDGES, k) == EDGES[5]
    assert present_edge(p, skip, EDGES, p + 16 * 3 - 1) == EDGES[4]   # last bit of the word before


def test_an_edge_off_by_one_word_is_16_ui_of_latency():
    p, skip = 21, 2
    k = p + 16 * 3 + 4
    t_bit = EDGES[5] - 20 * UI
    assert latency_ui(t_bit, present_edge(p, skip, EDGES, k), UI) == pytest.approx(20.0)
    assert latency_ui(t_bit, present_edge(p, skip, EDGES, k + 16), UI) == pytest.approx(36.0)
    assert latency_ui(t_bit, present_edge(p, skip + 1, EDGES, k), UI) == pytest.approx(36.0)


def test_present_edge_with_garbled_input_fails():
    with pytest.raises(MeasureError, match="only 12 words"):
        present_edge(0, 2, EDGES, 16 * 10)
    with pytest.raises(MeasureError, match="before the first"):
        present_edge(40, 0, EDGES, 39)
    with pytest.raises(MeasureError, match="edge_times"):
        present_edge(0, 0, [], 3)
    with pytest.raises(MeasureError, match="skip_words"):
        present_edge(0, -1, EDGES, 3)
    with pytest.raises(MeasureError, match="integers"):
        present_edge(0, 0, EDGES, 3.5)


def test_latency_end_to_end_of_a_synthetic_lane_with_known_delay():
    """Bits sent from t = 0, one UI each, reach the pads 40 ps later. Word i holds bits
    [16 i + c, 16 i + c + 16) and is presented 3.2 UI after the centre of its last bit, so that bit
    b of a word has a latency of 15 - b + 3.2 UI."""
    sent = prbs7(400)
    t_centre = 40e-12 + (np.arange(sent.size) + 0.5) * UI
    c, n_words, skip = -5, 20, 1
    k0 = 16 * np.arange(n_words) + c
    edges = t_centre[k0 + 15] + 3.2 * UI
    words = np.array([sent[k:k + 16] if k >= 0 else np.zeros(16, np.uint8) for k in k0])
    r = check(words, sent, skip_words=skip)
    assert (r.bit_errors, r.position) == (0, 16 * skip + c)
    for j, b in ((0, 0), (4, 9), (18, 15)):
        k = r.position + 16 * j + b
        t_edge = present_edge(r.position, r.skip_words, edges, k)
        assert t_edge == edges[j + skip]
        assert latency_ui(t_centre[k], t_edge, UI) == pytest.approx(15 - b + 3.2, rel=1e-9)


def _received(bits, t0, ui, delay, jitter=0.0, seed=1):
    """Crossing times of an ideal receiver: each transition boundary plus delay and a seeded jitter."""
    b = np.asarray(bits)
    k = np.flatnonzero(b[1:] != b[:-1]) + 1
    rng = np.random.default_rng(seed)
    return t0 + k * ui + delay + rng.uniform(-jitter, jitter, k.size)


def test_transition_delay_finds_whole_and_fractional_uis():
    bits = prbs7(200)
    ui = 125e-12
    for delay in (37e-12, 7.3 * ui, 12 * ui + 3e-12):
        c = _received(bits, 1e-9, ui, delay, jitter=4e-12)
        c = c[c > 1e-9 + delay + 5 * ui]          # the receiver starts late: the first crossings are missed
        assert transition_delay(bits, 1e-9, ui, c, 3e-9) == pytest.approx(delay, abs=2e-12)


def test_transition_delay_of_a_shifted_pattern_is_off_by_the_shift():
    bits = prbs7(200)
    ui = 125e-12
    c = _received(bits, 1e-9, ui, 5 * ui + 20e-12)
    # the same crossings read against the pattern one bit later: the delay found is one UI less
    assert transition_delay(np.concatenate([[1], bits]), 1e-9 - ui, ui, c, 3e-9) == pytest.approx(5 * ui + 20e-12, abs=1e-12)
    assert transition_delay(bits, 1e-9 + ui, ui, c, 3e-9) == pytest.approx(4 * ui + 20e-12, abs=1e-12)


def test_transition_delay_against_the_wrong_pattern_fails():
    ui = 125e-12
    c = _received(prbs7(200), 1e-9, ui, 3 * ui)
    with pytest.raises(MeasureError):
        transition_delay(prbs7(200, taps=(7, 1)), 1e-9, ui, c, 3e-9)


def test_transition_delay_with_garbled_input_fails():
    bits = prbs7(100)
    ui = 125e-12
    c = _received(bits, 0.0, ui, 2 * ui)
    for args in ((bits, 0.0, ui, c[:5], 1e-9), (bits * 2, 0.0, ui, c, 1e-9), (bits, 0.0, 0.0, c, 1e-9),
                 (bits, 0.0, ui, np.array([np.nan] * 10), 1e-9), (bits[:1], 0.0, ui, c, 1e-9),
                 (bits, 0.0, ui, c, -1.0)):
        with pytest.raises(MeasureError):
            transition_delay(*args)

def test_causal_position_picks_the_prbs_repeat_that_the_lane_can_have():
    """Words start 200 bits into a long PRBS7: the checker's earliest position is a period early;
    the causal one gives the latency that was built in."""
    from skacq.measure import causal_position
    sent = prbs7(600)
    t_centre = 40e-12 + (np.arange(sent.size) + 0.5) * UI
    c, n_words, skip = 200 - 16 * 3, 15, 3
    k0 = 16 * np.arange(n_words) + c
    edges = t_centre[k0 + 15] + 3.2 * UI
    words = np.array([sent[k:k + 16] for k in k0])
    r = check(words, sent, skip_words=skip)
    assert r.position == 200 - 127 and r.equivalent_positions[:2] == (73, 200)
    p = causal_position(r.equivalent_positions, skip, edges, t_centre[0], UI)
    assert p == 200
    k = p + 16 * 2 + 5
    assert latency_ui(t_centre[k], present_edge(p, skip, edges, k), UI) == pytest.approx(15 - 5 + 3.2)
    k_early = r.position + 16 * 2 + 5         # the earliest repeat: a whole period more
    assert latency_ui(t_centre[k_early], present_edge(r.position, skip, edges, k_early), UI) == \
        pytest.approx(15 - 5 + 3.2 + 127)
    with pytest.raises(MeasureError, match="no equivalent position"):
        causal_position([400, 527], skip, edges, t_centre[0], UI)
    for bad in (([], skip), ([1.5], skip), ([200], 99), ([200], -1)):
        with pytest.raises(MeasureError):
            causal_position(bad[0], bad[1], edges, t_centre[0], UI)


def test_crossings_both_ways_and_rising_only_with_a_window():
    from skacq.measure import crossings
    t = grid(10e-9, seed=8)
    v = np.sin(2 * np.pi * t / 1e-9)        # through 0 at every 0.5 ns, rising at whole ns
    both = crossings(t, v, 0.0, t_start=0.25e-9)
    assert np.allclose(both, 0.5e-9 * np.arange(1, both.size + 1), atol=2e-15, rtol=0)
    up = crossings(t, v, 0.0, t_start=0.25e-9, t_stop=5.2e-9, rising=True)
    assert np.allclose(up, 1e-9 * np.arange(1, 6), atol=2e-15, rtol=0)
    assert crossings(t, np.zeros_like(t) + 1, 0.0).size == 0
    with pytest.raises(MeasureError):
        crossings(t, v[:-1], 0.0)
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, 0.0)


@pytest.mark.parametrize("phase", [0.5, 0.1, 0.95])
def test_sample_phase_of_edges_at_a_known_place_in_the_bit(phase):
    from skacq.measure import sample_phase_ui
    t0 = 0.37e-9
    rng = np.random.default_rng(1)
    edges = t0 + (2 * np.arange(40) + phase) * UI + rng.uniform(-1e-12, 1e-12, 40)
    assert sample_phase_ui(edges, t0, UI) == pytest.approx(phase, abs=0.005)
    assert sample_phase_ui(edges, t0 + 0.25 * UI, UI) == pytest.approx((phase - 0.25) % 1, abs=0.005)
    with pytest.raises(MeasureError):
        sample_phase_ui([], t0, UI)
    with pytest.raises(MeasureError):
        sample_phase_ui(edges, t0, 0.0)


def _through_channel(bits, t0, ui, delay, tau=60e-12, dt=1e-12):
    """NRZ of bits (+-0.2 V) delayed by delay and low-passed by a first-order tau, on a fine grid."""
    t = np.arange(0, t0 + (len(bits) + 4) * ui + delay, dt)
    k = np.floor((t - t0 - delay) / ui).astype(int)
    v = np.where((k >= 0) & (k < len(bits)), 0.4 * np.asarray(bits)[np.clip(k, 0, len(bits) - 1)] - 0.2, -0.2)
    y = np.empty_like(v)
    y[0] = v[0]
    a = dt / tau
    for i in range(1, v.size):
        y[i] = y[i - 1] + a * (v[i] - y[i - 1])
    return t, y


def test_cursor_delay_of_a_lowpassed_delayed_pattern_is_its_pulse_peak():
    bits = prbs7(160)
    ui = 125e-12
    t, y = _through_channel(bits, 0.1e-9, ui, 2.0e-9)
    d = cursor_delay(t, y, bits, 0.1e-9, ui, 2.1e-9, 3e-9)
    # a first-order tau of 60 ps peaks the response to a 125 ps pulse at its trailing edge: +62.5 ps
    assert d == pytest.approx(2.0e-9 + 62.5e-12, abs=2e-12)
    t2, y2 = _through_channel(bits, 0.1e-9, ui, 2.5e-9)
    assert cursor_delay(t2, y2, bits, 0.1e-9, ui, 2.6e-9, 3e-9) - d == pytest.approx(0.5e-9, abs=1e-12)


def test_cursor_delay_of_a_swapped_polarity_fails():
    bits = prbs7(160)
    t, y = _through_channel(bits, 0.1e-9, 125e-12, 1e-9, tau=10e-12)
    with pytest.raises(MeasureError):
        cursor_delay(t, -y, bits, 0.1e-9, 125e-12, 1.1e-9, 0.9e-9)


def test_cursor_delay_with_garbled_input_fails():
    bits = prbs7(160)
    t, y = _through_channel(bits, 0.1e-9, 125e-12, 1e-9)
    for args in ((t, y, bits[:10], 0.1e-9, 125e-12, 1.1e-9, 2e-9), (t[::-1], y, bits, 0.1e-9, 125e-12, 1.1e-9, 2e-9),
                 (t, y[:-3], bits, 0.1e-9, 125e-12, 1.1e-9, 2e-9), (t, y, bits, 0.1e-9, 125e-12, 30e-9, 2e-9),
                 (t[:0], y[:0], bits, 0.1e-9, 125e-12, 1.1e-9, 2e-9)):
        with pytest.raises(MeasureError):
            cursor_delay(*args)


# clock frequency, held levels, setup and hold ---------------------------------------------------

def test_frequency_of_known_edges_and_of_a_clock_at_twice_the_rate():
    e = 1e-9 + np.arange(40) / 4.00121e9
    assert frequency_hz(e) == pytest.approx(4.00121e9, rel=1e-12)
    assert frequency_hz(np.sort(np.concatenate([e, e + 0.5 / 4.00121e9]))) == pytest.approx(8.00242e9, rel=1e-9)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9], np.zeros((2, 3))])
def test_frequency_of_too_few_or_garbled_edges_fails(edges):
    with pytest.raises(MeasureError):
        frequency_hz(edges)


def test_levels_at_read_instants_are_interpolated_on_the_exact_points():
    t = np.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    a = np.array([0.0, 0.7, 0.7, 0.1])
    got = levels_at(t, [a, 0.7 - a], [0.5e-9, 2e-9, 3.5e-9])
    assert np.allclose(got, [[0.35, 0.35], [0.7, 0.0], [0.4, 0.3]])
    with pytest.raises(MeasureError, match="outside"):
        levels_at(t, [a], [5e-9])
    with pytest.raises(MeasureError):
        levels_at(t, [a[:-1]], [1e-9])
    with pytest.raises(MeasureError):
        levels_at(t, [], [1e-9])


def test_held_levels_are_the_lowest_high_and_the_highest_low_whatever_the_line_order():
    t = np.linspace(0, 10e-9, 101)
    hi_droop = 0.7 - 0.02 * t / 10e-9          # a high drooping by 20 mV
    lo_rise = 0.01 + 0.03 * t / 10e-9          # a low rising by 30 mV
    flat_hi, flat_lo = np.full_like(t, 0.7), np.zeros_like(t)
    reads = [2e-9, 5e-9, 9e-9]
    for lines in ([hi_droop, lo_rise, flat_hi, flat_lo], [flat_lo, flat_hi, lo_rise, hi_droop]):
        hi, lo = held_levels(t, lines, reads, 0.7)
        assert hi == pytest.approx(0.7 - 0.018) and lo == pytest.approx(0.01 + 0.027)
    hi, lo = held_levels(t, [flat_lo], reads, 0.7)
    assert np.isnan(hi) and lo == 0.0
    with pytest.raises(MeasureError):
        held_levels(t, [flat_lo], reads, 0.0)


def test_setup_and_hold_of_known_changes_around_known_edges():
    edges = np.array([1.0, 2.0, 3.0]) * 1e-9
    changes = np.array([0.5, 1.2, 1.9, 2.3, 2.95]) * 1e-9
    su, ho = setup_hold(edges, changes)
    assert su == pytest.approx(0.05e-9) and ho == pytest.approx(0.2e-9)
    # the data moved later by 30 ps: setup shrinks, hold grows, by 30 ps each (a swapped sign fails)
    su2, ho2 = setup_hold(edges, changes + 30e-12)
    assert su2 == pytest.approx(su - 30e-12) and ho2 == pytest.approx(ho + 30e-12)
    assert setup_hold(edges, changes[::-1]) == (su, ho)          # order of the changes does not matter
    su3, ho3 = setup_hold(edges, [])
    assert np.isnan(su3) and np.isnan(ho3)
    with pytest.raises(MeasureError):
        setup_hold([], changes)
    with pytest.raises(MeasureError):
        setup_hold(edges, [np.nan])


def test_waveform_checks_shape_values_and_order_and_raises_the_error_it_is_given():
    from skacq.measure import waveform
    t, v = waveform([0.0, 1e-12, 2e-12], [0.1, 0.2, 0.3], "x")
    assert t.dtype == float and v.tolist() == [0.1, 0.2, 0.3]

    class Own(ValueError):
        pass
    for tt, vv in (([0.0, 1e-12], [0.1]), ([0.0], [0.1]), ([0.0, float("nan")], [0.1, 0.2]),
                   ([0.0, 1e-12], [0.1, float("inf")]), ([1e-12, 0.0], [0.1, 0.2]), ([0.0, 0.0], [0.1, 0.2])):
        with pytest.raises(MeasureError):
            waveform(tt, vv, "x")
        with pytest.raises(Own):
            waveform(tt, vv, "x", Own)


def _square(t, edges, rising_first=True):
    """0/0.7 V square wave with instant edges at `edges` (s), low before the first if rising_first."""
    v = np.zeros_like(t)
    level = 0.0 if rising_first else 0.7
    k = 0
    for i, x in enumerate(t):
        while k < len(edges) and x >= edges[k]:
            level = 0.7 - level
            k += 1
        v[i] = level
    return v


def test_lone_bits_as_fd_faster_takes_them_ignore_dins_own_fall():
    """din falls 8 ps early (its own distortion); dinb rises on time: a lone '1' of 125 ps on
    din alone reads 117 ps, as fd_faster takes it (din's rise to dinb's rise) 125 ps."""
    from skacq.measure import lone_bits
    ui = 125e-12
    t = np.arange(0, 2e-9, 0.25e-12)
    rises = np.array([0.2e-9, 0.7e-9, 1.2e-9])            # '1' lone, then runs of two
    falls = rises + ui                                    # data falls one UI later
    din = _square(t, np.sort(np.concatenate([rises, falls - 8e-12])))
    dinb = 0.7 - _square(t, np.sort(np.concatenate([rises + 1e-12, falls])))
    hi, lo = lone_bits(t, din, 0.35, ui)
    assert hi.min() == pytest.approx(117e-12, abs=0.3e-12)
    hi_f, _ = lone_bits(t, din, 0.35, ui, dinb=dinb)
    assert hi_f.min() == pytest.approx(125e-12, abs=0.3e-12)
    with pytest.raises(MeasureError):
        lone_bits(t, din, 0.35, ui, dinb=np.zeros_like(t))  # dinb stuck: data rises in a row
    with pytest.raises(MeasureError):
        lone_bits(t[:5], din[:5], 0.35, ui)
