# Fulrest feedback network layout

import os

import pya

NETLIST = "netlist/fulrest_fbnet.spice"
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell")
OUTPUT = "build/layout/fulrest_fbnet.gds"

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "SalBlock": (28, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal4": (50, 0),
          "MIM": (36, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopMetal1": (126, 0), "Boundary": (189, 4)}
PITCH = 1.0
DUMMIES = 2
LEVEL = 0.6
GRID = 0.005

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("fulrest_fbnet")
variants = {}


def snap(value):
    return round(value / GRID) * GRID


def read_spice(path):
    ports, devices = {}, {}
    for line in open(path).read().replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
        elif words and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], dict(word.split("=") for word in words if "=" in word))
    return ports, devices


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(name, left, bottom, right, top_edge):
    top.shapes(layer(name)).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top_edge)))


def hwire(name, left, right, y, width=0.2):
    rect(name, min(left, right), y - width / 2, max(left, right), y + width / 2)


def vwire(name, x, bottom, top_edge, width=0.2):
    rect(name, x - width / 2, min(bottom, top_edge), x + width / 2, max(bottom, top_edge))


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, turned=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(1 if turned else 0, False, snap(x), snap(y))))
    return pya.DVector(snap(x), snap(y))


def via(x, y, bottom, top_layer, cuts=1, turned=False):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=cuts, vn_rows=cuts), x, y, turned)


def boxes(cell, name, origin=pya.DVector()):
    region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).moved(origin) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def extent(cell, name, origin=pya.DVector()):
    return pya.Region(cell.begin_shapes_rec(layer(name))).bbox().to_dtype(layout.dbu).moved(origin)


def assign_levels(spans, first=()):
    """Give each net the lowest level where its span keeps clear of every other span."""
    taken, levels = [], {}
    for net in sorted(spans, key=lambda net: (net not in first, spans[net][0])):
        left, right = spans[net]
        level = next((n for n, used in enumerate(taken) if all(right + LEVEL < a or left - LEVEL > b for a, b in used)), len(taken))
        if level == len(taken):
            taken.append([])
        taken[level].append((left, right))
        levels[net] = level
    return levels


# Read the schematic and the kit cells
subckts, devices = read_spice(NETLIST)
block_ports = subckts["fulrest_fbnet"]
cell_ports = read_spice(f"{STDCELLS}/spice/sg13g2_stdcell.spice")[0]
kit = pya.Layout()
kit.read(f"{STDCELLS}/gds/sg13g2_stdcell.gds")

# Follow the ladder from IN to OUT
resistors = {name: nets for name, (nets, model, _) in devices.items() if model == "rhigh"}
ladder, nodes = [], ["IN"]
while nodes[-1] != "OUT":
    name = next(name for name, nets in resistors.items() if name not in ladder and nodes[-1] in nets[:2])
    ladder.append(name)
    nodes.append(next(net for net in resistors[name][:2] if net != nodes[-1]))

# Group the transistors: reset switch first, then one bypass gate a section
# A charge dummy (XTDA3 or XTDB3, drain on source) joins the gate of its own number (XTN3).
switches, bypasses, dummies = [], {}, []
for name, (nets, model, _) in devices.items():
    if model in MOS and nets[0] == nets[2] and nets[0] in nodes:
        dummies.append(name)
    elif model in MOS and nets[0] in nodes and nets[2] in nodes:
        bypasses.setdefault(tuple(sorted((nets[0], nets[2]), key=nodes.index)), []).append(name)
    elif model in MOS:
        switches.insert(0, [name])
for name in dummies:
    group = next(group for group in bypasses.values() if f"XTN{name[4:]}" in group)
    group.insert(0 if name.startswith("XTDA") else len(group), name)
row = switches + [bypasses[key] for key in sorted(bypasses, key=lambda key: nodes.index(key[0]))]

# Draw the strips
# The implants and blocks are drawn again as one piece, because the gaps between units would break the EXTBlock and SalBlock rules.
unit = pcell("rhigh", w=devices[ladder[0]][2]["w"], l=devices[ladder[0]][2]["l"], b=0)
pads = boxes(unit, "Metal1")
strips = len(ladder) + 2 * DUMMIES
for strip in range(strips):
    place(unit, strip * PITCH, 0)
for name in ("EXTBlock", "pSD", "nSD", "SalBlock"):
    area = extent(unit, name)
    rect(name, area.left, area.bottom, area.right + (strips - 1) * PITCH, area.top)


def pad(strip, end):
    return pads[end].moved(pya.DVector(strip * PITCH, 0))


# Join the units in ladder order
node_at = {}
for index, node in enumerate(nodes):
    strip = DUMMIES + min(index, len(ladder) - 1)
    left, right = pad(strip - (0 < index < len(ladder)), index % 2), pad(strip, index % 2)
    rect("Metal1", left.left, left.bottom, right.right, right.top)
    node_at[node] = pya.DPoint(snap(left.center().x + (right.center().x - left.center().x) / 2), snap(left.center().y))

# Tie the dummies to a substrate rail under the ladder
rail_y = pads[0].bottom - 1.1
for first in (0, strips - DUMMIES):
    rect("Metal1", pad(first, 0).left, rail_y, pad(first + DUMMIES - 1, 1).right, pad(first, 1).top)
rail_left, rail_right = -11.5, strips * PITCH + 1
place(pcell("ptap1", w=f"{rail_right - rail_left:.2f}u", l="0.6u"), rail_left, rail_y - 0.3)
hwire("Metal1", rail_left + 0.1, rail_right - 0.1, rail_y, 0.5)
label("Metal1", "VSS", rail_right - 1, rail_y)

# Set out the transistor row, each bypass gate from the start of its section
# The wells are tied by a plain contact stack, because the kit's ntap1 adds a buried layer that leaves NBL.a slivers beside the one generated in a wide well.
well_tap = pcell("via_stack", b_layer="Activ", t_layer="Metal1", vn_columns=2, vn_rows=2)
tap_size = extent(well_tap, "Activ").width()
placed, taps, cursor = {}, {}, -11.0
for group in row:
    ends = devices[group[0]][0][::2]
    if set(ends) <= set(nodes):
        cursor = max(cursor, min(node_at[net].x for net in ends) + 0.5)
    for name in group:
        nets, model, sizes = devices[name]
        cell = pcell(MOS[model], w=sizes["w"], l=sizes["l"], ng=1)
        active, well = extent(cell, "Activ"), extent(cell, "NWell")
        if not well.empty():
            cursor += active.left - well.left + 0.7
        placed[name] = [cell, snap(cursor - active.left), active]
        cursor += active.width() + (0.8 if well.empty() else active.left - well.left + 0.3)
        if not well.empty():
            taps[name] = snap(cursor + tap_size / 2)
            cursor += tap_size + 0.31 + 0.7

# Place the capacitors beside the IN end, top plates on IN
out_line = -1.5
caps = {nets[1]: pcell("cmim", w=sizes["w"], l=sizes["l"]) for nets, model, sizes in devices.values() if model == "cap_cmim"}
feedback, injection = caps["OUT"], caps["TEST"]
mim = extent(feedback, "MIM")
origin = place(feedback, out_line - 1.2 - mim.right, 1.0)
plate, bottom = extent(feedback, "TopMetal1", origin), extent(feedback, "Metal5", origin)
in_stack = snap(plate.right - 0.9)
mim = extent(injection, "MIM")
small = place(injection, in_stack - 3.0 - mim.right, -0.7 - mim.top)
small_plate, small_bottom = extent(injection, "TopMetal1", small), extent(injection, "Metal5", small)

# Collect the source and drain connections
points = {}
for name, (cell, x, _) in placed.items():
    strips_m1 = boxes(cell, "Metal1", pya.DVector(x, 0))
    for strip, net in zip((strips_m1[0], strips_m1[-1]), devices[name][0][::2]):
        points.setdefault(net, []).append(("device", strip.center().x, strip, name))
for name, x in taps.items():
    if devices[name][0][3] != "VDD":
        points.setdefault(devices[name][0][3], []).append(("tap", x, None, name))
for net in points:
    if net in node_at and net != "OUT":
        points[net].append(("node", node_at[net].x, None, None))
points["IN"].append(("stack", in_stack, None, None))
points["OUT"].append(("line", out_line, None, None))
points["VREF"].append(("port", min(point[1] for point in points["VREF"]) - 1.0, None, None))
spans = {net: (min(point[1] for point in found), max(point[1] for point in found)) for net, found in points.items()}
bars = assign_levels(spans, first=("IN",))
bar_top = pads[0].bottom - 2.1
device_top = snap(bar_top - LEVEL * max(bars.values()) - 0.7)

# Place the transistors under the lowest bar
lowest = device_top
for name, entry in placed.items():
    cell, x, active = entry
    entry.append(snap(device_top - active.top))
    place(cell, x, entry[3])
    lowest = min(lowest, entry[3] + active.bottom)
gate_y = snap(lowest - 0.65)
vdd_y = snap(gate_y - 1.2)

# Draw the bars and their vias
for net, found in points.items():
    y = bar_top - LEVEL * bars[net]
    hwire("Metal2", spans[net][0] - 0.145, spans[net][1] + 0.145, y)
    for kind, x, strip, name in found:
        if kind == "device":
            rect("Metal1", strip.left, placed[name][3] + strip.top - 0.1, strip.right, y + 0.1)
            via(x, y, "Metal1", "Metal2")
        elif kind == "node":
            start = node_at[net]
            via(start.x, start.y, "Metal1", "Metal3", cuts=2)
            vwire("Metal3", x, start.y, y)
            via(x, y, "Metal2", "Metal3")
        elif kind == "line":
            via(x, y, "Metal2", "Metal3")
        elif kind == "tap":
            via(x, y, "Metal1", "Metal2")
        elif kind == "port":
            label("Metal2", net, x, y)
label("Metal2", "IN", spans["IN"][1], bar_top)

# Tie each PMOS well to its bulk net and join the thick oxide of each pair
for group in row:
    for name in group:
        cell, x, active, y = placed[name]
        if name in taps:
            well = extent(cell, "NWell", pya.DVector(x, y))
            at = place(well_tap, taps[name], y + active.bottom + tap_size / 2)
            rect("NWell", well.left, well.bottom, at.x + tap_size / 2 + 0.31, max(well.top, at.y + tap_size / 2 + 0.31))
            bulk = devices[name][0][3]
            if bulk == "VDD":
                vwire("Metal1", at.x, at.y, vdd_y, 0.5)
            else:
                vwire("Metal1", at.x, at.y, bar_top - LEVEL * bars[bulk])
    oxides = [extent(placed[name][0], "ThickGateOx", pya.DVector(placed[name][1], placed[name][3])) for name in group]
    oxides = [box for box in oxides if not box.empty()]
    if len(oxides) > 1:
        rect("ThickGateOx", min(box.left for box in oxides), min(box.bottom for box in oxides),
             max(box.right for box in oxides), max(box.top for box in oxides))
row_right = -12.5
hwire("Metal1", row_right, cursor, vdd_y, 0.5)
label("Metal1", "VDD", cursor - 1, vdd_y)

# Contact the gates
lower = {}
for name, (cell, x, active, y) in placed.items():
    poly = extent(cell, "GatPoly", pya.DVector(x, y))
    rect("GatPoly", poly.left, gate_y, poly.right, poly.bottom + 0.01)
    via(poly.center().x, gate_y, "GatPoly", "Metal2", cuts=2)
    lower.setdefault(devices[name][0][1], []).append((poly.center().x, gate_y, False))

# Abut the drivers in one row and find their pins
drivers = [name for name, (_, model, _) in devices.items() if model in cell_ports]
kit_copies = {}
for model in dict.fromkeys(devices[name][1] for name in drivers):
    kit_copies[model] = layout.create_cell(model)
    kit_copies[model].copy_tree(kit.cell(model))
width = sum(extent(kit_copies[devices[name][1]], "Boundary").width() for name in drivers)
stubs, cells, x = {}, {}, row_right - width
for name in drivers:
    nets, model, _ = devices[name]
    cell = kit_copies[model]
    pins = {text.text.string: text.text.trans.disp for text in kit.cell(model).shapes(kit.layer(8, 25)).each() if text.is_text()}
    for pin, net in zip(cell_ports[model], nets):
        if pin in pins and net not in ("VDD", "VSS"):
            at = (snap(x + pins[pin].x * kit.dbu), pins[pin].y * kit.dbu, True)
            if sum(net in nets for nets, _, _ in devices.values()) > 1 or net in lower:
                lower.setdefault(net, []).append(at)
            if net in block_ports:
                stubs[net] = at
    cells[name] = (cell, x)
    x += extent(cell, "Boundary").width()

# Route the gate nets in tracks between the VDD rail and the drivers
spans = {net: (min(p[0] for p in found), max(p[0] for p in found)) for net, found in lower.items() if len(found) > 1}
tracks = assign_levels(spans)
track_top = vdd_y - 0.9
row_top = snap(track_top - LEVEL * max(tracks.values()) - 0.8)
row_bottom = row_top - extent(kit_copies[devices[drivers[0]][1]], "Boundary").height()
for name in drivers:
    place(cells[name][0], cells[name][1], row_bottom)
for net, level in tracks.items():
    y = track_top - LEVEL * level
    hwire("Metal3", spans[net][0] - 0.145, spans[net][1] + 0.145, y)
    for x, start, on_pin in lower[net]:
        if on_pin:
            start += row_bottom
            via(x, start, "Metal1", "Metal2", turned=True)
        vwire("Metal2", x, start, y)
        via(x, y, "Metal2", "Metal3", turned=True)
for net, (x, pin_y, _) in stubs.items():
    if net not in tracks:
        via(x, row_bottom + pin_y, "Metal1", "Metal2", turned=True)
    vwire("Metal2", x, row_bottom + pin_y, row_bottom - 1.0)
    label("Metal2", net, x, row_bottom - 0.9)

# Join the driver rails to the VDD rail and the substrate rail
rect("Metal1", row_right - 0.1, row_top - 0.22, row_right + 0.5, row_top + 0.22)
vwire("Metal1", row_right + 0.25, row_top, vdd_y, 0.5)
rect("Metal1", row_right - 0.1, row_bottom - 0.22, -0.4, row_bottom + 0.22)
for y in (row_bottom, rail_y):
    via(-0.7, y, "Metal1", "Metal4", cuts=2)
vwire("Metal4", -0.7, row_bottom, rail_y, 0.5)

# Join the top plates to the IN bar
stack_y = bar_top + 0.3
via(in_stack, stack_y, "Metal2", "TopMetal1", cuts=2)
rect("TopMetal1", in_stack - 0.82, stack_y - 0.82, in_stack + 0.82, plate.bottom + 0.5)
rect("TopMetal1", small_plate.right - 0.5, small_plate.top - 1.64, in_stack, small_plate.top)

# Bring OUT from the top of the ladder to the bottom plate and the OUT bar
end = node_at["OUT"]
out_y = pads[1].top + 0.9
vwire("Metal1", end.x, end.y, out_y + 0.3, pads[1].width())
via(end.x, out_y, "Metal1", "Metal3", cuts=2)
hwire("Metal3", out_line - 0.1, end.x, out_y)
vwire("Metal3", out_line, out_y, bar_top - LEVEL * bars["OUT"])
via(out_line, bottom.center().y, "Metal3", "Metal5", cuts=2)
rect("Metal5", bottom.right - 0.1, bottom.center().y - 0.5, out_line + 0.35, bottom.center().y + 0.5)
label("Metal3", "OUT", end.x - 2, out_y)

# Tab the injection capacitor's bottom plate for TEST
rect("Metal5", small_bottom.left - 1.6, small_bottom.center().y - 0.5, small_bottom.left + 0.1, small_bottom.center().y + 0.5)
label("Metal5", "TEST", small_bottom.left - 1.0, small_bottom.center().y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"fulrest_fbnet: {len(ladder)} units, {len(placed)} transistors, {len(drivers)} drivers, "
      f"{box.width():.2f} x {box.height():.2f} um, written to {OUTPUT}")
