"""Known answers for the sampler bench's offset search (skacq.sampler), no simulation."""
import math

import numpy as np
import pytest

from skacq import ROOT
from skacq import sampler as sm

RES = sm.RESOLUTION_V


def threshold_decide(th):
    """A synthetic sampler bank: decision 1 when the input is above each threshold (V)."""
    th = np.atleast_1d(np.asarray(th, dtype=float))
    calls = []

    def decide(vd):
        calls.append(vd.copy())
        return (vd > th).astype(int)
    decide.calls = calls
    return decide


# ---- bisection -------------------------------------------------------------------------------

def test_bisection_finds_a_known_threshold_to_the_resolution():
    th = 0.023456
    r = sm.bisect(threshold_decide(th), 1)
    assert abs(r.offsets[0] - th) <= RES / 2
    assert r.hi[0] - r.lo[0] <= RES * (1 + 1e-9)   # 256 mV / 2**11 in floating point
    assert r.lo[0] <= th <= r.hi[0]
    # tight enough that a factor of 2 or a sign slip can't pass
    assert abs(r.offsets[0] - th / 2) > 10 * RES and abs(r.offsets[0] + th) > 10 * RES


def test_bisection_of_many_seeds_at_once_keeps_each_threshold_and_its_sign():
    th = np.array([-0.0371, 0.0, 0.0052, -0.0599, 0.0611])
    d = threshold_decide(th)
    r = sm.bisect(d, th.size)
    assert np.all(np.abs(r.offsets - th) <= RES / 2)
    assert r.steps == sm.steps_needed() == 11 == len(d.calls)
    assert not r.flipped.any()


def test_steps_bring_the_bounds_to_the_resolution():
    n = sm.steps_needed((-0.1, 0.1), 1e-4)
    assert 0.2 / 2 ** n <= 1e-4 < 0.2 / 2 ** (n - 1)
    assert sm.steps_needed((-0.1, 0.1), 0.05e-3) == 12
    # the bench's bounds: 256 mV halved 11 times is 0.125 mV
    assert sm.steps_needed(sm.OFFSET_BOUNDS_V, sm.RESOLUTION_V) == 11


def test_a_decision_that_flips_closes_the_bracket_on_that_input():
    th = np.array([0.0123, -0.0456])

    def decide(vd):
        return np.where(np.abs(vd - th) < 0.002, sm.FLIP, (vd > th).astype(int))
    r = sm.bisect(decide, 2)
    assert r.flipped.all()
    assert np.all(np.abs(r.offsets - th) < 0.002)
    assert np.all(r.lo == r.hi)


@pytest.mark.parametrize("th", [0.200, -0.200, 0.12799, -0.12799])
def test_a_threshold_outside_the_bounds_raises(th):
    with pytest.raises(sm.SamplerError, match="outside the bounds"):
        sm.bisect(threshold_decide([0.01, th]), 2)


def test_decisions_of_the_wrong_count_or_value_raise():
    with pytest.raises(sm.SamplerError, match="decisions for"):
        sm.bisect(lambda vd: np.ones(vd.size + 1, int), 3)
    with pytest.raises(sm.SamplerError, match="other than"):
        sm.bisect(lambda vd: np.full(vd.size, 2), 3)
    with pytest.raises(sm.SamplerError, match="other than"):
        sm.bisect(lambda vd: np.full(vd.size, np.nan), 3)
    with pytest.raises(sm.SamplerError):
        sm.bisect(lambda vd: vd > 0, 0)


# ---- decisions from waveforms ----------------------------------------------------------------

VDD = 0.7
T = 1 / sm.F_CK


def clock_wave(periods=4, high=0.5 * T, t0=30e-12, edge=6e-12):
    """A trapezoid clock: rising vdd/2 crossings at t0 + k T, high for `high` (s)."""
    t = np.arange(0, periods * T, 0.25e-12)
    ph = (t - t0) % T
    v = np.where(ph < high, VDD, 0.0)
    v = np.where(ph < edge / 2, VDD * (0.5 + ph / edge), v)
    v = np.where(ph > T - edge / 2, VDD * (0.5 - (T - ph) / edge), v)
    v = np.where((ph > high - edge / 2) & (ph < high + edge / 2), VDD * (0.5 - (ph - high) / edge), v)
    return t, v


def test_decision_of_a_steady_high_or_low_q():
    t, ck = clock_wave()
    assert sm.decide_from_wave(t, ck, np.full(t.size, 0.69), VDD) == 1
    assert sm.decide_from_wave(t, ck, np.full(t.size, 0.01), VDD) == 0


def test_decision_is_read_after_the_rising_edge_not_the_falling_one():
    # q is high only from 150 to 210 ps after each rising edge: read at 180 ps after the rise it
    # is high; read after the fall (125 ps later) it would be low
    t, ck = clock_wave(high=0.4 * T)
    ph = (t - 30e-12) % T
    q = np.where((ph > 150e-12) & (ph < 210e-12), VDD, 0.0)
    assert sm.decide_from_wave(t, ck, q, VDD) == 1
    assert sm.decide_from_wave(t, VDD - ck, q, VDD) == 0


def test_a_decision_that_changes_over_the_last_cycles_is_a_flip():
    t, ck = clock_wave(periods=5)
    q = np.where(t < 4 * T, 0.0, VDD)   # low on the early edges, high on the last one
    assert sm.decide_from_wave(t, ck, q, VDD) == sm.FLIP
    # the same change before the last two read edges is not a flip
    q2 = np.where(t < 1.5 * T, 0.0, VDD)
    assert sm.decide_from_wave(t, ck, q2, VDD) == 1


def test_an_unresolved_or_garbled_q_raises():
    t, ck = clock_wave()
    with pytest.raises(sm.SamplerError, match="unresolved"):
        sm.decide_from_wave(t, ck, np.full(t.size, 0.36), VDD)
    q = np.full(t.size, 0.69)
    q[100] = np.nan
    with pytest.raises(sm.SamplerError, match="NaN"):
        sm.decide_from_wave(t, ck, q, VDD)
    with pytest.raises(sm.SamplerError):
        sm.decide_from_wave(t, ck, np.array([]), VDD)
    with pytest.raises(sm.SamplerError):
        sm.decide_from_wave(t, ck, q[:-5], VDD)
    with pytest.raises(sm.SamplerError, match="clock edges"):
        sm.decide_from_wave(t, np.zeros(t.size), np.full(t.size, 0.69), VDD)


# ---- statistics ------------------------------------------------------------------------------

def test_statistics_of_known_offsets():
    s = sm.offset_stats([0.003, -0.004])
    assert s["offset_sigma_mv"] == pytest.approx(math.sqrt(12.5))
    assert s["offset_mean_mv"] == pytest.approx(-0.5)
    assert s["offset_std_mv"] == pytest.approx(math.sqrt(2 * 3.5 ** 2))
    assert s["samples"] == 2


def test_a_systematic_offset_counts_in_sigma_and_not_in_std():
    s = sm.offset_stats([0.005, 0.005, 0.005])
    assert s["offset_sigma_mv"] == pytest.approx(5.0)
    assert s["offset_std_mv"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vals,worst", [([0.003, -0.004], -4.0), ([-0.004, 0.003], -4.0),
                                        ([0.004, -0.003], 4.0), ([-0.003, 0.004], 4.0)])
def test_the_largest_offset_is_picked_by_magnitude_in_either_order(vals, worst):
    assert sm.offset_stats(vals)["offset_max_mv"] == pytest.approx(worst)


def test_garbled_offsets_raise():
    with pytest.raises(sm.SamplerError):
        sm.offset_stats([0.001, np.nan])
    with pytest.raises(sm.SamplerError):
        sm.offset_stats([0.001])
    with pytest.raises(sm.SamplerError):
        sm.offset_stats([])


# ---- the netlist and the mismatch law --------------------------------------------------------

SUB = """* a test cell
.subckt cell a b vdd vss
NA x a vss vss nmos_lvt nfin=4 l=20n   $ four fins
NB y b vss vss nmos_lvt
+ nfin=4 nf=2 l=20n
NC x y vdd vdd pmos_lvt NFIN=2 NF=2 M=3 l=20n
R1 x y 1k
C1 y vss 1f
.ends cell
"""


def test_fins_are_nfin_times_fingers_times_multiplier():
    body = sm.subckt_lines(SUB, "cell")
    assert sm.devices(body) == {"NA": 4, "NB": 8, "NC": 12}
    assert sm.device_fins("N1 a b c d nmos_lvt nfin=12 l=20n") == ("N1", 12)
    assert sm.device_fins("N1 a b c d nmos_lvt nfin=3 nf=2 m=2 l=20n") == ("N1", 12)


@pytest.mark.parametrize("line", ["N1 a b c d nmos_lvt l=20n", "N1 a b c d nmos_lvt nfin={w} l=20n",
                                  "N1 a b c d nmos_lvt nfin=4 nf=1.5 l=20n", "N1 a b c d nmos_lvt nfin=0",
                                  "N1 a b c d nmos_lvt nfin=4 m=x"])
def test_a_device_whose_size_cant_be_read_raises(line):
    with pytest.raises(sm.SeedError):
        sm.device_fins(line)


def test_the_law_uses_the_square_root_of_fins():
    devs = {"NA": 4, "NB": 16, "NC": 8}
    d = sm.draw_delvtrand(devs, 0.025, 7)
    z = np.random.default_rng([sm.SEED, 7]).standard_normal(3)
    assert d["NA"] == pytest.approx(z[0] * 0.025 / 2)
    assert d["NB"] == pytest.approx(z[1] * 0.025 / 4)
    assert d["NC"] == pytest.approx(z[2] * 0.025 / math.sqrt(8))
    # over many seeds a 12-fin device's shift has sigma 25 mV / sqrt(12) = 7.22 mV (a 2x error in
    # fins would read 5.10 or 10.2 mV)
    x = np.array([sm.draw_delvtrand({"N": 12}, 0.025, k)["N"] for k in range(4000)])
    assert x.std() == pytest.approx(0.025 / math.sqrt(12), rel=0.05)
    # a seed's draw does not depend on the others
    assert sm.draw_delvtrand(devs, 0.025, 7) == d


def test_the_law_reads_fins_through_nf_and_m():
    body = sm.subckt_lines(SUB, "cell")
    d = sm.draw_delvtrand(sm.devices(body), 0.025, 3)
    z = np.random.default_rng([sm.SEED, 3]).standard_normal(3)
    assert d["NB"] == pytest.approx(z[1] * 0.025 / math.sqrt(8))
    assert d["NC"] == pytest.approx(z[2] * 0.025 / math.sqrt(12))


def test_the_project_sampler_parses_and_every_device_is_sized():
    body = sm.subckt_lines((ROOT / "spice" / "sampler.sp").read_text(), "sampler")
    devs = sm.devices(body)
    assert {"NT", "N1", "N2", "N3", "N4", "NP3", "NP4"} <= set(devs)
    assert devs["N1"] == devs["N2"] and devs["N3"] == devs["N4"] and devs["NP3"] == devs["NP4"]
    assert len(devs) == sum(1 for l in body if l[0] in "Nn")


def test_a_seed_copy_puts_delvtrand_on_every_device():
    body = sm.subckt_lines(SUB, "cell")
    txt = sm.seed_copy(body, "cell_s0", {"NA": 0.001, "NB": -0.002, "NC": 0.0})
    lines = txt.splitlines()
    assert lines[0].split()[:2] == [".subckt", "cell_s0"] and lines[-1] == ".ends cell_s0"
    dev = [l for l in lines if l.startswith("N")]
    assert len(dev) == 3 and all("delvtrand=" in l for l in dev)
    assert "delvtrand=-2.000000e-03" in dev[1] and "nf=2" in dev[1]
    with pytest.raises(sm.SeedError):
        sm.seed_copy(body, "x", {"NA": 0.001})
    with pytest.raises(sm.SeedError):
        sm.seed_copy(sm.subckt_lines(SUB.replace("l=20n   $", "l=20n delvtrand=0.01 $"), "cell"), "x",
                     {"NA": 0.0, "NB": 0.0, "NC": 0.0})


def test_a_missing_or_hiding_subcircuit_raises():
    with pytest.raises(sm.SeedError, match="found 0"):
        sm.subckt_lines(SUB, "sampler")
    with pytest.raises(sm.SeedError, match="instance"):
        sm.subckt_lines(SUB.replace("R1 x y 1k", "X1 x y inv"), "cell")
    with pytest.raises(sm.SeedError, match="no .ends"):
        sm.subckt_lines(SUB.replace(".ends cell", ""), "cell")
    with pytest.raises(sm.SeedError, match="element"):
        sm.devices(sm.subckt_lines(SUB.replace("R1 x y 1k", "Bx x 0 v=1"), "cell"))


# ---- the ctle's output impedance and the sensitivity shares ----------------------------------

def impedance_log(r, c):
    lines = []
    for tag, f in (("zr", sm.AC_F_R_HZ), ("zc", sm.AC_F_C_HZ)):
        z = 1 / (1 / r + 2j * math.pi * f * c)
        lines += [f"{tag}_re = {z.real:.9e}", f"{tag}_im = {z.imag:.9e}"]
    return "\n".join(lines) + "\n"


def test_the_ctle_output_r_and_c_are_read_back():
    r, c = sm.load_from_log(impedance_log(760.0, 25e-15))
    assert r == pytest.approx(760.0, rel=1e-6) and c == pytest.approx(25e-15, rel=1e-6)
    r2, c2 = sm.load_from_log(impedance_log(380.0, 50e-15))
    assert r2 == pytest.approx(380.0, rel=1e-6) and c2 == pytest.approx(50e-15, rel=1e-6)
    with pytest.raises(sm.SamplerError, match="not printed"):
        sm.load_from_log(impedance_log(760.0, 25e-15).replace("zc_im", "zc_xx"))
    with pytest.raises(sm.SamplerError, match="not physical"):
        sm.load_from_log(impedance_log(760.0, -25e-15))


def test_sensitivity_shares_of_a_known_sampler():
    devs = {"N1": 12, "N2": 12, "N3": 6}
    dv = 0.01
    # offset per V of threshold shift: -1 (N1), +1 (N2), +0.5 (N3); nominal offset 0.2 mV
    off0 = 0.0002
    offs = {"N1": off0 - dv, "N2": off0 + dv, "N3": off0 + 0.5 * dv}
    sh = sm.sensitivity_shares(off0, offs, dv, devs, 0.025)
    assert sh["N1"]["sens"] == pytest.approx(-1) and sh["N3"]["sens"] == pytest.approx(0.5)
    assert sh["N1"]["sigma_v"] == pytest.approx(0.025 / math.sqrt(12))
    assert sh["N3"]["sigma_v"] == pytest.approx(0.5 * 0.025 / math.sqrt(6))
    tot = 2 * 0.025 ** 2 / 12 + 0.25 * 0.025 ** 2 / 6
    assert sh["N3"]["share"] == pytest.approx(0.25 * 0.025 ** 2 / 6 / tot)
    assert sum(d["share"] for d in sh.values()) == pytest.approx(1)
    with pytest.raises(sm.SamplerError):
        sm.sensitivity_shares(off0, {"N1": 0.0}, dv, devs, 0.025)
    with pytest.raises(sm.SamplerError):
        sm.sensitivity_shares(float("nan"), offs, dv, devs, 0.025)


# ---- the bench clock -------------------------------------------------------------------------

def pulse_wave(spec, t_stop=1e-9, dt=0.05e-12):
    """The waveform of an ngspice pulse(V1 V2 TD TR TF PW PER) string, sampled every dt (s)."""
    w = spec[spec.index("(") + 1:spec.index(")")].split()
    v1, v2, td, tr, tf, pw, per = (float(x) for x in w)
    t = np.arange(0, t_stop, dt)
    ph = np.where(t < td, -1.0, (t - td) % per)
    v = np.full(t.size, v1)
    v = np.where((ph >= 0) & (ph < tr), v1 + (v2 - v1) * ph / tr, v)
    v = np.where((ph >= tr) & (ph < tr + pw), v2, v)
    v = np.where((ph >= tr + pw) & (ph < tr + pw + tf), v2 - (v2 - v1) * (ph - tr - pw) / tf, v)
    return t, v


def test_the_clock_pulse_has_its_period_duty_first_edge_and_ramps():
    spec = sm.clock_pulse(0.7, (2e-12, 6e-12), 4e9, 20e-12)
    t, v = pulse_wave(spec)
    rise = sm.rising_edges(t, v, 0.35)
    fall = sm.rising_edges(t, 0.7 - v, 0.35)
    assert rise[0] == pytest.approx(20e-12, abs=0.05e-12)
    assert np.diff(rise) == pytest.approx(np.full(rise.size - 1, 250e-12), abs=0.05e-12)
    # 50 % duty at vdd/2 with unequal ramps: high 125 ps from each rise to the next fall
    assert fall[0] - rise[0] == pytest.approx(125e-12, abs=0.05e-12)
    # 20-80 % of a linear ramp is 0.6 of it: 1.2 ps rising, 3.6 ps falling (not swapped)
    tr, tf = sm.edge_times(t, v, 0.7)
    assert tr == pytest.approx(1.2e-12, rel=0.01) and tf == pytest.approx(3.6e-12, rel=0.01)
    tr9, tf9 = sm.edge_times(t, v, 0.7, 0.1, 0.9)
    assert tr9 == pytest.approx(1.6e-12, rel=0.01) and tf9 == pytest.approx(4.8e-12, rel=0.01)


def test_the_edge_times_of_an_rc_edge_are_its_time_constant_times_ln4():
    tau_r, tau_f = 3e-12, 6e-12
    t = np.arange(0, 1e-9, 0.05e-12)
    ph = t % 250e-12
    v = np.where(ph < 125e-12, 0.7 * (1 - np.exp(-ph / tau_r)), 0.7 * np.exp(-(ph - 125e-12) / tau_f))
    tr, tf = sm.edge_times(t, v, 0.7)
    assert tr == pytest.approx(math.log(4) * tau_r, rel=0.01)
    assert tf == pytest.approx(math.log(4) * tau_f, rel=0.01)


def test_garbled_clocks_and_pulses_raise():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(sm.SamplerError, match="no whole"):
        sm.edge_times(t, np.zeros(t.size), 0.7)
    v = np.full(t.size, 0.7)
    v[t > 0.5e-9] = 0.0       # one fall, no rise
    with pytest.raises(sm.SamplerError, match="no whole rising"):
        sm.edge_times(t, v, 0.7)
    v = np.sin(2 * np.pi * 4e9 * t)
    v[10] = np.nan
    with pytest.raises(sm.SamplerError, match="NaN"):
        sm.edge_times(t, v, 0.7)
    with pytest.raises(sm.SamplerError):
        sm.edge_times(t, v[:-3], 0.7)
    with pytest.raises(sm.SamplerError, match="fit"):
        sm.clock_pulse(0.7, (130e-12, 130e-12))
    with pytest.raises(sm.SamplerError):
        sm.clock_pulse(0.7, (0.0, 2e-12))
    with pytest.raises(sm.SamplerError, match="before"):
        sm.clock_pulse(0.7, (2e-12, 2e-12), 4e9, 0.5e-12)


def test_clock_edges_are_checked_against_clk_bufs_as_measured():
    tr, tf = 7.8e-12, 7.6e-12
    sm.check_clock_edges(tr * 1.1, tf * 0.9, (tr, tf))
    with pytest.raises(sm.SamplerError, match="rise"):
        sm.check_clock_edges(tr * 1.2, tf, (tr, tf))
    with pytest.raises(sm.SamplerError, match="fall"):
        sm.check_clock_edges(tr, tf * 0.8, (tr, tf))
    # a swapped pair fails where rise and fall differ by more than the bound, in both orders
    with pytest.raises(sm.SamplerError):
        sm.check_clock_edges(5e-12, 8e-12, (8e-12, 5e-12))
    with pytest.raises(sm.SamplerError):
        sm.check_clock_edges(8e-12, 5e-12, (5e-12, 8e-12))
    with pytest.raises(sm.SamplerError):
        sm.check_clock_edges(float("nan"), tf, (tr, tf))
    with pytest.raises(sm.SamplerError, match="positive"):
        sm.check_clock_edges(tr, tf, (0.0, tf))
    with pytest.raises(sm.SamplerError, match="corner"):
        sm.clock_corner("nokit")


def test_the_clk_buf_reference_is_a_real_clk_buf_on_a_real_sampler_pin(monkeypatch):
    monkeypatch.setattr(sm.spice, "header", lambda corner=None: "* header\n")
    monkeypatch.setattr(sm.spice, "corner_vdd", lambda corner=None: 0.7)
    monkeypatch.setattr(sm.spice, "netlist_lines", lambda cells: "* cells " + " ".join(cells) + "\n")
    load = sm.Load(r_ohm=750.0, c_f=24e-15, cm_v=0.48)
    lines = sm.clk_buf_edge_deck("tt", load).splitlines()
    assert "* cells sampler clk_buf" in lines
    assert "Xbi p1p p1n cki vdd 0 clk_buf" in lines and "Xs inp inn cki q qb vdd 0 sampler" in lines
    assert f"Cl_cki cki 0 {sm.CLOCK_REST_F:g}" in lines
    assert any(l.startswith("Rsp1p ") for l in lines)                # the phase behind a resistor
    netlist = lines[:lines.index(".control")]
    assert not any(l.split()[0][0].upper() in "EGFHB" for l in netlist if l and not l.startswith(("*", ".", "+")))
    assert any(l.startswith(".tran") and f"{sm.CLOCK_REF_S:.6g}" in l for l in lines)


def test_a_run_ends_after_the_last_read():
    assert sm.run_stop_s() == pytest.approx(20e-12 + 2 * 250e-12 + 180e-12 + 10e-12)
    t, ck = pulse_wave(sm.clock_pulse(0.7, sm.CLOCK_RAMP_S["tt"]), t_stop=sm.run_stop_s())
    q = np.full(t.size, 0.69)
    assert sm.decide_from_wave(t, ck, q, 0.7) == 1
    with pytest.raises(sm.SamplerError):
        sm.run_stop_s(sm.N_READ)


def test_the_offset_deck_drives_each_clock_through_its_own_resistor(monkeypatch):
    monkeypatch.setattr(sm.spice, "header", lambda corner=None: "* header\n")
    monkeypatch.setattr(sm.spice, "corner_vdd", lambda corner=None: 0.7)
    monkeypatch.setattr(sm.spice, "netlist_lines", lambda cells: "* cells " + " ".join(cells) + "\n")
    load = sm.Load(r_ohm=750.0, c_f=24e-15, cm_v=0.48)
    deck = sm.offset_deck("ff", [], {"a": "sa", "b": "sb"}, {"a": 0.001, "b": -0.002}, load, "w.txt")
    lines = deck.splitlines()
    assert "clk_buf" not in " ".join(l for l in lines if not l.startswith("*"))
    assert [l for l in lines if l.startswith("Vclk")] == [f"Vclk ck_s 0 {sm.clock_pulse(0.7, sm.CLOCK_RAMP_S['ff'])}"]
    assert "Rck_a ck_s ck_a 300" in lines and "Rck_b ck_s ck_b 300" in lines
    assert f"Cck_a ck_a 0 {sm.CLOCK_REST_F:g}" in lines
    assert "Xs_b inp_b inn_b ck_b q_b qb_b vdd 0 sb" in lines
    assert "Vip_b inp_b_s 0 0.479000000" in lines and "Vin_b inn_b_s 0 0.481000000" in lines
    assert any(l.startswith(".tran 0.5p 7.1e-10 ") for l in lines)
    with pytest.raises(sm.SamplerError, match="corner"):
        sm.offset_deck("nokit", [], {"a": "sa"}, {"a": 0.0}, load, "w.txt")
