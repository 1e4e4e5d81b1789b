import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_reads_the_figure():
    text = "case idle: pass\ncycles = 25695\nfailures = 3\n"
    assert logic.read_figure(text, "failures") == 3
    assert logic.read_figure(text, "cycles") == 25695


def test_prefix_of_another_name_is_not_the_figure():
    text = "failures_seen = 4\nfailures = 0\n"
    assert logic.read_figure(text, "failures") == 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "case idle: pass\n",
        "failures = \n",
        "failures = 3x\n",
        "failures = -1\n",
        "failures = 2.5\n",
        "failures = 0\nfailures = 0\n",
    ],
)
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_figure(text, "failures")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate("broken", (str(source),), "failures", tmp_path)


def test_simulation_without_its_figure_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module silent; initial begin $display(\"cycles = 10\"); $finish; end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate("silent", (str(source),), "failures", tmp_path)


def test_fatal_simulation_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial begin $display(\"failures = 0\"); $fatal(1); end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate("fatal", (str(source),), "failures", tmp_path)


def test_clean_sequencer_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]
