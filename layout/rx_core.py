# ------------------------------------------------------------------------------
# rx_core.py  layout of the savanna-rx input core
# ------------------------------------------------------------------------------

import pya

OUT = globals().get("out", "build/gds/rx_core.gds")

# ------------------------------------------------------------------------------
# Input stage, shunts, clamps and capacitors
# ------------------------------------------------------------------------------

# MOS nets are drain gate source, resistor nets are its two heads, capacitor
# nets are top plate then bottom plate.
CORE = [
    # name     kind     w        l        ng  nets
    ("XMcl",   "nmos",  "10u",   "0.13u", 2,  "in in tia_out"),
    ("XMpd",   "nmos",  "20u",   "0.3u",  4,  "in clamp_on vss"),
    ("XM1",    "nmos",  "120u",  "0.13u", 24, "casc in vss"),
    ("XMshunt","nmos",  "160u",  "0.13u", 32, "in vagc tia_out"),
    ("XM2",    "nmos",  "80u",   "0.13u", 16, "tia_out vcas casc"),
    ("XMls",   "nmos",  "20u",   "0.13u", 4,  "lsh vagc vss"),
    ("XRls",   "rppd",  "4u",    "7.5u",  1,  "tia_out lsh"),
    ("XMrep",  "nmos",  "1.2u",  "0.13u", 1,  "vrep vrep vss"),
    ("XMb3",   "nmos",  "6u",    "1u",    3,  "pgate nbias vss"),
    ("XMna3",  "nmos",  "1u",    "0.13u", 1,  "clamp_on en_bias nand"),
    ("XMna4",  "nmos",  "1u",    "0.13u", 1,  "nand vcas vss"),
    ("XM3",    "pmos",  "70u",   "0.3u",  14, "tia_out pgate vdd"),
    ("XMrl",   "pmos",  "40u",   "0.13u", 8,  "rl_top clamp_on vdd"),
    ("XMd3",   "pmos",  "2u",    "0.3u",  1,  "pgate pgate vdd"),
    ("XMoff",  "pmos",  "1u",    "0.13u", 1,  "pgate en_bias vdd"),
    ("XMcb",   "pmos",  "16u",   "1u",    2,  "vcas pbias vdd"),
    ("XMna1",  "pmos",  "1u",    "0.13u", 1,  "clamp_on en_bias vdd"),
    ("XMna2",  "pmos",  "0.3u",  "1u",    1,  "clamp_on vcas vdd"),
    ("XRf",    "rppd",  "2u",    "57.8u", 1,  "tia_out in"),
    ("XRL",    "rppd",  "8u",    "28u",   1,  "rl_top tia_out"),
    ("XRcb",   "rppd",  "1u",    "48u",   1,  "vcas vrep"),
    ("XCvagc", "cmim",  "63.2u", "63.2u", 1,  "vagc vss"),
    ("XCpg",   "cmim",  "36u",   "36u",   1,  "vdd pgate"),
    ("XCcas",  "cmim",  "30u",   "30u",   1,  "vcas vss"),
]

PORTS = "in tia_out vagc gp gn pkp pkn ref en_bias precharge slow pbias nbias vdd vss".split()

# Channel tracks from the bottom up. in sits between vss and the quiet
# en_bias track, away from tia_out, to keep the feedback capacitance low.
TRACK_ORDER = [
    "vss", "in", "en_bias", "vagc", "casc", "clamp_on", "lsh", "nand",
    "vrep", "vcas", "pgate", "rl_top", "tia_out", "pbias", "nbias",
]

WIDE_NETS = {"vss": 1.5, "vdd": 1.5}

# ------------------------------------------------------------------------------
# Peak detector
# ------------------------------------------------------------------------------

DETECTOR = [
    # name       kind     w        l        ng  nets
    ("XRcmp",    "rhigh", "0.5u",  "60u",   1,  "gp cm"),
    ("XRcmn",    "rhigh", "0.5u",  "60u",   1,  "gn cm"),
    ("XCcm",     "cmim",  "36.5u", "36.5u", 1,  "cm vss"),
    ("XMpp_a",   "nmos",  "2u",    "1u",    1,  "vdd gp pkp"),
    ("XMpp_b",   "nmos",  "2u",    "1u",    1,  "vdd gp pkp"),
    ("XMpn_a",   "nmos",  "2u",    "1u",    1,  "vdd gn pkn"),
    ("XMpn_b",   "nmos",  "2u",    "1u",    1,  "vdd gn pkn"),
    ("XMrf_a",   "nmos",  "2u",    "1u",    1,  "vdd cm ref"),
    ("XMrf_b",   "nmos",  "2u",    "1u",    1,  "vdd cm ref"),
    ("XChpp",    "cmim",  "36.5u", "36.5u", 1,  "pkp vss"),
    ("XChpn",    "cmim",  "36.5u", "36.5u", 1,  "pkn vss"),
    ("XChrf",    "cmim",  "36.5u", "36.5u", 1,  "ref vss"),
    ("XMbpp",    "nmos",  "0.3u",  "30u",   1,  "pkp nbias vss"),
    ("XMbpn",    "nmos",  "0.3u",  "30u",   1,  "pkn nbias vss"),
    ("XMbrf",    "nmos",  "0.3u",  "30u",   1,  "ref nbias vss"),
    ("XMabpp",   "nmos",  "0.3u",  "3u",    1,  "pkp nacq vss"),
    ("XMabpn",   "nmos",  "0.3u",  "3u",    1,  "pkn nacq vss"),
    ("XMabrf",   "nmos",  "0.3u",  "3u",    1,  "ref nacq vss"),
    ("XMainv_p", "pmos",  "1u",    "0.13u", 1,  "slow_n slow vdd"),
    ("XMainv_n", "nmos",  "0.5u",  "0.13u", 1,  "slow_n slow vss"),
    ("XMacq_n",  "nmos",  "1u",    "0.13u", 1,  "nacq slow_n nbias"),
    ("XMacq_p",  "pmos",  "1u",    "0.13u", 1,  "nacq slow nbias"),
    ("XMacq_o",  "nmos",  "0.5u",  "0.13u", 1,  "nacq slow vss"),
    ("XMftail",  "nmos",  "1u",    "1u",    1,  "ftail nbias vss"),
    ("XMfa_p",   "nmos",  "4u",    "0.5u",  1,  "fa pkp fsrc"),
    ("XMfa_n",   "nmos",  "4u",    "0.5u",  1,  "fa pkn fsrc"),
    ("XRoff",    "rppd",  "0.5u",  "77u",   1,  "fsrc ftail"),
    ("XMfb",     "nmos",  "8u",    "0.5u",  2,  "vdd ref ftail"),
    ("XMfla",    "pmos",  "8u",    "1u",    2,  "fa fa vdd"),
    ("XMflb",    "pmos",  "8u",    "1u",    2,  "fout fa vdd"),
    ("XMfhalf",  "nmos",  "0.5u",  "1u",    1,  "fout nbias vss"),
    ("XMfoff",   "nmos",  "0.5u",  "0.13u", 1,  "fout slow vss"),
    ("XMfsw_p",  "nmos",  "0.5u",  "0.13u", 1,  "pkp fout frp"),
    ("XMfrel_p", "nmos",  "0.4u",  "1u",    1,  "frp nbias vss"),
    ("XMfsw_n",  "nmos",  "0.5u",  "0.13u", 1,  "pkn fout frn"),
    ("XMfrel_n", "nmos",  "0.4u",  "1u",    1,  "frn nbias vss"),
    ("XMset",    "nmos",  "200u",  "1u",    25, "vdd cm pset"),
    ("XMsetsw",  "nmos",  "1u",    "0.13u", 1,  "pset precharge sset"),
    ("XMsetb",   "nmos",  "6u",    "2u",    1,  "sset nbias vss"),
    ("XMpre_p",  "nmos",  "1u",    "0.13u", 1,  "pkp precharge pset"),
    ("XMpre_n",  "nmos",  "1u",    "0.13u", 1,  "pkn precharge pset"),
    ("XMpre_r",  "nmos",  "1u",    "0.13u", 1,  "ref precharge pset"),
    ("XMpinv_p", "pmos",  "1u",    "0.13u", 1,  "pre_n precharge vdd"),
    ("XMpinv_n", "nmos",  "0.5u",  "0.13u", 1,  "pre_n precharge vss"),
    ("XMprp_p",  "pmos",  "2u",    "0.13u", 1,  "pkp pre_n pset"),
    ("XMprp_n",  "pmos",  "2u",    "0.13u", 1,  "pkn pre_n pset"),
    ("XMprp_r",  "pmos",  "2u",    "0.13u", 1,  "ref pre_n pset"),
    ("XCkp",     "cmim",  "8.2u",  "8.2u",  1,  "pkp pre_n"),
    ("XCkn",     "cmim",  "8.2u",  "8.2u",  1,  "pkn pre_n"),
]

# Each group is placed in this order between two dummies of its own size.
# The follower halves form ABCCBA. The sinks are one device each in the
# schematic, so they can only sit side by side at the middle of their group.
DETECTOR_MATCHED = [
    ["XMpp_a", "XMrf_a", "XMpn_a", "XMpn_b", "XMrf_b", "XMpp_b"],
    ["XMbpp", "XMbrf", "XMbpn"],
    ["XMabpp", "XMabrf", "XMabpn"],
]

DETECTOR_TRACKS = [
    "gp", "gn", "cm", "pkp", "ref", "pkn", "precharge", "pre_n", "slow", "slow_n", "nacq", "pset",
    "sset", "ftail", "fa", "fsrc", "fout", "frp", "frn", "vdd",
]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "metal2": (10, 0), "via1": (19, 0), "via2": (29, 0),
    "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0),
    "metal4_pin": (50, 2), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

VIA        = 0.19
PAD        = 0.40
STUB       = 0.30
STUB_PITCH = 0.80
SLOT_GAP   = 0.60
TRACK      = 0.30
TRACK_GAP  = 0.50
TIE_EVERY  = 15.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rx_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(x, y, lowest, highest):
    metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    for level in range(lowest, highest):
        square("via%d" % level, x, y, VIA)
        if level + 1 < highest:
            square(metals[level], x, y, PAD)


def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s" % kind)
    return cell


def boxes(cell, name):
    found = set()
    for item in cell.begin_shapes_rec(layer[name]):
        box = item.shape().bbox().transformed(item.trans())
        found.add((box.left, box.bottom, box.right, box.top))
    return sorted(pya.Box(*b) for b in found)


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))


def microns(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Placement bookkeeping
# ------------------------------------------------------------------------------

stubs_up = []      # row A: metal3 from the device up to its track
stubs_down = []    # row B: metal5 from the device down to its track
row_a_top = [0.0]
sections = []      # (kind, x1, x2) of the transistor sections, for ties


def stub_up(net, x, y):
    stubs_up.append((net, x, y))


def stub_down(net, x, y):
    stubs_down.append((net, x, y))


# ------------------------------------------------------------------------------
# Row A devices
# ------------------------------------------------------------------------------

def draw_mos(x, kind, w, l, ng, nets):
    drain, gate, source = nets.split()
    cell = pcell(kind, {"w": w, "l": l, "ng": str(ng)})
    active = pya.Box()
    for box in boxes(cell, "activ"):
        active += box
    width = active.width() / 1000.0
    finger = active.height() / 1000.0
    slot = max(width + 0.8, 3 * STUB_PITCH + 0.4)
    left = x + (slot - width) / 2
    place(cell, left, 0.0)

    # Wide fingers take both bars over the active, drains at the top end and
    # sources at the bottom end, which keeps the drain and source metal from
    # running side by side beyond the fingers.
    bar = 0.5 if ng >= 4 else 0.3
    inside = finger >= 2.0
    if inside:
        drain_y = finger - 0.1 - bar / 2
        source_y = 0.1 + bar / 2
    else:
        drain_y = finger + 0.45 + bar / 2
        source_y = drain_y + bar + 0.45
    strips = sorted({(b.left, b.right) for b in boxes(cell, "metal1")})

    # strips alternate source and drain
    for index, (x1, x2) in enumerate(strips):
        centre = left + (x1 + x2) / 2000.0
        reach = source_y if index % 2 == 0 else drain_y
        if not inside:
            rect("metal1", left + x1 / 1000.0, finger - 0.01, left + x2 / 1000.0, reach)
        square("metal1", centre, reach, 0.29)
        square("via1", centre, reach, VIA)
    rect("metal2", x + 0.1, drain_y - bar / 2, x + slot - 0.1, drain_y + bar / 2)
    rect("metal2", x + 0.1, source_y - bar / 2, x + slot - 0.1, source_y + bar / 2)

    # gate bar below the fingers, one contact each
    polys = sorted({(b.left, b.right) for b in boxes(cell, "gatpoly")})
    poly_left = left + polys[0][0] / 1000.0
    poly_right = left + polys[-1][1] / 1000.0
    rect("gatpoly", poly_left - 0.1, -0.65, poly_right + 0.1, -0.17)
    centres = [left + (p1 + p2) / 2000.0 for p1, p2 in polys]
    for centre in centres:
        square("cont", centre, -0.48, 0.16)

    middle = x + slot / 2
    gate_x, drain_x, source_x = middle - STUB_PITCH, middle, middle + STUB_PITCH
    rect("metal1", min(centres[0] - 0.13, gate_x - 0.2), -0.61,
         max(centres[-1] + 0.13, gate_x + 0.2), -0.35)
    via_stack(gate_x, -0.48, 1, 3)
    square("via2", drain_x, drain_y, VIA)
    square("via2", source_x, source_y, VIA)
    stub_up(gate, gate_x, -0.48)
    stub_up(drain, drain_x, drain_y)
    stub_up(source, source_x, source_y)
    row_a_top[0] = max(row_a_top[0], max(drain_y, source_y) + bar / 2, finger)
    return slot


def resistor_heads(cell):
    heads = boxes(cell, "metal1")
    heads.sort(key=lambda b: b.bottom)
    return heads[0], heads[-1]


def draw_resistor_up(x, kind, w, l, nets):
    first, second = nets.split()
    cell = pcell(kind, {"w": w, "l": l, "b": "0"})
    width = microns(w)
    place(cell, x + 0.3, 0.0)
    low, high = resistor_heads(cell)
    low_y = low.center().y / 1000.0
    high_y = high.center().y / 1000.0
    low_x = x + 0.3 + width + 0.7
    high_x = low_x + STUB_PITCH
    rect("metal1", x + 0.3 + low.left / 1000.0, low.bottom / 1000.0, low_x + 0.2, low.top / 1000.0)
    rect("metal1", x + 0.3 + high.left / 1000.0, high.bottom / 1000.0, high_x + 0.2, high.top / 1000.0)
    via_stack(low_x, low_y, 1, 3)
    via_stack(high_x, high_y, 1, 3)
    stub_up(first, low_x, low_y)
    stub_up(second, high_x, high_y)
    row_a_top[0] = max(row_a_top[0], high.top / 1000.0)
    return high_x + 0.5 - x


def draw_tie(x, net):
    stub_up(net, x + 0.5, -1.85)
    via_stack(x + 0.5, -1.85, 1, 3)
    return 1.0


# ------------------------------------------------------------------------------
# Row B devices
# ------------------------------------------------------------------------------

def draw_resistor_down(x, base, kind, w, l, nets):
    first, second = nets.split()
    cell = pcell(kind, {"w": w, "l": l, "b": "0"})
    width = microns(w)
    origin_y = base + 1.0
    place(cell, x + 0.3, origin_y)
    low, high = resistor_heads(cell)
    low_y = origin_y + low.center().y / 1000.0
    high_y = origin_y + high.center().y / 1000.0
    low_x = x + 0.3 + width + 0.7
    high_x = low_x + STUB_PITCH
    rect("metal1", x + 0.3 + low.left / 1000.0, origin_y + low.bottom / 1000.0,
         low_x + 0.2, origin_y + low.top / 1000.0)
    rect("metal1", x + 0.3 + high.left / 1000.0, origin_y + high.bottom / 1000.0,
         high_x + 0.2, origin_y + high.top / 1000.0)
    via_stack(low_x, low_y, 1, 5)
    via_stack(high_x, high_y, 1, 5)
    stub_down(first, low_x, low_y)
    stub_down(second, high_x, high_y)
    return high_x + 0.8 - x


def draw_cap(x, base, w, l, nets):
    top_net, bottom_net = nets.split()
    cell = pcell("cmim", {"w": w, "l": l})
    origin_x = x + 0.6
    origin_y = base + 3.6
    place(cell, origin_x, origin_y)
    width = microns(w)

    # bottom plate tab on metal5
    bottom_x = origin_x + 2.0
    rect("metal5", bottom_x - 0.3, origin_y - 0.3, bottom_x + 0.3, origin_y - 0.7)
    stub_down(bottom_net, bottom_x, origin_y - 0.6)

    # top plate tab on TopMetal1, down to a metal5 landing clear of the plate
    # The PCell insets TopMetal1 by a size-dependent margin, so the tab
    # reaches up to the plate actually drawn.
    plate = boxes(cell, "topmetal1")[0]
    top_x = origin_x + width - 3.0
    rect("topmetal1", top_x - 1.0, origin_y - 3.6, top_x + 1.0,
         origin_y + plate.bottom / 1000.0 + 1.0)
    rect("metal5", top_x - 1.0, origin_y - 3.6, top_x + 1.0, origin_y - 2.0)
    square("topvia1", top_x, origin_y - 2.8, 0.42)
    stub_down(top_net, top_x, origin_y - 3.0)
    return width + 1.2 + 2.0


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def device_table(rows):
    return {row[0]: row for row in rows}


core = device_table(CORE)
detector = device_table(DETECTOR)

row_a = []      # (kind of section, entries)


def mos_names(table, kind):
    return [name for name, row in table.items() if row[1] == kind]


def short_resistors(table):
    return [name for name, row in table.items()
            if row[1] in ("rppd", "rhigh") and microns(row[3]) < 12]


def long_resistors(table):
    return [name for name, row in table.items()
            if row[1] in ("rppd", "rhigh") and microns(row[3]) >= 12]


def capacitors(table):
    return [name for name, row in table.items() if row[1] == "cmim"]


def detector_nmos_order():
    grouped = [name for group in DETECTOR_MATCHED for name in group]
    order = []
    for group in DETECTOR_MATCHED:
        dummy = detector[group[0]]
        order.append(("dummy", dummy))
        order += [("device", detector[name]) for name in group]
        order.append(("dummy", dummy))
    order += [("device", detector[name]) for name in mos_names(detector, "nmos")
              if name not in grouped]
    return order


row_a.append(("nmos", [("device", core[n]) for n in mos_names(core, "nmos")] +
              [("device", core[n]) for n in short_resistors(core)]))
row_a.append(("pmos", [("device", core[n]) for n in mos_names(core, "pmos")]))
row_a.append(("pmos", [("device", detector[n]) for n in mos_names(detector, "pmos")]))
row_a.append(("nmos", detector_nmos_order() +
              [("device", detector[n]) for n in short_resistors(detector)]))

row_b = ([core[n] for n in long_resistors(core)] + [core[n] for n in capacitors(core)] +
         [detector[n] for n in long_resistors(detector)] +
         [detector[n] for n in capacitors(detector)])

# ------------------------------------------------------------------------------
# Row A
# ------------------------------------------------------------------------------

x = 0.0
for kind, entries in row_a:
    rail = "vss" if kind == "nmos" else "vdd"
    start = x
    x += draw_tie(x, rail) + SLOT_GAP
    since_tie = 0.0
    for role, row in entries:
        name, device, w, l, ng, nets = row
        if since_tie > TIE_EVERY:
            x += draw_tie(x, rail) + SLOT_GAP
            since_tie = 0.0
        if role == "dummy":
            nets = "vss vss vss"
        if device in ("nmos", "pmos"):
            used = draw_mos(x, device, w, l, ng, nets)
        else:
            used = draw_resistor_up(x, device, w, l, nets)
        x += used + SLOT_GAP
        since_tie += used + SLOT_GAP
    x += draw_tie(x, rail)
    sections.append((kind, start, x))
    x += 2.5

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Each section is closed by a tie ring, p+ on vss around the nMOS and n+ on
# vdd inside the well around the pMOS. The rail stubs land on the bottom side.
def tie_strip(x1, y1, x2, y2, skip=()):
    rect("activ", x1, y1, x2, y2)
    rect("metal1", x1 + 0.15, y1 + 0.15, x2 - 0.15, y2 - 0.15)
    horizontal = x2 - x1 > y2 - y1
    start, stop = (x1, x2) if horizontal else (y1, y2)
    position = start + 0.3
    while position + 0.46 < stop:
        centre = position + 0.08
        if not any(low - 0.3 < centre < high + 0.3 for low, high in skip):
            if horizontal:
                square("cont", centre, (y1 + y2) / 2, 0.16)
            else:
                square("cont", (x1 + x2) / 2, centre, 0.16)
        position += 0.5


ring_bottom = (-2.2, -1.5)
ring_top = (row_a_top[0] + 0.8, row_a_top[0] + 1.5)
for kind, x1, x2 in sections:
    tie_strip(x1 + 0.1, ring_bottom[0], x2 - 0.1, ring_bottom[1])
    tie_strip(x1 + 0.1, ring_top[0], x2 - 0.1, ring_top[1])
    for left in (x1 + 0.1, x2 - 0.8):
        tie_strip(left, ring_bottom[0], left + 0.7, ring_top[1], skip=(ring_bottom, ring_top))
    if kind == "nmos":
        rect("psd", x1, ring_bottom[0] - 0.1, x2, ring_bottom[1] + 0.1)
        rect("psd", x1, ring_top[0] - 0.1, x2, ring_top[1] + 0.1)
        rect("psd", x1, ring_bottom[0] - 0.1, x1 + 1.0, ring_top[1] + 0.1)
        rect("psd", x2 - 1.0, ring_bottom[0] - 0.1, x2, ring_top[1] + 0.1)
    else:
        rect("nwell", x1 - 0.4, ring_bottom[0] - 0.4, x2 + 0.4, ring_top[1] + 0.4)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

order = TRACK_ORDER + [net for net in DETECTOR_TRACKS if net not in TRACK_ORDER]
all_nets = {net for net, _, _ in stubs_up + stubs_down}
order += sorted(all_nets - set(order))
channel_bottom = ring_top[1] + 1.0
track_y = {}
y = channel_bottom
for net in order:
    if net not in all_nets:
        continue
    width = WIDE_NETS.get(net, TRACK)
    track_y[net] = (y + width / 2, width)
    y += width + TRACK_GAP
channel_top = y

# ------------------------------------------------------------------------------
# Row B
# ------------------------------------------------------------------------------

row_b_base = channel_top + 1.0
x = 0.0
for row in row_b:
    name, device, w, l, ng, nets = row
    if device == "cmim":
        x += draw_cap(x, row_b_base, w, l, nets) + SLOT_GAP
    else:
        x += draw_resistor_down(x, row_b_base, device, w, l, nets) + SLOT_GAP

# ------------------------------------------------------------------------------
# Stubs and tracks
# ------------------------------------------------------------------------------

for group in (stubs_up, stubs_down):
    places = sorted(x for _, x, _ in group)
    for a, b in zip(places, places[1:]):
        if b - a < STUB + 0.25:
            raise RuntimeError("stubs too close at %.2f and %.2f" % (a, b))

extent = {}
for net, x, y in stubs_up:
    centre, width = track_y[net]
    rect("metal3", x - STUB / 2, y - 0.15, x + STUB / 2, centre + width / 2 - 0.05)
    for offset in ([0.0] if width < 1.0 else [-0.3, 0.3]):
        square("via3", x, centre + offset, VIA)
    extent.setdefault(net, []).append(x)

for net, x, y in stubs_down:
    centre, width = track_y[net]
    rect("metal5", x - STUB / 2, y + 0.15, x + STUB / 2, centre - width / 2 + 0.05)
    for offset in ([0.0] if width < 1.0 else [-0.3, 0.3]):
        square("via4", x, centre + offset, VIA)
    extent.setdefault(net, []).append(x)

for net, (centre, width) in track_y.items():
    left = min(extent[net]) - 0.4
    right = max(extent[net]) + 0.4
    if net in PORTS:
        left = min(left, -1.0)
    rect("metal4", left, centre - width / 2, right, centre + width / 2)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for net in PORTS:
    centre, width = track_y[net]
    rect("metal4_pin", -1.0, centre - width / 2, -0.4, centre + width / 2)
    top.shapes(layer["metal4_pin"]).insert(pya.Text(net, pya.Trans(pya.Point(um(-0.7), um(centre)))))

layout.write(OUT)
print("rx_core: %.1f x %.1f um, written to %s" % (top.bbox().width() / 1000.0,
                                                top.bbox().height() / 1000.0, OUT))
