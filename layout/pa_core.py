#!/usr/bin/env python3
"""Reclatch drawn core (pa_core): writes the GDS named on the command line."""

import argparse
import math
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import MOS, Box, Canvas, mim, mim_array, mos, res_high_po, snap, switch_length, switch_mos  # noqa: E402

# Device table, as in circuits/*.spice (um); the finger groups are layout only
SWITCH = dict(kind="nfet_g5v0d10v5", w=600, l=0.5, nf=60)
COUPLER = dict(w=24, l=24, count=7)
GATE_BIAS = dict(w=5.73, l=3.5)
UNIT_CAP = dict(w=3, l=3)
UNIT_SWITCH = dict(kind="nfet_g5v0d10v5", w=20, l=0.5, nf=2)
UNIT_BIAS = dict(w=0.35, l=20.5)
UNIT_INVERTERS = dict(inv1_n=(1, 0.5), inv1_p=(2, 0.5), inv2_n=(2, 0.5), inv2_p=(4, 0.5))
# code bit of each bank unit, left to right, with the LSB in the middle
BANK_BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
AMPLIFIER = dict(kind="nfet_01v8", w=1000, l=0.15, nf=200)
CROSS = dict(kind="nfet_g5v0d10v5", w=960, l=0.5, nf=96)
CROSS_CAP = dict(w=22, l=22, columns=2, rows=1)
CROSS_BIAS = dict(w=1.41, l=3.5)
LOAD = dict(w=5.73, l=5.8, count=6)
INPUT_CAP = dict(w=20, l=20)
FEEDBACK = dict(w=0.35, l=5)
PULL_UP_BIAS = dict(w=0.35, l=200)
SUPPLY_CAP = dict(w=22, l=22, count=2)
# limiter of one side, bottom up: name, kind, w, l, nf, drain, gate, source
LIMITER = [
    ("l3n", "nfet_01v8_lvt", 120, 0.15, 24, "SW", "LIM2", "VSS"),
    ("l2n", "nfet_01v8_lvt", 48, 0.15, 8, "LIM2", "LIM1", "VSS"),
    ("l1a", "nfet_01v8_lvt", 24, 0.15, 4, "LIM1", "GIN", "VSS"),
    ("l1b", "nfet_01v8", 1, 0.15, 1, "LIM1", "EN_B", "VSS"),
    ("swoff", "nfet_01v8", 1, 0.15, 1, "SW", "EN_B", "VSS"),
    ("l3p", "pfet_01v8_lvt", 240, 0.35, 48, "SW", "LIM2", "LVDD"),
    ("l2p", "pfet_01v8_lvt", 96, 0.35, 16, "LIM2", "LIM1", "LVDD"),
    ("l1d", "pfet_01v8_lvt", 48, 0.35, 8, "LIM1", "GIN", "LVDD"),
    ("pull_up", "pfet_01v8", 1, 0.15, 1, "PU", "EN_B", "VDD"),
    ("header", "pfet_01v8_hvt", 480, 0.15, 48, "LVDD", "EN_B", "VDD"),
]
ENABLE = dict(en_n=("nfet_01v8", 1, 0.15, 1), en_p=("pfet_01v8", 2, 0.15, 1),
              cg_n=("nfet_01v8", 4, 0.15, 1), cg_p=("pfet_01v8_hvt", 80, 0.15, 16))
ENABLE_CAP = dict(w=22, l=22, count=2)

# Current density at Tj = 90 C (kit's LEF): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um DC
# (6.1 and 14.9 mA/um rms), 0.36 mA a mcon, 0.29 mA a via1 and 0.48 mA a via2 or via3. Each switch carries up to 44 mA DC
# (1.98 V) and 150 mA peak. Its source strap is 3 um of met2, met3 and met4 in parallel, and its drain
# strap 7.2 um of met4 alone (49 mA DC, 107 mA rms each), because every layer stacked on the drain adds
# its own edge capacitance. The met1 source and met2 drain strips of a finger pair are sized below for
# its share of the current with 10% to spare, and so is the via2 and via3 landing of a drain strip on
# the strap. A drain strip is fed by mcon and via1 pads close enough that the li between two pads
# carries at most 0.06 mA. The driver's amplifying and cross pairs carry about 50 mA peak a side and at
# most 36 mA DC (130 mW at 1.8 V). That current comes in on a 3.2 um VDD strap of met2, met3 and met4
# (52 mA DC), passes from the cross pair to the amplifier on a met3 sheet as wide as the cross pair, and
# leaves the amplifier's source bus on a 4.1 um strap of met3 and met4 (55 mA DC). It then runs down a
# 3 um VSS band of met3 and met4 on each side (41 mA DC, 89 mA rms) and a 6 um met4 and met5 spine
# (102 mA DC for both sides). The band cannot widen, because the cross capacitor's bottom plate must keep
# 1.34 um from it. The limiter's supplies and its output run on risers of 2 um and 1 um of met3 with a
# via2 array at every bus.
SWITCH_CURRENT = 44.0
SWITCH_STRAP = 3.0
DRAIN_STRAP = 7.2

# the bias resistor stands beside the MIM, and bottom plates of neighbouring units keep 1.2 um apart
BIAS_X = max(4.6, UNIT_CAP["w"] + 1.6)
UNIT_WIDTH = snap(BIAS_X + 2.2)
PITCH = 0.7


def bank_unit(layout):
    """One shunt unit: MIM on the drain strap, its switch, bias resistor and gate inverters.

    Pins: DRAIN (met4 tab at the bottom), CODE, VSS and VDD (met3 risers ending at the top).
    """
    unit = Canvas(layout, "shunt_unit")
    cap = mim(layout, "unit_cap", UNIT_CAP["w"], UNIT_CAP["l"], landing=True)
    switch = mos(layout, "unit_switch", UNIT_SWITCH["kind"], UNIT_SWITCH["w"], UNIT_SWITCH["l"], UNIT_SWITCH["nf"])
    bias = res_high_po(layout, "unit_bias", UNIT_BIAS["w"], UNIT_BIAS["l"])
    inverters = {key: mos(layout, f"unit_{key}", "nfet_01v8" if key.endswith("_n") else "pfet_01v8", w, l, 1)
                 for key, (w, l) in UNIT_INVERTERS.items()}
    code_x, vss_x, vdd_x, gate_x, gate_b_x = (0.45 + i * PITCH for i in range(5))

    # MIM, its bottom plate stretched right over the bias resistor's lower head
    c = unit.put(cap, 0.4, 1.0)
    plate = c["B"]
    unit.rect("met3", Box(plate.left, plate.bottom, BIAS_X + 0.8, plate.top))
    tab = unit.rect("met4", Box(c["T"].left, 0, c["T"].right, c["T"].bottom + 0.3))

    # unit switch turned over, drain down onto the plate's tab
    s = unit.put(switch, snap(0.9 + switch.pins["D"].width - 0.2), snap(plate.top + 0.4 + switch.pins["D"].top), turn=True)
    unit.rect("met3", Box(0.8, plate.top - 0.1, 1.6, s["D"].top + 0.065))
    unit.cuts("via2", Box(0.85, s["D"].bottom + 0.04, 1.55, s["D"].top - 0.04))

    # bias resistor beside the column, lower head on the plate
    r = unit.put(bias, BIAS_X, 0.8)
    unit.cuts("via2", Box(r["A"].left + 0.045, r["A"].bottom + 0.1, r["A"].right - 0.045, r["A"].top - 0.1))

    # inverters stacked above the switch
    y = s["outline"].top + 1.2
    placed = {}
    for key in ("inv1_n", "inv2_n", "inv1_p", "inv2_p"):
        device = inverters[key]
        if key == "inv1_p":
            y += 0.6
        bottom = device.outline.bottom
        placed[key] = unit.put(device, 0.9, snap(y - bottom))
        y = placed[key]["outline"].top + 0.5
    top = y + 0.5
    n1, n2, p1, p2 = placed["inv1_n"], placed["inv2_n"], placed["inv1_p"], placed["inv2_p"]
    unit.rect("nwell", Box(0.6, p1["B"].bottom - 0.25, max(p1["D"].right, p2["D"].right) + 0.2, p2["D"].top))

    # risers
    unit.drop(gate_x, [s["G"], n2["D"], p2["D"]])
    stub = unit.rect("met2", Box(gate_b_x - 0.185, r["B"].bottom + 0.3, r["B"].right, r["B"].bottom + 0.8))
    unit.drop(gate_b_x, [n1["D"], n2["G"], p1["D"], p2["G"], stub])
    code = unit.drop(code_x, [n1["G"], p1["G"]])
    vss = unit.drop(vss_x, [s["S"], s["B"], n1["S"], n1["B"], n2["S"], n2["B"]])
    vdd = unit.drop(vdd_x, [p1["S"], p1["B"], p2["S"], p2["B"]])
    unit.pins = {"DRAIN": tab, "CODE": code, "VSS": vss, "VDD": vdd}
    unit.outline = Box(0, 0, UNIT_WIDTH, max(top, r["outline"].top))
    unit.risers = {"CODE": code_x, "VSS": vss_x, "VDD": vdd_x}
    return unit


def bank(layout, name, unit):
    """The bank's units in a row on one drain strap, rails for VSS, VDD and the four code bits above them."""
    array = Canvas(layout, name)
    height = unit.outline.top
    width = len(BANK_BITS) * UNIT_WIDTH
    rails = {}
    for i, net in enumerate(["VSS", "VDD", "CODE0", "CODE1", "CODE2", "CODE3"]):
        y = snap(height + 0.5 + i * 1.0)
        rails[net] = array.rect("met2", Box(0, y, width, y + 0.5))
    for k, bit in enumerate(BANK_BITS):
        x = k * UNIT_WIDTH
        array.put(unit, x, 0)
        for net, riser_x in unit.risers.items():
            rail = rails[f"CODE{bit}" if net == "CODE" else net]
            array.riser(x + riser_x, unit.pins[net].top - 0.4, rail.cy)
            array.reach(rail, x + riser_x)
    strap = array.rect("met4", Box(0, 0.3 - DRAIN_STRAP, width, 0.3))
    array.pins = dict(rails, DRAIN=strap)
    array.outline = Box(0, strap.bottom, width, rails["CODE3"].top)
    return array


CENTRE = 3.5
# Source columns are widened to spread the switch along its bank, because that moves the source
# contacts away from the drain's. The saving flattens out past about 1 um.
WIDEST_SOURCE = 1.0


def source_width(bank_width):
    """Widest source column, up to WIDEST_SOURCE, that keeps the switch within its bank."""
    kind, l, nf = SWITCH["kind"], SWITCH["l"], SWITCH["nf"]
    narrow = MOS[kind]["sd"]
    spare = bank_width - 1.0 - switch_length(kind, l, nf, narrow)
    sources = switch_length(kind, l, nf, narrow + 1.0) - switch_length(kind, l, nf, narrow)
    return max(narrow, min(WIDEST_SOURCE, math.floor((narrow + spare / sources) / 0.01) * 0.01))


def switch_half(layout, bank_width):
    """One switch with its drain and source straps, gate bus, couplers and gate bias, axis at x = 0.

    Pins: DRAIN (met4 strap), VSS (met4 strap), GATE (met2 bus), DRV (coupler top, met4), VG_SW (met2).
    """
    half = Canvas(layout, "switch_half")
    pair_current = 2 * SWITCH_CURRENT / SWITCH["nf"]
    strip = max(0.35, math.ceil(1.1 * pair_current / 2.8 / 0.01) * 0.01)
    pad_pitch = 2 * 0.06 * SWITCH["w"] / SWITCH["nf"] / pair_current
    landing_vias = max(2, math.ceil(1.1 * pair_current / 0.48))
    switch = switch_mos(layout, "switch", SWITCH["kind"], SWITCH["w"], SWITCH["l"], SWITCH["nf"],
                        source_width=source_width(bank_width), strip=strip, source_strip=strip, pad_pitch=pad_pitch,
                        landing_vias=landing_vias, bus=SWITCH_STRAP, strap=DRAIN_STRAP)
    length = switch.pins["D"].width - 0.2
    x = snap(CENTRE + max(0.0, (bank_width - length) / 2))
    s = half.put(switch, x, 0)

    # source strap: met2 bus, met3 and met4
    drain = s["D"]
    source = Box(s["B"].left, s["B"].bottom, s["S"].right, s["S"].top)
    half.cuts("via2", s["S"].grown(-0.2))
    half.cuts("via2", s["B"].grown(-0.1, -0.1))
    half.rect("met3", source)
    half.cuts("via3", source.grown(-0.2))
    half.rect("met4", source)

    # couplers past the end of the bank, gate bus run out under their plate
    rows = min(2, COUPLER["count"])
    couplers = mim_array(layout, "coupler", COUPLER["w"], COUPLER["l"], math.ceil(COUPLER["count"] / rows), rows,
                         count=COUPLER["count"])
    cx = snap(max(drain.right, CENTRE + bank_width) + 10)
    c = half.put(couplers, cx, snap(s["G"].bottom - 1.0))
    gate = half.rect("met2", Box(s["G"].left, s["G"].bottom, cx - 0.5, s["G"].top))
    half.rect("met3", Box(cx - 3.2, gate.bottom - 0.1, c["B"].left + 0.5, gate.top + 0.1))
    half.cuts("via2", Box(cx - 3.1, gate.bottom + 0.05, cx - 0.6, gate.top - 0.05))

    # gate bias resistor under the gate bus, lower head on a VG_SW rail
    bias = res_high_po(layout, "gate_bias", GATE_BIAS["w"], GATE_BIAS["l"])
    poly_top = bias.pins["B"].top + 0.02
    r = half.put(bias, snap(cx - 7.5), snap(gate.bottom + 0.2 - poly_top))
    rail_y = snap(source.bottom - 2.0)
    half.rect("met2", Box(r["A"].left, rail_y, r["A"].right, r["A"].top))
    half.pins = {"DRAIN": drain, "VSS": source, "GATE": gate, "DRV": c["T"],
                 "VG_SW": Box(r["A"].left, rail_y, r["A"].right, rail_y + 1.0)}
    half.outline = Box(0, rail_y, c["outline"].right, c["outline"].top)
    return half


def switch_pair(layout, half, name="switch_pair"):
    """Both switches mirrored about the axis (P on the left), with the VSS strap and VG_SW rail joined across."""
    pair = Canvas(layout, name)
    right = pair.put(half, 0, 0)
    left = pair.put(half, 0, 0, flip=True)
    vss = pair.rect("met2", Box(left["VSS"].right - 1, right["VSS"].bottom, right["VSS"].left + 1, right["VSS"].top))
    gap = Box(left["VSS"].right + 0.3, vss.bottom + 0.3, right["VSS"].left - 0.3, vss.top - 0.3)
    pair.stack(gap, "met2", "met4")
    pair.rect("met3", vss)
    pair.rect("met4", vss)
    rail = pair.rect("met2", Box(left["VG_SW"].left, left["VG_SW"].bottom, right["VG_SW"].right, left["VG_SW"].top))
    pair.pins = {"VSS": vss, "VG_SW": rail}
    for key in ("DRAIN", "GATE", "DRV"):
        pair.pins[key + "_P"], pair.pins[key + "_N"] = left[key], right[key]
    pair.outline = Box(left["outline"].left, rail.bottom, right["outline"].right, right["outline"].top)
    return pair


VSS_BAND = (1.7, 4.7)
# met3 and met4 under the amplifier's source bus, rated for its peak current at the DC limit
AMPLIFIER_CURRENT = 50.0
AMPLIFIER_STRAP = math.ceil(1.1 * AMPLIFIER_CURRENT / (2 * 6.8) / 0.1) * 0.1
DRV_RISER, CROSS_RISER = 1.0, 8.0
RAILS = ["VSS", "VDD", "CAS_GATE", "EN_B", "VB_DRV"]
# riser widths in the limiter's channels, 0.34 um unless listed
RISER_WIDTH = dict(VSS=2.0, VDD=2.0, LVDD=2.0, SW=1.0)


def finger_split(nf, most=20):
    """Fewest groups of at most `most` fingers, each group even, that mos() accepts."""
    for count in range(1, nf + 1):
        if nf % count == 0 and nf // count <= most and (count == 1 or (nf // count) % 2 == 0):
            return count
    return 1


def tap(canvas, pin, x, width):
    """Stretch a met2 pin over a met3 riser of this width at x and fill the overlap with via2 cuts."""
    canvas.rect("met2", Box(min(pin.left, x - width / 2 - 0.1), pin.bottom, max(pin.right, x + width / 2 + 0.1), pin.top))
    canvas.cuts("via2", Box(x - width / 2 + 0.07, pin.bottom + 0.09, x + width / 2 - 0.07, pin.top - 0.09))
    return pin.bottom, pin.top


class Channel:
    """Vertical met3 risers side by side, one a net, that met2 and met4 pins reach sideways."""

    def __init__(self, canvas, left, nets):
        self.canvas, self.x, self.spans = canvas, {}, {}
        x = left
        for net in nets:
            self.x[net] = snap(x + self.width(net) / 2)
            x += self.width(net) + 0.5
        self.right = snap(x - 0.5)

    @staticmethod
    def width(net):
        return RISER_WIDTH.get(net, 0.34)

    def met2(self, net, pin):
        x, width, spans = self.x[net], self.width(net), self.spans.setdefault(net, [])
        # Pins of one net closer than a cut pitch share the cuts of the first, to keep via2 spacing.
        for low, high in spans:
            if pin.bottom - high < 0.45 and low - pin.top < 0.45:
                self.canvas.rect("met2", Box(x - width / 2 - 0.1, min(low, pin.bottom), x + width / 2 + 0.1, max(high, pin.top)))
                self.canvas.rect("met2", Box(min(pin.left, x - width / 2 - 0.1), pin.bottom, max(pin.right, x + width / 2 + 0.1),
                                             pin.top))
                spans.append((pin.bottom, pin.top))
                return
        spans.append(tap(self.canvas, pin, x, width))

    def met4(self, net, pin, y):
        x, width = self.x[net], self.width(net)
        y = snap(y)
        self.canvas.rect("met4", Box(min(pin.left, x - width / 2), y - 0.3, max(pin.right, x + width / 2), y + 0.3))
        self.canvas.cuts("via3", Box(x - width / 2 + 0.09, y - 0.2, x + width / 2 - 0.09, y + 0.2))
        self.spans.setdefault(net, []).append((y - 0.3, y + 0.3))

    def draw(self, reach=None):
        """Risers over every tap; nets in reach also run up to the given height."""
        for net, spans in self.spans.items():
            low = min(span[0] for span in spans)
            high = max([span[1] for span in spans] + ([reach[net]] if reach and net in reach else []))
            x, width = self.x[net], self.width(net)
            self.canvas.rect("met3", Box(x - width / 2, low - 0.05, x + width / 2, high + 0.05))


def lift(canvas, pin):
    """Via stack from a met2 pad up to met4 at the pad's middle; returns the height."""
    y = snap(pin.cy)
    canvas.stack(Box(pin.cx - 0.2, y - 0.2, pin.cx + 0.2, y + 0.2), "met2", "met4")
    return y


def driver_half(layout):
    """One side of the driver: output stage by the axis, then its limiter and the limiter's passives.

    Drawn for the side whose output is DRV_N (x > 0), fed from RF_N; the mirror gives the P side.
    The cross capacitor takes DRV of the other side on its top plate.
    """
    half = Canvas(layout, "driver_half")
    pins = {}
    amplifier = mos(layout, "amplifier", AMPLIFIER["kind"], AMPLIFIER["w"], AMPLIFIER["l"], AMPLIFIER["nf"],
                    groups=finger_split(AMPLIFIER["nf"]), bus=1.0, gate=0.5, gap=0.5)
    cross = mos(layout, "cross", CROSS["kind"], CROSS["w"], CROSS["l"], CROSS["nf"], groups=finger_split(CROSS["nf"]),
                bus=1.0, gate=0.5)

    # thick cross device next to the axis, amplifier under it
    cross_x = 6.0
    row = 10.5
    cas = half.put(cross, cross_x, row)
    amp_x = snap(max(cross_x, cas["D"].cx - (amplifier.pins["D"].width - 0.2) / 2))
    amp = half.put(amplifier, amp_x, 0)

    # cross device source onto the amplifier drain
    shared = Box(max(cas["S"].left, amp["D"].left), amp["D"].bottom, min(cas["S"].right, amp["D"].right), cas["S"].top)
    half.rect("met3", shared)
    half.cuts("via2", Box(shared.left + 0.2, amp["D"].bottom + 0.15, shared.right - 0.2, amp["D"].top - 0.15))
    half.cuts("via2", Box(shared.left + 0.15, cas["S"].bottom + 0.15, shared.right - 0.15, cas["S"].top - 0.15))

    # VSS band by the axis
    low = VSS_BAND[0]
    for box in (amp["S"], amp["B"], cas["B"]):
        half.rect("met2", Box(low, box.bottom, box.left, box.top))
        half.cuts("via2", Box(VSS_BAND[0] + 0.1, box.bottom + 0.05, VSS_BAND[1] - 0.1, box.top - 0.05))

    # amplifier source strap, out to the VSS band
    source_strap = Box(VSS_BAND[1] - 0.5, amp["B"].bottom, amp["S"].right, snap(amp["B"].bottom + AMPLIFIER_STRAP))
    half.cuts("via2", Box(amp["S"].left + 0.2, amp["S"].bottom + 0.05, amp["S"].right - 0.2, amp["S"].top - 0.05))
    half.rect("met3", source_strap)
    half.cuts("via3", Box(VSS_BAND[1] + 0.2, source_strap.bottom, source_strap.right, source_strap.top).grown(-0.2))
    half.rect("met4", source_strap)

    # drain bus, drain resistors above it and the VDD rail on their far heads
    load = res_high_po(layout, "load", LOAD["w"], LOAD["l"])
    load_y = snap(cas["D"].top + 0.5)
    loads = [half.put(load, snap(cross_x + i * (LOAD["w"] + 1.24)), load_y) for i in range(LOAD["count"])]
    drv = half.rect("met2", Box(DRV_RISER - 0.3, cas["D"].bottom, max(cas["D"].right, loads[-1]["A"].right), loads[0]["A"].top))
    half.rect("met2", Box(DRV_RISER - 0.3, cas["D"].bottom, cross_x, cas["D"].top))
    pins["DRV_DROP"] = Box(cas["D"].right - 8.0, cas["D"].bottom + 0.6, cas["D"].right - 2.0, loads[0]["A"].top - 0.6)
    vdd = half.rect("met2", Box(0, loads[0]["B"].bottom, loads[-1]["B"].right, snap(loads[0]["B"].bottom + 3.2)))
    strap = Box(loads[0]["B"].right + 1.0, vdd.bottom, vdd.right, vdd.top)
    half.stack(strap.grown(-0.3), "met2", "met4")
    half.rect("met3", strap)
    half.rect("met4", strap)

    # cross capacitor and its bias above the VDD rail
    cross_cap = mim_array(layout, "cross_cap", CROSS_CAP["w"], CROSS_CAP["l"], CROSS_CAP["columns"], CROSS_CAP["rows"])
    link_low = snap(vdd.top + 1.0)
    link_high = snap(link_low + 1.1)
    cx = half.put(cross_cap, 6.5, snap(link_high + 2.9))
    tab = half.rect("met4", Box(CROSS_RISER - 0.4, link_high + 0.6, CROSS_RISER + 0.4, cx["T"].bottom + 0.3))
    half.rect("via3", Box(CROSS_RISER - 0.1, tab.bottom + 0.1, CROSS_RISER + 0.1, tab.bottom + 0.3))
    half.rect("met3", Box(CROSS_RISER - 0.19, link_low + 0.085, CROSS_RISER + 0.19, tab.bottom + 0.39))
    lg_x = 7.0
    half.riser(lg_x, half.reach(cas["G"], lg_x), cx["B"].bottom + 1.0)
    bias = res_high_po(layout, "cross_bias", CROSS_BIAS["w"], CROSS_BIAS["l"])
    rx = half.put(bias, snap(cx["B"].right + 2.0), cx["B"].bottom + 0.2)
    half.rect("met3", Box(cx["B"].right - 0.5, rx["A"].bottom, rx["A"].right + 0.3, rx["A"].top))
    half.cuts("via2", rx["A"].grown(-0.15))
    pins["CAS_RX"] = rx["B"]
    output_right = max(amp["outline"].right, cas["outline"].right, drv.right, vdd.right, rx["outline"].right,
                       cx["outline"].right)

    # limiter column: n devices, then the p devices in one well
    column_x = snap(output_right + 4.5)
    base = amp["outline"].bottom
    y = base
    placed, well = {}, []
    for key, kind, w, l, nf, *_ in LIMITER:
        device = mos(layout, f"limiter_{key}", kind, w, l, nf, groups=finger_split(nf), bus=1.0 if nf >= 4 else 0.5)
        if kind.startswith("p") and not well:
            y += 1.5
        placed[key] = half.put(device, column_x, snap(y - device.outline.bottom))
        if kind.startswith("p"):
            well.append(placed[key]["outline"])
        y = placed[key]["outline"].top + 0.8
    column_right = max(box["outline"].right for box in placed.values())
    half.rect("nwell", Box(column_x - 0.5, well[0].bottom - 0.3, column_right + 0.2, well[-1].top))

    # limiter output to the amplifier gate, on its own riser between the two
    switched = Channel(half, snap(output_right + 1.0), ["SW"])
    switched.met2("SW", amp["G"])
    channel = Channel(half, snap(column_right + 1.5), ["LIM1", "LIM2", "GIN", "PU", "LVDD", "VSS", "VDD", "EN_B"])
    for key, kind, w, l, nf, drain, gate, source in LIMITER:
        device = placed[key]
        bulk = "VSS" if kind.startswith("n") else "VDD"
        for pin, net in (("D", drain), ("G", gate), ("S", source), ("B", bulk)):
            if net == "SW":
                switched.met2(net, device[pin])
            else:
                channel.met2(net, device[pin])
    switched.draw()

    # passives past the channel, reached in met4 over the risers
    passive_x = snap(channel.right + 2.0)
    # The 200 um pull-up lies along the bottom of the side, its far head reached back in met4.
    pull_up_bias = res_high_po(layout, "pull_up_bias", PULL_UP_BIAS["w"], PULL_UP_BIAS["l"])
    strip_y = snap(base - 3.0)
    pull_up = half.put(pull_up_bias, snap(cross_x + 4.0 + pull_up_bias.outline.top), strip_y, quarter=True)
    channel.met4("PU", pull_up["A"], lift(half, pull_up["A"]))
    channel.met4("GIN", pull_up["B"], lift(half, pull_up["B"]))
    feedback = half.put(res_high_po(layout, "feedback", FEEDBACK["w"], FEEDBACK["l"]), passive_x, base)
    channel.met4("GIN", feedback["A"], lift(half, feedback["A"]))
    channel.met4("LIM1", feedback["B"], lift(half, feedback["B"]))

    cap_x = snap(passive_x + 5.5)
    input_cap = half.put(mim(layout, "input_cap", INPUT_CAP["w"], INPUT_CAP["l"]), cap_x, snap(base + 14.0))
    supply = mim_array(layout, "supply_cap", SUPPLY_CAP["w"], SUPPLY_CAP["l"], 1, SUPPLY_CAP["count"])
    supply_cap = half.put(supply, cap_x, snap(input_cap["outline"].top + 3.0))
    for placed_cap, bottom_net, top_net in ((input_cap, "GIN", None), (supply_cap, "VSS", "LVDD")):
        plate = placed_cap["B"]
        plate_tab = half.rect("met3", Box(plate.left - 1.6, plate.bottom, plate.left + 0.1, plate.bottom + 1.6))
        half.cuts("via3", Box(plate_tab.left + 0.2, plate_tab.cy - 0.2, plate_tab.left + 0.8, plate_tab.cy + 0.2))
        channel.met4(bottom_net, Box(plate_tab.left + 0.1, plate_tab.bottom, plate_tab.left + 0.9, plate_tab.top),
                     plate_tab.cy)
        if top_net:
            channel.met4(top_net, placed_cap["T"], placed_cap["T"].cy)
    top = max(placed[LIMITER[-1][0]]["outline"].top, supply_cap["outline"].top)
    channel.draw({net: top + 1.0 for net in ("VSS", "VDD", "EN_B")})
    pins["RAIL_RISERS"] = {net: (channel.x[net], channel.width(net)) for net in ("VSS", "VDD", "EN_B")}

    pins.update(DRV=drv, DRV_X=DRV_RISER, VDD=vdd, RF=input_cap["T"], LG=cx["B"], CROSS_TOP=tab,
                cross_links=(link_low, link_high))
    pins["VSS_LOW"] = amp["B"].bottom
    pins["RAIL_RIGHT"] = max(input_cap["outline"].right, supply_cap["outline"].right)
    pins["SPARE"] = Box(cross_x, snap(cx["outline"].top + 1.0), snap(column_x - 4.5), top)
    pins["outline"] = Box(0, pull_up["outline"].bottom, max(input_cap["outline"].right, supply_cap["outline"].right,
                                                            pull_up["outline"].right), top + 1.0)
    half.pins = pins
    half.outline = pins["outline"]
    return half


def latch_driver(layout, half, name="latch_driver"):
    """Both driver sides mirrored about the axis, the cross-coupling links, shared rails and the enable logic."""
    driver = Canvas(layout, name)
    right = dict(half.pins)
    driver.put(half, 0, 0)
    driver.put(half, 0, 0, flip=True)
    left = {key: (value.mirrored() if isinstance(value, Box) else value) for key, value in half.pins.items()}
    # Room under the rails for the cas_gate capacitors beside the cross capacitor; more units lift the rails.
    spare = right["SPARE"]
    bank_x = snap(right["CAS_RX"].right + 3.5)
    units = ENABLE_CAP["count"] - ENABLE_CAP["count"] // 2
    pitch = ENABLE_CAP["w"] + 1.2
    cap_columns = max(1, min(units, int((spare.right - bank_x + 1.2 - 0.4) / pitch)))
    cap_rows = math.ceil(units / cap_columns)
    top = max(half.outline.top, snap(spare.bottom + 0.5 + cap_rows * (ENABLE_CAP["l"] + 1.2) + 2.5))

    # service rails above both sides
    rails = {}
    for i, net in enumerate(RAILS):
        y = snap(top + 2.0 + i * 1.4)
        rails[net] = driver.rect("met2", Box(-right["RAIL_RIGHT"], y, right["RAIL_RIGHT"], y + (1.0 if i < 2 else 0.6)))

    # VSS band and VDD bridge
    for sign in (1, -1):
        band = Box(sign * VSS_BAND[0], right["VSS_LOW"], sign * VSS_BAND[1], rails["VSS"].top)
        band = Box(min(band.left, band.right), band.bottom, max(band.left, band.right), band.top)
        driver.rect("met3", band)
        driver.rect("met4", band)
        driver.cuts("via3", band.grown(-0.2))
        driver.cuts("via2", Box(band.left + 0.1, rails["VSS"].bottom + 0.05, band.right - 0.1, rails["VSS"].top - 0.05))
    driver.rect("met2", Box(left["VDD"].left, right["VDD"].bottom, right["VDD"].left, right["VDD"].top))
    driver.riser(0, driver.reach(right["VDD"], 0), driver.reach(rails["VDD"], 0))

    # cross-coupling: each side's DRV to the other side's cross capacitor
    low, high = right["cross_links"]
    for sign, y in ((1, low), (-1, high)):
        riser_x, cap_x = sign * DRV_RISER, -sign * CROSS_RISER
        link = driver.rect("met2", Box(min(riser_x, cap_x) - 0.185, y, max(riser_x, cap_x) + 0.185, y + 0.5))
        driver.riser(riser_x, driver.reach(right["DRV"] if sign > 0 else left["DRV"], riser_x), driver.reach(link, riser_x))
        driver.reach(link, cap_x)

    # cross bias and the limiter supplies up to the rails
    for pins, sign in ((right, 1), (left, -1)):
        x = snap(pins["CAS_RX"].cx)
        driver.riser(x, driver.reach(pins["CAS_RX"], x), driver.reach(rails["CAS_GATE"], x))
        for net, (x, width) in right["RAIL_RISERS"].items():
            x = sign * x
            low, high = tap(driver, rails[net], x, width)
            driver.rect("met3", Box(x - width / 2, half.outline.top - 0.5, x + width / 2, high + 0.05))

    # enable inverter on the P side, cas_gate driver on the N side, one MIM bank each, under the rails
    devices = {key: mos(layout, f"enable_{key}", kind, w, l, nf) for key, (kind, w, l, nf) in ENABLE.items()}
    en = None
    for sign, n_key, p_key, units in ((-1, "en_n", "en_p", ENABLE_CAP["count"] // 2),
                                      (1, "cg_n", "cg_p", ENABLE_CAP["count"] - ENABLE_CAP["count"] // 2)):
        n_cell, p_cell = devices[n_key], devices[p_key]
        length = max(n_cell.outline.right, p_cell.outline.right)
        x = snap(spare.left + 0.5) if sign > 0 else snap(-spare.left - 0.5 - length - 5.0)
        lanes = [snap(x + length + 1.0 + i) for i in range(4)]
        n = driver.put(n_cell, x, snap(spare.bottom + 1.0 - n_cell.outline.bottom))
        pmos = driver.put(p_cell, x, snap(n["outline"].top + 1.5 - p_cell.outline.bottom))
        gate, output, vss, vdd = lanes if sign > 0 else lanes[::-1]
        gate_net, output_net = ("EN", "EN_B") if sign < 0 else ("EN_B", "CAS_GATE")
        gate_pins = [n["G"], pmos["G"]] + ([] if gate_net == "EN" else [rails[gate_net]])
        riser = driver.drop(gate, gate_pins)
        if gate_net == "EN":
            en = riser
        driver.drop(output, [n["D"], pmos["D"], rails[output_net]])
        driver.drop(vss, [n["S"], n["B"], rails["VSS"]])
        driver.drop(vdd, [pmos["S"], pmos["B"], rails["VDD"]])
        if not units:
            continue
        columns = min(units, cap_columns)
        caps = mim_array(layout, f"enable_cap_{units}", ENABLE_CAP["w"], ENABLE_CAP["l"], columns,
                         math.ceil(units / columns), count=units)
        cap = driver.put(caps, bank_x if sign > 0 else snap(-bank_x - caps.outline.right), snap(spare.bottom + 0.5))
        plate, top_plate = cap["B"], cap["T"]
        bar = Box(plate.left, plate.top - 2.0, plate.left + 2.0, rails["VSS"].top) if sign > 0 else \
            Box(plate.right - 2.0, plate.top - 2.0, plate.right, rails["VSS"].top)
        driver.rect("met3", bar)
        driver.cuts("via2", Box(bar.left + 0.2, rails["VSS"].bottom + 0.1, bar.right - 0.2, rails["VSS"].top - 0.1))
        strap_x = snap(top_plate.cx)
        driver.rect("met4", Box(strap_x - 1.0, top_plate.top - 2.0, strap_x + 1.0, rails["CAS_GATE"].top))
        driver.stack(Box(strap_x - 0.3, rails["CAS_GATE"].bottom + 0.1, strap_x + 0.3, rails["CAS_GATE"].top - 0.1), "met2", "met4")

    driver.pins = dict(rails, EN=en, DRV_P=left["DRV"], DRV_N=right["DRV"], DRV_DROP_P=left["DRV_DROP"],
                       DRV_DROP_N=right["DRV_DROP"], RF_P=left["RF"], RF_N=right["RF"],
                       VSS_BAND=Box(VSS_BAND[0], right["VSS_LOW"], VSS_BAND[1], rails["VSS"].top))
    driver.outline = Box(left["outline"].left, right["outline"].bottom, right["outline"].right, rails[RAILS[-1]].top)
    return driver


PORTS = ["VDD", "VSS", "EN", "RF_P", "RF_N", "VB_DRV", "VG_SW", "DRV_P", "DRV_N", "GATE_P", "GATE_N", "DRAIN_P",
         "DRAIN_N", "CODE_P0", "CODE_P1", "CODE_P2", "CODE_P3", "CODE_N0", "CODE_N1", "CODE_N2", "CODE_N3"]
SPINE = 3.0
DRV_STRAP = 4.0


def pa_core(layout, name="pa_core"):
    """The whole core: switch pair at the bottom, banks on the drain straps, then the driver."""
    core = Canvas(layout, name)
    bank_width = len(BANK_BITS) * UNIT_WIDTH
    pair = core.put(switch_pair(layout, switch_half(layout, bank_width)), 0, 0)
    array = bank(layout, "shunt_bank", bank_unit(layout))
    bank_y = snap(pair["DRAIN_N"].top - 0.3)
    bank_n = core.put(array, CENTRE, bank_y)
    bank_p = core.put(array, -CENTRE, bank_y, flip=True)
    driver_cell = latch_driver(layout, driver_half(layout))
    driver_y = snap(bank_n["CODE3"].top + 2.0 - driver_cell.outline.bottom)
    driver = core.put(driver_cell, 0, driver_y)

    # VSS spine up the axis in met4, VDD beside it in met3
    spine = core.rect("met4", Box(-SPINE, pair["VSS"].bottom, SPINE, driver["VSS_BAND"].bottom + 2.0))
    core.rect("met5", spine)
    core.cuts("via4", Box(-SPINE, pair["VSS"].bottom, SPINE, pair["VSS"].top).grown(-0.4))
    core.cuts("via4", Box(-SPINE, spine.top - 2.0, SPINE, spine.top).grown(-0.4))
    core.riser(0, bank_n["VDD"].cy, driver["VDD"].cy, width=0.5)
    for rail in (bank_n["VSS"], bank_n["VDD"]):
        core.rect("met2", Box(-CENTRE - 0.5, rail.bottom, CENTRE + 0.5, rail.top))
    for sign in (1, -1):
        for rail in (bank_n["VSS"],):
            area = Box(min(sign * 1.2, sign * 2.6), rail.bottom + 0.1, max(sign * 1.2, sign * 2.6), rail.top - 0.1)
            core.stack(area, "met2", "met4")
    core.reach(bank_n["VDD"], 0)
    core.reach(driver["VDD"], 0)

    # driver outputs down to the coupler top plates in met5
    for side, sign in (("P", -1), ("N", 1)):
        top = pair[f"DRV_{side}"]
        x = snap(top.right - 13.0) if sign > 0 else snap(top.left + 13.0)
        landing = Box(x - DRV_STRAP / 2, top.top - 6.0, x + DRV_STRAP / 2, top.top - 1.0)
        core.via("via4", landing.grown(-0.4))
        drop = driver[f"DRV_DROP_{side}"]
        core.stack(drop.grown(-0.4), "met2", "met5")
        core.rect("met5", Box(min(x, drop.cx) - DRV_STRAP / 2, drop.bottom, max(x, drop.cx) + DRV_STRAP / 2, drop.top))
        core.rect("met5", Box(x - DRV_STRAP / 2, landing.bottom, x + DRV_STRAP / 2, drop.top))

    # ports
    pins = {"VSS": pair["VSS"], "VG_SW": pair["VG_SW"], "VDD": driver["VDD"], "EN": driver["EN"], "VB_DRV": driver["VB_DRV"]}
    metals = {"VSS": "met4", "VG_SW": "met2", "VDD": "met2", "EN": "met3", "VB_DRV": "met2"}
    for side in ("P", "N"):
        pins[f"DRAIN_{side}"], metals[f"DRAIN_{side}"] = pair[f"DRAIN_{side}"], "met4"
        pins[f"GATE_{side}"], metals[f"GATE_{side}"] = pair[f"GATE_{side}"], "met2"
        pins[f"DRV_{side}"], metals[f"DRV_{side}"] = driver[f"DRV_{side}"], "met2"
        pins[f"RF_{side}"], metals[f"RF_{side}"] = driver[f"RF_{side}"], "met4"
        for bit in range(4):
            rails = bank_p if side == "P" else bank_n
            pins[f"CODE_{side}{bit}"], metals[f"CODE_{side}{bit}"] = rails[f"CODE{bit}"], "met2"
    for port in PORTS:
        box = pins[port]
        label = Box(max(box.left, box.cx - 0.5), max(box.bottom, box.cy - 0.5), min(box.right, box.cx + 0.5), min(box.top, box.cy + 0.5))
        core.label(metals[port], label, port)
    core.outline = Box(min(pair["outline"].left, driver["outline"].left), pair["outline"].bottom,
                       max(pair["outline"].right, driver["outline"].right), driver["outline"].top)
    core.pins = pins
    return core


def build(cells):
    layout = db.Layout()
    layout.dbu = 0.001
    made = {}
    if "pa_core" in cells:
        made["pa_core"] = pa_core(layout)
    if "switch_pair" in cells:
        made["switch_pair"] = switch_pair(layout, switch_half(layout, len(BANK_BITS) * UNIT_WIDTH))
    if "latch_driver" in cells:
        made["latch_driver"] = latch_driver(layout, driver_half(layout))
    if "shunt_bank" in cells:
        made["shunt_bank"] = bank(layout, "shunt_bank", bank_unit(layout))
    return layout, made


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="pa_core")
    args = parser.parse_args()
    layout, made = build([args.cell])
    top = made[args.cell]
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.cell(top.cell.cell_index()).write(args.gds)


if __name__ == "__main__":
    main()
