#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# integ1.py  Drawn first integrator, written to build/layout/integ1.gds
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from collections import defaultdict

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "integ1.spice")
OUT_DIR = os.path.join(ROOT, "build", "layout")
KLAYOUT_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# ---------------------------------------------------------------------------
# Layers and pitches
# ---------------------------------------------------------------------------
ACTIV      = (1, 0)
POLY       = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
PSD        = (14, 0)
NWELL      = (31, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
METAL4_PIN = (50, 2)
VIA4       = (66, 0)
METAL5     = (67, 0)
TOPVIA1    = (125, 0)
TOPMETAL1  = (126, 0)

# Drop the kit cells' pin and name layers. Layer 40 is the pMOS bulk pin,
# which Magic reads as a substrate cut.
STRIP = {(40, 0), (63, 0), (8, 2), (5, 2), (51, 0), (52, 0)}

FINGER_SPACE  = 0.4
GROUP_SPACE   = 3.0
TRACK_PITCH   = 0.7
TRACK_WIDTH   = 0.3
STUB_WIDTH    = 0.3
SPINE_PITCH   = 0.8
CHANNEL_EDGE  = 0.8
HALF_GAP      = 3.0
PAIR_GAP      = 4.0
CAP_GAP       = 2.4
RES_GAP       = 2.0

# matched nets, whose spines come first, in P and N pairs
MATCHED = ["GATE_", "PLATE_", "X1"]
MATCHED_NETS = {stem + end for stem in MATCHED for end in "PN"}

# Full-swing logic nets. Their tracks sit together behind a VSS shield and
# their spines stand apart, because YN's track beside VLOAD's (31 fF) and
# its spine beside VREF_N's (15 fF) moved the fixed loads 1.5 % with every
# change of the bitstream on the extracted core.
SWITCHED = set(("YP YN STEER_P STEER_N STEER_PA STEER_NA RESET HOLD BIAS_ON BIAS_OFF "
                "PLATE_CM PLATE_CMB PLATE_IN PLATE_INB FAST_VB FAST_VBB PRESET PRESETB "
                "PRESET_M").split())
SWITCHED_GAP  = 10.0

PORTS = ("VDD VSS INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1 BIAS_ON FAST_VB "
         "HOLD PLATE_CM PLATE_IN RESET YP YN").split()


def snap(v):
    return round(v / 0.005) * 0.005


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2)[:1], 1.0)


def read_devices():
    devices = {}
    text = open(SCHEMATIC).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0].upper()] = dict(model=plain[-1], nets=plain[:-1], params=params)
    return devices


def mos_size(device):
    ng = int(device["params"].get("ng", "1"))
    w = value(device["params"]["w"]) * 1e6
    return ng, snap(w / ng), snap(value(device["params"]["l"]) * 1e6)


def kind_of(device):
    return "pmos" if device["model"].endswith("pmos") else "nmos"


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Cin and Cg: A and B are CinP and CinN, C and D are CgP and CgN, d is a
# dummy. Every row is a palindrome holding two units of each cap, so the four
# centroids fall on the array's centre.
CIN_ARRAY = ["dddddddddd",
             "dABCDDCBAd",
             "dCDABBADCd",
             "dDCBAABCDd",
             "dBADCCDABd",
             "dddddddddd"]
CIN_KEY = {"A": "XCINP", "B": "XCINN", "C": "XCGP", "D": "XCGN"}

# The ring's dummies are strips, which give every unit the same neighbours
# for a fraction of the MIM area: with dummies of a unit's size the macro
# exceeded the kit's recommended MIM area (MIM.gR, 174,800 um2). The strips
# are as narrow as the neutralising caps in their corner allow.
RING_MIN = 10.0

C1_ARRAY = ["PNNP", "NPPN"]
C1_KEY = {"P": "XC1P", "N": "XC1N"}

NEUTRALISING = ["XCNP", "XCNN"]

# MOS rows, top to bottom. A group shares one well and is a finger pattern
# over a key; d is a shorted dummy finger. A pair "side by side" is
# interdigitated where the two share a well, and drawn apart where not.
MOS_ROWS = [
    [("dAAAAd", {"A": "XM1"}), ("dBBBBd", {"B": "XM2"})],
    [("dBBBBd", {"B": "XM2"}), ("dAAAAd", {"A": "XM1"})],
    [("dABd", {"A": "XMHP", "B": "XMHN"})],
    [("dAd", {"A": "XMRST"}), ("dABd", {"A": "XMPSP", "B": "XMPSN"}),
     ("side by side", ["XMSA1", "XMSA2"]), ("side by side", ["XMSB2", "XMSB1"]),
     ("dABBAd", {"A": "XMD0", "B": "XMD1"}), ("dABBAd", {"A": "XMDC0", "B": "XMDC1"}),
     ("dABd", {"A": "XMSP", "B": "XMSN"})],
    [("dEEABBAABBAEEd", {"A": "XMTP", "B": "XMTN", "E": "XMT0"})],
    [("dABBAABBAABBAABBAd", {"A": "XMCP", "B": "XMCN"}), ("dABBAd", {"A": "XMLCP", "B": "XMLCN"})],
    [("dABBAABBAABd", {"A": "XMLFP", "B": "XMLFN"})],
]

# The hold switches take their gates from below, away from the held gates,
# and stand mirrored, sources together and held gates outwards.
GATE_BELOW = {"XMHP", "XMHN"}
MIRRORED = {"XMHP"}

# Rows that may take devices placed by rule, and the width they fill to.
# The rows of the pair and the hold switches take none, so that their
# channels carry only their own nets.
FILLABLE = [4, 5, 6]
ROW_WIDTH = 560.0
GROUP_WIDTH = 250.0


def spare_groups(devices, placed):
    """Every MOS not placed by hand, in groups by type and well, and the resistors."""
    wells = defaultdict(list)
    for name, device in devices.items():
        if device["model"].startswith("sg13_lv") and name not in placed:
            kind = kind_of(device)
            wells[(kind, device["nets"][3])].append(name)

    def group(names):
        letters = {chr(65 + j): n for j, n in enumerate(names)}
        return ("d" + "".join(k * mos_size(devices[n])[0] for k, n in letters.items()) + "d", letters)

    groups = []
    for key in sorted(wells):
        names, width = [], 0.0
        for name in wells[key]:
            ng, _, l = mos_size(devices[name])
            if names and (width + ng * (l + 1.5) > GROUP_WIDTH or len(names) == 20):
                groups.append(group(names))
                names, width = [], 0.0
            names.append(name)
            width += ng * (l + 1.5)
        groups.append(group(names))
    groups.append(("resistors", sorted(n for n, d in devices.items() if d["model"] == "rppd")))
    return groups


def group_width(group, devices):
    pattern, key = group
    if pattern == "resistors":
        width = 0.0
        for name in key:
            _, w, _, bends = resistor_shape(devices[name])
            width += (bends + 1) * (w + 0.18) + RES_GAP
        return width + GROUP_SPACE
    lengths = [mos_size(devices[key[k]])[2] for k in pattern if k != "d"]
    dummies = len(pattern) - len(lengths)
    return (1.6 + GROUP_SPACE + len(pattern) * FINGER_SPACE
            + sum(l + 1.1 for l in lengths) + dummies * (lengths[0] + 1.1))


def side_by_side(names, devices):
    """Two devices interdigitated in one well, or each in its own well beside the other."""
    names = [n for n in names if n in devices]
    sizes = {mos_size(devices[n])[0] for n in names}
    wells = {(kind_of(devices[n]), devices[n]["nets"][3]) for n in names}
    if len(names) == 2 and len(wells) == 1 and len(sizes) == 1:
        fingers = sizes.pop()
        return [("d" + ("ABBA" * fingers)[:2 * fingers] + "d", dict(zip("AB", names)))]
    return [("d" + "A" * mos_size(devices[n])[0] + "d", {"A": n}) for n in names]


def hand_rows(devices):
    """The hand rows as far as they still match the schematic.

    A group whose devices are gone, differ in type or well, or no longer have
    the fingers drawn is left out with a warning, and its devices are placed
    by rule, so that LVS still matches.
    """
    expanded = []
    for row in MOS_ROWS:
        expanded.append([])
        for pattern, key in row:
            if pattern == "side by side":
                expanded[-1] += side_by_side(key, devices)
            else:
                expanded[-1].append((pattern, key))
    drawn = defaultdict(int)
    for row in expanded:
        for pattern, key in row:
            for letter, name in key.items():
                drawn[name] += pattern.count(letter)

    def fits(group):
        names = group[1].values()
        if not all(name in devices for name in names):
            return False
        wells = {(kind_of(devices[n]), devices[n]["nets"][3]) for n in names}
        return len(wells) == 1 and all(drawn[n] == mos_size(devices[n])[0] for n in names)

    rows = []
    for row in expanded:
        kept = [group for group in row if fits(group)]
        for group in row:
            if group not in kept:
                print(f"integ1: hand group {group[0]} of {', '.join(sorted(group[1].values()))} "
                      "no longer fits; placed by rule", file=sys.stderr)
        rows.append(kept)
    return rows


def pack(devices):
    """Hand rows, with the spare groups filling the rows that may take them."""
    rows = hand_rows(devices)
    placed = {n for row in rows for _, key in row for n in key.values()}
    widths = [sum(group_width(g, devices) for g in row) for row in rows]
    open_rows = list(FILLABLE)
    for group in sorted(spare_groups(devices, placed), key=lambda g: -group_width(g, devices)):
        width = group_width(group, devices)
        for index in open_rows:
            if widths[index] + width <= ROW_WIDTH:
                break
        else:
            rows.append([])
            widths.append(0.0)
            index = len(rows) - 1
            open_rows.append(index)
        rows[index].append(group)
        widths[index] += width
    return rows


# ---------------------------------------------------------------------------
# Kit cells, drawn by the kit's PCells in one KLayout run
# ---------------------------------------------------------------------------
PCELL_SCRIPT = r"""
import json, os, sys
kit = os.environ["KIT_KLAYOUT"]
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kit")
for name, pcell, params in json.load(open(os.environ["KIT_SPECS"])):
    variant = layout.create_cell(pcell, "SG13_dev", params)
    flat = layout.create_cell(name)
    flat.copy_tree(variant)
    top.insert(pya.CellInstArray(flat.cell_index(), pya.Trans()))
layout.write(os.environ["KIT_GDS"])
"""


def kit_cells(specs):
    spec_file = os.path.join(OUT_DIR, "kit_cells.json")
    gds_file = os.path.join(OUT_DIR, "kit_cells.gds")
    script = os.path.join(OUT_DIR, "kit_cells.py")
    json.dump(specs, open(spec_file, "w"))
    open(script, "w").write(PCELL_SCRIPT)
    env = dict(os.environ, KIT_KLAYOUT=KLAYOUT_DIR, KIT_SPECS=spec_file, KIT_GDS=gds_file)
    subprocess.run(["klayout", "-zz", "-r", script], check=True, env=env, stdout=subprocess.DEVNULL)
    cells = {}
    wanted = {name for name, _, _ in specs}
    for cell in gdstk.read_gds(gds_file).cells:
        if cell.name in wanted:
            kept = gdstk.Cell("kit_" + cell.name)
            kept.add(*[p for p in cell.get_polygons() if (p.layer, p.datatype) not in STRIP])
            cells[cell.name] = kept
    return cells


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
class Row:
    """Shapes of one row in its own coordinates, and the pins to wire."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []          # (side, net, x, y, layer)
        self.height = None      # y range for stacking, where not the bounding box

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        x, y = snap(x), snap(y)
        self.rect(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def pin(self, side, net, x, y, layer):
        self.pins.append((side, net, snap(x), snap(y), layer))

    def via1(self, x, y):
        self.rect(METAL1, snap(x) - 0.145, snap(y) - 0.18, snap(x) + 0.145, snap(y) + 0.18)
        self.square(VIA1, x, y, 0.095)

    def via_stack(self, x, y):
        """Metal1 up to a Metal4 landing."""
        self.via1(x, y)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3)):
            self.rect(metal, snap(x) - 0.145, snap(y) - 0.25, snap(x) + 0.145, snap(y) + 0.25)
            self.square(via, x, y, 0.095)

    def extent(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        if self.height:
            y0, y1 = self.height
        return x0, y0, x1, y1


def tap(row, x0, y0, x1, y1, n_type):
    row.rect(ACTIV, x0, y0, x1, y1)
    if not n_type:
        row.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    yc = snap((y0 + y1) / 2)
    count = int((x1 - x0 - 0.14) / 0.4)
    start = snap((x0 + x1) / 2 - (count - 1) * 0.2)
    for i in range(count):
        row.square(CONT, start + 0.4 * i, yc, 0.08)
    row.rect(METAL1, x0 + 0.02, yc - 0.15, x1 - 0.02, yc + 0.15)


def finger(row, cell, x, nets, gate_below, mirrored):
    """One transistor finger: source down, drain up, gate up or down.

    A mirrored finger has its drain on the left.
    """
    (x0, _), (x1, _) = cell.bounding_box()

    def at(u):
        return x + x0 + x1 - u if mirrored else x + u

    strips = sorted(boxes(cell, METAL1), key=lambda b: b[0][0])
    gate = boxes(cell, POLY)[0]
    x_s = at((strips[0][0][0] + strips[0][1][0]) / 2)
    x_d = at((strips[-1][0][0] + strips[-1][1][0]) / 2)
    x_g = at((gate[0][0] + gate[1][0]) / 2)
    gate_x0, gate_x1 = sorted((at(gate[0][0]), at(gate[1][0])))
    y_low = min(s[0][1] for s in strips)
    y_high = max(s[1][1] for s in strips)
    y_mid = (y_low + y_high) / 2
    if mirrored:
        row.cell.add(gdstk.Reference(cell, (snap(x + x0 + x1), 0), rotation=math.pi, x_reflection=True))
    else:
        row.place(cell, x, 0)

    drain, gate_net, source = nets
    row.via1(x_s, y_mid)
    row.via_stack(x_d, y_mid)
    row.pin("down", source, x_s, y_mid, METAL2)
    row.pin("up", drain, x_d, y_mid, METAL4)

    # gate contact clear of the channel
    y_pad = y_low - 0.55 if gate_below else y_high + 0.55
    y_edge = gate[0][1] if gate_below else gate[1][1]
    row.rect(POLY, gate_x0, y_edge, gate_x1, y_pad)
    row.square(POLY, x_g, y_pad, 0.15)
    row.square(CONT, x_g, y_pad, 0.08)
    row.rect(METAL1, snap(x_g) - 0.145, snap(y_pad) - 0.18, snap(x_g) + 0.145, snap(y_pad) + 0.18)
    row.square(VIA1, x_g, y_pad, 0.095)
    row.pin("down" if gate_below else "up", gate_net, x_g, y_pad, METAL2)
    (_, y0), (_, y1) = cell.bounding_box()
    return min(y0, y_pad - 0.2), max(y1, y_pad + 0.2)


def mos_row(index, groups, devices, cells):
    """MOS groups, each in its own well or over its own substrate tie, and resistors."""
    row = Row(f"row_{index}")
    x = 0.0
    for pattern, key in groups:
        if pattern == "resistors":
            x = resistor_group(row, x, key, devices, cells)
            continue
        first = devices[key[next(k for k in pattern if k != "d")]]
        kind = kind_of(first)
        well = first["nets"][3]
        start = x
        x += 1.6
        size = mos_size(first)
        y_cells = []
        for letter in pattern:
            if letter == "d":
                nets = [well, well, well]
                name = None
            else:
                name = key[letter]
                size = mos_size(devices[name])
                nets = devices[name]["nets"][:3]
                assert kind_of(devices[name]) == kind and devices[name]["nets"][3] == well, name
            cell = cells[(kind, size[1], size[2])]
            y_cells += finger(row, cell, x, nets, name in GATE_BELOW, name in MIRRORED)
            (x0, _), (x1, _) = cell.bounding_box()
            x += x1 - x0 + FINGER_SPACE
        end = x - FINGER_SPACE
        if kind == "pmos":
            # well ties above and below the fingers, joined at the left
            y0, y1 = min(y_cells) - 0.4, max(y_cells) + 0.6
            tap(row, start, y0 - 0.4, end, y0, True)
            tap(row, start, y1, end, y1 + 0.4, True)
            row.rect(METAL1, start + 0.02, y0 - 0.2, start + 0.6, y1 + 0.2)
            row.rect(NWELL, start - 0.4, y0 - 0.8, end + 0.4, y1 + 0.8)
            y_tie = y0 - 0.2
        else:
            y_tie = min(y_cells) - 0.6
            tap(row, start, y_tie - 0.2, end, y_tie + 0.2, False)
        row.via1(start + 0.3, y_tie)
        row.pin("down", well, start + 0.3, y_tie, METAL2)
        x += GROUP_SPACE
    return row


def cap_unit(row, cell, x, width, height, top_net, bottom_net):
    row.place(cell, x, 0)
    # bottom plate through a Metal5 tab
    row.rect(METAL5, x + 1.0, -2.0, x + 2.0, 0)
    row.square(VIA4, x + 1.5, -1.6, 0.095)
    row.pin("down", bottom_net, x + 1.5, -1.6, METAL4)
    # Top plate through a TopMetal1 tab onto a Metal5 pad of its own. Plates
    # leave upwards, so that no plate wire meets a held-gate wire.
    xt = snap(x + width - 2.2)
    up = top_net.startswith("PLATE")
    y0 = height if up else 0.0
    sign = 1 if up else -1
    row.rect(TOPMETAL1, xt - 0.82, y0 + 3.9 * sign, xt + 0.82, y0 - 1.0 * sign)
    row.rect(METAL5, xt - 0.8, y0 + 3.7 * sign, xt + 0.8, y0 + 2.1 * sign)
    row.square(TOPVIA1, xt, y0 + 2.9 * sign, 0.21)
    row.square(VIA4, xt, y0 + 3.4 * sign, 0.095)
    row.pin("up" if up else "down", top_net, xt, y0 + 3.4 * sign, METAL4)


def cap_row(index, segments, devices, cells):
    """Cap units in runs of (units, left edge), each unit (name, width, height).

    A unit named None is a dummy with both plates on VSS. Only the first run
    sets the row's height: the later ones stand beside it and may reach into
    the channel and row above, where nothing else lies.
    """
    row = Row(f"row_{index}")
    for number, (units, x) in enumerate(segments):
        for name, width, height in units:
            nets = ("VSS", "VSS") if name is None else devices[name]["nets"][:2]
            cap_unit(row, cells[("cmim", width, height)], x, width, height, *nets)
            x += width + CAP_GAP
        if number == 0:
            row.height = row.extent()[1::2]
    return row


def cap_size(device):
    return snap(value(device["params"]["w"]) * 1e6)


def resistor_group(row, x, names, devices, cells):
    for name in names:
        cell = cells[resistor_shape(devices[name])]
        ends = sorted(boxes(cell, METAL1), key=lambda b: b[0][0])
        row.place(cell, x, 0)
        for net, box in zip(devices[name]["nets"][:2], (ends[0], ends[-1])):
            xc = x + (box[0][0] + box[1][0]) / 2
            yc = (box[0][1] + box[1][1]) / 2
            row.via1(xc, yc)
            row.pin("down", net, xc, yc, METAL2)
        (x0, _), (x1, _) = cell.bounding_box()
        x += x1 - x0 + RES_GAP
    return x + GROUP_SPACE


def resistor_shape(device):
    """Bends and segment length for a resistor about 20 um tall, ends at the bottom."""
    w = snap(value(device["params"]["w"]) * 1e6)
    l = value(device["params"]["l"]) * 1e6
    segments = max(1, round(l / 20.0))
    if segments % 2:
        segments += 1
    # Extraction counts each bend as 2 w + 0.18 um of length, the PCell's own
    # turn, so the segments are shortened to keep the extracted length.
    segment = snap((l - (segments - 1) * (2 * w + 0.18)) / segments)
    return ("rppd", w, segment, segments - 1)


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
def build(devices):
    mos_rows = pack(devices)

    # Cg's units may be a little larger than Cin's; the ring's dummies take
    # the mean, so that every row of the array has the same width.
    cin_size = cap_size(devices["XCINP1"])
    cg_size = cap_size(devices["XCGP1"])
    dummy_size = snap((cin_size + cg_size) / 2)
    c1_size = cap_size(devices["XC1P1"])
    cn_size = cap_size(devices["XCNP"])

    def unit(name):
        size = cap_size(devices[name])
        return (name, size, size)

    ring_side = max(RING_MIN, snap(len(NEUTRALISING) * (cn_size + CAP_GAP) - CAP_GAP))
    ring_end = max(RING_MIN, cn_size)

    def dummy(row, column):
        width = ring_side if column in (0, len(CIN_ARRAY[0]) - 1) else dummy_size
        height = ring_end if row in (0, len(CIN_ARRAY) - 1) else dummy_size
        return (None, width, height)

    specs = {}
    for name, device in devices.items():
        if device["model"].startswith("sg13_lv"):
            ng, wf, l = mos_size(device)
            specs[(kind_of(device), wf, l)] = {"w": f"{wf}u", "l": f"{l}u", "ng": 1}
        elif device["model"] == "rppd":
            shape = resistor_shape(device)
            _, w, segment, bends = shape
            specs[shape] = {"w": f"{w}u", "l": f"{segment}u", "b": bends}
    shapes = {(size, size) for size in (cin_size, cg_size, dummy_size, c1_size, cn_size)}
    shapes |= {(w, h) for w in (ring_side, dummy_size) for h in (ring_end, dummy_size)}
    for w, h in shapes:
        specs[("cmim", w, h)] = {"w": f"{w}u", "l": f"{h}u"}
    names = {key: "_".join(str(v) for v in key).replace(".", "p") for key in specs}
    made = kit_cells([[names[k], k[0], p] for k, p in specs.items()])
    cells = {key: made[names[key]] for key in specs}

    # cap units by name, in array order
    units = defaultdict(list)
    for name, device in devices.items():
        if device["model"] == "cap_cmim":
            units[re.sub(r"\d+$", "", name)].append(name)

    def take(key_name):
        return units[key_name].pop(0)

    # C1 stands beside the Cin array, each of its rows beside two Cin rows.
    # The neutralising caps take the place of the last row's first dummy, a
    # corner of the ring, which keeps their held-gate wires short.
    cin_width = 2 * ring_side + (len(CIN_ARRAY[0]) - 2) * dummy_size + len(CIN_ARRAY[0]) * CAP_GAP
    beside = {2: ([unit(take(C1_KEY[c])) for c in C1_ARRAY[0]], cin_width + 4.0),
              4: ([unit(take(C1_KEY[c])) for c in C1_ARRAY[1]], cin_width + 4.0)}
    rows = []
    for index, pattern in enumerate(CIN_ARRAY):
        row_units = [dummy(index, column) if c == "d" else unit(take(CIN_KEY[c]))
                     for column, c in enumerate(pattern)]
        segments = [(row_units, 0.0)]
        if index == len(CIN_ARRAY) - 1:
            segments = [(row_units[1:], ring_side + CAP_GAP), ([unit(n) for n in NEUTRALISING], 0.0)]
        if index in beside:
            segments.append(beside[index])
        rows.append(cap_row(len(rows), segments, devices, cells))
    for groups in mos_rows:
        if groups:
            rows.append(mos_row(len(rows), groups, devices, cells))

    # every MOS drawn with all its fingers
    fingers = defaultdict(int)
    for groups in mos_rows:
        for pattern, key in groups:
            if pattern != "resistors":
                for letter in pattern.replace("d", ""):
                    fingers[key[letter]] += 1
    for name, device in devices.items():
        if device["model"].startswith("sg13_lv"):
            assert fingers[name] == mos_size(device)[0], (name, fingers[name])
    left = {k: v for k, v in units.items() if v and k not in NEUTRALISING}
    assert not left, left
    return rows


def assemble(rows):
    top = gdstk.Cell("integ1")
    # channel k lies above row k; its lower half takes row k's up pins, its
    # upper half row k-1's down pins
    channels = []
    for k in range(len(rows) + 1):
        up = sorted({p[1] for p in rows[k].pins if p[0] == "up"}) if k < len(rows) else []
        down = sorted({p[1] for p in rows[k - 1].pins if p[0] == "down"}) if k > 0 else []
        channels.append((up, down))

    # P and N tracks mirror each other about the half's centre
    def order(nets):
        pairs = sorted(n[:-1] for n in nets if n.endswith("P") and n[:-1] + "N" in nets)
        pairs.sort(key=lambda stem: not stem.startswith("GATE"))
        paired = {stem + end for stem in pairs for end in "PN"}
        middle = sorted((n for n in nets if n not in paired), key=lambda n: (n in SWITCHED, n))
        ordered = [stem + "P" for stem in pairs] + middle + [stem + "N" for stem in reversed(pairs)]

        # A VSS shield between a matched net and any other signal. A held gate
        # beside its own plate needs none, since that only adds to Cin.
        def stem(net):
            return net[:-1] if net[:-1] in pairs else net

        def own_plate(a, b):
            return {stem(a), stem(b)} == {"GATE_", "PLATE_"} and a[-1] == b[-1]

        shielded = ordered[:1]
        for net in ordered[1:]:
            last = shielded[-1]
            if "VSS" not in (last, net) and ((stem(last) != stem(net) and not own_plate(last, net)
                                             and any(n in MATCHED_NETS for n in (last, net)))
                                            or (last in SWITCHED) != (net in SWITCHED)):
                shielded.append(f"VSS/{len(shielded)}")
            shielded.append(net)
        return shielded

    tracks = {}
    y = 0.0
    offsets = []
    for k in range(len(rows) + 1):
        up, down = channels[k]
        up, down = order(up), order(down)
        height = 2 * CHANNEL_EDGE + HALF_GAP + (len(up) + len(down)) * TRACK_PITCH
        y_high, y_low = y, y - height
        for i, net in enumerate(down):
            tracks[(k, "down", net)] = snap(y_high - CHANNEL_EDGE - (i + 0.5) * TRACK_PITCH)
        for i, net in enumerate(up):
            tracks[(k, "up", net)] = snap(y_low + CHANNEL_EDGE + (i + 0.5) * TRACK_PITCH)
        y = y_low
        if k < len(rows):
            _, r_y0, _, r_y1 = rows[k].extent()
            offset = snap(y - r_y1)
            offsets.append(offset)
            top.add(gdstk.Reference(rows[k].cell, (0, offset)))
            y = offset + r_y0

    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                (snap(max(x0, x1)), snap(max(y0, y1))),
                                layer=layer[0], datatype=layer[1]))

    # stubs from pins to tracks
    spans = defaultdict(list)
    for k, row in enumerate(rows):
        for side, net, x, y_pin, layer in row.pins:
            channel = k if side == "up" else k + 1
            yt = tracks[(channel, side, net)]
            yp = y_pin + offsets[k]
            rise = 1 if yt > yp else -1
            rect(layer, x - STUB_WIDTH / 2, yp - 0.145 * rise, x + STUB_WIDTH / 2, yt + 0.145 * rise)
            via = VIA2 if layer == METAL2 else VIA3
            rect(via, x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            spans[(channel, side, net)].append(x)

    # shields run the length of their half
    for channel, side, net in tracks:
        if net.startswith("VSS/"):
            reach = max(max(xs) for (c, h, n), xs in spans.items() if (c, h) == (channel, side))
            spans[(channel, side, net)] = [reach]

    # spines on the left for nets with several tracks, and for every port
    count = defaultdict(int)
    for channel, side, net in spans:
        count[net.split("/")[0]] += 1
    spine_nets = sorted(n for n in count if count[n] > 1 or n in PORTS)
    spine_x = {}
    x = -2.0
    for stem in MATCHED:
        # VSS runs between the held gates
        for net in (stem + "P", "VSS", stem + "N") if stem == "GATE_" else (stem + "P", stem + "N"):
            if net in spine_nets:
                spine_x[net] = snap(x)
                x -= SPINE_PITCH
        x -= PAIR_GAP
    for switched in (False, True):
        if switched:
            x -= SWITCHED_GAP
        for net in spine_nets:
            if net not in spine_x and (net in SWITCHED) == switched:
                spine_x[net] = snap(x)
                x -= SPINE_PITCH
    spine_y = defaultdict(list)
    for (channel, side, track), xs in spans.items():
        yt = tracks[(channel, side, track)]
        net = track.split("/")[0]
        x0 = spine_x.get(net, min(xs))
        rect(METAL3, x0 - 0.15, yt - TRACK_WIDTH / 2, max(xs) + 0.15, yt + TRACK_WIDTH / 2)
        if net in spine_x:
            rect(VIA3, x0 - 0.095, yt - 0.095, x0 + 0.095, yt + 0.095)
            spine_y[net].append(yt)
    for net, ys in spine_y.items():
        x0 = spine_x[net]
        rect(METAL4, x0 - 0.15, min(ys) - 0.15, x0 + 0.15, max(max(ys) + 0.15, min(ys) + 1.0))
        if net in PORTS:
            y_label = max(ys)
            rect(METAL4_PIN, x0 - 0.15, y_label - 0.15, x0 + 0.15, y_label + 0.15)
            top.add(gdstk.Label(net, (x0, y_label), layer=METAL4_PIN[0], texttype=METAL4_PIN[1]))
    missing = [p for p in PORTS if p not in spine_y]
    assert not missing, missing
    return top


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    devices = read_devices()
    rows = build(devices)
    top = assemble(rows)
    library = gdstk.Library("integ1", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(os.path.join(OUT_DIR, "integ1.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"integ1: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
