"""Each module of rtl/ alone in Icarus under cocotb, driven by hand-made flag and vote sequences.

The pytest functions (test_*) build one module with small parameters and run the cocotb tests of
this same file (cocotb_*) against it; a cocotb test that fails fails its pytest function.
"""
from __future__ import annotations

import sys
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from skacq import ROOT, acquire

RTL = ROOT / "rtl"
HERE = Path(__file__).resolve().parent


def _run(tmp_path: Path, top: str, parameters: dict, test: str, sources=None) -> None:
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[RTL / f for f in sources] if sources else [RTL / f"{top}.sv"], hdl_toplevel=top, build_dir=tmp_path / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), parameters=parameters, always=True,
                 log_file=tmp_path / "build.log")
    xml = tmp_path / "results.xml"
    if str(HERE) not in sys.path:          # the runner hands sys.path to the simulator's Python
        sys.path.insert(0, str(HERE))
    runner.test(test_module="test_logic_rtl", hdl_toplevel=top, hdl_toplevel_lang="verilog",
                build_dir=tmp_path / "sim_build", test_dir=tmp_path, testcase=test,
                results_xml=str(xml), log_file=tmp_path / "test.log")
    text = xml.read_text()
    assert "<testcase" in text, f"no result: {tmp_path / 'test.log'}"
    assert "<failure" not in text and "<error" not in text, (tmp_path / "test.log").read_text()[-3000:]


async def _start(dut, inputs: dict) -> None:
    Clock(dut.clk, 2, unit="ns").start()
    for k, v in inputs.items():
        getattr(dut, k).value = v
    dut.rst_n.value = 0
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def _cycle(dut, **inputs) -> None:
    """Apply inputs after the falling edge, clock once, wait until the outputs are settled."""
    await FallingEdge(dut.clk)
    for k, v in inputs.items():
        getattr(dut, k).value = v
    await RisingEdge(dut.clk)
    await ReadOnly()


def _s(handle, bits: int) -> int:
    """A two's complement value of a handle."""
    x = int(handle.value)
    return x - (1 << bits) if x >> (bits - 1) else x


# ------------------------------------------------------------------------------------------
# band_select (N_BAND = 5, three bands: 0 the lowest, 2 the top)

BS_IN = dict(start=0, start_warm=0, warm_above=0, warm_band=0, warm_code=0, fd_up=0, sat_up=0, sat_dn=0, quiet_top=0, wrap=0)


def _bs(dut):
    """(selecting, band, preset, preset_code, fail) as the module shows them."""
    return (int(dut.selecting.value), int(dut.band.value), int(dut.preset.value), int(dut.preset_code.value),
            int(dut.fail.value))


@cocotb.test()
async def cocotb_band_select_up_within_the_window_keeps_band_2_at_code_0(dut):
    """Reset shows band 2; a start presets band 2 code 0 and selects; a second up in the window
    (N_UP_BAND = 2) keeps band 2 with no further preset, the first alone does not."""
    await _start(dut, BS_IN)
    assert int(dut.band.value) == 2 and int(dut.fail.value) == 0 and int(dut.selecting.value) == 0
    await _cycle(dut, start=1)
    assert _bs(dut) == (1, 2, 1, 0, 0)
    await _cycle(dut, start=0)
    assert int(dut.preset.value) == 0
    for _ in range(2):
        await _cycle(dut)
        assert int(dut.selecting.value) == 1
    await _cycle(dut, fd_up=1)
    assert _bs(dut)[:3] == (1, 2, 0)
    await _cycle(dut, fd_up=1)
    assert _bs(dut)[:3] == (0, 2, 0)
    for _ in range(12):
        await _cycle(dut, fd_up=0)
        assert int(dut.band.value) == 2 and int(dut.preset.value) == 0


@cocotb.test()
async def cocotb_band_select_walks_down_the_bottoms_and_keeps_band_0_at_code_0(dut):
    """No up at band 2's bottom in N_BAND = 5 words: band 1 code 0 and the same wait; none there
    either: band 0 code 0, kept (selecting ends), no failure."""
    await _start(dut, BS_IN)
    await _cycle(dut, start=1)
    await _cycle(dut, start=0)
    seen = []
    for _ in range(14):
        await _cycle(dut)
        seen.append(_bs(dut))
    # the start word's edge and four more at band 2, then band 1 code 0 with a preset, five words
    # there, then band 0 code 0 with a preset and the selection done
    assert seen[:3] == [(1, 2, 0, 0, 0)] * 3, seen
    assert seen[3] == (1, 1, 1, 0, 0), seen
    assert seen[4:8] == [(1, 1, 0, 0, 0)] * 4, seen
    assert seen[8] == (0, 0, 1, 0, 0), seen
    assert seen[9:] == [(0, 0, 0, 0, 0)] * 5, seen


@cocotb.test()
async def cocotb_band_select_an_up_at_band_1s_bottom_keeps_band_1(dut):
    """One up at band 2's bottom (too few: it moves on to band 1 at the window's end), two at
    band 1's: band 1 is kept, band 0 never shown."""
    await _start(dut, BS_IN)
    await _cycle(dut, start=1)
    await _cycle(dut, start=0)
    await _cycle(dut, fd_up=1)
    for _ in range(3):
        await _cycle(dut, fd_up=0)
    assert _bs(dut)[:3] == (1, 1, 1)
    await _cycle(dut, fd_up=1)
    assert _bs(dut)[:3] == (1, 1, 0)
    await _cycle(dut, fd_up=0)
    await _cycle(dut, fd_up=1)
    assert _bs(dut)[:3] == (0, 1, 0)
    for _ in range(12):
        await _cycle(dut, fd_up=0)
        assert _bs(dut)[:3] == (0, 1, 0)


@cocotb.test()
async def cocotb_band_select_moves_up_twice_then_fails_at_the_top(dut):
    """From band 0: sat_up takes band 1 code 0, sat_up again band 2 code 0, and sat_up at band
    2's top fails (band held at 2)."""
    await _start(dut, BS_IN)
    await _cycle(dut, start_warm=1, warm_band=0, warm_code=255)
    await _cycle(dut, start_warm=0, sat_up=1)
    assert _bs(dut) == (0, 1, 1, 0, 0)
    await _cycle(dut, sat_up=0)
    await _cycle(dut, sat_up=1)
    assert _bs(dut) == (0, 2, 1, 0, 0)
    await _cycle(dut, sat_up=0)
    await _cycle(dut, sat_up=1)
    assert int(dut.fail.value) == 1 and int(dut.band.value) == 2 and int(dut.preset.value) == 0
    await _cycle(dut, sat_up=0)
    assert int(dut.fail.value) == 1
    await _cycle(dut, start=1)                   # a new start clears the failure
    assert int(dut.fail.value) == 0 and int(dut.band.value) == 2


@cocotb.test()
async def cocotb_band_select_moves_down_twice_then_fails_at_the_bottom(dut):
    """From band 2: sat_dn takes band 1 code 255, again band 0 code 255, and sat_dn at band 0's
    bottom fails."""
    await _start(dut, BS_IN)
    await _cycle(dut, start_warm=1, warm_band=2, warm_code=0)
    await _cycle(dut, start_warm=0, sat_dn=1)
    assert _bs(dut) == (0, 1, 1, 255, 0)
    await _cycle(dut, sat_dn=0)
    await _cycle(dut, sat_dn=1)
    assert _bs(dut) == (0, 0, 1, 255, 0)
    await _cycle(dut, sat_dn=0)
    await _cycle(dut, sat_dn=1)
    assert int(dut.fail.value) == 1 and int(dut.band.value) == 0


@cocotb.test()
async def cocotb_band_select_a_move_back_against_an_earlier_move_fails(dut):
    """Round in circles: from band 1, up to band 2 then sat_dn fails (no move back to band 1);
    from band 1, down to band 0 then sat_up fails."""
    await _start(dut, BS_IN)
    await _cycle(dut, start_warm=1, warm_band=1, warm_code=255)
    await _cycle(dut, start_warm=0, sat_up=1)
    assert _bs(dut) == (0, 2, 1, 0, 0)
    await _cycle(dut, sat_up=0)
    await _cycle(dut, sat_dn=1)
    assert int(dut.fail.value) == 1 and int(dut.band.value) == 2 and int(dut.preset.value) == 0
    await _cycle(dut, sat_dn=0, start_warm=1, warm_band=1, warm_code=0)   # a new acquisition
    assert int(dut.fail.value) == 0 and int(dut.band.value) == 1
    await _cycle(dut, start_warm=0, sat_dn=1)
    assert _bs(dut) == (0, 0, 1, 255, 0)
    await _cycle(dut, sat_dn=0)
    await _cycle(dut, sat_up=1)
    assert int(dut.fail.value) == 1 and int(dut.band.value) == 0


@cocotb.test()
async def cocotb_band_select_warm_start_takes_band_and_code_as_given_and_3_as_2(dut):
    """A warm start shows its band and code at once with a preset and no selection;
    warm_band 3 is shown as band 2; sat_dn at band 0 then fails."""
    await _start(dut, BS_IN)
    await _cycle(dut, start_warm=1, warm_band=1, warm_code=17)
    assert _bs(dut) == (0, 1, 1, 17, 0)
    await _cycle(dut, start_warm=1, warm_band=3, warm_code=99)
    assert _bs(dut) == (0, 2, 1, 99, 0)
    await _cycle(dut, start_warm=1, warm_band=0, warm_code=5)
    assert _bs(dut) == (0, 0, 1, 5, 0)
    await _cycle(dut, start_warm=0, sat_dn=1)     # bottom of band 0 pushing down: fail
    assert int(dut.fail.value) == 1


@cocotb.test()
async def cocotb_band_select_wrap_takes_the_band_above_without_a_preset_and_stops_at_2(dut):
    """wrap takes band 0 to 1 and 1 to 2 with no preset, and does nothing at band 2 (no
    failure either)."""
    await _start(dut, BS_IN)
    await _cycle(dut, start_warm=1, warm_band=0, warm_code=200)
    await _cycle(dut, start_warm=0)
    assert int(dut.band.value) == 0
    for want in (1, 2, 2):
        await _cycle(dut, wrap=1)
        assert _bs(dut)[1:3] == (want, 0) and int(dut.fail.value) == 0
        await _cycle(dut, wrap=0)


@cocotb.test()
async def cocotb_band_select_a_quiet_top_moves_up_while_it_can_and_never_fails(dut):
    """can_rise is 1 only while running below band 2 with no move down made; quiet_top then moves
    up as sat_up does (band b+1 code 0); at band 2, or after a move down, it does nothing, and it
    never fails."""
    await _start(dut, BS_IN)
    assert int(dut.can_rise.value) == 0                           # not running after reset
    await _cycle(dut, start_warm=1, warm_band=0, warm_code=255)
    assert int(dut.can_rise.value) == 1
    await _cycle(dut, start_warm=0, quiet_top=1)
    assert _bs(dut) == (0, 1, 1, 0, 0)
    await _cycle(dut, quiet_top=0)
    await _cycle(dut, quiet_top=1)
    assert _bs(dut) == (0, 2, 1, 0, 0) and int(dut.can_rise.value) == 0
    await _cycle(dut, quiet_top=1)                                # at band 2: nothing, no failure
    assert _bs(dut) == (0, 2, 0, 0, 0)
    await _cycle(dut, quiet_top=0, start_warm=1, warm_band=2, warm_code=0)
    await _cycle(dut, start_warm=0, sat_dn=1)                     # a move down ...
    assert _bs(dut) == (0, 1, 1, 255, 0) and int(dut.can_rise.value) == 0
    await _cycle(dut, sat_dn=0, quiet_top=1)                      # ... then no move back up
    assert _bs(dut) == (0, 1, 0, 255, 0)
    await _cycle(dut, quiet_top=0, start=1)                       # selecting: can't rise
    assert int(dut.can_rise.value) == 0


@cocotb.test()
async def cocotb_band_select_a_warm_start_from_below_never_moves_down_nor_fails_on_sat_dn(dut):
    """A warm start with warm_above (after a wrap) shows from_below; sat_dn there makes no move and
    no failure, while sat_up still moves up; a warm start without it, or a cold start, clears it,
    and sat_dn moves down again."""
    await _start(dut, BS_IN)
    await _cycle(dut, start_warm=1, warm_above=1, warm_band=1, warm_code=0)
    assert _bs(dut) == (0, 1, 1, 0, 0) and int(dut.from_below.value) == 1
    for _ in range(3):
        await _cycle(dut, start_warm=0, warm_above=0, sat_dn=1)
        assert _bs(dut)[1] == 1 and _bs(dut)[4] == 0 and int(dut.preset.value) == 0, _bs(dut)
    await _cycle(dut, sat_dn=0, sat_up=1)
    assert _bs(dut) == (0, 2, 1, 0, 0) and int(dut.from_below.value) == 1
    await _cycle(dut, sat_up=0, sat_dn=1)
    assert _bs(dut)[1] == 2 and _bs(dut)[4] == 0
    await _cycle(dut, sat_dn=0, start_warm=1, warm_band=2, warm_code=0)
    assert int(dut.from_below.value) == 0
    await _cycle(dut, start_warm=0, sat_dn=1)
    assert _bs(dut) == (0, 1, 1, 255, 0)
    await _cycle(dut, sat_dn=0, start_warm=1, warm_above=1, warm_band=2, warm_code=0)
    await _cycle(dut, start_warm=0, warm_above=0, start=1)
    assert int(dut.from_below.value) == 0


@pytest.mark.parametrize("test", [
    "cocotb_band_select_a_warm_start_from_below_never_moves_down_nor_fails_on_sat_dn",
    "cocotb_band_select_a_quiet_top_moves_up_while_it_can_and_never_fails",
    "cocotb_band_select_up_within_the_window_keeps_band_2_at_code_0",
    "cocotb_band_select_walks_down_the_bottoms_and_keeps_band_0_at_code_0",
    "cocotb_band_select_an_up_at_band_1s_bottom_keeps_band_1",
    "cocotb_band_select_moves_up_twice_then_fails_at_the_top",
    "cocotb_band_select_moves_down_twice_then_fails_at_the_bottom",
    "cocotb_band_select_a_move_back_against_an_earlier_move_fails",
    "cocotb_band_select_warm_start_takes_band_and_code_as_given_and_3_as_2",
    "cocotb_band_select_wrap_takes_the_band_above_without_a_preset_and_stops_at_2"])
def test_band_select(tmp_path, test):
    _run(tmp_path, "band_select", {"N_BAND": 5}, test)


# ------------------------------------------------------------------------------------------
# freq_loop (FB = 8, KF_UP = 384: 1.5 LSB, KF_DN = 256: 1 LSB, N_SAT_UP = 3, N_SAT_DN = 4,
# KF_NUDGE = 384: 1.5 LSB, so that floor(f + K_F,nudge) differs from floor(f) + 1 at a half LSB)

FL_IN = dict(preset=0, preset_code=0, active=0, fd_up=0, fd_dn=0, nudge=0)
FL_PARAMS = {"FB": 8, "KF_UP": 384, "KF_DN": 256, "N_SAT_UP": 3, "N_SAT_DN": 4, "KF_NUDGE": 384}


@cocotb.test()
async def cocotb_freq_loop_steps_kf_up_on_up_and_kf_dn_down_on_dn_only(dut):
    """f steps +KF_UP on a word with fd_up (also with fd_dn), -KF_DN on fd_dn alone, not at
    all with no flag or while inactive; code = floor(f)."""
    await _start(dut, FL_IN)
    assert int(dut.code.value) == 0 and int(dut.f.value) == 0
    await _cycle(dut, preset=1, preset_code=100)
    assert int(dut.f.value) == 100 * 256
    await _cycle(dut, preset=0, active=1, fd_up=1)
    assert int(dut.f.value) == 100 * 256 + 384 and int(dut.code.value) == 101
    await _cycle(dut, fd_up=1, fd_dn=1)            # both: the up counts
    assert int(dut.f.value) == 100 * 256 + 768 and int(dut.code.value) == 103
    await _cycle(dut, fd_up=0, fd_dn=1)
    await _cycle(dut, fd_dn=1)
    await _cycle(dut, fd_dn=1)
    assert int(dut.f.value) == 100 * 256 + 768 - 3 * 256
    await _cycle(dut, fd_dn=0)
    assert int(dut.f.value) == 100 * 256              # no flag: no step
    await _cycle(dut, active=0, fd_up=1)
    assert int(dut.f.value) == 100 * 256              # inactive: holds


@cocotb.test()
async def cocotb_freq_loop_saturates_and_pulses_after_n_sat_up_pushes_at_the_top(dut):
    """At the top f holds at 256 - 2^-FB and sat_up comes for one word every N_SAT_UP
    pushes; sat_dn stays 0."""
    await _start(dut, FL_IN)
    await _cycle(dut, preset=1, preset_code=254)
    await _cycle(dut, preset=0, active=1, fd_up=1)   # 254 + 1.5 = 255.5: no push yet
    assert int(dut.code.value) == 255 and int(dut.sat_up.value) == 0
    pulses = []
    for _ in range(7):
        await _cycle(dut, fd_up=1)
        pulses.append(int(dut.sat_up.value))
        assert int(dut.f.value) == (256 << 8) - 1 and int(dut.code.value) == 255
    assert pulses == [0, 0, 1, 0, 0, 1, 0], pulses    # every N_SAT_UP = 3 pushes, one word each
    assert int(dut.sat_dn.value) == 0


@cocotb.test()
async def cocotb_freq_loop_a_flag_the_other_way_restarts_the_push_count(dut):
    """A flag the other way restarts the push count; sat_dn comes after N_SAT_DN (not
    N_SAT_UP) pushes at the bottom."""
    await _start(dut, FL_IN)
    await _cycle(dut, preset=1, preset_code=0)
    await _cycle(dut, preset=0, active=1, fd_dn=1)   # below 0: held at 0, push 1
    assert int(dut.f.value) == 0
    await _cycle(dut, fd_dn=1)                       # push 2
    await _cycle(dut, fd_dn=1)                       # push 3
    await _cycle(dut, fd_dn=0, fd_up=1)              # the other way: count restarts, f = 1.5
    assert int(dut.f.value) == 384 and int(dut.sat_dn.value) == 0
    await _cycle(dut, fd_up=0, fd_dn=1)              # 1.5 - 1 = 0.5: not a push
    assert int(dut.f.value) == 128
    got = []
    for _ in range(5):                               # pushes 1 .. 4, then 1 again
        await _cycle(dut, fd_dn=1)
        got.append(int(dut.sat_dn.value))
    assert got == [0, 0, 0, 1, 0], got               # N_SAT_DN = 4, not N_SAT_UP = 3
    assert int(dut.sat_up.value) == 0


@cocotb.test()
async def cocotb_freq_loop_a_nudge_shows_the_code_kf_nudge_above_f_and_leaves_f_alone(dut):
    """nudge shows floor(f + KF_NUDGE) (1.5 LSB here) with f unchanged; an up under the nudge steps f
    by KF_UP as any up; the shown code is held at 255; with nudge 0 the code is floor(f) again."""
    await _start(dut, FL_IN)
    await _cycle(dut, preset=1, preset_code=100)
    await _cycle(dut, preset=0, nudge=1)
    assert int(dut.f.value) == 100 * 256 and int(dut.code.value) == 101          # floor(101.5)
    await _cycle(dut, active=1, fd_up=1)                                         # f = 101.5
    assert int(dut.f.value) == 100 * 256 + 384 and int(dut.code.value) == 103    # floor(103.0), not 102
    await _cycle(dut, fd_up=0, fd_dn=1)                                          # f = 100.5
    assert int(dut.f.value) == 100 * 256 + 128 and int(dut.code.value) == 102    # floor(102.0), not 101
    await _cycle(dut, fd_dn=0, nudge=0)
    assert int(dut.f.value) == 100 * 256 + 128 and int(dut.code.value) == 100
    await _cycle(dut, preset=1, preset_code=254, nudge=1)                         # 254 + 1.5: held at 255
    await _cycle(dut, preset=0, active=0)
    assert int(dut.code.value) == 255 and int(dut.f.value) == 254 * 256
    await _cycle(dut, preset=1, preset_code=255)
    await _cycle(dut, preset=0)
    assert int(dut.code.value) == 255 and int(dut.f.value) == 255 * 256          # no wrap to 0
    await _cycle(dut, nudge=0)
    assert int(dut.code.value) == 255 and int(dut.sat_up.value) == 0


@pytest.mark.parametrize("test", [
    "cocotb_freq_loop_a_nudge_shows_the_code_kf_nudge_above_f_and_leaves_f_alone",
    "cocotb_freq_loop_steps_kf_up_on_up_and_kf_dn_down_on_dn_only",
    "cocotb_freq_loop_saturates_and_pulses_after_n_sat_up_pushes_at_the_top",
    "cocotb_freq_loop_a_flag_the_other_way_restarts_the_push_count"])
def test_freq_loop(tmp_path, test):
    _run(tmp_path, "freq_loop", FL_PARAMS, test)


# ------------------------------------------------------------------------------------------
# phase_loop (FB = 8, KP = 512: 2 LSB, KP_SWEEP = 1024: 4 LSB, KPR = 384: 1.5 LSB,
# KS = 32: 1/8 LSB a word, KS_FINE = 8: 1/32, KB = 1280: 5 LSB; KI the design's own,
# KI_DEFAULT = 2: 1/128 LSB a vote, not set here)

PL_IN = dict(preset=0, preset_f=0, active=0, sweep=0, fine=0, coarse=0, back=0, hold=0, probe_dn=0,
             probe_up=0, v=0, steep=0)
PL_PARAMS = {"FB": 8, "KP": 512, "KP_SWEEP": 1024, "KPR": 384, "KS": 32, "KS_FINE": 8, "KB": 1280}
KI_DEFAULT = 2
"""phase_loop's and cdr_ctrl's default KI (LSB x 2^8 a vote: K_I = 1/128 LSB), on which the known
answers below are computed; no test of this file sets KI."""


def test_the_tests_take_the_designs_integral_gain():
    from skacq import acquire
    assert "KI" not in PL_PARAMS and "KI" not in CC_PARAMS
    assert acquire.rtl_parameter("KI", RTL / "phase_loop.sv") == KI_DEFAULT
    assert acquire.rtl_parameter("KI", RTL / "cdr_ctrl.sv") == KI_DEFAULT
    assert acquire.rtl_parameter("FB", RTL / "phase_loop.sv") == PL_PARAMS["FB"] == 8


@cocotb.test()
async def cocotb_phase_loop_integral_moves_ki_a_vote_and_the_step_follows_the_sign(dut):
    """The integral moves KI a vote, the code adds KP times the sign of the word's votes; no
    vote, no step."""
    await _start(dut, PL_IN)
    await _cycle(dut, preset=1, preset_f=100 * 256)
    assert int(dut.code.value) == 100 and int(dut.i_code.value) == 100
    await _cycle(dut, preset=0, active=1, v=8)       # i = 100 + 8 x 2/256; y = i + 2
    assert int(dut.code.value) == 102 and int(dut.i_code.value) == 100
    await _cycle(dut, v=-8)                          # i back to 100; y = 98
    assert int(dut.code.value) == 98
    await _cycle(dut, v=0)                           # no vote: no step, i holds
    assert int(dut.code.value) == 100
    for _ in range(127):                             # 127 words of +16 votes at 1/128 LSB: +15.875 LSB
        await _cycle(dut, v=16)
    assert int(dut.i_code.value) == 115 and int(dut.code.value) in (117, 118)
    await _cycle(dut, v=16)                          # the 128th: +16 LSB (at 1/64 LSB it would be +32)
    assert int(dut.i_code.value) == 116 and int(dut.code.value) == 118
    for _ in range(64):                              # 64 words of -16: -8 LSB
        await _cycle(dut, v=-16)
    assert int(dut.i_code.value) == 108 and int(dut.code.value) == 106


@cocotb.test()
async def cocotb_phase_loop_coarse_step_probe_and_hold(dut):
    """coarse uses KP_SWEEP; a probe adds -KPR or +KPR; hold keeps the integral whatever the
    votes."""
    await _start(dut, PL_IN)
    await _cycle(dut, preset=1, preset_f=100 * 256)
    await _cycle(dut, preset=0, active=1, coarse=1, v=-1)   # KP_SWEEP: 100 - 1/128 - 4
    assert int(dut.code.value) == 95 and int(dut.i_code.value) == 99
    await _cycle(dut, coarse=0, v=1)                         # back to 100; KP: + 2
    assert int(dut.code.value) == 102
    await _cycle(dut, v=0, probe_dn=1, hold=1)               # -1.5 (residue 0.5 carried)
    codes = [int(dut.code.value)]
    await _cycle(dut, probe_dn=0, probe_up=1)                # +1.5
    codes.append(int(dut.code.value))
    assert codes[0] in (98, 99) and codes[1] in (101, 102), codes
    for _ in range(16):                                      # hold: votes leave i alone
        await _cycle(dut, probe_up=0, v=16)
    assert int(dut.i_code.value) == 100


@cocotb.test()
async def cocotb_phase_loop_sigma_delta_mean_is_the_fraction(dut):
    """The sigma-delta's codes average the fractional integral exactly: 50.25 LSB gives 51
    in 64 of 256 words."""
    await _start(dut, PL_IN)
    await _cycle(dut, preset=1, preset_f=50 * 256 + 64)   # 50.25 LSB
    codes = []
    for _ in range(256):
        await _cycle(dut, preset=0, active=1, v=0)
        codes.append(int(dut.code.value))
    assert set(codes) == {50, 51}
    assert sum(codes) == 256 * 50 + 64                   # mean 50.25 exactly over 256 words
    assert codes.count(51) == 64


@cocotb.test()
async def cocotb_phase_loop_sweeps_fine_back_off_and_top(dut):
    """sweep adds KS a word, fine KS_FINE, back subtracts KB once, and the integral stops at
    its top with i_top 1."""
    await _start(dut, PL_IN)
    await _cycle(dut, preset=1, preset_f=200 * 256)
    for _ in range(80):                                   # 80 words of 1/8 LSB: +10 LSB
        await _cycle(dut, preset=0, sweep=1)
    assert int(dut.i_code.value) == 210 and int(dut.i_top.value) == 0
    for _ in range(64):                                   # 64 words of 1/32 LSB: +2 LSB
        await _cycle(dut, sweep=0, fine=1)
    assert int(dut.i_code.value) == 212
    await _cycle(dut, fine=0, back=1)                     # -5 LSB once
    await _cycle(dut, back=0)
    assert int(dut.i_code.value) == 207
    for _ in range(400):                                  # +50 LSB more: held at the top
        await _cycle(dut, sweep=1)
    assert int(dut.i_code.value) == 255 and int(dut.i_top.value) == 1 and int(dut.code.value) == 255


@cocotb.test()
async def cocotb_phase_loop_code_is_held_within_0_and_255(dut):
    """The code saturates at 0 and 255 when the step would carry it past them."""
    await _start(dut, PL_IN)
    await _cycle(dut, preset=1, preset_f=1 * 256)
    await _cycle(dut, preset=0, active=1, v=-16)         # 1 - 0.125 - 2 < 0
    assert int(dut.code.value) == 0
    await _cycle(dut, preset=1, preset_f=255 * 256)
    await _cycle(dut, preset=0, active=1, v=16)          # 255 + 0.125 + 2 > 255
    assert int(dut.code.value) == 255


@cocotb.test()
async def cocotb_phase_loop_steep_halves_every_gain(dut):
    """steep (the gain schedule of a band's lower codes) halves K_P, K_P,sweep, K_PR, K_I, K_S,
    K_S,fine and K_B; steep 0 keeps them."""
    await _start(dut, PL_IN)
    await _cycle(dut, preset=1, preset_f=100 * 256)
    await _cycle(dut, preset=0, active=1, steep=1, v=16)    # i + 16 x 1/256; y = i + 1 (KP / 2)
    assert int(dut.code.value) == 101 and int(dut.i_code.value) == 100
    await _cycle(dut, steep=1, coarse=1, v=-1)              # KP_SWEEP / 2: 100 + 15/256 - 2
    assert int(dut.code.value) == 98
    await _cycle(dut, preset=1, preset_f=100 * 256, coarse=0, v=0)
    for _ in range(256):                                     # 256 words of 16 votes at 1/256 LSB: +16 LSB
        await _cycle(dut, preset=0, steep=1, v=16)
    assert int(dut.i_code.value) == 116
    await _cycle(dut, preset=1, preset_f=100 * 256, v=0)
    for _ in range(80):                                      # 80 words of 1/16 LSB: +5 LSB
        await _cycle(dut, preset=0, active=0, steep=1, sweep=1)
    assert int(dut.i_code.value) == 105
    for _ in range(64):                                      # 64 of 1/64: +1 LSB
        await _cycle(dut, sweep=0, fine=1)
    assert int(dut.i_code.value) == 106
    await _cycle(dut, fine=0, back=1)                        # -2.5 LSB once (KB / 2)
    await _cycle(dut, back=0)
    assert int(dut.i_code.value) == 103
    for _ in range(80):                                      # steep 0: 1/8 LSB a word again, +10
        await _cycle(dut, steep=0, sweep=1)
    assert int(dut.i_code.value) == 113
    await _cycle(dut, preset=1, preset_f=100 * 256, sweep=0)
    await _cycle(dut, preset=0, active=1, steep=1, hold=1, probe_up=1, v=0)   # +0.75 (KPR / 2)
    await _cycle(dut, probe_up=1)
    assert int(dut.code.value) == 101 and int(dut.i_code.value) == 100


@pytest.mark.parametrize("test", [
    "cocotb_phase_loop_steep_halves_every_gain",
    "cocotb_phase_loop_integral_moves_ki_a_vote_and_the_step_follows_the_sign",
    "cocotb_phase_loop_coarse_step_probe_and_hold",
    "cocotb_phase_loop_sigma_delta_mean_is_the_fraction",
    "cocotb_phase_loop_sweeps_fine_back_off_and_top",
    "cocotb_phase_loop_code_is_held_within_0_and_255"])
def test_phase_loop(tmp_path, test):
    _run(tmp_path, "phase_loop", PL_PARAMS, test)


# ------------------------------------------------------------------------------------------
# lock_detect (N_FLOCK = 6, N_NUDGE = 2, LK = 2, T_CATCH = 3, LKF = 3, T_CATCH_F = 2, N_SETTLE = 5, W_CHECK = 4,
# T_CHECK = 3, N_CHECK = 0, W_REV = 8, T_REV = 5, M_LOST = 4, T_LOST = 5, N_LOST = 6, T_HARM = 2)

LD_IN = dict(fd_run=0, fd_up=0, fd_dn=0, armed=0, ph_run=0, v=0, avg_clear=0, dead_run=0, live=0, settle_run=0, check_go=0, lock_run=0,
             i_code=0, one_side=0)
LD_PARAMS = {"N_FLOCK": 6, "N_NUDGE": 2, "LK": 2, "T_CATCH": 3, "LKF": 3, "T_CATCH_F": 2, "N_SETTLE": 5, "W_CHECK": 4, "T_CHECK": 3, "N_CHECK": 0,
             "W_REV": 8, "T_REV": 5, "M_LOST": 4, "T_LOST": 5, "N_LOST": 6, "T_HARM": 2}


@cocotb.test()
async def cocotb_lock_detect_frequency_lock_after_n_flock_quiet_words_and_a_flag_restarts(dut):
    """flock rises after N_FLOCK flag-free words in a row; any flag restarts the count;
    fd_run 0 clears it."""
    await _start(dut, LD_IN)
    got = []
    for n in range(14):
        await _cycle(dut, fd_run=1, fd_up=int(n == 3), fd_dn=int(n == 5))
        got.append(int(dut.flock.value))
    # quiet words 6..11 are the first six in a row after the dn at 5
    assert got == [0] * 11 + [1, 1, 1], got
    await _cycle(dut, fd_run=0)
    assert int(dut.flock.value) == 0


@cocotb.test()
async def cocotb_lock_detect_the_nudge_comes_at_n_nudge_quiet_words_once_armed(dut):
    """nudge: 0 while not armed, whatever the quiet count; armed, 0 after N_NUDGE - 1 = 1 quiet word
    and 1 from the N_NUDGE-th (2) until the count ends at flock (N_FLOCK = 6), the count going on
    under it; a flag drops it and starts the count again; fd_run 0 or armed 0 drops it."""
    await _start(dut, LD_IN)
    got = []
    for n in range(8):                                 # quiet, not armed: flock, never a nudge
        await _cycle(dut, fd_run=1)
        got.append((int(dut.nudge.value), int(dut.flock.value)))
    assert got == [(0, 0)] * 5 + [(0, 1)] * 3, got
    await _cycle(dut, fd_run=0)
    await _cycle(dut, fd_run=1, armed=1, fd_up=1)      # the up that arms it: count 0
    assert (int(dut.nudge.value), int(dut.flock.value)) == (0, 0)
    got = []
    for n in range(8):
        await _cycle(dut, fd_up=0)
        got.append((int(dut.nudge.value), int(dut.flock.value)))
    assert got == [(0, 0), (1, 0), (1, 0), (1, 0), (1, 0), (1, 1), (1, 1), (1, 1)], got
    await _cycle(dut, fd_up=1)                         # a flag: the quiet run and the nudge end
    assert int(dut.nudge.value) == 0
    got = []
    for n in range(3):
        await _cycle(dut, fd_up=0, fd_dn=int(n == 1))  # quiet, a dn (a flag too), quiet
        got.append(int(dut.nudge.value))
    assert got == [0, 0, 0], got
    await _cycle(dut)
    assert int(dut.nudge.value) == 1                   # two quiet words after the dn
    await _cycle(dut, armed=0)
    assert int(dut.nudge.value) == 0                   # not armed (a new run of the loop)
    await _cycle(dut, armed=1)
    assert int(dut.nudge.value) == 1
    await _cycle(dut, fd_run=0)
    assert int(dut.nudge.value) == 0 and int(dut.flock.value) == 0


@cocotb.test()
async def cocotb_lock_detect_the_nudge_at_the_designs_16_of_32_quiet_words(dut):
    """At the design's parameters (N_NUDGE 16, N_FLOCK 32), armed: no nudge after 15 quiet words, the
    nudge after the 16th; no flock after 31, flock after the 32nd, the nudge held to it; a flag at the
    16th word puts both 16 words later."""
    await _start(dut, LD_IN)
    await _cycle(dut, fd_run=1, armed=1, fd_up=1)
    nudge, flock = [], []
    for n in range(34):
        await _cycle(dut, fd_up=0)
        nudge.append(int(dut.nudge.value))
        flock.append(int(dut.flock.value))
    assert nudge.index(1) == 15 and all(nudge[15:]), nudge        # after the 16th quiet word
    assert flock.index(1) == 31 and all(flock[31:]), flock        # after the 32nd
    await _cycle(dut, fd_run=0)
    await _cycle(dut, fd_run=1, fd_up=1)
    nudge = []
    for n in range(40):
        await _cycle(dut, fd_up=int(n == 15))                     # an up as the 16th word
        nudge.append(int(dut.nudge.value))
    assert nudge.index(1) == 31, nudge                            # 16 quiet words after it


def _box(vs, n):
    """The sum of the last n values of vs (fewer at the start): the boxcar that lock_detect keeps."""
    return sum(vs[-n:])


@cocotb.test()
async def cocotb_lock_detect_catch_when_the_vote_sum_reaches_minus_t_catch(dut):
    """catch follows a = the sum of the last 2^LK = 4 words' votes reaching -T_CATCH 2^LK = -12;
    avg_clear clears it; votes the other way or too small never catch, and a run of votes down
    leaves the sum 2^LK words later."""
    await _start(dut, LD_IN)
    vs = []
    for n in range(8):                      # v = -4: a = -4, -8, -12 catches at the third word
        await _cycle(dut, ph_run=1, v=-4)
        vs.append(-4)
        assert int(dut.catch.value) == int(_box(vs, 4) <= -12), (n, vs)
    assert [int(_box(vs[:k], 4) <= -12) for k in range(1, 4)] == [0, 0, 1]
    await _cycle(dut, avg_clear=1)
    await _cycle(dut, avg_clear=0, v=0)
    assert int(dut.catch.value) == 0
    for _ in range(12):                     # v = +4: the other way, no catch
        await _cycle(dut, ph_run=1, v=4)
        assert int(dut.catch.value) == 0
    for _ in range(12):                     # v = -2: sum -8 > -12, no catch
        await _cycle(dut, ph_run=1, v=-2)
        assert int(dut.catch.value) == 0
    vs = [-2] * 4
    for v in (-6, -6, 0, 0, 0, 0, 0):       # a run of two words of -6 on -2s: -16, -20, then out
        await _cycle(dut, ph_run=1, v=v)
        vs.append(v)
        assert int(dut.catch.value) == int(_box(vs, 4) <= -12), vs
    assert int(dut.catch.value) == 0


@cocotb.test()
async def cocotb_lock_detect_fine_catch_reads_its_own_longer_sum(dut):
    """catch_fine follows af = the sum of the last 2^LKF = 8 words reaching -T_CATCH_F 2^LKF = -16,
    beside the 4-word catch: a short run of votes down catches the short sum only, a steady pull
    catches both; avg_clear clears af; votes up never catch."""
    await _start(dut, LD_IN)
    vs = []
    for n in range(4):                      # -6 a word: a = -6, -12 catches; af = -6, -12, -18 catches
        await _cycle(dut, ph_run=1, v=-6)
        vs.append(-6)
        assert int(dut.catch.value) == int(_box(vs, 4) <= -12), (n, vs)
        assert int(dut.catch_fine.value) == int(_box(vs, 8) <= -16), (n, vs)
    assert (int(dut.catch.value), int(dut.catch_fine.value)) == (1, 1)
    await _cycle(dut, avg_clear=1)
    await _cycle(dut, avg_clear=0, v=0)
    assert (int(dut.catch.value), int(dut.catch_fine.value)) == (0, 0)
    vs = []
    for n in range(2):                      # a run of two words of -7: a = -14 catches, af = -14 does not
        await _cycle(dut, ph_run=1, v=-7)
        vs.append(-7)
    assert (_box(vs, 4), _box(vs, 8)) == (-14, -14)
    assert (int(dut.catch.value), int(dut.catch_fine.value)) == (1, 0)
    for n in range(8):                      # then -1 a word: af reaches -16 at the second word
        await _cycle(dut, ph_run=1, v=-1)
        vs.append(-1)
        assert int(dut.catch_fine.value) == int(_box(vs, 8) <= -16), (n, vs)
        assert int(dut.catch.value) == int(_box(vs, 4) <= -12), (n, vs)
    await _cycle(dut, ph_run=0)
    for _ in range(16):                     # v = +4: the other way, no catch
        await _cycle(dut, ph_run=1, v=4)
        assert int(dut.catch_fine.value) == 0


async def _steady(dut, v: int, words: int) -> dict:
    """Steady votes v a word from a cleared sum, lock watched (the code held): the first word
    (counted from 1) at which catch, catch_fine and lost are seen, None for never."""
    await _cycle(dut, ph_run=0, lock_run=0, v=0, i_code=100)
    await _cycle(dut, ph_run=1, lock_run=1, v=0, i_code=100)     # the watch takes its reference
    first = {"catch": None, "catch_fine": None, "lost": None}
    for n in range(1, words + 1):
        await _cycle(dut, v=v)
        for k in first:
            if first[k] is None and int(getattr(dut, k).value):
                first[k] = n
    return first


@cocotb.test()
async def cocotb_lock_detect_known_answers_at_steady_votes_in_both_signs(dut):
    """At the design's own parameters (2^LK = 8, T_CATCH 3; 2^LKF = 32, T_CATCH_F 3; T_LOST 6,
    N_LOST 64): steady -2 votes a word never catches (its 8-word sum stays at -16, over -24) nor
    catches fine (-64 over -96); -3 catches at word 8 (-24) and the fine catch comes at word 32
    (-96); -4 at words 6 (-24) and 24; -6 at words 4 and 16; +2, +3, +4 and +6 never catch; no
    level of 3 or 4 either way pushes the watch to lost; steady +6 and -6 both lose the lock at
    word 73 (the 8-word sum reaches 48 after 8 words, then 64 words in a row at or above it, read
    one word late); +5 and -5, whose sums stay at 40, never do."""
    await _start(dut, LD_IN)
    got = {v: await _steady(dut, v, 200) for v in (2, -2, 3, -3, 4, -4, 6, -6, 5, -5)}
    assert got[-2] == {"catch": None, "catch_fine": None, "lost": None}, got
    assert got[2] == {"catch": None, "catch_fine": None, "lost": None}, got
    assert got[-3] == {"catch": 8, "catch_fine": 32, "lost": None}, got
    assert got[-4] == {"catch": 6, "catch_fine": 24, "lost": None}, got
    assert got[3] == {"catch": None, "catch_fine": None, "lost": None}, got
    assert got[4] == {"catch": None, "catch_fine": None, "lost": None}, got
    assert got[6] == {"catch": None, "catch_fine": None, "lost": 73}, got
    assert got[-6] == {"catch": 4, "catch_fine": 16, "lost": 73}, got
    assert got[5] == {"catch": None, "catch_fine": None, "lost": None}, got
    assert got[-5]["lost"] is None and got[-5]["catch"] == 5, got


def test_lock_detects_defaults_are_the_values_cdr_ctrl_gives_it():
    """The known answers above run lock_detect at its own defaults: they must be cdr_ctrl's."""
    import re

    def value(module, name):
        hits = re.findall(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)", (RTL / module).read_text(), re.M)
        assert len(hits) == 1, (module, name, hits)
        return int(hits[0])
    for name in ("N_FLOCK", "N_NUDGE", "LK", "T_CATCH", "LKF", "T_CATCH_F", "N_DEAD", "T_LOST", "N_LOST", "T_HARM"):
        assert value("lock_detect.sv", name) == value("cdr_ctrl.sv", name), name


@cocotb.test()
async def cocotb_lock_detect_dead_after_n_dead_words_with_no_vote_and_no_flag(dut):
    """dead rises after N_DEAD = 64 words in a row with live 0 while dead_run is 1; a live word
    (a vote bit or a flag) restarts the count, dead_run 0 clears it."""
    await _start(dut, LD_IN)
    got = []
    for n in range(70):
        await _cycle(dut, dead_run=1, live=int(n == 3))
        got.append(int(dut.dead.value))
    assert got.index(1) == 67 and all(got[67:]), got          # 64 quiet words after the live one at 3
    await _cycle(dut, dead_run=1, live=1)
    assert int(dut.dead.value) == 0
    for n in range(30):
        await _cycle(dut, dead_run=1, live=0)
    await _cycle(dut, dead_run=0, live=0)
    assert int(dut.dead.value) == 0
    for n in range(63):
        await _cycle(dut, dead_run=1, live=0)
        assert int(dut.dead.value) == 0
    await _cycle(dut, dead_run=1, live=0)
    assert int(dut.dead.value) == 1


@cocotb.test()
async def cocotb_lock_detect_settled_after_n_settle_words(dut):
    """settled rises after N_SETTLE words of settle_run and stays."""
    await _start(dut, LD_IN)
    got = []
    for _ in range(7):
        await _cycle(dut, settle_run=1)
        got.append(int(dut.settled.value))
    assert got == [0, 0, 0, 0, 1, 1, 1], got


async def _check(dut, answer_dn: int, answer_up: int, **held) -> tuple[int, list]:
    """Start a check and answer its -1 phase with votes answer_dn and its +1 phase with
    answer_up; return check_ok and the probe seen at each word."""
    await _cycle(dut, ph_run=1, check_go=1, v=0, **held)
    probes = []
    for k in range(16):
        ph = k // 4
        probes.append(int(dut.probe_dn.value) - int(dut.probe_up.value) * 1)
        v = answer_dn if ph == 0 else answer_up if ph == 2 else 0
        await _cycle(dut, check_go=0, v=v)
        if k == 15:
            break
    assert int(dut.check_done.value) == 1 and int(dut.check_busy.value) == 0
    return int(dut.check_ok.value), probes


@cocotb.test()
async def cocotb_lock_detect_check_passes_only_when_both_offsets_are_answered(dut):
    """A check probes -1, 0, +1, 0 for W_CHECK words each and passes only when the signs of
    the votes answer both offsets by T_CHECK; their sizes do not count."""
    await _start(dut, LD_IN)
    ok, probes = await _check(dut, 2, -2)           # signs answer: +4 and -4 >= T_CHECK = 3
    assert probes == [1] * 4 + [0] * 4 + [-1] * 4 + [0] * 4, probes
    assert ok == 1
    ok, _ = await _check(dut, 2, 2)                 # the +1 phase not answered
    assert ok == 0
    ok, _ = await _check(dut, -3, -3)               # the -1 phase answered the wrong way
    assert ok == 0
    ok, _ = await _check(dut, 16, -1)               # sizes do not count, signs do: +4 and -4
    assert ok == 1


@cocotb.test()
async def cocotb_lock_detect_lost_on_a_drift_beyond_m_lost_either_way(dut):
    """lost rises when the integral code leaves the code at lock by more than M_LOST either
    way; a new lock takes a new reference."""
    await _start(dut, LD_IN)
    await _cycle(dut, lock_run=1, i_code=100)          # reference 100
    for c in (101, 104, 96, 100):                      # within +-4: held
        await _cycle(dut, i_code=c)
        assert int(dut.lost.value) == 0
    await _cycle(dut, i_code=105)
    await _cycle(dut, i_code=100)
    assert int(dut.lost.value) == 1
    await _cycle(dut, lock_run=0)
    assert int(dut.lost.value) == 0
    await _cycle(dut, lock_run=1, i_code=50)           # new reference 50
    await _cycle(dut, i_code=45)
    await _cycle(dut, i_code=50)
    assert int(dut.lost.value) == 1


@cocotb.test()
async def cocotb_lock_detect_lost_on_votes_pushing_one_way_for_n_lost_words(dut):
    """lost rises when the vote average stays at T_LOST or more for N_LOST words, not
    before."""
    await _start(dut, LD_IN)
    await _cycle(dut, lock_run=1, ph_run=1, i_code=100, v=0)
    got = []
    for _ in range(16):                                # a -> 8 * 4 = 32 >= 20 from the 4th word
        await _cycle(dut, v=8)
        got.append(int(dut.lost.value))
    assert got[:6] == [0] * 6 and got[-1] == 1, got


@cocotb.test()
async def cocotb_lock_detect_reversals_start_checks_and_two_failures_lose_the_lock(dut):
    """T_REV reversals in a block start a check; the second failed check in a row loses the
    lock, the first does not; seldom reversals start none."""
    await _start(dut, LD_IN)
    await _cycle(dut, lock_run=1, ph_run=1, i_code=100, v=0)
    busy = []
    for k in range(10):                                # sign turns every word: 7 reversals >= 5
        await _cycle(dut, v=1 if k % 2 else -1)
        busy.append(int(dut.check_busy.value))
    assert busy[-1] == 1, busy                         # a block of 8 words ended: a check runs
    lost = []
    for _ in range(40):                                # unanswered: two checks fail, lost
        await _cycle(dut, v=0)
        lost.append(int(dut.lost.value))
    assert lost[-1] == 1 and lost.index(1) > 16, lost  # not after the first failed check
    await _cycle(dut, lock_run=0)
    await _cycle(dut, lock_run=1, v=0)
    for k in range(40):                                # a lock whose votes turn over seldom
        await _cycle(dut, v=1 if (k // 8) % 2 else -1)
        assert int(dut.check_busy.value) == 0 and int(dut.lost.value) == 0


@cocotb.test()
async def cocotb_lock_detect_one_sided_votes_fail_the_check_and_lose_the_lock(dut):
    """A harmonic: words whose votes sit at one parity of bit positions only (one_side). A check
    of 4 W_CHECK = 16 words fails with 2 T_HARM = 4 of them, whatever its answers, and passes with
    3; in lock, a block of W_REV = 8 words with T_HARM = 2 of them loses the lock at its end, one
    does not."""
    await _start(dut, LD_IN)

    async def check(n_one_sided):
        await _cycle(dut, ph_run=1, check_go=1, v=0, one_side=0)
        for k in range(16):
            ph = k // 4
            await _cycle(dut, check_go=0, v=2 if ph == 0 else -2 if ph == 2 else 0, one_side=int(k < n_one_sided))
        assert int(dut.check_done.value) == 1
        return int(dut.check_ok.value)
    assert [await check(n) for n in (0, 3, 4, 16)] == [1, 1, 0, 0]
    await _cycle(dut, ph_run=0, one_side=0)
    await _cycle(dut, lock_run=1, ph_run=1, i_code=100, v=0)
    lost = []
    for k in range(24):                                # block 1: one; block 2: two
        await _cycle(dut, v=1 if k % 4 < 2 else -1, one_side=int(k in (3, 9, 13)))
        lost.append(int(dut.lost.value))
    assert 1 not in lost[:10] and lost[-1] == 1, lost


@pytest.mark.parametrize("test", [
    "cocotb_lock_detect_the_nudge_comes_at_n_nudge_quiet_words_once_armed",
    "cocotb_lock_detect_one_sided_votes_fail_the_check_and_lose_the_lock",
    "cocotb_lock_detect_frequency_lock_after_n_flock_quiet_words_and_a_flag_restarts",
    "cocotb_lock_detect_catch_when_the_vote_sum_reaches_minus_t_catch",
    "cocotb_lock_detect_fine_catch_reads_its_own_longer_sum",
    "cocotb_lock_detect_settled_after_n_settle_words",
    "cocotb_lock_detect_check_passes_only_when_both_offsets_are_answered",
    "cocotb_lock_detect_lost_on_a_drift_beyond_m_lost_either_way",
    "cocotb_lock_detect_lost_on_votes_pushing_one_way_for_n_lost_words",
    "cocotb_lock_detect_reversals_start_checks_and_two_failures_lose_the_lock"])
def test_lock_detect(tmp_path, test):
    _run(tmp_path, "lock_detect", LD_PARAMS, test)


@pytest.mark.parametrize("test", [
    "cocotb_lock_detect_the_nudge_at_the_designs_16_of_32_quiet_words",
    "cocotb_lock_detect_known_answers_at_steady_votes_in_both_signs",
    "cocotb_lock_detect_dead_after_n_dead_words_with_no_vote_and_no_flag"])
def test_lock_detect_at_the_designs_parameters(tmp_path, test):
    _run(tmp_path, "lock_detect", {}, test)


# ------------------------------------------------------------------------------------------
# cdr_ctrl, the whole logic (N_BAND = 3, N_FLOCK = 4, N_NUDGE = 0, N_SETTLE = 4, W_CHECK = 4,
# T_CHECK = 2, N_SAT_DN = 4, N_RETRY = 1, N_RESTART = 3, SWEEP_MAX = 16, N_DEAD 64 as designed): the
# band walk, band 3, a quiet top, the escape after failed checks, the dead input, the restart count,
# the wrap. No up comes in those cases, so the nudge (off there: N_FLOCK = 4 leaves it no room) would
# never come; the nudge's own cases run with N_FLOCK = 8 and N_NUDGE = 4 (CCN_PARAMS).

CC_SOURCES = ("cdr_ctrl.sv", "band_select.sv", "freq_loop.sv", "phase_loop.sv", "lock_detect.sv")
CC_PARAMS = {"N_BAND": 3, "N_FLOCK": 4, "N_NUDGE": 0, "N_SETTLE": 4, "W_CHECK": 4, "T_CHECK": 2, "N_SAT_DN": 4, "N_RETRY": 1,
             "N_RESTART": 3, "SWEEP_MAX": 16}
CC_IN = dict(data=0, up=0, dn=0, fd_up=0, fd_dn=0, en=0, warm=0, init_band=0, init_code=0)


def _cc(dut):
    """(state, band, code, fd_en, lock, cal_fail) as cdr_ctrl shows them."""
    return tuple(int(getattr(dut, k).value) for k in ("state", "band", "code", "fd_en", "lock", "cal_fail"))


@cocotb.test()
async def cocotb_cdr_ctrl_cold_start_tests_each_bands_bottom_from_the_top_down(dut):
    """With no flag at all: reset shows band 2 code 0; a cold start clears the detector at band 2
    code 0, then shows band 2 code 0 for N_BAND words, band 1 code 0 for N_BAND words and keeps
    band 0 at code 0 with the frequency loop running (fd_en 1); band never 3."""
    await _start(dut, CC_IN)
    assert _cc(dut)[:3] == (0, 2, 0)
    await _cycle(dut, en=1)
    seen = []
    for _ in range(12):
        await _cycle(dut)
        seen.append(_cc(dut)[:4])
    assert seen[0] == (1, 2, 0, 0), seen                      # CLEAR, fd_en low
    bands = [b for st, b, c, en in seen if st in (2, 3)]      # BAND (the selection), then FREQ
    assert bands[:6] == [2, 2, 2, 1, 1, 1] and set(bands[6:]) == {0}, seen
    assert all(c == 0 and en == 1 for st, b, c, en in seen if st == 2), seen
    assert seen[-1][:2] == (3, 0) and seen[-1][3] == 1, seen  # FREQ in band 0
    assert all(b != 3 for _, b, _, _ in seen)


@cocotb.test()
async def cocotb_cdr_ctrl_a_warm_start_at_band_3_runs_in_band_2(dut):
    """init_band 3 is never shown: the warm start clears and runs at band 2 with its code."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=3, init_code=77)
    for _ in range(4):
        await _cycle(dut)
        assert _cc(dut)[1] == 2 and _cc(dut)[2] == 77, _cc(dut)
    assert _cc(dut)[0] == 3


@cocotb.test()
async def cocotb_cdr_ctrl_a_quiet_top_of_a_lower_band_moves_up_and_hands_over_there(dut):
    """Warm at band 0 code 255 with no flag: after N_FLOCK quiet words at that top the logic shows
    band 1 code 0 (no hand-over at band 0's top); code 0 is not a top, so after N_FLOCK more quiet
    words it hands over there: the first SWEEP word is in band 1."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=0, init_code=255)
    seen = []
    for _ in range(20):
        await _cycle(dut)
        seen.append(_cc(dut)[:3])
    assert (3, 0, 255) in seen and (3, 1, 0) in seen, seen
    assert all(not (st == 4 and b == 0) for st, b, c in seen), seen      # no hand-over in band 0
    first_sweep = next(x for x in seen if x[0] == 4)
    assert first_sweep[1] == 1, seen


@cocotb.test()
async def cocotb_cdr_ctrl_two_failed_checks_after_a_hand_over_restart_the_frequency_loop_warm(dut):
    """Votes that pull down (8 dn a word) catch the coarse and the fine sweep; votes of 0 answer no
    check. The first failed check goes back to the fine sweep; the second (N_RETRY = 1) clears the
    detector and runs the frequency loop again from the band and the integral's code: CLEAR then
    FREQ, fd_en 1, warm at that code, never LOCK."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=2, init_code=100)
    states, codes = [], []
    clear_at = None
    for n in range(400):
        st = int(dut.state.value)
        pull = st in (4, 9, 5)                                # sweeps and settling: votes pull down
        await _cycle(dut, warm=0, dn=0x00FF if pull else 0, up=0)
        states.append(_cc(dut)[0])
        codes.append(_cc(dut)[2])
        if clear_at is None and len(states) > 20 and states[-1] == 1:
            clear_at = len(states) - 1
            break
    seq = [states[0]] + [x for i, x in enumerate(states[1:], 1) if x != states[i - 1]]
    assert 7 not in seq and 8 not in seq, seq
    assert seq.count(6) == 2, seq                             # two checks, both failed
    i6 = seq.index(6)
    assert seq[i6 + 1] == 9, seq                              # the first: back to the fine sweep
    assert seq[-1] == 1 and seq[-2] == 6, seq                 # the second: CLEAR
    await _cycle(dut, dn=0)
    await _cycle(dut)
    await _cycle(dut)
    st, band, code, fd_en, lock, _ = _cc(dut)
    assert (st, band, fd_en, lock) == (3, 2, 1, 0), _cc(dut)
    assert abs(code - codes[clear_at - 1]) <= 3, (code, codes[clear_at - 3:clear_at + 1])


@cocotb.test()
async def cocotb_cdr_ctrl_a_dead_input_waits_and_the_datas_return_starts_a_cold_acquisition(dut):
    """With a vote in every word except a stretch of none: N_DEAD = 64 words with no vote and no
    flag go to WAIT (state 10: lock 0, fd_en 0, cal_fail 0, band 2 code 0), which holds while the
    line is quiet (300 words here, longer than any restart); the first word with a vote starts a
    cold acquisition (CLEAR, then the band selection at band 2 code 0)."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=1, init_code=100)
    for _ in range(30):                                       # votes: the data are there
        await _cycle(dut, warm=0, up=0x0101, dn=0x1010)
    assert _cc(dut)[0] not in (10, 8), _cc(dut)
    seen = []
    for n in range(300):
        await _cycle(dut, up=0, dn=0)
        seen.append(_cc(dut))
    first = next(i for i, x in enumerate(seen) if x[0] == 10)
    assert first == 64, (first, seen[60:68])                  # 64 quiet words, then WAIT
    assert all(x == (10, 2, 0, 0, 0, 0) for x in seen[first:]), seen[first:first + 4]
    await _cycle(dut, up=0x0001, dn=0)                        # a vote: the data are back
    assert _cc(dut)[0] == 1 and _cc(dut)[1:3] == (2, 0), _cc(dut)
    states = []
    for _ in range(4):
        await _cycle(dut, up=0x0101, dn=0x1010)
        states.append(_cc(dut)[0])
    assert 2 in states, states                                # cold: the band selection


@cocotb.test()
async def cocotb_cdr_ctrl_restarts_end_in_cal_fail_after_n_restart(dut):
    """Votes that never catch (one up a word: the data there, the sweep never fought) from a warm
    start at band 2: each sweep runs SWEEP_MAX = 16 LSB and restarts cold; the restart after
    N_RESTART = 3 of them is FAIL (cal_fail 1, lock 0), held until en falls; en low clears the
    count."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=2, init_code=10)
    states = []
    for n in range(6000):
        await _cycle(dut, warm=0, up=0x0001, dn=0)
        states.append(_cc(dut)[0])
        if states[-1] == 8:
            break
    seq = [states[0]] + [x for i, x in enumerate(states[1:], 1) if x != states[i - 1]]
    assert seq[-1] == 8 and _cc(dut)[5] == 1 and _cc(dut)[4] == 0, seq
    restarts = sum(1 for a, b in zip(seq, seq[1:]) if a == 4 and b == 1)
    assert restarts == 3, seq
    for _ in range(20):
        await _cycle(dut, up=0x0001)
        assert _cc(dut)[0] == 8
    await _cycle(dut, en=0)
    await _cycle(dut, en=1, warm=1, init_band=2, init_code=10)
    for _ in range(40):
        await _cycle(dut, warm=0, up=0x0001)
        assert _cc(dut)[0] != 8


@cocotb.test()
async def cocotb_cdr_ctrl_after_a_wrap_the_band_above_hands_over_at_its_bottom_on_dn_pushes(dut):
    """A sweep with no catch from band 1 wraps to band 2 (CLEAR, then the frequency loop at band 2
    code 0); there, dn flags only (the data's runs, no up) push at the bottom: after N_SAT_DN = 4
    pushes the logic hands over at band 2 code 0 (SWEEP in band 2) and never moves back down to
    band 1."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=1, init_code=250)
    seen = []
    for n in range(400):
        st = _cc(dut)[0]
        fd = st == 3 and _cc(dut)[1] == 2                     # dn flags in band 2's frequency loop
        await _cycle(dut, warm=0, up=0x0001, dn=0, fd_dn=int(fd), fd_up=0)
        seen.append(_cc(dut))
    i_wrap = next(i for i, x in enumerate(seen) if x[0] == 3 and x[1] == 2)
    after = seen[i_wrap:]
    i_sweep = next(i for i, x in enumerate(after) if x[0] == 4)
    assert after[i_sweep][1:3] == (2, 0) and 4 <= i_sweep <= 8, after[:i_sweep + 1]
    assert all(x[1] == 2 and x[5] == 0 for x in after[:i_sweep + 1]), after[:i_sweep + 1]


@pytest.mark.parametrize("test", [
    "cocotb_cdr_ctrl_a_dead_input_waits_and_the_datas_return_starts_a_cold_acquisition",
    "cocotb_cdr_ctrl_restarts_end_in_cal_fail_after_n_restart",
    "cocotb_cdr_ctrl_after_a_wrap_the_band_above_hands_over_at_its_bottom_on_dn_pushes",
    "cocotb_cdr_ctrl_cold_start_tests_each_bands_bottom_from_the_top_down",
    "cocotb_cdr_ctrl_a_warm_start_at_band_3_runs_in_band_2",
    "cocotb_cdr_ctrl_a_quiet_top_of_a_lower_band_moves_up_and_hands_over_there",
    "cocotb_cdr_ctrl_two_failed_checks_after_a_hand_over_restart_the_frequency_loop_warm"])
def test_cdr_ctrl(tmp_path, test):
    _run(tmp_path, "cdr_ctrl", CC_PARAMS, test, sources=CC_SOURCES)


# cdr_ctrl's nudge (CC_PARAMS with N_FLOCK = 8, N_NUDGE = 4; K_F,up 8 LSB and K_F,nudge as
# designed, NUDGE LSB): a clock that goes quiet after an up is shown NUDGE LSB higher after N_NUDGE
# quiet words

CCN_PARAMS = {**CC_PARAMS, "N_FLOCK": 8, "N_NUDGE": 4}
NUDGE = acquire.rtl_parameter("KF_NUDGE") // 2 ** acquire.rtl_parameter("FB")
"""cdr_ctrl's K_F,nudge in whole LSB, as written (the known answers below follow it)."""
VOTES = dict(up=0x0101, dn=0x1010)     # balanced votes: the data are there, v = 0 (no catch)


def test_the_nudge_tests_take_the_designs_nudge():
    assert NUDGE >= 1 and "KF_NUDGE" not in CCN_PARAMS and "FB" not in CCN_PARAMS


async def _warm_freq(dut, band: int, code: int) -> None:
    """A warm start at band and code, cycled until the frequency loop runs (FREQ, its preset over)."""
    await _start(dut, CC_IN)
    await _cycle(dut, en=1, warm=1, init_band=band, init_code=code, **VOTES)
    for _ in range(8):
        await _cycle(dut, warm=0, **VOTES)
        if int(dut.state.value) == 3:
            break
    assert _cc(dut)[:3] == (3, band, code), _cc(dut)
    await _cycle(dut, **VOTES)                  # the preset's word: the loop runs from the next


async def _quiet(dut, words: int) -> list:
    """(state, code) after each of `words` words with no flag."""
    seen = []
    for _ in range(words):
        await _cycle(dut, fd_up=0, fd_dn=0, **VOTES)
        seen.append(tuple(_cc(dut)[i] for i in (0, 2)))
    return seen


async def _dead_zone_hand_over(dut, nudge_lsb: int) -> None:
    await _warm_freq(dut, 2, 100)
    await _cycle(dut, fd_up=1, **VOTES)                     # an up: code 108, the nudge armed
    assert _cc(dut)[:3] == (3, 2, 108), _cc(dut)
    seen = await _quiet(dut, 12)
    # quiet words 1 .. 3 at 108, 4 .. 8 at 108 + the nudge, the hand-over after the 8th (N_FLOCK)
    assert seen[:3] == [(3, 108)] * 3, seen
    assert seen[3:8] == [(3, 108 + nudge_lsb)] * 5, seen
    assert seen[8][0] == 4, seen                             # SWEEP: handed over after N_FLOCK words
    assert seen[8][1] == 100, seen                           # at K_F,up under f: the nudge not in it
    assert all(st == 4 and 100 <= c <= 102 for st, c in seen[8:]), seen


@cocotb.test()
async def cocotb_cdr_ctrl_a_quiet_clock_after_an_up_is_nudged_and_hands_over_as_before(dut):
    """A clock within the dead zone: after an up (code 108) no flag comes; the code shows 108 + NUDGE
    from the N_NUDGE-th (4th) quiet word, not the 3rd, and the logic hands over after the N_FLOCK-th
    (8th), not the 7th, to the phase loop at 100 (K_F,up under f, as without the nudge)."""
    await _dead_zone_hand_over(dut, NUDGE)


@cocotb.test()
async def cocotb_cdr_ctrl_with_the_nudge_off_the_same_clock_hands_over_at_the_same_word_and_code(dut):
    """N_NUDGE = 0: the same case shows 108 throughout and hands over at the same word, at 100."""
    await _dead_zone_hand_over(dut, 0)


@cocotb.test()
async def cocotb_cdr_ctrl_a_parked_clock_answers_its_nudge_and_the_frequency_loop_resumes(dut):
    """A clock parked at a silent period: quiet after the up at 108; the nudge shows 108 + NUDGE after
    the 4th quiet word, and the detector answers there (an up): f steps by K_F,up to 116 and the
    frequency loop runs on (no hand-over); a flag as the 4th quiet word puts the nudge 4 words
    later; quiet again after the next up (124), it hands over at 116 after N_FLOCK quiet words."""
    await _warm_freq(dut, 2, 100)
    await _cycle(dut, fd_up=1, **VOTES)
    seen = await _quiet(dut, 4)
    assert seen == [(3, 108)] * 3 + [(3, 108 + NUDGE)], seen
    await _cycle(dut, fd_up=1, **VOTES)                      # the answer at the nudged code
    assert _cc(dut)[:3] == (3, 2, 116), _cc(dut)
    seen = await _quiet(dut, 3)
    await _cycle(dut, fd_up=1, **VOTES)                      # an up as the 4th quiet word: no nudge
    seen.append(tuple(_cc(dut)[i] for i in (0, 2)))
    assert seen == [(3, 116)] * 3 + [(3, 124)], seen
    seen = await _quiet(dut, 10)
    assert seen[:3] == [(3, 124)] * 3 and seen[3:8] == [(3, 124 + NUDGE)] * 5, seen
    assert seen[8] == (4, 116), seen                         # handed over at K_F,up under f


@cocotb.test()
async def cocotb_cdr_ctrl_with_no_up_in_the_run_a_quiet_clock_gets_no_nudge(dut):
    """No up since the frequency loop's preset (warm at band 2 code 100, no flag): the code stays at
    100 for N_FLOCK quiet words and hands over there (no up: at f itself)."""
    await _warm_freq(dut, 2, 100)
    seen = await _quiet(dut, 10)
    assert seen[:7] == [(3, 100)] * 7 and seen[8][0] == 4 and seen[8][1] == 100, seen


@pytest.mark.parametrize("test", [
    "cocotb_cdr_ctrl_a_quiet_clock_after_an_up_is_nudged_and_hands_over_as_before",
    "cocotb_cdr_ctrl_a_parked_clock_answers_its_nudge_and_the_frequency_loop_resumes",
    "cocotb_cdr_ctrl_with_no_up_in_the_run_a_quiet_clock_gets_no_nudge"])
def test_cdr_ctrl_nudge(tmp_path, test):
    _run(tmp_path, "cdr_ctrl", CCN_PARAMS, test, sources=CC_SOURCES)


def test_cdr_ctrl_nudge_off(tmp_path):
    _run(tmp_path, "cdr_ctrl", {**CCN_PARAMS, "N_NUDGE": 0},
         "cocotb_cdr_ctrl_with_the_nudge_off_the_same_clock_hands_over_at_the_same_word_and_code",
         sources=CC_SOURCES)


@pytest.mark.parametrize("module,sources,params,ok", [
    ("lock_detect", None, {"N_FLOCK": 8, "N_NUDGE": 4}, True),             # N_FLOCK - 4: the last allowed
    ("lock_detect", None, {"N_FLOCK": 8, "N_NUDGE": 5}, False),
    ("lock_detect", None, {"N_FLOCK": 8, "N_NUDGE": 0}, True),             # no nudge
    ("lock_detect", None, {"N_FLOCK": 8, "N_NUDGE": -1}, False),
    ("lock_detect", None, {"N_FLOCK": 0, "N_NUDGE": 0}, False),
    ("freq_loop", None, {"KF_UP": 2048, "KF_NUDGE": 2048}, True),          # an up's step: the largest
    ("freq_loop", None, {"KF_UP": 2048, "KF_NUDGE": 2049}, False),
    ("freq_loop", None, {"KF_NUDGE": 0}, False),
    ("cdr_ctrl", CC_SOURCES, {"N_FLOCK": 32, "N_NUDGE": 29}, False),       # through the top's parameters
    ("cdr_ctrl", CC_SOURCES, {"N_FLOCK": 32, "N_NUDGE": 28}, True),
])
def test_a_nudge_parameter_out_of_its_range_stops_the_build(tmp_path, module, sources, params, ok):
    """The range checks are elaboration errors in Icarus (and in Verilator and yosys, the lint and the
    synthesis check): a value out of range builds nothing, the bounds themselves build."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    srcs = [RTL / f for f in sources] if sources else [RTL / f"{module}.sv"]

    def build():
        runner.build(sources=srcs, hdl_toplevel=module, build_dir=tmp_path / "sim_build", build_args=["-g2012"],
                     timescale=("1ns", "1ps"), parameters=params, always=True, log_file=tmp_path / "build.log")
    if ok:
        build()
    else:
        with pytest.raises(BaseException):
            build()
        log = (tmp_path / "build.log").read_text()
        assert any(f"{name} must" in log for name in ("N_NUDGE", "KF_NUDGE", "N_FLOCK")), log[-2000:]
