import pytest

from bogstripshaper.trim import search


def falling(start, ratio):
    return lambda code: start * ratio ** code


@pytest.mark.parametrize("target", [150.0, 163.0, 170.0, 181.0, 199.0])
def test_search_finds_nearest_code(target):
    measure = falling(230.0, 0.965)
    code, peaking, _ = search(measure, target)
    nearest = min(range(16), key=lambda c: abs(measure(c) - target))
    assert code == nearest
    assert peaking == pytest.approx(measure(nearest))


def test_search_keeps_the_faster_neighbour_when_nearer():
    # codes 0..15 give 200, 196, ... 140; the target 169.1 sits nearer code 8 (168) than code 7 (172)
    code, peaking, _ = search(lambda c: 200.0 - 4.0 * c, 169.1)
    assert (code, peaking) == (8, 168.0)


def test_search_keeps_the_slower_neighbour_when_nearer():
    code, peaking, _ = search(lambda c: 200.0 - 4.0 * c, 171.1)
    assert (code, peaking) == (7, 172.0)


def test_search_ends_of_range():
    assert search(lambda c: 100.0 - c, 170.0)[0] == 0
    assert search(lambda c: 300.0 - c, 170.0)[0] == 15


def test_search_measures_each_code_once():
    calls = []

    def measure(code):
        calls.append(code)
        return 200.0 - 4.0 * code

    search(measure, 170.0)
    assert len(calls) == len(set(calls))
    assert len(calls) <= 6


def test_search_direction_matters():
    # a measure that rises with the code is a wiring error; the search must not land on the nearest code by luck
    code, _, _ = search(lambda c: 140.0 + 4.0 * c, 170.0)
    assert code != 7 and code != 8
