from bogstripshaper.corners import parse, table

OUTPUT = """trim ss_1v62_70c: peaking_ns=170.09, code=15, step_pct=3.94, gain_mv_fc=13.31, test_path_ns=1.61
noise ss_1v62_70c cdet=50p: enc_e=1159.6, code=15
noise ss_1v62_70c cdet=100p: enc_e=1930.8, code=15
sim ss_1v62_70c: the command of bench sim exited with 1: ngspice failed
headroom ss_1v62_70c: min_margin_mv=62.4, code=15
row gain_10fc, missed on the schematic: 13.3 mV/fC (at least 14, at most 17) at ss_1v62_70c
"""


def test_parse_keeps_50pf():
    results = parse(OUTPUT)
    assert results[("trim", "ss_1v62_70c")]["code"] == 15
    assert results[("noise", "ss_1v62_70c")]["enc_e"] == 1159.6
    assert results[("headroom", "ss_1v62_70c")]["min_margin_mv"] == 62.4
    assert results[("sim", "ss_1v62_70c")].startswith("the command of bench sim exited with 1")
    # the 100 pF run listed first gives the same 50 pF figure
    lines = OUTPUT.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]] + lines[3:])
    assert parse(swapped)[("noise", "ss_1v62_70c")]["enc_e"] == 1159.6


def test_table_marks_failed_and_missing_runs():
    points = [{"name": "ss_1v62_70c", "process": "ss", "vdd": 1.62, "temp": 70, "res": "high", "cap": "high"}]
    text, misses = table(points, parse(OUTPUT))
    row = text.splitlines()[2]
    assert "| 15 | 170.1 | 3.9 | 13.31 | 1160 | failed | 62 |" in row
    assert len(misses) == 1
