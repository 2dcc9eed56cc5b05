"""Known answers and garbled inputs for fd_faster's windows over seeds (skacq.fdseeds), no simulation."""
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


def test_fd_faster_flattens_to_the_headers_132_transistors_and_no_capacitor():
    body = S.flatten(sampler.cell_text("fd_faster"))
    devs = sampler.devices(body)
    assert len(devs) == 132
    caps = [l.split()[0] for l in body[1:-1] if l[0] in "Cc"]
    assert sorted(c for c in caps if not c.startswith("Cw_")) == []
    # the 1-fin PMOS of the two end chains' first inverters, the 7-fin arming PMOS of both AOI21
    # (3 each), the two 56-fin MOS capacitors of the ends, and every other device 2 fins
    assert sorted(f for f in devs.values() if f != 2) == [1, 1] + [7] * 6 + [56, 56]
    assert devs["NCEI"] == devs["NCEQ"] == 56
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


# ---- figures


def widths(**kw):
    w = {"nominal": 115.2e-12, "s0": 116.0e-12, "s1": 114.0e-12, "s2": 117.5e-12}
    w.update(kw)
    return w


def test_each_seeds_margin_and_dead_zone_against_the_narrowest_lone_bit():
    f = S.seed_figures(widths(), 119.0e-12)
    assert f["per"]["s1"]["margin_s"] == pytest.approx(5.0e-12)
    assert f["per"]["s1"]["dead_zone_pct"] == pytest.approx(4.0)        # 5 ps over half of 250 ps
    assert f["per"]["nominal"]["margin_s"] == pytest.approx(3.8e-12)
    assert f["worst_seed"] == 2 and f["window_max_s"] == pytest.approx(117.5e-12)
    assert f["margin_min_s"] == pytest.approx(1.5e-12) and f["dead_zone_min_pct"] == pytest.approx(1.2)
    assert f["window_mean_s"] == pytest.approx(115.8333e-12, rel=1e-5)
    assert f["window_sigma_s"] == pytest.approx(np.std([116.0, 114.0, 117.5], ddof=1) * 1e-12)
    assert f["seeds"] == 3 and f["seeds_within_jitter"] == 1 and f["seeds_overlapping"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_seed_is_the_widest_window_in_either_order(order):
    a, b = (113e-12, 118e-12) if order == 0 else (118e-12, 113e-12)
    f = S.seed_figures({"nominal": 115e-12, "s0": a, "s1": b, "s2": 115.5e-12}, 117e-12)
    assert f["worst_seed"] == (1 if order == 0 else 0)
    assert f["margin_min_s"] == pytest.approx(-1e-12) and f["seeds_overlapping"] == 1
    assert f["dead_zone_min_pct"] < 0 and f["seeds_within_jitter"] == 2     # s2: 1.5 ps, under 1.8


@pytest.mark.parametrize("bad", [{"s1": float("nan")}, {"s1": -1e-12}, {"nominal": None}, {"x3": 115e-12}])
def test_garbled_widths_fail(bad):
    w = widths(**bad)
    if bad.get("nominal", 1) is None:
        del w["nominal"]
    with pytest.raises(FdSeedsError):
        S.seed_figures(w, 119e-12)


def test_one_seed_or_a_bad_lone_bit_fails():
    with pytest.raises(FdSeedsError):
        S.seed_figures({"nominal": 115e-12, "s0": 116e-12}, 119e-12)
    with pytest.raises(FdSeedsError):
        S.seed_figures(widths(), float("nan"))


def test_the_command_prints_name_number_lines_and_fails_when_a_run_fails(monkeypatch, capsys, tmp_path):
    figs = S.seed_figures(widths(), 119.0e-12)
    monkeypatch.setattr(S, "set_point", lambda corner, at, folder: None)
    monkeypatch.setattr(S, "run", lambda folder, seeds: {"figures": figs, "windows": {}, "devices": 130, "sigma_v": 0.025})
    assert S.main(["--corner", "ff", "--at", "temp=0", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "seed_2_margin_ps = 1.50" in lines and "worst_seed = 2" in lines and "nominal_window_ps = 115.20" in lines
    assert all(" = " in l or l.startswith("#") for l in lines)

    def broken(folder, seeds):
        raise fdmeas.FdMeasError("fd_faster start 010: never flagged")
    monkeypatch.setattr(S, "run", broken)
    assert S.main(["--corner", "ff", "--folder", str(tmp_path)]) == 1
    assert S.main(["--corner", "ff", "--at", "temp", "--folder", str(tmp_path)]) == 1
