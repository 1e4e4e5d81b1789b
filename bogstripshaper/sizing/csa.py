"""Device sizes of the charge-sensitive amplifier."""

import math

from ..gmid import load
from .grid import snap

UNIT = 5.0
REPLICA = 50
# above the planned 1.5 mA: the input and the degenerated folding source were still the
# largest series contributors of the channel, and both fall as one over the root of the current
INPUT_CURRENT = 2.0e-3
FOLD_CURRENT = 2.1e-3
CASCODE_CURRENT = 0.1e-3
BIAS_CURRENT = 10e-6
LEG_CURRENT = 5e-6
CF = 400e-15
# extra load on out: the bare-input loop crosses too close to the folding pole at fast_hot
OUTPUT_CAP = 0.55e-12
MIM_DENSITY = 2e-15
MIM_DW = 0.15

# folding source degeneration
DEGENERATION_VOLTAGE = 0.16
DEGENERATION_UNITS = 4
DEGENERATION_WIDTH = 5.0
BIAS_RESISTOR_WIDTH = 1.0

# bias-line filters
FILTER_RESISTANCE = 0.5e6
FILTER_SEGMENTS = 4
FILTER_WIDTH = 0.35
GATE_CAP = 10e-12

# res_high_po geometry (kit model at nominal corner)
POLY_SHEET = 325.0
POLY_HEAD = 345.8
POLY_HEAD_DW = 0.1558



def mim_side(capacitance):
    return snap(math.sqrt(capacitance / MIM_DENSITY) - MIM_DW)


def poly_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def poly_length(resistance, width):
    effective = poly_width(width)
    head = POLY_HEAD / (effective + POLY_HEAD_DW)
    return snap((resistance - head) * effective / POLY_SHEET - 0.247)


def row(device, kind, w, l, m, reason):
    return {"device": device, "type": kind, "w": snap(w), "l": l, "m": m, "reason": reason}


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")

    # input and its cascode, in units of the replica
    # gm/id 15.1 rounds to whole replica steps (600 units at 2 ma)
    point = pfet.at(L=0.25, gm_id=15.1)
    input_units = REPLICA * round(INPUT_CURRENT / point["id_w"] / UNIT / REPLICA)
    cascode = pfet.at(L=0.25, gm_id=11.5)
    cascode_units = REPLICA * max(1, round(INPUT_CURRENT / cascode["id_w"] / UNIT / REPLICA))

    # folding source, degenerated
    # the kit's nfet thermal noise is about 2.2 times 4kT gm, so an undegenerated source
    # outweighed the input device; a resistor with voltage V across it adds only 4kT I / V
    fold = nfet.at(L=2.0, gm_id=14)
    fold_units = round(FOLD_CURRENT / fold["id_w"] / UNIT)
    fold_width = fold_units * UNIT
    ratio = FOLD_CURRENT / BIAS_CURRENT
    degeneration = DEGENERATION_VOLTAGE / FOLD_CURRENT
    unit_resistor = degeneration * DEGENERATION_UNITS

    # cascode branch
    ncas = nfet.at(L=1.0, gm_id=17.5)
    pcas = pfet.at(L=0.5, gm_id=14)
    load_point = pfet.at(L=1.0, gm_id=8)
    ncas_units = round(CASCODE_CURRENT / ncas["id_w"] / UNIT)
    pcas_units = round(CASCODE_CURRENT / pcas["id_w"] / UNIT)
    load_units = round(CASCODE_CURRENT / load_point["id_w"] / UNIT)
    leg = FOLD_CURRENT / LEG_CURRENT

    gm_input = INPUT_CURRENT * 15
    result = [
        row("M1", "pfet_01v8", UNIT, 0.25, input_units, f"gm/id 15, {INPUT_CURRENT * 1e3:.1f} ma for {gm_input * 1e3:.0f} ms, area for 1/f"),
        row("MC", "pfet_01v8", UNIT, 0.25, cascode_units, "gm/id 11.5, input cascode for a0 above 1e4"),
        row("M2", "nfet_01v8", UNIT, 2.0, fold_units, f"gm/id 14, vdsat {fold['vdsat'] * 1e3:.0f} mv on top of rs2"),
        {"device": "RS2", "type": "res_high_po", "w": DEGENERATION_WIDTH, "l": poly_length(unit_resistor, DEGENERATION_WIDTH),
         "m": DEGENERATION_UNITS, "reason": f"{degeneration:.0f} ohm, {DEGENERATION_VOLTAGE * 1e3:.0f} mv degeneration"},
        row("M3", "nfet_01v8", UNIT, 1.0, ncas_units, "gm/id 17.5, 0.1 ma cascode, low vdsat for the return edge"),
        row("M4", "pfet_01v8", UNIT, 0.5, pcas_units, "gm/id 14, load cascode"),
        row("M5", "pfet_01v8", UNIT, 1.0, load_units, "gm/id 8, 0.1 ma load"),
        row("MBN", "nfet_01v8", fold_width / ratio, 2.0, 1, "folding source density at 10 ua"),
        {"device": "RBN", "type": "res_high_po", "w": BIAS_RESISTOR_WIDTH, "l": poly_length(degeneration * ratio, BIAS_RESISTOR_WIDTH),
         "m": 1, "reason": f"{ratio:.0f} times rs2"},
        row("MBP", "pfet_01v8", BIAS_CURRENT / load_point["id_w"], 1.0, 1, "load density at 10 ua"),
        row("SC", "pfet_01v8", LEG_CURRENT / load_point["id_w"], 1.0, 1, "5 ua cascode-gate leg"),
        row("S4, SPC", "nfet_01v8", fold_width / leg, 2.0, 1, "5 ua cascode-gate leg, folding density"),
        {"device": "RS4, RSPC", "type": "res_high_po", "w": BIAS_RESISTOR_WIDTH, "l": poly_length(degeneration * leg, BIAS_RESISTOR_WIDTH),
         "m": 1, "reason": f"{leg:.0f} times rs2"},
        row("DC", "nfet_01v8", 0.75, 4.0, 1, "fold 0.34 v at slow_cold, set in simulation"),
        row("D4", "pfet_01v8", 2.0, 4.0, 1, "load drain 0.4 v below vdd at tt, set in simulation"),
        row("DPC", "pfet_01v8", 5.6, 4.0, 1, "input drain 0.3 v below vdd at tt, set in simulation"),
        row("R1", "pfet_01v8", UNIT, 0.25, input_units // REPLICA, "replica of m1 at 1/50"),
        row("RC", "pfet_01v8", UNIT, 0.25, cascode_units // REPLICA, "replica of mc"),
        row("R2", "nfet_01v8", fold_width / REPLICA, 2.0, 1, "replica of m2"),
        {"device": "RR2", "type": "res_high_po", "w": BIAS_RESISTOR_WIDTH, "l": poly_length(degeneration * REPLICA, BIAS_RESISTOR_WIDTH),
         "m": 1, "reason": "replica of rs2"},
        row("R3", "nfet_01v8", ncas_units * UNIT / REPLICA, 1.0, 1, "replica of m3"),
        row("R4", "pfet_01v8", pcas_units * UNIT / REPLICA, 0.5, 1, "replica of m4"),
        row("R5", "pfet_01v8", load_units * UNIT / REPLICA, 1.0, 1, "replica of m5"),
        row("MF", "nfet_01v8", 0.42, 8.0, 1, "fixed feedback device, 5 mohm near threshold"),
        row("DF", "nfet_01v8", 0.42, 8.0, 10, "ten copies of mf at 7 na each"),
        row("SF1..SF5", "pfet_01v8", 0.42, 4.0, 1, "70 na from the filtered load gate, five in series"),
        # mf saturates above about 100 mv and leaves cf charged for tens of us after an overload,
        # beyond the top of the output's range at fast_hot, so a detector switches a discharge device
        row("T1", "nfet_01v8", 0.42, 4.0, 1, "detector on out, 0.2 v offset against t2"),
        row("T2", "nfet_01v8", 10.0, 0.15, 1, "detector on vrep, 600 times the w/l of t1"),
        row("TT", "nfet_01v8", 0.42, 4.0, 1, "detector tail from the folding gate, about 1 ua"),
        row("TD, TM", "pfet_01v8", 0.42, 1.0, 1, "mirror of t1 into the discharge gate"),
        row("TS", "nfet_01v8", 0.42, 8.0, 1, "holds the discharge gate low at rest"),
        row("MD", "nfet_01v8", 0.42, 1.0, 1, "off at rest, discharges cf above about 80 fc"),
        row("RP1..RPC6", "nfet_01v8", 0.42, 8.0, 1, "pmos gate-line filter resistors, gate on vdd"),
        # poly on both nmos gate lines: a mos chain reached 30 mohm a device at slow_cold on the
        # folding gate, and a chain slew-limited at its saturation current took over 800 us to start
        {"device": "RN1..RN4", "type": "res_high_po", "w": FILTER_WIDTH, "l": poly_length(FILTER_RESISTANCE, FILTER_WIDTH),
         "m": 1, "reason": f"{FILTER_RESISTANCE * FILTER_SEGMENTS / 1e6:.0f} mohm folding-gate filter"},
        {"device": "RB1..RB4", "type": "res_high_po", "w": FILTER_WIDTH, "l": poly_length(FILTER_RESISTANCE, FILTER_WIDTH),
         "m": 1, "reason": f"{FILTER_RESISTANCE * FILTER_SEGMENTS / 1e6:.0f} mohm cascode-gate filter"},
    ]
    result += [
        {"device": "CF", "type": "cap_mim_m3_1", "w": mim_side(CF), "l": mim_side(CF), "m": 1, "reason": "400 ff, 2.5 mv/fc"},
        {"device": "CO", "type": "cap_mim_m3_1", "w": mim_side(OUTPUT_CAP), "l": mim_side(OUTPUT_CAP), "m": 1,
         "reason": "output load for phase margin with a bare 2 pf input at fast_hot (42 to 54 deg)"},
        {"device": "CN", "type": "cap_mim_m3_1", "w": mim_side(GATE_CAP), "l": mim_side(GATE_CAP), "m": 1,
         "reason": "10 pf folding-gate filter, 20 us with rn"},
        # 2 pf let m3's gate follow the output step and took 3.5 % off the charge gain
        {"device": "CC", "type": "cap_mim_m3_1", "w": mim_side(GATE_CAP), "l": mim_side(GATE_CAP), "m": 1,
         "reason": "10 pf cascode-gate filter, holds vbc against the out step"},
        {"device": "CP", "type": "cap_mim_m3_1", "w": mim_side(5e-12), "l": mim_side(5e-12), "m": 1, "reason": "5 pf load gate filter"},
        {"device": "CPC", "type": "cap_mim_m3_1", "w": mim_side(4e-12), "l": mim_side(4e-12), "m": 1, "reason": "4 pf input cascode gate filter"},
        {"device": "CR", "type": "cap_mim_m3_1", "w": mim_side(2e-12), "l": mim_side(2e-12), "m": 1, "reason": "2 pf replica decoupling"},
    ]
    return result
