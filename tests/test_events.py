import numpy as np
import pytest

from bogstripshaper import events
from bogstripshaper.measure import MeasureError

NETLIST = """.subckt bias vdd vss
XCINJ vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends bias
.subckt injector vdd vss in
XCINJ in bot sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
.ends injector
"""


def test_injection_capacitance_reads_the_injector_only():
    # 2 fF/um2 and 0.15 um of bias on each side
    assert events.injection_capacitance(NETLIST, 2.0, 0.15) == pytest.approx(2.0 * 14.14 * 14.14)
    with pytest.raises(MeasureError):
        events.injection_capacitance(NETLIST.replace("injector", "other"), 2.0, 0.15)


def pulse_train(time, arrivals, amplitudes, tau=42.5e-9):
    out = np.full_like(time, 0.35)
    for arrival, amplitude in zip(arrivals, amplitudes):
        x = np.clip((time - arrival) / tau, 0, None)
        out += amplitude * x ** 4 * np.exp(4 - x) / 4 ** 4
    return out


def test_event_errors_against_the_reference_gain():
    time = np.arange(0, 12e-6, 1e-9)
    arrivals = [1e-6, 4e-6, 7e-6]
    out = pulse_train(time, arrivals, [0.030, 0.150, 0.735])
    expected = [("2 fC", 1e-6, 2.0), ("10 fC", 4e-6, 10.0), ("50 fC", 7e-6, 50.0)]
    errors, gain = events.event_errors(time, out, expected, "10 fC", quiet=[(9e-6, 11e-6)])
    assert gain == pytest.approx(0.015, rel=1e-4)
    assert errors["2 fC"] == pytest.approx(0, abs=0.01)
    assert errors["50 fC"] == pytest.approx(-2.0, abs=0.01)
    assert events.worst_error(errors) == pytest.approx(2.0, abs=0.01)
    # the same events listed in the other order pick the same worst
    errors_reversed, _ = events.event_errors(time, out, expected[::-1], "10 fC")
    assert events.worst_error(errors_reversed) == pytest.approx(events.worst_error(errors))


def test_missing_and_unexpected_events_count_100():
    time = np.arange(0, 12e-6, 1e-9)
    out = pulse_train(time, [1e-6, 4e-6, 9.5e-6], [0.030, 0.150, 0.1])
    expected = [("2 fC", 1e-6, 2.0), ("10 fC", 4e-6, 10.0), ("50 fC", 7e-6, 50.0)]
    errors, _ = events.event_errors(time, out, expected, "10 fC", quiet=[(9e-6, 11e-6)])
    assert errors["50 fC"] == events.MISSING
    assert any(value == events.MISSING for name, value in errors.items() if name.startswith("pulse in"))


def test_charges_found_in_the_current_record():
    time = np.arange(0, 5e-6, 0.25e-9)
    current = np.zeros_like(time)
    for start, femtocoulomb in ((1e-6, 2.0), (3e-6, 250.0)):
        window = (time >= start) & (time < start + 2e-9)
        current[window] = femtocoulomb * 1e-15 / 2e-9
    found = events.charges(time, current)
    assert [round(charge, 1) for _, charge in found] == [2.0, 250.0]
    assert found[0][0] == pytest.approx(1e-6 + 1e-9, abs=0.2e-9)


VDD = 1.8


def sequence_record(amplitude=6, pulses=4, period=2, code=6, spacing_cycles=32, count=4, lead_cycles=16.9):
    """Logic records of one test-mode run: start at 1 us, inject edges as the sequencer would give them."""
    clock = events.CLOCK
    time = np.arange(0, 20e-6, 5e-9)
    start = np.where((time > 1e-6) & (time < 1.1e-6), VDD, 0.0)
    inject = np.zeros_like(time)
    first = 1e-6 + lead_cycles * clock
    for index in range(count):
        rise = first + index * spacing_cycles * clock
        inject[(time >= rise) & (time < rise + 8 * max(period, 2) * clock)] = VDD
    record = {"time": time, "start": start, "inject": inject,
              "code": [np.full_like(time, VDD * ((code >> bit) & 1)) for bit in range(5)]}
    for name, value in (("amplitude", amplitude), ("pulses", pulses), ("period", period)):
        record[name] = np.full_like(time, float(value))
    return record


def test_sequence_as_programmed():
    assert events.sequence_errors(sequence_record(), VDD) == {}


def test_sequence_slips_count_100():
    wrong_code = events.sequence_errors(sequence_record(code=5), VDD)
    assert len(wrong_code) == 4 and set(wrong_code.values()) == {events.MISSING}
    assert events.sequence_errors(sequence_record(spacing_cycles=16), VDD)
    assert events.sequence_errors(sequence_record(count=3), VDD)
    assert events.sequence_errors(sequence_record(lead_cycles=8), VDD)
    # period 1 is clamped to 2, so 32 cycles apart is right and 16 is wrong
    assert events.sequence_errors(sequence_record(period=1), VDD) == {}


def test_quiet_window_catches_a_dip_as_well_as_a_rise():
    time = np.arange(0, 12e-6, 1e-9)
    out = pulse_train(time, [1e-6, 4e-6], [0.030, 0.150])
    expected = [("2 fC", 1e-6, 2.0), ("10 fC", 4e-6, 10.0)]
    errors, _ = events.event_errors(time, out, expected, "10 fC", quiet=[(8e-6, 11e-6)])
    assert events.worst_error(errors) < 1
    # test_en falling at 8 us pulls out down by 50 mV for a microsecond
    dipped = out - 0.050 * ((time > 8e-6) & (time < 9e-6))
    errors, _ = events.event_errors(time, dipped, expected, "10 fC", quiet=[(8e-6, 11e-6)])
    assert events.worst_error(errors) == events.MISSING
