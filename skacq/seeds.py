"""The specification's mismatch law on a netlist: subcircuits, their devices' fins, seeded threshold draws.

Mismatch is a stated threshold offset (the specification's; signoff/skacq.limits.toml's comment):
each transistor i of a mismatch bench gets the instance parameter delvtrand_i = z_i *
sigma_vt_fin / sqrt(fins_i), z_i a standard normal draw and fins_i = nfin x nf x m of that
device, read from the subcircuit's text (the netlist that the bench simulates); a device whose
nfin, nf or m can't be read as a whole number fails the bench. sigma_vt_fin is the corner
parameter (the header's `.param sigma_vt_fin`; $SIGNOFF_SIGMA_VT_FIN under signoff). Seed k draws
its z from numpy's default_rng([SEED, k]) (PCG64), one value a device in the order of the
subcircuit's device lines, so a seed's draw does not depend on how many seeds run; a bench that
gives several cells of one seed their own draws takes stream j of seed k, default_rng([SEED, k,
j]). In ASAP7's BSIM-CMG (the OSDI model) delvtrand is an instance parameter, and a positive value
LOWERS the threshold's magnitude for either flavour (skacq.sampler's docstring has the check).

The sampler bench (skacq.sampler) and the clock path's mismatch bench (skacq.mismatch) draw by
this module, so both hold the same law.
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np

from . import ROOT, spice

SEED = 20261218
"""The benches' fixed seed: seed k draws from numpy.random.default_rng([SEED, k]) (or [SEED, k, j])."""


class SeedError(ValueError):
    """A netlist that the mismatch law can't be applied to: a missing, garbled or unsized subcircuit."""


# ---------------------------------------------------------------------------------------------
# The netlist: a subcircuit, its devices' sizes, per-seed copies


def _logical_lines(text: str) -> list[str]:
    """SPICE text as logical lines: continuations joined, comments ($ and whole-line *) dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise SeedError("a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_lines(text: str, name: str, instances: bool = False) -> list[str]:
    """The logical lines of subcircuit `name` in a netlist text, from .subckt to .ends.

    Raises SeedError when it is missing, appears twice, is not closed, or holds a subcircuit
    instance (its devices would escape the mismatch) unless instances is set: a level above the
    leaf cells (spice/ring.sp's ring) is wiring of instances, whose cells get their own copies."""
    lines = _logical_lines(text)
    starts = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", name] or
              [w.lower() for w in l.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise SeedError(f"subcircuit {name}: found {len(starts)} times in the netlist")
    i = starts[0]
    for j in range(i + 1, len(lines)):
        w = lines[j].split()
        if w[0].lower() == ".subckt":
            raise SeedError(f"subcircuit {name}: a nested subcircuit")
        if w[0].lower() == ".ends":
            body = lines[i:j + 1]
            if not instances and any(l[0] in "xX" for l in body[1:-1]):
                raise SeedError(f"subcircuit {name}: holds a subcircuit instance")
            return body
    raise SeedError(f"subcircuit {name}: no .ends")


_PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def _whole(value: str, what: str) -> int:
    try:
        f = float(value)
    except ValueError:
        raise SeedError(f"{what} = {value!r} is not a number") from None
    if not (math.isfinite(f) and f == int(f) and f >= 1):
        raise SeedError(f"{what} = {value!r} is not a whole number of at least 1")
    return int(f)


def device_fins(line: str) -> tuple[str, int]:
    """(name, fins) of one transistor line: fins = nfin x nf x m (nf and m default to 1).

    Raises SeedError when nfin is missing or any of nfin, nf, m is not a whole number."""
    head = line.split("=")[0].split()
    if len(head) < 6:
        raise SeedError(f"transistor line too short: {line!r}")
    name = head[0]
    params = {k.lower(): v for k, v in _PARAM.findall(line)}
    if "nfin" not in params:
        raise SeedError(f"{name}: no nfin")
    fins = _whole(params["nfin"], f"{name} nfin")
    for k in ("nf", "m"):
        if k in params:
            fins *= _whole(params[k], f"{name} {k}")
    return name, fins


def devices(body: list[str]) -> dict[str, int]:
    """Transistors of a subcircuit body (subckt_lines) in their order: {name: fins}.

    A transistor is a line whose name starts with N or M (ASAP7's BSIM-CMG instances start with N);
    R, C, L, V, I lines are passives and sources, and a .param line inside the subcircuit is kept as
    it is. Any other element fails."""
    out: dict[str, int] = {}
    for line in body[1:-1]:
        c = line[0].upper()
        if c in "NM":
            name, fins = device_fins(line)
            if name.lower() in (n.lower() for n in out):
                raise SeedError(f"device {name} twice")
            out[name] = fins
        elif c not in "RCLVI" and line.split()[0].lower() != ".param":
            raise SeedError(f"element the bench can't give mismatch to: {line!r}")
    if not out:
        raise SeedError("no transistor in the subcircuit")
    return out


def seed_copy(body: list[str], new_name: str, delvt: dict[str, float]) -> str:
    """The subcircuit as `new_name`, with delvtrand=<V> on each transistor named in delvt.

    Every transistor must be given one, and none may carry delvtrand already."""
    devs = devices(body)
    if set(delvt) != set(devs):
        raise SeedError(f"delvtrand for {sorted(delvt)} against devices {sorted(devs)}")
    head = body[0].split()
    out = [" ".join([head[0], new_name] + head[2:])]
    for line in body[1:-1]:
        name = line.split()[0]
        if name in delvt:
            if "delvtrand" in line.lower():
                raise SeedError(f"{name} already carries delvtrand")
            v = float(delvt[name])
            if not math.isfinite(v):
                raise SeedError(f"{name}: delvtrand {v}")
            line = f"{line} delvtrand={v:.6e}"
        out.append(line)
    out.append(f".ends {new_name}")
    return "\n".join(out) + "\n"


def draw_delvtrand(devs: dict[str, int], sigma_vt_fin: float, k, seed: int = SEED) -> dict[str, float]:
    """Seed k's threshold shifts (V): z_i sigma_vt_fin / sqrt(fins_i), z from default_rng([seed, k])
    in the order of devs. k is a whole number (one stream a seed, as the sampler bench draws) or a
    tuple of them, (k, j): default_rng([seed, k, j]), stream j of seed k, for a bench that gives
    several cells of one seed their own independent draws.

    Raises SeedError on a sigma_vt_fin that is not a positive finite number: at 0 every copy would be
    the nominal cell, and a bench would hold its rows on nominal copies as if they were seeds."""
    if not (isinstance(sigma_vt_fin, (int, float, np.floating)) and math.isfinite(sigma_vt_fin)
            and sigma_vt_fin > 0):
        raise SeedError(f"sigma_vt_fin = {sigma_vt_fin!r}: the law needs a positive threshold sigma")
    key = [seed, *k] if isinstance(k, tuple) else [seed, k]
    if not all(isinstance(x, (int, np.integer)) and x >= 0 for x in key):
        raise SeedError(f"a seed's stream must be whole numbers of at least 0: {k!r}")
    z = np.random.default_rng(key).standard_normal(len(devs))
    return {n: float(zi * sigma_vt_fin / math.sqrt(f)) for zi, (n, f) in zip(z, devs.items())}


def cell_text(cell: str) -> str:
    """The text that holds a cell's subcircuit: $SIGNOFF_NETLIST under signoff, else spice/CELL.sp."""
    path = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "spice" / f"{cell}.sp"
    if not path.exists():
        raise SeedError(f"netlist missing: {path}")
    return path.read_text()


def sigma_vt_fin(corner: str | None) -> float:
    """The corner's sigma_vt_fin (V): $SIGNOFF_SIGMA_VT_FIN under signoff, else the header's .param.

    Raises SeedError when the header gives it other than once, or when the value read is not a
    number, not finite, or not positive (a run at 0 would measure nominal copies as seeds)."""
    if corner is None and os.environ.get("SIGNOFF_SIGMA_VT_FIN"):
        text, where = os.environ["SIGNOFF_SIGMA_VT_FIN"], "$SIGNOFF_SIGMA_VT_FIN"
    else:
        m = re.findall(r"^\s*\.param\s+sigma_vt_fin\s*=\s*(\S+)\s*$", spice.header(corner), re.M | re.I)
        if len(m) != 1:
            raise SeedError(f"the corner's header gives sigma_vt_fin {len(m)} times")
        text, where = m[0], "the corner's header"
    try:
        v = float(text)
    except ValueError:
        raise SeedError(f"{where}: sigma_vt_fin = {text!r} is not a number") from None
    if not (math.isfinite(v) and v > 0):
        raise SeedError(f"{where}: sigma_vt_fin = {text!r}: the law needs a positive threshold sigma")
    return v
