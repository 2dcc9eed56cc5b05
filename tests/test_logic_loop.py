"""The cocotb loop around the link model (skacq.loop): its helpers, the Icarus reset test with a
negative control, and a short closed-loop run whose trace must show the logic's outputs reaching
the model. Runs on skacq.link.placeholder_params() (typed-in figures for tests only)."""
import shutil

import numpy as np
import pytest

from skacq import link, loop
from skacq import ROOT


def test_sj_zero_within_finds_the_zeros_at_half_periods():
    assert loop.sj_zero_within(5e6, 199.5e-9, 1e-9)            # zero at 200 ns
    assert not loop.sj_zero_within(5e6, 150e-9, 2e-9)          # next zero at 200 ns
    assert loop.sj_zero_within(5e6, 99.0e-9, 2e-9)             # zero at 100 ns (half a period)
    assert not loop.sj_zero_within(5e6, 100.1e-9, 2e-9)        # just past it
    assert loop.sj_zero_within(0.0, 123e-9, 1e-12)             # no sinusoid


@pytest.mark.parametrize("case", [
    "not a dict",
    dict(words=10, tx={}, seed=1),
    dict(name="a", words=0, tx={}, seed=1),
    dict(name="a", words=10, tx={}, seed=1, events=[{"at": 3, "do": "explode"}]),
    dict(name="a", words=10, tx={}, seed=1, events=[{"do": "reset", "words": 2}]),
])
def test_a_garbled_case_is_refused(case):
    with pytest.raises(loop.LoopError):
        loop.check_case(case)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    return loop.build(folder / "build"), folder


def test_the_reset_test_finds_no_unknown_output_and_never_band_3(built):
    b, folder = built
    assert loop.reset_test(b, folder / "reset") == {"unknown_outputs": 0, "band_3": 0}


def test_the_reset_test_counts_an_output_left_without_a_reset_value(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = (rtl / "cdr_ctrl.sv").read_text()
    reset_line = "            warm_code   <= 8'd0;\n            topped      <= 2'd0;\n"
    assert reset_line in top
    (rtl / "cdr_ctrl.sv").write_text(top.replace(reset_line, "            topped      <= 2'd0;\n", 1))
    b = loop.build(tmp_path / "build", rtl=rtl)
    assert loop.reset_test(b, tmp_path / "reset")["unknown_outputs"] > 0


def test_the_reset_test_counts_band_3_passed_through_from_init_band(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = (rtl / "cdr_ctrl.sv").read_text()
    clamp = "warm_band <= (warm && init_band <= BAND_TOP) ? init_band : BAND_TOP;"
    assert clamp in top
    (rtl / "cdr_ctrl.sv").write_text(top.replace(clamp, "warm_band <= warm ? init_band : BAND_TOP;", 1))
    b = loop.build(tmp_path / "build", rtl=rtl)
    got = loop.reset_test(b, tmp_path / "reset")
    assert got["band_3"] > 0 and got["unknown_outputs"] == 0


def test_a_short_run_hands_the_logic_outputs_to_the_model(built):
    b, folder = built
    p = link.placeholder_params()
    case = dict(name="warm", words=60, warm=1, init_band=2, init_code=17, seed=3,
                tx=dict(pattern="prbs7", ppm=0.0))
    tr = loop.run_cases(b, folder / "run", p, [case])["warm"]
    assert set(loop.TRACE_FIELDS) <= set(tr) and all(len(tr[k]) == 60 for k in loop.TRACE_FIELDS)
    assert tr["band"][0] == 2 and tr["code"][0] == 17 and sum(tr["unknown"]) == 0
    code, band, f = np.array(tr["code"]), np.array(tr["band"]), np.array(tr["f_ck_hz"])
    # the model runs each period with the outputs read two words earlier (skacq.link: latency)
    for k in range(2, 60):
        assert f[k] == pytest.approx(p.f_hz[band[k - 2], code[k - 2]])
    assert np.all(np.array(tr["fd_en"])[5:] == 1)             # the warm start runs the detector
    assert tr["f_data_hz"][0] == pytest.approx(4e9)


def test_a_case_name_given_twice_is_refused(built):
    b, folder = built
    c = dict(name="x", words=5, tx={}, seed=1)
    with pytest.raises(loop.LoopError, match="repeat"):
        loop.run_cases(b, folder / "twice", link.placeholder_params(), [c, dict(c)])


def test_a_start_at_a_code_with_no_regular_clock_ends_there_unlocked_with_no_crash(built):
    """The logic starts warm at band 2 code 17, under 4 GHz, and steps the code up into codes 20 to
    39, which have no regular clock: the model stops at the first period there, the rest of the case
    is recorded with lock 0 and no data, and the start is judged unlocked."""
    from skacq import acquire
    b, folder = built
    reg = np.ones((3, 256), bool)
    reg[2, 20:40] = False
    p = link.placeholder_params()
    p = link.LinkParams(**{**vars(p), "f_regular": reg})
    case = dict(name="stall", words=400, warm=1, init_band=2, init_code=17, seed=3, tx=dict(pattern="prbs7"))
    tr = loop.run_cases(b, folder / "stall", p, [case])["stall"]
    assert all(len(tr[k]) == 400 for k in loop.TRACE_FIELDS)
    k, band, code = acquire.stall_of(tr)
    assert k > 0 and band == 2 and 20 <= code < 40
    assert tr["no_clock"] == [0] * k + [1] * (400 - k)
    assert sum(tr["bits_compared"][k:]) == 0 and set(tr["lock"][k:]) == {0} and sum(tr["bits_compared"][:k]) > 0
    assert np.all(np.diff(tr["t_s"]) > 0)
    v = acquire.judge_lock(tr)
    assert not v.locked and not v.held and not v.false_lock
    assert acquire.lock_figures([v])["unlocked_starts"] == 1


def test_training_on_a_ring_with_no_clock_where_it_starts_fails_as_no_lock(tmp_path):
    from skacq import acquire
    reg = np.ones((3, 256), bool)
    reg[2] = False                                             # band 2, where the band selection starts
    p = link.LinkParams(**{**vars(link.placeholder_params()), "f_regular": reg})
    with pytest.raises(acquire.TrainingNoLock, match="band 2 code 0 has no regular clock") as e:
        acquire.train(p, tmp_path, words=40)
    assert e.value.stall == (0, 2, 0) and not e.value.verdict.locked


def test_cases_split_over_processes_give_the_traces_of_one_process(built):
    """Each case resets the logic and has its own seeds, so a case's trace does not depend on the
    cases run before it in its process: the split run (skacq.acquire.run_split) must give the one
    run's traces, a start at another rate among them."""
    from skacq import acquire
    b, folder = built
    p = link.placeholder_params()
    cases = [dict(name="w8", words=120, warm=1, init_band=2, init_code=40, seed=5,
                  tx=dict(pattern="prbs31", ppm=300.0, phase_ui=0.3)),
             dict(name="c4", words=90, warm=0, seed=6, tx=dict(pattern="prbs31", ui_s=link.ui_of_rate(4.0), seed=77)),
             dict(name="w6", words=100, warm=1, init_band=1, init_code=200, seed=7,
                  tx=dict(pattern="prbs7", ui_s=link.ui_of_rate(6.0), phase_ui=0.6))]
    one = loop.run_cases(b, folder / "one", p, cases)
    split = acquire.run_split(b, folder / "split", p, cases, 3)
    assert (folder / "split" / "run2" / "traces.json").exists()
    for c in cases:
        a, s = dict(one[c["name"]]), dict(split[c["name"]])
        a.pop("cpu_s"), s.pop("cpu_s")
        assert a == s, c["name"]
    assert split["c4"]["f_data_hz"][0] == pytest.approx(2e9) and split["w6"]["f_data_hz"][0] == pytest.approx(3e9)


def test_a_case_runs_on_the_parameters_it_names_and_an_unnamed_one_on_the_bench_params(built):
    """The model bench's rates: a case that names parameters (its rate's own pulse) runs on them; the
    ring table is told apart here (1 % up), so each word's f_ck_hz shows which parameters ran."""
    import dataclasses
    b, folder = built
    p = link.placeholder_params()
    q = dataclasses.replace(p, f_hz=p.f_hz * 1.01)
    base = dict(words=20, warm=1, init_band=2, init_code=17, seed=3, tx=dict(pattern="prbs7", ppm=0.0))
    got = loop.run_cases(b, folder / "named", p, [dict(base, name="plain"), dict(base, name="named", params="5")],
                         rate_params={"5": q})
    for name, table in (("plain", p.f_hz), ("named", q.f_hz)):
        tr = got[name]
        for k in range(2, 20):
            assert tr["f_ck_hz"][k] == pytest.approx(table[tr["band"][k - 2], tr["code"][k - 2]], rel=1e-9)
    with pytest.raises(loop.LoopError, match="not given"):
        loop.run_cases(b, folder / "unnamed", p, [dict(base, name="x", params="6")], rate_params={"5": q})
    with pytest.raises(loop.LoopError, match="not given"):
        loop.run_cases(b, folder / "none", p, [dict(base, name="x", params="5")])


def _parking_table():
    """placeholder_params with band 1 drawn for a parked clock: codes 0 to 47 at a cki period 1 %
    longer than 3 UI of 8 Gb/s (the up flags come at once), code 48 at exactly 3 UI (the data's
    edges stand still against the clock), codes 49 to 255 from 2700 ppm above that (one LSB, as at
    band 1's code 48 at ss 100 C) to the band's top."""
    p = link.placeholder_params()
    f = p.f_hz.copy()
    f_park = 4e9 / 1.5
    f[1, :48] = f_park * 0.99
    f[1, 48] = f_park
    f[1, 49:] = np.linspace(f_park * 1.0027, 3.55e9, 207)
    return link.LinkParams(**{**vars(p), "f_hz": f})


PARK_CASE = dict(name="park", words=100, warm=1, init_band=1, init_code=0, seed=42,
                 tx=dict(pattern="prbs7", ppm=-300.0))
"""A start whose up flags take the code to 48 and whose clock then stands at a phase where no lone
bit fits fd_faster's windows (found among 96 seeds and ppm of this table with the nudge off; the
model's detector gives no up there for as long as the code stays)."""


def test_a_clock_parked_at_3_ui_is_nudged_and_its_up_flags_resume(built, tmp_path):
    """On the model, the design as written: the up flags take band 1 to code 48 (exactly 3 UI) and
    stop; after N_NUDGE = 16 quiet words the code shows 48 + K_F,nudge, the flags come again within 8
    words and
    the frequency loop climbs on past 56 with no hand-over at 48. Negative control, the same start
    with the nudge off (N_NUDGE = 0): the 32 quiet words at 48 hand over there, the phase loop
    starting at 40 (K_F,up under 48), the clock a third slow."""
    b, folder = built
    p = _parking_table()
    off = loop.build(tmp_path / "off", parameters={"N_NUDGE": 0})
    for name, build in (("on", b), ("off", off)):
        tr = loop.run_cases(build, folder / f"park_{name}", p, [PARK_CASE])["park"]
        st, code = tr["state"], tr["code"]
        at48 = [k for k in range(100) if st[k] == 3 and code[k] == 48]
        assert len(at48) >= 16, (name, list(zip(st, code)))            # parked at 48
        sweep = next((k for k in range(100) if st[k] == 4), None)
        if name == "off":
            assert sweep is not None and code[sweep] == 40, (name, list(zip(st, code)))
            assert all(c <= 48 for s, c in zip(st[:sweep], code[:sweep]) if s == 3), list(zip(st, code))
            assert sweep - at48[-1] == 1 and len(at48) >= 32, (sweep, at48)
        else:
            from skacq import acquire
            nudge = acquire.rtl_parameter("KF_NUDGE") // 2 ** acquire.rtl_parameter("FB")
            k49 = next(k for k in range(100) if st[k] == 3 and code[k] == 48 + nudge)
            assert k49 - at48[0] == 16, (k49, at48)                     # the nudge after 16 quiet words
            k_up = next(k for k in range(k49, 100) if tr["fd_up"][k])
            assert k_up - k49 <= 8, (k49, k_up)                         # the flags answer it
            first_sweep = sweep if sweep is not None else 100
            assert max(c for s, c in zip(st[:first_sweep], code[:first_sweep]) if s == 3) >= 56
            assert sweep is None or code[sweep] > 48, (sweep, list(zip(st, code)))
