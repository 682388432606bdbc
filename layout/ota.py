import os
import re

import pya

NETLIST = "circuits/ota.sp"
OUTPUT = "build/layout/ota.gds"

PITCH = 0.6       # M2 tracks and M3 spines
WIRE = 0.3
UNIT_GAP = 0.3    # keeps the pSD of neighbouring units merged
ROW_GAP = 1.0
WELL_GAP = 3.0
TAP_GAP = 1.0
CAP_GAP = 3.0
RAIL = {"nmos": "vss", "pmos": "vdd"}
# Coupling from the reference plates into the CMFB summing nets shifts the output common mode.
SHIELDED = ("bottom", "cmfb")
TAP = {"nmos": "ptap1", "pmos": "ntap1"}
KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}


# NETLIST
class Device:
    def __init__(self, name, model, nets, values):
        if model not in KIND:
            raise RuntimeError(f"{name}: no layout for model {model}")
        self.name, self.kind, self.nets = name, KIND[model], nets
        self.w, self.l = microns(values["w"]), microns(values["l"])
        self.ng = int(values.get("ng", 1))
        self.finger = round(self.w / self.ng, 6)
        if self.kind in RAIL and (self.finger < 0.3 or abs(self.finger * 100 - round(self.finger * 100)) > 1e-6):
            raise RuntimeError(f"{name}: finger width {self.finger} um is not a multiple of 10 nm of at least 0.3 um")


def microns(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_subckt(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    ports, devices = None, {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, devices
        elif ports is not None and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            devices[words[0]] = Device(words[0], nodes[-1], nodes[:-1], values)
    raise RuntimeError(f"{path}: no complete subcircuit {name}")


ports, devices = read_subckt(NETLIST, "ota")
drawn = {}


# UNITS
class Unit:
    def __init__(self, device, fingers, dummy=False, flip=False):
        self.device, self.fingers, self.dummy, self.flip = device, fingers, dummy, flip
        if not dummy:
            drawn[device.name] = drawn.get(device.name, 0) + fingers


def device(name):
    if name not in devices:
        raise RuntimeError(f"{name} is drawn but not in {NETLIST}")
    return devices[name]


def whole(names, flip=False):
    return [Unit(device(name), device(name).ng, flip=flip) for name in names]


def split(name):
    size = 2 if device(name).ng % 4 == 0 else 1
    return [Unit(device(name), size) for _ in range(device(name).ng // size)]


def ends(units):
    return [Unit(units[0].device, 1, dummy=True)] + units + [Unit(units[-1].device, 1, dummy=True)]


def array(name, middle=()):
    units = split(name)
    half = len(units) // 2
    return ends(units[:half] + whole(middle) + units[half:])


def matched(first, second, middle=()):
    a, b = split(first), split(second)
    if len(a) != len(b) or device(first).finger != device(second).finger:
        raise RuntimeError(f"{first} and {second} differ, they cannot be interleaved")
    order = [a.pop() if k % 4 in (0, 3) else b.pop() for k in range(2 * len(b))]
    half = len(order) // 2
    if middle and sum(unit.device.name == first for unit in order[:half]) * 2 != half:
        raise RuntimeError(f"{first}: an odd unit count leaves no common centroid around {middle}")
    return ends(order[:half] + whole(middle) + order[half:])


def folded(first, second, middles=((), ())):
    # the second row exchanges the devices, so that the centroids meet across and along the rows
    a, b = split(first), split(second)
    pattern = [k % 4 in (0, 3) for k in range(len(b))]
    if len(a) != len(b) or pattern.count(True) * 2 != len(b):
        raise RuntimeError(f"{first} and {second} cannot be folded into two equal rows")
    if sorted((device(name).l, device(name).w) for name in middles[0]) != sorted((device(name).l, device(name).w) for name in middles[1]):
        raise RuntimeError(f"the devices between {first} and {second} differ between the rows")
    upper = [a.pop() if first_device else b.pop() for first_device in pattern]
    lower = [b.pop() if first_device else a.pop() for first_device in pattern]
    half = len(upper) // 2
    return [ends(row[:half] + whole(middle) + row[half:]) for row, middle in zip((upper, lower), middles)]


def mirrored(left, middle, right):
    return whole(left) + whole(middle) + whole(reversed(right), flip=True)


# PLACEMENT, bottom up
rows = [
    whole(["xmnq", "xmnp", "xmnbc", "xmne", "xmrn"])
    + mirrored(["xmboost_input_p", "xmboost_reference_p"], [], ["xmboost_input_n", "xmboost_reference_n"]),
    *folded("xmskp", "xmskn", middles=(["xmboost_tail_p", "xmnb"], ["xmrk", "xmboost_tail_n"])),
    *folded("xmcnp", "xmcnn"),
    matched("xmcpp", "xmcpn", middle=["xmrsc"]),
    matched("xmsp", "xmsn", middle=["xmrs"]),
    matched("xmsfp", "xmsfn", middle=["xmrfs"]),
    matched("xminp", "xminn"),
    array("xmtailc", middle=["xmpbc", "xmpnc", "xmric"]) + whole(["xmpd"]),
    array("xmtail", middle=["xmfollow_source_p", "xmpb", "xmri", "xmpe", "xmpq", "xmpn",
                            "xmfollow_reference_source", "xmfollow_source_n"]),
    mirrored(["xmfollow_p", "xmboost_mirror_p", "xmboost_load_p"], ["xmfollow_reference"],
             ["xmfollow_n", "xmboost_mirror_n", "xmboost_load_n"]),
    mirrored(["xs1", "xs6p", "xs7p"], ["xs5p", "xs10p"], ["xs2", "xs8p", "xs9p"]),
    mirrored(["xs3", "xs6n", "xs7n"], ["xs5n", "xs10n"], ["xs4", "xs8n", "xs9n"]),
]
capacitors = [
    mirrored(["xchighp", "xclowp", "xcsensep"], [], ["xchighn", "xclown", "xcsensen"]),
    mirrored(["xcboost_p"], [], ["xcboost_n"]),
]

expected = {name: device.ng for name, device in devices.items()}
if drawn != expected:
    wrong = sorted(set(drawn.items()) ^ set(expected.items()))
    raise RuntimeError(f"drawn fingers differ from {NETLIST}: {wrong}")


# LAYOUT
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
straps = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: (f"{value:g}u" if key != "ng" else value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"PCell {name} failed for {params}")
    return cell


def place(cell, x, y, width=None):
    if width is None:
        transform = pya.DTrans(pya.DVector(x, y))
    else:
        transform = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return lambda local: x + width - local if width is not None else x + local


def via1(x, y, net):
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square("Via1", x, y, 0.095)
    straps.setdefault((net, y), []).append(x)


def tracks(nets, rail):
    order = []
    for net in dict.fromkeys(nets):
        if net in SHIELDED and order[-1:] != [rail]:
            order.append(rail)
        order.append(net)
        if net in SHIELDED:
            order.append(rail)
    return order


def mos_row(units, bottom):
    kind = units[0].device.kind
    rail = RAIL[kind]
    if any(unit.device.kind != kind or unit.device.nets[3] != rail for unit in units):
        raise RuntimeError(f"row of {units[0].device.name} mixes kinds or has a bulk off {rail}")
    live = [unit for unit in units if not unit.dummy]
    channel = [net for unit in live for net in (unit.device.nets[0], unit.device.nets[2]) if net != rail]
    gates = [unit.device.nets[1] for unit in live]
    # the first track is a rail strap that shields the drains from the gate straps
    order = tracks([rail] + channel, rail)
    track = {net: -0.45 - index * PITCH for index, net in enumerate(order)}
    shields = [-0.45 - index * PITCH for index, net in enumerate(order) if net == rail]
    gate_track = {net: 0.39 + index * PITCH for index, net in enumerate(dict.fromkeys(gates))}
    depth = max([unit.device.finger + 0.18 for unit in units] + [0.15 - y for y in track.values()])
    rail_y = bottom + 0.5
    active_top = bottom + 1 + TAP_GAP + depth
    x = 0
    for unit in units:
        size = unit.device
        cell = pcell(kind, w=size.finger * unit.fingers, l=size.l, ng=unit.fingers)
        active_bottom = active_top - size.finger
        width = cell.dbbox_per_layer(layer["Activ"]).right
        at = place(cell, x, active_bottom, width if unit.flip else None)
        columns = sorted({round(shape.dbox.center().x, 3) for shape in cell.shapes(layer["Cont"]).each()})
        fingers = sorted({(shape.dbox.left, shape.dbox.right) for shape in cell.shapes(layer["GatPoly"]).each()})
        left, right = sorted([at(fingers[0][0]), at(fingers[-1][1])])

        # source and drain columns
        for index, local in enumerate(columns):
            column = at(local)
            net = rail if unit.dummy else size.nets[2 if index % 2 == 0 else 0]
            if net == rail:
                box("Metal1", column - 0.08, rail_y, column + 0.08, active_bottom + 0.1)
                continue
            y = active_top + track[net]
            box("Metal1", column - 0.08, min(y, active_bottom), column + 0.08, active_bottom + 0.1)
            via1(column, y, net)

        # gate bar
        box("GatPoly", left, active_top + 0.18, right, active_top + 0.6)
        for finger in fingers:
            square("Cont", at((finger[0] + finger[1]) / 2), active_top + 0.39, 0.08)
        box("Metal1", left, active_top + 0.26, right, active_top + 0.52)
        if unit.dummy:
            box("Metal1", min(map(at, columns)) - 0.08, active_top - 0.3, max(map(at, columns)) + 0.08, active_top + 0.52)
        else:
            y = active_top + gate_track[size.nets[1]]
            middle = (left + right) / 2
            box("Metal1", middle - 0.105, active_top + 0.26, middle + 0.105, y)
            via1(middle, y, size.nets[1])
        if kind == "pmos":
            box("pSD", x - 0.18, active_bottom - 0.3, x + width + 0.18, active_top + 0.3)
        x += width + UNIT_GAP

    for y in shields:
        straps.setdefault((rail, active_top + y), []).append(x - UNIT_GAP)

    # tie strip under the row
    length = snap(x - UNIT_GAP + 1)
    place(pcell(TAP[kind], w=length, l=1), -0.5, bottom)
    for step in range(int((length - 1) // 4) + 1):
        via1(-0.2 + step * 4, rail_y, rail)
    return active_top + max(gate_track.values()) + 0.15, x


def capacitor_row(units, bottom):
    order = tracks([net for unit in units for net in unit.device.nets], "vss")
    track = {net: bottom + 0.5 + index * PITCH for index, net in enumerate(order)}
    island = bottom + 0.5 + len(order) * PITCH + 1
    plate = island + 0.62 + 0.5 + 0.6
    x = 0
    for unit in units:
        size = unit.device
        place(pcell("cmim", w=size.w, l=size.l), x, plate)
        top_x, bottom_x = x + 0.8, x + size.w - 0.31
        if unit.flip:
            top_x, bottom_x = x + size.w - 0.8, x + 0.31

        # top plate down to an island of Metal5
        box("TopMetal1", top_x - 0.82, island - 0.32, top_x + 0.82, plate + 1)
        square("TopVia1", top_x, island + 0.31, 0.21)
        square("Metal5", top_x, island + 0.31, 0.31)
        box("Metal5", bottom_x - 0.31, island, bottom_x + 0.31, plate)

        # stacks down to the tracks
        for column, net in ((top_x, size.nets[0]), (bottom_x, size.nets[1])):
            square("Via4", column, island + 0.31, 0.095)
            square("Metal4", column, island + 0.31, 0.2)
            square("Via3", column, island + 0.31, 0.095)
            box("Metal3", column - 0.15, track[net] - 0.15, column + 0.15, island + 0.51)
            square("Via2", column, track[net], 0.095)
            straps.setdefault((net, track[net]), []).append(column)
        x += size.w + CAP_GAP
    for index, net in enumerate(order):
        if net == "vss":
            straps.setdefault((net, bottom + 0.5 + index * PITCH), []).append(x - CAP_GAP)
    return plate + max(unit.device.l for unit in units) + 0.6


# ROWS
bottom, well = 0, []
for index, units in enumerate(rows):
    kind = units[0].device.kind
    if index and kind != rows[index - 1][0].device.kind:
        bottom += WELL_GAP
    start = bottom
    bottom, width = mos_row(units, bottom)
    if kind == "pmos":
        well.append((start, bottom, width))
    bottom += ROW_GAP
for units in capacitors:
    bottom = capacitor_row(units, bottom + 1) + ROW_GAP
box("NWell", -1.5, min(well)[0] - 1, max(row[2] for row in well) + 1, max(well)[1] + 1)

# SPINES
# A net with more than one strap, or a port, gets a Metal3 spine in the channel on the left. The
# rails go leftmost, so that their straps cross the vss shields beside the summing nets.
counts = {}
for net, y in straps:
    counts[net] = counts.get(net, 0) + 1
slots = []
for net in dict.fromkeys(net for net, y in sorted(straps, key=lambda key: key[1])):
    if net in RAIL.values() or (counts[net] == 1 and net not in ports):
        continue
    if net in SHIELDED and slots[-1:] != [None]:
        slots.append(None)
    slots.append(net)
    if net in SHIELDED:
        slots.append(None)
slots += ["vdd", "vss"]
spine_x = {net: -2 - index * PITCH for index, net in enumerate(slots) if net}
height = {net: [y for strap, y in straps if strap == net] for net in spine_x}

# vss shields, each as long as the summing spines beside it
for index, net in enumerate(slots):
    if net is None:
        beside = [height[slots[k]] for k in (index - 1, index + 1) if 0 <= k < len(slots) and slots[k] in SHIELDED]
        low, high = min(min(y) for y in beside) - 1, max(max(y) for y in beside) + 1
        x = -2 - index * PITCH
        box("Metal3", x - WIRE / 2, low, x + WIRE / 2, high)
        ties = [y for strap, y in straps if strap == "vss" and low + 0.25 < y < high - 0.25]
        if not ties:
            raise RuntimeError(f"shield at x {x} meets no vss strap")
        for y in ties:
            square("Via2", x, y, 0.095)
for (net, y), columns in straps.items():
    left = spine_x.get(net, min(columns))
    box("Metal2", left - 0.25, y - WIRE / 2, max(columns) + 0.25, y + WIRE / 2)
    if net in spine_x:
        square("Via2", left, y, 0.095)
for net, x in spine_x.items():
    heights = height[net]
    box("Metal3", x - WIRE / 2, min(heights) - 0.25, x + WIRE / 2, max(heights) + 0.25)
    if net in ports:
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, max(heights)))))
unlabelled = set(ports) - set(spine_x)
if unlabelled:
    raise RuntimeError(f"ports with no wire: {sorted(unlabelled)}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
