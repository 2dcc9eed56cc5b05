"""Known answers for the mismatch bench (skacq.mismatch): the DAC's DNL, the seed copies, the ring's
worst seeds. No simulation."""
import math

import numpy as np
import pytest

from skacq import ROOT
from skacq import mismatch as mm
from skacq.seeds import SEED, SeedError, devices, subckt_lines

N = mm.CODES


def ramp(lsb=0.2e-6, base=40e-6, n=N):
    """A perfect DAC: base + code x lsb (A)."""
    return base + lsb * np.arange(n)


# ---- the DAC's DNL ---------------------------------------------------------------------------

def test_dnl_of_a_known_ramp_is_zero_and_its_lsb_the_step():
    d, lsb = mm.dnl(ramp())
    assert d.shape == (N - 1,)
    assert lsb == pytest.approx(0.2e-6, rel=1e-12)
    assert np.max(np.abs(d)) < 1e-9


def test_a_ramp_with_a_falling_step_gives_its_code_and_value():
    i = ramp()
    i[101:] -= 0.5e-6          # the step from code 100 to 101: 0.2 - 0.5 = -0.3 uA
    d, lsb = mm.dnl(i)
    # the mean step over 255 codes: (255 * 0.2 - 0.5) / 255 uA
    want_lsb = (255 * 0.2e-6 - 0.5e-6) / 255
    assert lsb == pytest.approx(want_lsb, rel=1e-9)
    assert int(np.argmin(d)) == 100
    assert d[100] == pytest.approx(-0.3e-6 / want_lsb - 1, rel=1e-9)
    assert d[100] == pytest.approx(-2.5149, abs=1e-3)       # -0.3 / 0.19804 - 1 LSB
    # every other step is one true step in a slightly smaller LSB: +0.0020 LSB
    others = np.delete(d, 100)
    assert np.allclose(others, 0.2e-6 / want_lsb - 1, rtol=1e-9) and np.all(others > 0)
    f = mm.dnl_figures({7: i})
    assert (f["idac_dnl_min_lsb"], f["idac_dnl_min_seed"], f["idac_dnl_min_code"]) == (d[100], 7, 100)
    assert f["idac_falling_seeds"] == 1 and f["idac_failing_seeds"] == 1


def test_a_double_step_reads_plus_one_lsb():
    i = ramp()
    i[31:] += 0.2e-6           # the step from code 30 to 31 twice as large
    d, lsb = mm.dnl(i)
    assert int(np.argmax(d)) == 30
    assert d[30] == pytest.approx(0.4e-6 / lsb - 1, rel=1e-9) and d[30] == pytest.approx(0.992, abs=1e-3)


def test_the_worst_seed_and_code_are_picked_in_both_orders():
    a, b = ramp(), ramp()
    a[51:] -= 0.3e-6           # seed 3: the step 50 -> 51 of -0.1 uA
    b[201:] -= 0.1e-6          # seed 8: the step 200 -> 201 of +0.1 uA
    b[11:] += 0.6e-6           # and 10 -> 11 of 0.8 uA
    for order in ((3, 8), (8, 3)):
        t = {k: {3: a, 8: b}[k] for k in order}
        f = mm.dnl_figures(t)
        assert (f["idac_dnl_min_seed"], f["idac_dnl_min_code"]) == (3, 50)
        assert (f["idac_dnl_max_seed"], f["idac_dnl_max_code"]) == (8, 10)
        assert f["idac_dnl_min_lsb"] == pytest.approx(mm.dnl(a)[0][50])
        assert f["idac_dnl_max_lsb"] == pytest.approx(mm.dnl(b)[0][10])
        assert f["idac_seeds"] == 2 and f["idac_falling_seeds"] == 1 and f["idac_failing_seeds"] == 2


def test_a_falling_or_flat_dac_gives_a_failing_dnl_and_no_crash():
    down = ramp()[::-1].copy()           # falls by one step a code
    d, lsb = mm.dnl(down)
    assert lsb < 0 and d.min() <= -2 + 1e-9
    flat = np.full(N, 50e-6)
    d, lsb = mm.dnl(flat)
    assert lsb == 0 and np.all(d == -1.0)
    bumpy = np.full(N, 50e-6)
    bumpy[10] += 1e-9                   # flat ends, one bump: a mean step of 0
    d, _ = mm.dnl(bumpy)
    assert d.min() <= -1 and d.max() <= 0
    f = mm.dnl_figures({0: ramp(), 1: down})
    assert f["idac_dnl_min_lsb"] < -0.5 and f["idac_dnl_min_seed"] == 1


@pytest.mark.parametrize("bad", [
    np.where(np.arange(N) == 77, np.nan, ramp()),                       # a NaN
    np.where(np.arange(N) == 255, np.inf, ramp()),                      # an infinite current
    ramp()[:2],                                                          # too short
    np.array([[1.0, 2.0, 3.0]]),                                         # not one row
])
def test_a_garbled_dac_table_fails(bad):
    with pytest.raises(mm.MismatchError):
        mm.dnl(bad)
    with pytest.raises(mm.MismatchError):
        mm.dnl_figures({0: ramp(), 1: bad})


def test_a_non_finite_lsb_fails():
    with pytest.raises(mm.MismatchError, match="LSB"):
        mm.dnl(np.array([-1.7e308, 0.0, 1.7e308]))      # each finite, the mean step overflows
    with pytest.raises(mm.MismatchError):
        mm.dnl_figures({})


def test_the_table_must_have_every_code_every_seed_and_converged_ops():
    good = {"code": np.arange(N, dtype=float), "ok": np.ones(N), "itail_s0": ramp(), "itail_s4": ramp(0.3e-6)}
    t = mm.dac_table(good, [0, 4])
    assert set(t) == {0, 4} and np.array_equal(t[4], ramp(0.3e-6))
    for change in ({"ok": np.where(np.arange(N) == 9, 0.0, 1.0)},           # one op did not converge
                   {"code": np.arange(N)[::-1].astype(float)},               # codes out of order
                   {"code": np.arange(N - 1, dtype=float)},                  # a code missing
                   {"itail_s4": ramp()[:-1]},                                # a short column
                   {"itail_s4": np.where(np.arange(N) == 3, np.nan, ramp())}):
        with pytest.raises(mm.MismatchError):
            mm.dac_table({**good, **change}, [0, 4])
    with pytest.raises(mm.MismatchError, match="itail_s5"):
        mm.dac_table(good, [0, 5])


def test_the_tail_spread_is_the_mean_and_the_relative_sigma():
    t = {0: ramp(base=40e-6), 1: ramp(base=44e-6)}
    s = mm.tail_spread(t)
    assert s["idac_tail_c0_ua"] == pytest.approx(42.0)
    assert s["idac_tail_c0_sigma_pct"] == pytest.approx(100 * math.sqrt(8) / 42, rel=1e-9)   # 6.73 %
    assert s["idac_tail_c255_ua"] == pytest.approx(42.0 + 255 * 0.2)


# ---- the seed copies -------------------------------------------------------------------------

RING = """* a test ring level
.subckt ring vbn vbp band0 band1 p1p p1n p2p p2n vdd vss
X1 p2n p2p p1p p1n vbn vbp band0 band1 vdd vss ring_stage   $ stage 1
X2 p1p p1n p2p p2n vbn vbp band0 band1 vdd vss ring_stage
Cw p1p vss 1f
.ends ring
"""

STAGE = """* a test stage
.subckt ring_stage inp inn outp outn vbn vbp band0 band1 vdd vss
NT1 tail vbn vss vss nmos_lvt nfin=16 l=20n
NM1 outn inp tail vss nmos_lvt nfin=16 l=20n
NM2 outp inn tail vss nmos_lvt nfin=16 l=20n
NP1 outn vbp vdd vdd pmos_slvt nfin=3 l=20n
.ends ring_stage
"""

CELL = """.subckt {name} a b vdd vss
NA x a vss vss nmos_lvt nfin=4 l=20n
NB x b vdd vdd pmos_lvt nfin=1 l=20n
.ends {name}
"""


def bodies():
    return {"bias_gen": subckt_lines(CELL.format(name="bias_gen"), "bias_gen"),
            "idac": subckt_lines(CELL.format(name="idac"), "idac"),
            "ring_stage": subckt_lines(STAGE, "ring_stage"),
            "ring": subckt_lines(RING, "ring", instances=True)}


def test_the_ring_level_copy_renames_its_stages_in_order():
    txt = mm.ring_copy(bodies()["ring"], "ring_s3", ["st_a", "st_b"])
    lines = txt.splitlines()
    assert lines[0].split()[:2] == [".subckt", "ring_s3"] and lines[-1] == ".ends ring_s3"
    x = [l for l in lines if l.startswith("X")]
    assert [l.split()[-1] for l in x] == ["st_a", "st_b"]
    assert x[0].split()[1:5] == ["p2n", "p2p", "p1p", "p1n"]        # the wiring kept
    assert "Cw p1p vss 1f" in lines


def test_the_ring_level_copy_refuses_what_would_escape_the_draws():
    b = bodies()["ring"]
    with pytest.raises(SeedError, match="2 ring_stage"):
        mm.ring_copy(b, "r", ["a", "b", "c"])
    with pytest.raises(SeedError, match="more than"):
        mm.ring_copy(b, "r", ["a"])
    with pytest.raises(SeedError, match="instantiates"):
        mm.ring_copy(subckt_lines(RING.replace("ring_stage   $ stage 1", "other_cell"), "ring", instances=True),
                     "r", ["a", "b"])
    with pytest.raises(SeedError, match="transistor"):
        mm.ring_copy(subckt_lines(RING.replace("Cw p1p vss 1f", "NX p1p vbn vss vss nmos_lvt nfin=2"), "ring",
                                  instances=True), "r", ["a", "b"])
    with pytest.raises(SeedError, match="instance"):
        subckt_lines(RING, "ring")          # without instances=True a level is refused


def test_each_stage_of_a_seed_gets_its_own_reproducible_draw():
    b = bodies()
    c = mm.seed_copies(5, b, 0.025)
    assert c.stages == ["ring_stage_s5_1", "ring_stage_s5_2"]
    assert c.names == {"bias_gen": "bias_gen_s5", "idac": "idac_s5", "ring": "ring_s5"}
    d1, d2 = c.draws["ring_stage_s5_1"], c.draws["ring_stage_s5_2"]
    assert set(d1) == set(d2) == {"NT1", "NM1", "NM2", "NP1"}
    assert all(d1[n] != d2[n] for n in d1)                     # each stage its own draw
    # the law: stream 10 + i of seed 5, sigma / sqrt(fins) in the order of the device lines
    z = np.random.default_rng([SEED, 5, mm.STAGE_STREAM + 2]).standard_normal(4)
    assert d2["NT1"] == pytest.approx(z[0] * 0.025 / 4) and d2["NP1"] == pytest.approx(z[3] * 0.025 / math.sqrt(3))
    zd = np.random.default_rng([SEED, 5, mm.STREAMS["idac"]]).standard_normal(2)
    assert c.draws["idac_s5"]["NB"] == pytest.approx(zd[1] * 0.025)
    # reproducible, and independent of how many seeds run or of other seeds
    again = [mm.seed_copies(k, b, 0.025) for k in range(7)][5]
    assert again.defs == c.defs and again.draws == c.draws
    assert mm.seed_copies(6, b, 0.025).draws["ring_stage_s6_1"] != d1
    # the texts: every copy present, the level wired to this seed's stages
    for name in ("bias_gen_s5", "idac_s5", "ring_stage_s5_1", "ring_stage_s5_2", "ring_s5"):
        assert f".subckt {name} " in c.defs and f".ends {name}" in c.defs
    ring_txt = c.defs[c.defs.index(".subckt ring_s5 "):]
    assert "ring_stage_s5_1" in ring_txt.splitlines()[1] and "ring_stage_s5_2" in ring_txt.splitlines()[2]
    st = [l for l in c.defs.splitlines() if l.startswith("NT1 ")]
    assert len(st) == 2 and all("delvtrand=" in l for l in st)


def test_the_tails_come_out_of_the_stage_with_their_draw():
    b = bodies()
    c = mm.seed_copies(2, b, 0.025)
    lines = mm.tail_lines(b["ring_stage"], c.draws["ring_stage_s2_1"], "_s2_1", "tl_s2", "vbn_s2")
    assert len(lines) == 1
    w = lines[0].split()
    assert w[:5] == ["NT1_s2_1", "tl_s2", "vbn_s2", "0", "0"] and "nfin=16" in w
    assert w[-1] == f"delvtrand={c.draws['ring_stage_s2_1']['NT1']:.6e}"
    bad = subckt_lines(STAGE.replace("NT1 tail vbn vss vss", "NT1 tail vbn src vss"), "ring_stage")
    with pytest.raises(SeedError, match="source or bulk"):
        mm.tail_lines(bad, {n: 0.0 for n in devices(bad)}, "_x", "d", "g")
    none = subckt_lines(STAGE.replace("NT1 tail vbn", "NT1 tail vbp"), "ring_stage")
    with pytest.raises(SeedError, match="no transistor"):
        mm.tail_lines(none, {n: 0.0 for n in devices(none)}, "_x", "d", "g")


def test_a_redesigned_dac_with_resistors_stacks_gates_and_params_is_copied_whole():
    dac = """.subckt idac ib_dac code0 vbn vbp vdd vss
.param r_unit=10k
NA1 k1 ib_dac x1 vss nmos_lvt nfin=4 l=20n   $ a stack of two
NA2 x1 ib_dac vss vss nmos_lvt nfin=4 nf=2 l=20n
R1 k1 vbn {r_unit*res_scale}
NG1 cb code0 vdd vdd pmos_lvt nfin=1 l=20n   $ a static gate of the decoder
NG2 cb code0 vss vss nmos_lvt nfin=1 m=2 l=20n
C1 vbn vss {1f*cap_scale}
.ends idac
"""
    b = {**bodies(), "idac": subckt_lines(dac, "idac")}
    c = mm.seed_copies(1, b, 0.025)
    assert set(c.draws["idac_s1"]) == {"NA1", "NA2", "NG1", "NG2"}
    z = np.random.default_rng([SEED, 1, mm.STREAMS["idac"]]).standard_normal(4)
    assert c.draws["idac_s1"]["NA2"] == pytest.approx(z[1] * 0.025 / math.sqrt(8))
    assert c.draws["idac_s1"]["NG2"] == pytest.approx(z[3] * 0.025 / math.sqrt(2))
    txt = c.defs[c.defs.index(".subckt idac_s1 "):c.defs.index(".ends idac_s1")]
    assert ".param r_unit=10k" in txt and "R1 k1 vbn {r_unit*res_scale}" in txt
    assert sum("delvtrand=" in l for l in txt.splitlines()) == 4


def test_the_project_cells_give_each_seed_its_copies():
    b = mm.read_bodies()
    c = mm.seed_copies(0, b, 0.025)
    assert len(c.stages) == 4
    assert set(c.draws) == {"bias_gen_s0", "idac_s0", "ctle_s0", "din_buf_s0", *c.stages}
    assert set(c.draws["ctle_s0"]) == set(devices(b["ctle"])) and set(c.draws["din_buf_s0"]) == set(devices(b["din_buf"]))
    assert set(c.draws["idac_s0"]) == set(devices(b["idac"]))
    tails = mm.tail_lines(b["ring_stage"], c.draws[c.stages[0]], "_s0_1", "tl", "vbn")
    assert len(tails) >= 1


# ---- the ring part ---------------------------------------------------------------------------

def test_the_locked_rows_name_the_ring_figures_at_ss_and_ff_only():
    assert mm.figures_at("ss") == ["ring_fmax_ghz", "ring_fmin_ghz"]
    assert mm.figures_at("ff") == ["ring_overlap_pct"]
    assert mm.figures_at("tt") == []
    assert mm.ring_points(["ring_fmax_ghz", "ring_fmin_ghz"]) == [(0, 0), (2, 255)]
    assert len(mm.ring_points(["ring_overlap_pct"])) == 6


def six(f0=(1.6e9, 2.9e9), f1=(2.4e9, 4.1e9), f2=(3.0e9, 5.0e9)):
    return {(0, 0): f0[0], (0, 255): f0[1], (1, 0): f1[0], (1, 255): f1[1], (2, 0): f2[0], (2, 255): f2[1]}


ALL = list(mm.RING_FIGURES)


def test_a_seed_s_band_ends_and_overlap():
    f, said = mm.seed_ring_figures(six(), ALL)
    assert f["ring_fmax_ghz"] == pytest.approx(5.0) and f["ring_fmin_ghz"] == pytest.approx(1.6)
    # band 0 1.6-2.9 against band 1 2.4-4.1: 0.5 of the narrower 1.3 GHz; band 1 against 2: 1.1 of 1.7
    assert f["ring_overlap_pct"] == pytest.approx(100 * 0.5 / 1.3)
    assert said == []
    only, _ = mm.seed_ring_figures({(0, 0): 1.7e9, (2, 255): 4.6e9}, ["ring_fmax_ghz", "ring_fmin_ghz"])
    assert only == {"ring_fmax_ghz": pytest.approx(4.6), "ring_fmin_ghz": pytest.approx(1.7)}


def test_the_worst_ring_seed_is_picked_in_both_orders():
    a, _ = mm.seed_ring_figures(six(f0=(1.7e9, 2.9e9), f2=(3.0e9, 4.8e9)), ALL)   # higher bottom, lower top
    b, _ = mm.seed_ring_figures(six(f0=(1.6e9, 2.5e9)), ALL)                       # smaller overlap
    for order in ((1, 4), (4, 1)):
        w = mm.worst_ring({k: {1: a, 4: b}[k] for k in order})
        assert w["ring_fmax_ghz"] == pytest.approx(4.8) and w["ring_fmax_seed"] == 1
        assert w["ring_fmin_ghz"] == pytest.approx(1.7) and w["ring_fmin_seed"] == 1
        assert w["ring_overlap_pct"] == pytest.approx(100 * 0.1 / 0.9) and w["ring_overlap_seed"] == 4
        assert w["ring_seeds"] == 2


def test_a_seed_that_does_not_oscillate_gives_figures_that_fail_their_rows():
    dead = six()
    dead[(2, 255)] = None
    dead[(0, 0)] = None
    f, said = mm.seed_ring_figures(dead, ALL)
    assert f["ring_fmax_ghz"] == 0.0 and f["ring_fmax_ghz"] < 4.5       # fails the min row
    assert f["ring_fmin_ghz"] == mm.NO_LOW_END_GHZ and math.isfinite(f["ring_fmin_ghz"])
    assert f["ring_fmin_ghz"] > 1.75                                     # fails the max row (0 would pass)
    assert f["ring_overlap_pct"] == 0.0 and f["ring_overlap_pct"] < 10
    assert len(said) == 2 and all("no oscillation" in s for s in said)
    good, _ = mm.seed_ring_figures(six(), ALL)
    for order in ((0, 9), (9, 0)):
        w = mm.worst_ring({k: {0: good, 9: f}[k] for k in order})
        assert w["ring_fmax_seed"] == w["ring_fmin_seed"] == w["ring_overlap_seed"] == 9
        assert w["ring_fmax_ghz"] == 0.0 and w["ring_fmin_ghz"] == mm.NO_LOW_END_GHZ


def test_a_run_with_no_oscillation_is_no_band_end_and_the_others_are_kept(monkeypatch, tmp_path):
    seen = []

    def fake(band, code, folder, corner=None, t_stop_s=None, loads=None, subckts=None, defs=""):
        seen.append((band, code, t_stop_s, subckts["ring"]))
        if (band, code) == (0, 0):
            raise mm.ring.TooFewEdges("too few rising edges of cki after 1.5e-09 s: 0 < 4")
        if (band, code) == (1, 0):
            raise ValueError("no falling edge between rising edges")
        return {"f_hz": 1e9 * (band + 1) + code * 1e7}
    monkeypatch.setattr(mm.ring, "run_clock", fake)
    c = mm.seed_copies(3, bodies(), 0.025)
    got = mm.run_ring_seed(None, c, mm.ring_points(ALL), tmp_path)
    assert got[(0, 0)] is None and got[(1, 0)] is None and got[(2, 255)] == pytest.approx(5.55e9)
    assert all(r == "ring_s3" for *_, r in seen) and (2, 255, mm.T_RUN_TOP_S[2], "ring_s3") in seen
    f, said = mm.seed_ring_figures(got, ALL)
    assert f == {"ring_fmax_ghz": pytest.approx(5.55), "ring_fmin_ghz": mm.NO_LOW_END_GHZ, "ring_overlap_pct": 0.0}
    assert len(said) == 2


def test_a_band_that_does_not_tune_gives_no_overlap():
    f, said = mm.seed_ring_figures(six(f1=(3.0e9, 3.0e9)), ["ring_overlap_pct"])   # band 1 does not move
    assert f["ring_overlap_pct"] == 0.0 and "no overlap" in said[0]
    # a band that falls with the code keeps its range (band_figures' definition: min to max)
    f, said = mm.seed_ring_figures(six(f1=(4.1e9, 2.4e9)), ["ring_overlap_pct"])
    assert f["ring_overlap_pct"] == pytest.approx(100 * 0.5 / 1.3) and said == []


def test_garbled_ring_runs_fail():
    with pytest.raises(mm.MismatchError):
        mm.seed_ring_figures({**six(), (1, 0): float("nan")}, ALL)
    with pytest.raises(mm.MismatchError):
        mm.seed_ring_figures({**six(), (1, 0): -1.0}, ALL)
    with pytest.raises(mm.MismatchError):
        mm.seed_ring_figures(six(), ["ring_fmid_ghz"])
    with pytest.raises(mm.MismatchError):
        mm.worst_ring({})
    a, _ = mm.seed_ring_figures(six(), ALL)
    with pytest.raises(mm.MismatchError):
        mm.worst_ring({0: a, 1: {"ring_fmax_ghz": 5.0}})


def test_code_255_runs_are_shorter_and_code_0_runs_as_the_ring_bench():
    for b in range(3):
        assert mm.t_run_s(b, 0) == mm.ring.T_RUN_BAND_S[b]
        assert mm.ring.T_SETTLE_S < mm.t_run_s(b, 255) <= mm.ring.T_RUN_BAND_S[b]
    assert (ROOT / "spice" / "ring.sp").exists()


# ---- the DAC part's dc sweep -----------------------------------------------------------------

def _sweep_deck():
    b = mm.read_bodies()
    return mm.dac_sweep_deck("tt", [mm.seed_copies(3, b, 0.025)], b)


def _bits_of(deck: str, code_v: float, vdd: float = 0.7) -> list[float]:
    """The code lines' levels that the deck's B sources give at a sweep value code_v (V)."""
    out = {}
    for line in deck.splitlines():
        if line.startswith("Bc"):
            name, expr = line.split(None, 1)[0], line.split("V =", 1)[1]
            expr = expr.replace("{vdd}", repr(vdd)).replace("v(vcode)", repr(code_v)).replace("floor", "math.floor")
            out[int(name[2:])] = eval(expr, {"math": math})
    assert sorted(out) == list(range(mm.BITS))
    return [out[i] for i in range(mm.BITS)]


def test_the_sweep_deck_s_bits_are_the_code_lsb_first_at_every_code():
    deck = _sweep_deck()
    for code in range(mm.CODES):
        for x in (code, code - 1e-9, code + 1e-9):          # a sweep value a rounding off a whole code
            v = _bits_of(deck, x)
            assert all(b in (0.0, 0.7) for b in v)
            assert sum(2 ** i for i, b in enumerate(v) if b) == code
    assert _bits_of(deck, 1.0) == [0.7] + [0.0] * 7          # code0 is the LSB
    assert _bits_of(deck, 128.0) == [0.0] * 7 + [0.7]


def test_the_sweep_deck_sweeps_every_code_and_writes_each_seed_s_tail_current():
    deck = _sweep_deck()
    assert f"dc vcode 0 {mm.CODES - 1} 1" in deck.splitlines()
    assert "let itail_s3 = -i(vt_s3)" in deck and "wrdata dac.txt code ok itail_s3" in deck
    # the bias columns: ib_ctle through Vmc (into the ctle's diode), ib_lim through Vml (din_buf's)
    assert "let ictle_s3 = i(vmc_s3)" in deck and "let ilim_s3 = i(vml_s3)" in deck
    assert any(ln.startswith("Vmc_s3 ibc_s3 ") for ln in deck.splitlines())
    assert any(ln.startswith("Vml_s3 ibl_s3 ") for ln in deck.splitlines())
    wr = next(ln for ln in deck.splitlines() if ln.startswith("wrdata dac.txt"))
    assert "ictle_s3" in wr and "ilim_s3" in wr
    assert "reltol=1e-5" in deck and deck.rstrip().endswith(".end")
    assert sum(l.startswith("Rc") and f"{mm.R_CODE_OHM:g}" in l for l in deck.splitlines()) == mm.BITS
    for bad in (dict(codes=1), dict(tail_v=0.0), dict(tail_v=float("nan"))):
        with pytest.raises(mm.MismatchError):
            b = mm.read_bodies()
            mm.dac_sweep_deck("tt", [mm.seed_copies(0, b, 0.025)], b, **bad)


def _write_table(path, n=N, cols=("code", "ok", "itail_s0"), drop=None):
    rows = []
    for c in range(n):
        if c == drop:
            continue
        vals = {"code": float(c), "ok": 1.0, "itail_s0": 40e-6 + 0.2e-6 * c}
        rows.append(" ".join(f"{vals[k]:.10e}" for k in cols))
    path.write_text(" ".join(cols) + "\n" + "\n".join(rows) + "\n")


def test_a_sweep_table_short_of_codes_or_garbled_fails(tmp_path):
    good = tmp_path / "good.txt"
    _write_table(good)
    t, retried = mm.read_dac_table(good, [0])
    assert retried == 0 and mm.dnl(t[0])[1] == pytest.approx(0.2e-6, rel=1e-9)
    for name, kw in (("short", dict(n=200)), ("gap", dict(drop=17)), ("nocol", dict(cols=("code", "ok")))):
        p = tmp_path / f"{name}.txt"
        _write_table(p, **kw)
        with pytest.raises(mm.MismatchError):
            mm.read_dac_table(p, [0])
    (tmp_path / "junk.txt").write_text("code ok itail_s0\n0 1 x\n")
    with pytest.raises(mm.MismatchError):
        mm.read_dac_table(tmp_path / "junk.txt", [0])
    with pytest.raises(mm.MismatchError):
        mm.read_dac_table(tmp_path / "missing.txt", [0])


def test_a_failed_sweep_runs_the_seed_again_one_op_a_code(monkeypatch, tmp_path):
    b = bodies()
    copies = [mm.seed_copies(k, b, 0.025) for k in (0, 1)]
    ran = []

    def fake_run(deck, folder, name, tolerate=None):
        sweep = "dc vcode" in deck
        k = int(deck.split("seeds ", 1)[1].split(",")[0])
        ran.append((k, "sweep" if sweep else "op"))
        if sweep and k == 1:
            raise mm.spice.SpiceError("dac: ngspice failed (exit 1, end not reached)")
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"code ok tries itail_s{k}"] + [f"{c} 1 1 {40e-6 + (0.2e-6 + 0.1e-6 * k) * c:.10e}" for c in range(N)]
        (folder / "dac.txt").write_text("\n".join(lines) + "\n")
        return ""
    monkeypatch.setattr(mm.spice, "run", fake_run)
    monkeypatch.setattr(mm, "dac_sweep_deck", lambda corner, cs, bodies, **kw: f"t seeds {cs[0].k}, tt\ndc vcode 0 255 1")
    monkeypatch.setattr(mm, "dac_deck", lambda corner, cs, bodies, **kw: f"t seeds {cs[0].k}, tt\nop")
    t = mm.run_dac("tt", copies, b, tmp_path, jobs=1)
    assert sorted(ran) == [(0, "sweep"), (1, "op"), (1, "sweep")]
    assert mm.dnl(t[1])[1] == pytest.approx(0.3e-6, rel=1e-9) and mm.dnl(t[0])[1] == pytest.approx(0.2e-6, rel=1e-9)
    assert (tmp_path / "g1" / "op" / "dac.txt").exists()
    ran.clear()
    mm.run_dac("tt", copies, b, tmp_path / "op", jobs=1, method="op")
    assert sorted(ran) == [(0, "op"), (1, "op")]
    with pytest.raises(mm.MismatchError):
        mm.run_dac("tt", copies, b, tmp_path, jobs=1, method="newton")


# ---- what runs at each point of the locked rows ----------------------------------------------

def test_at_ss_100_c_only_band_0_s_bottom_is_judged_and_the_dac_part_does_not_run():
    hot = {"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "100", "SIGNOFF_VDD": "0.665"}
    assert mm.figures_held("ss", env=hot) == ["ring_fmin_ghz"]
    assert mm.figures_at("ss", env=hot) == ["ring_fmin_ghz"]
    assert mm.ring_points(mm.figures_at("ss", env=hot)) == [(0, 0)]
    assert not mm.dac_needed("ss", env=hot)
    cold = {"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "0", "SIGNOFF_VDD": "0.665"}
    assert mm.figures_at("ss", env=cold) == ["ring_fmax_ghz", "ring_fmin_ghz"] and mm.dac_needed("ss", env=cold)
    for c in ("tt", "ss", "ff"):
        assert mm.dac_needed(c, env={})                    # by hand: the corner's own conditions
    assert mm.figures_held("ff", env={"SIGNOFF_TEMP": "0"}) == []     # no row at ff 0 C
    with pytest.raises(mm.MismatchError):
        mm.figures_held("ss", env={"SIGNOFF_TEMP": "hot"})


def test_a_row_holds_at_its_own_point_only():
    own = {"temp": 0.0, "vdd": 0.665}
    plain = {"name": "a", "figure": "mismatch.x"}
    at = {"name": "b", "figure": "mismatch.x", "corners": ["ss"], "at": {"temp": [25, 100]}}
    c = ["tt", "ss", "ff"]
    assert mm.row_holds(plain, "ss", c, own, own)
    assert not mm.row_holds(plain, "ss", c, {**own, "temp": 100.0}, own)
    assert not mm.row_holds(at, "ss", c, own, own)
    assert mm.row_holds(at, "ss", c, {**own, "temp": 100.0}, own) and mm.row_holds(at, "ss", c, {**own, "temp": 25.0}, own)
    assert not mm.row_holds(at, "ff", c, {**own, "temp": 100.0}, own)
    assert not mm.row_holds(at, "ss", c, {"temp": 100.0, "vdd": 0.7}, own)      # another supply than the corner's


# ---- repairs: a multiplied stage, the op deck, the op table ---------------------------------

def test_the_ring_level_copy_refuses_a_stage_with_a_multiplier():
    # m=2 would make two parallel stages of one copy's draw: refused, whatever the case of m
    for m in ("m=2", "M=2", "m = 2"):
        b = subckt_lines(RING.replace("ring_stage   $ stage 1", f"ring_stage {m}"), "ring", instances=True)
        with pytest.raises(SeedError, match="multiplier"):
            mm.ring_copy(b, "r", ["a", "b"])
    # another instance parameter is kept as it is, and the stage still renamed
    b = subckt_lines(RING.replace("ring_stage   $ stage 1", "ring_stage mult=2"), "ring", instances=True)
    x = [l for l in mm.ring_copy(b, "r", ["a", "b"]).splitlines() if l.startswith("X1")][0]
    assert x.split()[-2:] == ["a", "mult=2"]


def _op_deck(codes=mm.CODES, **kw):
    b = mm.read_bodies()
    return mm.dac_deck("tt", [mm.seed_copies(3, b, 0.025)], b, codes=codes, **kw), b


def _loop_bits(deck: str, c: int) -> list[int]:
    """The bits that the op deck's loop gives code c (its `let b<i> = ...` lines, evaluated)."""
    out = {}
    for line in deck.splitlines():
        line = line.strip()
        if line.startswith("let b") and "floor" in line:
            name, expr = line[4:].split(" = ", 1)
            out[int(name[1:])] = eval(expr.replace("floor", "math.floor").replace("c/", f"{c}/"), {"math": math})
    assert sorted(out) == list(range(mm.BITS))
    return [out[i] for i in range(mm.BITS)]


def _element_names(deck: str) -> list[str]:
    """The names of a deck's element lines at its top level (outside .subckt and .control)."""
    out, sub, ctl = [], False, False
    for line in deck.splitlines():
        w = line.split()
        if not w:
            continue
        k = w[0].lower()
        sub = sub or k == ".subckt"
        ctl = ctl or k == ".control"
        if not (sub or ctl) and k[0] not in "*.+":
            out.append(k)
        if k.startswith(".ends"):
            sub = False
        if k == ".endc":
            ctl = False
    return out


def test_the_dac_decks_name_every_element_once_with_two_seeds():
    # both cells name their input diode NB: the decks must tell them (and the seeds) apart
    b = mm.read_bodies()
    cs = [mm.seed_copies(k, b, 0.025) for k in (0, 1)]
    for deck in (mm.dac_deck("tt", cs, b), mm.dac_sweep_deck("tt", cs, b)):
        names = _element_names(deck)
        assert len(names) > 20 and len(names) == len(set(names)), sorted(n for n in names if names.count(n) > 1)
    assert _element_names("t\nR1 a 0 1\nR1 b 0 1\n.end").count("r1") == 2        # _element_names itself sees a repeat


def test_the_op_deck_sets_each_code_lsb_first_and_keeps_every_seed_s_currents():
    deck, b = _op_deck()
    for c in (0, 1, 2, 127, 128, 200, 255):
        bits = _loop_bits(deck, c)
        assert all(x in (0, 1) for x in bits) and sum(x << i for i, x in enumerate(bits)) == c
    assert _loop_bits(deck, 1) == [1] + [0] * 7 and _loop_bits(deck, 128) == [0] * 7 + [1]
    lines = deck.splitlines()
    assert f"while c < {mm.CODES}" in lines and "reltol=1e-5" in deck and deck.rstrip().endswith(".end")
    assert sum(l.startswith("Vc") for l in lines) == mm.BITS and sum(l.startswith("Rc") for l in lines) == mm.BITS
    assert all(f"        {o}" in lines for o in mm.OP_LADDER)
    assert "        let {$keep}.itail_s3[{$keep}.c] = -i(vt_s3)" in lines
    assert "        let {$keep}.ictle_s3[{$keep}.c] = i(vmc_s3)" in lines
    assert "        let {$keep}.ilim_s3[{$keep}.c] = i(vml_s3)" in lines
    assert "wrdata dac.txt ok tries itail_s3 ictle_s3 ilim_s3" in lines
    # the seed's circuit: its copies, the two input diodes behind their ammeters with their draws
    c = mm.seed_copies(3, b, 0.025)
    assert "Xbias_s3 iref_s3 ibc_s3 ibl_s3 ibd_s3 vdd 0 bias_gen_s3" in lines
    assert any(l.startswith("Vmc_s3 ibc_s3 ibcd_s3 0") for l in lines)
    assert any(l.startswith("Vml_s3 ibl_s3 ibld_s3 0") for l in lines)
    nb_c = [l for l in lines if l.startswith("NB_ctle_s3 ibcd_s3")]
    nb_l = [l for l in lines if l.startswith("NB_lim_s3 ibld_s3")]
    assert len(nb_c) == 1 and nb_c[0].endswith(f"delvtrand={c.draws['ctle_s3']['NB']:.6e}")
    assert len(nb_l) == 1 and nb_l[0].endswith(f"delvtrand={c.draws['din_buf_s3']['NB']:.6e}")
    assert c.draws["ctle_s3"]["NB"] != c.draws["din_buf_s3"]["NB"]           # each cell its own stream
    assert sum(l.startswith("NT") and "_s3_" in l for l in lines) >= 4      # the four stages' tails
    # code 0 alone is the bias part's deck; no codes, too many, a bad hold or no seed are refused
    one, _ = _op_deck(codes=1)
    assert "while c < 1" in one.splitlines()
    for bad in (dict(codes=0), dict(codes=mm.CODES + 1), dict(tail_v=-0.1), dict(tail_v=float("inf"))):
        with pytest.raises(mm.MismatchError):
            _op_deck(**bad)
    with pytest.raises(mm.MismatchError):
        mm.dac_deck("tt", [], b)


def _write_op_table(path, n=N, tries=None, ok=None, cols=("ok", "tries", "itail_s0", "ictle_s0", "ilim_s0"),
                    bad=None):
    rows = []
    for c in range(n):
        vals = {"code": float(c), "ok": 1.0 if ok is None else ok[c], "tries": 1.0 if tries is None else tries[c],
                "itail_s0": 40e-6 + 0.2e-6 * c, "ictle_s0": 40.5e-6, "ilim_s0": 20.25e-6}
        if bad and c == bad[0]:
            vals[bad[1]] = "x"
        rows.append(" ".join([f"{float(c):.10e}"] + [v if isinstance(v, str) else f"{v:.10e}"
                                                     for v in (vals[k] for k in cols)]))
    path.write_text("code " + " ".join(cols) + "\n" + "\n".join(rows) + "\n")


def test_the_op_table_counts_the_codes_that_took_another_try_and_refuses_a_failed_or_garbled_one(tmp_path):
    tries = np.ones(N)
    tries[[5, 77, 200]] = [2, 3, 2]
    p = tmp_path / "op.txt"
    _write_op_table(p, tries=tries)
    t, retried = mm.read_dac_table(p, [0])
    assert retried == 3 and mm.dnl(t[0])[1] == pytest.approx(0.2e-6, rel=1e-9)
    assert t[0][255] == pytest.approx(40e-6 + 51e-6, rel=1e-9)
    for name, kw in (("failed", dict(ok=np.where(np.arange(N) == 9, 0.0, 1.0))),
                     ("garbled", dict(bad=(30, "itail_s0"))),
                     ("short", dict(n=255)),
                     ("nocol", dict(cols=("ok", "tries")))):
        q = tmp_path / f"{name}.txt"
        _write_op_table(q, **kw)
        with pytest.raises(mm.MismatchError):
            mm.read_dac_table(q, [0])
    with pytest.raises(mm.MismatchError, match="itail_s1"):
        mm.read_dac_table(p, [0, 1])


# ---- the bias rows: each seed's bias_gen into the ctle's and din_buf's input diodes ----------

FRONT = """.subckt ctle inp inn outp outn ib vdd vss
NB ib ib vss vss nmos_lvt nfin=8 l=20n
NT1 sa ib vss vss nmos_lvt nfin=60 l=20n
NM1 outn inp sa vss nmos_lvt nfin=72 l=20n
.ends ctle
"""


def test_the_input_diode_comes_out_of_its_cell_with_its_draw_and_the_mirror_outputs_stay_out():
    body = subckt_lines(FRONT, "ctle")
    d = {"NB": 1.5e-3, "NT1": -2e-3, "NM1": 4e-3}
    lines = mm.load_lines(body, d, "_s7", "ibcd_s7")
    assert lines == ["NB_s7 ibcd_s7 ibcd_s7 0 0 nmos_lvt nfin=8 l=20n delvtrand=1.500000e-03"]
    for bad, what in ((FRONT.replace("NM1 outn inp sa", "NM1 ib inp sa"), "not a diode"),          # a drain on ib
                      (FRONT.replace("NB ib ib vss vss", "NB ib ib src vss"), "not a diode"),      # a diode off vss
                      (FRONT.replace("NB ib ib vss vss", "NB nb ib vss vss"), "no device on ib")):  # no load at all
        b = subckt_lines(bad, "ctle")
        with pytest.raises(SeedError, match=what):
            mm.load_lines(b, {n: 0.0 for n in devices(b)}, "_x", "n")
    with pytest.raises(SeedError, match="no draw"):
        mm.load_lines(body, {"NT1": 0.0}, "_x", "n")
    with pytest.raises(SeedError, match="port"):
        mm.load_lines(subckt_lines(FRONT.replace(" ib vdd vss", " ibx vdd vss"), "ctle"), d, "_x", "n")
    # the project's cells: one diode each, on port ib
    b = mm.read_bodies()
    for cell in ("ctle", "din_buf"):
        got = mm.load_lines(b[cell], {n: 0.0 for n in devices(b[cell])}, "_s0", "n0")
        assert len(got) == 1 and got[0].split()[1:5] == ["n0", "n0", "0", "0"]


def _bias(vals_c, vals_l):
    return {k: {"ictle": c, "ilim": l} for k, (c, l) in enumerate(zip(vals_c, vals_l))}


def test_the_bias_spread_is_the_relative_sigma_over_the_seeds():
    f, said = mm.bias_figures(_bias([38e-6, 42e-6], [20e-6, 20.5e-6]))
    assert said == [] and f["bias_seeds"] == 2
    assert f["ib_ctle_sigma_pct"] == pytest.approx(100 * math.sqrt(8) / 40, rel=1e-9)        # 7.07 %
    assert f["ib_ctle_mean_ua"] == pytest.approx(40.0)
    assert f["ib_lim_sigma_pct"] == pytest.approx(100 * 0.25 * math.sqrt(2) / 20.25, rel=1e-9)
    # twice the spread reads twice the sigma; the sigma is sample sigma (n - 1) of five seeds
    x = np.array([40.0, 41.0, 39.0, 40.5, 39.5]) * 1e-6
    one = mm.bias_figures(_bias(x, x / 2))[0]
    two = mm.bias_figures(_bias(40e-6 + 2 * (x - 40e-6), x / 2))[0]
    assert two["ib_ctle_sigma_pct"] == pytest.approx(2 * one["ib_ctle_sigma_pct"], rel=1e-9)
    assert one["ib_ctle_sigma_pct"] == pytest.approx(100 * np.std(x, ddof=1) / 40e-6, rel=1e-9)   # 1.98 %
    assert one["ib_lim_sigma_pct"] == pytest.approx(one["ib_ctle_sigma_pct"], rel=1e-9)
    # the seed furthest from the mean, in both orders
    assert mm.bias_figures(_bias([40e-6, 40e-6, 46e-6, 39e-6], [20e-6] * 4))[0]["ib_ctle_worst_seed"] == 2
    assert mm.bias_figures(_bias([46e-6, 40e-6, 40e-6, 39e-6], [20e-6] * 4))[0]["ib_ctle_worst_seed"] == 0


def test_a_seed_with_no_operating_point_or_a_dead_mirror_fails_its_row_and_garbled_currents_fail_the_bench():
    b = _bias([40e-6, 41e-6, 39e-6], [20e-6, 20e-6, 21e-6])
    f, said = mm.bias_figures({**b, 1: None})
    assert f["ib_ctle_sigma_pct"] == f["ib_lim_sigma_pct"] == mm.BIAS_FAILED_PCT > 3
    assert any("seed 1" in s for s in said)
    f, said = mm.bias_figures({**b, 2: {"ictle": 40e-6, "ilim": -1e-9}})
    assert f["ib_lim_sigma_pct"] == mm.BIAS_FAILED_PCT and f["ib_ctle_sigma_pct"] < 3
    for bad in ({**b, 0: {"ictle": 40e-6}}, {**b, 0: {"ictle": float("nan"), "ilim": 20e-6}},
                {**b, 0: {"ictle": "40u", "ilim": 20e-6}}, {0: b[0]}, {}):
        with pytest.raises(mm.MismatchError):
            mm.bias_figures(bad)


def test_the_bias_currents_are_read_at_code_0_of_the_dac_table(tmp_path):
    p = tmp_path / "op.txt"
    _write_op_table(p)
    assert mm.read_bias(p, [0]) == {0: {"ictle": pytest.approx(40.5e-6), "ilim": pytest.approx(20.25e-6)}}
    q = tmp_path / "one.txt"
    _write_op_table(q, n=1, ok=[0.0])
    assert mm.read_bias(q, [0], codes=1) == {0: None}           # the op at code 0 failed: no figure, no crash
    _write_op_table(q, n=1)
    assert mm.read_bias(q, [0], codes=1)[0]["ilim"] == pytest.approx(20.25e-6)
    for name, kw in (("nocol", dict(cols=("ok", "tries", "itail_s0", "ictle_s0"))),
                     ("garbled", dict(bad=(0, "ictle_s0")))):
        r = tmp_path / f"{name}.txt"
        _write_op_table(r, **kw)
        with pytest.raises(mm.MismatchError):
            mm.read_bias(r, [0])
    with pytest.raises(mm.MismatchError):
        mm.read_bias(p, [0], codes=1)                                # 256 rows where one was asked
    with pytest.raises(mm.MismatchError):
        mm.read_bias(tmp_path / "missing.txt", [0])
    r = tmp_path / "nan.txt"
    _write_op_table(r, n=1)
    r.write_text(r.read_text().replace("4.0500000000e-05", "nan"))
    with pytest.raises(mm.MismatchError, match="not finite|nan"):
        mm.read_bias(r, [0], codes=1)


LIMITS_RING_ONLY = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { sigma_vt_fin = 0.025 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 100
params = { sigma_vt_fin = 0.025 }

[[spec]]
name = "dnl"
figure = "mismatch.idac_dnl_min_lsb"
min = -0.5
corners = ["tt"]

[[spec]]
name = "overlap"
figure = "mismatch.ring_overlap_pct"
min = 10
corners = ["ff"]

[[spec]]
name = "bias_ctle"
figure = "mismatch.ib_ctle_sigma_pct"
max = 3

[[spec]]
name = "bias_lim"
figure = "mismatch.ib_lim_sigma_pct"
max = 3
"""


def test_a_corner_with_only_ring_and_bias_rows_runs_the_bias_part_and_not_the_dac_s_steps(tmp_path, monkeypatch):
    lim = tmp_path / "limits.toml"
    lim.write_text(LIMITS_RING_ONLY)
    monkeypatch.setattr(mm.spice, "corners", lambda: {c["name"]: c for c in __import__("tomllib").loads(
        LIMITS_RING_ONLY)["corner"]})
    assert mm.bias_needed("ff", lim, env={}) and not mm.dac_needed("ff", lim, env={})
    assert mm.bias_needed("tt", lim, env={}) and mm.dac_needed("tt", lim, env={})
    assert not mm.bias_needed("ff", lim, env={"SIGNOFF_TEMP": "0"})         # no `at`: the corner's own point only


def test_the_locked_bias_rows_hold_where_the_dac_part_runs():
    for c in ("tt", "ss", "ff"):
        assert mm.bias_needed(c, env={}) and mm.dac_needed(c, env={})
    assert not mm.bias_needed("ss", env={"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "100", "SIGNOFF_VDD": "0.665"})


def test_the_bench_at_a_ring_and_bias_corner_prints_the_bias_figures_from_one_op_a_seed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mm, "figures_held", lambda corner, limits=None, env=None:
                        ["ring_overlap_pct", "ring_seeds", "ib_ctle_sigma_pct", "ib_lim_sigma_pct"])
    monkeypatch.setattr(mm, "sigma_vt_fin", lambda corner: 0.025)

    def no_dac(*a, **k):
        raise AssertionError("the DAC's steps ran where no row judges them")
    monkeypatch.setattr(mm, "run_dac", no_dac)
    seen = {}

    def fake_bias(corner, copies, bodies, folder, jobs, tail_v):
        seen["seeds"] = [c.k for c in copies]
        return {c.k: (None if c.k == 1 else {"ictle": 40e-6 + 0.1e-6 * c.k, "ilim": 20e-6}) for c in copies}
    monkeypatch.setattr(mm, "run_bias", fake_bias)
    freqs = {(b, c): (1.2e9 + b * 1e9 + c * 4e6) for b in range(mm.ring.BANDS) for c in (0, 255)}
    monkeypatch.setattr(mm, "run_ring", lambda corner, copies, pts, folder, jobs: {c.k: dict(freqs) for c in copies})
    rc = mm.main(["--corner", "tt", "--folder", str(tmp_path), "--seeds", "4", "--ring-seeds", "2", "--jobs", "1"])
    out, err = capsys.readouterr()
    assert rc == 0 and seen["seeds"] == [0, 1, 2, 3]
    got = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    assert float(got["ib_ctle_sigma_pct"]) == mm.BIAS_FAILED_PCT == float(got["ib_lim_sigma_pct"])
    assert "ring_overlap_pct" in got and "idac_dnl_min_lsb" not in got
    assert "seed 1: no operating point" in err


def test_a_bench_at_a_threshold_sigma_of_zero_fails_and_says_why(tmp_path, monkeypatch, capsys):
    for v in ("0", "-0.025", "nan", "abc"):
        monkeypatch.setenv("SIGNOFF_SIGMA_VT_FIN", v)
        assert mm.main(["--folder", str(tmp_path), "--seeds", "2", "--ring-seeds", "1"]) == 1
        out, err = capsys.readouterr()
        assert "sigma_vt_fin" in err and " = " not in out



def test_seed_lines_name_a_missing_input_diode_cell():
    b = mm.read_bodies()
    c = mm.seed_copies(3, b, 0.025)
    del b["din_buf"]
    with pytest.raises(mm.SeedError, match="din_buf"):
        mm.seed_lines([c], b, 0.2)


# ---- the din part: din_buf's lone bit as fd_faster takes it, over seeds ----------------------

UI_S = 125e-12
VDD = 0.7


def _logic(t, edges, level0, t_ramp=10e-12):
    """A rail-to-rail waveform (V) on t: level0 (0 or 1) before the first edge, each edge a linear
    ramp of t_ramp centred on its time (so it crosses vdd/2 there)."""
    v = np.full(t.size, float(level0))
    lev = level0
    for e in sorted(edges):
        lev = 1 - lev
        ramp = np.clip((t - (e - t_ramp / 2)) / t_ramp, 0, 1)
        v = v + (ramp if lev == 1 else -ramp)
    return VDD * v


BITS_DIN = [0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0]


def _din_pair(bits=BITS_DIN, d_rise=30e-12, d_fall=28e-12, b_rise=33e-12, b_fall=29e-12, narrow=None, t0=1e-9,
              ui=UI_S):
    """din and dinb (V) on a 0.1 ps grid for data bits of ui (s) starting at t0: din rises d_rise after
    a data rise and falls d_fall after a fall; dinb rises b_rise after a fall and falls b_fall after a
    rise. narrow = (bit index, s): that bit's closing data edge comes s early at dinb's rise and din's
    fall."""
    rises, falls = [], []
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            (rises if bits[i] else falls).append((i, t0 + i * ui))
    t = np.arange(0, t0 + (len(bits) + 2) * ui, 0.1e-12)
    early = {narrow[0] + 1: narrow[1]} if narrow else {}
    din = _logic(t, [x + d_rise for _, x in rises] + [x + d_fall - early.get(i, 0) for i, x in falls], bits[0])
    dinb = _logic(t, [x + b_rise - early.get(i, 0) for i, x in falls] + [x + b_fall for _, x in rises], 1 - bits[0])
    return t, din, dinb


def test_lone_bits_of_a_known_pair_are_the_ui_plus_dinb_s_rise_delay_less_din_s():
    t, din, dinb = _din_pair()
    d = mm.lone_bit_widths(t, din, dinb, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)
    # a lone '1' runs from din's rise (data rise + 30 ps) to dinb's rise (data fall + 33 ps)
    assert d["high_min_s"] == pytest.approx(UI_S + 3e-12, abs=1e-15)
    assert d["low_min_s"] == pytest.approx(UI_S - 3e-12, abs=1e-15)
    assert d["min_s"] == d["low_min_s"]
    lone1 = sum(1 for i in range(1, len(BITS_DIN) - 1) if BITS_DIN[i - 1:i + 2] == [0, 1, 0])
    lone0 = sum(1 for i in range(1, len(BITS_DIN) - 1) if BITS_DIN[i - 1:i + 2] == [1, 0, 1])
    assert (d["n_high"], d["n_low"]) == (lone1, lone0) == (3, 3)


def test_the_narrowest_lone_bit_is_the_one_made_narrow_and_din_s_own_fall_does_not_count():
    t, din, dinb = _din_pair(narrow=(16, 7e-12))      # bit 16: a '1' between zeros, its fall 7 ps early
    assert BITS_DIN[15:18] == [0, 1, 0]
    d = mm.lone_bit_widths(t, din, dinb, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)
    assert d["high_min_s"] == pytest.approx(UI_S + 3e-12 - 7e-12, abs=1e-15)
    assert d["min_s"] == d["high_min_s"]
    # the same early edge on din's fall alone changes nothing: fd_faster takes the fall on dinb's rise
    t, din2, _ = _din_pair(narrow=(16, 7e-12))
    _, _, dinb2 = _din_pair()
    d2 = mm.lone_bit_widths(t, din2, dinb2, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)
    assert d2["high_min_s"] == pytest.approx(UI_S + 3e-12, abs=1e-15)


def test_swapped_outputs_give_the_other_kind_or_fail():
    t, din, dinb = _din_pair(b_rise=40e-12)
    d = mm.lone_bit_widths(t, din, dinb, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)
    assert d["high_min_s"] == pytest.approx(UI_S + 10e-12, abs=1e-15)
    assert d["low_min_s"] == pytest.approx(UI_S - 10e-12, abs=1e-15)
    # din and dinb swapped: a data rise is read where dinb rises, so the kinds trade places
    s = mm.lone_bit_widths(t, dinb, din, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)
    assert (s["n_high"], s["n_low"]) == (d["n_low"], d["n_high"])
    # a '1' read from dinb's rise (data fall + 40 ps) to din's rise (data rise + 30 ps): the lone '0's
    assert s["high_min_s"] == pytest.approx(UI_S - 10e-12, abs=1e-15) == d["low_min_s"]
    assert s["low_min_s"] == pytest.approx(UI_S + 10e-12, abs=1e-15) == d["high_min_s"]
    # dinb taken inverted (its fall read as its rise): both edges of each data rise come a ps apart,
    # and no interval is a lone bit
    with pytest.raises(mm.MismatchError, match="no lone bit"):
        mm.lone_bit_widths(t, din, VDD - dinb, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)
    # din twice (dinb's edges lost): each data rise read twice at one instant, and no fall
    with pytest.raises(mm.MismatchError, match="two data edges|no lone bit"):
        mm.lone_bit_widths(t, din, din, VDD / 2, UI_S, 1.0e-9, t[-1] - 60e-12)


def test_a_missing_or_garbled_output_fails():
    t, din, dinb = _din_pair()
    w = (1.0e-9, t[-1] - 60e-12)
    for bad in (np.zeros_like(dinb), np.full_like(dinb, VDD)):          # a dead dinb
        with pytest.raises(mm.MismatchError):
            mm.lone_bit_widths(t, din, bad, VDD / 2, UI_S, *w)
    g = din.copy()
    g[5000] = np.nan
    with pytest.raises(mm.MismatchError, match="NaN"):
        mm.lone_bit_widths(t, g, dinb, VDD / 2, UI_S, *w)
    with pytest.raises(mm.MismatchError):
        mm.lone_bit_widths(t, din[:-1], dinb, VDD / 2, UI_S, *w)
    with pytest.raises(mm.MismatchError, match="window"):
        mm.lone_bit_widths(t, din, dinb, VDD / 2, UI_S, 0.5e-9, t[-1] + 1e-9)
    # runs of two bits only: no lone bit
    t2, a, b = _din_pair(bits=[0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    with pytest.raises(mm.MismatchError, match="no lone bit"):
        mm.lone_bit_widths(t2, a, b, VDD / 2, UI_S, 1.0e-9, t2[-1] - 60e-12)


def test_the_front_end_run_at_4_gbps_runs_the_deck_at_that_ui_and_counts_lone_bits_of_that_ui(monkeypatch, tmp_path):
    from skacq import frontend as fe
    ui = 250e-12
    t, din, dinb = _din_pair(ui=ui)
    w = {"time": t, "v(slp)": din - dinb, "v(sln)": dinb - din, "v(din)": din, "v(dinb)": dinb,
         "v(vcm)": np.full(t.size, 0.35)}
    seen = {"decks": [], "windows": []}
    monkeypatch.setattr(fe, "pulse_deck", lambda corner, wave, **kw: seen["decks"].append(kw) or "deck")
    monkeypatch.setattr(mm.spice, "run", lambda deck, folder, name, *a, **kw: "")
    monkeypatch.setattr(mm.spice, "corner_vdd", lambda corner=None: VDD)
    monkeypatch.setattr(fe, "channel_start_lines", lambda out: (0.35, ""))
    monkeypatch.setattr(fe, "read_wave", lambda path: w)
    monkeypatch.setattr(fe, "check_vcm", lambda *a: 0.35)
    monkeypatch.setattr(fe, "pulse_window", lambda delay_s=0.2e-9, ui_s=UI_S: seen["windows"].append(ui_s)
                        or (1.0e-9, t[-1] - 60e-12))
    sw = mm.slicer_wave("tt", tmp_path, mm.fd_texts(), ui, 77e-12)
    assert [d["ui_s"] for d in seen["decks"]] == [ui, ui] and all(d["clock_phase_s"] == 77e-12 for d in seen["decks"])
    assert seen["windows"] == [ui] and sw.ui_s == ui
    # the lone bits of 250 ps: dinb's rise 3 ps after din's for a lone '1', 3 ps before for a lone '0'
    assert sw.lone["high_min_s"] == pytest.approx(ui + 3e-12, abs=1e-15)
    assert sw.lone["min_s"] == pytest.approx(ui - 3e-12, abs=1e-15)
    # counted from the middle of the first gap between edges (quiet_bounds): bit 2's lone '1' opens
    # the data and is left out; at the 8 Gb/s UI these 250 ps bits would be two bits, none lone
    assert (sw.lone["n_high"], sw.lone["n_low"]) == (2, 3)
    # at 8 Gb/s no phase is passed (the pulse run's own) and the UI is the 8 Gb/s one
    seen["decks"].clear()
    t8, din8, dinb8 = _din_pair()
    w.update({"time": t8, "v(slp)": din8 - dinb8, "v(sln)": dinb8 - din8, "v(din)": din8, "v(dinb)": dinb8,
              "v(vcm)": np.full(t8.size, 0.35)})
    monkeypatch.setattr(fe, "pulse_window", lambda delay_s=0.2e-9, ui_s=UI_S: (1.0e-9, t8[-1] - 60e-12))
    sw8 = mm.slicer_wave("tt", tmp_path, mm.fd_texts())
    assert all(d["ui_s"] == UI_S and "clock_phase_s" not in d for d in seen["decks"]) and sw8.ui_s == UI_S
    with pytest.raises(fe.FrontEndError):
        mm.slicer_wave("tt", tmp_path, mm.fd_texts(), 1e-9)                 # 1 Gb/s: outside the range


def test_quiet_bounds_sit_midway_between_edges_inside_the_window():
    e = np.array([1.0, 1.25, 1.5, 2.0, 2.125, 2.5, 3.0]) * 1e-9
    assert mm.quiet_bounds(e, 1.1e-9, 2.9e-9) == pytest.approx((1.375e-9, 2.3125e-9))
    assert mm.quiet_bounds(e[::-1], 1.1e-9, 2.9e-9) == pytest.approx((1.375e-9, 2.3125e-9))
    with pytest.raises(mm.MismatchError):
        mm.quiet_bounds(e, 1.1e-9, 1.6e-9)


def _lone(m_ps, hi_ps=None, lo_ps=None):
    hi = m_ps if hi_ps is None else hi_ps
    lo = m_ps + 2 if lo_ps is None else lo_ps
    return {"min_s": m_ps * 1e-12, "high_min_s": hi * 1e-12, "low_min_s": lo * 1e-12, "n_high": 15, "n_low": 16}


def test_din_skew_figures_pick_the_narrowest_seed_in_both_orders_and_the_spread_is_n_minus_1():
    vals = {0: 120.0, 1: 114.0, 2: 123.0, 3: 118.0}
    for order in (list(vals), list(vals)[::-1]):
        f = mm.din_skew_figures({k: _lone(vals[k]) for k in order}, _lone(121.0, 121.0, 122.0))
        x = np.array(list(vals.values()))
        assert f["din_skew_sigma_ps"] == pytest.approx(x.std(ddof=1), rel=1e-9)
        assert f["din_skew_sigma_ps"] == pytest.approx(3.7749, abs=1e-4)      # sqrt(42.75 / 3)
        assert f["din_skew_worst_seed"] == 1 and f["din_lone_bit_min_ps"] == pytest.approx(114.0)
        assert f["din_skew_worst_shift_ps"] == pytest.approx(-7.0)
        assert f["din_lone_bit_nominal_ps"] == pytest.approx(121.0) and f["din_skew_seeds"] == 4
        assert f["din_lone_bit_mean_ps"] == pytest.approx(118.75)
        assert f["din_lone_low_sigma_ps"] == pytest.approx(x.std(ddof=1), rel=1e-9)
    # a tie goes to the first seed in order
    f = mm.din_skew_figures({5: _lone(110.0), 2: _lone(110.0), 7: _lone(119.0)}, _lone(120.0))
    assert f["din_skew_worst_seed"] == 5


def test_din_skew_figures_refuse_too_few_seeds_or_a_garbled_width():
    with pytest.raises(mm.MismatchError):
        mm.din_skew_figures({0: _lone(120.0)}, _lone(120.0))
    for bad in (float("nan"), 0.0, -1e-12, None, True):
        d = _lone(118.0)
        d["min_s"] = bad
        with pytest.raises(mm.MismatchError):
            mm.din_skew_figures({0: _lone(120.0), 1: d}, _lone(120.0))
    with pytest.raises(mm.MismatchError):
        mm.din_skew_figures({0: _lone(120.0), 1: _lone(119.0)}, {"min_s": float("inf")})


def test_pwl_points_keep_a_piecewise_linear_wave_s_corners_and_hold_a_sine_within_tolerance():
    t = np.linspace(0, 1e-9, 2001)
    corners_t = np.array([0, 0.2e-9, 0.5e-9, 0.55e-9, 1e-9])
    corners_v = np.array([0.1, 0.1, -0.2, 0.3, 0.0])
    v = np.interp(t, corners_t, corners_v)
    pt, pv = mm.pwl_points(t, v, 0.0, 1e-9, tol_v=1e-6)
    assert pt.size == corners_t.size
    assert np.allclose(pt, corners_t, atol=1e-18) and np.allclose(pv, corners_v, atol=1e-12)
    s = 0.1 * np.sin(2 * np.pi * 8e9 * t)
    pt, pv = mm.pwl_points(t, s, 0.1e-9, 0.9e-9, tol_v=0.1e-3)
    m = (t >= 0.1e-9) & (t <= 0.9e-9)
    assert np.max(np.abs(np.interp(t[m], pt, pv) - s[m])) <= 0.1e-3 + 1e-12
    assert pt[0] == 0.1e-9 and pt[-1] == 0.9e-9 and pt.size < m.sum() / 4
    for bad in (dict(t0=-1e-9, t1=0.5e-9), dict(t0=0.5e-9, t1=0.4e-9), dict(t0=0.0, t1=0.5e-9, tol_v=0.0)):
        with pytest.raises(mm.MismatchError):
            mm.pwl_points(t, s, **bad)
    with pytest.raises(mm.MismatchError):
        mm.pwl_points(t[::-1], s, 0.0, 0.5e-9)


def test_the_detector_s_input_load_sums_each_port_s_gates_from_the_cells():
    texts = mm.fd_texts()
    lines = mm.fd_input_load(texts, {"din": "din_s4", "dinb": "dinb_s4"}, "s4")
    got = {}
    for l in lines:
        w = l.split()
        assert w[1] == w[3] == w[4] and w[1] in ("vdd", "0") and "asej=" in l
        got[(w[2], w[5])] = got.get((w[2], w[5]), 0) + int(w[6].split("=")[1])
    # fd_faster: two lat1 set inputs and two lat2 inputs on each of din and dinb (2-fin NMOS and PMOS)
    assert got[("din_s4", "nmos_lvt")] == 8 and got[("din_s4", "pmos_lvt")] == 8
    # dinb also drives fd_slower's data-side NOR
    assert got[("dinb_s4", "nmos_lvt")] > 8 and got[("dinb_s4", "pmos_lvt")] > 8
    names = [l.split()[0] for l in lines]
    assert len(set(names)) == len(names) and all(n.startswith("NLs4_") for n in names)
    t2 = dict(texts)
    t2["fd_slower"] = texts["fd_slower"].replace(".subckt fd_slower din dinb", ".subckt fd_slower dix dinb")
    with pytest.raises(mm.SeedError, match="no port din"):
        mm.fd_input_load(t2, {"din": "a", "dinb": "b"}, "x")
    with pytest.raises(mm.SeedError):
        mm.fd_input_load({"fd_faster": texts["fd_faster"]}, {"din": "a", "dinb": "b"}, "x")


def test_a_din_seed_draws_what_the_bias_part_s_seed_of_that_number_draws():
    b = mm.read_bodies()
    c = mm.din_copy(6, b, 0.025)
    s = mm.seed_copies(6, b, 0.025)
    lim = mm.subckt_lines(c.defs, "din_buf_s6")
    bias = mm.subckt_lines(c.defs, "bias_gen_s6")
    for body, want in ((lim, s.draws["din_buf_s6"]), (bias, s.draws["bias_gen_s6"])):
        for line in body[1:-1]:
            if line[0] == "N":
                assert line.endswith(f"delvtrand={want[line.split()[0]]:.6e}")
    assert c.ctle_draw == s.draws["ctle_s6"]
    assert mm.din_copy(7, b, 0.025).defs != c.defs


def test_sensitivity_copies_shift_one_device_by_one_sigma_of_its_fins():
    b = mm.read_bodies()
    pairs = mm.sens_copies(b, 0.025)
    lim, bias = devices(b["din_buf"]), devices(b["bias_gen"])
    assert [d for d, _ in pairs] == [f"din_buf.{n}" for n in lim] + [f"bias_gen.{n}" for n in mm.SENS_BIAS]
    for dev, c in pairs:
        cell, name = dev.split(".")
        shifted = []
        for sub, devs in ((c.lim, lim), (c.bias, bias)):
            for line in mm.subckt_lines(c.defs, sub)[1:-1]:
                if line[0] == "N":
                    v = float(line.split("delvtrand=")[1])
                    if v != 0:
                        shifted.append((line.split()[0], v))
        assert len(shifted) == 1 and shifted[0][0] == name
        fins = (lim if cell == "din_buf" else bias)[name]
        assert shifted[0][1] == pytest.approx(0.025 / math.sqrt(fins), rel=1e-6)


def test_a_din_deck_names_every_element_once_and_writes_every_copy():
    b = mm.read_bodies()
    texts = mm.fd_texts()
    copies = [mm.nominal_copy(b), mm.din_copy(0, b, 0.025), mm.din_copy(1, b, 0.025)]
    src = [mm.pwl_source("slp", "slp", [0, 1e-9], [0.48, 0.49]), mm.pwl_source("sln", "sln", [0, 1e-9], [0.48, 0.47])]
    deck = mm.din_deck("tt", copies, b, texts, src, 1e-9)
    after = [l.split()[0].lower() for l in deck.split(".ends")[-1].splitlines() if l and l[0] not in "*+."]
    names = [n for n in after if n[0] in "nrcvxi"]
    assert len(set(names)) == len(names)
    for c in ("s0", "s1"):
        assert f"Xlim_{c} inp_{c} inn_{c} ibl_{c} din_{c} dinb_{c} vdd 0 " in deck
    for c in ("nom", "s0", "s1"):
        assert f"v(din_{c}) v(dinb_{c})" in deck
    # the control's din_buf on a supply of its own, whose current the deck writes
    assert "Xlim_nom inp_nom inn_nom ibl_nom din_nom dinb_nom vdl_nom 0 din_buf" in deck
    assert any(l.startswith("Vdl_nom vdl_nom 0 {vdd}") for l in deck.splitlines()) and " i(vdl_nom)" in deck
    assert "i(vdl_s0)" not in deck
    assert "Xlim_s0 inp_s0 inn_s0 ibl_s0 din_s0 dinb_s0 vdd 0 din_buf_s0" in deck
    assert deck.count("Vslp slp 0 PWL(") == 1 and "echo skacq_run_complete" in deck
    with pytest.raises(mm.MismatchError):
        mm.din_deck("tt", [copies[1], copies[1]], b, texts, src, 1e-9)
    with pytest.raises(mm.MismatchError):
        mm.din_deck("tt", [], b, texts, src, 1e-9)
    with pytest.raises(mm.MismatchError):
        mm.pwl_source("x", "x", [1e-9, 0.5e-9], [0, 0])


def test_the_din_figure_is_judged_at_each_corner_and_asks_no_dac_part_itself():
    assert all(mm.din_needed(c) for c in ("tt", "ss", "ff"))
    rows = lambda corner, limits=None, env=None: ["din_skew_sigma_ps"]
    import skacq.mismatch as m2
    old = m2.figures_held
    try:
        m2.figures_held = rows
        assert m2.din_needed("tt") and not m2.dac_needed("tt") and not m2.bias_needed("tt")
    finally:
        m2.figures_held = old


def test_the_din_part_alone_prints_its_figures_and_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mm, "sigma_vt_fin", lambda corner: 0.025)
    seen = {}

    def fake_din(corner, bodies, sigma, seeds, folder, jobs, sens=False):
        seen["seeds"], seen["sens"] = seeds, sens
        lone = {"nom": _lone(120.0), **{f"s{k}": _lone(120.0 - k) for k in range(seeds)}}
        f = mm.din_skew_figures({k: lone[f"s{k}"] for k in range(seeds)}, lone["nom"])
        return {"din_lone_bit_frontend_ps": 120.0, **f, "din_cpu_frontend_s": 1.0, "din_cpu_seeds_s": 2.0}, lone
    monkeypatch.setattr(mm, "run_din", fake_din)
    monkeypatch.setattr(mm, "run_dac", lambda *a, **k: pytest.fail("the DAC part ran"))
    monkeypatch.setattr(mm, "run_ring", lambda *a, **k: pytest.fail("the ring part ran"))
    rc = mm.main(["--corner", "tt", "--folder", str(tmp_path), "--din-only", "--din-seeds", "5", "--jobs", "1"])
    out, err = capsys.readouterr()
    got = dict(l.split(" = ") for l in out.splitlines() if " = " in l and not l.startswith("#"))
    assert rc == 0 and seen == {"seeds": 5, "sens": False}
    assert float(got["din_skew_sigma_ps"]) == pytest.approx(np.std([120, 119, 118, 117, 116], ddof=1), abs=1e-4)
    assert got["din_skew_worst_seed"] == "4" and "idac_dnl_min_lsb" not in got

    def failing(*a, **k):
        raise mm.MismatchError("copy s3: no lone bit in the window")
    monkeypatch.setattr(mm, "run_din", failing)
    rc = mm.main(["--corner", "tt", "--folder", str(tmp_path), "--din-only", "--jobs", "1"])
    out, err = capsys.readouterr()
    assert rc == 1 and "din_skew_sigma_ps" not in out and "no lone bit" in err
    assert mm.main(["--corner", "tt", "--folder", str(tmp_path), "--din-only", "--dac-only"]) == 1
    assert mm.main(["--corner", "tt", "--folder", str(tmp_path), "--din-only", "--din-seeds", "1"]) == 1


def test_mean_supply_is_the_time_average_of_the_source_s_delivered_current():
    t = np.linspace(0, 2e-9, 2001)
    i = -(100e-6 + 50e-6 * (t > 1e-9))             # ngspice: a source delivering I reads -I
    assert mm.mean_supply(t, i, 0.5e-9, 1.5e-9) == pytest.approx(125e-6, rel=1e-3)
    assert mm.mean_supply(t, i, 0.0, 0.9e-9) == pytest.approx(100e-6, rel=1e-9)
    with pytest.raises(mm.MismatchError):
        mm.mean_supply(t, None, 0.0, 1e-9)
    with pytest.raises(mm.MismatchError):
        mm.mean_supply(t, i, 1e-9, 3e-9)
