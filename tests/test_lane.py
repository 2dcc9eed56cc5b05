"""The lane bench's own arithmetic: the model's eye over the lane's bits, the segments' bits, the transmitter alignment, the slice's logic-free copy."""
import numpy as np
import pytest

from skacq import eye, link
from skacq import lane as L
from skacq.lane import UI, align, bias_slice, error_pct, model_windows, segment_bits
from skacq.prbs import prbs7


def _clean_params(**kw) -> link.LinkParams:
    """Placeholder parameters with a clean pulse: a 10 ps rise, A = 0.1 V flat for one UI, a 10 ps
    fall, D = 1 ns after the bit's start; no noise, offsets or jitter."""
    dt, t0, a_v, d = 1e-12, 0.8e-9, 0.1, 1e-9
    tau = t0 + dt * np.arange(600)
    ramp = lambda x: np.clip(x / 10e-12, 0.0, 1.0)
    v = a_v * (ramp(tau - d) - ramp(tau - d - UI))
    base = dict(dt_s=dt, t0_s=t0, v=v, dc_v=0.0, noise_v_rms=0.0, sampler_sigma_v=0.0, rj_ui_rms=0.0)
    return link.LinkParams(**{**vars(link.placeholder_params()), **base, **kw})


def test_the_model_eye_over_the_lane_windows_of_a_clean_pulse_is_its_flat_top_and_ramp():
    """Height 2A (the bits sent class each centre); width one UI (every crossing at one phase)."""
    p = _clean_params()
    bits = segment_bits(0, 120)
    delay = 0.3e-9
    t_b0 = delay + 1e-9 + 20 * UI                         # bit 20 starts at the slicer input
    lane_w = eye.Window(np.array([0.0, 1.0]), np.array([0.0, 0.0]), t_b0, t_b0 + 64 * UI, bits[20:84], t_b0)
    ws = model_windows(p, [bits], delay, [lane_w])
    assert ws[0].t_start == t_b0 and ws[0].t_stop == t_b0 + 64 * UI and ws[0].bits is lane_w.bits
    e = eye.eye_of_runs(ws, UI)
    assert e.height_v == pytest.approx(0.2, abs=2e-3)
    assert e.width_ui == pytest.approx(1.0, abs=1e-3)


def test_the_model_eye_follows_the_transmitter_delay_it_is_given():
    """Bits one UI late against the labels: each centre is classed by its neighbour, the eye
    closes; half a UI: the bits' grid is out of step with the crossings, which fails."""
    p = _clean_params()
    bits = segment_bits(0, 120)
    t_b0 = 0.3e-9 + 1e-9 + 20 * UI
    lane_w = eye.Window(np.array([0.0, 1.0]), np.array([0.0, 0.0]), t_b0, t_b0 + 64 * UI, bits[20:84], t_b0)
    on = eye.eye_of_runs(model_windows(p, [bits], 0.3e-9, [lane_w]), UI)
    off = eye.eye_of_runs(model_windows(p, [bits], 0.3e-9 + UI, [lane_w]), UI)
    assert on.height_v > 0.15 and off.height_v < 0 and not off.open
    with pytest.raises(eye.EyeError):
        eye.eye_of_runs(model_windows(p, [bits], 0.3e-9 + 0.5 * UI, [lane_w]), UI)


def test_the_model_eye_fails_when_bits_and_windows_do_not_pair():
    p = _clean_params()
    w = eye.Window(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 2e-9, 4e-9)
    with pytest.raises(eye.EyeError):
        model_windows(p, [segment_bits(0, 50), segment_bits(1, 50)], 0.3e-9, [w])
    with pytest.raises(eye.EyeError):
        model_windows(p, [], 0.3e-9, [])


def test_error_pct_is_the_distance_over_the_transistors_figure_in_either_direction():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert error_pct(100.0, 50.0) == pytest.approx(100.0)   # not over the model's figure (50 %)
    for bad in ((1.0, 0.0), (1.0, -2.0), (float("nan"), 1.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            error_pct(*bad)


def test_segments_send_prbs7_from_their_own_place_in_the_pattern():
    a, b = segment_bits(0, 300), segment_bits(1, 300)
    assert np.array_equal(a, prbs7(300))
    assert np.array_equal(b, prbs7(364)[64:])
    assert np.array_equal(b[:63], a[64:127])      # bit 64 of the pattern starts segment 1
    assert not np.array_equal(a[:127], b[:127])


def _misalignment_ui(delay, d_slicer, f_ck, t0, t):
    """Distance (UI) from the cki rising edge nearest t to the nearest bit centre at the slicer input."""
    t_ck = t0 + round((t - t0) * f_ck) / f_ck
    x = (t_ck - (delay + 0.5 * UI + d_slicer)) / UI          # bit centres at integer x
    return abs(x - round(x))


def test_align_puts_the_eye_centre_on_a_cki_edge_at_t_mid_and_not_elsewhere():
    f_ck = 4.01e9                                 # 0.25 % fast: the phase drifts 0.0025 UI a bit
    edges = 1e-9 + np.arange(8) / f_ck            # cki rising edges of the phase run
    d_slicer = 4.43e-9
    for t_mid in (17.3e-9, 25.06e-9):
        delay = align(edges, f_ck, d_slicer, t_mid=t_mid)
        assert UI <= delay < 2 * UI
        assert _misalignment_ui(delay, d_slicer, f_ck, 1e-9, t_mid) < 0.01
        # 8 ns (64 bits) away the drift has moved the edge by 0.16 UI
        assert _misalignment_ui(delay, d_slicer, f_ck, 1e-9, t_mid + 8e-9) > 0.12
    assert abs(align(edges, f_ck, d_slicer, 17.3e-9) - align(edges, f_ck, d_slicer, 25.06e-9)) > 0.1 * UI


def test_the_logic_free_slice_drops_exactly_the_clocked_logic():
    s = bias_slice()
    assert ".subckt rx_slice_bias " in s and ".ends rx_slice_bias" in s
    cells = [l.split()[-1] for l in s.splitlines() if l[:1] in "Xx"]
    for gone in ("bbpd", "deser", "fd_faster", "fd_slower", "fd_sw"):
        assert gone not in cells
    for kept in ("rx_term", "bias_gen", "ctle", "sampler", "din_buf", "idac", "ring", "clk_buf"):
        assert kept in cells
    assert cells.count("sampler") == 4 and cells.count("clk_buf") == 4



def test_the_held_nets_are_the_slices_logic_and_outputs_that_the_start_leaves_out():
    from skacq.lane import held_nets
    listing = """Here are the vectors currently active:

    clk_word            : voltage, real, 3 long
    data0               : voltage, real, 3 long
    i(vdd)              : current, real, 3 long
    n.xs.xpd.n1#di      : voltage, real, 3 long
    padp                : voltage, real, 3 long
    txp_emf             : voltage, real, 3 long
    xs.cki              : voltage, real, 3 long
    xs.xdes.jx0         : voltage, real, 3 long
    xs.xpd.a1           : voltage, real, 3 long
"""
    given = ".ic v(padp)=0.54 v(xs.cki)=0.0014\n"
    assert held_nets(listing, given) == ["clk_word", "data0", "xs.xdes.jx0", "xs.xpd.a1"]
    # a net that the start gives is not held again, whatever its case
    assert "xs.xpd.a1" not in held_nets(listing, given + ".ic V(XS.XPD.A1)=0\n")


def test_the_held_nets_fail_on_a_listing_with_no_voltage_or_no_logic():
    from skacq.lane import held_nets
    from skacq.spice import SpiceError
    with pytest.raises(SpiceError):
        held_nets("", ".ic v(padp)=0.54\n")
    with pytest.raises(SpiceError):
        held_nets("    xs.cki : voltage, real, 3 long\n", ".ic v(xs.cki)=0\n")


def test_the_lane_deck_holds_its_start_with_no_uic():
    from skacq.lane import lane_deck
    start = ".ic v(xs.vbn)=0.321\n.ic v(xs.xdes.jx0)=0\n"
    deck = lane_deck(2, 100, segment_bits(0, 64), 0.5e-9, 5e-9, "tt", "w.txt", start)
    tran = [ln for ln in deck.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0].lower() and start in deck


# ---- the figures of the lane runs, through the path that combines them (lane_figures) ----------

from skacq import lane  # noqa: E402
from skacq.lane import lane_figures  # noqa: E402

VDD = 0.7
DELAY = 0.17e-9              # transmitter: sent bit k starts at the EMF at DELAY + k UI
D_SLICER = 4.43e-9           # boundary to boundary, transmitter to slicer input
D_PAD = 4.31e-9              # centre to centre, transmitter to pads
T_FIRST = max(lane.SETTLE, 0.5e-9 + D_SLICER + lane.PIPELINE)
T_STOP = T_FIRST + 8.5 * 16 * UI
N_BITS = int(T_STOP / UI) + 16


def _grid(t_end, seed):
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.4, 3.6, int(t_end / 2e-12) + 10) * 1e-12)
    return np.concatenate([[0.0], t[t < t_end], [t_end]])


def _nrz(t, t_bit0, levels, ramp=20e-12):
    """Level levels[k] over [t_bit0 + k UI, t_bit0 + (k+1) UI), linear ramps centred on the boundaries."""
    bt, bv = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        e = t_bit0 + k * UI
        bt += [e - ramp / 2, e + ramp / 2]
        bv += [levels[k - 1], levels[k]]
    return np.interp(t, bt, bv)


def _square(f, n, t0=0.1e-9, ramp=15e-12):
    """Corner points of a 0/VDD clock at f (Hz): rising through VDD/2 at t0 + k/f, 50 % duty."""
    bt, bv = [0.0], [0.0]
    for k in range(n):
        r = t0 + k / f
        bt += [r - ramp / 2, r + ramp / 2, r + 0.5 / f - ramp / 2, r + 0.5 / f + ramp / 2]
        bv += [0.0, VDD, VDD, 0.0]
    return np.array(bt), np.array(bv)


def _run(seg, latency_ui=31.98, f_ck=4.00121e9, bad=None, vcm_step=0.0, seed=1, late=False):
    """A lane run's waveforms with known answers: words whose data0 is read latency_ui after its
    centre at the pads, the slicer input +-0.1 V on the bits sent (bad = {bit: level} overrides),
    cki at f_ck, 1.5 mA of supply current, vcm 0.54 V (+ vcm_step from the middle of the run).
    late: the words sampled at the boundary after each bit, where every bit of even index that
    differs from the next already holds the next one (a slice sampling about half a UI late)."""
    sent = lane.segment_bits(seg, N_BITS)
    t = _grid(T_STOP, seed)
    lv = np.where(sent > 0, 0.1, -0.1)
    for k, x in (bad or {}).items():
        lv[k] = x
    slicer = _nrz(t, DELAY + D_SLICER, lv)
    # word m: data0 = sent bit 16 m + c, read at E_m = its centre at the pads + latency
    c = -48
    m = np.arange(int(T_STOP / (16 * UI)) + 4)
    k0 = 16 * m + c
    edges = DELAY + (k0 + 0.5) * UI + D_PAD + latency_ui * UI
    keep = (edges > 0.3e-9) & (edges < T_STOP - 0.1e-9)
    k0, edges = k0[keep], edges[keep]
    got = sent.copy()
    if late:
        flip = np.flatnonzero((sent[:-1] != sent[1:]) & (np.arange(sent.size - 1) % 2 == 0))
        got[flip] = sent[flip + 1]
    words = np.array([[got[k + b] if 0 <= k + b < sent.size else 0 for b in range(16)] for k in k0])
    w = {"time": t}
    for b in range(16):
        bt, bv = [0.0], [VDD * words[0, b]]
        for j in range(1, len(edges)):
            ch = edges[j - 1] + 30e-12
            bt += [ch, ch + 20e-12]
            bv += [VDD * words[j - 1, b], VDD * words[j, b]]
        w[f"v(data{b})"] = np.interp(t, bt, bv)
    ck_t, ck_v = [0.0], [0.0]
    for e in edges:
        ck_t += [e - 10e-12, e + 10e-12, e + 1e-9 - 10e-12, e + 1e-9 + 10e-12]
        ck_v += [0.0, VDD, VDD, 0.0]
    w["v(clk_word)"] = np.interp(t, ck_t, ck_v)
    n_ck = int(T_STOP * f_ck) + 2
    # cki rises 0.75 UI into a bit at the slicer input at the middle of the run
    t_mid = 0.5 * T_STOP
    k_mid = round((t_mid - DELAY - D_SLICER) / UI)
    t_edge = DELAY + D_SLICER + (k_mid + 0.75) * UI
    w["v(xs.cki)"] = np.interp(t, *_square(f_ck, n_ck, t0=t_edge - round(t_edge * f_ck - 1) / f_ck))
    w["v(xs.slp)"] = 0.45 + slicer / 2
    w["v(xs.sln)"] = 0.45 - slicer / 2
    w["i(vdd)"] = np.full_like(t, -1.5e-3)
    w["v(xs.vcm)"] = 0.54 + vcm_step * (t > T_STOP / 2)
    return sent, w


def _bits_window_end(seg):
    """Index (in sent) one past the last compared bit of a run made by _run: the checker's
    position p plus the bits compared, computed from the same construction."""
    f = lane_figures([_run(seg)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    (win,) = f["windows"]
    return int(round((win.t_stop - (DELAY + D_SLICER)) / UI))


def test_lane_figures_of_runs_with_known_answers():
    f = lane_figures([_run(0), _run(1, seed=2)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    assert f["bit_errors"] == 0 and f["bits_compared"] == 2 * 9 * 16
    assert f["latency_ui"] == pytest.approx(31.98, abs=1e-3)      # not 32.48: the bit's centre at the pads
    assert f["f_ck_hz"] == pytest.approx(4.00121e9, rel=1e-6)     # the runs' own cki, not a trim figure
    assert f["eye_height_mv"] == pytest.approx(200.0, rel=0.005)
    assert f["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert f["energy_pj_per_bit"] == pytest.approx(0.7 * 1.5e-3 * UI * 1e12, rel=1e-6)
    assert f["vcm_mv"] == pytest.approx(540.0) and f["vcm_span_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["sample_phase_ui"] == pytest.approx(0.75, abs=0.03)    # cki 0.75 UI into the bits at the slicer
    for win, seg in zip(f["windows"], (0, 1)):
        p = int(round((win.t_start - (DELAY + D_SLICER)) / UI))
        assert win.t_bit0 == win.t_start
        assert np.array_equal(win.bits, lane.segment_bits(seg, N_BITS)[p:p + 144])
        # the compared bits' own window: their first bit (data0) passed the slicer about 4 ns before its word is read
        assert 3.5e-9 < (DELAY + (p + 0.5) * UI + D_PAD + 31.98 * UI) - win.t_start < 4.5e-9


def test_lane_figures_take_the_eye_over_the_compared_bits_not_the_words_read_window():
    end = _bits_window_end(0)
    # bits after the compared ones, inside the words' read window, received at +-30 mV only
    small = {k: (0.03 if b else -0.03) for k, b in zip(range(end, end + 20), lane.segment_bits(0, N_BITS)[end:])}
    f = lane_figures([_run(0, bad=small)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    assert f["eye_height_mv"] == pytest.approx(200.0, rel=0.005)
    small_inside = {end - 10: (0.03 if lane.segment_bits(0, N_BITS)[end - 10] else -0.03)}
    f = lane_figures([_run(0, bad=small_inside)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    assert f["eye_height_mv"] == pytest.approx(130.0, rel=0.01)


def test_lane_eye_classes_each_centre_by_the_bit_sent_not_by_its_sign():
    end = _bits_window_end(0)
    sent = lane.segment_bits(0, N_BITS)
    k = next(i for i in range(end - 40, end) if sent[i] == 1)
    f = lane_figures([_run(0, bad={k: -0.04})], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    # a one received at -40 mV: min(ones) - max(zeros) = -40 - (-100) mV; by sign it would be 140 mV
    assert f["eye_height_mv"] == pytest.approx(60.0, rel=0.01)
    f = lane_figures([_run(0, bad={k: -0.15})], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    assert not f["eye"].open and f["eye_height_mv"] < 0


def test_lane_figures_pick_the_worst_segment_in_either_order():
    a, b = _run(0), _run(1, latency_ui=32.10, vcm_step=2e-3, seed=3)
    for runs in ([a, b], [b, a]):
        f = lane_figures(runs, DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
        assert f["latency_ui"] == pytest.approx(32.10, abs=1e-3)
        assert f["vcm_span_mv"] == pytest.approx(2.0, rel=1e-6)


def test_lane_figures_fail_on_missing_or_garbled_runs():
    sent, w = _run(0)
    with pytest.raises(ValueError):
        lane_figures([], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    broken = dict(w)
    del broken["v(xs.vcm)"]
    with pytest.raises(KeyError):
        lane_figures([(sent, broken)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    garbled = dict(w, **{"v(data3)": np.full_like(w["time"], np.nan)})
    with pytest.raises(ValueError):
        lane_figures([(sent, garbled)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    no_word = dict(w, **{"v(clk_word)": np.zeros_like(w["time"])})
    with pytest.raises(ValueError):
        lane_figures([(sent, no_word)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    nan = dict(w, **{"v(xs.slp)": np.full_like(w["time"], np.nan)})
    with pytest.raises(ValueError):
        lane_figures([(sent, nan)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)


def test_stuck_outputs_are_a_failing_count_not_a_crash(capsys):
    sent, w = _run(0)
    stuck = dict(w, **{f"v(data{b})": np.zeros_like(w["time"]) for b in range(16)})
    f = lane_figures([(sent, stuck)], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    assert f["bits_compared"] == 144 and 0.3 * 144 < f["bit_errors"] < 0.6 * 144   # about the ones sent
    assert [k for k, _ in f["unaligned"]] == [0] and "eye_height_mv" not in f and "latency_ui" not in f
    assert "segment 0: stream never aligns" in capsys.readouterr().err


def test_a_lane_sampling_half_a_ui_late_gives_its_count_in_either_order(capsys):
    good, late = _run(0), _run(1, seed=2, late=True)
    one = lane_figures([late], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
    assert one["bits_compared"] == 144 and 0.1 * 144 < one["bit_errors"] < 0.4 * 144
    for runs, k in (([good, late], 1), ([late, good], 0)):
        f = lane_figures(runs, DELAY, D_SLICER, D_PAD, VDD, T_FIRST)
        assert (f["bit_errors"], f["bits_compared"]) == (one["bit_errors"], 288)   # the good segment adds 0 of 144
        assert [j for j, _ in f["unaligned"]] == [k] and "eye" not in f
    err = capsys.readouterr().err
    assert f"counted as {one['bit_errors']} bit errors in 144 bits compared" in err
    assert "the eye, latency, energy and the model's agreement are not measured" in err
    assert lane_figures([good], DELAY, D_SLICER, D_PAD, VDD, T_FIRST)["unaligned"] == []


def test_the_lane_bench_fails_at_import_when_its_plotting_package_is_missing():
    """A missing matplotlib must stop the bench before its 20 minutes of runs, not after them."""
    import subprocess
    import sys
    code = ("import sys; sys.modules['matplotlib'] = None\n"
            "try:\n    import skacq.lane\nexcept ImportError:\n    sys.exit(3)\nsys.exit(0)\n")
    assert subprocess.run([sys.executable, "-c", code]).returncode == 3


# ---- the lane runs' settling time and end (lane_times) ------------------------------------------

from skacq.lane import lane_times  # noqa: E402


def test_lane_times_of_the_ff_run_are_its_settling_and_end():
    """d_slicer 4.23 ns (ff): t_first = 0.5 ns + d_slicer + PIPELINE, 8.5 words more and the slack."""
    t_first, t_stop, per = lane_times(4.23e-9, 16, 2)
    assert per == 8
    assert t_first == pytest.approx(9.73e-9, abs=1e-15)
    assert t_stop == pytest.approx(9.73e-9 + 17e-9 + 9 * 2e-9 * lane.WORD_SLOW, abs=1e-15)
    assert lane_times(0.2e-9, 16, 2)[0] == lane.SETTLE          # a short path: the least settling time
    assert lane_times(4.23e-9, 17, 2)[2] == 9 and lane_times(4.23e-9, 17, 1)[2] == 17
    assert lane_times(4.23e-9, 16)[2] == -(-16 // lane.SEGMENTS)


def _edges_read(t_first, t_stop, period, phase):
    """How many rising clk_word edges lane_figures reads: from t_first - 1 ns to the run's end."""
    e = t_first - 1e-9 + phase + period * np.arange(40)
    return int(np.sum(e <= t_stop))


def test_each_run_reads_a_word_more_than_asked_at_every_phase_of_a_slow_word_clock():
    t_first, t_stop, per = lane_times(4.23e-9, 16, 2)
    for slow in (0.0, 2e-4, 0.003, lane.WORD_SLOW):
        p = 16 * UI * (1 + slow)
        counts = [_edges_read(t_first, t_stop, p, ph) for ph in np.linspace(0, p, 2000, endpoint=False)]
        assert min(counts) == per + 1
    # negative control: without the slack a word clock 0.02 % slow reads a word fewer at some phases
    bare = t_first + (per + 0.5) * 16 * UI
    p = 16 * UI * 1.0002
    counts = [_edges_read(t_first, bare, p, ph) for ph in np.linspace(0, p, 2000, endpoint=False)]
    assert min(counts) == per


def test_lane_times_fail_on_garbled_input():
    for bad in (float("nan"), float("inf"), -1e-9, 0.0, 7e-9):
        with pytest.raises(ValueError):
            lane_times(bad, 16, 2)
    for words, segments in ((0, 2), (16, 0), (2.5, 2), (16, -1)):
        with pytest.raises(ValueError):
            lane_times(4.23e-9, words, segments)


def test_a_settled_clock_gives_its_frequency_and_one_still_settling_stops_the_lane():
    settled = 1e-9 + np.arange(9) / 4.0022e9
    assert lane.settled_frequency(settled) == pytest.approx(4.0022e9, rel=1e-9)
    periods = np.r_[np.full(4, 1 / 3.990e9), np.full(4, 1 / 4.0022e9)]     # 0.3 % slow, then settled
    with pytest.raises(lane.measure.MeasureError):
        lane.settled_frequency(np.r_[0.0, np.cumsum(periods)])
    with pytest.raises(lane.measure.MeasureError):
        lane.settled_frequency(np.r_[0.0, np.cumsum(periods[::-1])])       # and the other way round
    with pytest.raises(lane.measure.MeasureError):
        lane.settled_frequency(settled[:4])
    with pytest.raises(lane.measure.MeasureError):
        lane.settled_frequency(settled[::-1])


def test_stage_lines_from_threads_side_by_side_stay_whole_lines(capsys):
    """The lane's segments report their stages from threads side by side: every stage line must
    come out whole, one to a line, with its time and CPU stamp (two once ran together). A race:
    with print's two writes (the text, then the newline) in place of one, it failed 2 of 3 runs
    here, so a pass is not proof that no two lines can run together."""
    import re
    import sys
    import threading
    from skacq import lane
    def report(k):
        for i in range(200):
            lane.stage(f"segment {k} step {i}")
    threads = [threading.Thread(target=report, args=(k,)) for k in range(4)]
    old = sys.getswitchinterval()
    sys.setswitchinterval(1e-6)      # switch threads as often as the interpreter can
    try:
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    finally:
        sys.setswitchinterval(old)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 800
    pat = re.compile(r"^\[\d\d:\d\d:\d\d UTC, \d+ CPU s\] segment [0-3] step \d+$")
    assert all(pat.match(l) for l in lines)
    assert len({l.split("] ")[1] for l in lines}) == 800


def _edges(t_stop, t_settle, f_end=4.0e9, settle_at=5.5e-9, slow=0.01):
    """Rising edges from t_settle to t_stop of a clock 1 % slow until settle_at, then at f_end."""
    t, out = 0.0, []
    while t < t_stop:
        t += (1.0 / f_end) * ((1 + slow) if t < settle_at else 1.0)
        if t_settle <= t <= t_stop:
            out.append(t)
    return np.array(out)


def test_phase_edges_runs_an_unsettled_clock_once_more_longer_and_counts_it_later():
    """A clock that settles after the first run's count starts is run once more, PHASE_LONGER_S
    longer and counted that much later; a settled one is run once; one that never settles fails."""
    calls = []
    def attempt(t_stop, t_settle, **kw):
        calls.append((t_stop, t_settle))
        return _edges(t_stop, t_settle, **kw)
    f, edges, stop = lane.phase_edges(lambda a, b: attempt(a, b, settle_at=5.5e-9))
    assert calls == [(lane.PHASE_STOP, lane.PHASE_SETTLE),
                     (lane.PHASE_STOP + lane.PHASE_LONGER_S, lane.PHASE_SETTLE + lane.PHASE_LONGER_S)]
    assert f == pytest.approx(4.0e9, rel=1e-6) and stop == lane.PHASE_STOP + lane.PHASE_LONGER_S
    assert edges[0] >= lane.PHASE_SETTLE + lane.PHASE_LONGER_S
    calls.clear()
    f, edges, stop = lane.phase_edges(lambda a, b: attempt(a, b, settle_at=2e-9))
    assert len(calls) == 1 and stop == lane.PHASE_STOP and f == pytest.approx(4.0e9, rel=1e-6)
    def drifting(t_stop, t_settle):          # a clock whose period keeps growing, 0.1 % a ns
        t, out = 0.0, []
        while t < t_stop:
            t += 0.25e-9 * (1 + 1e6 * t)
            if t >= t_settle:
                out.append(t)
        return np.array(out)
    with pytest.raises(lane.NotSettledError):
        lane.phase_edges(drifting)


# ---- a circuit that is bad but possible: failing figures, not a crash


def _bad_blocks(*a, **k):
    from skacq import blocks
    raise blocks.BadCircuit("ring: no code gives a regular clock", {})


def _dead_zone_results(**kw):
    from test_dead_zone import _results
    return _results(**kw)


def test_the_model_bench_on_blocks_that_make_no_model_counts_every_start_unlocked(monkeypatch, tmp_path, capsys):
    """The ring gives no regular clock: every start is counted unlocked, and fd_faster's dead zone,
    which needs no ring, is printed from the results that were made."""
    from skacq import acquire, blocks

    def no_ring(*a, **k):
        raise blocks.BadCircuit("ring: no code gives a regular clock", _dead_zone_results())
    monkeypatch.setattr(blocks, "measure", no_ring)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "model"]) == 0
    out, err = capsys.readouterr()
    lines = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    n = len(acquire.default_starts())
    assert n == 72 and lines["lock_starts"] == str(n) and lines["unlocked_starts"] == str(n)
    assert lines["cr_lock_starts"] == "67" and lines["cr_unlocked_starts"] == "67"
    assert "lock_time_us" not in lines and "false_locks" not in lines and "jtol_5mhz_uipp" not in lines
    assert not {"cr_rates", "cr_lock_words", "cr_lock_time_us", "cr_false_locks", "cr_jtol_5mhz_4g_uipp"} & set(lines)
    assert "no code gives a regular clock" in err and f"all {n} (and the 67 of the continuous-rate run) are counted unlocked" in err
    assert lines["fd_dead_zone_min_pct"] == "3.000" and lines["fd_dead_zone_min_rate_gbps"] == "4"


def test_the_model_bench_on_blocks_that_make_no_model_and_no_lone_bit_fails(monkeypatch, tmp_path, capsys):
    """No NRZ eye: no clock phase for the slicer runs, so no lone bit at 4 or 6 Gb/s and no dead zone;
    the starts' lines stand, and the bench fails (a check that can't run)."""
    from skacq import blocks
    res = dict(_dead_zone_results(), dead_zone_runs={})

    def no_eye(*a, **k):
        raise blocks.BadCircuit("front end: the settled step is not positive", res)
    monkeypatch.setattr(blocks, "measure", no_eye)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "model"]) == 1
    out, err = capsys.readouterr()
    assert "unlocked_starts = 72" in out.splitlines() and "fd_dead_zone_min_pct" not in out
    assert "no lone bit" in err and "4 Gb/s" in err


def test_the_model_bench_with_a_window_missing_at_a_rate_fails_before_the_lock_runs(monkeypatch, tmp_path, capsys):
    from skacq import acquire, blocks, link
    res = _dead_zone_results()
    del res["dead_zone_windows"][6.0]
    monkeypatch.setattr(blocks, "measure", lambda corner, folder, rates=(), dead_zone_rates=(): (link.placeholder_params(),
                                                                                               dict(res, rate_pulses={})))
    monkeypatch.setattr(blocks, "figure_lines", lambda params, res: ["blk_cpu_s = 1"])

    def no_runs(*a, **k):
        raise AssertionError("the lock runs ran")
    monkeypatch.setattr(acquire, "model_runs", no_runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "model"]) == 1
    out, err = capsys.readouterr()
    assert "blk_cpu_s = 1" in out.splitlines() and "fd_dead_zone" not in out
    assert "fd_faster's windows at 6 Gb/s were not measured" in err


def test_the_lane_bench_whose_training_did_not_lock_prints_failing_bit_counts(monkeypatch, tmp_path, capsys):
    from skacq import acquire, blocks, link
    p = link.placeholder_params()
    monkeypatch.setattr(blocks, "measure", lambda corner, folder: (p, {}))
    monkeypatch.setattr(blocks, "figure_lines", lambda params, res: ["blk_cpu_s = 1"])
    monkeypatch.setattr(L, "data_path_delay", lambda folder, corner: (4.4e-9, 4.3e-9))

    def no_lock(params, folder):
        v = acquire.LockVerdict(None, None, False, False, False, 0, 0, None, "lock never raised")
        raise acquire.TrainingNoLock("training did not lock: lock never raised", v, (0, 2, 0))
    monkeypatch.setattr(acquire, "train", no_lock)
    monkeypatch.setattr(L, "run_lane", lambda *a, **k: pytest.fail("the transistor lane must not run"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "lane"]) == 0
    out, err = capsys.readouterr()
    lines = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    assert lines["bit_errors"] == str(16 * L.WORDS) and lines["bits_compared"] == "0"
    assert "eye_height_mv" not in lines and "latency_ui" not in lines
    assert "training did not lock" in err


def test_the_lane_bench_on_blocks_that_make_no_model_prints_failing_bit_counts(monkeypatch, tmp_path, capsys):
    from skacq import blocks
    monkeypatch.setattr(blocks, "measure", _bad_blocks)
    monkeypatch.setattr(L, "data_path_delay", lambda folder, corner: (4.4e-9, 4.3e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "lane", "--words", "20"]) == 0
    out, err = capsys.readouterr()
    assert "bit_errors = 320" in out.splitlines() and "bits_compared = 0" in out.splitlines()
    assert "no model to train on" in err


def test_a_garbled_block_measurement_still_fails_the_bench(monkeypatch, tmp_path, capsys):
    from skacq import blocks

    def garbled(*a, **k):
        raise blocks.BlockError("a block measurement lacks the figure 'dt_s'")
    monkeypatch.setattr(blocks, "measure", garbled)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "model"]) == 1
    out, err = capsys.readouterr()
    assert "unlocked_starts" not in out and "lacks the figure" in err


def test_the_lane_bench_whose_words_never_align_prints_its_counts_and_no_eye(monkeypatch, tmp_path, capsys):
    from skacq import acquire, blocks, link
    p = link.placeholder_params()
    monkeypatch.setattr(blocks, "measure", lambda corner, folder: (p, {}))
    monkeypatch.setattr(blocks, "figure_lines", lambda params, res: ["blk_cpu_s = 1"])
    monkeypatch.setattr(L, "data_path_delay", lambda folder, corner: (4.4e-9, 4.3e-9))
    monkeypatch.setattr(acquire, "train", lambda params, folder: {"band": 2, "code": 100, "lock_time_us": 2.5})
    why = "stream never aligns: best alignment (position 6) has 33 errors in 144 bits, more than 10%"
    fig = {"bit_errors": 33, "bits_compared": 288, "unaligned": [(1, why)], "f_phase_hz": 4.001e9,
           "tx_delay_s": 170e-12, "segments": 2, "bits_simulated": 300, "lane_cpu_s": 1200.0}
    monkeypatch.setattr(L, "run_lane", lambda *a, **k: fig)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "lane"]) == 0
    out = capsys.readouterr().out
    lines = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    assert lines["bit_errors"] == "33" and lines["bits_compared"] == "288" and lines["code"] == "100"
    assert f"# lane: segment 1: {why}" in out.splitlines()
    for k in ("eye_height_mv", "eye_width_ui", "latency_ui", "energy_pj_per_bit", "eye_height_error_pct"):
        assert k not in lines


# ---- the continuous-rate run's lines and flags


@pytest.mark.parametrize("flag", ["", "3:8:0.5", "4:8:0", "4,x", "4,8.5", "8:4:1", "4,4"])
def test_the_model_bench_refuses_a_bad_rate_list_before_anything_runs(monkeypatch, tmp_path, capsys, flag):
    from skacq import blocks
    monkeypatch.setattr(blocks, "measure", lambda *a, **k: pytest.fail("nothing may run"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "model", "--cr-rates", flag]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "--cr-rates" in err and "error" in err


def test_the_old_rates_flag_is_gone_and_fd_rates_takes_its_place():
    with pytest.raises(SystemExit):
        L.main(["--bench", "model", "--rates"])


def _verdict(word, word_s=2e-9, locked=True, false=False):
    from skacq import acquire
    if word is None:
        return acquire.LockVerdict(None, None, False, False, False, 0, 0, None, "lock never raised")
    return acquire.LockVerdict(word, (word + 1) * word_s, locked or false, false, locked and not false,
                               3 if false else 0, 0, 0.0, "9 bit errors after lock" if false else "locked")


def _jt():
    return {"jtol_5mhz_uipp": 0.5, "jtol_rj_ui_rms": 0.01, "jtol_noise_mv_rms": 2.4, "jtol_kp_step_ppm": 260.0,
            "amplitudes": [0.2, 0.3], "passed": [True, True], "rates": [0.0, 0.0], "locked_before": True}


def _cr(verdicts, starts, handover=None):
    from skacq import acquire
    f = acquire.cr_figures(starts, verdicts, handover)
    f.update(verdicts=verdicts, starts=starts, traces={n: {} for n in verdicts})
    return f


def test_cr_lines_print_the_worst_and_one_comment_line_a_rate():
    starts = [dict(name="cr_4.00g_warm_b0_c255", rate_gbps=4.0, warm=1, init_band=0, init_code=255, kind="edge"),
              dict(name="cr_8.00g_cold", rate_gbps=8.0, warm=0, kind="cold")]
    v = {"cr_4.00g_warm_b0_c255": _verdict(1199, 4e-9), "cr_8.00g_cold": _verdict(1499)}
    lines = L.cr_lines(_cr(v, starts, {"cr_8.00g_cold": -2.5}), _jt())
    figs = dict(l.split(" = ") for l in lines if " = " in l and not l.startswith("#"))
    assert figs["cr_lock_words"] == "1500" and figs["cr_lock_time_us"] == "4.800"
    assert figs["cr_rates"] == "2" and figs["cr_rate_min_gbps"] == "4.00" and figs["cr_rate_max_gbps"] == "8.00"
    assert figs["cr_false_locks"] == "0" and figs["cr_unlocked_starts"] == "0" and figs["cr_lock_starts"] == "2"
    assert figs["cr_jtol_5mhz_4g_uipp"] == "0.500" and figs["cr_jtol_4g_kp_step_ppm"] == "260"
    assert "# cr worst lock words: cr_8.00g_cold (8.00 Gb/s, cold (band select), cold): 1500 words, 3.000 us" in lines
    assert ("# cr worst lock time: cr_4.00g_warm_b0_c255 (4.00 Gb/s, band 0 code 255, edge): 1200 words, "
            "4.800 us") in lines
    assert ("# cr 8.00 Gb/s: worst lock 1500 words, 3.000 us (cr_8.00g_cold); hand-over -2.50 % (cr_8.00g_cold) "
            "to -2.50 % (cr_8.00g_cold); 1 starts, 1 locked, 0 false, 0 unlocked") in lines
    from skacq import plot_model
    assert plot_model.cr_rate_lines("\n".join(lines)) == [(4.0, 1200, 4.8, 1, 1), (8.0, 1500, 3.0, 1, 1)]


def test_cr_lines_with_no_start_locked_print_no_lock_figure_and_count_the_false_lock():
    starts = [dict(name="a", rate_gbps=4.0, warm=0, kind="cold"), dict(name="b", rate_gbps=4.0, warm=0, kind="cold")]
    v = {"a": _verdict(None), "b": _verdict(100, false=True)}
    lines = L.cr_lines(_cr(v, starts), dict(_jt(), locked_before=False))
    figs = dict(l.split(" = ") for l in lines if " = " in l and not l.startswith("#"))
    assert "cr_lock_words" not in figs and "cr_lock_time_us" not in figs
    assert figs["cr_false_locks"] == "1" and figs["cr_unlocked_starts"] == "1"
    assert "# cr 4.00 Gb/s: no start locked; no hand-over; 2 starts, 0 locked, 1 false, 1 unlocked" in lines
    assert "# cr jtol at 4 Gb/s: no lock before the jitter, so no amplitude passed" in lines


def test_the_model_bench_prints_the_8_gbps_and_the_continuous_rate_figures_side_by_side(monkeypatch, tmp_path, capsys):
    from skacq import acquire, blocks
    p = link.placeholder_params()
    asked = {}

    def fake_measure(corner, folder, rates=(), dead_zone_rates=()):
        asked["rates"] = tuple(rates)
        asked["dead_zone_rates"] = tuple(dead_zone_rates)
        pulses = {r: dict(dt_s=p.dt_s, t0_s=p.t0_s, v=p.v, dc_v=p.dc_v, ui_s=link.ui_of_rate(r),
                          main_cursor_v=0.15, residual_v_rms=0.002) for r in blocks.pulse_rates(rates)}
        return p, {"rate_pulses": pulses, **_dead_zone_results(lone={8.0: 113e-12})}
    monkeypatch.setattr(blocks, "measure", fake_measure)
    monkeypatch.setattr(blocks, "figure_lines", lambda params, res: ["blk_cpu_s = 1"])
    monkeypatch.setenv("SKACQ_SPICE_JOBS", "2")
    seen = {}

    def fake_runs(params, folder, cr_rates, processes, rate_params=None, bad_rates=None):
        seen.update(rates=cr_rates, processes=processes)
        seen["rate_params"] = {r: q.ui_s for r, q in rate_params.items()}
        seen["bad"] = bad_rates
        v8 = {"warm_b0_c0_+0ppm": _verdict(900), "cold_s0_+0ppm": _verdict(None)}
        lk = acquire.lock_figures(list(v8.values()))
        lk.update(worst_start="warm_b0_c0_+0ppm", verdicts=v8, handover=None, traces={n: {} for n in v8})
        starts = [dict(name="cr_5.00g_cold", rate_gbps=5.0, warm=0, kind="cold"),
                  dict(name="cr_6.00g_warm_b1_c0", rate_gbps=6.0, warm=1, init_band=1, init_code=0, kind="edge")]
        vc = {"cr_5.00g_cold": _verdict(None), "cr_6.00g_warm_b1_c0": _verdict(700, 16 / 6e9)}
        return {"lock": lk, "jtol": _jt(), "cr": _cr(vc, starts), "cr_jtol": dict(_jt(), jtol_5mhz_uipp=0.0),
                "processes": processes, "cases": 6, "wall_s": 12.0, "cpu_s": 20.0}
    monkeypatch.setattr(acquire, "model_runs", fake_runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "model", "--cr-rates", "5,6"]) == 0
    out, err = capsys.readouterr()
    assert asked == {"rates": (5.0, 6.0, 4.0),           # the run's rates and the jitter's 4 Gb/s
                     "dead_zone_rates": (4.0, 6.0, 8.0)}  # the dead zone's, whatever the run's
    assert seen == {"rates": (5.0, 6.0), "processes": 2, "bad": {},
                    "rate_params": {4.0: 250e-12, 5.0: 200e-12, 6.0: link.ui_of_rate(6.0)}}
    figs = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    assert figs["lock_time_us"] == "1.802" and figs["lock_starts"] == "2" and figs["unlocked_starts"] == "1"
    assert figs["jtol_5mhz_uipp"] == "0.500" and figs["cr_jtol_5mhz_4g_uipp"] == "0.000"
    assert figs["cr_rates"] == "2" and figs["cr_lock_words"] == "701" and figs["cr_unlocked_starts"] == "1"
    assert figs["cr_lock_time_us"] == f"{701 * 16 / 6e9 * 1e6:.3f}"
    assert "# start cr_5.00g_cold: NO LOCK nan us; lock never raised" in out
    assert "# lock runs: 6 cases in 2 cocotb processes side by side, 12 s of wall time, 20 CPU s in the cases" in out
    assert "bench_cpu_s" in figs
    assert figs["blk_pulse_5g_main_mv"] == "150.00" and figs["blk_pulse_4g_residual_mv_rms"] == "2.00"
    assert "blk_pulse_6g_model_eye_mv" in figs and "blk_pulse_8g_main_mv" not in figs
    # fd_faster's dead zone: 3 / 6 / 1.6 % at 4 / 6 / 8 Gb/s, smallest at 8
    assert figs["fd_dead_zone_min_pct"] == "1.600" and figs["fd_dead_zone_min_rate_gbps"] == "8"
    assert figs["fd_dead_zone_4g_pct"] == "3.000" and figs["fd_dead_zone_8g_lone_bit_ps"] == "113.00"
    assert "# fd_dead_zone: smallest at 8 Gb/s" in out


# ---- the lane at a rate of the continuous-rate mode (lane_plan; the bench lane4g at 4.0 Gb/s)

def test_the_plan_at_8_gbps_is_the_lane_of_before_and_at_4_gbps_twice_the_ui_in_twice_the_runs():
    p8, p4, p6 = L.lane_plan(8.0), L.lane_plan(4.0), L.lane_plan(6.0)
    assert p8.ui == UI and p8.segments == L.SEGMENTS == 2 and p8.segment_offset == L.SEGMENT_OFFSET == 64
    assert p8.phase_stop == pytest.approx(L.PHASE_STOP, abs=1e-18)
    assert p8.phase_longer == pytest.approx(L.PHASE_LONGER_S, abs=1e-18)
    assert p4.ui == pytest.approx(2 * UI, rel=1e-12) and p4.segments == 4 and p4.segment_offset == 32
    assert p4.phase_stop == pytest.approx(L.PHASE_SETTLE + 16 * 500e-12, rel=1e-12)    # 16 periods of 2 GHz
    assert p4.phase_longer == pytest.approx(8e-9, rel=1e-12)
    assert p6.segments == 3 and p6.segment_offset == 43


def test_the_plan_refuses_a_rate_outside_the_mode():
    for bad in (3.99, 8.01, 0.0, -4.0, float("nan"), "fast"):
        with pytest.raises(ValueError):
            L.lane_plan(bad)


def test_lane_times_at_4_gbps_scale_the_pipeline_and_words_with_the_ui():
    """d_slicer 4.6 ns at 4 Gb/s: t_first = 0.5 ns + d_slicer + 40 UI (10 ns), 4 words a run of four and
    half a word more, each 4 ns; at 8 Gb/s the same delay gives 5 ns of pipeline and 2 ns words."""
    t_first, t_stop, per = lane_times(4.6e-9, 16, 4, 250e-12)
    assert per == 4
    assert t_first == pytest.approx(15.1e-9, abs=1e-15)
    assert t_stop == pytest.approx(15.1e-9 + 4.5 * 4e-9 + 5 * 4e-9 * L.WORD_SLOW, abs=1e-15)
    assert lane_times(0.2e-9, 16, 4, 250e-12)[0] == pytest.approx(2 * L.SETTLE, rel=1e-12)
    assert lane_times(4.6e-9, 16, 4)[0] == pytest.approx(10.1e-9, abs=1e-15)
    for bad in (0.0, -1e-12, float("nan"), 2e-9):
        with pytest.raises(ValueError):
            lane_times(4.6e-9, 16, 4, bad)


def test_each_run_at_4_gbps_reads_a_word_more_than_asked_at_every_phase():
    ui = 250e-12
    t_first, t_stop, per = lane_times(4.6e-9, 16, 4, ui)
    for slow in (0.0, 2e-4, L.WORD_SLOW):
        p = 16 * ui * (1 + slow)
        counts = []
        for ph in np.linspace(0, p, 1000, endpoint=False):
            e = t_first - L.READ_LEAD_UI * ui + ph + p * np.arange(40)
            counts.append(int(np.sum(e <= t_stop)))
        assert min(counts) == per + 1


def test_segments_at_another_offset_start_from_their_own_place():
    b = segment_bits(3, 100, 32)
    assert np.array_equal(b, prbs7(196)[96:])
    assert not np.array_equal(b, segment_bits(3, 100))


def test_align_at_4_gbps_puts_the_eye_centre_on_a_2_ghz_edge():
    ui, f_ck = 250e-12, 2.004e9
    edges = 1e-9 + np.arange(8) / f_ck
    d_slicer = 4.6e-9
    delay = align(edges, f_ck, d_slicer, 25e-9, ui)
    assert ui <= delay < 2 * ui
    t_ck = edges[-1] + round((25e-9 - edges[-1]) * f_ck) / f_ck
    x = (t_ck - (delay + 0.5 * ui + d_slicer)) / ui
    assert abs(x - round(x)) < 1e-6
    # at 8 Gb/s's UI the same edges put the centre elsewhere (a quarter UI of 4 Gb/s or more off)
    x8 = (t_ck - (align(edges, f_ck, d_slicer, 25e-9) + 0.5 * ui + d_slicer)) / ui
    assert abs(x8 - round(x8)) > 0.2


def test_the_lane_refuses_a_rate_outside_the_mode_and_a_rate_for_the_model_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(L, "lane_bench", lambda *a, **k: pytest.fail("nothing may run"))
    assert L.main(["--bench", "lane", "--rate", "3.5"]) == 2
    assert L.main(["--bench", "lane", "--rate", "four"]) == 2
    assert L.main(["--bench", "model", "--rate", "4"]) == 2
    err = capsys.readouterr().err
    assert "outside the slice's range" in err and "--rate is the lane's" in err


def test_the_lane_at_4_gbps_trains_and_compares_on_the_model_at_4_gbps(monkeypatch, tmp_path, capsys):
    """The block measurements are asked for the 4 Gb/s pulse, the training gets the model at 4 Gb/s
    and the rate, the transistor lane the 4 Gb/s plan, and the model's eye is taken at 4 Gb/s's UI."""
    from skacq import acquire, blocks, link
    p8 = link.placeholder_params()
    p4 = link.placeholder_params()
    seen = {}

    def measure(corner, folder, rates=()):
        seen["rates"] = tuple(rates)
        return p8, {"rate_pulses": {4.0: "pulse4"}}
    monkeypatch.setattr(blocks, "measure", measure)
    monkeypatch.setattr(blocks, "figure_lines", lambda params, res: ["blk_cpu_s = 1"])
    monkeypatch.setattr(blocks, "rate_models", lambda params, rp: ({4.0: p4}, {}))
    monkeypatch.setattr(blocks, "rate_pulse_lines", lambda res, bad: ["blk_pulse_4g_main_mv = 150.00"])
    monkeypatch.setattr(L, "data_path_delay", lambda folder, corner, ui: seen.setdefault("ui_delay", ui) and (4.6e-9, 4.5e-9))

    def train(params, folder, rate_gbps):
        seen["train"] = (params, rate_gbps)
        v = acquire.LockVerdict(100, 4e-7, True, False, False, 0, 0, None, "locked")
        return {"band": 0, "code": 120, "lock_time_us": 4.2, "verdict": v}
    monkeypatch.setattr(acquire, "train", train)

    def run_lane(band, code, corner, folder, **kw):
        seen["plan"] = kw["plan"]
        return {"unaligned": [(0, "never aligns")], "bit_errors": 80, "bits_compared": 80, "f_phase_hz": 2e9,
                "tx_delay_s": 3e-10, "segments": 4, "bits_simulated": 532, "lane_cpu_s": 1000.0}
    monkeypatch.setattr(L, "run_lane", run_lane)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert L.main(["--bench", "lane", "--rate", "4.0"]) == 0
    out = capsys.readouterr().out
    assert seen["rates"] == (4.0,) and seen["ui_delay"] == pytest.approx(250e-12)
    assert seen["train"][0] is p4 and seen["train"][1] == 4.0
    assert seen["plan"].ui == pytest.approx(250e-12) and seen["plan"].segments == 4
    assert "rate_gbps = 4" in out.splitlines() and "blk_pulse_4g_main_mv = 150.00" in out.splitlines()
    assert "bit_errors = 80" in out.splitlines()


def test_the_model_eye_at_4_gbps_is_taken_on_the_4_gbps_bits():
    """A clean pulse one 4 Gb/s UI wide (A = 0.1 V, 10 ps ramps) superposed at 4 Gb/s over the lane's
    4 Gb/s window: height 2A and width one UI less a ramp, as at 8 Gb/s; taken at 8 Gb/s's UI
    instead, the same bits no longer meet their labels and the eye closes."""
    ui = 250e-12
    dt, t0, a_v, d = 1e-12, 0.8e-9, 0.1, 1e-9
    tau = t0 + dt * np.arange(900)
    ramp = lambda x: np.clip(x / 10e-12, 0.0, 1.0)
    v = a_v * (ramp(tau - d) - ramp(tau - d - ui))
    base = dict(dt_s=dt, t0_s=t0, v=v, dc_v=0.0, noise_v_rms=0.0, sampler_sigma_v=0.0, rj_ui_rms=0.0, ui_s=ui)
    p4 = link.LinkParams(**{**vars(link.placeholder_params()), **base})
    bits = prbs7(200)
    delay = 0.3e-9
    t_b0 = delay + d + 20 * ui
    lane_w = eye.Window(np.array([0.0, 1.0]), np.array([0.0, 0.0]), t_b0, t_b0 + 64 * ui, bits[20:84], t_b0)
    ws = model_windows(p4, [bits], delay, [lane_w], ui)
    assert ws[0].t[0] == pytest.approx(t_b0 - 2 * ui)
    e = eye.eye_of_runs(ws, ui)
    assert e.height_v == pytest.approx(2 * a_v, rel=0.02)
    assert 0.9 < e.width_ui <= 1.0
    with pytest.raises(eye.EyeError):
        eye.eye_of_runs(model_windows(p4, [bits], delay, [lane_w], UI), ui)


def test_the_flag_rates_at_4_gbps_set_the_model_clock_at_the_rates_half(monkeypatch):
    """fd_rate_lines at 4 Gb/s runs the model's detector with cki at 2 GHz / (1 + x), not 4 GHz."""
    from skacq import link
    seen = []
    monkeypatch.setattr(link, "fd_flag_rates", lambda params, offs, bits, clock_hz, phases:
                        seen.append(clock_hz) or {"up_per_ns": [0.1], "dn_per_ns": [0.2]})
    rates = {"offsets_pct": [-10.0, 20.0], "up_per_ns": [0.0, 0.3], "dn_per_ns": [0.4, 0.0]}
    lines = L.fd_rate_lines(link.placeholder_params(), rates, 4.0)
    assert seen == [pytest.approx(2e9 / 0.9), pytest.approx(2e9 / 1.2)]
    assert "fdr_up_per_ns_tr_p20 = 0.3000" in lines and "fdr_dn_per_ns_model_m10 = 0.2000" in lines
    seen.clear()
    L.fd_rate_lines(link.placeholder_params(), rates)
    assert seen == [pytest.approx(4e9 / 0.9), pytest.approx(4e9 / 1.2)]


def test_the_flag_rate_option_is_the_model_benchs_with_its_flag_rates(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(L, "model_bench", lambda *a, **k: pytest.fail("nothing may run"))
    assert L.main(["--bench", "model", "--fd-rate", "4"]) == 2
    assert L.main(["--bench", "model", "--fd-rates", "--fd-rate", "9"]) == 2
    assert L.main(["--bench", "model", "--fd-rates", "--fd-rate", "4", "--plots", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert "--fd-rate is the model bench's" in err and "outside the slice's range" in err
