import os

import pya

OUT = "build/gds/gatlog_core.gds"

# devices: name kind (n, p, or N for a thick-oxide nMOS) w l fingers, then drain gate source (n body vss, p body vdd), top bottom (c),
# or the nets of a subcircuit in port order; w is the total and fingers are as drawn
DEVICES = """
xc1a c 57.7 57.7 1 v1 vss
xc1b c 57.7 57.7 1 v1 vss
xc2a c 50.94 57.7 1 v2 vss
xc2b c 50.94 57.7 1 v2 vss
xcra c 58.5 57.7 1 ramp vss
xcrb c 58.5 57.7 1 ramp vss
xcd1 c 7 7 1 d1 vss
xcd2 c 7 7 1 d2 vss
xcff c 60 13 1 v1f v2

xf1 follower vdd vss v1 v1f vcp vbnl
xf2 follower vdd vss v2 v2f vcp vbnl
xfr level vdd vss ramp rampf vcp vbnl
xfl level vdd vss vlohi vlo vcp vbnl

xr1 n 40 5 8 r1 v1f s1
xp1a n 40 5 8 p1a vin s1
xp1b n 40 5 8 p1b vdum s1
xn1 n 40 5 8 n1 v2f s1
xkr1 n 6 3 2 d1 v1 r1
xkp1a n 6 6 2 g1 v1 p1a
xkp1b n 6 6 2 g1 v1 p1b
xqp1a n 3 3 1 g1 vdum p1a
xqp1b n 3 3 1 g1 vdum p1b
xkn1 n 6 3 2 v1 v1 n1

xr2 n 40 5 8 r2 v2f s2
xp2 n 40 5 8 p2 v1f s2
xn2 n 40 5 8 n2 vdum s2
xkr2 n 6 3 2 d2 v2 r2
xkp2 n 6 6 2 g2 v2 p2
xqp2 n 3 3 1 g2 vdum p2
xkn2 n 6 3 2 v2 v2 n2

xmd1 p 3 8 1 m1 g1 vdd
xmc1 p 3 3 1 g1 vcp m1
xmo1 p 3 8 1 o1 g1 vdd
xmk1 p 3 3 1 v1 vcp o1
xmd2 p 3 8 1 m2 g2 vdd
xmc2 p 3 3 1 g2 vcp m2
xmo2 p 3 8 1 o2 g2 vdd
xmk2 p 3 3 1 v2 vcp o2

xfd1 n 0.15 4 1 vdd d1 e1
xle1 n 20 8 5 e1 vbnl vss
xsd1 n 0.3 10 1 s1 e1 sa1
xsd1b n 0.3 10 1 sa1 e1 sb1
xsd1c n 0.3 10 1 sb1 e1 sl1
xsl1 n 12 8 3 sl1 vbnl vss
xfd2 n 0.15 4 1 vdd d2 e2
xle2 n 20 8 5 e2 vbnl vss
xsd2 n 0.3 10 1 s2 e2 sa2
xsd2b n 0.3 10 1 sa2 e2 sb2
xsd2c n 0.3 10 1 sb2 e2 sl2
xsl2 n 12 8 3 sl2 vbnl vss

xtmk n 192 3 64 idac idac tmd
xtm1 N 48 10 16 tmd tmd tm1
xtm2 N 48 10 16 tm1 tmd tm2
xtm3 N 48 10 16 tm2 tmd vss
xts1 n 1 10 1 ks kd ts1
xts2 n 1 10 1 ts1 kd ts2
xts3 n 1 10 1 ts2 kd ts3
xts4 n 1 10 1 ts3 kd ts4
xts5 n 1 10 1 ts4 kd ts5
xts6 n 1 10 1 ts5 kd vss
xkts N 12 3 4 v1 kt ks
xtd1 n 1 10 1 kd kd td1
xtd2 n 1 10 1 td1 kd td2
xtd3 n 1 10 1 td2 kd td3
xtd4 n 1 10 1 td3 kd td4
xtd5 n 1 10 1 td4 kd td5
xtd6 n 1 10 1 td5 kd vss
xktd N 12 3 4 kt kt kd
xtp1 N 3 10 1 kp tmd tp1
xtp2 N 3 10 1 tp1 tmd tp2
xtp3 N 3 10 1 tp2 tmd vss
xktp n 12 3 4 pm idac kp

xpm copy pm0 pm vdd
xkpm p 3 3 1 pm vcp pm0
xpc1 copy pc1 pm vdd
xkc1 p 3 3 1 d1 vcp pc1
xpc2 copy pc2 pm vdd
xkc2 p 3 3 1 d2 vcp pc2
xpc3 copy pc3 pm vdd
xkc3 p 3 3 1 rampsw vcp pc3
xpc4 copy pc4 pm vdd
xkc4 p 3 3 1 kt vcp pc4

xpb p 1 20 1 vcp vcp vdd
xnb n 4 8 1 vcp vbnl vss

xpi p 0.5 0.13 1 prechb precharge vdd
xni n 0.5 0.13 1 prechb precharge vss
xs1a n 0.5 0.5 1 v1 precharge t1
xs1ap p 0.5 0.5 1 v1 prechb t1
xs1b n 0.5 0.5 1 t1 precharge vpre
xs1bp p 0.5 0.5 1 t1 prechb vpre
xs1c n 0.5 0.5 1 t1 prechb vpre
xs2a n 0.5 0.5 1 v2 precharge t2
xs2ap p 0.5 0.5 1 v2 prechb t2
xs2b n 0.5 0.5 1 t2 precharge vpre
xs2bp p 0.5 0.5 1 t2 prechb vpre
xs2c n 0.5 0.5 1 t2 prechb vpre
"""

SUBCIRCUITS = {
    "copy": ("d g s", """
xa1 p 3 10 1 a1 g s
xa2 p 3 10 1 a2 g a1
xa3 p 3 10 1 d g a2
xb1 p 3 10 1 b1 g s
xb2 p 3 10 1 b2 g b1
xb3 p 3 10 1 d g b2
xc1 p 3 10 1 c1 g s
xc2 p 3 10 1 c2 g c1
xc3 p 3 10 1 d g c2
"""),
    "follower": ("vdd vss in out vcp vbnl", """
xboot p 2 20 1 boot vcp vdd
xlift p 2 1 1 vss in boot
xa n 0.3 3 1 boot in fa
xb n 0.3 3 1 fa in fb
xc n 0.3 3 1 fb in out
xload n 4 8 1 out vbnl vss
"""),
    "level": ("vdd vss in out vcp vbnl", """
xboot p 2 20 1 boot vcp vdd
xlift p 2 1 1 vss in boot
xa n 1 6 1 boot in fa
xb n 1 6 1 fa in fb
xc n 1 6 1 fb in out
xload n 4 8 1 out vbnl vss
"""),
}

PORTS = "vdd vss vin vdum vpre precharge v1f v2f idac rampsw ramp rampf vlohi vlo vbnl".split()


def parse(text, prefix="", ports=None):
    table = {}
    for line in text.strip().splitlines():
        if not line.strip():
            continue
        name, kind, *fields = line.split(";")[0].split()
        nets = [ports.get(net, prefix + net) for net in fields] if ports else fields
        if kind in SUBCIRCUITS:
            names, body = SUBCIRCUITS[kind]
            table.update(parse(body, f"{prefix}{name}.", dict(zip(names.split(), nets))))
        else:
            w, l, fingers = (float(value) for value in fields[:3])
            table[prefix + name] = dict(kind=kind, w=w, l=l, ng=int(fingers), nets=nets[3:])
    return table


devices = parse(DEVICES)

# rows, bottom to top; name*k draws k fingers of that device, ~name a shorted dummy finger of its size
FOLLOWERS = ("xf1", "xfr", "xf2", "xfl")
COPIES = ("xpm", "xpc1", "xpc2", "xpc3", "xpc4")


def interleave(groups, units):
    order = []
    for index, unit in enumerate(units):
        names = [f"{group}.{unit}" for group in groups]
        order += names if index % 2 == 0 else names[::-1]
    return order


def centroid(pairs, cascodes):
    names = cascodes + pairs
    half = [f"{name}*{devices[name]['ng'] // 2}" for name in names if devices[name]["ng"] > 1]
    middle = [name for name in names if devices[name]["ng"] == 1]
    return [f"~{cascodes[0]}"] + half + middle + half[::-1] + [f"~{cascodes[0]}"]


ROWS = [
    ("thick", "N", "xtm1 xtm2 xtm3 xtp1 xtp2 xtp3 xktd xkts".split()),
    ("tuning", "n", "xtmk xktp".split()),
    ("copies", "p", ["~xpm.xa1"] + interleave(COPIES, "xa1 xb1 xc1 xa2 xb2 xc2 xa3 xb3 xc3".split()) + ["~xpm.xa1"]),
    ("diodes", "n", ["~xf1.xa"] + interleave(FOLLOWERS, "xload xa xb xc".split()) + ["~xf1.xa"]),
    ("misc", "n", "xs1a xs1b xs1c xs2a xs2b xs2c xni xts1 xts2 xts3 xts4 xts5 xts6 xtd1 xtd2 xtd3 xtd4 xtd5 "
     "xtd6 xfd1 xle1 xsd1 xsd1b xsd1c xsl1 xfd2 xle2 xsd2 xsd2b xsd2c xsl2 xnb".split()),
    ("mirrors", "p", "xmk1 xs1ap xs1bp xs2ap xs2bp xmk2".split() + interleave(FOLLOWERS, ["xlift", "xboot"])
     + "xmd1 xmc1 xmo1 xmd2 xmc2 xmo2 xkpm xkc1 xkc2 xkc3 xkc4 xpb xpi".split()),
    ("node2", "n", centroid(["xr2", "xp2", "xn2"], ["xkr2", "xkp2", "xqp2", "xkn2"])),
    ("node1", "n", centroid(["xr1", "xp1a", "xp1b", "xn1"], ["xkr1", "xkp1a", "xkp1b", "xqp1a", "xqp1b", "xkn1"])),
]

# cap array: rows of plates from the top, d a dummy tied to vss
PLATES = [
    "d d d d d",
    "d xc1a xcra xc2a d",
    "d xc2b xcrb xc1b d",
    "d d d d d",
]

# pitches and clearances (um)
DEVICE_GAP = 1.8  # room for the next gate contact and its stub
RING_CLEAR = 0.8
TRACK_PITCH = 0.6  # Metal3 0.2 wide, 0.4 apart
TRUNK_PITCH = 0.6
ROW_GAP = 2.0
PLATE_GAP = 4.0  # TopMetal1 plates 5 um apart
LINE_PITCH = 8.0  # TopMetal2 lines 2.5 wide
QUIET_SPACE = 0.8  # about a third of the coupling of a plain track
FAN_PITCH = 24.0  # TopMetal2 lines over the rows

# state, replica, reference and follower nets get wider spacing in the channels and between trunks
QUIET = set("v1 v2 ramp vlohi d1 d2 g1 g2 s1 s2 v1f v2f rampf vlo pm0 pc1 pc2 pc3 pc4 rampsw kt "
            "xf1.fa xf2.fa xfr.fa xfl.fa xf1.boot xf2.boot xfr.boot xfl.boot".split())

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("gatlog_core")


def layer(number, purpose=0):
    return ly.layer(number, purpose)


ACTIV, POLY, METAL1, METAL2, METAL3, METAL4, METAL5 = (layer(n) for n in (1, 5, 8, 10, 30, 50, 67))
TOPMETAL1, TOPMETAL2, NWELL = layer(126), layer(134), layer(31)
METAL4_PIN = layer(50, 2)

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def box(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, top_layer, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1), x, y)


def boxes(cell, layer_index):
    region = pya.Region(cell.begin_shapes_rec(layer_index)).merged()
    return sorted((shape.bbox().to_dtype(ly.dbu) for shape in region.each()), key=lambda b: b.left)


def um(value):
    return f"{round(value, 3):g}u"


def slot_device(slot):
    name = slot.lstrip("~").split("*")[0]
    device = devices[name]
    fingers = device["ng"] if "*" not in slot else int(slot.split("*")[1])
    if slot.startswith("~"):
        fingers = 1
    return name, device, fingers


def slot_nets(slot, kind):
    return [{"n": "vss", "N": "vss", "p": "vdd"}[kind]] * 3 if slot.startswith("~") else slot_device(slot)[1]["nets"]


# one MOS: the kit's PCell draws neither a gate contact nor straps between fingers, so the gates get a
# poly strap below with a contact on the left, the sources a Metal1 bar below and the drains one above
def draw_mos(kind, w, l, fingers, nets, x, y):
    cell = pcell({"n": "nmos", "N": "nmosHV", "p": "pmos"}[kind], w=um(w), l=um(l), ng=str(fingers))
    place(cell, x, y)
    strips = boxes(cell, METAL1)
    gates = boxes(cell, POLY)
    active = pya.Region(cell.begin_shapes_rec(ACTIV)).bbox().to_dtype(ly.dbu)
    poly_bottom, poly_top = gates[0].bottom, gates[0].top
    drain, gate, source = nets

    box(POLY, x - 0.6, y + poly_bottom - 0.3, x + gates[-1].right, y + poly_bottom)
    via("GatPoly", "Metal1", x - 0.45, y + poly_bottom - 0.15)
    box(METAL1, x - 0.65, y + poly_bottom - 0.3, x - 0.25, y + poly_bottom)
    via("Metal1", "Metal2", x - 0.45, y + poly_bottom - 0.15)

    sources, drains = strips[0::2], strips[1::2]
    source_bar = y + poly_bottom - 0.65
    for strip in sources:
        box(METAL1, x + strip.left, source_bar, x + strip.right, y + active.bottom + 0.1)
    box(METAL1, x + sources[0].left, source_bar, x + sources[-1].right, source_bar + 0.3)
    via("Metal1", "Metal2", x + sources[0].center().x, source_bar + 0.15)

    drain_bar = y + poly_top + 0.05
    for strip in drains:
        box(METAL1, x + strip.left, y + active.top - 0.1, x + strip.right, drain_bar + 0.3)
    box(METAL1, x + drains[0].left, drain_bar, x + drains[-1].right, drain_bar + 0.3)
    via("Metal1", "Metal2", x + drains[0].center().x, drain_bar + 0.15)

    stubs = [(x - 0.45, y + poly_bottom - 0.15, gate),
             (x + sources[0].center().x, source_bar + 0.15, source),
             (x + drains[0].center().x, drain_bar + 0.15, drain)]
    extent = pya.DBox(x - 0.65, source_bar, x + max(strips[-1].right, gates[-1].right), drain_bar + 0.3)
    return stubs, extent


# every transistor placed once with all its fingers, in a row of its own kind
placed = {}
for _, kind, slots in ROWS:
    for slot in slots:
        name, device, fingers = slot_device(slot)
        if device["kind"] != kind:
            raise SystemExit(f"{name} is not of kind {kind}")
        if not slot.startswith("~"):
            placed[name] = placed.get(name, 0) + fingers
unplaced = [name for name, device in devices.items() if device["kind"] != "c" and placed.get(name) != device["ng"]]
if unplaced:
    raise SystemExit(f"not placed exactly once: {' '.join(unplaced)}")

# global nets get a vertical Metal4 trunk left of the rows
rows_of_net = {}
for row_name, kind, slots in ROWS:
    for slot in slots:
        for net in slot_nets(slot, kind):
            rows_of_net.setdefault(net, set()).add(row_name)
cap_nets = {devices[name]["nets"][0] for name in devices if devices[name]["kind"] == "c"}
global_nets = sorted(net for net, rows in rows_of_net.items() if len(rows) > 1 or net in PORTS or net in cap_nets)
global_nets = [net for net in global_nets if net != "vss"] + ["vss"]
trunk_x, cursor = {}, -1.5
for net in reversed(global_nets):
    space = QUIET_SPACE if net in QUIET else 0.0
    trunk_x[net] = cursor - space
    cursor -= 2 * space + TRUNK_PITCH
trunk_ys = {net: [] for net in global_nets}

# device rows, each with its own tap ring and a routing channel below it
y = 0.0
row_boxes = []
for row_name, kind, slots in ROWS:
    ring_net = "vdd" if kind == "p" else "vss"
    ring_width = 1.0 if kind == "p" else 0.5  # an ntap1 under 1 um breaks NBL.a
    row_nets = []
    for slot in slots:
        for net in slot_nets(slot, kind):
            if net not in row_nets:
                row_nets.append(net)
    if ring_net not in row_nets:
        row_nets.append(ring_net)
    offsets, cursor = {}, 0.0
    for net in row_nets:
        space = QUIET_SPACE if net in QUIET else 0.0
        offsets[net] = cursor + space + TRACK_PITCH / 2
        cursor += 2 * space + TRACK_PITCH
    channel_top = y + cursor
    ring_bottom = channel_top + 0.8
    device_y = ring_bottom + ring_width + RING_CLEAR + 1.2

    stubs = []
    x = 2.0 + ring_width + RING_CLEAR + 0.65
    extents = pya.DBox()
    for slot in slots:
        _, device, fingers = slot_device(slot)
        nets = slot_nets(slot, kind)
        w = device["w"] / device["ng"] * fingers
        device_stubs, extent = draw_mos(device["kind"], w, device["l"], fingers, nets, x, device_y)
        stubs += device_stubs
        extents += extent
        x = extent.right + DEVICE_GAP + 0.65

    inner = extents.enlarged(RING_CLEAR, RING_CLEAR)
    inner = pya.DBox(inner.left, ring_bottom + ring_width, inner.right, inner.top)
    outer = inner.enlarged(ring_width, ring_width)
    tap = "ntap1" if kind == "p" else "ptap1"
    side = inner.height()
    place(pcell(tap, w=um(outer.width()), l=um(ring_width)), outer.left, outer.bottom)
    place(pcell(tap, w=um(outer.width()), l=um(ring_width)), outer.left, inner.top)
    place(pcell(tap, w=um(ring_width), l=um(side)), outer.left, inner.bottom)
    place(pcell(tap, w=um(ring_width), l=um(side)), inner.right, inner.bottom)
    metal_edge = 0.08 if kind == "p" else 0.14
    metal = outer.enlarged(-metal_edge, -metal_edge)
    for edge in (pya.DBox(metal.left, metal.bottom, metal.right, inner.bottom - metal_edge),
                 pya.DBox(metal.left, inner.top + metal_edge, metal.right, metal.top),
                 pya.DBox(metal.left, metal.bottom, inner.left - metal_edge, metal.top),
                 pya.DBox(inner.right + metal_edge, metal.bottom, metal.right, metal.top)):
        box(METAL1, edge.left, edge.bottom, edge.right, edge.top)
    tap_x, tap_y = outer.left + ring_width / 2, outer.bottom + ring_width / 2
    via("Metal1", "Metal2", tap_x, tap_y)
    stubs.append((tap_x, tap_y, ring_net))
    if kind == "p":
        well = outer.enlarged(0.3, 0.3)
        box(NWELL, well.left, well.bottom, well.right, well.top)

    # channel: one Metal3 track a net, Metal2 stubs up to the terminals
    for net in row_nets:
        track_y = channel_top - offsets[net]
        xs = [stub[0] for stub in stubs if stub[2] == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
            via("Metal3", "Metal4", trunk_x[net], track_y)
            trunk_ys[net].append(track_y)
        box(METAL3, min(xs) - 0.145, track_y - 0.1, max(xs) + 0.145, track_y + 0.1)
        for stub_x, stub_y, stub_net in stubs:
            if stub_net == net:
                box(METAL2, stub_x - 0.1, track_y, stub_x + 0.1, stub_y)
                via("Metal2", "Metal3", stub_x, track_y)
    row_boxes.append(outer)
    y = outer.top + ROW_GAP + 0.3

# cap array right of the short upper rows and above the long lower ones: one Metal5 sheet under the
# bottom plates (vss), top plates out on TopMetal1 stubs to TopMetal2 lines in the gaps above and below
# the active plates. Every stretch of the sheet outside the MIM must stay under 30 um, or the deck asks
# for a slit (Slt.c.M5).
BESIDE = 4
plate = devices["xc1a"]["l"]
widest = max(devices[name]["w"] for name in " ".join(PLATES).split() if name != "d")
pitch = widest + PLATE_GAP
array_x = max(outer.right for outer in row_boxes[-BESIDE:]) + 10.0
base_y = row_boxes[-BESIDE - 1].top + ROW_GAP
sheet_margin = 6.0
gap_nets = [[devices[name]["nets"][0] for name in PLATES[1].split() if name != "d"],
            [devices[name]["nets"][0] for name in PLATES[2].split() if name != "d"]]
gap_height = [4.0 + LINE_PITCH * len(nets) for nets in gap_nets]
small_zone = 26.0
row_y = {}
y_cursor = base_y + small_zone + sheet_margin + 4.0
for index in (3, 2, 1, 0):
    row_y[index] = y_cursor
    y_cursor += plate + {3: gap_height[1], 1: gap_height[0]}.get(index, PLATE_GAP)
gap_base = [row_y[1] + plate, row_y[3] + plate]
sheet = pya.DBox(array_x - sheet_margin, base_y + small_zone + 4.0,
                 array_x + 5 * pitch, y_cursor - PLATE_GAP + sheet_margin)
box(METAL5, sheet.left, sheet.bottom, sheet.right, sheet.top)


def line(net, line_y, tap_x, out_y=None, jog_x=None):
    if out_y is None:
        out_y, jog_x = line_y, tap_x
    box(TOPMETAL2, jog_x - 1.25, line_y - 1.25, tap_x + 1.25, line_y + 1.25)
    box(TOPMETAL2, jog_x - 1.25, line_y - 1.25, jog_x + 1.25, out_y + 1.25)
    box(TOPMETAL2, trunk_x[net] - 1.25, out_y - 1.25, jog_x + 1.25, out_y + 1.25)
    via("TopMetal1", "TopMetal2", tap_x, line_y)
    via("Metal4", "TopMetal2", trunk_x[net], out_y)
    trunk_ys[net].append(out_y)


for row_index, names in enumerate(PLATES):
    for column, name in enumerate(names.split()):
        px, py = array_x + column * pitch, row_y[row_index]
        width = plate if name == "d" else devices[name]["w"]
        place(pcell("cmim", w=um(width), l=um(plate)), px, py)
        center_x = px + width / 2
        if name == "d":
            # dummy top plates go to vss on the sheet through TopVia1, outside the MIM
            if row_index in (0, 3):
                edge_y = py + plate - 0.5 if row_index == 0 else py + 0.5
                tap_y = py + plate + 3.0 if row_index == 0 else py - 3.0
                box(TOPMETAL1, center_x - 1.0, edge_y, center_x + 1.0, tap_y)
                via("Metal5", "TopMetal1", center_x, tap_y)
            else:
                edge_x = px + 0.5 if column == 0 else px + plate - 0.5
                tap_x = px - 3.0 if column == 0 else px + plate + 3.0
                box(TOPMETAL1, edge_x, py + plate / 2 - 1.0, tap_x, py + plate / 2 + 1.0)
                via("Metal5", "TopMetal1", tap_x, py + plate / 2)
            continue
        net = devices[name]["nets"][0]
        gap = 0 if row_index == 1 else 1
        count = len(gap_nets[gap])
        line_index = gap_nets[gap].index(net)
        if gap == 0:
            rank = line_index
            lowest = gap_base[0] + 4.0
            box(TOPMETAL1, center_x - 1.5, py + plate - 0.5, center_x + 1.5, lowest + LINE_PITCH * rank + 0.5)
        else:
            rank = count - 1 - line_index
            lowest = gap_base[1] + gap_height[1] - 4.0 - LINE_PITCH * (count - 1)
            box(TOPMETAL1, center_x - 1.5, lowest + LINE_PITCH * rank - 0.5, center_x + 1.5, py + 0.5)
        # out of the array the lines fan out to a wider pitch, the upper ones turning first
        jog_x = sheet.left - 4.0 - 6.0 * (count - 1 - rank)
        line(net, lowest + LINE_PITCH * rank, center_x, lowest + FAN_PITCH * rank, jog_x)

# small caps in the corner under the array
in_array = " ".join(PLATES).split()
small_caps = [name for name, device in devices.items() if device["kind"] == "c" and name not in in_array]
grounded = [name for name in small_caps if devices[name]["nets"][1] == "vss"]
for index, name in enumerate(grounded):
    device = devices[name]
    net = device["nets"][0]
    line_y = base_y + 10.0 + 12.0 * index
    cap_x = array_x + 4.0
    box(METAL5, cap_x - 0.6, line_y - device["l"] / 2 - 0.6, cap_x + device["w"] + 0.6, sheet.bottom + 1.0)
    place(pcell("cmim", w=um(device["w"]), l=um(device["l"])), cap_x, line_y - device["l"] / 2)
    box(TOPMETAL1, cap_x - 4.0, line_y - 1.0, cap_x + 0.5, line_y + 1.0)
    line(net, line_y, cap_x - 3.5)

# a floating cap gets a Metal5 island of its own, right of the grounded ones; the island taps out
# below the MIM and the top plate to the left, each on a TopMetal2 line clear of the grounded caps
for name in (name for name in small_caps if name not in grounded):
    device = devices[name]
    top_net, bottom_net = device["nets"]
    cap_x, cap_y = array_x + 20.0, base_y + 6.5
    box(METAL5, cap_x - 0.6, base_y + 1.0, cap_x + device["w"] + 0.6, cap_y + device["l"] + 0.6)
    place(pcell("cmim", w=um(device["w"]), l=um(device["l"])), cap_x, cap_y)
    via("Metal5", "TopMetal1", cap_x + 2.0, base_y + 4.0)
    line(bottom_net, base_y + 4.0, cap_x + 2.0)
    box(TOPMETAL1, cap_x - 4.0, cap_y + device["l"] - 3.0, cap_x + 0.5, cap_y + device["l"] - 1.0)
    line(top_net, cap_y + device["l"] - 2.0, cap_x - 3.5)

vss_y = sheet.bottom + 2.0
box(METAL4, trunk_x["vss"] - 0.1, vss_y - 0.1, array_x - 3.0, vss_y + 0.1)
via("Metal4", "Metal5", array_x - 3.0, vss_y)
trunk_ys["vss"].append(vss_y)

# trunks and port labels
for net in global_nets:
    ys = trunk_ys[net] + [min(trunk_ys[net]) + 1.0]
    box(METAL4, trunk_x[net] - 0.1, min(ys) - 0.1, trunk_x[net] + 0.1, max(ys) + 0.1)
    if net in PORTS:
        label_y = min(ys)
        box(METAL4_PIN, trunk_x[net] - 0.1, label_y - 0.1, trunk_x[net] + 0.1, label_y + 0.1)
        top.shapes(METAL4_PIN).insert(pya.DText(net, pya.DTrans(pya.DVector(trunk_x[net], label_y))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
