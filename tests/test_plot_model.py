"""The model bench's plots from hand-made input: the continuous-rate lock against rate."""
import pytest

from skacq import plot_model

LOG = """blk_cpu_s = 1
cr_rates = 3
# cr 8.00 Gb/s: worst lock 1500 words, 3.000 us (cr_8.00g_cold); hand-over -2.50 % (a) to +1.00 % (b); 7 starts, 7 locked, 0 false, 0 unlocked
# cr 4.00 Gb/s: no start locked; no hand-over; 9 starts, 0 locked, 0 false, 9 unlocked
# cr 6.00 Gb/s: worst lock 900 words, 2.400 us (cr_6.00g_warm_b1_c0); no hand-over; 7 starts, 6 locked, 1 false, 0 unlocked
# cr worst lock words: cr_8.00g_cold (8.00 Gb/s, cold (band select), cold): 1500 words, 3.000 us
bench_cpu_s = 1000
"""


def test_cr_rate_lines_read_each_rate_in_rising_order_with_none_where_no_start_locked():
    assert plot_model.cr_rate_lines(LOG) == [(4.0, None, None, 9, 0), (6.0, 900, 2.4, 7, 6), (8.0, 1500, 3.0, 7, 7)]


@pytest.mark.parametrize("text", ["", "cr_rates = 3\n",
                                  "# cr 4.00 Gb/s: worst lock many words\n",
                                  "# cr 4.00 Gb/s: worst lock 10 words, 0.040 us (a); no hand-over; 7 starts\n",
                                  LOG + "# cr 6.00 Gb/s: no start locked; no hand-over; 7 starts\n"])
def test_cr_rate_lines_of_no_line_a_garbled_line_or_a_rate_twice_fail(text):
    with pytest.raises(plot_model.CrLinesError):
        plot_model.cr_rate_lines(text)


def test_the_cr_plot_is_drawn_from_three_corners_logs(tmp_path):
    logs = []
    for c in ("tt", "ss", "ff"):
        f = tmp_path / f"{c}.log"
        f.write_text(LOG)
        logs.append(f"{c}={f}")
    out = tmp_path / "cr.png"
    assert plot_model.main(["--cr", *logs, "--out", str(out)]) == 0
    assert out.stat().st_size > 5000 and out.read_bytes()[:4] == b"\x89PNG"


def test_the_cr_plot_of_a_missing_or_garbled_log_fails(tmp_path):
    bad = tmp_path / "bad.log"
    bad.write_text("nothing here\n")
    assert plot_model.main(["--cr", f"tt={bad}", "--out", str(tmp_path / "x.png")]) == 1
    assert plot_model.main(["--cr", f"tt={tmp_path / 'none.log'}", "--out", str(tmp_path / "x.png")]) == 1
    assert plot_model.main(["--cr", "tt", "--out", str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()
