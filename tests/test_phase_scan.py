"""The phase scan: known windows found by bisection within 0.025 UI, edges in either order, an outer
end with no errors widens, garbled runs and lines fail, the model's bathtub on a known pulse."""
import dataclasses
import math
import random
import threading

import numpy as np
import pytest

from skacq import link, phase_scan as ps
from skacq.phase_scan import Point, ScanError


def fake_lane(lo: float, hi: float, phase0: float = 0.5, errors: int = 9, bits: int = 144, calls=None):
    """A fake lane: offset x (UI, positive delays the data) samples at phase0 - x; 0 errors for a
    phase in [lo, hi], `errors` outside it."""
    def point_at(x: float) -> Point:
        if calls is not None:
            calls.append(x)
        ph = phase0 - x
        return Point(x, ph, 0 if lo <= ph <= hi else errors, bits)
    return point_at


def scan_of(lo, hi, phase0=0.5):
    at = fake_lane(lo, hi, phase0)
    return ps.search_window(at(0.0), at)


@pytest.mark.parametrize("lo,hi", [(0.2, 0.8), (0.3, 0.9), (0.1, 0.6)])
def test_bisection_finds_a_known_window_within_the_tolerance(lo, hi):
    w = scan_of(lo, hi)["window"]
    # the last clean points lie inside the window, within 0.025 UI of its edges
    assert lo <= w["early"] <= lo + 0.025
    assert hi - 0.025 <= w["late"] <= hi
    assert w["width"] == pytest.approx(hi - lo, abs=0.05)
    assert w["early"] < w["late"]
    # the first points with errors lie just outside, each at most 0.025 UI from its last clean point
    assert lo - 0.025 <= w["early_error"].phase_ui < lo
    assert hi < w["late_error"].phase_ui <= hi + 0.025
    assert w["early"] - w["early_error"].phase_ui <= 0.025 and w["late_error"].phase_ui - w["late"] <= 0.025


def test_bisection_halves_to_the_tolerance_in_the_points_expected():
    calls = []
    at = fake_lane(0.2, 0.8, calls=calls)
    s = ps.edge_search(at)
    # outer end 0.5, then 0.25, 0.375, 0.3125, 0.28125, 0.296875: a bracket of 1/64 UI
    assert calls == pytest.approx([0.5, 0.25, 0.375, 0.3125, 0.28125, 0.296875])
    assert s["error"] - s["clean"] <= ps.TOL_UI
    assert s["clean"] <= 0.3 < s["error"] and s["found"] and s["widened"] == 0


def test_an_outer_end_with_no_errors_widens():
    # clean from -0.2 to 0.8 UI of phase: the early side's outer end (offset 0.5, phase 0) is clean
    r = scan_of(-0.2, 0.8)
    assert r["early"]["widened"] == 1 and r["early"]["found"]
    assert r["early"]["points"][0].offset_ui == 0.5 and r["early"]["points"][1].offset_ui == 0.75
    assert -0.2 <= r["window"]["early"] <= -0.175
    assert r["late"]["widened"] == 0


def test_a_side_with_no_error_within_one_ui_says_so():
    s = ps.edge_search(fake_lane(-5.0, 5.0))
    assert not s["found"] and s["error"] is None and s["clean"] == 1.0 and s["widened"] == 2
    assert [p.offset_ui for p in s["points"]] == [0.5, 0.75, 1.0]


def test_window_is_the_same_in_either_order_of_the_points():
    pts = scan_of(0.3, 0.9)["points"]
    want = ps.window(pts)
    for order in (list(reversed(pts)), random.Random(3).sample(pts, len(pts))):
        got = ps.window(order)
        assert (got["early"], got["late"], got["width"]) == (want["early"], want["late"], want["width"])
    # early is the lower phase, on the side of positive offsets
    assert want["early_clean"].offset_ui > 0 > want["late_clean"].offset_ui
    assert want["early"] == pytest.approx(0.3, abs=0.025) and want["late"] == pytest.approx(0.9, abs=0.025)


def test_window_takes_the_last_clean_point_before_the_first_error_going_outward():
    c = Point(0.0, 0.5, 0, 144)
    pts = [c, Point(0.1, 0.4, 0, 144), Point(0.2, 0.3, 2, 144), Point(0.3, 0.2, 0, 144),   # clean past an error
           Point(-0.1, 0.6, 0, 144), Point(-0.2, 0.7, 1, 144)]
    for order in (pts, pts[::-1]):
        w = ps.window(order)
        assert w["early"] == 0.4 and w["late"] == 0.6 and w["width"] == pytest.approx(0.2)
        assert w["early_error"].phase_ui == 0.3 and w["late_error"].phase_ui == 0.7


def test_window_refuses_a_scan_it_cannot_use():
    c = Point(0.0, 0.5, 0, 144)
    with pytest.raises(ScanError):
        ps.window([Point(0.1, 0.4, 0, 144)])                     # no centre
    with pytest.raises(ScanError):
        ps.window([Point(0.0, 0.5, 1, 144)])                     # a centre with errors
    with pytest.raises(ScanError):
        ps.window([c, Point(0.1, 0.6, 0, 144), Point(-0.1, 0.4, 0, 144)])   # phases the wrong way round
    with pytest.raises(ScanError):
        ps.search_window(Point(0.0, 0.5, 3, 144), fake_lane(0.2, 0.8))


def test_a_failing_side_stops_the_other_and_fails_the_search():
    stop = threading.Event()
    good = fake_lane(0.2, 0.8)

    def point_at(x):
        if x < 0:
            raise RuntimeError("ngspice failed")
        return good(x)

    with pytest.raises(RuntimeError):
        ps.search_window(good(0.0), point_at, stop)
    assert stop.is_set()


def _fig(**kw):
    fig = {"bit_errors": 0, "bits_compared": 144, "sample_phase_ui": 0.47}
    fig.update(kw)
    return {k: v for k, v in fig.items() if v is not None}


def test_point_of_run_takes_the_measured_phase_unwrapped():
    p = ps.point_of_run(0.25, _fig(sample_phase_ui=0.22), 0.25)
    assert (p.offset_ui, p.phase_ui, p.errors, p.bits, p.clean) == (0.25, 0.22, 0, 144, True)
    p = ps.point_of_run(0.6, _fig(sample_phase_ui=0.88, bit_errors=40), -0.1)
    assert p.phase_ui == pytest.approx(-0.12) and not p.clean
    # a run whose words never aligned: the phase measured apart
    p = ps.point_of_run(-0.5, _fig(sample_phase_ui=None, bit_errors=60), 1.0, phase_ui=0.03)
    assert p.phase_ui == pytest.approx(1.03) and "never aligned" in p.phase_from


@pytest.mark.parametrize("fig", [
    _fig(bits_compared=None), _fig(bit_errors=None), _fig(sample_phase_ui=math.nan),
    _fig(sample_phase_ui=None), _fig(sample_phase_ui="0.5"[:0]), _fig(bits_compared=0),
    _fig(bit_errors=145), _fig(bit_errors=-1), _fig(bit_errors="3"), _fig(bits_compared=True),
    _fig(bit_errors=1.5), _fig(sample_phase_ui=1.7)])
def test_point_of_run_refuses_missing_or_garbled_figures(fig):
    with pytest.raises(ScanError):
        ps.point_of_run(0.1, fig, 0.4)


def test_unwrap_known_answers():
    assert ps.unwrap(0.95, -0.1) == pytest.approx(-0.05)
    assert ps.unwrap(0.05, 1.1) == pytest.approx(1.05)
    assert ps.unwrap(0.4, 0.5) == 0.4
    with pytest.raises(ScanError):
        ps.unwrap(math.nan, 0.5)


def test_window_below_known_answer_in_either_order():
    x = np.round(np.arange(0.0, 1.001, 0.01), 6)
    r = 10.0 ** (-40 * (0.25 - (x - 0.5) ** 2))        # log10 r = -40 (0.25 - (x - 0.5)^2)
    # r < 1e-3 where (x - 0.5)^2 < 0.25 - 3/40: |x - 0.5| < 0.41833
    for xx, rr in ((x, r), (x[::-1], r[::-1])):
        lo, hi = ps.window_below(xx, rr, 1e-3)
        assert lo == pytest.approx(0.5 - math.sqrt(0.175), abs=2e-3)
        assert hi == pytest.approx(0.5 + math.sqrt(0.175), abs=2e-3)
    with pytest.raises(ScanError):
        ps.window_below(x, r, 1e-30)                    # never below
    with pytest.raises(ScanError):
        ps.window_below(x, np.where(x > 0.5, np.nan, r), 1e-3)
    with pytest.raises(ScanError):
        ps.window_below(x[:-1], r, 1e-3)


def rect_params(amplitude=0.04, noise=0.01, rj=0.02, aperture=0.0):
    """A pulse with no ISI: 0 at t0, `amplitude` for one UI, 0 a picosecond later; each bit at the
    slicer input is flat at +-amplitude but for 1 ps ramps at its boundaries."""
    v = np.concatenate([[0.0], np.full(125, amplitude), np.zeros(40)])
    return dataclasses.replace(link.placeholder_params(), dt_s=1e-12, t0_s=1e-9, v=v, dc_v=0.0,
                               noise_v_rms=noise, rj_ui_rms=rj, aperture_s=aperture)


def test_model_bathtub_on_a_pulse_with_no_isi_is_q_of_its_margin():
    r = ps.model_bathtub(rect_params(), [0.5, 0.3, 0.0, 1.5], 144)
    q4 = 0.5 * math.erfc(4 / math.sqrt(2))             # 40 mV over 10 mV rms; no slope, so no jitter term
    assert r[0] == pytest.approx(q4, rel=1e-6) and r[1] == pytest.approx(q4, rel=1e-6)
    assert r[2] > 0.1                                  # on the bit boundary: the transitions' samples fail
    assert r[3] == pytest.approx(r[0], rel=1e-9)      # a whole UI on: the same phase
    # the aperture moves the sampling instant after the clock's edge
    shifted = ps.model_bathtub(rect_params(aperture=0.25 * 125e-12), [0.75, 0.25], 144)
    base = ps.model_bathtub(rect_params(), [0.0, 0.5], 144)
    assert shifted == pytest.approx(base, rel=1e-6)


def test_model_bathtub_is_lowest_inside_the_eye_and_refuses_garbage():
    g = np.round(np.arange(0.0, 1.0, 0.02), 6)
    r = ps.model_bathtub(link.placeholder_params(), g, 144)
    assert 0.2 < g[int(np.argmin(r))] < 0.8
    assert r.min() < 1e-12 and r.max() > 0.05
    with pytest.raises(ValueError):
        ps.model_bathtub(link.placeholder_params(), [math.nan], 144)
    with pytest.raises(ValueError):
        ps.model_bathtub(link.placeholder_params(), [0.5], 4)


def _lines(points, model=((0.0, 0.2), (0.5, 1e-20), (1.0, 0.2)), drop=()):
    figs = {"scan_rate_gbps": "8", "scan_bits_per_point": "144", "scan_window_early_ui": "0.2",
            "scan_window_late_ui": "0.8", "scan_window_ui": "0.6", "scan_model_noise_mv_rms": "2.4",
            "scan_model_rj_ui_rms": "0.0100"}
    out = ["# run: test"] + [f"{k} = {v}" for k, v in figs.items() if k not in drop]
    out += [ps.point_line(p) for p in points] + [ps.model_line(x, y) for x, y in model]
    return "\n".join(out) + "\n"


def test_read_run_reads_back_what_the_scan_prints():
    pts = [Point(0.0, 0.5, 0, 144), Point(0.3125, 0.1875, 3, 144, model_rate=2e-3), Point(-0.25, 0.75, 0, 160)]
    r = ps.read_run(_lines(pts))
    assert [(p.offset_ui, p.phase_ui, p.errors, p.bits) for p in r["points"]] == \
        [(0.0, 0.5, 0, 144), (0.3125, 0.1875, 3, 144), (-0.25, 0.75, 0, 160)]
    assert r["points"][1].model_rate == pytest.approx(2e-3)
    assert r["figures"]["scan_window_ui"] == 0.6 and r["run"] == "test"
    assert list(r["model"][0]) == [0.0, 0.5, 1.0]


def test_read_run_fails_on_missing_or_garbled_lines():
    pts = [Point(0.0, 0.5, 0, 144)]
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts, drop=("scan_bits_per_point",)))
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts) + "# point offset +0.1 UI: sampling phase 0.4 UI (measured), 3 bits in error\n")
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts) + "# point offset +0.1000 UI: sampling phase nan UI (measured), 0 / 144 bits in error\n")
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts) + "# point offset +0.1000 UI: sampling phase 0.4 UI (measured), 0 / 0 bits in error\n")
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts) + "# model phase 0.3 UI: estimated error rate nan\n")
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts).replace("scan_window_ui = 0.6", "scan_window_ui = wide"))
    with pytest.raises(ScanError):
        ps.read_run(_lines([]))
    with pytest.raises(ScanError):
        ps.read_run(_lines(pts, model=((0.5, 1e-9),)))


def test_the_plot_is_drawn_from_read_lines_and_fails_without_them(tmp_path):
    pts = [Point(0.0, 0.5, 0, 144), Point(0.3125, 0.1875, 3, 144), Point(-0.3125, 0.8125, 20, 144)]
    good = tmp_path / "8g.log"
    good.write_text(_lines(pts))
    png = tmp_path / "bathtub.png"
    assert ps.main(["--plot", str(png), "--from", str(good)]) == 0
    assert png.stat().st_size > 1000
    bad = tmp_path / "bad.log"
    bad.write_text(_lines(pts, drop=("scan_rate_gbps",)))
    assert ps.main(["--plot", str(tmp_path / "b.png"), "--from", str(good), str(bad)]) == 1
    assert ps.main(["--plot", str(tmp_path / "c.png"), "--from", str(tmp_path / "absent.log")]) == 1


def _driver(monkeypatch, tmp_path, run_lane):
    from skacq import acquire, blocks, lane
    monkeypatch.setattr(blocks, "measure", lambda corner, folder, **kw: (link.placeholder_params(), {}))
    monkeypatch.setattr(lane, "data_path_delay", lambda folder, corner, ui=None: (4.4e-9, 4.5e-9))
    monkeypatch.setattr(acquire, "train", lambda params, folder, **kw: {"band": 2, "code": 131, "lock_time_us": 1.5})
    monkeypatch.setattr(lane, "run_lane", run_lane)
    return ps.main(["--corner", "tt", "--rate", "8", "--folder", str(tmp_path / "scan")])


def test_the_driver_puts_positive_offsets_on_the_early_side(monkeypatch, tmp_path, capsys):
    asked = []

    def run_lane(band, code, corner, folder, *, words, plan, segments, tx_offset_ui, delays=None, start=None,
                 phase=None):
        asked.append((tx_offset_ui, start is None, phase is None, segments, words))
        ph = 0.47 - tx_offset_ui                 # a positive offset delays the data: cki samples earlier
        err = 0 if 0.15 <= ph <= 0.85 else 30
        fig = {"bit_errors": err, "bits_compared": 144, "delays": delays, "start": "ic", "phase": (4e9, [0.0])}
        if err < 14:                             # words that align carry the lane's phase
            fig["sample_phase_ui"] = ph % 1.0
        return fig

    monkeypatch.setattr(ps, "phase_of_run", lambda folder, fig, window_s, ui, vdd: (0.47 - asked[-1][0]) % 1.0)
    assert _driver(monkeypatch, tmp_path, run_lane) == 0
    assert asked[0][:3] == (0.0, True, True)                     # the centre makes the start and phase run
    assert all(not s and not p for _, s, p, _, _ in asked[1:])   # every later point takes them back
    assert all(n == 1 and w == 8 for *_, n, w in asked)
    r = ps.read_run(capsys.readouterr().out)
    f = r["figures"]
    assert f["scan_window_early_ui"] == pytest.approx(0.15, abs=0.025) and f["scan_window_early_ui"] >= 0.15
    assert f["scan_window_late_ui"] == pytest.approx(0.85, abs=0.025) and f["scan_window_late_ui"] <= 0.85
    assert f["scan_points"] == len(asked) and f["scan_bits_per_point"] == 144
    # each point's offset is the one the lane was asked for, at the phase it gave
    assert sorted(p.offset_ui for p in r["points"]) == pytest.approx(sorted(a[0] for a in asked), abs=1e-4)
    for p in r["points"]:
        assert p.phase_ui == pytest.approx(0.47 - p.offset_ui, abs=1e-4)
    # each edge bracketed to 0.025 UI of phase by a point with errors
    e_out = max(p.phase_ui for p in r["points"] if not p.clean and p.phase_ui < f["scan_window_early_ui"])
    l_out = min(p.phase_ui for p in r["points"] if not p.clean and p.phase_ui > f["scan_window_late_ui"])
    assert f["scan_window_early_ui"] - e_out <= 0.025 + 1e-4 and l_out - f["scan_window_late_ui"] <= 0.025 + 1e-4
    assert (tmp_path / "scan" / "lines.txt").exists()


def test_the_driver_fails_when_a_run_fails_or_the_centre_has_errors(monkeypatch, tmp_path):
    from skacq import spice

    def failing(band, code, corner, folder, **kw):
        if kw["tx_offset_ui"] != 0:
            raise spice.SpiceError("lane: ngspice failed")
        return {"bit_errors": 0, "bits_compared": 144, "sample_phase_ui": 0.5, "delays": (1e-9, 1e-9),
                "start": "", "phase": (4e9, [0.0])}

    assert _driver(monkeypatch, tmp_path, failing) == 1

    def dirty(band, code, corner, folder, **kw):
        return {"bit_errors": 2, "bits_compared": 144, "sample_phase_ui": 0.5, "delays": (1e-9, 1e-9),
                "start": "", "phase": (4e9, [0.0])}

    assert _driver(monkeypatch, tmp_path, dirty) == 1
    assert ps.main(["--corner", "tt", "--rate", "9", "--folder", str(tmp_path / "x")]) == 2
    assert ps.main(["--corner", "tt", "--rate", "8"]) == 2


def test_circuit_digest_ignores_comments_and_sees_a_device_change(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    cell = tmp_path / "spice" / "inv.sp"
    cell.write_text("* inv: a test cell\n.subckt inv a y vdd vss\nN1 y a vss vss nmos_lvt nfin=2 l=20n $ pull-down\n.ends\n")
    d0 = ps.circuit_digest(tmp_path)
    cell.write_text("* inv: a test cell, its header rewritten\n\n.subckt inv a y vdd vss\n"
                    "N1 y a vss vss nmos_lvt nfin=2 l=20n   $ the pull-down, said otherwise\n.ends\n")
    assert ps.circuit_changes(d0, ps.circuit_digest(tmp_path)) == []
    cell.write_text("* inv: a test cell\n.subckt inv a y vdd vss\nN1 y a vss vss nmos_sram nfin=2 l=20n\n.ends\n")
    assert ps.circuit_changes(d0, ps.circuit_digest(tmp_path)) == ["spice/inv.sp"]
    (tmp_path / "benches" / "new.sp").write_text("V1 a 0 1\n")
    assert "benches/new.sp" in ps.circuit_changes(d0, ps.circuit_digest(tmp_path))


def test_the_driver_fails_when_the_circuit_changes_during_the_scan(monkeypatch, tmp_path, capsys):
    calls = []

    def digest(root=None):
        calls.append(1)
        return {"spice/deser.sp": "a" if len(calls) < 6 else "b"}

    def run_lane(band, code, corner, folder, *, tx_offset_ui, **kw):
        return {"bit_errors": 0 if abs(tx_offset_ui) < 0.3 else 9, "bits_compared": 144,
                "sample_phase_ui": (0.5 - tx_offset_ui) % 1.0, "delays": (1e-9, 1e-9), "start": "", "phase": (4e9, [0.0])}

    monkeypatch.setattr(ps, "circuit_digest", digest)
    assert _driver(monkeypatch, tmp_path, run_lane) == 1
    assert "spice/deser.sp" in capsys.readouterr().err


def test_phase_of_run_reads_a_known_phase_over_the_window_given(tmp_path):
    # cki at 4 GHz, rising at 10 ps + k 250 ps; bits at the slicer input start at 1.2 ns + 0.4 ns + k 125 ps
    ui = 125e-12
    t = np.arange(0.0, 20e-9, 1e-12)
    edge = 10e-12
    cki = 0.7 * (((t - edge) % 250e-12) < 125e-12)
    (tmp_path / "segment0").mkdir()
    with open(tmp_path / "segment0" / "lane.txt", "w") as f:
        f.write(" time v(xs.cki)\n")
        np.savetxt(f, np.column_stack([t, cki]))
    fig = {"delays": (0.4e-9, 0.5e-9), "tx_delay_s": 1.2e-9}
    # an edge at 10 ps + k 250 ps against bits from 1.6 ns (= 12.8 UI): (0.01 - 1.6) / 0.125 mod 1 = 0.28
    got = ps.phase_of_run(tmp_path, fig, (5e-9, 15e-9), ui, 0.7)
    assert got == pytest.approx(0.28, abs=0.01)
    with pytest.raises(Exception):
        ps.phase_of_run(tmp_path, fig, (25e-9, 30e-9), ui, 0.7)     # no edge in the window
