"""Loop gain by Tian's double injection at a broken MOS gate, and the phase margin it gives."""

import math

import numpy as np

from .measure import MeasureError


def break_gate(netlist, subckt, device, probe="loop"):
    """Netlist text with the gate of one device in one subcircuit moved onto a probe.

    device is an instance name, or a list of the names of its fingers in an extraction (spice.stand_ins),
    which all move. The probe is a voltage source from the new gate net (the forward side) to the old
    gate net and a current source into the new net, both zero at DC.
    """
    names = [device] if isinstance(device, str) else list(device)
    lines = netlist.splitlines()
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if inside and len(words) >= 5 and words[0] in names:
            found.append(index)
    if len(found) != len(names):
        raise MeasureError(f"{len(found)} devices of {subckt} match {', '.join(names)}")
    gates = {lines[index].split()[2] for index in found}
    if len(gates) != 1:
        raise MeasureError(f"the devices {', '.join(names)} have different gates")
    forward = f"{probe}_gate"
    gate = lines[found[0]].split()[2]
    for index in found:
        words = lines[index].split()
        words[2] = forward
        lines[index] = " ".join(words)
    lines[found[0] + 1:found[0] + 1] = [
        f"v{probe} {forward} {gate} dc 0 ac {{{probe}_v}}",
        f"i{probe} 0 {forward} dc 0 ac {{{probe}_i}}",
    ]
    return "\n".join(lines) + "\n"


def loop_gain(tv, tm):
    """Loop gain from the voltage-injection ratio tv = -v(return)/v(forward) and the current ratio
    tm = i(return)/i(forward): 1/(1+T) = 1/(1+tv) + 1/(1+tm)."""
    tv = np.asarray(tv, dtype=complex)
    tm = np.asarray(tm, dtype=complex)
    return 1 / (1 / (1 + tv) + 1 / (1 + tm)) - 1


def loop_gain_from_probe(forward_voltage, return_current):
    """Loop gain from the probe's two runs: the forward side's voltage with one volt injected, and the
    current into the return side with one ampere injected. The voltage is 1/(1+tv) and one minus the
    current is 1/(1+tm), so no ratio is formed that a gate's near-zero current could make infinite."""
    forward_voltage = np.asarray(forward_voltage, dtype=complex)
    return_current = np.asarray(return_current, dtype=complex)
    return 1 / (forward_voltage + 1 - return_current) - 1


def phase_margin(frequency, gain):
    """Worst phase margin in degrees over the crossings of |T| through unity going down, and that crossing.

    A loop whose gain never rises above unity, or never falls below it again, raises, because a margin
    cannot be read. On this convention a negative-feedback loop lies between -180 and 0 degrees at a
    crossing, so a phase above 0 there (a loop of the wrong sign, or one with no margin) raises as well.
    The sign is judged at the crossing, because where a slower loop shares the break point (the holder
    around the output stage and its reference buffers) it dominates the lowest frequencies, and may even
    hold the gain below unity there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if np.all(magnitude <= 1):
        raise MeasureError("the loop gain never rises above unity")
    downward = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0] + 1
    if len(downward) == 0:
        raise MeasureError("the loop gain never falls below unity")
    worst = None
    for index in downward:
        # interpolate on log magnitude against log frequency
        x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
        y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
        share = y0 / (y0 - y1)
        crossing = math.exp(x0 + share * (x1 - x0))
        phase = np.unwrap(np.angle(gain[index - 1:index + 1]))
        angle = math.degrees(phase[0] + share * (phase[1] - phase[0]))
        wrapped = (angle + 180.0) % 360.0 - 180.0
        if wrapped > 0:
            raise MeasureError(f"the loop gain is at {wrapped:+.0f} degrees where it crosses unity at "
                               f"{crossing:.3g} Hz, so its feedback has the wrong sign or no margin")
        if worst is None or 180.0 + wrapped < worst[0]:
            worst = (180.0 + wrapped, crossing)
    return worst
