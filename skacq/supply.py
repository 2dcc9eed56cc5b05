"""The clock path's supply sensitivity on transistors: ppm of ring frequency per mV of vdd, and its split.

`python3 -m skacq.supply --corner C --folder F` runs the clock path (the bench's reference into
bias_gen, idac, the four-stage ring, four clk_buf with the slice's clock loads: the clock-path deck
of skacq.ring with each part on a supply of its own) at each POINTS (band, code) and prints

    sup_b<B>_c<C>_f_ghz           cki's frequency at the corner's vdd (GHz)
    sup_b<B>_c<C>_ppm_mv          the whole clock path's sensitivity: every supply at vdd (1 - 1 %)
                                  and vdd (1 + 1 %), (f+ - f-) / f0 / (v+ - v-), ppm per mV
    sup_b<B>_c<C>_ibdac_ppm_mv    through ib_dac: bias_gen (with the bench reference, which hangs on
                                  its supply as in the slice) at vdd (1 + 1 %), idac, the ring and
                                  clk_buf at vdd: (f - f0) / f0 / dv
    sup_b<B>_c<C>_rest_ppm_mv     the rest, idac, the ring and clk_buf moved together (as they share
                                  the slice's supply): (f(all at +1 %) - f(bias_gen at +1 %)) / f0 / dv
    sup_b<B>_c<C>_dac_ppm_mv      the review's split, "through the DAC": bias_gen and idac (with its
                                  code levels) at vdd (1 + 1 %), the ring and clk_buf at vdd
    sup_b<B>_c<C>_ring_ppm_mv     the reverse: the ring (with its band levels) and clk_buf at vdd
                                  (1 + 1 %), bias_gen and idac at vdd
                                  These two are not shares of the whole: idac makes vbp, the ring
                                  loads' gate bias, as a level under its own supply (today's idac:
                                  a replica half-stage, its header says), so that a supply step between idac and the ring moves
                                  the loads' Vsg by the step itself; dac + ring - (all at +1 %) is
                                  that cross term (the printed dac_ring_cross_ppm_mv).
    sup_b<B>_c<C>_lsb_ppm         one DAC LSB there: (f(code + 8) - f(code - 8)) / 16 / f0, ppm
    sup_b<B>_c<C>_mv_per_lsb      the supply step that moves the ring one LSB: lsb_ppm / ppm_mv, mV

Each frequency is skacq.ring.measure_clock's (interpolated rising crossings of cki at half its
buffer's supply, after the ring's 1.5 ns start-up, the band's bench run length T_RUN_BAND_S), each
run started as the ring bench starts it (the balanced operating point at the run's own supplies,
then the kick on stage 2 with stages 1 and 3 held: skacq.ring.start_ic). Supplies are ideal bench
sources, one a part; the parts and their pins are read from the cells' ports only. The code and
band levels are bench sources at the supply of the part they drive (idac's code at idac's, the
band at the ring's), as the slice's logic would give them on one supply.

A run that fails or finds no clock prints NaN for the figures that need it and says so on stderr;
the command then exits 1. Nothing is cached; each run simulates what it needs.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from . import ROOT, ring, spice

POINTS = ((0, 128), (1, 128), (2, 128), (2, 104))
"""(band, code) points: each band's middle code, and band 2 code 104 (the lane's code at tt on the
signoff run of fbbbcf9), where the design review measured 292 ppm/mV."""
STEP = 0.01
"""Supply step, a share of the corner's vdd (1 %: 7 mV at tt)."""
LSB_SPAN = 8
"""The local DAC gain is taken from codes code - LSB_SPAN and code + LSB_SPAN."""
PARTS = ("bias", "dac", "ring", "buf")
"""The clock path's parts, each on its own supply: bias_gen with the bench reference (net vdd),
idac with its code levels (vdda), the ring with its band levels (vddr), the four clk_buf (vddb)."""
CASES = {
    "nom": {},
    "all_hi": {p: +1 for p in PARTS},
    "all_lo": {p: -1 for p in PARTS},
    "ibdac_hi": {"bias": +1},
    "dac_hi": {"bias": +1, "dac": +1},
    "ring_hi": {"ring": +1, "buf": +1},
}
"""Each run's supplies: the parts moved by +1 or -1 STEP; the rest at the corner's vdd."""


def supplies(vdd: float, moves: dict, step: float = STEP) -> dict[str, float]:
    """{part: supply V} for PARTS: vdd (V) times (1 + move x step) for each part in moves (+1 or -1),
    vdd for the others. ValueError on an unknown part or a move other than -1, 0, +1."""
    if set(moves) - set(PARTS):
        raise ValueError(f"supplies: parts {sorted(set(moves) - set(PARTS))} are none of {PARTS}")
    if any(m not in (-1, 0, 1) for m in moves.values()):
        raise ValueError(f"supplies: moves must be -1, 0 or +1: {moves!r}")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise ValueError(f"supplies: vdd must be a positive number, not {vdd!r}")
    return {p: vdd * (1 + moves.get(p, 0) * step) for p in PARTS}


def supply_deck(band: int, code: int, vs: dict, t_stop_s: float, corner: str | None,
                cm: float | None = None, wrdata: str = "clocks.dat") -> str:
    """The clock-path deck with each part on its own supply vs ({part: V}, supplies()).

    Reference (skacq.ring.reference_source, from the bias supply, net vdd), bias_gen (its CTLE and
    limiter mirrors into bench diodes, as skacq.ring.clock_path_deck has them), idac, the ring,
    four clk_buf with skacq.ring.CLOCK_LOADS_F. t_stop_s = 0: the balanced operating point alone
    (op, v(p1p) printed); else the transient from the ring's start (start_ic at cm) to t_stop_s,
    cki ckib ckq ckqb written to wrdata, and the mean of ib_dac's current from the settled ring on
    (meas iavg_dac)."""
    if band not in range(ring.BANDS) or not 0 <= code < 2 ** ring.BITS:
        raise ValueError(f"supply_deck: band 0..{ring.BANDS - 1} and code 0..255, not band {band} code {code}")
    if set(vs) != set(PARTS) or not all(v > 0 for v in vs.values()):
        raise ValueError(f"supply_deck: a positive supply for each of {PARTS}: {vs!r}")
    loads = ring.CLOCK_LOADS_F
    lines = [f"clock path on four supplies, band {band} code {code}: "
             + ", ".join(f"{p} {v:.5f} V" for p, v in vs.items()),
             spice.header(corner), spice.netlist_lines(["bias_gen", "idac", "ring_stage", "clk_buf", "clk_mix"]),
             spice.levels(["ring"]),
             f"Vdd vdd 0 {vs['bias']:.6g}", f"Vdda vdda 0 {vs['dac']:.6g}",
             f"Vddr vddr 0 {vs['ring']:.6g}", f"Vddb vddb 0 {vs['buf']:.6g}",
             *ring.reference_source("iref"),
             "Xbias iref ib_ctle ib_lim ib_dac_b vdd 0 bias_gen",
             "* the CTLE and limiter mirrors go into bench diodes, as in the ring bench's deck",
             f"NDc ib_ctle ib_ctle 0 0 nmos_lvt nfin=8 l=20n {spice.junction(8)}",
             f"NDl ib_lim ib_lim 0 0 nmos_lvt nfin=8 l=20n {spice.junction(8)}",
             "Vmdac ib_dac ib_dac_b 0 $ ammeter: the DAC's reference current, idac into bias_gen",
             *(f"Vc{i} code{i} 0 {vs['dac'] if (code >> i) & 1 else 0:.6g}" for i in range(ring.BITS)),
             *(f"Vband{i} band{i} 0 {vs['ring'] if (band >> i) & 1 else 0:.6g}" for i in range(2)),
             "Xdac ib_dac code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vdda 0 idac",
             "Xring vbn vbp band0 band1 p1p p1n p2p p2n p3p p3n p4p p4n vddr 0 ring",
             "Xbi p1p p1n cki vddb 0 clk_buf", "Xbib p1n p1p ckib vddb 0 clk_buf",
             "Xbq p3p p3n ckq vddb 0 clk_buf", "Xbqb p3n p3p ckqb vddb 0 clk_buf",
             *(f"CL{n} {n} 0 {loads[n]:g}" for n in ring.CLOCKS),
             "* the slice's two clk_mix on the eight phases (skacq.ring.MIX_LINES), on the buffers' supply",
             *(ln.replace(" vdd 0 clk_mix", " vddb 0 clk_mix") for ln in ring.MIX_LINES),
             f"CLe ckeb 0 {ring.MIX_LOAD_F:g}", f"CLqe ckqeb 0 {ring.MIX_LOAD_F:g}"]
    if t_stop_s == 0:
        return "\n".join(lines + [".control", "op", "print v(p1p)", "echo skacq_run_complete", ".endc", ".end", ""])
    if t_stop_s <= ring.T_SETTLE_S:
        raise ValueError(f"supply_deck: t_stop_s must exceed the settling time {ring.T_SETTLE_S:g} s")
    lines += ["* start-up kick on stage 2, stages 1 and 3 held balanced (skacq.ring.start_ic)",
              ring.start_ic(vs["ring"], cm), ".control",
              f"tran {ring.MAX_STEP_S / 2:g} {t_stop_s:g} 0 {ring.MAX_STEP_S:g}",
              f"meas tran iavg_dac avg i(vmdac) from={ring.T_SETTLE_S:g} to={t_stop_s:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {wrdata} v(cki) v(ckib) v(ckq) v(ckqb)",
              "echo skacq_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def run_point(band: int, code: int, vs: dict, folder: Path, corner: str | None) -> dict:
    """One run: the balanced operating point at vs, then the transient; measure_clock's dict of cki
    (threshold half the buffers' supply) with 'ib_dac_a' (A, idac into bias_gen) added. Raises
    skacq.spice.SpiceError or ValueError (TooFewEdges among them) when the run gives no clock."""
    folder = Path(folder)
    log = spice.run(supply_deck(band, code, vs, 0, corner), folder, "balanced_op")
    m = ring._P1P.search(log)
    if not m:
        raise spice.SpiceError(f"balanced operating point: v(p1p) not printed: {folder / 'balanced_op.log'}")
    cm = float(m.group(1))
    if not 0 < cm < vs["ring"]:
        raise spice.SpiceError(f"balanced operating point: v(p1p) = {cm} V lies outside the ring's rails")
    log = spice.run(supply_deck(band, code, vs, ring.T_RUN_BAND_S[band], corner, cm), folder, "clock_path")
    out = ring.measure_clock(spice.read_wrdata(folder / "clocks.dat"), vdd=vs["buf"])
    out["ib_dac_a"] = spice.measure(log, "iavg_dac")["iavg_dac"]
    return out


def ppm_per_mv(f_a: float, f_b: float, v_a: float, v_b: float, f_ref: float) -> float:
    """Sensitivity (ppm per mV) from two frequencies f_a, f_b (Hz) at supplies v_a, v_b (V):
    (f_b - f_a) / f_ref / (v_b - v_a in mV) x 1e6. Positive when the frequency rises with the
    supply. ValueError on a non-finite input, v_a == v_b or f_ref <= 0."""
    vals = (f_a, f_b, v_a, v_b, f_ref)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise ValueError(f"ppm_per_mv: finite numbers needed, got {vals!r}")
    if v_a == v_b or f_ref <= 0:
        raise ValueError(f"ppm_per_mv: two different supplies and a positive reference frequency, got {vals!r}")
    return (f_b - f_a) / f_ref / ((v_b - v_a) * 1e3) * 1e6


def figures(f: dict, vdd: float, f_lsb: tuple[float, float] | None, step: float = STEP,
            lsb_codes: int = 2 * LSB_SPAN) -> dict[str, float]:
    """The point's figures from its runs' frequencies f ({case: Hz} of CASES; a missing or
    non-finite one gives NaN to each figure that needs it) at corner supply vdd (V), and f_lsb (the
    frequencies at code -/+ LSB_SPAN, Hz, or None; lsb_codes the codes between them, less than
    2 LSB_SPAN where a code at an end of the DAC is clamped): f_ghz, ppm_mv, ibdac_ppm_mv, rest_ppm_mv,
    dac_ppm_mv, ring_ppm_mv, dac_ring_cross_ppm_mv, lsb_ppm, mv_per_lsb (the module's docstring)."""
    dv = vdd * step
    nan = float("nan")

    def get(*keys):
        xs = [f.get(k, nan) for k in keys]
        return xs if all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in xs) else None

    def ppm(a, b, va, vb, ref):
        return ppm_per_mv(a, b, va, vb, ref)

    keys = ("f_ghz", "ppm_mv", "ibdac_ppm_mv", "rest_ppm_mv", "dac_ppm_mv", "ring_ppm_mv", "dac_ring_cross_ppm_mv",
            "lsb_ppm", "mv_per_lsb")
    out = {k: nan for k in keys}
    if (x := get("nom")) is not None:
        out["f_ghz"] = x[0] / 1e9
    if (x := get("nom", "all_lo", "all_hi")) is not None:
        out["ppm_mv"] = ppm(x[1], x[2], vdd - dv, vdd + dv, x[0])
    for key, case in (("ibdac_ppm_mv", "ibdac_hi"), ("dac_ppm_mv", "dac_hi"), ("ring_ppm_mv", "ring_hi")):
        if (x := get("nom", case)) is not None:
            out[key] = ppm(x[0], x[1], vdd, vdd + dv, x[0])
    if (x := get("nom", "ibdac_hi", "all_hi")) is not None:
        out["rest_ppm_mv"] = (x[2] - x[1]) / x[0] / (dv * 1e3) * 1e6
    if (x := get("nom", "all_hi")) is not None and math.isfinite(out["dac_ppm_mv"]) and math.isfinite(out["ring_ppm_mv"]):
        out["dac_ring_cross_ppm_mv"] = out["dac_ppm_mv"] + out["ring_ppm_mv"] - ppm(x[0], x[1], vdd, vdd + dv, x[0])
    if f_lsb is not None and (x := get("nom")) is not None and all(math.isfinite(v) and v > 0 for v in f_lsb):
        if lsb_codes <= 0:
            raise ValueError(f"figures: {lsb_codes} codes between the LSB runs")
        out["lsb_ppm"] = (f_lsb[1] - f_lsb[0]) / lsb_codes / x[0] * 1e6
        if math.isfinite(out["ppm_mv"]) and out["ppm_mv"] != 0:
            out["mv_per_lsb"] = out["lsb_ppm"] / out["ppm_mv"]
    return out


def bench(corner: str, folder: Path, points=POINTS) -> tuple[list[str], bool]:
    """Every run of every point at corner, in folder (one ngspice process at a time). Returns the
    printed lines and whether every run gave its clock."""
    vdd = spice.corner_vdd(corner)
    lines, ok = [], True
    for band, code in points:
        tag = f"sup_b{band}_c{code}"
        f, ib = {}, {}
        for case, moves in CASES.items():
            vs = supplies(vdd, moves)
            try:
                m = run_point(band, code, vs, folder / tag / case, corner)
                f[case], ib[case] = m["f_hz"], m["ib_dac_a"]
                print(f"# {tag} {case}: " + ", ".join(f"{p} {v:.5f}" for p, v in vs.items())
                      + f" V: {m['f_hz'] / 1e9:.6f} GHz, ib_dac {m['ib_dac_a'] * 1e6:.3f} uA, spread "
                      f"{100 * m['period_spread']:.4f} %", file=sys.stderr, flush=True)
            except (spice.SpiceError, ValueError) as err:
                ok = False
                print(f"# {tag} {case}: no clock measured: {err}", file=sys.stderr, flush=True)
        f_lsb = []
        lsb_codes = [min(max(c, 0), 2 ** ring.BITS - 1) for c in (code - LSB_SPAN, code + LSB_SPAN)]
        for c in lsb_codes:
            try:
                f_lsb.append(run_point(band, c, supplies(vdd, {}), folder / tag / f"code{c}", corner)["f_hz"])
            except (spice.SpiceError, ValueError) as err:
                ok = False
                f_lsb.append(float("nan"))
                print(f"# {tag} code {c}: no clock measured: {err}", file=sys.stderr, flush=True)
        fig = figures(f, vdd, tuple(f_lsb), lsb_codes=lsb_codes[1] - lsb_codes[0])
        for k, v in fig.items():
            lines.append(f"{tag}_{k} = {v:.6g}")
        if "nom" in ib and "ibdac_hi" in ib:
            lines.append(f"# {tag}: ib_dac {ib['nom'] * 1e6:.3f} uA at vdd, {ib['ibdac_hi'] * 1e6:.3f} uA with "
                         f"bias_gen's supply {100 * STEP:g} % up")
    return lines, ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=spice.corner_name())
    ap.add_argument("--folder", type=Path, default=None)
    ap.add_argument("--points", default=None, help="band:code,band:code (default: POINTS)")
    a = ap.parse_args(argv)
    if a.corner not in spice.corners():
        print(f"unknown corner {a.corner!r}", file=sys.stderr)
        return 2
    points = POINTS
    if a.points:
        try:
            points = tuple(tuple(int(x) for x in p.split(":")) for p in a.points.split(","))
            if any(len(p) != 2 for p in points):
                raise ValueError
        except ValueError:
            print(f"--points: band:code pairs separated by commas, not {a.points!r}", file=sys.stderr)
            return 2
    folder = a.folder or ROOT / "build" / "supply" / a.corner
    lines, ok = bench(a.corner, folder, points)
    lines.append(spice.cpu_line(a.corner))
    print("\n".join(lines), flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
