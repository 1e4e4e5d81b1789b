import pytest

from bogstripshaper import datasheet
from bogstripshaper.measure import MeasureError


def test_logged_figures_keep_repeats_in_order():
    text = "# code 0\nbaseline_mv = 347.36\nnote: x = y z\nbaseline_mv = 351.5\n"
    assert datasheet.printed_figures(text) == [("baseline_mv", 347.36), ("baseline_mv", 351.5)]


def test_logged_figure_without_number_fails():
    with pytest.raises(MeasureError):
        datasheet.printed_figures("enc_e = nan_value\n")


def test_record_needs_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RECORDS", tmp_path)
    (tmp_path / "rows.csv").write_text("row,where,value,unit\ngain_10fc,tt,15.7,mV/fC\n")
    with pytest.raises(MeasureError):
        datasheet.read_record("rows.csv")
    (tmp_path / "rows.csv").write_text("# copied in the CI run of abc1234\nrow,where,value,unit\ngain_10fc,tt,15.7,mV/fC\n")
    run, rows = datasheet.read_record("rows.csv")
    assert run == "CI run of abc1234"
    assert rows[0]["value"] == "15.7"
    with pytest.raises(MeasureError):
        datasheet.read_record("missing.csv")


def test_truncated_curve_file_fails(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("code,peaking_ns,gain_mv_fc\n0,190.1,15.2\n1,\n")
    with pytest.raises(MeasureError):
        datasheet.read_csv(path, ("code", "peaking_ns", "gain_mv_fc"))


def test_grid_table_has_a_rule_per_row():
    text = datasheet.grid(("a", "bb"), [(1, 2), (333, 4)])
    lines = text.splitlines()
    assert lines[0] == "+-----+----+"
    assert lines[2] == "+=====+====+"
    assert lines[3] == "| 1   | 2  |"
    assert len(lines) == 7


def test_crossings_from_a_readme(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\n### Crossed corners\n\nRun of `make corners` on abc.\n\n| point | code |\n|---|---|\n"
                      "| ss | 4 |\n\nThe miss at ss.\n\n### Next\n")
    monkeypatch.setattr(datasheet, "README", readme)
    text = datasheet.crossings()
    assert text.startswith("Run of ``make corners`` on abc.")
    assert "| ss    | 4    |" in text
    assert text.endswith("The miss at ss.")
    readme.write_text("# x\n\n### Crossed corners\n\nno table\n\n### Next\n")
    with pytest.raises(MeasureError):
        datasheet.crossings()


def test_replay_table_needs_the_model_bench():
    figures = [{"bench": "model", "point": corner, "figure": name, "value": "1.5"}
               for corner in ("tt", "slow_cold", "fast_hot")
               for name in ("code", "model_peak_mv", "transistor_peak_mv", "peak_error_pct", "tau_spread_pct",
                            "current_step_spread_pct", "replay_spread_ns", "replay_range_ns")]
    text = datasheet.replay_table(figures)
    assert "| model minus transistors, %" in text
    assert text.count("1.50") == 18
    with pytest.raises(MeasureError):
        datasheet.replay_table([row for row in figures if row["figure"] != "replay_spread_ns"])
