"""Device sizes of the baseline holder."""

from ..gmid import load
from .outstage import gm_id, mim_side, poly_length

REFERENCE = 10e-6
PREAMP_TAIL = 4e-6
PREAMP_DROP = 0.4
SLEW_TAIL = 100e-9
HOLD = 20e-12
HOLD_ZERO = 200e3
HOLD_TAIL = 8e-6
# each reference has a buffer of its own; the output stage's noise reaches out times six, the test
# driver's only test_out
BUFFER_TAIL = 60e-6
TEST_BUFFER_TAIL = 20e-6
BUFFER_SINK = 20e-6
MILLER_OUTPUT = 2e-12
MILLER_TEST = 1e-12
VX_WEIGHT = 0.24
# vx over vdd for out = 0.35 v with bq2 at 0.55 vdd and gain 7, at 1.8 v
VX_NOMINAL = 0.609
# reset level, centred in the held span at slow_cold; the hold buffer's load on the attenuator
# puts the settled level about 0.04 vdd above it
MID = 0.31
SETTLED_ABOVE_MID = 0.04
ATTENUATOR_OHM = 100e3
ATTENUATOR_POLE = 400e3
MID_DIVIDER_OHM = 1e6
BIAS_FILTER_OHM = 200e3


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")
    supply_weight = VX_NOMINAL - VX_WEIGHT * (MID + SETTLED_ABOVE_MID)
    ground_weight = 1 - VX_WEIGHT - supply_weight
    filter_cap = 1 / (6.283 * ATTENUATOR_OHM * ATTENUATOR_POLE)
    hold_zero = 1 / (6.283 * HOLD * HOLD_ZERO)

    def row(device, kind, w, l, reason, m=1):
        return {"device": device, "type": kind, "w": w, "l": l, "m": m, "reason": reason}

    return [
        row("XN0", "nfet_01v8", 2.0, 1.0, f"diode, gm/id {gm_id(nfet, 1.0, REFERENCE, 2.0):.1f} at 10 ua"),
        row("XP0", "pfet_01v8", 5.0, 1.0, f"pmos reference, gm/id {gm_id(pfet, 1.0, 5e-6, 5.0):.1f} at 5 ua"),
        row("XPa1, XPa2", "pfet_01v8", 10.0, 1.0, f"preamp pair, gm/id {gm_id(pfet, 1.0, PREAMP_TAIL / 2, 10.0):.1f}"),
        row("XRa1, XRa2", "res_high_po", 0.35, poly_length(2 * PREAMP_DROP / PREAMP_TAIL), "preamp loads, 0.4 v drop"),
        row("XPs", "pfet_01v8", 0.42, 0.15, "cuts the slew current while the clamp holds"),
        row("XP2", "pfet_01v8", 0.42, 4.2, "1/50 of the reference, 100 na slew current"),
        row("XPb1, XPb2", "pfet_01v8", 4.0, 1.0, f"starved pair, gm/id {gm_id(pfet, 1.0, SLEW_TAIL / 2, 4.0):.1f}"),
        row("XNb1, XNb2", "nfet_01v8", 2.0, 2.0, "starved mirror, long for matching"),
        row("XCh", "cap_mim_m3_1", mim_side(HOLD), mim_side(HOLD), "20 pf hold, 5 mv/us"),
        row("XRh", "res_high_po", 0.35, poly_length(hold_zero), f"{hold_zero / 1e3:.0f} kohm, loop zero at 200 khz"),
        row("XP3", "pfet_01v8", 8.0, 1.0, f"{HOLD_TAIL * 1e6:.0f} ua hold buffer tail, above the attenuator current"),
        row("XPh1, XPh2", "pfet_01v8", 4.0, 1.0, f"hold buffer pair, gm/id {gm_id(pfet, 1.0, HOLD_TAIL / 2, 4.0):.1f}"),
        row("XR1", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / VX_WEIGHT), f"weight {VX_WEIGHT} of the held voltage"),
        row("XR2", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / supply_weight), f"weight {supply_weight:.3f} of vdd"),
        row("XR3", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / ground_weight), f"weight {ground_weight:.3f} to ground"),
        row("XCf", "cap_mim_m3_1", mim_side(filter_cap), mim_side(filter_cap), "4 pf, 400 khz filter of attenuator noise"),
        row("XR4..XR6, XCft", "res_high_po", 0.35, poly_length(ATTENUATOR_OHM / VX_WEIGHT),
            "copy of the attenuator for the vt buffer, whose input kick must not reach vx"),
        row("XRm1", "res_high_po", 0.35, poly_length((1 - MID) * MID_DIVIDER_OHM), f"reset level {MID} vdd"),
        row("XRm2", "res_high_po", 0.35, poly_length(MID * MID_DIVIDER_OHM), "reset level divider"),
        row("XRn", "res_high_po", 0.35, poly_length(BIAS_FILTER_OHM), "buffer bias filter, 400 khz with xcn"),
        row("XCn", "cap_mim_m3_1", mim_side(2e-12), mim_side(2e-12), "2 pf bias filter"),
        row("XN2", "nfet_01v8", 12.0, 1.0, f"{BUFFER_TAIL * 1e6:.0f} ua vx buffer tail"),
        row("XNv1, XNv2", "nfet_01v8", 64.0, 1.0, f"vx buffer pair, gm/id {gm_id(nfet, 1.0, BUFFER_TAIL / 2, 64.0):.1f}"),
        row("XPv1, XPv2", "pfet_01v8", 32.0, 1.0, "vx buffer mirror, wide for headroom at slow_cold"),
        row("XPvo", "pfet_01v8", 12.0, 0.5, f"vx output, gm/id {gm_id(pfet, 0.5, 50e-6, 12.0):.1f} at 50 ua"),
        row("XNvo, XNto", "nfet_01v8", 4.0, 1.0, f"{BUFFER_SINK * 1e6:.0f} ua sinks, above the divider current at a pulse top"),
        row("XCv", "cap_mim_m3_1", mim_side(MILLER_OUTPUT), mim_side(MILLER_OUTPUT), "2 pf miller, clear of the mirror pole"),
        row("XRv, XRt", "res_high_po", 0.35, poly_length(3e3), "3 kohm zeros"),
        row("XN3", "nfet_01v8", 4.0, 1.0, f"{TEST_BUFFER_TAIL * 1e6:.0f} ua vt buffer tail"),
        row("XNt1, XNt2", "nfet_01v8", 32.0, 1.0, f"vt buffer pair, gm/id {gm_id(nfet, 1.0, TEST_BUFFER_TAIL / 2, 32.0):.1f}"),
        row("XPt1, XPt2", "pfet_01v8", 16.0, 1.0, "vt buffer mirror"),
        row("XPto", "pfet_01v8", 12.0, 0.5, "vt output, as xpvo"),
        row("XCt", "cap_mim_m3_1", 22.0, 22.0, "1 pf miller"),
    ]
