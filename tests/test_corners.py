from bogstripshaper.corners import parse, table

OUTPUT = """trim ss_1v62_70c: peaking_ns=170.09, code=15, gain_mv_fc=13.31, test_path_ns=1.61
noise ss_1v62_70c cdet=50p: enc_e=1159.6, code=15
noise ss_1v62_70c cdet=100p: enc_e=1930.8, code=15
sim ss_1v62_70c: the command of bench sim exited with 1: ngspice failed
stability ss_1v62_70c cdet=2p: code=4, worst_pm_deg=55.4
stability ss_1v62_70c cdet=50p: code=8, worst_pm_deg=54.31
row gain_10fc, missed on the schematic: 13.3 mV/fC (at least 14, at most 17) at ss_1v62_70c
"""


def test_parse_keeps_50pf_and_the_worst_margin():
    results = parse(OUTPUT)
    assert results[("trim", "ss_1v62_70c")]["code"] == 15
    assert results[("noise", "ss_1v62_70c")]["enc_e"] == 1159.6
    assert results[("stability", "ss_1v62_70c")]["worst_pm_deg"] == 54.31
    assert results[("sim", "ss_1v62_70c")].startswith("the command of bench sim exited with 1")
    # the margins in the other order give the same worst
    swapped = OUTPUT.replace("cdet=2p: code=4, worst_pm_deg=55.4", "cdet=2p: code=4, worst_pm_deg=54.31", 1)
    swapped = swapped.replace("cdet=50p: code=8, worst_pm_deg=54.31", "cdet=50p: code=8, worst_pm_deg=55.4", 1)
    assert parse(swapped)[("stability", "ss_1v62_70c")]["worst_pm_deg"] == 54.31


def test_table_marks_failed_and_missing_runs():
    points = [{"name": "ss_1v62_70c", "process": "ss", "vdd": 1.62, "temp": 70, "res": "high", "cap": "high"}]
    text, misses = table(points, parse(OUTPUT))
    row = text.splitlines()[2]
    assert "| 15 | 170.1 | 13.31 | 1160 | failed | failed | 54.3 |" in row
    assert len(misses) == 2
