"""The results table: read signoff's specification table, mark sources and pending rows, fail on garbage."""
import pytest

from skacq.results import ResultsError, read_pending, read_table, splice, table

ROWS = [
    {"name": "prbs_typical", "figure": "lane.bit_errors", "max": 0, "about": "PRBS7 errors, tt"},
    {"name": "lock_time", "figure": "model.lock_time_us", "max": 4, "about": "lock time"},
    {"name": "channel_loss", "figure": "channel.loss_4ghz_db", "min": 14.0, "max": 14.5, "about": "loss"},
]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, tt | at most 0 | 0 | | tt | 0 | 0 | met |
| loss | at least 14, at most 14.5 | 14.244 | dB | tt | 14.244 | 14.244 | met |
"""


def test_each_row_gets_its_own_value_source_and_status(tmp_path):
    (tmp_path / "t.md").write_text(TABLE)
    (tmp_path / "pending").write_text("# open\nskacq:spec:lock_time   no model yet\nmodel   not built\n")
    lines = table(ROWS, read_table(tmp_path / "t.md"), read_pending(tmp_path / "pending"),
                  {"prbs_typical": ["tt"], "channel_loss": ["tt"]}).splitlines()
    assert lines[2].startswith("| prbs_typical |") and "| transistors | met |" in lines[2]
    assert "| model | not judged (pending) |" in lines[3]
    assert "| 14.244 | dB | tt | RLGC ladder | met |" in lines[4]
    assert "14.0 to 14.5" in lines[4] and "at most 0" in lines[2]


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ResultsError):
        read_table(tmp_path / "absent.md")
    (tmp_path / "t.md").write_text(TABLE.replace("| met |\n| loss", "|\n| loss", 1))
    with pytest.raises(ResultsError):
        read_table(tmp_path / "t.md")
    (tmp_path / "h.md").write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(ResultsError):
        read_table(tmp_path / "h.md")


def test_splice_needs_both_markers_in_order(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("a\n<!-- results:begin -->\nold\n<!-- results:end -->\nb\n")
    splice(doc, "new")
    assert doc.read_text() == "a\n<!-- results:begin -->\nnew\n<!-- results:end -->\nb\n"
    doc.write_text("a\n<!-- results:end -->\n<!-- results:begin -->\n")
    with pytest.raises(ResultsError):
        splice(doc, "new")


def test_a_row_run_at_several_corners_lists_them_after_the_worst(tmp_path):
    (tmp_path / "t.md").write_text(TABLE.replace("| 0 | | tt | 0 | 0 | met |", "| 0 | | ss | 0 | 0 | met |"))
    rows = [{"name": "prbs_typical", "figure": "lane.bit_errors", "max": 0, "about": "PRBS7 errors, tt"},
            {"name": "agree", "figure": "lane.eye_height_error_pct", "max": 20, "about": "agreement"}]
    lines = table(rows, read_table(tmp_path / "t.md"), set(), {"prbs_typical": ["tt", "ss", "ff"]}).splitlines()
    assert "| ss; tt, ss, ff |" in lines[2]
    assert "| model against transistors | not judged |" in lines[3]


def test_flow_rows_are_the_routed_layout_at_the_flows_corners_and_the_jitter_an_assumption(tmp_path):
    (tmp_path / "t.md").write_text(TABLE + "| hold fast | at least 0 | 0.0099 | ns | tt | 0.0099 | 0.0099 | met |\n"
                                   "| rj | none | 0.01 | UI rms | tt | 0.01 | 0.01 | measured |\n")
    rows = [{"name": "flow_hold_fast", "figure": "flow.hold_slack_fast_ns", "min": 0, "about": "hold fast"},
            {"name": "jtol_assumed_rj", "figure": "model.jtol_rj_ui_rms", "stretch": True, "about": "rj"},
            {"name": "channel_loss", "figure": "channel.loss_4ghz_db", "min": 14.0, "max": 14.5, "about": "loss"}]
    lines = table(rows, read_table(tmp_path / "t.md"), set(), {}).splitlines()
    assert "| the kit's slow and fast (the flow's own) | layout (flow) | met |" in lines[2]
    assert "| tt | model (assumed) |" in lines[3]
    assert "| tt | RLGC ladder | met |" in lines[4]
