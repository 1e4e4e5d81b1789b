"""Event error of the whole-channel run: every expected pulse at out against the run's own 10 fC gain."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError, pulse, read_table
from .spice import SimulationError, subcircuit

MISSING = 100.0
WINDOW = 600e-9
QUIET_THRESHOLD = 0.010
CLOCK = 100e-9
LEAD_CYCLES = 16
OVERLOAD_FC = 100.0
REFERENCE_FC = 10.0
# a 2 fC pulse of 2 ns carries 1.3 uA
CURRENT_THRESHOLD = 0.05e-6
EXTERNAL_EVENTS = 4
INJECTOR = re.compile(r"^XCINJ\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE | re.MULTILINE)


def charges(time, current):
    """External charge pulses in the current record: (centroid, charge in fC)."""
    magnitude = np.abs(current)
    active = magnitude > CURRENT_THRESHOLD
    found = []
    index = 0
    while index < len(active):
        if not active[index]:
            index += 1
            continue
        end = index
        while end < len(active) and active[end]:
            end += 1
        low, high = max(index - 1, 0), min(end + 1, len(time))
        span = slice(low, high)
        charge = float(np.trapezoid(magnitude[span], time[span]))
        centroid = float(np.trapezoid(magnitude[span] * time[span], time[span]) / charge)
        found.append((centroid, charge * 1e15))
        index = end
    return found


def rising_edges(time, value, threshold):
    above = value > threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        y0, y1 = value[index], value[index + 1]
        edges.append(float(t0 + (threshold - y0) * (t1 - t0) / (y1 - y0)))
    return edges


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def step_at(time, plate, edge, settle=300e-9, width=450e-9):
    before = plate[(time > edge - 50e-9) & (time < edge - 2e-9)]
    after = plate[(time > edge + settle) & (time < edge + width)]
    if len(before) == 0 or len(after) == 0:
        raise MeasureError(f"no samples around the injection step at {edge:.4g} s")
    return float(before.mean() - after.mean())


def event_errors(time, out, expected, reference, quiet=()):
    """Peak error of each event in % of the reference event's gain times its charge.

    expected: list of (name, arrival, charge in fC); reference names the event that sets the gain.
    quiet: (start, stop) windows where no pulse was fired; a move of more than 10 mV either way there counts 100.
    """
    found = {}
    for name, arrival, _ in expected:
        try:
            found[name] = pulse(time, out, arrival, WINDOW)
        except MeasureError:
            found[name] = None
    if found.get(reference) is None:
        raise MeasureError(f"the reference event {reference} gave no pulse")
    charge_of = {name: charge for name, _, charge in expected}
    gain = found[reference]["amplitude"] / charge_of[reference]
    errors = {}
    for name, _, charge in expected:
        if found[name] is None:
            errors[name] = MISSING
        else:
            errors[name] = (found[name]["amplitude"] / (gain * charge) - 1) * 100
    for start, stop in quiet:
        window = (time >= start) & (time <= stop)
        if window.sum() < 2:
            raise MeasureError(f"no samples in the quiet window {start:.4g}..{stop:.4g} s")
        level = np.median(out[window])
        if np.max(np.abs(out[window] - level)) > QUIET_THRESHOLD:
            errors[f"pulse in {start * 1e6:.1f}..{stop * 1e6:.1f} us"] = MISSING
    return errors, gain


def worst_error(errors):
    if not errors:
        raise MeasureError("no events")
    return max(abs(value) for value in errors.values())


def injection_capacitance(netlist_text, density_ff_um2, bias_um):
    """C_inj as the kit models it at this corner, from the drawn width and length."""
    try:
        match = INJECTOR.search(subcircuit(netlist_text, "injector"))
    except SimulationError as error:
        raise MeasureError(str(error)) from error
    if not match:
        raise MeasureError("no XCINJ cap_mim_m3_1 in the injector")
    width, length = (float(value) for value in match.groups())
    return density_ff_um2 * (width + bias_um) * (length + bias_um)


def decoded(time, bits, when, vdd):
    """The code on the bit records (least significant first) at one time."""
    return sum(int(np.interp(when, time, bit) > vdd / 2) << index for index, bit in enumerate(bits))


def sequence_errors(record, vdd):
    """Test pulses against the sequencer's programmed amplitude, count and period, each slip counted 100."""
    time = record["time"]
    amplitude, pulses, period = (int(round(float(record[name][0]))) for name in ("amplitude", "pulses", "period"))
    period = max(period, 2)
    rises = rising_edges(time, record["inject"], vdd / 2)
    falls = falling_edges(time, record["inject"], vdd / 2)
    starts = rising_edges(time, record["start"], vdd / 2)
    errors = {}
    if len(rises) != pulses:
        errors[f"{len(rises)} test pulses, {pulses} programmed"] = MISSING
    if not starts:
        raise MeasureError("start never rose")
    if rises:
        lead = (rises[0] - starts[0]) / CLOCK
        if not LEAD_CYCLES - 0.5 <= lead <= LEAD_CYCLES + 1.5:
            errors[f"first test pulse {lead:.1f} cycles after start"] = MISSING
    for rise in rises:
        code = decoded(time, record["code"], rise + 0.5 * CLOCK, vdd)
        if code != amplitude:
            errors[f"test pulse at {rise * 1e6:.2f} us with code {code}, {amplitude} programmed"] = MISSING
        width = [fall - rise for fall in falls if fall > rise]
        if not width or abs(width[0] / CLOCK - 8 * period) > 1:
            errors[f"test pulse at {rise * 1e6:.2f} us not {8 * period} cycles wide"] = MISSING
    for first, second in zip(rises, rises[1:]):
        if abs((second - first) / CLOCK - 16 * period) > 1:
            errors[f"test pulses {(second - first) * 1e6:.2f} us apart, period {period} programmed"] = MISSING
    return errors


def plan(record, cinj_ff, vdd):
    """Expected events and quiet windows of the run, read from its own stimulus and logic outputs."""
    time = record["time"]
    expected = []
    external = charges(time, record["current"])
    overloads = [start for start, charge in external if charge > OVERLOAD_FC]
    reference = None
    for start, charge in external:
        if charge > OVERLOAD_FC:
            continue
        name = f"external {charge:.1f} fC at {start * 1e6:.2f} us"
        expected.append((name, start, charge))
        if reference is None and abs(charge - REFERENCE_FC) < 0.5:
            reference = name
    for edge in rising_edges(time, record["inject"], vdd / 2):
        step = step_at(time, record["plate"], edge)
        expected.append((f"test pulse at {edge * 1e6:.2f} us", edge, cinj_ff * step))
    if reference is None:
        raise MeasureError("the run has no 10 fC external event")
    quiet = []
    busy_end = falling_edges(time, record["busy"], vdd / 2)
    if not busy_end:
        raise MeasureError("busy never fell")
    later = [start for start, _ in external if start > busy_end[-1]]
    if not later:
        raise MeasureError("no external event after busy fell")
    # from the fall of busy, so that the end of test mode itself is judged
    quiet.append((busy_end[-1], min(later) - 50e-9))
    first = min(start for start, _ in external)
    quiet.append((0.3e-6, first - 50e-9))
    return expected, reference, quiet, overloads


COLUMNS = ("out", "inject", "plate", "current", "busy", "start", "code0", "code1", "code2", "code3", "code4",
           "amplitude", "pulses", "period", "density", "bias")


def load(folder, name, netlist):
    _, data = read_table(folder / name, 1 + len(COLUMNS))
    record = {"time": data[:, 0]}
    record.update({column: data[:, 1 + index] for index, column in enumerate(COLUMNS)})
    record["code"] = [record[f"code{index}"] for index in range(5)]
    cinj = injection_capacitance(Path(netlist).read_text(), float(record["density"][0]), float(record["bias"][0]))
    return record, cinj


def run_sim(folder, vdd, netlist):
    record, cinj = load(folder, "sim.txt", netlist)
    expected, reference, quiet, _ = plan(record, cinj, vdd)
    errors, gain = event_errors(record["time"], record["out"], expected, reference, quiet)
    errors.update(sequence_errors(record, vdd))
    externals = sum(name.startswith("external") for name, _, _ in expected)
    if externals != EXTERNAL_EVENTS:
        raise MeasureError(f"the stimulus holds {externals} external events, the deck fires {EXTERNAL_EVENTS}")
    for name, value in errors.items():
        print(f"# {name}: {value:+.2f} %")
    print(f"event_error_pct = {worst_error(errors):.4g}")
    print(f"gain_mv_fc = {gain * 1e3:.4g}")


def run_injector(folder, vdd, netlist):
    """Gain through the injector at one test pulse against one 10 fC external charge, in %."""
    record, cinj = load(folder, "injector.txt", netlist)
    time = record["time"]
    external = charges(time, record["current"])
    if len(external) != 1:
        raise MeasureError(f"{len(external)} external charges, the deck fires one")
    slips = sequence_errors(record, vdd)
    if slips:
        raise MeasureError("the sequencer did not fire as programmed: " + "; ".join(slips))
    edge = rising_edges(time, record["inject"], vdd / 2)[0]
    start, charge = external[0]
    step = step_at(time, record["plate"], edge)
    expected = [("external", start, charge), ("test pulse", edge, cinj * step)]
    errors, gain = event_errors(time, record["out"], expected, "external")
    print(f"# step {step * 1e3:.3f} mV on {cinj:.1f} fF, {cinj * step:.3f} fC")
    print(f"gain_error_pct = {errors['test pulse']:.4g}")
    print(f"external_gain_mv_fc = {gain * 1e3:.4g}")
    print(f"test_charge_fc = {cinj * step:.4g}")


POSTS = {"sim": run_sim, "injector": run_injector}
