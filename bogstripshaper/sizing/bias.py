"""Device sizes of the bias block and the peaking-time trim."""

from ..gmid import load
from .grid import snap
from .csa import mim_side, poly_length

REFERENCE = 10e-6
FINE_UNIT = 17.6e-6
COARSE_DIVIDE = 4
# increments of the fine stage over its unit, enabled by b0|b1, b1 and b0&b1
FINE_STEPS = (0.115, 0.125, 0.15)
# increments of the coarse stage, enabled by b2|b3, b3 and b2&b3
COARSE_STEPS = (0.55, 0.84, 1.30)
# measured output conductance losses of the narrow legs and the coarse output
FINE_LEG_GAIN = 1.32
FINE_UNIT_GAIN = 0.89
COARSE_LEG_GAIN = (0.886, 0.967, 1.059)

# share of the output stage and test driver bias taken from the reference, the rest follows the trim
OUTPUT_FIXED = 0.5

# mirror gate filter
GATE_FILTER_RESISTANCE = 0.5e6
GATE_FILTER_SEGMENTS = 2
GATE_FILTER_WIDTH = 0.35
GATE_FILTER_CAP = 5e-12



def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")
    reference = nfet.at(L=2.0, gm_id=13.5)
    source = pfet.at(L=1.0, gm_id=8)
    reference_width = snap(REFERENCE / reference["id_w"])
    fine_width = snap(FINE_UNIT / reference["id_w"] * FINE_UNIT_GAIN)
    master_width = 16.0
    unit_width = master_width / COARSE_DIVIDE

    result = [
        {"device": "MREF", "type": "nfet_01v8", "w": reference_width, "l": 2.0, "m": 1, "reason": "gm/id 13.5 at 10 ua"},
        # the reference diode's noise reached out through the injector string and the pmos master,
        # so every copy takes its gate through a 5 us filter that carries no dc current
        {"device": "RG1, RG2", "type": "res_high_po", "w": GATE_FILTER_WIDTH,
         "l": poly_length(GATE_FILTER_RESISTANCE, GATE_FILTER_WIDTH), "m": 1,
         "reason": f"{GATE_FILTER_RESISTANCE * GATE_FILTER_SEGMENTS / 1e6:.0f} mohm mirror gate filter"},
        {"device": "CG", "type": "cap_mim_m3_1", "w": mim_side(GATE_FILTER_CAP), "l": mim_side(GATE_FILTER_CAP), "m": 1,
         "reason": "5 pf mirror gate filter"},
        {"device": "MSCSA, MSINJ, MSP", "type": "nfet_01v8", "w": reference_width, "l": 2.0, "m": 1, "reason": "10 ua sinks, copies of the reference"},
        {"device": "MPM, MP*", "type": "pfet_01v8", "w": snap(REFERENCE / source["id_w"]), "l": 1.0, "m": 1, "reason": "gm/id 8 at 10 ua"},
        {"device": "MPOS, MPTD", "type": "pfet_01v8", "w": snap(REFERENCE * OUTPUT_FIXED / source["id_w"]), "l": 1.0, "m": 1,
         "reason": f"fixed {OUTPUT_FIXED * 100:.0f} % of the output stage and driver bias"},
        {"device": "MFA0", "type": "nfet_01v8", "w": fine_width, "l": 2.0, "m": 1, "reason": "fine unit, four times the 4.4 ua output"},
    ]
    for index, step in enumerate(FINE_STEPS, start=1):
        result.append({"device": f"MFA{index}", "type": "nfet_01v8", "w": snap(fine_width * step * FINE_LEG_GAIN), "l": 2.0,
                       "m": 1, "reason": f"+{step * 100:.1f} % of the fine unit"})
    result.append({"device": "MCM", "type": "pfet_01v8", "w": master_width, "l": 2.0, "m": 1, "reason": "coarse master, divides by four"})
    result.append({"device": "MCB0", "type": "pfet_01v8", "w": unit_width, "l": 2.0, "m": 1, "reason": "coarse unit"})
    for index, (step, gain) in enumerate(zip(COARSE_STEPS, COARSE_LEG_GAIN), start=1):
        result.append({"device": f"MCB{index}", "type": "pfet_01v8", "w": snap(unit_width * step * gain), "l": 2.0, "m": 1,
                       "reason": f"+{step:.2f} of the coarse unit"})
    # the output stage's peak delay moved from 15 to 24 ns over the corners, so the rest of its bias is
    # a scaled copy of the coarse legs and follows the trim
    share = 1 - OUTPUT_FIXED
    result.append({"device": "MOCB0, MTCB0", "type": "pfet_01v8", "w": snap(unit_width * share), "l": 2.0, "m": 1,
                   "reason": f"{share:.1f} of the coarse unit into os_ibn and td_ibn"})
    for index, (step, gain) in enumerate(zip(COARSE_STEPS, COARSE_LEG_GAIN), start=1):
        result.append({"device": f"MOCB{index}, MTCB{index}", "type": "pfet_01v8",
                       "w": snap(unit_width * step * gain * share), "l": 2.0, "m": 1, "reason": f"{share:.1f} of MCB{index}"})
    result += [
        {"device": "MFS1..MFS3", "type": "nfet_01v8", "w": 1.0, "l": 0.15, "m": 1, "reason": "leg switches"},
        {"device": "MCS1..MCS3", "type": "pfet_01v8", "w": 2.0, "l": 0.15, "m": 1, "reason": "leg switches"},
        {"device": "logic", "type": "nfet_01v8", "w": 0.42, "l": 0.15, "m": 1, "reason": "inverters and decode"},
        {"device": "RT", "type": "res_high_po", "w": 0.35, "l": 160.08, "m": 1, "reason": "160 kohm, vcm at 0.55 vdd for the biquads' nfet tails"},
        {"device": "RB", "type": "res_high_po", "w": 0.35, "l": 195.86, "m": 1, "reason": "196 kohm, 5 ua divider"},
        {"device": "CVCM", "type": "cap_mim_m3_1", "w": 31.475, "l": 31.475, "m": 1, "reason": "2 pf on vcm"},
    ]
    return result
