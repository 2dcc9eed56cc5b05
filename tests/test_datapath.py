"""The data path's timing bench: the deck writes every node that skacq.datapath measures, the
comparison options change the deck as they say, and a missing node fails."""
import re

import numpy as np
import pytest

from skacq import datapath


def _written():
    text = datapath.DECK.read_text()
    line = next(l for l in text.splitlines() if l.startswith("wrdata datapath.txt"))
    return set(re.findall(r"v\(([^)]+)\)", line))


def test_the_deck_writes_every_node_that_the_bench_measures():
    written = _written()
    need = set(datapath.OUTPUTS) | set(datapath.INNER) | set(datapath.CAPTURES) | {"clk_word", "cki", "ckib",
                                                                                 "ckq", "ckqb", "xd.p"}
    for data, clocks, edge in datapath.PATHS.values():
        need |= set(data) | set(clocks)
        assert edge in ("rise", "fall")
    need |= {f"xd.jx{i}" for i in range(4)} | {"d0", "d1", "e0", "e1"}
    assert need <= written, sorted(need - written)


def test_the_deck_has_no_shunt_and_the_comparison_options_add_one_and_shorten_it():
    base = datapath.deck("tt")
    assert not re.search(r"^\s*\.option.*rshunt", base, re.M | re.I) and ".tran 1p 20450p 0 1p uic" in base
    cmp_ = datapath.deck("tt", rshunt=1e8, stop_s=8.45e-9)
    assert ".option rshunt=1e+08" in cmp_ and ".tran 1p 8450p 0 1p uic" in cmp_


def test_a_waveform_without_the_measured_nodes_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(KeyError):
        datapath.figures({"time": t, "v(cki)": np.zeros_like(t)}, 0.7)
