"""Device sizes of the bias block and the peaking-time trim."""

import numpy as np

from ..gmid import load
from .grid import snap
from .csa import mim_side, poly_length

REFERENCE = 10e-6
# every nfet of the reference, its copies and the fine stage is one unit, so the fine steps keep their
# ratio at every corner; legs of other widths than the unit moved the steps from 10 to 15 %
NFET_UNIT = (0.52, 4.0)
REFERENCE_UNITS = 16
FINE_UNITS = 72
# the peaking time moves 0.43 to 0.45 times the log of the current at the fast corners, which trim to
# the low codes, and 0.2 to 0.23 times at the slow ones, so the code steps grow from 10 % to 25 % and
# every corner sees 4 to 5 % of peaking time a code. b1 b0 select legs within the group of b3 b2:
# increments of the fine stage for codes 1, 2 and 3 of each group, enabled by b0|b1, b1 and b0&b1
FINE_LEGS = ((7, 8, 9), (8, 8, 9), (9, 11, 15), (15, 22, 27))
# the coarse stage in units of one pfet; the legs enabled by b2|b3, b3 and b2&b3
PFET_UNIT = (1.0, 2.0)
MASTER_UNITS = 320
COARSE_UNITS = 30
COARSE_LEGS = (14, 21, 51)

# share of the output stage and test driver bias taken from the reference, the rest follows the trim
OUTPUT_FIXED = 0.5

# mirror gate filter
GATE_FILTER_RESISTANCE = 0.5e6
GATE_FILTER_SEGMENTS = 2
GATE_FILTER_WIDTH = 0.35
GATE_FILTER_CAP = 5e-12



def gm_id_at(table, length, density):
    curve = table.curve(length)
    order = np.argsort(curve["id_w"])
    return float(np.interp(density, curve["id_w"][order], curve["gm_id"][order]))


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")
    source = pfet.at(L=1.0, gm_id=8)
    unit_width, unit_length = NFET_UNIT
    unit_current = REFERENCE / REFERENCE_UNITS
    fine_current = unit_current * FINE_UNITS
    coarse_width, coarse_length = PFET_UNIT
    output = fine_current * COARSE_UNITS / MASTER_UNITS
    reference_gm_id = gm_id_at(nfet, unit_length, unit_current / unit_width)
    coarse_gm_id = gm_id_at(pfet, coarse_length, fine_current / MASTER_UNITS / coarse_width)

    result = [
        {"device": "MREF", "type": "nfet_01v8", "w": unit_width, "l": unit_length, "m": REFERENCE_UNITS,
         "reason": f"gm/id {reference_gm_id:.1f} at {REFERENCE * 1e6:.0f} ua"},
        # the reference diode's noise reached out through the injector string and the pmos master,
        # so every copy takes its gate through a 5 us filter that carries no dc current
        {"device": "RG1, RG2", "type": "res_high_po", "w": GATE_FILTER_WIDTH,
         "l": poly_length(GATE_FILTER_RESISTANCE, GATE_FILTER_WIDTH), "m": 1,
         "reason": f"{GATE_FILTER_RESISTANCE * GATE_FILTER_SEGMENTS / 1e6:.0f} mohm mirror gate filter"},
        {"device": "CG", "type": "cap_mim_m3_1", "w": mim_side(GATE_FILTER_CAP), "l": mim_side(GATE_FILTER_CAP), "m": 1,
         "reason": "5 pf mirror gate filter"},
        {"device": "MSCSA, MSINJ, MSP", "type": "nfet_01v8", "w": unit_width, "l": unit_length, "m": REFERENCE_UNITS,
         "reason": "10 ua sinks, copies of the reference"},
        {"device": "MPM, MP*", "type": "pfet_01v8", "w": snap(REFERENCE / source["id_w"]), "l": 1.0, "m": 1, "reason": "gm/id 8 at 10 ua"},
        {"device": "MPOS, MPTD", "type": "pfet_01v8", "w": snap(REFERENCE * OUTPUT_FIXED / source["id_w"]), "l": 1.0, "m": 1,
         "reason": f"fixed {OUTPUT_FIXED * 100:.0f} % of the output stage and driver bias"},
        {"device": "MFA0", "type": "nfet_01v8", "w": unit_width, "l": unit_length, "m": FINE_UNITS,
         "reason": f"fine unit, {fine_current * 1e6:.1f} ua"},
    ]
    for group, legs in enumerate(FINE_LEGS):
        total = FINE_UNITS
        for leg, count in enumerate(legs, start=1):
            result.append({"device": f"MFL{group}{leg}", "type": "nfet_01v8", "w": unit_width, "l": unit_length, "m": count,
                           "reason": f"code {4 * group + leg}, a step of {count / total * 100:.1f} % within its group"})
            total += count
    result.append({"device": "MCM", "type": "pfet_01v8", "w": coarse_width, "l": coarse_length, "m": MASTER_UNITS,
                   "reason": f"coarse master, gm/id {coarse_gm_id:.1f}"})
    result.append({"device": "MCB0", "type": "pfet_01v8", "w": coarse_width, "l": coarse_length, "m": COARSE_UNITS,
                   "reason": f"coarse unit, {output * 1e6:.2f} ua at code 0"})
    ratio = 1.0
    for index, legs in enumerate(COARSE_LEGS, start=1):
        ratio += legs / COARSE_UNITS
        result.append({"device": f"MCB{index}", "type": "pfet_01v8", "w": coarse_width, "l": coarse_length, "m": legs,
                       "reason": f"+{legs / COARSE_UNITS:.2f} of the coarse unit, ratio {ratio:.2f}"})
    # the output stage's peak delay moved from 15 to 24 ns over the corners, so the rest of its bias is
    # a scaled copy of the coarse legs and follows the trim
    share = 1 - OUTPUT_FIXED
    result.append({"device": "MOCB0, MTCB0", "type": "pfet_01v8", "w": coarse_width, "l": coarse_length,
                   "m": int(COARSE_UNITS * share), "reason": f"{share:.1f} of the coarse unit into os_ibn and td_ibn"})
    for index, legs in enumerate(COARSE_LEGS, start=1):
        result.append({"device": f"MOCB{index}, MTCB{index}", "type": "pfet_01v8", "w": coarse_width, "l": coarse_length,
                       "m": int(legs * share), "reason": f"{share:.1f} of MCB{index}"})
    result += [
        {"device": "MFS01..MFS33", "type": "nfet_01v8", "w": 1.0, "l": 0.15, "m": 1, "reason": "leg switches"},
        {"device": "MFG0..MFG3", "type": "nfet_01v8", "w": 2.0, "l": 0.15, "m": 1, "reason": "group switches"},
        # a leg that stopped left its drain at vss and pulled the filtered gate line, which moved every copy
        # of the reference by 2.6 to 3.8 % for over 10 us, so an idle leg runs into vdd instead
        {"device": "MFD01..MFE33", "type": "pfet_01v8", "w": 0.42, "l": 0.15, "m": 1, "reason": "idle-leg switches to vdd"},
        {"device": "MCS1..MCS3", "type": "pfet_01v8", "w": 2.0, "l": 0.15, "m": 1, "reason": "leg switches"},
        {"device": "logic", "type": "nfet_01v8", "w": 0.42, "l": 0.15, "m": 1, "reason": "inverters and decode"},
        {"device": "RT", "type": "res_high_po", "w": 0.35, "l": 160.08, "m": 1, "reason": "160 kohm, vcm at 0.55 vdd for the biquads' nfet tails"},
        {"device": "RB", "type": "res_high_po", "w": 0.35, "l": 195.86, "m": 1, "reason": "196 kohm, 5 ua divider"},
        {"device": "CVCM", "type": "cap_mim_m3_1", "w": 31.475, "l": 31.475, "m": 1, "reason": "2 pf on vcm"},
    ]
    return result
