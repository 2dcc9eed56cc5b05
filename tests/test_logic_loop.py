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
