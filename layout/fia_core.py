# FIA core layout from the kit's PCells, sized from the schematic

import pya

NETLIST = globals().get("netlist", "cells/fia_core.sp")
OUTPUT = globals().get("output", "build/gds/fia_core.gds")
IMAGE = globals().get("image", "")

# floorplan, outer end to axis; a device listed n times is drawn as n equal parallel units
PMOS_HALF = ["tap:VDD", "XMAZ1P", "XMAZ2P", "XMAZ3P", "XMRP", "XMRP", "tap:VDD",
             "XMORPP", "XMORPP", "XMORPP", "XMORPP", "XMORPDP", "XMORPDP", "XMPC1D", "XMPC1",
             "XMPDPP", "tap:VDD", "XMAZP1P", "XMAZP2P", "XMAZPDP",
             "XMP1A", "XMP2A", "XMP2B", "XMP1B", "tap:VDD"]
NMOS_HALF = ["tap:VSS", "XMAZ1N", "XMAZ2N", "XMAZ3N", "XMRN", "XMRN", "tap:VSS",
             "XMORPN", "XMORPDN", "XMNC1D", "XMNC1", "XMPNPN", "tap:VSS",
             "XMAZP1N", "XMAZP2N", "XMAZPDN", "XMN1A", "XMN2A", "XMN2B", "XMN1B", "tap:VSS"]

# shared window drive and precharge gate, past the outer end of the ORST side
PMOS_END = ["XMSD1P", "XMSD2P", "XMSD3P", "XMSD4P", "XMSD5P", "XMSD6P", "XMSD7P", "XMSD8P", "XMPR1P", "XMPR2P", "XMPR3P", "tap:VDD"]
NMOS_END = ["XMSD1N", "XMSD2N", "XMSD3N", "XMSD4N", "XMSD5N", "XMSD6N", "XMSD7N", "XMSD8N", "XMPR1N", "XMPR2N", "XMPR3N", "tap:VSS"]

RESISTOR_HALF = ["XRRP", "XRRN"]
RESERVOIR = [["XCRES1", "XCRES2"], ["XCRES3", "XCRES4"]]
COUPLING = ["XCINP", "XCINN"]
GATE_TRIM = ["XCGBP", "XCGBN"]

# mirroring swaps each device for its twin on the other side; the inverter units run A B B A | B A A B
TWINS = [("XMAZP", "XMAZN"), ("XMORP", "XMORN"), ("XMAZ", "XMOR"), ("XMPC1", "XMPC2"), ("XMNC1", "XMNC2"),
         ("XMPDP", "XMPDN"), ("XMPNP", "XMPNN"),
         ("XMP1A", "XMP2D"), ("XMP1B", "XMP2C"), ("XMP2A", "XMP1D"), ("XMP2B", "XMP1C"),
         ("XMN1A", "XMN2D"), ("XMN1B", "XMN2C"), ("XMN2A", "XMN1D"), ("XMN2B", "XMN1C")]

# channel lanes from the NMOS row up; a net may own several lanes
# The gates get lanes right beside both rows, so their columns stay short. Under the interleaved inverters gp
# lies nearer the NMOS row and gn nearer the PMOS row, and beyond them both gates share a lane, so each gate sees
# the same column lengths next to the same neighbours. The drains and outputs sit in a short middle band between
# supply shields. A shared net with pins in both rows gets a lane on either side of the band, so none of its
# columns runs beside a drain there, and a strap past the row ends joins the two.
LANES = ["gp", "gp gn", "VSS", "rbr", "rb", "VCM", "azi sd1", "pre", "azbi sd2", "sl", "sbl", "ori", "orbi",
         "AZ ORST prx", "azb orb sd4", "sd6", "sd7", "sd8",
         "VSS", "dnp", "dpp", "OUTP OUTN S", "dpn", "dnn", "VDD",
         "sl", "sbl", "azi", "ori", "preb", "azbi", "orbi", "VCM", "rb", "rt", "rtr", "VDD", "gp", "gp gn"]
SIDE_NETS = {"gp", "gn", "dpp", "dnp", "dpn", "dnn"}
SUPPLIES = {"VDD", "VSS"}
WIDE_NETS = {"VDD", "VSS", "rt", "rb", "rtr", "rbr"}
PORTS = ["OUTP", "OUTN", "VCM", "AZ", "ORST", "S", "VDD", "VSS"]

# spacing, um
GAP = 0.8
WELL_GAP = 3.0
TAP = (0.36, 2.0)
NARROW, WIDE, TRACK_SPACE, GATE_SPACE = 0.3, 1.0, 0.3, 0.8
CHANNEL_START = 1.4
CAP_GAP = 3.2
COUPLING_GAP = 8.0
DROP = {"gp": 0.6, "gn": 0.6, "rt": 2.0, "rb": 2.0, "trim": 0.6}
CUT = 0.19

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "Metal3.pin": (30, 2), "Metal5.pin": (67, 2)}


def microns(text):
    scale = {"m": 1e3, "u": 1, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_netlist(path):
    found = {}
    for line in open(path).read().replace("\n+", " ").splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx":
            terminals = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = {"nets": terminals[:-1], "model": terminals[-1], "fingers": int(sizes.get("ng", 1)),
                               "w": microns(sizes["w"]), "l": microns(sizes["l"])}
    return found


def twin(name):
    for left, right in TWINS:
        for this, other in ((left, right), (right, left)):
            if name.startswith(this):
                return other + name[len(this):]
    return name


def mirrored(half):
    """The half, then its twins in reverse; a tap that ends the half is shared on the axis."""
    other = [(twin(name), True) for name in reversed(half)]
    return [(name, False) for name in half] + (other[1:] if half[-1].startswith("tap:") else other)


def size(value):
    return f"{round(value, 3):g}u"


devices = read_netlist(NETLIST)
units = {}
for name, _ in mirrored(PMOS_HALF) + mirrored(NMOS_HALF) + mirrored(RESISTOR_HALF):
    units[name] = units.get(name, 0) + 1
for name in PMOS_END + NMOS_END:
    units[name] = units.get(name, 0) + 1
placed = {name for name in units if not name.startswith("tap:")} | set(sum(RESERVOIR, COUPLING + GATE_TRIM))
if placed != set(devices):
    raise RuntimeError(f"floorplan and {NETLIST} differ: not placed {sorted(set(devices) - placed)}, "
                       f"not in the netlist {sorted(placed - set(devices))}")
# no drawn unit may be wider than the schematic's finger, because the models only scale up to that width
too_wide = [name for name in units if name in devices and units[name] < devices[name]["fingers"]]
if too_wide:
    raise RuntimeError(f"draw at least as many units as fingers for {too_wide}")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("fia_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


# drawing helpers
def pcell(kind, **parameters):
    key = (kind, tuple(sorted(parameters.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", parameters)
    return variants[key]


def place(cell, x, y, flip=False, into=None):
    orientation = pya.DTrans.M90 if flip else pya.DTrans.R0
    (into or top).insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(orientation, x, y)))


def rect(name, x1, y1, x2, y2, into=None):
    (into or top).shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, width=CUT, into=None):
    rect(name, x - width / 2, y - width / 2, x + width / 2, y + width / 2, into)


def cuts(name, x1, y1, x2, y2, width, space, margin, into=None):
    """As many cuts as fit in a box, centred."""
    columns = max(1, int((abs(x2 - x1) - 2 * margin + space) // (width + space)))
    rows = max(1, int((abs(y2 - y1) - 2 * margin + space) // (width + space)))
    for column in range(columns):
        for row in range(rows):
            cut(name, (x1 + x2) / 2 + (column - (columns - 1) / 2) * (width + space),
                (y1 + y2) / 2 + (row - (rows - 1) / 2) * (width + space), width, into)


class Pin:
    def __init__(self, net, x, y, style, width=0.2, source=""):
        self.net, self.x, self.y, self.style, self.width, self.source = net, x, y, style, width, source


pins = []


# device rows
def body(name):
    return name[4:] if name.startswith("tap:") else devices[name]["nets"][3]


def mos_cell(name):
    device = devices[name]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    return pcell(kind, model=device["model"], w=size(device["w"] / units[name]), l=size(device["l"]), ng="1")


def slot_width(name):
    if name.startswith("tap:"):
        return TAP[0]
    return mos_cell(name).dbbox_per_layer(layer["Activ"]).width()


def pin_pad(net, x, edge, direction, into):
    """Via landing on the channel end of a diffusion strip."""
    rect("Metal1", x - 0.15, edge, x + 0.15, edge - direction * 0.32, into)
    pins.append(Pin(net, x, edge - direction * 0.145, "up" if direction > 0 else "down"))


def draw_tap(net, x, edge, direction, into):
    far = edge - direction * TAP[1]
    rect("Activ", x, edge, x + TAP[0], far, into)
    rect("Metal1", x, edge, x + TAP[0], far, into)
    cuts("Cont", x, edge, x + TAP[0], far, 0.16, 0.2, 0.07, into)
    if net == "VSS":
        rect("pSD", x - 0.1, edge + direction * 0.1, x + TAP[0] + 0.1, far - direction * 0.1, into)
    pin_pad(net, x + TAP[0] / 2, edge, direction, into)


def draw_mos(name, x, width, edge, direction, flip, into):
    device = devices[name]
    drain, gate, source = device["nets"][:3]
    w = device["w"] / units[name]
    place(mos_cell(name), x + width if flip else x, edge if direction < 0 else edge - w, flip, into)
    left, right = (drain, source) if flip else (source, drain)
    pin_pad(left, x + 0.15, edge, direction, into)
    pin_pad(right, x + width - 0.15, edge, direction, into)

    # gate contact on the channel side; a short gate is led sideways past the source strip to its own column
    centre, length = x + width / 2, device["l"]
    head = max(length, 0.3)
    side = centre if width / 2 - 0.15 >= 0.6 else x + width + 0.3 if flip else x - 0.3
    rect("GatPoly", centre - length / 2, edge + direction * 0.1, centre + length / 2, edge + direction * 0.3, into)
    rect("GatPoly", centre - head / 2, edge + direction * 0.25, centre + head / 2, edge + direction * 0.55, into)
    rect("Cont", centre - 0.08, edge + direction * 0.32, centre + 0.08, edge + direction * 0.48, into)
    rect("Metal1", min(side - 0.105, centre - 0.15), edge + direction * 0.25,
         max(side + 0.105, centre + 0.15), edge + direction * 0.55, into)
    pins.append(Pin(gate, side, edge + direction * 0.4, "up" if direction > 0 else "down"))


def draw_row(half, end, direction, into):
    """One mirrored row centred on x = 0 with its shared end to the right, its channel-side edge at y = 0;
    direction is +1 when the channel lies above."""
    slots = mirrored(half) + [(name, False) for name in end]
    gaps = [GAP + (WELL_GAP if body(a) != body(b) else 0) for (a, _), (b, _) in zip(slots, slots[1:])] + [0]
    mirror_count = len(mirrored(half))
    x = -(sum(slot_width(name) for name, _ in slots[:mirror_count]) + sum(gaps[:mirror_count - 1])) / 2
    extents, height = [], TAP[1]
    for (name, flip), gap in zip(slots, gaps):
        width = slot_width(name)
        if name.startswith("tap:"):
            draw_tap(name[4:], x, 0, direction, into)
        else:
            draw_mos(name, x, width, 0, direction, flip, into)
            height = max(height, devices[name]["w"] / units[name])
        extents.append((x, x + width, body(name)))
        x += width + gap

    # one n-well for each run of PMOS bodies
    if direction < 0:
        start = 0
        for index in range(1, len(extents) + 1):
            if index == len(extents) or extents[index][2] != extents[start][2]:
                rect("NWell", extents[start][0] - 0.5, -0.31, extents[index - 1][1] + 0.5, height + 0.31, into)
                start = index
    return (extents[0][0], extents[-1][1]), height


nmos_reach, nmos_height = draw_row(NMOS_HALF, NMOS_END, +1, top)
nmos_pins = list(pins)
pmos_row = layout.create_cell("pmos_row")
pmos_reach, pmos_height = draw_row(PMOS_HALF, PMOS_END, -1, pmos_row)
pmos_pins = pins[len(nmos_pins):]


# capacitor drops, clear of the NMOS columns that pass their landing
def free_x(wanted, half_width, taken):
    for step in range(2000):
        for x in (wanted + step * 0.05, wanted - step * 0.05):
            if all(abs(x - other) >= half_width + other_half + 0.35 for other, other_half in taken):
                return x
    raise RuntimeError(f"no room for a drop near x = {wanted}")


def reach(*nets):
    """Centre and half width of the x range that the nets' device pins cover."""
    xs = [pin.x for pin in pins if pin.net in nets]
    return (min(xs) + max(xs)) / 2, (max(xs) - min(xs)) / 2


lanes_of = {}
for index, lane in enumerate(LANES):
    for net in lane.split():
        lanes_of.setdefault(net, []).append(index)
gate_reach = {net: reach(net) for net in ("gp", "gn")}


def targets(pin):
    """Lanes a pin lands on: the nearest of its net's lanes, or all of them where it joins them."""
    own = lanes_of[pin.net]
    if pin.net in gate_reach and pin.style in ("up", "down"):
        centre, half = gate_reach["gn" if pin.net == "gp" else "gp"]
        row = [index for index in own if (index < len(LANES) / 2) == (pin.style == "up")]
        alone = [index for index in row if LANES[index].split() == [pin.net]]
        shared = [index for index in row if index not in alone]
        return alone if alone and abs(pin.x - centre) < half + 0.6 else shared
    nearest = own[:1] if pin.style == "up" else own[-1:]
    if len(own) == 1 or pin.style == "strap" or pin.source in ("coupling", "trim"):
        return own
    if pin.net in SUPPLIES:
        return own if abs(pin.x) < 0.5 else nearest
    return nearest


coupling_size = devices[COUPLING[0]]["w"]
trim_size = devices[GATE_TRIM[0]]["w"]
reservoir_size = devices[RESERVOIR[0][0]]["w"]

# A gate drop stays out of the other gate's lane span, so neither drop crosses the other side's lane, and the
# reservoir's drops pass outside both spans.
gn_centre, gn_half = reach("gn")
gates_centre, gates_half = reach("gp", "gn")
drops = (("gp", "coupling", min(-COUPLING_GAP / 2 - coupling_size / 2, gn_centre - gn_half - 2), [(gn_centre, gn_half)]),
         ("rt", "reservoir", gates_centre - gates_half - 3, [(gates_centre, gates_half)]),
         ("rb", "reservoir", gates_centre - gates_half - 7, [(gates_centre, gates_half)]),
         ("rb", "trim", 0, [(gn_centre, gn_half)]))
drop_pins = []
for net, source, wanted, keep_out in drops:
    other = net.replace("gp", "gn")
    width = DROP[source if source in DROP else net]
    if source == "trim":
        # The trim capacitor's rb drop rises beside the gate's exit, lands on an inverter source column and goes
        # on to the upper rb lane, so it also joins the two rb lanes and the lower one stays short.
        gate_drop = drop_pins[0].x
        keep_out = keep_out + [(gate_drop, 1.12)]
        wanted = min((pin.x for pin in nmos_pins if pin.net == net and abs(pin.x - gate_drop) < trim_size / 2),
                     key=lambda x: abs(x - gate_drop - 2.0), default=gate_drop - trim_size / 2 - 1.0 - width)
    taken = list(keep_out)
    for this, sign in ((net, 1), (other, -1)):
        lowest = min(targets(Pin(this, 0, 0, "drop", width, source)))
        taken += [(sign * pin.x, 0.1) for pin in nmos_pins if max(targets(pin)) >= lowest and pin.net != this]
    x = free_x(wanted, width / 2, taken + [(pin.x, pin.width / 2) for pin in drop_pins])
    drop_pins += [Pin(net, x, 0, "drop", width, source), Pin(other, -x, 0, "drop", width, source)]

# straps past the row ends join the lanes of every split net that no drop joins, on the end nearer its drivers
row_ends = (min(nmos_reach[0], pmos_reach[0]), max(nmos_reach[1], pmos_reach[1]))
joined = SUPPLIES | {pin.net for pin in drop_pins if pin.source in ("coupling", "trim")}
strap_pins, strap_count = [], [0, 0]
for net in sorted(lanes_of):
    if len(lanes_of[net]) > 1 and net not in joined:
        end = int(sum(pin.x for pin in pins if pin.net == net) > 0)
        x = row_ends[end] + (1.0 + 0.6 * strap_count[end]) * (1 if end else -1)
        strap_pins.append(Pin(net, x, 0, "strap"))
        strap_count[end] += 1

# resistors stand on end beside the channel, each split into a unit at either end
resistors = []
left = row_ends[0] - 1.8 - 0.6 * strap_count[0]
right = row_ends[1] + 1.8 + 0.6 * strap_count[1]
for name in RESISTOR_HALF:
    w = devices[name]["w"] / units[name]
    resistors += [(name, left - w, False), (twin(name), right, True)]
    left, right = left - w - 2.0, right + w + 2.0
resistor_pins = []
for name, x, flip in resistors:
    w = devices[name]["w"] / units[name]
    low, high = devices[name]["nets"][:2]
    left, right = x + 0.145, x + w - 0.145
    resistor_pins += [Pin(low, right if flip else left, 0, "side"), Pin(high, left if flip else right, 0, "side")]


# channel tracks
spans = {}
for pin in pins + resistor_pins + drop_pins + strap_pins:
    for index in targets(pin):
        left, right = spans.get((index, pin.net), (pin.x, pin.x))
        spans[index, pin.net] = (min(left, pin.x - pin.width / 2 - 0.1), max(right, pin.x + pin.width / 2 + 0.1))

# the shields span the band and hang on the taps at the axis
shields = {(index, "VSS") for index in lanes_of["VSS"][1:]} | {(index, "VDD") for index in lanes_of["VDD"][:-1]}
band = (min(spans[key][0] for key in spans if key[1] in SIDE_NETS) - 0.5,
        max(spans[key][1] for key in spans if key[1] in SIDE_NETS) + 0.5)
for key in shields:
    spans[key] = band

# shared lanes cover both sides alike, so every column of one side crosses the lanes its twin crosses
core = max(abs(pin.x) for pin in pins if pin.net in SIDE_NETS | {"OUTP", "OUTN"}) + 0.5
for key, (left, right) in spans.items():
    if key[1] not in SIDE_NETS | {"OUTP", "OUTN"} and key not in shields and left < core and right > -core:
        spans[key] = (min(left, -min(right, core)), max(right, -max(left, -core)))
assert sorted(spans) == sorted((index, net) for index, lane in enumerate(LANES) for net in lane.split()), \
    f"lanes without pins: {sorted(set((i, n) for i, lane in enumerate(LANES) for n in lane.split()) - set(spans))}"

tracks, y = {}, CHANNEL_START
for index, lane in enumerate(LANES):
    nets = lane.split()
    # the lower rb lane feeds only the inverters; the refill current runs on the upper one
    wide = nets[0] in WIDE_NETS and (index, nets[0]) not in shields and (index, nets[0]) != (lanes_of["rb"][0], "rb")
    width = WIDE if wide else NARROW
    assert all(spans[index, a][1] + 0.6 < spans[index, b][0] for a, b in zip(nets, nets[1:])), f"{lane} overlap"
    space = GATE_SPACE if nets[0] in ("gp", "gn") else TRACK_SPACE
    y += space - TRACK_SPACE if y > CHANNEL_START else 0
    for net in nets:
        tracks[index, net] = (y + width / 2, width)
        rect("Metal3", spans[index, net][0], y, spans[index, net][1], y + width)
    y += width + space
channel_top = y


# PMOS row over the channel
pmos_edge = channel_top + 0.6
top.insert(pya.DCellInstArray(pmos_row.cell_index(), pya.DTrans(0, pmos_edge)))
for instance in list(top.each_inst()):
    if instance.cell_index == pmos_row.cell_index():
        instance.flatten(1)
layout.delete_cell(pmos_row.cell_index())
for pin in pmos_pins:
    pin.y += pmos_edge

# resistors centred on the rows and channel
for index, (name, x, flip) in enumerate(resistors):
    w, l = devices[name]["w"] / units[name], devices[name]["l"]
    bottom = (pmos_edge + pmos_height - nmos_height - l) / 2
    place(pcell("rsil", w=size(w), l=size(l)), x + w if flip else x, bottom, flip)
    for pin, y in zip(resistor_pins[2 * index:2 * index + 2], (bottom - 0.2, bottom + l + 0.2)):
        pin.y = y
        rect("Metal1", pin.x - 0.145, y - 0.13, pin.x + 0.145, y + 0.13)


# capacitors: reservoir array above, coupling pair below, both in the same orientation
def mim(name, x, y):
    place(pcell("cmim", w=size(devices[name]["w"]), l=size(devices[name]["l"])), x, y)


def top_plate_exit(x, plate_edge, direction, width):
    """TopMetal1 strap from a top plate across the Metal5 ring to a TopVia1 island; returns the island's far edge."""
    near = plate_edge + direction * 1.6
    far = near + direction * 1.64
    rect("TopMetal1", x - width / 2, plate_edge - direction * 2.0, x + width / 2, far)
    rect("Metal5", x - width / 2, near, x + width / 2, far)
    cuts("TopVia1", x - width / 2, near, x + width / 2, far, 0.42, 0.42, 0.42)
    return far


reservoir_bottom = pmos_edge + pmos_height + 4.0
for row, names in enumerate(RESERVOIR):
    for column, name in enumerate(names):
        mim(name, (column - 1) * (reservoir_size + CAP_GAP) + CAP_GAP / 2,
            reservoir_bottom + row * (reservoir_size + CAP_GAP))
reservoir_top = reservoir_bottom + 2 * reservoir_size + CAP_GAP
reservoir_half = reservoir_size + CAP_GAP / 2
rect("Metal5", -CAP_GAP / 2, reservoir_bottom - 0.6, CAP_GAP / 2, reservoir_top + 0.6)
rect("Metal5", -reservoir_half - 0.6, reservoir_bottom + reservoir_size,
     reservoir_half + 0.6, reservoir_bottom + reservoir_size + CAP_GAP)
for middle in (reservoir_bottom + reservoir_size / 2, reservoir_top - reservoir_size / 2):
    rect("TopMetal1", -CAP_GAP / 2 - 3, middle - 2, CAP_GAP / 2 + 3, middle + 2)
for middle in (-reservoir_half / 2 - CAP_GAP / 4, reservoir_half / 2 + CAP_GAP / 4):
    rect("TopMetal1", middle - 2, reservoir_bottom + reservoir_size - 3,
         middle + 2, reservoir_bottom + reservoir_size + CAP_GAP + 3)

# Each trim capacitor sits on its gate's drop, between the coupling capacitor and the NMOS row, so it adds no
# wire to the gate. Its rb drop leaves the bottom plate upwards, or sideways on Metal5 where it had to move out.
trim_top = -nmos_height - 4.0
trim_bottom = trim_top - trim_size
coupling_top = trim_bottom - 3.0
for index, name in enumerate(COUPLING):
    mim(name, COUPLING_GAP / 2 if index else -COUPLING_GAP / 2 - coupling_size, coupling_top - devices[name]["l"])
trim_x = {pin.net: pin.x for pin in drop_pins if pin.source == "coupling"}
for name in GATE_TRIM:
    gate, plate = devices[name]["nets"][:2]
    x = trim_x[gate]
    mim(name, x - trim_size / 2, trim_bottom)
    rect("TopMetal1", x - 0.82, coupling_top - 2.0, x + 0.82, trim_bottom + 2.0)
    for pin in drop_pins:
        if pin.source == "trim" and pin.net == plate and (pin.x < 0) == (x < 0):
            if abs(pin.x - x) < trim_size / 2 - pin.width / 2:
                pin.y = trim_top - 0.5
            else:
                pin.y = trim_bottom + trim_size / 2
                rect("Metal5", pin.x, pin.y - 0.5, x, pin.y + 0.5)
for pin in drop_pins:
    if pin.source == "coupling":
        pin.y = top_plate_exit(pin.x, trim_top, +1, 1.64)
    elif pin.source == "reservoir" and pin.net == "rt":
        pin.y = top_plate_exit(pin.x, reservoir_bottom, -1, pin.width)
    elif pin.source == "reservoir":
        pin.y = reservoir_bottom - 0.1


# wiring from pins to tracks
# PMOS pins drop to their lanes on Metal2 and NMOS pins rise on Metal4, so a column used by one row never blocks
# the other, and lanes on Metal3 cross both freely.
def landing(middle, width):
    return [middle] if width < WIDE else [middle - 0.205, middle + 0.205]


def connect(pin):
    lanes = [tracks[index, pin.net] for index in targets(pin)]
    if pin.style == "drop":
        left, right = pin.x - pin.width / 2, pin.x + pin.width / 2
        far = max(lanes) if pin.y < lanes[0][0] else min(lanes)
        rect("Metal5", left, pin.y, right, far[0] + (far[1] / 2 if pin.y < far[0] else -far[1] / 2))
        for index in targets(pin):
            middle, width = tracks[index, pin.net]
            # where the pad lands on a column of its own net, the column's Via3 already joins the lane
            joined = [other.x for other in pins if other.net == pin.net and other.style == "up"
                      and index in targets(other) and abs(other.x - pin.x) < pin.width / 2 + 0.45]
            rect("Metal4", min([left] + [x - 0.1 for x in joined]), middle - width / 2,
                 max([right] + [x + 0.1 for x in joined]), middle + width / 2)
            for name in ("Via4",) if joined else ("Via3", "Via4"):
                cuts(name, left, middle - width / 2, right, middle + width / 2, CUT, 0.22, 0.06)
        return
    landings = sum((landing(*lane) for lane in lanes), [])
    if pin.style == "strap":
        rect("Metal4", pin.x - 0.1, min(landings) - 0.145, pin.x + 0.1, max(landings) + 0.145)
        for y in landings:
            cut("Via3", pin.x, y)
        return
    cut("Via1", pin.x, pin.y)
    if pin.style == "up":
        for name, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
            rect(name, pin.x - 0.1, pin.y - 0.145, pin.x + 0.1, pin.y + 0.575)
            cut(via, pin.x, pin.y)
        wire, via = "Metal4", "Via3"
    else:
        wire, via = "Metal2", "Via2"
    ends = landings + [pin.y]
    rect(wire, pin.x - 0.1, min(ends) - 0.145, pin.x + 0.1, max(ends) + 0.145)
    for y in landings:
        cut(via, pin.x, y)


for pin in pins + resistor_pins + drop_pins + strap_pins:
    connect(pin)

# ports, each on the longest lane of its net
for net in PORTS:
    index = max(lanes_of[net], key=lambda index: spans[index, net][1] - spans[index, net][0])
    middle, width = tracks[index, net]
    left = spans[index, net][0]
    rect("Metal3.pin", left, middle - width / 2, left + 1.0, middle + width / 2)
    top.shapes(layer["Metal3.pin"]).insert(pya.DText(net, left + 0.5, middle))
for net, x, name in (("XP", -COUPLING_GAP / 2 - coupling_size - 0.3, COUPLING[0]),
                     ("XN", COUPLING_GAP / 2 + coupling_size + 0.3, COUPLING[1])):
    y = coupling_top - devices[name]["l"] / 2
    rect("Metal5.pin", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    top.shapes(layer["Metal5.pin"]).insert(pya.DText(net, x, y))

layout.write(OUTPUT)
box = top.dbbox()
print(f"fia_core: {box.width():.1f} um x {box.height():.1f} um, {len(pins)} device pins, {len(tracks)} tracks")

# picture for the datasheet, drawing layers only
if IMAGE:
    shown = {LAYERS[name] for name in ("Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                       "TopMetal1")} | {(36, 0), (128, 0)}
    view = pya.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(layout.technology().eff_layer_properties_file())
    view.set_config("background-color", "#ffffff")
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(node, properties)
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(IMAGE, 640, 960)
