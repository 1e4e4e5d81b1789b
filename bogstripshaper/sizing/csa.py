"""Device sizes of the charge-sensitive amplifier."""

import math

from ..gmid import load
from .grid import snap

UNIT = 5.0
REPLICA = 100
# above the planned 1.5 mA: the input and the degenerated folding source were still the
# largest series contributors of the channel, and both fall as one over the root of the current
INPUT_CURRENT = 2.0e-3
FOLD_CURRENT = 2.1e-3
CASCODE_CURRENT = 0.1e-3
BIAS_CURRENT = 10e-6
LEG_CURRENT = 5e-6
CF = 400e-15
# extra load on the high node for the margin with a bare input; more slows the rise at 50 pF and
# pushes the trim toward its last code at slow_cold (1.5 pF needed code 15)
OUTPUT_CAP = 0.5e-12
MIM_DENSITY = 2e-15
MIM_DW = 0.15

# folding source degeneration
DEGENERATION_VOLTAGE = 0.6
DEGENERATION_UNITS = 4
DEGENERATION_WIDTH = 5.0
BIAS_RESISTOR_WIDTH = 1.0

# references from vdd at the lowest supply, one divider
SUPPLY_LOW = 1.62
DIVIDER_CURRENT = 7e-6
HIGH_DROP = 0.49
TRIP_OFFSET = 0.25
FOLD_REFERENCE = 0.804
# the cascode-gate leg returns into the fold tap
CASCODE_LEG = 5e-6

# level shifter and its quarter-scale replicas
SHIFT_RESISTANCE = 37e3
SHIFT_SINK_RESISTANCE = 10e3
SHIFT_SCALE = 4
FEEDFORWARD_CAP = 20e-12
SERVO_CAP = 5e-12
SERVO_SOURCE_RESISTANCE = 25e3
SERVO_DIODE_RATIO = 4
REPLICA_FEEDFORWARD_CAP = 10e-12
REPLICA_HIGH_CAP = 2e-12
TOP_CAP = 2e-12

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


def resistor(device, resistance, width, reason, m=1):
    return {"device": device, "type": "res_high_po", "w": width, "l": poly_length(resistance, width), "m": m,
            "reason": reason}


def capacitor(device, capacitance, reason):
    side = mim_side(capacitance)
    return {"device": device, "type": "cap_mim_m3_1", "w": side, "l": side, "m": 1, "reason": reason}


def divider():
    """Resistances of the vdd divider: high-node target, trip tap, fold tap with the cascode leg."""
    upper = HIGH_DROP / DIVIDER_CURRENT
    trip = (HIGH_DROP - TRIP_OFFSET) / DIVIDER_CURRENT
    middle = (SUPPLY_LOW - HIGH_DROP - FOLD_REFERENCE) / DIVIDER_CURRENT
    lower = FOLD_REFERENCE / (DIVIDER_CURRENT + CASCODE_LEG)
    return trip, upper - trip, middle, lower


def rows():
    nfet = load("nfet", "tt")
    pfet = load("pfet", "tt")

    # input and its cascode, in units of the replica
    # gm/id 15.1 rounds to whole replica steps (600 units at 2 ma)
    point = pfet.at(L=0.25, gm_id=15.1)
    input_units = REPLICA * round(INPUT_CURRENT / point["id_w"] / UNIT / REPLICA)
    # the cascode is 0.5 um long because at 0.25 um the input side of the folding node held
    # the open-loop gain near 74 db
    cascode = pfet.at(L=0.5, gm_id=9.3)
    cascode_units = 50 * max(1, round(INPUT_CURRENT / cascode["id_w"] / UNIT / 50))

    # folding source, degenerated
    # a resistor with voltage V across it adds only 4kT I / V; the kit's nfet channel noise falls
    # with length under degeneration (1 um gave 25 % less than 2 um), so the source is short, and at
    # gm/id 18.5 rather than 20.4 its drain loads the folding node less (1.9 % more charge gain)
    fold = nfet.at(L=1.0, gm_id=18.5)
    fold_units = round(FOLD_CURRENT / fold["id_w"] / UNIT)
    fold_width = fold_units * UNIT
    ratio = FOLD_CURRENT / BIAS_CURRENT
    degeneration = DEGENERATION_VOLTAGE / FOLD_CURRENT
    unit_resistor = degeneration * DEGENERATION_UNITS
    leg = FOLD_CURRENT / LEG_CURRENT

    # cascode branch; the load pair keeps 0.3 v at 50 fc, so both run near the top of pfet gm/id
    pcas = pfet.at(L=0.5, gm_id=16)
    load_point = pfet.at(L=1.0, gm_id=16)
    pcas_units = round(CASCODE_CURRENT / pcas["id_w"] / UNIT)
    load_units = round(CASCODE_CURRENT / load_point["id_w"] / UNIT)
    load_bias = load_units * UNIT * BIAS_CURRENT / CASCODE_CURRENT

    # the native cascode, its gate diode and the shifter followers have no gm/id table: their sizes
    # were set in simulation at the corners of the specification's ranges
    cascode_width = 120.0
    trip, upper, middle, lower = divider()
    gm_input = INPUT_CURRENT * 15
    fraction = 1 / SHIFT_SCALE

    result = [
        row("M1", "pfet_01v8", UNIT, 0.25, input_units,
            f"gm/id 15, {INPUT_CURRENT * 1e3:.1f} ma for {gm_input * 1e3:.0f} ms, area for 1/f"),
        row("MC", "pfet_01v8", UNIT, 0.5, cascode_units, "gm/id 9.3, long for the folding node's resistance"),
        row("M2", "nfet_01v8", UNIT, 1.0, fold_units, f"gm/id 18.5, vdsat {fold['vdsat'] * 1e3:.0f} mv on top of rs2"),
        resistor("RS2", unit_resistor, DEGENERATION_WIDTH,
                 f"{degeneration:.0f} ohm, {DEGENERATION_VOLTAGE * 1e3:.0f} mv degeneration", DEGENERATION_UNITS),
        row("M3", "nfet_03v3_nvt", 10.0, 0.9, 12,
            "native, gate 0.2 v above the folding node; 0.9 um for gm/gds near 15"),
        row("M4", "pfet_01v8", UNIT, 0.5, pcas_units, f"gm/id 16, vdsat {pcas['vdsat'] * 1e3:.0f} mv, load cascode"),
        row("M5", "pfet_01v8", UNIT, 1.0, load_units, f"gm/id 16, vdsat {load_point['vdsat'] * 1e3:.0f} mv, 0.1 ma load"),
        capacitor("CO", OUTPUT_CAP, "margin with a bare input"),

        row("SF", "nfet_03v3_nvt", 4.0, 0.6, 4, "native follower, its v_gs stays below the smallest shift"),
        resistor("RSH", SHIFT_RESISTANCE, 1.0, "tracked part of the shift, 4 to 16 ua over the corners"),
        capacitor("CFF", FEEDFORWARD_CAP, "carries the shifter above a few hundred khz, so no pole in the loop"),
        row("SK", "nfet_01v8", 2.1, 2.0, SHIFT_SCALE, "shifter sink, four units of the replicas' sink"),
        resistor("RSD", SHIFT_SINK_RESISTANCE, 1.0, "sink degeneration"),

        row("QF, PF", "nfet_03v3_nvt", 4.0, 0.6, 1, f"one quarter of sf, gates on vtop and vtrip"),
        resistor("RQ1..RQ4, RU1..RU4", SHIFT_RESISTANCE, 1.0, "four units of rsh, one quarter of its current"),
        row("QK, PK", "nfet_01v8", 2.1, 2.0, 1, "one unit of sk"),
        resistor("RQK1..RQK4, RUK1..RUK4", SHIFT_SINK_RESISTANCE, 1.0, "four units of rsd"),
        row("E1, E2", "nfet_03v3_nvt", 4.0, 0.9, 1, "servo pair, native for inputs down to 0.53 v"),
        row("E3, E4", "pfet_01v8_lvt", 5.75, 4.0, 1, "servo mirror, low threshold for room at slow_cold"),
        row("ET", "nfet_01v8", 0.42, 8.0, 1, "servo tail, about 0.4 ua"),
        capacitor("CE", SERVO_CAP * 2, "servo dominant pole"),
        row("PE", "pfet_01v8_lvt", 5.75, 1.0, 4, "drives the sink gate line, low threshold for sf at 1.62 v"),
        resistor("RPE", SERVO_SOURCE_RESISTANCE, 1.0, "lowers the servo's loop gain"),
        row("ND", "nfet_01v8", 2.1, 2.0, 1, f"sink gate diode, one unit at {SERVO_DIODE_RATIO} times rsd"),
        resistor("RND", SHIFT_SINK_RESISTANCE * SERVO_DIODE_RATIO, 1.0, "diode degeneration"),

        resistor("RT0", trip, 1.0, f"high node {HIGH_DROP * 1e3:.0f} mv below vdd at {SUPPLY_LOW} v"),
        resistor("RT1", upper, 1.0, f"trip tap {TRIP_OFFSET * 1e3:.0f} mv above vtop"),
        resistor("RT2", middle, 1.0, f"fold tap {FOLD_REFERENCE * 1e3:.0f} mv at {SUPPLY_LOW} v"),
        resistor("RT3", lower, 1.0, f"carries the divider and the {CASCODE_LEG * 1e6:.0f} ua cascode leg"),
        capacitor("CT", TOP_CAP, "vtop filter"),

        row("MBN", "nfet_01v8", fold_width / ratio, 1.0, 1, "folding source density at 10 ua"),
        resistor("RBN", degeneration * ratio, BIAS_RESISTOR_WIDTH, f"{ratio:.0f} times rs2"),
        row("MBP", "pfet_01v8", load_bias / 10, 1.0, 10, "load density at 10 ua"),
        row("SC", "pfet_01v8", load_bias / 10, 1.0, round(CASCODE_LEG / BIAS_CURRENT * 10), "5 ua cascode-gate leg"),
        row("DC", "nfet_03v3_nvt", cascode_width * CASCODE_LEG / CASCODE_CURRENT, 0.9, 1, "density of m3"),
        row("S4, SPC", "nfet_01v8", fold_width / leg, 1.0, 1, "5 ua cascode-gate leg, folding density"),
        resistor("RS4, RSPC", degeneration * leg, BIAS_RESISTOR_WIDTH, f"{leg:.0f} times rs2"),
        row("D4", "pfet_01v8", 9.0, 4.0, 1, "load drain 0.17 v below vdd at slow_cold, set in simulation"),
        row("DPC", "pfet_01v8", 0.7, 4.0, 1, "input drain 0.3 v below vdd at slow_cold, set in simulation"),

        row("R1", "pfet_01v8", UNIT, 0.25, input_units // REPLICA, "replica of m1 at 1/100"),
        row("RC", "pfet_01v8", cascode_units * UNIT / REPLICA, 0.5, 1, "replica of mc"),
        row("R2", "nfet_01v8", fold_width / REPLICA, 1.0, 1, "replica of m2"),
        resistor("RR2", degeneration * REPLICA, BIAS_RESISTOR_WIDTH, "replica of rs2"),
        row("R3", "nfet_03v3_nvt", cascode_width / REPLICA, 0.9, 1, "replica of m3"),
        row("R4", "pfet_01v8", pcas_units * UNIT / REPLICA, 0.5, 1, "replica of m4"),
        row("R5", "pfet_01v8", load_units * UNIT / REPLICA, 1.0, 1, "replica of m5"),
        row("RSF", "nfet_03v3_nvt", 4.0, 0.6, 1, "replica shifter, one quarter of sf"),
        resistor("RRS1..RRS4", SHIFT_RESISTANCE, 1.0, "four units of rsh"),
        row("RSK", "nfet_01v8", 2.1, 2.0, 1, "one unit of sk"),
        resistor("RRK1..RRK4", SHIFT_SINK_RESISTANCE, 1.0, "four units of rsd"),
        row("RS0", "nfet_01v8", 0.42, 8.0, 1, "fixed pull-down on vrep"),
        capacitor("CRF", REPLICA_FEEDFORWARD_CAP, "replica feedforward"),
        capacitor("CRH", REPLICA_HIGH_CAP, "replica loop compensation"),

        row("MF", "nfet_01v8", 0.42, 8.0, 1, "fixed feedback device, 5 mohm near threshold"),
        row("DF", "nfet_01v8", 0.42, 8.0, 10, "ten copies of mf at 7 na each"),
        row("SF1", "pfet_01v8", 0.42, 4.0, 1, "70 na from the filtered load gate"),

        # mf saturates above about 80 fc and leaves cf charged for tens of us; the discharge current comes
        # from vdd, so its drive does not depend on the input's level
        row("TP", "pfet_01v8", load_bias / 10, 1.0, 1, "1 ua detector leg"),
        row("TB, TT", "nfet_01v8", 0.42, 4.0, 1, "detector tail diode and tail"),
        row("T1, T2", "nfet_03v3_nvt", 4.0, 0.9, 1, "detector pair, out against vrep plus the trip offset"),
        row("TD, TM", "pfet_01v8_lvt", 1.0, 1.0, 1, "mirror of t1, low threshold for t1's drain room"),
        row("TS", "nfet_01v8", 0.42, 8.0, 1, "holds trip low up to half the tail"),
        row("NG", "nfet_01v8", 0.42, 8.0, 1, "turns the discharge mirror on"),
        row("PH", "pfet_01v8", 0.42, 1.0, 1, "discharge mirror diode"),
        row("PD", "pfet_01v8", 0.42, 4.0, 1, "about 1 ua into the input, off at rest"),
        row("RP1..RPC6", "nfet_01v8", 0.42, 8.0, 1, "pmos gate-line filter resistors, gate on vdd"),
        # poly on both nmos gate lines: a mos chain reached 30 mohm a device at slow_cold on the
        # folding gate, and a chain slew-limited at its saturation current took over 800 us to start
        resistor("RN1..RN4", FILTER_RESISTANCE, FILTER_WIDTH,
                 f"{FILTER_RESISTANCE * FILTER_SEGMENTS / 1e6:.0f} mohm folding-gate filter"),
        resistor("RB1..RB4", FILTER_RESISTANCE, FILTER_WIDTH,
                 f"{FILTER_RESISTANCE * FILTER_SEGMENTS / 1e6:.0f} mohm cascode-gate filter"),
    ]
    result += [
        capacitor("CF", CF, "400 ff, 2.5 mv/fc"),
        capacitor("CN", GATE_CAP, "10 pf folding-gate filter, 20 us with rn"),
        # 2 pf let m3's gate follow the output step and took 3.5 % off the charge gain
        capacitor("CC", GATE_CAP, "10 pf cascode-gate filter, holds vbc against the output step"),
        capacitor("CP", 5e-12, "5 pf load gate filter"),
        capacitor("CPC", 4e-12, "4 pf input cascode gate filter"),
    ]
    return result
