"""Device sizes of the output stage and tristate test driver."""

import numpy as np

from ..gmid import load
from .grid import snap

REFERENCE = 10e-6
TAIL = 30e-6
OUTPUT = 100e-6
UNIT_OHM = 40e3
BIAS_FILTER_OHM = 100e3
MILLER = 0.5e-12
ZERO_OHM = 4e3
# res_high_po at w=0.35: body about 994 ohm per um of (l + 0.247) plus a 716 ohm head
OHM_PER_UM = 994.0
HEAD_OHM = 716.0
# pfet switch at vx = 0.98 v, slow_cold: about 43 kohm um; 48 um keeps it near 2% of a unit
SWITCH_OHM_UM = 43e3
SWITCH_WIDTH = 48.0



def gm_id(table, length, current, width):
    """gm/id of a device of the given size at the given current."""
    curve = table.curve(length)
    peak = int(np.argmax(curve["gm_id"]))
    density = curve["id_w"][peak:]
    order = np.argsort(density)
    return float(np.interp(current / width, density[order], curve["gm_id"][peak:][order]))


def poly_length(ohms):
    return snap((ohms - HEAD_OHM) / OHM_PER_UM - 0.247, 0.1)


def mim_side(farads):
    return snap((farads / 2e-15) ** 0.5 - 0.15, 0.05)


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")
    half = TAIL / 2
    switch = SWITCH_OHM_UM / SWITCH_WIDTH

    def row(device, kind, w, l, reason, m=1):
        return {"device": device, "type": kind, "w": w, "l": l, "m": m, "reason": reason}

    return [
        row("XM0", "nfet_01v8", 2.0, 0.5, f"diode, gm/id {gm_id(nfet, 0.5, REFERENCE, 2.0):.1f} at 10 ua"),
        row("XRb", "res_high_po", 0.35, poly_length(BIAS_FILTER_OHM), "bias line filter, 1.6 mhz with xcb"),
        row("XCb", "cap_mim_m3_1", mim_side(1e-12), mim_side(1e-12), "1 pf bias filter"),
        row("XM5", "nfet_01v8", 6.0, 0.5, "two 3 um fingers, 30 ua tail"),
        row("XM1, XM2", "nfet_01v8", 16.0, 1.0, f"input pair, gm/id {gm_id(nfet, 1.0, half, 16.0):.1f}, area for 1/f"),
        row("XM3, XM4", "pfet_01v8", 16.0, 1.0, f"mirror, gm/id {gm_id(pfet, 1.0, half, 16.0):.1f}, wide for headroom"),
        row("XM6", "pfet_01v8", 16.0, 0.25, f"output, gm/id {gm_id(pfet, 0.25, OUTPUT, 16.0):.1f} at 100 ua, 4 fingers"),
        row("XM7", "nfet_01v8", 20.0, 0.5, "ten diode fingers, 100 ua sink"),
        row("XM9", "nfet_01v8", 2.0, 0.15, "compensation switch at the level of n1, near 1 kohm at every corner"),
        row("XM12", "pfet_01v8", SWITCH_WIDTH, 0.15,
            f"divider switch in its own well on vx, {switch / 1e3:.1f} kohm at slow_cold, 6 fingers"),
        row("XM8, XMb*, XMi*", "nfet_01v8", 0.42, 0.15, "enable logic and idle clamps"),
        row("XCc", "cap_mim_m3_1", mim_side(MILLER), mim_side(MILLER), "0.5 pf miller, crossover near 9 mhz"),
        row("XRz", "res_high_po", 0.35, poly_length(ZERO_OHM), "4 kohm, evens the delay at 2 pf and on the bus"),
        row("XR1..XR7", "res_high_po", 0.35, poly_length(UNIT_OHM), "40 kohm units, six over one for gain 7"),
    ]
