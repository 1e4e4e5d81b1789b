"""Device sizes of the output stage and tristate test driver."""

import math

import numpy as np

from ..gmid import load
from .grid import snap

REFERENCE = 10e-6
TAIL = 80e-6
SINK = 90e-6
GAIN = 7
# nothing after biquad 2 is shaped, so the stage's own noise reaches out over its whole bandwidth;
# the divider is kept low and the closed loop near 9 MHz, which costs about 4 ns of peaking time
UNIT_OHM = 4e3
CLOSED_LOOP = 9e6
MILLER = 1.6e-12
ZERO_OHM = 4e3
# with 50 kOhm the driver's bias still ramped its supply current 1.6 us after test_en rose, and out moved
# through the csa input's tie to vdd; 10 kOhm with the booster settles within about 0.7 us. The 8 pF stays:
# with 4 pF the fade chain's own capacitance took 26 mV off the line in the first 50 ns after en fell
BIAS_FILTER_OHM = 10e3
BIAS_FILTER_CAP = 8e-12
# the idle fade: nfets at the kit's longest length in series, near 0.19 MOhm each at tt; only the top one is
# switched, so the chain's nodes are pulled to vss while running; at w = 0.42 the kit has no valid model bin at ss and 70 C
FADE_OHM_PER_DEVICE = 0.19e6
FADE_DEVICES = 11
# the clamps apply once a copy of the diode carries less than this pull-up
PULL_UP = 0.6e-6
# res_high_po at w=0.35: body about 994 ohm per um of (l + 0.247) plus a 716 ohm head
OHM_PER_UM = 994.0
HEAD_OHM = 716.0
# res_high_po at w=1: 325 ohm a square after a 300 ohm head
SHEET_OHM = 325.0
HEAD_OHM_WIDE = 299.5
# low-threshold pfet switch in its own well at fb (0.55 vdd): about 16 kohm um at slow_cold and 19 kohm um at
# sf, 1.62 V, -20 C; it sits in the top leg, so its resistance counts against 24 kohm, and the idle bus sees
# neither fb nor the input gate
SWITCH_OHM_UM = 19e3
SWITCH_WIDTH = 240.0


def gm_id(table, length, current, width):
    """gm/id of a device of the given size at the given current."""
    curve = table.curve(length)
    peak = int(np.argmax(curve["gm_id"]))
    density = curve["id_w"][peak:]
    order = np.argsort(density)
    return float(np.interp(current / width, density[order], curve["gm_id"][peak:][order]))


def poly_length(ohms):
    return snap((ohms - HEAD_OHM) / OHM_PER_UM - 0.247, 0.1)


def wide_poly_length(ohms):
    return snap((ohms - HEAD_OHM_WIDE) * 0.999 / SHEET_OHM - 0.247, 0.01)


def mim_side(farads):
    return snap((farads / 2e-15) ** 0.5 - 0.15, 0.05)


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")
    half = TAIL / 2
    pair = gm_id(nfet, 1.0, half, 40.0) * half
    closed_loop = pair / (2 * math.pi * MILLER * GAIN)
    switch = SWITCH_OHM_UM / SWITCH_WIDTH
    top = (GAIN - 1) * UNIT_OHM
    fade = FADE_OHM_PER_DEVICE * FADE_DEVICES

    def row(device, kind, w, l, reason, m=1):
        return {"device": device, "type": kind, "w": w, "l": l, "m": m, "reason": reason}

    return [
        row("XM0", "nfet_01v8", 2.0, 0.5, f"diode, gm/id {gm_id(nfet, 0.5, REFERENCE, 2.0):.1f} at 10 ua"),
        row("XRb", "res_high_po", 0.35, poly_length(BIAS_FILTER_OHM), "bias line filter, near 0.16 us with xcb and the diode"),
        row("XCb", "cap_mim_m3_1", mim_side(BIAS_FILTER_CAP), mim_side(BIAS_FILTER_CAP), "8 pf bias filter and fade, halves the step when the chain closes"),
        row("XMBo1..11", "nfet_01v8", 0.5, 20.0,
            f"{fade / 1e6:.1f} mohm in series, the bias fades in {fade * BIAS_FILTER_CAP * 1e6:.0f} us when idle"),
        row("XMdt", "nfet_01v8", 2.0, 0.5, f"copy of the diode against a {PULL_UP * 1e6:.1f} ua pull-up"),
        row("XMpu", "pfet_01v8", 0.5, 20.0, "pull-up of the late clamps"),
        row("XMbs", "nfet_01v8_lvt", 4.0, 0.15, "bias switch, low threshold: it passes the diode's 0.83 v at slow_cold with 1.62 v on its gate"),
        row("XMbst", "pfet_01v8", 1.0, 1.0, "booster, charges xcb while en is high and the detector has not tripped"),
        row("XMpc", "pfet_01v8", 1.0, 0.15, "holds nc at n1's clamped level while waking, so xm9 closes without a step"),
        row("XMw*", "nfet_01v8", 0.42, 0.15, "nand of enp and dead that enables the booster and the precharge"),
        row("XMd3p", "pfet_01v8", 0.5, 20.0, "weak pull-up, opens the divider switch slowly"),
        row("XM5", "nfet_01v8", 16.0, 0.5, f"eight 2 um fingers, {TAIL * 1e6:.0f} ua tail"),
        row("XM1, XM2", "nfet_01v8", 40.0, 1.0,
            f"input pair, gm/id {gm_id(nfet, 1.0, half, 40.0):.1f}, gm {pair * 1e3:.2f} ms"),
        row("XM3, XM4", "pfet_01v8", 40.0, 1.0, f"mirror, gm/id {gm_id(pfet, 1.0, half, 40.0):.1f}, wide for headroom"),
        row("XM6", "pfet_01v8", 64.0, 0.5, f"output, gm/id {gm_id(pfet, 0.5, 65e-6, 64.0):.1f} at 65 ua, eight fingers"),
        row("XM7", "nfet_01v8", 18.0, 0.5, f"nine diode fingers, {SINK * 1e6:.0f} ua sink"),
        row("XM9", "nfet_01v8", 4.0, 0.15, "compensation switch at the level of n1, near 0.5 kohm"),
        row("XM12", "pfet_01v8_lvt", SWITCH_WIDTH, 0.35,
            f"divider switch below the top leg in its own well on fb, {switch:.0f} ohm at the worst crossing, "
            f"gain {switch / (GAIN * UNIT_OHM) * 100:+.1f} %"),
        row("XM8, XMi*, XMd*", "nfet_01v8", 0.42, 0.15, "enable logic and idle clamps"),
        row("XCc", "cap_mim_m3_1", mim_side(MILLER), mim_side(MILLER),
            f"1.6 pf miller, closed loop near {closed_loop / 1e6:.0f} mhz"),
        row("XRz", "res_high_po", 0.35, poly_length(ZERO_OHM), "4 kohm, evens the delay at 2 pf and on the bus"),
        row("XR1..XR7", "res_high_po", 1.0, wide_poly_length(UNIT_OHM), "4 kohm units, six over one for gain 7"),
    ]
