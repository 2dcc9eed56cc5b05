"""Known answers and garbled inputs for fd_faster and din_buf over seeds, paired (skacq.fdseeds), no simulation."""
import math
from pathlib import Path

import numpy as np
import pytest

from skacq import fdmeas, fdseeds as S, sampler
from skacq.fdseeds import FdSeedsError

CASES = Path(__file__).parent / "cases"
TWO = (CASES / "fdseeds_two_levels.sp").read_text()


# ---- flattening


def test_a_two_level_cell_flattens_to_its_devices_with_instance_names_and_nets():
    body = S.flatten(TWO, "top")
    assert body[0] == ".subckt top a y vdd vss" and body[-1] == ".ends top"
    assert body[1:-1] == [
        "NP_B_1 m_B a vdd vdd pmos_lvt nfin=2 l=20n", "NN_B_1 m_B a vss vss nmos_lvt nfin=3 l=20n",
        "NP_B_2 y m_B vdd vdd pmos_lvt nfin=2 l=20n", "NN_B_2 y m_B vss vss nmos_lvt nfin=3 l=20n",
        "Cw_m_B m_B vss {cwire*cap_scale}",
        "NK y a 0 vss nmos_lvt nfin=1 l=20n", "Cw_y y vss {cwire*cap_scale}"]
    assert sampler.devices(body) == {"NP_B_1": 2, "NN_B_1": 3, "NP_B_2": 2, "NN_B_2": 3, "NK": 1}


def test_fd_faster_flattens_to_the_headers_130_transistors_and_2_capacitors():
    body = S.flatten(sampler.cell_text("fd_faster"))
    devs = sampler.devices(body)
    assert len(devs) == 130
    caps = [l.split()[0] for l in body[1:-1] if l[0] in "Cc"]
    assert sorted(c for c in caps if not c.startswith("Cw_")) == ["CEI", "CEQ"]
    # the 7-fin arming PMOS of both AOI21 (3 each) and every other device 2 fins
    assert sorted(f for f in devs.values() if f != 2) == [7] * 6
    # every net of an instance keeps its wire load: za and wc of each AOI21
    assert {"Cw_za_RNI", "Cw_wc_RNI", "Cw_za_RNUQ", "Cw_qb_UPQ"} <= set(caps)


@pytest.mark.parametrize("text, what", [
    (".subckt top a\nX1 a sub\n.ends top\n", "not defined"),
    (".subckt top a\n.subckt sub p q\nR1 p q 1k\n.ends sub\nX1 a sub\n.ends top\n", "1 nodes for subcircuit sub's 2 ports"),
    (".subckt top a\n.subckt sub p\nR1 p 0 1k\n.ends sub\nX1 a sub w=2\n.ends top\n", "no parameters"),
    (".subckt top a\nX1 a top\n.ends top\n", "instantiates itself"),
    (".subckt top a\nV1 a 0 1\n.ends top\n", "can't take"),
    (".subckt top a\nN1 a a 0 nmos_lvt nfin=2\n.ends top\n", "transistor line"),
    (".subckt top a\nR1 a 0 1k\n", "no .ends"),
    (".subckt top a\nR1 a 0 1k\n.ends other\n", "closes subcircuit top"),
    (".subckt s p\nR1 p 0 1\n.ends s\n.subckt s p\nR1 p 0 1\n.ends s\n.subckt top a\nX1 a s\n.ends top\n", "defined twice"),
    (".subckt sub p\nR1 p m 1k\nR2 m 0 1k\n.ends sub\n.subckt top a\nX1 a sub\nR9 m_1 0 1k\n.ends top\n", "clash"),
    (".subckt other a\nR1 a 0 1\n.ends other\n", "not in the netlist"),
])
def test_a_netlist_that_cant_be_flattened_fails(text, what):
    with pytest.raises(FdSeedsError, match=what):
        S.flatten(text, "top")


# ---- seeded copies


def test_each_seed_draws_the_sampler_laws_offsets_and_the_control_none():
    body = S.flatten(TWO, "top")
    cells = S.seed_cells(body, 3, 0.025)
    assert list(cells) == ["nominal", "s0", "s1", "s2"]
    assert cells["s1"].splitlines()[0] == ".subckt fd_faster_s1 a y vdd vss"
    assert all(l.endswith("delvtrand=0.000000e+00") for l in cells["nominal"].splitlines() if l[0] == "N")
    want = sampler.draw_delvtrand(sampler.devices(body), 0.025, 1)
    got = {l.split()[0]: float(l.split("delvtrand=")[1]) for l in cells["s1"].splitlines() if l[0] == "N"}
    assert got == pytest.approx(want, rel=1e-6)
    # 1-fin NK carries sigma_vt_fin / sqrt(1), the 3-fin NN_B_1 / sqrt(3): the spread follows the law
    z = np.random.default_rng([sampler.SEED, 1]).standard_normal(5)
    assert got["NK"] == pytest.approx(z[4] * 0.025, rel=1e-6)
    assert got["NN_B_1"] == pytest.approx(z[1] * 0.025 / math.sqrt(3), rel=1e-6)
    # a seed's draw does not depend on how many seeds run, and seeds differ
    assert S.seed_cells(body, 5, 0.025)["s1"] == cells["s1"]
    assert cells["s0"] != cells["s1"]


def test_a_copy_with_a_cell_of_no_transistor_or_no_seeds_fails():
    with pytest.raises(FdSeedsError):
        S.seed_cells([".subckt top a", "R1 a 0 1k", ".ends top"], 3, 0.025)
    with pytest.raises(FdSeedsError):
        S.seed_cells(S.flatten(TWO, "top"), 0, 0.025)


# ---- the point


HEADER = ".include /m/7nm_FF.pm\n.option seed=1\n.temp 100\n.param vdd=0.735\n.param res_scale=0.85\n.param cwire=1.5e-16\n"


def test_at_sets_the_temperature_and_a_parameter_and_leaves_the_rest():
    h = S.header_at(HEADER, S.parse_at(["temp=0", "cwire=0.3e-15"]))
    assert h.splitlines() == [".include /m/7nm_FF.pm", ".option seed=1", ".temp 0", ".param vdd=0.735",
                              ".param res_scale=0.85", ".param cwire=3e-16"]
    assert S.header_vdd(S.header_at(HEADER, {"vdd": 0.7})) == pytest.approx(0.7)
    assert S.point_label("ff", {"temp": 0.0}) == "ff temp=0"


@pytest.mark.parametrize("words", [["temp"], ["temp=cold"], ["temp=0,100"], ["temp=nan"], ["temp=0", "TEMP=1"], ["1x=2"]])
def test_a_garbled_at_fails(words):
    with pytest.raises(FdSeedsError):
        S.parse_at(words)


def test_at_a_parameter_the_corner_lacks_or_gives_twice_fails():
    with pytest.raises(FdSeedsError, match="0 times"):
        S.header_at(HEADER, {"sigma_vt_fin": 0.03})
    with pytest.raises(FdSeedsError, match="2 times"):
        S.header_at(HEADER + ".temp 25\n", {"temp": 0.0})
    with pytest.raises(FdSeedsError):
        S.header_vdd(".temp 0\n")


# ---- the draws: fd_faster and din_buf of one seed are independent streams


def test_fd_fasters_draw_is_stream_0_of_the_seed_which_no_din_cell_draws():
    devs = {f"N{i}": 2 for i in range(6)}
    for k in (0, 7):
        assert sampler.draw_delvtrand(devs, 0.025, k) == sampler.draw_delvtrand(devs, 0.025, (k, S.FD_STREAM))
        # din_buf's and bias_gen's streams of the same seed draw other offsets
        for cell in ("din_buf", "bias_gen", "ctle"):
            other = sampler.draw_delvtrand(devs, 0.025, (k, S.mm.STREAMS[cell]))
            assert all(abs(other[n] - v) > 1e-9 for n, v in sampler.draw_delvtrand(devs, 0.025, k).items())
    used = set(S.mm.STREAMS.values()) | {S.mm.STAGE_STREAM + i for i in range(1, 5)}
    assert S.FD_STREAM not in used


# ---- figures: seed k's lone bit against seed k's window


PS = 1e-12


def windows(**kw):
    w = {"nominal": 115.0 * PS, "s0": 116.0 * PS, "s1": 114.0 * PS, "s2": 117.5 * PS}
    w.update(kw)
    return w


def lones(**kw):
    d = {"nominal": 120.0 * PS, "s0": 119.0 * PS, "s1": 121.5 * PS, "s2": 118.0 * PS}
    d.update(kw)
    return d


def test_each_seeds_margin_is_its_own_lone_bit_less_its_own_window():
    f = S.pair_figures(windows(), lones(), frontend_lone_s=119.5 * PS)
    # 119.0 - 116.0, 121.5 - 114.0, 118.0 - 117.5: a swapped pairing (s0 with s2: 119.0 - 117.5) or a
    # swapped sign (-3.0) reads otherwise
    for k, want in (("s0", 3.0), ("s1", 7.5), ("s2", 0.5), ("nominal", 5.0)):
        assert f["per"][k]["margin_s"] == pytest.approx(want * PS, abs=1e-16)
        assert f["per"][k]["lone_s"] == pytest.approx(lones()[k]) and f["per"][k]["window_s"] == pytest.approx(windows()[k])
    assert f["per"]["s1"]["dead_zone_pct"] == pytest.approx(6.0)          # 7.5 ps over half of 250 ps
    assert f["per"]["nominal"]["dead_zone_pct"] == pytest.approx(4.0)
    # the window against the front end's one lone bit: fd_faster's seeds alone
    assert f["per"]["s2"]["window_margin_s"] == pytest.approx(2.0 * PS, abs=1e-16)
    assert f["window_margin_min_s"] == pytest.approx(2.0 * PS, abs=1e-16)
    assert f["margin_min_s"] == pytest.approx(0.5 * PS, abs=1e-16) and f["worst_seed"] == 2
    assert f["dead_zone_min_pct"] == pytest.approx(0.4)
    assert f["lone_min_s"] == pytest.approx(118.0 * PS) and f["lone_max_s"] == pytest.approx(121.5 * PS)
    assert f["window_sigma_s"] == pytest.approx(np.std([116.0, 114.0, 117.5], ddof=1) * PS)
    assert f["lone_sigma_s"] == pytest.approx(np.std([119.0, 121.5, 118.0], ddof=1) * PS)
    assert f["seeds"] == 3 and f["seeds_within_jitter"] == 1 and f["seeds_overlapping"] == 0
    assert f["jitter_s"] == pytest.approx(1.8 * PS)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_seed_is_the_least_margin_not_the_widest_window_nor_the_narrowest_bit(order):
    # s1 has the widest window, a the narrowest lone bit, b the least margin (2.0 ps)
    a, b = ("s0", "s2") if order == 0 else ("s2", "s0")
    w = {"nominal": 115 * PS, a: 113.0 * PS, "s1": 118.5 * PS, b: 116.0 * PS}
    lb = {"nominal": 120 * PS, a: 117.0 * PS, "s1": 121.0 * PS, b: 118.0 * PS}
    f = S.pair_figures(w, lb)
    assert f["worst_seed"] == int(b[1:]) and f["margin_min_s"] == pytest.approx(2.0 * PS, abs=1e-16)
    assert f["worst_lone_s"] == pytest.approx(118.0 * PS) and f["worst_window_s"] == pytest.approx(116.0 * PS)
    assert f["window_max_seed"] == 1 and f["window_max_s"] == pytest.approx(118.5 * PS)
    assert f["lone_min_seed"] == int(a[1:]) and f["lone_min_s"] == pytest.approx(117.0 * PS)


def test_a_seed_whose_window_takes_its_lone_bit_counts_as_overlapping_and_the_dead_zone_goes_negative():
    f = S.pair_figures(windows(s2=118.5 * PS), lones())
    assert f["worst_seed"] == 2 and f["margin_min_s"] == pytest.approx(-0.5 * PS, abs=1e-16)
    assert f["seeds_overlapping"] == 1 and f["dead_zone_min_pct"] == pytest.approx(-0.4)


def test_at_4_gbps_the_dead_zone_and_the_jitter_follow_the_clock():
    f = S.pair_figures(windows(), lones(), tck_s=500 * PS)
    assert f["per"]["s1"]["dead_zone_pct"] == pytest.approx(3.0)          # 7.5 ps over half of 500 ps
    assert f["jitter_s"] == pytest.approx(3.6 * PS) and f["tck_s"] == pytest.approx(500 * PS)


@pytest.mark.parametrize("w, lb, what", [
    (windows(), {k: v for k, v in lones().items() if k != "s1"}, "do not pair"),     # a seed missing on the din side
    ({k: v for k, v in windows().items() if k != "s0"}, lones(), "do not pair"),     # on the detector's side
    (windows(s3=116 * PS), lones(), "do not pair"),
    (windows(s1=float("nan")), lones(), "window"),
    (windows(), lones(s2=float("nan")), "lone bit"),
    (windows(), lones(nominal=float("nan")), "control"),
    (windows(s0=-1 * PS), lones(), "window"),
    (windows(s0=None), lones(), "window"),
    (windows(), lones(s0=True), "lone bit"),
    (windows(x3=116 * PS), lones(x3=119 * PS), "not seeds"),
    ({k: v for k, v in windows().items() if k != "nominal"}, lones(), "no control"),
    (windows(), {k: v for k, v in lones().items() if k != "nominal"}, "no control"),
])
def test_a_missing_or_garbled_copy_on_either_side_fails(w, lb, what):
    with pytest.raises(FdSeedsError, match=what):
        S.pair_figures(w, lb)


def test_one_seed_a_bad_clock_or_a_bad_front_end_lone_bit_fails():
    with pytest.raises(FdSeedsError, match="at least 2"):
        S.pair_figures({"nominal": 115 * PS, "s0": 116 * PS}, {"nominal": 120 * PS, "s0": 119 * PS})
    with pytest.raises(FdSeedsError):
        S.pair_figures(windows(), lones(), tck_s=float("nan"))
    with pytest.raises(FdSeedsError):
        S.pair_figures(windows(), lones(), frontend_lone_s=float("nan"))
    with pytest.raises(FdSeedsError):
        S.pair_figures(windows(), lones(), jitter_s=-1.0)


# ---- the run: each seed's window paired with the same seed's lone bit


def _fake_searches(width_s):
    """fd_faster_windows' result with every window 20 ps to 20 ps + width_s."""
    r = {"fdf_resolution_s": 0.2 * PS, "up_flags": 1}
    for pre, pat in fdmeas.FDF_WINDOWS:
        r[f"{pre}_start_{pat}"] = 20 * PS
        r[f"{pre}_end_{pat}"] = 20 * PS + width_s
    return r


@pytest.mark.parametrize("rate", [8.0, 4.0])
def test_run_pairs_seed_k_of_the_detector_with_seed_k_of_the_din_part(monkeypatch, tmp_path, rate):
    import re as _re
    from types import SimpleNamespace
    from skacq import blocks, frontend
    seen = {"tck": set()}
    win = {"nominal": 115.0, "s0": 116.0, "s1": 114.0, "s2": 117.5}
    lone = {"nom": 120.0, "s0": 119.0, "s1": 121.5, "s2": 118.0}

    def fd_faster_windows(corner, folder, iterations, cell, tck_s):
        seen["tck"].add(tck_s)
        key = _re.match(r"\.subckt fd_faster_(\w+)", cell).group(1)
        return _fake_searches(win[key] * PS)

    def run_din(corner, bodies, sigma, seeds, folder, jobs, ui_s, clock_phase_s):
        seen.update(seeds=seeds, ui=ui_s, phase=clock_phase_s, sigma=sigma)
        d = {t: {"min_s": v * PS, "high_min_s": v * PS, "low_min_s": v * PS, "n_high": 5, "n_low": 6}
             for t, v in lone.items()}
        return {"din_lone_bit_frontend_ps": 119.5}, d

    monkeypatch.setattr(S.law, "sigma_vt_fin", lambda corner: 0.025)
    monkeypatch.setattr(S.fdmeas, "fd_faster_windows", fd_faster_windows)
    monkeypatch.setattr(S.mm, "run_din", run_din)
    monkeypatch.setattr(S.mm, "read_bodies", lambda: {})
    monkeypatch.setattr(frontend, "pulse_response", lambda corner, folder: seen.update(pulse=True) or "pr")
    monkeypatch.setattr(blocks, "rate_phase", lambda r, pr, what="": 42 * PS if pr == "pr" else None)
    out = S.run(tmp_path, 3, rate, 2)
    f = out["figures"]
    for k, want in (("s0", 3.0), ("s1", 7.5), ("s2", 0.5), ("nominal", 5.0)):
        assert f["per"][k]["margin_s"] == pytest.approx(want * PS, abs=1e-15)
    assert f["worst_seed"] == 2 and seen["seeds"] == 3 and seen["sigma"] == 0.025
    ui = 1e-9 / rate
    assert len(seen["tck"]) == 1 and seen["tck"].pop() == pytest.approx(2 * ui) and seen["ui"] == pytest.approx(ui)
    if rate == 8.0:
        assert seen["phase"] is None and "pulse" not in seen
    else:
        assert seen["phase"] == pytest.approx(42 * PS) and seen["pulse"]
        assert f["per"]["s1"]["dead_zone_pct"] == pytest.approx(3.0)


def test_run_fails_when_the_din_part_lacks_a_seed(monkeypatch, tmp_path):
    monkeypatch.setattr(S.law, "sigma_vt_fin", lambda corner: 0.025)
    monkeypatch.setattr(S.fdmeas, "fd_faster_windows", lambda corner, folder, iterations, cell, tck_s: _fake_searches(115 * PS))
    monkeypatch.setattr(S.mm, "read_bodies", lambda: {})
    d = {"min_s": 119 * PS, "high_min_s": 119 * PS, "low_min_s": 119 * PS, "n_high": 5, "n_low": 6}
    monkeypatch.setattr(S.mm, "run_din", lambda *a, **kw: ({"din_lone_bit_frontend_ps": 119.5}, {"nom": d, "s0": d, "s2": d}))
    with pytest.raises(FdSeedsError, match="do not pair"):
        S.run(tmp_path, 3)
    with pytest.raises(FdSeedsError):
        S.run(tmp_path, 3, 3.0)                                           # under the continuous-rate range
    with pytest.raises(FdSeedsError, match="at least 2"):
        S.run(tmp_path, 1)                                                # refused before any run


def test_the_command_prints_name_number_lines_and_fails_when_a_run_fails(monkeypatch, capsys, tmp_path):
    figs = S.pair_figures(windows(), lones(), frontend_lone_s=119.5 * PS)
    seen = {}
    monkeypatch.setattr(S, "set_point", lambda corner, at, folder: None)

    def fake(folder, seeds, rate, jobs):
        seen.update(rate=rate, jobs=jobs)
        return {"figures": figs, "windows": {}, "din": {}, "devices": 130, "sigma_v": 0.025, "rate_gbps": rate,
                "cpu_windows_s": 700.0, "cpu_din_s": 120.0}
    monkeypatch.setattr(S, "run", fake)
    assert S.main(["--corner", "ff", "--at", "temp=0", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    for want in ("seed_2_margin_ps = 0.50", "seed_2_lone_bit_ps = 118.00", "seed_2_window_ps = 117.50",
                 "worst_seed = 2", "margin_min_ps = 0.50", "nominal_margin_ps = 5.00", "window_max_ps = 117.50",
                 "din_lone_bit_min_ps = 118.00", "din_lone_bit_max_ps = 121.50", "window_margin_min_ps = 2.00",
                 "seed_1_dead_zone_pct = 6.00", "cpu_s = 820", "rate_gbps = 8"):
        assert want in lines
    assert all(" = " in l or l.startswith("#") for l in lines)
    assert seen == {"rate": 8.0, "jobs": 2}
    assert S.main(["--corner", "tt", "--rate", "4", "--jobs", "1", "--folder", str(tmp_path)]) == 0
    assert seen == {"rate": 4.0, "jobs": 1}
    assert S.main(["--corner", "tt", "--rate", "9", "--folder", str(tmp_path)]) == 1

    def broken(folder, seeds, rate, jobs):
        raise fdmeas.FdMeasError("fd_faster start 010: never flagged")
    monkeypatch.setattr(S, "run", broken)
    assert S.main(["--corner", "ff", "--folder", str(tmp_path)]) == 1
    assert S.main(["--corner", "ff", "--at", "temp", "--folder", str(tmp_path)]) == 1


def test_on_a_tie_the_worst_seed_is_the_first_in_seed_order_whatever_the_keys_order():
    w = {"s3": 116 * PS, "nominal": 115 * PS, "s1": 117 * PS, "s10": 114 * PS}
    lb = {"s10": 120 * PS, "s1": 119 * PS, "s3": 118 * PS, "nominal": 120 * PS}
    f = S.pair_figures(w, lb)                                             # s1 and s3 both 2 ps
    assert f["worst_seed"] == 1 and f["margin_min_s"] == pytest.approx(2 * PS, abs=1e-16)
    assert list(f["per"]) == ["nominal", "s1", "s3", "s10"]
