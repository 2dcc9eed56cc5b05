"""The host channel: its equations against known answers; the SPICE file's transient against the
inverse FFT of the netlist's own S21 (cursors -1 to +3) and its ac sweep against the equations
over frequency and at 4 GHz; and a broken file that must fail."""
from __future__ import annotations

import shutil

import numpy as np
import pytest

from skacq import ROOT, channel as ch, spice

LINE = ROOT / "benches" / "channel_line.sp"
DECK = ROOT / "benches" / "channel.sp"
AC = """channel loss at 4 GHz, leg p, 50 ohm ports
.include {line}
Vs src 0 dc 0 ac 2
Rs src tp 50
Rsn tn 0 50
Xch tp tn rp rn host_channel
Rl rp 0 50
Rln rn 0 50
.control
ac lin 3 3.9e9 4.1e9
meas ac s21_4ghz_db find vdb(rp) at=4e9
echo skacq_run_complete
.endc
.end
"""


@pytest.fixture(scope="module")
def spice_pulse(tmp_path_factory):
    return ch.run_pulse(tmp_path_factory.mktemp("pulse"), LINE)


UI = 125e-12
CURSORS = range(-1, 4)
CURSOR_TOL_V = 0.5e-3
"""Each cursor of the SPICE transient within 0.5 mV (a quarter of a percent of the main cursor)
of the inverse FFT of the netlist's own S21; they agree to about 0.06 mV."""
S21_TOL_DB = 0.4
"""|S21| of the SPICE ladder within 0.4 dB of the equations from 50 MHz to 10 GHz (the ladder
is 0.35 dB lossier near 10 GHz: the bridged Ts follow the causal form of the loss)."""


def _cursors(t, v, t_main):
    """v at the main cursor's time t_main and at whole UIs either side (CURSORS), V."""
    return np.array([np.interp(t_main + k * UI, t, v) for k in CURSORS])


def _ifft_cursors(h_of_f, t_main=None, shift_s=0.0):
    t, v = ch.pulse_response(h_of_f)
    if t_main is None:
        t_main = ch.peak(t, v)[0]
    return _cursors(t + shift_s, v, t_main)


def _main_time():
    return ch.peak(*ch.pulse_response(ch.s21_netlist))[0]


def test_spice_pulse_cursors_match_the_ifft_of_the_netlists_own_s21(spice_pulse):
    t0 = _main_time()
    sp = _cursors(*spice_pulse, t0)
    nl = _ifft_cursors(ch.s21_netlist, t0)
    assert 0.15 < nl[1] < 0.3 and 4.3e-9 < t0 < 4.6e-9             # the known answer, roughly
    assert np.abs(sp - nl).max() <= CURSOR_TOL_V, (sp, nl)
    # the pre-cursor is the causal one (about 22 mV), not the equations' (about 50 mV)
    assert 0.015 < sp[0] < 0.03


def test_the_cursor_check_catches_more_loss_a_shift_of_5_ps_and_the_equations(spice_pulse):
    t0 = _main_time()
    sp = _cursors(*spice_pulse, t0)
    leg = ch.netlist_leg()
    more = ch.SpiceLeg(leg.z0_t, leg.td_t, leg.z0_c, leg.td_c, leg.c_pad, leg.sections + leg.sections[:1])
    fewer = ch.SpiceLeg(leg.z0_t, leg.td_t, leg.z0_c, leg.td_c, leg.c_pad, leg.sections[:-1])
    for wrong in (_ifft_cursors(more.s21, t0), _ifft_cursors(fewer.s21, t0),
                  _ifft_cursors(ch.s21_netlist, t0, shift_s=5e-12), _ifft_cursors(ch.s21_netlist, t0, shift_s=-5e-12),
                  _ifft_cursors(ch.s21_channel, t0)):
        assert np.abs(sp - wrong).max() > CURSOR_TOL_V, (sp, wrong)


def test_spice_s21_follows_the_equations_and_its_own_abcd_over_frequency(tmp_path):
    f, db = ch.run_ac(tmp_path, LINE, f_start=50e6, f_stop=10e9, points=200)
    eq = 20 * np.log10(np.abs(ch.s21_channel(f)))
    own = 20 * np.log10(np.abs(ch.s21_netlist(f)))
    assert np.abs(db - own).max() <= 0.01
    assert np.abs(db - eq).max() <= S21_TOL_DB
    longer = ch.TRACE.with_length(1.05 * ch.TRACE.length_m)          # 5 % more line
    assert np.abs(db - 20 * np.log10(np.abs(ch.s21_channel(f, longer)))).max() > S21_TOL_DB
    assert np.abs(db + 2 * ch.loss_db(ch.s21_channel(f))).max() > S21_TOL_DB   # twice the loss in dB


def test_spice_loss_at_4ghz_is_within_0p2_db_of_the_equations_and_in_the_specification(tmp_path):
    log = spice.run(AC.format(line=LINE), tmp_path, "ac")
    loss_sp = -spice.measure(log, "s21_4ghz_db")["s21_4ghz_db"]
    loss_eq = float(ch.loss_db(ch.s21_channel(4e9)))
    assert loss_eq == pytest.approx(14.25, abs=0.01)
    assert abs(loss_sp - loss_eq) <= 0.2
    assert 14.0 <= loss_sp <= 14.5


def test_the_bench_deck_prints_the_loss_and_fails_when_its_measure_fails(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    shutil.copy(LINE, good / "channel_line.sp")
    log = spice.run(DECK.read_text(), good, "channel")
    assert 14.0 <= spice.values(log)["loss_4ghz_db"] <= 14.5
    bad = tmp_path / "bad"
    bad.mkdir()
    shutil.copy(LINE, bad / "channel_line.sp")
    with pytest.raises(spice.SpiceError):
        spice.run(DECK.read_text().replace("at=4e9", "at=40e9"), bad, "channel")
    assert "loss_4ghz_db =" not in (bad / "channel.log").read_text()


@pytest.mark.parametrize("damage", ["truncated", "missing", "garbled"])
def test_a_garbled_or_missing_channel_file_fails(tmp_path, damage):
    text = LINE.read_text()
    path = tmp_path / "channel_line.sp"
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        path.write_text(text.replace("z0=50", "z0=", 1).replace("rel=10", "rel=", 1))
    with pytest.raises(spice.SpiceError):
        spice.run(AC.format(line=path), tmp_path, "ac")


def _tokens(text):
    """Words of a netlist, numbers (also after key=) as floats, for a comparison that does not
    hang on the last printed digit."""
    out = []
    for w in text.split():
        key, _, val = w.rpartition("=")
        try:
            out.append((key, float(val)))
        except ValueError:
            out.append((w, None))
    return out


def test_the_channel_file_is_what_the_generator_writes():
    got, want = _tokens(LINE.read_text()), _tokens(ch.spice_text())
    assert len(got) == len(want)
    for (kg, vg), (kw, vw) in zip(got, want):
        assert kg == kw
        if vw is not None:
            assert vg == pytest.approx(vw, rel=1e-4, abs=1e-30)
    first = LINE.read_text().splitlines()[:3]
    assert "GENERATED by skacq/channel.py" in first[1]
    assert "python3 -m skacq.channel --write benches/channel_line.sp" in first[2]
    text = LINE.read_text()
    assert "res_scale" not in text and "cap_scale" not in text
    assert not any(w in text.upper() for w in ("LTRA", "TXL", "CPL"))
    elements = [l for l in text.splitlines() if l and l[0] in "RLCT"]
    assert len(elements) == ch.fit_leg().elements() <= 300


def test_equations_known_answers():
    f = np.array([1e8, 1e9, 4e9, 1e10])
    # a lossless section between its own impedance passes everything: |S21| = 1
    lossless = ch.Section("x", 50.0, 4.0, 0.0, 1e9, 1e9, 0.0, 0.3)     # no loss: k_r = 0, huge conductor
    assert np.allclose(np.abs(ch.s21(ch.abcd_line(f, lossless))), 1.0, atol=1e-9)
    # its phase is the delay ell*sqrt(eps_r)/c
    ph = np.angle(ch.s21(ch.abcd_line(np.array([1e8]), lossless)))[0]
    assert -ph == pytest.approx(2 * np.pi * 1e8 * 0.3 * 2 / ch.C0_LIGHT, rel=1e-6)
    # a lone shunt pad: S21 = 1/(1 + j*omega*C*Z0/2)
    pad = ch.s21(ch.abcd_shunt(1j * 2 * np.pi * f * ch.C_PAD))
    assert np.allclose(pad, 1 / (1 + 1j * 2 * np.pi * f * ch.C_PAD * 25.0))
    # a matched lossy trace loses alpha*ell, alpha = R/(2 Z0) + G Z0/2, within 1 % at 4 GHz
    s = ch.TRACE
    a = ((s.R_dc + s.R_s * np.sqrt(4e9)) / 100 + ch.G(4e9, s) * 25) * s.length_m
    assert -np.log(np.abs(ch.s21(ch.abcd_line(np.array([4e9]), s))))[0] == pytest.approx(a, rel=0.01)
    # the symbols: R_dc = 1/(sigma*w*t), skin effect equal in resistance and internal reactance
    assert s.R_dc == pytest.approx(1 / (5.8e7 * 127e-6 * 17.5e-6))
    z = ch.Z(np.array([1e9]), s)[0] - 1j * 2 * np.pi * 1e9 * s.L - s.R_dc
    assert z.real == pytest.approx(z.imag)
    assert ch.Z(np.array([1e9]), s)[0] == pytest.approx(
        ch.R(1e9, s) + 1j * 2 * np.pi * 1e9 * (ch.L_int(1e9, s) + s.L))


UIC = """channel between 50 ohm to a 0.54 V source at each end, {what}
.include {line}
Vb bias 0 0.54
Rs bias tp 50
Rsn bias tn 50
Xch tp tn rp rn host_channel {params}
Rl rp bias 50
Rln rn bias 50
{ic}
.control
{analysis}
echo skacq_run_complete
.endc
.end
"""
TRAN = """tran 5p 10n 0 5p uic
meas tran rp_min min v(rp) from=0 to=10n
meas tran rp_max max v(rp) from=0 to=10n"""


def test_the_lines_initial_state_holds_the_pads_under_uic_and_its_absence_does_not(tmp_path):
    """Every node but the T lines' state starts from the operating point (.ic, as the lane's
    start_state gives it); the lines start at vicp, vicn, or at 0 V when they are not given."""
    from skacq.frontend import ic_lines
    op = spice.run(UIC.format(what="op", line=LINE, params="", ic="", analysis="op\nprint all"), tmp_path / "op", "op")
    ic = ic_lines(op)
    held = spice.measure(spice.run(UIC.format(what="uic", line=LINE, params="vicp=0.54 vicn=0.54", ic=ic,
                                              analysis=TRAN), tmp_path / "ic", "uic"), "rp_min", "rp_max")
    assert held["rp_min"] == pytest.approx(0.54, abs=1e-4) and held["rp_max"] == pytest.approx(0.54, abs=1e-4)
    dropped = spice.measure(spice.run(UIC.format(what="uic", line=LINE, params="", ic=ic, analysis=TRAN),
                                      tmp_path / "none", "uic"), "rp_min")
    assert dropped["rp_min"] < 0.4            # started at 0 V, the line drains the pad for its delay
