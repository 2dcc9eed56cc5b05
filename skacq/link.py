"""The bit-by-bit link model of the slice, one clk_word period (16 bits) a call.

Signal path, one function or class per block, in this order:

    Tx            transmitter: PRBS7 or PRBS31, a rate offset in ppm, sinusoidal jitter
    FrontEnd      transmitter, channel, rx_term, ctle (loaded by the samplers and din_buf) as the
                  pulse response p(t) at the slicer input, measured on transistors at the corner
    sample        four samplers (d0 on cki, d1 on ckib, e0 on ckq, e1 on ckqb): offset, noise,
                  aperture
    votes         the half-rate Alexander votes as bbpd's header defines them
    din_edges,    the frequency detector at bit level: din from the slicer-input crossings,
    fd_faster,    fd_faster's windows, fd_slower's enclosure,
    fd_slower,
    fd_sw_flags   fd_sw's SW latch and its capture of flag pulses into words
    deserialise   the 1:16 words with the vote word one cki period behind
    error_probability  the estimated error probability of each data sample
    Ring          f(band, code) of the three-band ring as a phase accumulator, with a stated
                  random jitter on each edge
    Link          the loop of the above, driven word by word: link.word(code, band, fd_en)
    slicer_waveform, fd_flag_rates   the model's figures beside the transistors' (eye, flag rates)

Units: s, V, Hz throughout; UI = 125 ps at 8 Gb/s (the rate of the measured pulse, LinkParams.ui_s);
the data's rate is the transmitter's (Tx's ui_s, any rate of the continuous-rate range: ui_of_rate),
and the clock's random jitter is stated in UI of that rate. Every figure the model takes is a field of
LinkParams, measured by the benches at the corner (skacq.blocks.measure) except the stated
assumptions rj_ui_rms and sampler_sigma_v (the specification's 12 mV until the sampler's own bench
measures it). placeholder_params() is for tests only.

Time base: t = 0 is the start of the transmitter's pattern; bit k starts at the transmitter's EMF
at t_k (Tx.edge_times), and the pulse response p(tau) is the slicer-input response at tau after
the start of a bit (PulseResponse's t0_s is the tau of its first sample).

Timing of one call (one clk_word period, the k-th call, k = 0, 1, ...):
    cki rising edges c_{8k} .. c_{8k+7} take the data word's samples: data(2j) = d0 at c_{8k+j},
    data(2j+1) = d1 at the ckib edge half a period later (deser's header); data0 is the oldest.
    The word stands on the outputs from just after the clk_word edge E_{k+1} = c_{8k+8} +
    clk_word_delay_s (Word.t_s; c_{8k+8} is the cki edge that raises clk_word, deser's header:
    22.83 ps at tt, measured at each corner: clk_word_delay_s), and the logic reads it 50 ps before E_{k+2} (Word.t_read_s, the edge from which
    the lane counts its latency). The vote word beside it holds the votes of cki periods 8k-1 .. 8k+6 (one period
    behind: deser's header): up(2j) = upe(8k-1+j), up(2j+1) = upo(8k-1+j), and likewise dn.
    fd_up, fd_dn of the word: at least one flag pulse that started after E_k + clear_end and no
    later than E_{k+1} + capture, less those that went with the word before (fd_sw's merge:
    fd_sw_flags; fd_sw's header; LinkParams.sw_capture).
    code, band, fd_en given to call k are the logic's outputs after it has read the word of call
    k-1 (on a bench that clocks the logic once between calls). They set period k+1, the cki
    periods from c_{8k+8}: on the slice, word k-1 stands on the outputs from E_k, is read 50 ps
    before E_{k+1} and registered at E_{k+1}, and the new outputs reach the DAC just after E_{k+1};
    the model changes the ring's frequency at the cki edge c_{8k+8}, clk_word_delay_s before
    E_{k+1}, and lets the DAC and the ring settle at once. So the samples of period k act on the
    clock from period k+2 on, as on the slice. The first call's values also set period 0 (the
    logic's reset values).
"""
from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass, field
from typing import Any

import numpy as np

from . import prbs

UI_S = 125e-12
"""Unit interval at 8 Gb/s, s: the rate at which the block measurements take the pulse."""
IQ_AT_HZ = 4e9
"""The cki frequency at which LinkParams.iq_s (cki rising to ckq rising) is stated: the model's ckq
lies iq_s * IQ_AT_HZ periods after cki at any frequency. A fixed delay (the model before the
continuous-rate mode) put ckq at 0.125 of a period at 2 GHz in place of the ring's quarter, and at
4 Gb/s the edge samplers a quarter of a UI from the data samplers: a slipping loop then voted 4
votes a word down of about 7.5 (the logic's catch by chance below the data rate)."""
RATE_MIN_GBPS = 4.0
RATE_MAX_GBPS = 8.0
"""The continuous-rate mode's range of data rates, Gb/s (the specification's 4 to 8 Gb/s)."""
WORD_BITS = 16
CKI_PER_WORD = 8
RJ_UI_RMS_ASSUMED = 0.01
"""Stated assumption: random jitter of each clock edge, UI rms (1.25 ps rms), not measured."""
SAMPLER_SIGMA_V_SPEC = 12e-3
"""The specification's limit of the sampler offset sigma, V: the model's offsets are drawn from it
until the sampler's own bench measures the sigma."""
N_BANDS = 3
"""Bands of the ring: 0 the lowest, 1 the middle, 2 the top (cdr_ctrl's band[1:0]; 3 is never driven)."""
CODES = 256
"""DAC codes of each band (8 bits)."""
CLK_WORD_DELAY_S = 22e-12
"""clk_word rises this long after the cki edge that raises it: the placeholder's figure (tt,
skacq.datapath.clk_word_delay, deser.sp's header: 22.83 ps; 28.88 ss, 19.47 ff). The benches take
the one measured at their corner (skacq.blocks.measure)."""


def ui_of_rate(rate_gbps: float) -> float:
    """The unit interval (s) of a data rate in Gb/s; ValueError for a rate that is not a finite
    number within the continuous-rate range RATE_MIN_GBPS .. RATE_MAX_GBPS."""
    try:
        r = float(rate_gbps)
    except (TypeError, ValueError) as e:
        raise ValueError(f"a data rate must be a number of Gb/s, got {rate_gbps!r}") from e
    if not math.isfinite(r) or not RATE_MIN_GBPS - 1e-9 <= r <= RATE_MAX_GBPS + 1e-9:
        raise ValueError(f"data rate {rate_gbps!r} Gb/s is outside the slice's range, "
                         f"{RATE_MIN_GBPS:g} to {RATE_MAX_GBPS:g} Gb/s")
    return 1e-9 / r


class LinkParamsError(ValueError):
    """Parameters the model can't take: a missing, extra, non-finite or wrongly shaped field."""


# --------------------------------------------------------------------------------------------
# Parameters


@dataclass
class LinkParams:
    """Every figure the model takes, SI units (s, V, Hz). Names as the block measurements give them.

    Front end (skacq.frontend.pulse_response, noise, aperture):
      dt_s, t0_s, v, dc_v: the pulse response p(t0_s + i dt_s) = v[i] (V) at the slicer input
        (differential) to one bit a_k = +1 against the mean: v(t) = dc + sum_k a_k p(t - t_k).
      din_delay_rise_s: a rising slicer-input zero crossing (a data rise) to din's rising vdd/2
        crossing, where fd_faster takes a data rise; dinb_delay_rise_s: a falling one (a data
        fall) to dinb's rise, where both halves take a data fall; dinb_delay_fall_s: a data rise
        to dinb's fall, where fd_slower takes it (its din pin reaches no device).
      noise_v_rms: input-referred noise at the slicer input (front end and sampler), V rms.
      aperture_s: effective sampling instant after the clock's rising vdd/2 crossing.
      sampler_sigma_v: sigma of the four samplers' offsets (the specification's 12 mV until
        measured).
    Frequency detector (skacq.fdmeas.windows):
      fdf_start_s, fdf_end_s: fd_faster's window after cki rising (both din edges of a lone bit
        inside it flag up); fdfq_start_s, fdfq_end_s: the same after ckq rising; all four measured
        with a clock of period fd_period_s. The cell arms its window on ckib's fall (cki's rise)
        and ends it on a delayed ckeb rise, ckeb being ckib interpolated a share fdf_end_phase of
        the period earlier from the ring's taps (spice/clk_mix.sp, spice/fd_faster.sp), so the
        model starts a window at c + fdf_start and ends it at
        c + (duty - fdf_end_phase) T + (fdf_end - (duty - fdf_end_phase) fd_period): the window is
        the clock's high half less a deficit that grows with the period, fdf_end_phase of it, and
        still widens as the clock slows, by (duty - fdf_end_phase) of each ps the period grows.
      fdf_end_phase: that share, 0 to under 1/2 (0: a window end on ckib itself, a fixed deficit);
        0.036, the slope of ckeb's lead over ckib between 4 and 2 GHz at tt (skacq.fdmeas's
        clock runs, clk_mix of 1.875 / 0.625 fF; 0.034 at ss, 0.038 at ff: skacq.rateblocks holds
        the law against each corner).
      fds_lead_s, fds_lag_s: fd_slower flags dn when din rises at least fds_lead before a cki
        (ckq) rising edge and falls at least fds_lag after that clock's falling edge.
      up_width_s, dn_width_s: widths of the up and dn pulses.
      sw_capture: fd_sw's capture, thresholds after each rising clk_word edge on the time at which
        a flag pulse starts (fd_sw.sp: a request register toggles on the flag, an acknowledge
        register takes it at each rising clk_word edge, the word's flag is the acknowledge's
        change): {'capture_s': a pulse that starts no later than this after the edge belongs to the
        word before it (negative: before the edge), 'clear_end_s': one that starts later than this
        belongs to the word after}, equal for a cell that loses no pulse (skacq.fdmeas.windows
        gives them so; a pulse that starts between the two would be lost), and optionally
        'merge_end_s' (not before capture_s): a pulse that starts after clear_end_s and no later
        than merge_end_s while the word before was flagged by that flag is taken into that word
        (its request is still waiting to be acknowledged) and flags no word of its own; without
        it, merge_end_s = capture_s (no merge).
    Clock (skacq.ring.table):
      f_hz: (3, 256) frequency of cki at (band, code), band 0 the lowest .. 2 the top, as the ring
        gives it (it need not rise with the code: a DAC that is not monotonic is run as it is, and
        a start that can't reach the data's rate ends unlocked); iq_s: cki rising to ckq rising at
        a cki of IQ_AT_HZ (4 GHz; the ring's quadrature is a share of its period, and the model
        scales it with the period: Ring);
      f_regular: (3, 256) booleans, whether the ring gives a regular clock at (band, code)
        (skacq.ring.PERIOD_SPREAD_MAX); None: every code. At a code without one the model has no
        clock to run (Link.word raises NoClock, and the loop's start ends there unlocked: skacq.loop);
        f_hz there holds the mean of an irregular clock, or 0 for a band with no clock at all.
      duty: share of the period that cki (and ckq) is high, 0 to 1; a duty of 0 or 1 is a clock that
        never toggles: no code has a clock (clock_at).
    Votes and flags as the transistors give them (skacq.blocks.params_from):
      vote_sign: +1 when the transistors' up votes mean "clock late" (bbpd's header, the logic's
        convention), -1 when they mean "clock early": the model then swaps up and dn.
      up_flags, dn_flags: 1 when fd_faster (fd_slower) flagged in its window tests, 0 when it never
        did: the model then gives that half no pulse (its window figures are not used). A window
        that ends before it starts (fdf_end_s <= fdf_start_s) is a window that catches no lone bit
        at the clock it was measured with (fd_faster).
    Stated assumptions and constants:
      rj_ui_rms: random jitter of each clock edge (UI rms), independent from edge to edge.
      ui_s: the unit interval at which the pulse was measured (125 ps).
      clk_word_delay_s: clk_word's delay after the cki edge that raises it (deser's header).
    """
    dt_s: float
    t0_s: float
    v: np.ndarray
    dc_v: float
    noise_v_rms: float
    aperture_s: float
    din_delay_rise_s: float
    dinb_delay_rise_s: float
    dinb_delay_fall_s: float
    fdf_start_s: float
    fdf_end_s: float
    fdfq_start_s: float
    fdfq_end_s: float
    fds_lead_s: float
    fds_lag_s: float
    up_width_s: float
    dn_width_s: float
    sw_capture: dict
    f_hz: np.ndarray
    iq_s: float
    sampler_sigma_v: float = SAMPLER_SIGMA_V_SPEC
    rj_ui_rms: float = RJ_UI_RMS_ASSUMED
    ui_s: float = UI_S
    duty: float = 0.5
    clk_word_delay_s: float = CLK_WORD_DELAY_S
    fd_period_s: float = 250e-12
    fdf_end_phase: float = 0.036
    f_regular: Any = None
    vote_sign: float = 1.0
    up_flags: float = 1.0
    dn_flags: float = 1.0

    def __post_init__(self):
        for f in dataclasses.fields(self):
            if f.name in ("v", "f_hz", "sw_capture", "f_regular"):
                continue
            x = getattr(self, f.name)
            if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
                raise LinkParamsError(f"{f.name} must be a number, got {x!r}")
            if not math.isfinite(float(x)):
                raise LinkParamsError(f"{f.name} is not finite ({x!r})")
            setattr(self, f.name, float(x))
        v = np.asarray(self.v, dtype=float)
        if v.ndim != 1 or v.size < 4:
            raise LinkParamsError(f"v must be a 1-D pulse of at least 4 samples, got shape {v.shape}")
        if not np.all(np.isfinite(v)):
            raise LinkParamsError("v holds NaN or infinite values")
        self.v = v
        self.f_regular = check_regular(self.f_regular)
        self.f_hz = check_ring_table(self.f_hz, self.f_regular)
        if not isinstance(self.sw_capture, dict) or not (
                {"capture_s", "clear_end_s"} <= set(self.sw_capture) <= {"capture_s", "clear_end_s", "merge_end_s"}):
            raise LinkParamsError("sw_capture must be a dict with 'capture_s' and 'clear_end_s' and at most "
                                  f"'merge_end_s', got {self.sw_capture!r}")
        cap = {k: float(x) for k, x in self.sw_capture.items()}
        if not all(math.isfinite(x) for x in cap.values()):
            raise LinkParamsError(f"sw_capture holds a non-finite value: {cap}")
        cap.setdefault("merge_end_s", cap["capture_s"])
        if cap["merge_end_s"] < cap["capture_s"]:
            raise LinkParamsError(f"sw_capture's merge end lies before its capture: {cap}")
        self.sw_capture = cap
        positive = ("dt_s", "ui_s", "fd_period_s") + (("up_width_s",) if self.up_flags else ()) \
            + (("dn_width_s",) if self.dn_flags else ())
        for name in positive:
            if getattr(self, name) <= 0:
                raise LinkParamsError(f"{name} must be positive, got {getattr(self, name)!r}")
        for name in ("noise_v_rms", "sampler_sigma_v", "rj_ui_rms"):
            if getattr(self, name) < 0:
                raise LinkParamsError(f"{name} must not be negative, got {getattr(self, name)!r}")
        if not 0 <= self.duty <= 1:
            raise LinkParamsError(f"duty must lie between 0 and 1, got {self.duty!r}")
        if not (isinstance(self.fdf_end_phase, (int, float)) and 0 <= self.fdf_end_phase < 0.5):
            raise LinkParamsError(f"fdf_end_phase must lie from 0 to under a half period, got {self.fdf_end_phase!r}")
        if self.vote_sign not in (-1.0, 1.0):
            raise LinkParamsError(f"vote_sign must be +1 or -1, got {self.vote_sign!r}")
        for name in ("up_flags", "dn_flags"):
            if getattr(self, name) not in (0.0, 1.0):
                raise LinkParamsError(f"{name} must be 1 (the half flags) or 0 (it never does), "
                                      f"got {getattr(self, name)!r}")

    def clock_at(self, band: int, code: int) -> bool:
        """Whether the ring gives a clock that the model can run at (band, code): a regular clock
        there (f_regular) and a duty strictly between 0 and 1."""
        return bool(self.f_regular[band, int(code)]) and 0.0 < self.duty < 1.0

    def to_json(self) -> str:
        """The parameters as a JSON text (arrays as lists), for a bench to hand to its cocotb run."""
        d = {}
        for f in dataclasses.fields(self):
            x = getattr(self, f.name)
            d[f.name] = x.tolist() if isinstance(x, np.ndarray) else x
        return json.dumps(d, allow_nan=False)

    @classmethod
    def from_json(cls, text: str) -> "LinkParams":
        """LinkParams from to_json()'s text. Raises LinkParamsError on a missing or unknown field."""
        try:
            d = json.loads(text)
        except json.JSONDecodeError as e:
            raise LinkParamsError(f"not JSON: {e}") from e
        if not isinstance(d, dict):
            raise LinkParamsError("the JSON text must hold one object")
        names = {f.name for f in dataclasses.fields(cls)}
        required = {f.name for f in dataclasses.fields(cls)
                    if f.default is dataclasses.MISSING and f.default_factory is dataclasses.MISSING}
        if set(d) - names:
            raise LinkParamsError(f"unknown fields {sorted(set(d) - names)}")
        if required - set(d):
            raise LinkParamsError(f"missing fields {sorted(required - set(d))}")
        return cls(**d)


def check_regular(f_regular) -> np.ndarray:
    """The table's regularity (LinkParams.f_regular) as a boolean array of shape (N_BANDS, CODES):
    None gives every code True. LinkParamsError when it is not of that shape or holds values other
    than booleans (0 and 1 are taken)."""
    if f_regular is None:
        return np.ones((N_BANDS, CODES), dtype=bool)
    try:
        r = np.asarray(f_regular)
    except (TypeError, ValueError) as e:
        raise LinkParamsError(f"f_regular is not a table: {e}") from e
    if r.shape != (N_BANDS, CODES):
        raise LinkParamsError(f"f_regular must have shape ({N_BANDS}, {CODES}) (band, code), got {r.shape}")
    if r.dtype != bool:
        if r.dtype.kind not in "iu" or not np.all(np.isin(r, (0, 1))):
            raise LinkParamsError("f_regular must hold booleans")
        r = r.astype(bool)
    return r


def check_ring_table(f_hz, f_regular=None) -> np.ndarray:
    """The ring table f_hz as a float array of shape (N_BANDS, CODES) = (3, 256), Hz: finite, and
    positive at every code that f_regular (check_regular; None: every code) marks regular, not
    negative at the others (0: a band with no clock). LinkParamsError otherwise (a table of the
    two-band ring, (2, 256), is refused). The table is taken as it is: a frequency that does not
    rise with the code (a DAC that is not monotonic) is the ring's, and the model runs on it; the
    bands' overlap is the ring bench's row, not the model's: a table that misses it still runs."""
    try:
        f = np.asarray(f_hz, dtype=float)
    except (TypeError, ValueError) as e:
        raise LinkParamsError(f"f_hz is not a table of numbers: {e}") from e
    if f.shape != (N_BANDS, CODES):
        raise LinkParamsError(f"f_hz must have shape ({N_BANDS}, {CODES}) (band, code), got {f.shape}")
    reg = check_regular(f_regular)
    if not np.all(np.isfinite(f)) or not np.all(f[reg] > 0) or np.any(f < 0):
        raise LinkParamsError("f_hz must be finite, positive at every regular code and not negative elsewhere")
    return f


class NoClock(RuntimeError):
    """A period at a band and code where the ring gives no clock the model can run
    (LinkParams.clock_at): the slice's logic, clocked by the ring's word clock, stops there."""

    def __init__(self, band: int, code: int, reason: str):
        super().__init__(f"no regular clock at band {band} code {code}: {reason}")
        self.band, self.code, self.reason = int(band), int(code), reason


SYNTHETIC_BANDS_HZ = ((1.60e9, 2.50e9), (2.35e9, 3.55e9), (3.35e9, 4.75e9))
"""The synthetic three-band table's (lowest, highest) frequency of bands 0, 1, 2 (Hz): a stand-in
for the three-band ring until its table is measured, not the ring. Neighbouring bands overlap by
16.7 % of the narrower band's range (0.15 of 0.90 GHz, 0.20 of 1.20 GHz); band 2's bottom is 16 %
below 4 GHz, more than the frequency detector's dead zone (a few per cent to about 10 %)."""
SYNTHETIC_STEP_RATIO = 1.5
"""The synthetic table's code step at code 255 over that at code 0, in each band (the step rises
along the band, as a current DAC into a ring does)."""


def synthetic_ring_table(bands_hz=SYNTHETIC_BANDS_HZ, step_ratio: float = SYNTHETIC_STEP_RATIO) -> np.ndarray:
    """A (3, 256) ring table for tests and design studies, not a measurement:

        f(b, c) = lo_b + (hi_b - lo_b) * ((1 - a) x + a x^2),  x = c / 255,  a = (r - 1) / (r + 1)

    so that f(b, 0) = lo_b, f(b, 255) = hi_b and the step df/dc at code 255 is r = step_ratio
    times that at code 0. bands_hz: (lo_b, hi_b) of each band, Hz."""
    if len(bands_hz) != N_BANDS or not step_ratio > 0:
        raise LinkParamsError(f"need {N_BANDS} bands and a positive step ratio")
    a = (step_ratio - 1.0) / (step_ratio + 1.0)
    x = np.arange(CODES) / (CODES - 1.0)
    shape = (1.0 - a) * x + a * x * x
    return check_ring_table(np.vstack([lo + (hi - lo) * shape for lo, hi in bands_hz]))


def placeholder_params() -> LinkParams:
    """Parameters for the model's own tests ONLY, typed in from the datasheet and the cells'
    headers; the benches always use measured ones (skacq.blocks.measure).

    Pulse: a smooth main cursor of 150 mV peaking 4.425 ns after the bit's start (the delay of the
    channel's pulse peak in the datasheet), 12 mV of first post-cursor, 5 mV of pre-cursor and a
    decaying tail: an eye of 241 mVppd and 0.90 UI at 8 Gb/s (PRBS7, skacq.eye on slicer_waveform),
    near the datasheet's 215 mVppd and 0.91 UI at tt.
    din delays 28 ps (din_buf.sp, tt, as first written). Noise 1 mV rms and aperture 5 ps, round
    figures below the measured ones (skacq.frontend at tt: 2.45 mV rms, 1.85 ps). fd_faster window
    16 to 136 ps after cki and after ckq (the first fd_faster.sp; now 16 to 129 ps); fd_slower
    lead 6 ps, lag 1 ps (fd_slower.sp, tt); up 63 ps, dn 55 ps; fd_sw's word boundary 47 ps after
    the clk_word edge (skacq.fdmeas at tt: 46.6 to 49.8 ps). Not the slice at any corner: only the
    tests' known answers rest on these.
    Ring: the synthetic three-band table (synthetic_ring_table: bands 1.60 - 2.50, 2.35 - 3.55 and
    3.35 - 4.75 GHz, 4.0 GHz near band 2 code 131, about 0.14 % a code there); iq 62.5 ps (a
    quarter period).
    """
    dt = 1e-12
    t0 = 3.5e-9
    tau = t0 + dt * np.arange(2400)          # to 5.9 ns: the last tail bump ends at 5.675 ns
    t_pk = 4.425e-9
    x = (tau - t_pk) / UI_S

    def bump(c):  # raised-cosine bump of one UI half width, centred c UI after the main cursor
        y = np.abs(x - c)
        return np.where(y < 1.0, 0.5 * (1 + np.cos(np.pi * y)), 0.0)

    v = 0.150 * bump(0) + 0.005 * bump(-1) + 0.012 * bump(1)
    for j in range(2, 10):
        v = v + 0.006 * 0.6 ** (j - 2) * bump(j)
    f_hz = synthetic_ring_table()
    return LinkParams(dt_s=dt, t0_s=t0, v=v, dc_v=0.0, noise_v_rms=1e-3, aperture_s=5e-12,
                      din_delay_rise_s=28e-12, dinb_delay_rise_s=28e-12, dinb_delay_fall_s=28e-12,
                      fdf_start_s=16e-12, fdf_end_s=136e-12, fdfq_start_s=16e-12, fdfq_end_s=136e-12,
                      fds_lead_s=6e-12, fds_lag_s=1e-12, up_width_s=63e-12, dn_width_s=55e-12,
                      sw_capture={"capture_s": 47e-12, "clear_end_s": 47e-12},
                      f_hz=f_hz, iq_s=62.5e-12)


# --------------------------------------------------------------------------------------------
# Transmitter


class Tx:
    """The transmitter: bit k (a_k = +1 for a one, -1 for a zero) starts at the EMF at

        t_k = (k + phase) * UI / (1 + ppm * 1e-6) + (A / 2) * UI * sin(2 pi f_sj t0_k),

    t0_k = (k + phase) * UI / (1 + ppm * 1e-6), A = sj_uipp (UI peak to peak), f_sj = sj_hz. The
    sine is taken at the jitter-free instant t0_k in place of t_k itself: the two differ by at most
    (A/2) UI 2 pi f_sj * (A/2) UI, under 1e-3 ps for 1 UIpp at 5 MHz.

    pattern: 'prbs7' (x^7 + x^6 + 1, seed 0x7F unless given) or 'prbs31' (x^31 + x^28 + 1, seed
    0x7FFFFFFF), first bit first; or a 1-D array of 0/1 that is sent once and then repeated.
    Before bit 0 the EMF sits at its mid level (a_{-1} = 0), as the bench transmitter's does.
    gap_s: (t_start, t_end), s, or None: the data stop for that span, every bit k whose t0_k lies
    in [t_start, t_end) sent as a zero (a constant low level on the line, no transition), and the
    pattern goes on after it as if it had been sent all along (a far end whose data path paused).
    """

    def __init__(self, pattern: Any = "prbs7", ppm: float = 0.0, sj_uipp: float = 0.0,
                 sj_hz: float = 5e6, seed: int | None = None, phase_ui: float = 0.0,
                 ui_s: float = UI_S, gap_s=None):
        for name, x in (("ppm", ppm), ("sj_uipp", sj_uipp), ("sj_hz", sj_hz), ("phase_ui", phase_ui),
                        ("ui_s", ui_s)):
            if not math.isfinite(x):
                raise ValueError(f"{name} must be finite, got {x!r}")
        if ui_s <= 0 or sj_uipp < 0 or sj_hz < 0 or ppm <= -1e6:
            raise ValueError("ui_s must be positive, sj_uipp and sj_hz not negative, ppm above -1e6")
        self.ppm, self.sj_uipp, self.sj_hz, self.phase_ui, self.ui_s = ppm, sj_uipp, sj_hz, phase_ui, ui_s
        self.gap_s, self._gap_bits = None, None
        if gap_s is not None:
            try:
                g0, g1 = (float(x) for x in gap_s)
            except (TypeError, ValueError) as e:
                raise ValueError(f"gap_s must be (t_start, t_end) in s, got {gap_s!r}") from e
            if not (math.isfinite(g0) and math.isfinite(g1) and 0 <= g0 < g1):
                raise ValueError(f"gap_s must be finite with 0 <= t_start < t_end, got {gap_s!r}")
            self.gap_s = (g0, g1)
            # the bits whose t0_k = (k + phase) ui_tx lies in [g0, g1)
            self._gap_bits = (math.ceil(g0 / self.ui_tx_s - phase_ui), math.ceil(g1 / self.ui_tx_s - phase_ui))
        if isinstance(pattern, str):
            if pattern == "prbs7":
                self._taps = prbs.PRBS7_TAPS
                self._hist = prbs.seed_history(prbs.SEED if seed is None else seed, 7)
            elif pattern == "prbs31":
                self._taps = prbs.PRBS31_TAPS
                self._hist = prbs.seed_history(prbs.PRBS31_SEED if seed is None else seed, 31)
            else:
                raise ValueError(f"pattern must be 'prbs7', 'prbs31' or an array of bits, not {pattern!r}")
            self._fixed = None
        else:
            b = np.asarray(pattern, dtype=float)
            if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
                raise ValueError("a pattern array must be a non-empty 1-D array of 0 and 1")
            self._fixed = b.astype(np.uint8)
        self.pattern = pattern if isinstance(pattern, str) else "bits"
        self._bits = np.empty(0, dtype=np.uint8)

    @property
    def ui_tx_s(self) -> float:
        """The transmitter's unit interval, UI / (1 + ppm 1e-6), s."""
        return self.ui_s / (1.0 + self.ppm * 1e-6)

    def bits(self, k0: int, k1: int) -> np.ndarray:
        """Bits k0 .. k1-1 (0/1, uint8) as sent, k0 >= 0: the pattern's, zeros in the gap."""
        if k0 < 0 or k1 < k0:
            raise ValueError(f"bits {k0}..{k1}: need 0 <= k0 <= k1")
        if self._fixed is not None:
            out = self._fixed[np.arange(k0, k1) % self._fixed.size]
        else:
            if k1 > self._bits.size:
                n = max(k1 - self._bits.size, 4096)
                hist = np.concatenate([self._hist, self._bits])[-self._taps[0]:]
                self._bits = np.concatenate([self._bits, prbs.lfsr_continue(hist, n, self._taps)])
            out = self._bits[k0:k1]
        if self._gap_bits is not None:
            lo, hi = max(k0, self._gap_bits[0]), min(k1, self._gap_bits[1])
            if lo < hi:
                out = out.copy()
                out[lo - k0:hi - k0] = 0
        return out

    def edge_times(self, k) -> np.ndarray:
        """t_k (s): the start of bit k at the EMF (class docstring), for an array of k."""
        t0_k = (np.asarray(k, dtype=float) + self.phase_ui) * self.ui_tx_s
        if self.sj_uipp == 0:
            return t0_k
        return t0_k + 0.5 * self.sj_uipp * self.ui_s * np.sin(2 * np.pi * self.sj_hz * t0_k)

    def first_bit_at(self, t) -> int:
        """Index of the last bit whose jitter-free start t0_k is at or before t (s); -1 if none."""
        return int(math.floor(t / self.ui_tx_s - self.phase_ui))


# --------------------------------------------------------------------------------------------
# Front end


STEP_GRID_S = 1e-12
"""Largest grid step of the model's step response: a coarser pulse grid is refined by cubic
(Catmull-Rom) interpolation of s to dt / ceil(dt / 1 ps)."""
WINDOW_S = 2e-9
"""Instants are evaluated in groups that span at most this long (one bit window a group)."""


class FrontEnd:
    """Slicer-input voltage from the measured pulse response, through the step response.

    The pulse p(tau) is given on tau_i = t0 + i dt for a bit of the measurement's UI (p = 0 before
    t0). Its step response (a transition from a = -1 to a = +1 at tau = 0) is

        s(tau) = sum_{j >= 0} 2 p(tau - j UI),

    on the same grid (refined to 1 ps or finer by cubic interpolation when dt is coarser: STEP_GRID_S),
    0 before t0 (the grid opens with one zero sample at t0 - dt), linear between grid points. s is
    exactly periodic (period UI) past tau_end, the last sample of p, and is continued so for
    WINDOW_S + 1 ns. With transitions at the bit starts t_m,

        v(t) = dc + sum_m (a_m - a_{m-1}) / 2 * s(t - t_m),     a_{-1} = 0 (the mid level),

    which equals dc + sum_k a_k p(t - t_k) when every t_m = m UI (the definition of p). A jittered
    or rate-offset edge moves its own transition only, so a bit between two edges lasts t_{k+1} -
    t_k. Truncation: for a group of instants (at most WINDOW_S apart) every bit from M0, the latest
    bit settled (t - t_m > tau_end) at the group's first instant, is summed with its own s; the
    bits before M0 are summed as a_{M0} / 2 * s(t - t_{M0}), i.e. at bit M0's phase of s's periodic
    part. That is exact without jitter at the measurement's rate; otherwise it differs by the
    ripple of s's periodic part (the pulse tail's truncation and fit error: a linear front end's
    settled step is flat) over the jitter of bits settled for more than tau_end.
    """

    def __init__(self, params: LinkParams):
        p = params.v
        self.dt, self.t0, self.dc, self.ui = params.dt_s, params.t0_s, params.dc_v, params.ui_s
        self.tau_end = self.t0 + self.dt * (p.size - 1)
        n_ui = int(math.ceil(self.ui / self.dt))
        grid = self.t0 + self.dt * np.arange(p.size)
        tau = self.t0 + self.dt * np.arange(p.size + n_ui)
        s = np.zeros(tau.size)
        for j in range(int((tau[-1] - self.t0) / self.ui) + 2):
            s += 2.0 * np.interp(tau - j * self.ui, grid, p, left=0.0, right=0.0)
        up = int(math.ceil(self.dt / STEP_GRID_S - 1e-9))
        if up > 1:                                           # Catmull-Rom refinement of s
            sp = np.concatenate([[0.0], s, [s[-1]]])
            u = np.arange(up) / up
            c = np.stack([-0.5 * u ** 3 + u ** 2 - 0.5 * u, 1.5 * u ** 3 - 2.5 * u ** 2 + 1.0,
                          -1.5 * u ** 3 + 2.0 * u ** 2 + 0.5 * u, 0.5 * u ** 3 - 0.5 * u ** 2])
            seg4 = np.stack([sp[:-3], sp[1:-2], sp[2:-1], sp[3:]], axis=1)  # points i-1 .. i+2
            s = np.append((seg4 @ c).reshape(-1), s[-1])
        self.dt_m = self.dt / up
        # periodic continuation past tau_end, far enough for a group of instants
        tau_m = self.t0 + self.dt_m * np.arange(s.size)
        n_ext = int(math.ceil((self.tau_end + WINDOW_S + 1e-9 - self.t0) / self.dt_m)) + 1
        tau_x_grid = self.t0 + self.dt_m * np.arange(n_ext)
        fold = tau_x_grid - self.ui * np.ceil(np.maximum(tau_x_grid - self.tau_end, 0.0) / self.ui)
        s_ext = np.interp(fold, tau_m, s)
        self.s = np.concatenate([[0.0], s_ext])              # index 0: tau = t0 - dt_m, s = 0
        self.seg = np.append(np.diff(self.s), 0.0)           # s[i+1] - s[i]
        self.n_grid = self.s.size
        self.tau_max = self.t0 + self.dt_m * (n_ext - 1)
        # a transition's own crossing: the first tau at which s reaches half its settled value
        s_inf = float(np.mean(s[-int(round(self.ui / self.dt_m)):]))
        if s_inf <= 0:
            raise LinkParamsError("the pulse's settled step is not positive: no NRZ eye")
        k = int(np.argmax(s >= 0.5 * s_inf))
        self.tau_x = float(tau_m[k - 1] + (0.5 * s_inf - s[k - 1]) / (s[k] - s[k - 1]) * self.dt_m) if k else float(tau_m[0])
        self.s_inf = s_inf
        self.truncation_v = 2.0 * abs(float(p[-1]))
        """The step's jump where the pulse's grid ends (2 |p(tau_end)|, V): its truncated tail."""

    def voltage(self, t, t_edge: np.ndarray, a: np.ndarray, da: np.ndarray, from_start: bool,
                with_slope: bool = False):
        """v(t) (V) at the instants t (s), and dv/dt (V/s) if with_slope.

        t_edge[i], a[i]: start time (s) and level (+1/-1) of consecutive bits; da = half_steps(a,
        from_start), (a_i - a_{i-1}) / 2. from_start: the first of them is bit 0 of the pattern
        (a_{-1} = 0, the mid level); otherwise the run must reach back to the latest bit settled at
        the earliest instant (ValueError if not), and it must hold a bit not yet begun at the
        latest one (ValueError if not).
        """
        t = np.asarray(t, dtype=float).reshape(-1)
        if t.size == 0:
            return (np.empty(0), np.empty(0)) if with_slope else np.empty(0)
        t_lo, t_hi = float(t.min()), float(t.max())
        if t_hi - t_lo <= WINDOW_S:
            return self._group(t, t_lo, t_hi, t_edge, a, da, from_start, with_slope)
        return self._rows(t, t_hi, t_edge, a, da, from_start, with_slope)

    def _rows(self, t, t_hi, t_edge, a, da, from_start, with_slope):
        """voltage() for instants spread wider than WINDOW_S: each instant its own bits M .. m_hi,
        M its latest settled bit (carrying a_M / 2, every bit up to M at M's phase)."""
        if t_edge[-1] <= t_hi - self.t0:
            raise ValueError("the bits given end before the latest instant: a later bit has begun")
        m_set = t_edge.searchsorted(t - self.tau_end, side="right") - 1   # M
        m_hi = t_edge.searchsorted(t - self.t0, side="right") - 1         # the last bit begun
        early = m_set < 0
        if early.any() and not from_start:
            raise ValueError("the bits given do not reach back to the latest settled bit")
        n_col = int((m_hi - m_set).max()) + 1
        m = m_set[:, None] + np.arange(n_col)
        np.maximum(m, 0, out=m)
        np.minimum(m, t_edge.size - 1, out=m)
        w = da[m] * (m <= m_hi[:, None])                    # (a_m - a_{m-1}) / 2, bits begun only
        w[:, 0] = np.where(early, da[0] * (m_hi >= 0), 0.5 * a[m[:, 0]])   # a_M / 2 (or a_0 / 2)
        if early.any():                                     # rows without a settled bit: bit 0 is
            w[early, 1:] = np.where(m[early, 1:] == m[early, :1], 0.0, w[early, 1:])   # counted once
        x = (t[:, None] - t_edge[m]) * (1.0 / self.dt_m) + (1.0 - self.t0 / self.dt_m)
        np.maximum(x, 0.0, out=x)
        np.minimum(x, self.n_grid - 1.000001, out=x)
        i = x.astype(np.intp)
        seg = self.seg[i]
        sw = w * seg
        v = (w * self.s[i] + (x - i) * sw).sum(1) + self.dc
        if not with_slope:
            return v
        return v, sw.sum(1) * (1.0 / self.dt_m)

    def _group(self, t, t_lo, t_hi, t_edge, a, da, from_start, with_slope):
        """voltage() for instants within WINDOW_S: one matrix of s over the bits M0 .. M1."""
        if t_edge[-1] <= t_hi - self.t0:
            raise ValueError("the bits given end before the latest instant: a later bit has begun")
        m0, m1 = (t_edge.searchsorted([t_lo - self.tau_end, t_hi - self.t0], side="right") - 1).tolist()
        if m0 < 0:
            if not from_start:
                raise ValueError("the bits given do not reach back to the latest settled bit")
            m0 = 0
            w = da[: m1 + 1]                                  # from the mid level: (a_0 - 0) / 2 first
        else:
            w = da[m0:m1 + 1].copy()
            w[0] = 0.5 * a[m0]                                # a_M0 / 2: every bit up to M0, settled
        if t_hi - t_edge[m0] > self.tau_max:
            raise ValueError("instants too far apart for the step's periodic continuation")
        x = (t[:, None] - t_edge[m0:m1 + 1]) * (1.0 / self.dt_m) + (1.0 - self.t0 / self.dt_m)
        np.maximum(x, 0.0, out=x)                             # before t0 - dt: s = 0
        i = x.astype(np.intp)
        seg = self.seg[i]
        v = (self.s[i] + (x - i) * seg) @ w + self.dc
        if not with_slope:
            return v
        return v, (seg @ w) * (1.0 / self.dt_m)


def half_steps(a: np.ndarray, from_start: bool) -> np.ndarray:
    """(a_i - a_{i-1}) / 2 of consecutive levels a (+1/-1); the first is a_0 / 2 when the run is the
    pattern's start (a_{-1} = 0, the mid level), else NaN (never used: see FrontEnd.voltage)."""
    da = np.empty(a.size)
    da[1:] = 0.5 * (a[1:] - a[:-1])
    if a.size:
        da[0] = 0.5 * a[0] if from_start else np.nan
    return da


# --------------------------------------------------------------------------------------------
# Samplers and votes


def sample(v: np.ndarray, n: np.ndarray, offset: np.ndarray) -> np.ndarray:
    """The samplers' decisions d = sign(v(t_clk + aperture) + n - offset) as 0/1 (1: v above)."""
    return (v + n - offset > 0).astype(np.uint8)


def votes(d0, d1, e0, e1, d0_next, mask: int = 1):
    """The half-rate Alexander votes of cki periods n, as bbpd.sp defines them:

        upe = d0(n) != d1(n)   and e0(n) == d1(n)      (clock late on the even edge)
        dne = d0(n) != d1(n)   and e0(n) == d0(n)      (clock early on the even edge)
        upo = d1(n) != d0(n+1) and e1(n) == d0(n+1)    (clock late on the odd edge)
        dno = d1(n) != d0(n+1) and e1(n) == d1(n)      (clock early on the odd edge)
    A vote up means the clock is late. The samples are 0/1 (ints or integer arrays), or
    bit-packed integers with one period a bit and `mask` the bits in use: != is xor and == is
    its complement. Returns (upe, dne, upo, dno) in the same form.
    """
    upe = (d0 ^ d1) & ~(e0 ^ d1) & mask
    dne = (d0 ^ d1) & ~(e0 ^ d0) & mask
    upo = (d1 ^ d0_next) & ~(e1 ^ d0_next) & mask
    dno = (d1 ^ d0_next) & ~(e1 ^ d1) & mask
    return upe, dne, upo, dno


# --------------------------------------------------------------------------------------------
# Frequency detector at bit level


NEWTON_STEPS = 3
"""Newton steps of the din edge search (each but the last with one evaluation of v and dv/dt)."""
NEWTON_TOL_S = 0.1e-12
"""A crossing whose last Newton step is longer than this goes to the bracketing search."""


def din_edges(fe: FrontEnd, t_edge: np.ndarray, a: np.ndarray, da: np.ndarray, from_start: bool,
              idx: np.ndarray, params: LinkParams, ui_tx_s: float, v0=None, dv0=None):
    """din's edges for the transmitted transitions idx (indices into t_edge/a, a[i] != a[i-1]).

    Transition m's slicer-input zero crossing x_m is the root of v(t) nearest t_m + tau_x (tau_x:
    a lone step's own crossing delay, FrontEnd.tau_x), in the transition's direction: Newton's
    method from t_m + tau_x, x <- x - v(x) / v'(x) (NEWTON_STEPS steps; v0, dv0: v and dv/dt at
    t_m + tau_x if the caller has them). Where Newton leaves t_m + tau_x +- UI_tx/2, meets a slope
    of the wrong sign or has not converged to NEWTON_TOL_S, a bracketing search takes over: v at 9
    points across t_m + tau_x +- UI_tx/2, the sign change in the transition's direction nearest
    the middle, linear interpolation, one regula-falsi step. din then crosses vdd/2 at

        t_din = x_m + din_delay_rise   (rising, a_m = +1),   x_m + dinb_delay_rise   (falling),

    the edges as fd_faster takes them (din's rise, dinb's rise); fd_slower's are slower_edges'.

    A transition with no crossing in its bracket (an eye closed at the crossing) gives no din edge.
    Returns (t_din, rising) as arrays, in time order of the transitions.
    """
    if idx.size == 0:
        return np.empty(0), np.empty(0, dtype=bool)
    ui = ui_tx_s
    rising = a[idx] > 0
    sgn = np.where(rising, 1.0, -1.0)
    x_start = t_edge[idx] + fe.tau_x
    x = x_start.copy()
    if v0 is None:
        v0, dv0 = fe.voltage(x, t_edge, a, da, from_start, with_slope=True)
    w, dw = v0 * sgn, dv0 * sgn
    ok = np.ones(idx.size, dtype=bool)
    step = np.zeros(idx.size)
    for it in range(NEWTON_STEPS):
        ok &= dw > 0
        step = np.where(ok, -w / np.where(ok, dw, 1.0), 0.0)
        x = x + step
        ok &= np.abs(x - x_start) < 0.5 * ui
        x = np.where(ok, x, x_start)               # a lost one waits for the bracketing search
        if it < NEWTON_STEPS - 1:
            v, dv = fe.voltage(x, t_edge, a, da, from_start, with_slope=True)
            w, dw = v * sgn, dv * sgn
    ok &= np.abs(step) < NEWTON_TOL_S
    found = ok.copy()
    bad = np.flatnonzero(~ok)
    if bad.size:
        off = np.linspace(-0.5, 0.5, 9) * ui
        tp = x_start[bad, None] + off[None, :]
        wp = fe.voltage(tp.ravel(), t_edge, a, da, from_start).reshape(tp.shape) * sgn[bad, None]
        cross = (wp[:, :-1] < 0) & (wp[:, 1:] >= 0)
        j = np.argmin(np.abs(np.arange(8) - 3.5)[None, :] + np.where(cross, 0.0, 1e9), axis=1)
        r = np.arange(bad.size)
        t1, t2, w1, w2 = tp[r, j], tp[r, j + 1], wp[r, j], wp[r, j + 1]
        tx_ = t1 - w1 * (t2 - t1) / np.where(w2 == w1, 1.0, w2 - w1)
        wx = fe.voltage(tx_, t_edge, a, da, from_start) * sgn[bad]
        lo = wx < 0                                # the root lies in [tx_, t2] if wx < 0
        ta, tb = np.where(lo, tx_, t1), np.where(lo, t2, tx_)
        wa, wb = np.where(lo, wx, w1), np.where(lo, w2, wx)
        x[bad] = ta - wa * (tb - ta) / np.where(wb == wa, 1.0, wb - wa)
        found[bad] = cross[r, j]
    t_din = x + np.where(rising, params.din_delay_rise_s, params.dinb_delay_rise_s)
    return t_din[found], rising[found]


def fd_faster(x: np.ndarray, win_start: np.ndarray, win_end: np.ndarray) -> np.ndarray:
    """fd_faster: up when a whole lone din bit lies inside a window.

    x: din's edge times (sorted, alternating direction); windows [win_start, win_end] (s), one
    per cki (and ckq) rising edge c: [c + fdf_start, c + (duty - phi) T + fdf_end - (duty - phi) fd_period],
    phi = fdf_end_phase (and
    the same from ckq's edge q with fdfq_*): the end follows the clock's fall (LinkParams).
    A window flags when two consecutive din edges x_i, x_{i+1} both lie in it
    (win_start <= x_i and x_{i+1} <= win_end); the up pulse starts at x_{i+1}, the edge that
    completes the bit. Returns the start times of the up pulses (one per flagging window).
    """
    if x.size < 2 or win_start.size == 0:
        return np.empty(0)
    i = np.searchsorted(x, win_start, side="left")
    ok = i + 1 < x.size
    i1 = np.minimum(i + 1, x.size - 1)
    flag = ok & (x[i1] <= win_end)
    return x[i1[flag]]


def slower_edges(x: np.ndarray, rising: np.ndarray, params: "LinkParams") -> np.ndarray:
    """fd_slower's data edges from fd_faster's (din_edges): it takes a data rise on dinb's fall,

        x_s = x + (dinb_delay_fall - din_delay_rise)   (rising),   x   (falling: dinb's rise for both).
    """
    return x + np.where(rising, params.dinb_delay_fall_s - params.din_delay_rise_s, 0.0)


def fd_slower(x: np.ndarray, rising: np.ndarray, ck_rise: np.ndarray, ck_fall: np.ndarray,
              lead_s: float, lag_s: float) -> np.ndarray:
    """fd_slower: dn when a whole clock high pulse lies inside a din '1'.

    For each clock pulse [ck_rise, ck_fall] (cki and ckq), dn when din rose at or before
    ck_rise - lead and does not fall before ck_fall + lag:
        x_i <= ck_rise - lead with edge i rising, and x_{i+1} >= ck_fall + lag (or no later edge).
    The dn pulse starts at ck_fall (D-FF2 passes Q1 to DN on the clock's fall). Returns the
    start times.
    """
    if x.size == 0 or ck_rise.size == 0:
        return np.empty(0)
    i = np.searchsorted(x, ck_rise - lead_s, side="right") - 1
    ic = np.maximum(i, 0)
    high = (i >= 0) & rising[ic]
    nxt = np.minimum(i + 1, x.size - 1)
    stays = (i + 1 >= x.size) | (x[nxt] >= ck_fall + lag_s)
    return ck_fall[high & stays]


MERGE_GAP_S = 12.5e-12
"""Two pulses of one flag (the OR of the two clock phases' halves) closer than this count as one:
the OR's output does not come back through vdd/2 between them (fd_slower.sp: one 119 ps dn when
both phases fire in turn, the cki phase's pulse cleared as the ckq phase's starts)."""


def merge_pulses(starts: np.ndarray, width_s: float) -> list[tuple[float, float]]:
    """The flag's pulses [start, start + width] as (start, end), overlapping or nearly touching
    ones (gap under MERGE_GAP_S) merged into one, in time order."""
    out: list[list[float]] = []
    for s in sorted(np.asarray(starts, dtype=float).tolist()):
        e = s + width_s
        if out and s <= out[-1][1] + MERGE_GAP_S:
            out[-1][1] = max(out[-1][1], e)
        else:
            out.append([float(s), float(e)])
    return [(s, e) for s, e in out]


def fd_sw_flags(pulses: list[tuple[float, float]], e_prev: float, e_word: float, sw_capture: dict,
                prev_flag: bool = False) -> bool:
    """fd_sw's flag of one word: at least one pulse caught for the word presented at e_word.

    fd_sw takes each pulse into a word by the time at which it starts, ts (sw_capture, after each
    rising clk_word edge): a pulse [ts, te] is read in this word when
        e_prev + clear_end  <  ts  <=  e_word + capture,
    so each pulse counts in one word; one that starts in (e + capture, e + clear_end] is lost.
    Merge: when the word before was flagged (prev_flag), a pulse with
        e_prev + clear_end  <  ts  <=  e_prev + merge_end
    went with it (fd_sw's request was still waiting for its acknowledge) and flags nothing here.
    """
    lo = e_prev + sw_capture["clear_end_s"]
    hi = e_word + sw_capture["capture_s"]
    merged = e_prev + sw_capture.get("merge_end_s", sw_capture["capture_s"]) if prev_flag else lo
    return any(max(lo, merged) < ts <= hi for ts, _ in pulses)


# --------------------------------------------------------------------------------------------
# Deserialiser and the error-rate estimate


_WEIGHTS = (1 << np.arange(WORD_BITS)).astype(np.int64)


def deserialise(d0, d1, upe, dne, upo, dno) -> tuple[int, int, int]:
    """The 1:16 words (deser's header), bit i = data{i}, data0 the oldest:

        data(2j) = d0(8k + j),  data(2j+1) = d1(8k + j)          j = 0..7, cki periods of the word
        up(2j) = upe(8k - 1 + j), up(2j+1) = upo(8k - 1 + j)     the vote word one period behind
        dn(2j) = dne(8k - 1 + j), dn(2j+1) = dno(8k - 1 + j)
    d0, d1: the word's 8 periods; upe .. dno: the 8 periods 8k-1 .. 8k+6. Returns (data, up, dn).
    """
    def word(even, odd):
        b = np.empty(WORD_BITS, dtype=np.int64)
        b[0::2], b[1::2] = even, odd
        return int(b @ _WEIGHTS)
    return word(d0, d1), word(upe, upo), word(dne, dno)


def error_probability(v_det_v, offset_v, noise_v_rms: float, slope_v_per_s, sigma_t_s: float, sent=None):
    """Estimated error probability of each data sample:

        P = Q(|v_det - offset| / sqrt(noise^2 + (slope * sigma_t)^2)),

    v_det the noise-free slicer-input voltage at the sampling instant (V), offset the sampler's
    (V), noise the input-referred noise (V rms), slope dv/dt at the instant (V/s), sigma_t the
    random jitter of the instant (s rms). With `sent` (the bit each sample belongs to, 0/1) the
    margin is signed, m = (v_det - offset)(2 sent - 1), and P = Q(m / sigma): a sample whose
    noise-free decision is already wrong counts as 1 - Q(|m| / sigma); without it, P is the
    probability that noise and jitter flip the noise-free decision. sigma = 0 gives 0 or 1
    (1/2 at a margin of exactly 0). Raises ValueError on a non-finite input or a negative sigma.
    """
    v = np.asarray(v_det_v, dtype=float)
    off = np.asarray(offset_v, dtype=float)
    sl = np.asarray(slope_v_per_s, dtype=float)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(off)) and np.all(np.isfinite(sl))
            and math.isfinite(noise_v_rms) and math.isfinite(sigma_t_s)):
        raise ValueError("error_probability: a non-finite input")
    if noise_v_rms < 0 or sigma_t_s < 0:
        raise ValueError("error_probability: noise and jitter must not be negative")
    m = v - off
    if sent is None:
        m = np.abs(m)
    else:
        b = np.asarray(sent, dtype=float)
        if not np.all((b == 0) | (b == 1)):
            raise ValueError("error_probability: sent must be 0/1")
        m = m * (2 * b - 1)
    sigma = np.broadcast_to(np.sqrt(noise_v_rms ** 2 + (sl * sigma_t_s) ** 2), np.broadcast(m, sl).shape)
    m = np.broadcast_to(m, sigma.shape)
    return _q_margins(m.ravel(), sigma.ravel()).reshape(sigma.shape)


# --------------------------------------------------------------------------------------------
# Ring


class Ring:
    """cki from the ring's f(band, code) as a phase accumulator, and the other three clocks.

        phi(t) = phi(t_a) + f(band, code) * (t - t_a)    (phi in cki periods, f from f_hz[band, code],
                                                          band 0 .. 2, code 0 .. 255)

    cki's n-th rising edge lies at the jitter-free instant c_n where phi = n; a code given for a
    period changes f from the period's first edge on (Link's module docstring: the latency). Each
    clock edge that the slice uses then takes its own Gaussian draw of rj_ui_rms * UI
    (independent from edge to edge and from clock to clock, a stated random jitter, not measured):
        cki   = c_n + j,   ckib = c_n + T/2 + j',   ckq = c_n + iq + j'',   ckqb = c_n + iq + T/2 + j''',
    T = 1/f of the period, iq = iq_s * IQ_AT_HZ * T: ckq is two of the ring's eight stage delays
    after cki, a fixed share of the period at any code (iq_s is that delay at a 4 GHz cki); cki and
    ckq fall duty * T after their rising edges (same draw as the rise). clock_hz (if given) fixes f
    and ignores band and code.
    """

    def __init__(self, params: LinkParams, t_first_s: float, rng: np.random.Generator,
                 clock_hz: float | None = None, ui_s: float | None = None):
        self.p = params
        self.t_next = float(t_first_s)
        self.rng = rng
        self.clock_hz = clock_hz
        # rj_ui_rms is in UI of the data's rate (ui_s; the measurement's UI when not given)
        self.sigma_t = params.rj_ui_rms * (params.ui_s if ui_s is None else ui_s)
        self._j, self._j_i = np.empty((0, 4, CKI_PER_WORD)), 0

    def frequency(self, band: int, code: int) -> float:
        """f (Hz) of cki at (band, code): band 0, 1 or 2 (0 the lowest), code 0 .. 255; the DAC takes
        the integer code only. ValueError on a band or code outside those (band 3 is never driven)."""
        if self.clock_hz is not None:
            return float(self.clock_hz)
        if isinstance(band, bool) or band not in range(N_BANDS):
            raise ValueError(f"band must be 0, 1 or 2, not {band!r}")
        if int(code) != code or not 0 <= code <= 255:
            raise ValueError(f"code must be an integer 0..255, not {code!r}")
        return float(self.p.f_hz[band, int(code)])

    def period(self, f_hz: float) -> dict:
        """The next clk_word period (8 cki periods) at f: nominal cki edges c_nom[0..8] (s), the
        period T (s), and edges (4, 8): the jittered rising edges of cki, ckib, ckq, ckqb in
        periods 0..7 (s)."""
        T = 1.0 / f_hz
        c_nom = self.t_next + T * _ARANGE9
        self.t_next = float(c_nom[-1])
        iq = self.p.iq_s * IQ_AT_HZ * T                  # the quadrature: a share of the period
        edges = c_nom[:-1] + np.array([[0.0], [T / 2], [iq], [iq + T / 2]])
        if self.sigma_t > 0:
            if self._j_i >= len(self._j):
                self._j = self.rng.normal(0.0, self.sigma_t, (RNG_BLOCK, 4, CKI_PER_WORD))
                self._j_i = 0
            edges += self._j[self._j_i]
            self._j_i += 1
        return {"c_nom": c_nom, "T": T, "edges": edges}


_ARANGE9 = np.arange(CKI_PER_WORD + 1, dtype=float)


# --------------------------------------------------------------------------------------------
# The loop


@dataclass
class Word:
    """One clk_word period of the model: what the logic reads, and the truth for judging it.

    data, up, dn: the 16-bit words, bit i = data{i} (up{i}, dn{i}); fd_up, fd_dn: fd_sw's flags.
    t_s: the clk_word rising edge E_{k+1} after which the word stands on the outputs (s; it is
    c_{8k+8} + clk_word_delay_s, so the period after it starts at the cki edge t_s -
    clk_word_delay_s). t_read_s: the next rising edge E_{k+2}, 50 ps before which the logic reads
    the word (the lane's "edge that presents" a word, from which its latency is counted).
    f_ck_hz: cki's frequency during the period; band, code, fd_en: what the period ran with.
    sent: the bits the data samples belong to (bit i for data{i}; the sample at t belongs to the
    bit k with t_k + tau_x <= t < t_{k+1} + tau_x). bit_errors: data bits that differ from them,
    over bits_compared samples (samples before the first bit arrives are not compared).
    slips: data samples whose bit is not the one after the previous sample's (a skipped or
    repeated bit). p_err: the sum of the samples' estimated error probabilities
    (error_probability, signed by the bit sent). margins_v: (v_det - offset) * a of each data
    sample, V. phase_ui: mean position of the data samples within their bits (0 at the bit's
    crossing, 1 at the next). n_up_pulses, n_dn_pulses: pulses of fd_faster and fd_slower in the
    period (dn before SW's mask).
    """
    data: int
    up: int
    dn: int
    fd_up: bool
    fd_dn: bool
    t_s: float
    t_read_s: float
    f_ck_hz: float
    band: int
    code: int
    fd_en: bool
    sent: int
    bit_errors: int
    bits_compared: int
    slips: int
    p_err: float
    phase_ui: float
    n_up_pulses: int
    n_dn_pulses: int
    margins_v: np.ndarray = field(repr=False)


class Link:
    """The slice bit by bit, one clk_word period a call of word().

    params: LinkParams; tx: Tx; seed: seeds three independent generators (numpy default_rng of
    [seed, 0], [seed, 1], [seed, 2]): the four sampler offsets (d0, d1, e0, e1), drawn once from
    N(0, sampler_sigma_v); the samplers' noise, N(0, noise_v_rms) a decision; the clock edges'
    random jitter. t_first_s: the first cki edge (default: once bit 0's transient has settled,
    tau_end + 2 UI after the pattern's start). clock_hz: a fixed cki frequency in place of the ring
    (the detector's flag-rate runs).
    """

    def __init__(self, params: LinkParams, tx: Tx, seed: int = 1, t_first_s: float | None = None,
                 clock_hz: float | None = None):
        if not isinstance(params, LinkParams):
            raise TypeError("params must be LinkParams")
        if not isinstance(tx, Tx):
            raise TypeError("tx must be Tx")
        self.p, self.tx = params, tx
        self.fe = FrontEnd(params)
        self.offsets_v = np.random.default_rng([seed, 0]).normal(0.0, params.sampler_sigma_v, 4)
        self.rng_n = np.random.default_rng([seed, 1])
        if t_first_s is None:
            t_first_s = float(tx.edge_times(0)) + self.fe.tau_end + 2 * tx.ui_s
        self.ring = Ring(params, t_first_s, np.random.default_rng([seed, 2]), clock_hz, ui_s=tx.ui_s)
        self.sigma_t = params.rj_ui_rms * tx.ui_s
        self._sj_bits = int(math.ceil(tx.sj_uipp / 2)) + 2
        self._off16 = np.empty(WORD_BITS)
        self._off16[0::2], self._off16[1::2] = self.offsets_v[0], self.offsets_v[1]
        self._off32 = np.repeat(self.offsets_v, CKI_PER_WORD)
        self._fdf_start = np.repeat([params.fdf_start_s, params.fdfq_start_s], CKI_PER_WORD)
        # the windows' ends, counted from the clock's rise plus (duty - fdf_end_phase) T: fixed
        # delays after the delayed ckeb rise, ckeb a share fdf_end_phase of the period before ckib
        self._fdf_end = np.repeat([params.fdf_end_s, params.fdfq_end_s], CKI_PER_WORD) \
            - (params.duty - params.fdf_end_phase) * params.fd_period_s
        # bit buffer: bits lo .. lo + len - 1 (start times, levels, half steps)
        self._lo = 0
        self._t = np.empty(0)
        self._a = np.empty(0)
        self._da = np.empty(0)
        self._tc = np.empty(0)                   # t_k + tau_x: where each bit's slicer window starts
        # din edges found so far, and the next transition to look at
        self._x = np.empty(0)
        self._xr = np.empty(0, dtype=bool)
        self._next_tr = 1
        self._fd_on = False
        self._prev = (0, 0, 0, 0)    # d0, d1, e0, e1 of the previous word's last cki period
        self._prev_bit = None        # bit index of the previous data sample
        self._pend_up: list[tuple[float, float]] = []   # flag pulses not yet read
        self._flag_before = (False, False)               # fd_up, fd_dn of the word before (fd_sw's merge)
        self._pend_dn: list[tuple[float, float]] = []
        self._nz, self._nz_i = np.empty((0, 4 * CKI_PER_WORD)), 0
        self._lookahead_bits = int(math.ceil((self.fe.tau_x - self.fe.t0 + ui_tx_max(tx)) / tx.ui_tx_s)) + 2 + self._sj_bits
        self._ahead_s = (2 * self._lookahead_bits + 2 * self._sj_bits + 64) * tx.ui_tx_s
        self._t_sw = None            # time SW was set, None while clear
        self._sw_hold_unset = False  # fd_flag_rates: SW never set
        self._setting = None         # (band, code, fd_en) for the next period
        self._e_prev = None          # clk_word edge that started this period
        self.n_words = 0

    # -- bits -------------------------------------------------------------------------------
    def _bits_covering(self, t_min: float, t_max: float):
        """Bit buffer covering instants t_min .. t_max (s): from the latest settled bit of t_min
        to past the last bit begun by t_max. Returns (t_edge, a, da, from_start, lo)."""
        k_lo = max(0, self.tx.first_bit_at(t_min - self.fe.tau_end) - self._sj_bits)
        k_hi = max(self.tx.first_bit_at(t_max - self.fe.t0) + self._sj_bits + 1, k_lo + 2)
        hi = self._lo + self._t.size
        if k_lo < self._lo or k_lo > hi:
            self._lo, self._t, self._a, self._da, hi = k_lo, np.empty(0), np.empty(0), np.empty(0), k_lo
            self._tc = np.empty(0)
        if k_hi > hi:
            n_new = max(k_hi - hi, 512)
            t_new = self.tx.edge_times(np.arange(hi, hi + n_new))
            a_new = 2.0 * self.tx.bits(hi, hi + n_new) - 1.0
            da_new = np.empty(n_new)
            da_new[1:] = 0.5 * (a_new[1:] - a_new[:-1])
            if hi == 0:
                da_new[0] = 0.5 * a_new[0]               # from the mid level
            elif self._a.size:
                da_new[0] = 0.5 * (a_new[0] - self._a[-1])
            else:
                da_new[0] = np.nan                       # never used (FrontEnd.voltage)
            self._tc = np.concatenate([self._tc, t_new + self.fe.tau_x])
            self._t = np.concatenate([self._t, t_new])
            self._a = np.concatenate([self._a, a_new])
            self._da = np.concatenate([self._da, da_new])
        if k_lo - self._lo > 4096:                       # drop what no later instant needs
            cut = k_lo - self._lo
            self._t, self._a, self._da, self._lo = self._t[cut:], self._a[cut:], self._da[cut:], k_lo
            self._tc = self._tc[cut:]
        return self._t, self._a, self._da, self._lo == 0, self._lo

    # -- random draws, in blocks (the same numbers as one draw at a time would give, in order)
    def _noise(self) -> np.ndarray:
        if self._nz_i >= len(self._nz):
            self._nz = self.rng_n.normal(0.0, 1.0, (RNG_BLOCK, 4 * CKI_PER_WORD)) * self.p.noise_v_rms
            self._nz_i = 0
        self._nz_i += 1
        return self._nz[self._nz_i - 1]

    # -- one period ---------------------------------------------------------------------------
    def word(self, code: int, band: int, fd_en: bool) -> Word:
        """Run one clk_word period and return its Word. code, band, fd_en: the logic's outputs
        after reading the previous word; they take effect for the next period (module docstring),
        and the first call's also for this one."""
        if self._setting is None:
            self._setting = (band, code, bool(fd_en))
        band_k, code_k, fd_en_k = self._setting
        f = self.ring.frequency(band_k, code_k)
        self.ring.frequency(band, code)                  # a bad new setting fails now
        if self.ring.clock_hz is None and not self.p.clock_at(band_k, code_k):
            raise NoClock(band_k, code_k, "the ring's periods there are irregular or it does not oscillate"
                          if 0.0 < self.p.duty < 1.0 else f"the clock's duty is {self.p.duty:g}: it never toggles")
        self._setting = (band, code, bool(fd_en))
        p, fe, tx = self.p, self.fe, self.tx
        ck = self.ring.period(f)                         # rows cki, ckib, ckq, ckqb (jittered)
        c_nom, T = ck["c_nom"], ck["T"]
        c_end = float(c_nom[-1])
        e_prev = float(c_nom[0]) + p.clk_word_delay_s if self._e_prev is None else self._e_prev
        e_word = c_end + p.clk_word_delay_s
        self._e_prev = e_word
        ui_tx = tx.ui_tx_s

        # ---- samplers at t_clk + aperture: rows d0 (cki), d1 (ckib), e0 (ckq), e1 (ckqb)
        t_smp = ck["edges"].reshape(-1) + p.aperture_s
        horizon = c_end + 0.5 * T                        # din edges are needed up to here
        if fd_en_k and not self._fd_on:                  # din's edges from 1 ns before the period
            self._x, self._xr = np.empty(0), np.empty(0, dtype=bool)
            self._next_tr = max(1, tx.first_bit_at(float(c_nom[0]) - fe.tau_x - 1e-9))
        t_min = float(t_smp.min())
        if fd_en_k:
            t_min = min(t_min, float(tx.edge_times(self._next_tr)) + fe.tau_x - ui_tx)
        t_edge, a, da, from_start, lo = self._bits_covering(t_min, horizon + self._ahead_s)
        v, dvdt = fe.voltage(t_smp, t_edge, a, da, from_start, with_slope=True)
        d = sample(v, self._noise(), self._off32).reshape(4, CKI_PER_WORD) @ _W8
        d0, d1, e0, e1 = d.tolist()                      # 8-bit integers, bit j = cki period j

        # ---- votes of periods 8k-1 .. 8k+6 (one behind), then the words
        p0, p1, p2, p3 = self._prev
        upe, dne, upo, dno = votes(((d0 << 1) | p0) & 0xFF, ((d1 << 1) | p1) & 0xFF,
                                   ((e0 << 1) | p2) & 0xFF, ((e1 << 1) | p3) & 0xFF, d0, 0xFF)
        self._prev = (d0 >> 7, d1 >> 7, e0 >> 7, e1 >> 7)
        data, up, dn = _SPREAD[d0] | _SPREAD[d1] << 1, _SPREAD[upe] | _SPREAD[upo] << 1, _SPREAD[dne] | _SPREAD[dno] << 1
        if p.vote_sign < 0:                              # the transistors' votes in the other sense
            up, dn = dn, up

        # ---- frequency detector
        n_up = n_dn = 0
        if fd_en_k:
            self._fd_on = True
            self._din_batch(horizon, t_edge, a, da, from_start, lo, ui_tx)
            x, xr = self._x, self._xr
            ck_rise = ck["edges"][0::2].reshape(-1)     # cki then ckq rising edges
            ck_fall = ck_rise + p.duty * T
            ups = merge_pulses(fd_faster(x, ck_rise + self._fdf_start,
                                         ck_rise + (p.duty - p.fdf_end_phase) * T + self._fdf_end), p.up_width_s)
            dns = merge_pulses(fd_slower(slower_edges(x, xr, p), xr, ck_rise, ck_fall, p.fds_lead_s, p.fds_lag_s),
                               p.dn_width_s)
            if not p.up_flags:                           # a half that never flagged on transistors
                ups = []
            if not p.dn_flags:
                dns = []
            n_up, n_dn = len(ups), len(dns)
            if self._sw_hold_unset:
                pass                                     # (flag-rate runs: SW held unset)
            elif ups and self._t_sw is None:
                self._t_sw = ups[0][0]                   # SW set by the first up
            if self._t_sw is not None and not self._sw_hold_unset:
                dns = [pl for pl in dns if pl[0] < self._t_sw]   # SW masks dn once set
            self._pend_up += ups
            self._pend_dn += dns
        else:
            self._t_sw = None                            # fd_en low: SW and both halves cleared
            self._fd_on = False                          # (din's edges are not sought meanwhile)
        cap = p.sw_capture
        if not fd_en_k:
            self._flag_before = (False, False)           # fd_en low clears fd_sw's requests too
        fd_up = fd_sw_flags(self._pend_up, e_prev, e_word, cap, self._flag_before[0])
        fd_dn = fd_sw_flags(self._pend_dn, e_prev, e_word, cap, self._flag_before[1])
        self._flag_before = (fd_up, fd_dn)
        keep = e_word + cap["capture_s"]                 # pulses that start later belong to later words
        self._pend_up = [pl for pl in self._pend_up if pl[0] > keep]
        self._pend_dn = [pl for pl in self._pend_dn if pl[0] > keep]

        # ---- truth: the bit of each data sample, errors, slips, error probability
        t_data = t_smp[_DATA_ORDER]
        kb = self._tc.searchsorted(t_data, side="right") - 1   # t_k + tau_x <= t < t_k+1 + tau_x
        kb_l = kb.tolist()
        n_b = t_edge.size
        if kb_l[0] < 0 or max(kb_l) >= n_b - 1:           # before bit 0 nothing is compared
            valid = [0 <= k < n_b - 1 for k in kb_l]
            kb = np.minimum(np.maximum(kb, 0), n_b - 2)
        else:
            valid = None
        a_s = a[kb]                                       # the sent bit of each sample, +1/-1
        bits_l = (a_s > 0).tolist()
        sent = errs = slips = n_cmp = 0
        prev_k = self._prev_bit if self._prev_bit is not None else lo + kb_l[0] - 1
        for i, k in enumerate(kb_l):
            if valid is None or valid[i]:
                n_cmp += 1
                b = bits_l[i]
                sent |= b << i
                errs += ((data >> i) & 1) != b
                slips += (lo + k - prev_k) != 1
            prev_k = lo + k
        self._prev_bit = prev_k
        margins = (v[_DATA_ORDER] - self._off16) * a_s
        if self.sigma_t > 0:
            sigma = np.sqrt(p.noise_v_rms ** 2 + (dvdt[_DATA_ORDER] * self.sigma_t) ** 2).tolist()
        else:
            sigma = [p.noise_v_rms] * WORD_BITS
        pe = _q_list(margins.tolist(), sigma)
        t_k = t_edge[kb]
        phase = ((t_data - t_k - fe.tau_x) / (t_edge[kb + 1] - t_k)).tolist()
        if valid is not None:
            pe = [x for x, ok in zip(pe, valid) if ok]
            phase = [x for x, ok in zip(phase, valid) if ok]
        self.n_words += 1
        f_next = self.ring.frequency(band, code)
        t_read = e_word + CKI_PER_WORD / (f_next if f_next > 0 else f)   # at the next period's rate
        return Word(data=data, up=up, dn=dn, fd_up=bool(fd_up), fd_dn=bool(fd_dn), t_s=e_word, t_read_s=t_read,
                    f_ck_hz=f, band=int(band_k), code=int(code_k), fd_en=bool(fd_en_k), sent=sent,
                    bit_errors=int(errs), bits_compared=n_cmp, slips=int(slips), p_err=math.fsum(pe),
                    phase_ui=(sum(phase) / len(phase)) if phase else float("nan"),
                    n_up_pulses=n_up, n_dn_pulses=n_dn, margins_v=margins)

    def _din_batch(self, horizon, t_edge, a, da, from_start, lo, ui_tx):
        """din's edges (din_edges) of every transition from the next unsought one to as far as the
        bit buffer allows (a batch of many words' transitions), appended to those found."""
        need = self.tx.first_bit_at(horizon - self.fe.tau_x) + self._sj_bits
        k_end = lo + t_edge.size - 1 - self._lookahead_bits
        if need > k_end:
            raise RuntimeError("bit buffer too short for the din edges needed (model bug)")
        if need >= self._next_tr:
            i = np.arange(max(self._next_tr, lo + 1), k_end + 1) - lo
            tr = i[da[i] != 0]
            x, xr = din_edges(self.fe, t_edge, a, da, from_start, tr, self.p, ui_tx)
            self._din_append(x, xr, horizon)
            self._next_tr = k_end + 1

    def _din_append(self, x: np.ndarray, xr: np.ndarray, horizon: float):
        """Append new din edges to those found so far, keeping directions alternating (an edge in
        the direction of the one before it is dropped: its partner was not found) and dropping
        edges older than 4 ns but the last of them (din's level). Returns (x, rising)."""
        if x.size:
            xs, rs = list(self._x), list(self._xr)
            last = rs[-1] if rs else None
            for xi, ri in zip(x.tolist(), xr.tolist()):
                if ri != last:
                    xs.append(xi)
                    rs.append(ri)
                    last = ri
            self._x, self._xr = np.array(xs), np.array(rs, dtype=bool)
        n_old = int(np.searchsorted(self._x, horizon - 4e-9)) - 1
        if n_old > 0:
            self._x, self._xr = self._x[n_old:], self._xr[n_old:]
        return self._x, self._xr


RNG_BLOCK = 256
"""Words of noise drawn at a time (the same sequence of numbers as word-by-word draws)."""
_W8 = (1 << np.arange(CKI_PER_WORD)).astype(np.int64)
_SPREAD = [sum(((b >> j) & 1) << (2 * j) for j in range(8)) for b in range(256)]
"""_SPREAD[b]: the 8 bits of b moved to the even bit positions of a 16-bit word."""


def ber_estimate(words) -> float:
    """The run's error-rate estimate: the mean error probability over its compared data samples,
    sum(p_err) / sum(bits_compared) over the words (an estimate from the stated noise and jitter,
    not a count)."""
    n = sum(w.bits_compared for w in words)
    if n == 0:
        raise ValueError("no data sample was compared")
    return math.fsum(w.p_err for w in words) / n


def ui_tx_max(tx: Tx) -> float:
    """Half a UI of margin for the din edge search's bracket (s)."""
    return 0.5 * tx.ui_tx_s


_DATA_ORDER = np.empty(WORD_BITS, dtype=np.intp)
_DATA_ORDER[0::2] = np.arange(CKI_PER_WORD)                     # data(2j) = d0(j)
_DATA_ORDER[1::2] = CKI_PER_WORD + np.arange(CKI_PER_WORD)      # data(2j+1) = d1(j)


_SQRT2 = math.sqrt(2.0)


def _q_list(m: list, sigma: list) -> list:
    """Q(m / sigma) for lists of signed margins m (V) and sigma (V); sigma = 0 gives a step (0 for
    m > 0, 1 for m < 0, 1/2 at 0)."""
    return [0.5 * math.erfc(mi / (si * _SQRT2)) if si > 0 else (0.0 if mi > 0 else 1.0 if mi < 0 else 0.5)
            for mi, si in zip(m, sigma)]


def _q_margins(m: np.ndarray, sigma: np.ndarray) -> np.ndarray:
    """Q(m / sigma) elementwise for arrays (see _q_list)."""
    return np.array(_q_list(np.asarray(m, dtype=float).tolist(), np.asarray(sigma, dtype=float).tolist()))


# --------------------------------------------------------------------------------------------
# Model figures beside the transistors'


def slicer_waveform(params: LinkParams, bits, t_tx_s, t, ui_s: float | None = None) -> np.ndarray:
    """The model's noise-free slicer-input waveform v(t) (V) on the instants t (s).

    bits: the bits sent (0/1), bit 0 first, from the mid level; t_tx_s: the start of bit 0 at the
    transmitter's EMF (s; the bits follow every ui_s, the measurement's UI when not given) or an
    array of every bit's start (s). The same
    FrontEnd as Link (the step response of the measured pulse), for the model-against-transistor
    eye: measure it with skacq.eye as the lane's waveform is measured.
    """
    b = np.asarray(bits, dtype=float)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)):
        raise ValueError("t must be a 1-D array of finite times")
    fe = FrontEnd(params)
    ui = params.ui_s if ui_s is None else float(ui_s)
    if not (math.isfinite(ui) and ui > 0):
        raise ValueError(f"ui_s must be positive and finite, got {ui_s!r}")
    t_e = np.asarray(t_tx_s, dtype=float)
    if t_e.ndim == 0:
        t_e = float(t_e) + ui * np.arange(b.size)
    if t_e.shape != b.shape or not np.all(np.isfinite(t_e)) or not np.all(np.diff(t_e) > 0):
        raise ValueError("t_tx_s must be one start time or one increasing start time a bit")
    a = 2.0 * b - 1.0
    # a virtual bit past the last, held, so that every instant sees the pattern end settled
    t_e = np.append(t_e, max(t_e[-1] + ui, t.max() - fe.t0 + ui if t.size else 0.0))
    a = np.append(a, a[-1])
    da = half_steps(a, True)
    out = np.empty(t.size)
    for i0 in range(0, t.size, 8192):
        out[i0:i0 + 8192] = fe.voltage(t[i0:i0 + 8192], t_e, a, da, True)
    return out


def fd_flag_rates(params: LinkParams, offsets_pct, bits: int = 16000, pattern: str = "prbs7",
                  seed: int = 1, clock_hz: float = 4e9, phases: int = 1) -> dict:
    """The model's frequency-detector flag rates against frequency offset, beside
    skacq.fdmeas.flag_rates (the transistors').

    For each offset (%), the data rate is (2 clock_hz) (1 + offset/100) (ppm = offset * 1e4: a
    positive offset is data faster than the clock), the clock fixed at clock_hz, fd_en high from
    the start; `bits` is each run's length in the clock's bit slots (bits / 16 words). With
    phases > 1 each offset is run that many times, the first cki edge moved by 1/phases of a cki
    period each time, and the counts summed: at an offset that makes the pattern's period a ratio
    of small integers to the clock's (PRBS7 at exactly 10 % fast meets 11 clock phases only) one
    run sees a few phases, not all. Returns lists over the offsets:
      up_per_ns: fd_faster's pulses (merge_pulses) per ns;
      dn_per_ns: fd_slower's pulses per ns (SW does not act on the halves);
      fd_up_per_word, fd_dn_per_word: the share of words read with fd_up, fd_dn, the SW latch
        working (set by the first up, masking dn from then on);
      fd_dn_per_word_sw_unset: the share of words read with fd_dn with SW held unset;
    and 'offsets_pct', 'ns' (summed run length), 'words' (per offset), 'cpu_s'.
    """
    import time
    t_cpu = time.process_time()
    offs = [float(o) for o in offsets_pct]
    if not offs or not all(math.isfinite(o) and o > -100 for o in offs):
        raise ValueError("offsets_pct must be finite offsets above -100 %")
    if int(phases) != phases or phases < 1:
        raise ValueError("phases must be a positive integer")
    n_words = int(bits) // WORD_BITS
    if n_words < 2:
        raise ValueError("bits must cover at least two words")
    out = {k: [] for k in ("up_per_ns", "dn_per_ns", "fd_up_per_word", "fd_dn_per_word",
                           "fd_dn_per_word_sw_unset")}
    ui = 1.0 / (2 * clock_hz)
    ns = phases * n_words * CKI_PER_WORD / clock_hz * 1e9
    for off in offs:
        n_up = n_dn = fd_up = fd_dn = fd_dn_u = 0
        for ph in range(int(phases)):
            runs = []
            for hold in (False, True):
                tx = Tx(pattern, ppm=off * 1e4, ui_s=ui)
                lk = Link(params, tx, seed=seed, clock_hz=clock_hz)
                lk.ring.t_next += ph / phases / clock_hz
                lk._sw_hold_unset = hold
                runs.append([lk.word(0, 0, True) for _ in range(n_words)])
            ws, ws_u = runs
            n_up += sum(w.n_up_pulses for w in ws)
            n_dn += sum(w.n_dn_pulses for w in ws)
            fd_up += sum(w.fd_up for w in ws)
            fd_dn += sum(w.fd_dn for w in ws)
            fd_dn_u += sum(w.fd_dn for w in ws_u)
        out["up_per_ns"].append(n_up / ns)
        out["dn_per_ns"].append(n_dn / ns)
        out["fd_up_per_word"].append(fd_up / (phases * n_words))
        out["fd_dn_per_word"].append(fd_dn / (phases * n_words))
        out["fd_dn_per_word_sw_unset"].append(fd_dn_u / (phases * n_words))
    out.update(offsets_pct=offs, ns=ns, words=n_words, cpu_s=time.process_time() - t_cpu)
    return out
