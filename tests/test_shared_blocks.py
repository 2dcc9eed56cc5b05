"""Block measurements made once for all benches at a corner: the key follows every input, a second
call reads what the first made, and a failed measurement leaves nothing to read."""
import pytest

from skacq import blocks


def _root(tmp_path):
    for d in ("spice", "benches/blocks", "skacq", "signoff"):
        (tmp_path / d).mkdir(parents=True)
    (tmp_path / "spice" / "ctle.sp").write_text(".subckt ctle a b\nRS a b 6800\n.ends\n")
    (tmp_path / "skacq" / "x.py").write_text("A = 1\n")
    return tmp_path


@pytest.fixture
def root(tmp_path, monkeypatch):
    r = _root(tmp_path)
    monkeypatch.setattr(blocks, "ROOT", r)
    monkeypatch.setattr(blocks, "SHARED", r / "build" / "blocks")
    monkeypatch.setattr(blocks.spice, "header", lambda corner=None: f"* header {corner}\n")
    for k in list(__import__("os").environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    return r


def test_the_key_follows_every_input(root, monkeypatch):
    k = blocks.shared_key("tt")
    assert blocks.shared_key("tt") == k
    assert blocks.shared_key("ss") != k
    assert blocks.shared_key("tt", fd_rates=True) != k
    (root / "spice" / "ctle.sp").write_text(".subckt ctle a b\nRS a b 680\n.ends\n")   # a cell changed
    k2 = blocks.shared_key("tt")
    assert k2 != k
    (root / "skacq" / "x.py").write_text("A = 2\n")                                    # the code changed
    assert blocks.shared_key("tt") != k2
    k3 = blocks.shared_key("tt")
    monkeypatch.setenv("SIGNOFF_CWIRE", "3e-16")                                        # a corner setting
    assert blocks.shared_key("tt") != k3
    monkeypatch.delenv("SIGNOFF_CWIRE")
    net = root / "net.spice"
    inc = root / "cells.spice"
    inc.write_text(".subckt a\n.ends\n")
    net.write_text(f".include {inc}\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    k4 = blocks.shared_key("tt")
    inc.write_text(".subckt a\nR1 a 0 1\n.ends\n")                                     # what it includes
    k5 = blocks.shared_key("tt")
    assert k5 != k4
    net.write_text(f"* The cells of bench model\n.include {inc}\n")                    # a comment alone
    assert blocks.shared_key("tt") == k5


def test_a_second_call_reads_what_the_first_made(root, monkeypatch, tmp_path):
    calls = []

    def fake(corner, folder, fd_rates=False, workers=3, shared=False):
        assert not shared
        calls.append(folder)
        return "params", {"cpu_s": 12.0}
    monkeypatch.setattr(blocks, "measure", fake)
    p1, r1 = blocks._measure_shared("tt", tmp_path / "lane", False, 3)
    p2, r2 = blocks._measure_shared("tt", tmp_path / "model", False, 3)
    assert len(calls) == 1 and p1 == p2 == "params"
    assert r1["read"] is False and r2["read"] is True
    assert r2["made_in"] == str((tmp_path / "lane").resolve()) and r2["cpu_s"] == 12.0
    assert "read from" in (tmp_path / "model" / "shared.txt").read_text()
    blocks._measure_shared("ss", tmp_path / "ss", False, 3)
    assert len(calls) == 2


def test_a_failed_measurement_leaves_nothing_to_read(root, monkeypatch, tmp_path):
    def bad(corner, folder, fd_rates=False, workers=3, shared=False):
        raise blocks.BlockError("a run failed")
    monkeypatch.setattr(blocks, "measure", bad)
    with pytest.raises(blocks.BlockError):
        blocks._measure_shared("tt", tmp_path / "a", False, 3)
    with pytest.raises(blocks.BlockError):
        blocks._measure_shared("tt", tmp_path / "b", False, 3)
    assert not list((root / "build" / "blocks").glob("*/measurements.pickle"))
