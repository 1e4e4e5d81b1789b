"""Device sizes of the baseline holder."""

from ..gmid import load
from .outstage import gm_id, mim_side, poly_length

REFERENCE = 10e-6
PREAMP_TAIL = 4e-6
PREAMP_DROP = 0.4
SLEW_TAIL = 100e-9
HOLD = 20e-12
VX_WEIGHT = 0.22
VX_NOMINAL = 0.551
MID = 0.28
ATTENUATOR_OHM = 200e3
MID_DIVIDER_OHM = 1e6


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")
    supply_weight = VX_NOMINAL - VX_WEIGHT * MID
    ground_weight = 1 - VX_WEIGHT - supply_weight

    def row(device, kind, w, l, reason, m=1):
        return {"device": device, "type": kind, "w": w, "l": l, "m": m, "reason": reason}

    return [
        row("XN0", "nfet_01v8", 2.0, 1.0, f"diode, gm/id {gm_id(nfet, 1.0, REFERENCE, 2.0):.1f} at 10 ua"),
        row("XP0", "pfet_01v8", 5.0, 1.0, f"pmos reference, gm/id {gm_id(pfet, 1.0, 5e-6, 5.0):.1f} at 5 ua"),
        row("XPa1, XPa2", "pfet_01v8", 10.0, 1.0, f"preamp pair, gm/id {gm_id(pfet, 1.0, PREAMP_TAIL / 2, 10.0):.1f}"),
        row("XRa1, XRa2", "res_high_po", 0.35, poly_length(2 * PREAMP_DROP / PREAMP_TAIL), "preamp loads, 0.4 v drop"),
        row("XP2", "pfet_01v8", 0.42, 4.2, "1/50 of the reference, 100 na slew current"),
        row("XPb1, XPb2", "pfet_01v8", 4.0, 1.0, f"starved pair, gm/id {gm_id(pfet, 1.0, SLEW_TAIL / 2, 4.0):.1f}"),
        row("XNb1, XNb2", "nfet_01v8", 2.0, 2.0, "starved mirror, long for matching"),
        row("XCh", "cap_mim_m3_1", mim_side(HOLD), mim_side(HOLD), "20 pf hold, 5 mv/us"),
        row("XPh1, XPh2", "pfet_01v8", 4.0, 1.0, f"hold buffer pair, gm/id {gm_id(pfet, 1.0, 1e-6, 4.0):.1f}"),
        row("XR1", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / VX_WEIGHT), f"weight {VX_WEIGHT} of the held voltage"),
        row("XR2", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / supply_weight), f"weight {supply_weight:.3f} of vdd"),
        row("XR3", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / ground_weight), f"weight {ground_weight:.3f} to ground"),
        row("XCf", "cap_mim_m3_1", mim_side(4e-12), mim_side(4e-12), "4 pf, 200 khz filter of attenuator noise"),
        row("XRm1", "res_high_po", 0.35, poly_length((1 - MID) * MID_DIVIDER_OHM), f"reset level {MID} vdd"),
        row("XRm2", "res_high_po", 0.35, poly_length(MID * MID_DIVIDER_OHM), "reset level divider"),
        row("XNv1, XNv2", "nfet_01v8", 8.0, 1.0, f"vx buffer pair, gm/id {gm_id(nfet, 1.0, 5e-6, 8.0):.1f}"),
        row("XPv1, XPv2", "pfet_01v8", 4.0, 1.0, "vx buffer mirror"),
        row("XPvo", "pfet_01v8", 12.0, 0.5, f"vx output, gm/id {gm_id(pfet, 0.5, 30e-6, 12.0):.1f} at 30 ua"),
        row("XNvo", "nfet_01v8", 6.0, 1.0, "three diode units, 30 ua sink"),
        row("XCv", "cap_mim_m3_1", 22.0, 22.0, "1 pf miller"),
        row("XRv", "res_high_po", 0.35, 4.0, "5 kohm zero"),
    ]
