"""The margins with wire loads doubled: known margins, the worst corner in either order, garbled runs fail."""
import math

import pytest

from skacq.margins import MarginError, lines, margin, read_status, read_values, table, worst_by_row

ROWS = [
    {"name": "eye_height", "figure": "lane.eye_height_mv", "min": 140, "corners": ["ss"], "unit": "mVppd"},
    {"name": "ring_low", "figure": "ring.fmin_ghz", "max": 3.5, "unit": "GHz"},
    {"name": "prbs_corners", "figure": "lane.bit_errors", "max": 0},
]


def test_margin_known_answers_and_signs():
    assert margin(210.0, 140, None) == (pytest.approx(0.5), True)       # 70 over a limit of 140
    assert margin(3.15, None, 3.5) == (pytest.approx(0.1), True)        # 0.35 under 3.5
    assert margin(3.85, None, 3.5)[0] == pytest.approx(-0.1)            # a miss is negative
    assert margin(70.0, 140, None)[0] == pytest.approx(-0.5)
    assert margin(0, None, 0) == (0, False) and margin(2, None, 0) == (-2, False)
    # both limits: the nearer one binds
    assert margin(14.4, 14.0, 14.5)[0] == pytest.approx(0.1 / 14.5)
    assert margin(14.1, 14.0, 14.5)[0] == pytest.approx(0.1 / 14.0)


def test_margin_refuses_garbage():
    for bad in (math.nan, math.inf, None, "3.2"):
        with pytest.raises(MarginError):
            margin(bad, 1.0, None)
    with pytest.raises(MarginError):
        margin(1.0, None, None)


def _csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},u,schematic\n" for r, w, v in rows))
    return path


def test_read_values_takes_the_corner_from_where(tmp_path):
    v = read_values(_csv(tmp_path / "v.csv", [("ring_low", "tt cwire=3e-16", 3.15), ("ring_low", "ss", 3.2)]))
    assert v == {("ring_low", "tt"): 3.15, ("ring_low", "ss"): 3.2}


def test_read_values_fails_on_garbled_files(tmp_path):
    with pytest.raises(MarginError):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(MarginError):
        read_values(_csv(tmp_path / "a.csv", [("ring_low", "tt", "fast")]))
    with pytest.raises(MarginError):
        read_values(_csv(tmp_path / "b.csv", [("ring_low", "tt", 3.1), ("ring_low", "tt cwire=3e-16", 3.2)]))
    (tmp_path / "c.csv").write_text("row,value\nring_low,3.1\n")
    with pytest.raises(MarginError):
        read_values(tmp_path / "c.csv")
    (tmp_path / "s.txt").write_text("lane 0\n")
    with pytest.raises(MarginError):
        read_status(tmp_path / "s.txt")


def _base():
    return {("eye_height", "ss"): 280.0, **{("ring_low", c): f for c, f in zip(("tt", "ss", "ff"), (3.15, 3.2, 3.1))},
            **{("prbs_corners", c): 0 for c in ("tt", "ss", "ff")}}


def test_lines_give_every_corner_and_the_move():
    dbl = {("eye_height", "ss"): 210.0, ("ring_low", "tt"): 3.3, ("ring_low", "ss"): 3.4, ("ring_low", "ff"): 3.0,
           ("prbs_corners", "tt"): 0, ("prbs_corners", "ss"): 3, ("prbs_corners", "ff"): 0}
    items = lines(ROWS, _base(), dbl, 0)
    assert [(i["row"], i["corner"]) for i in items][:4] == [("eye_height", "ss"), ("ring_low", "tt"),
                                                           ("ring_low", "ss"), ("ring_low", "ff")]
    eh = items[0]
    assert eh["m1"] == pytest.approx(1.0) and eh["m2"] == pytest.approx(0.5)
    text = table(items)
    assert "| eye_height | ss | at least 140 mVppd | 280 mVppd | 210 mVppd | +100.0 % | +50.0 % | -70 mVppd; margin -50.0 % |" in text
    assert "| prbs_corners | ss | at most 0 | 0 | 3 | +0 | -3 (missed) |" in text


def test_worst_corner_in_either_order():
    dbl_a = {("ring_low", "tt"): 3.3, ("ring_low", "ss"): 3.45, ("ring_low", "ff"): 3.0}
    dbl_b = {("ring_low", "tt"): 3.45, ("ring_low", "ss"): 3.3, ("ring_low", "ff"): 3.0}
    for dbl in (dbl_a, dbl_b):
        (name, m1, m2), = worst_by_row(lines(ROWS[1:2], _base(), dbl, 0))
        assert name == "ring_low"
        assert m1 == pytest.approx((3.5 - 3.2) / 3.5) and m2 == pytest.approx((3.5 - 3.45) / 3.5)


def test_a_failed_bench_is_recorded_and_a_lost_figure_fails():
    items = lines(ROWS[1:2], _base(), {}, 2)
    assert all(i["x2"] is None for i in items)
    assert "no figure (ring bench; signoff sim exit 2)" in table(items)
    assert worst_by_row(items)[0][2] is None
    with pytest.raises(MarginError):
        lines(ROWS[1:2], _base(), {("ring_low", "tt"): 3.3}, 0)
    with pytest.raises(MarginError):
        lines(ROWS[:1], {}, {("eye_height", "ss"): 200.0}, 0)
