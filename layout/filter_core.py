# Layout of filter_core on SG13G2, drawn with klayout.db and the kit's PCells
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/filter_core.py -rd output=build/layout
#
# The devices come from the schematic, one PCell each, in rows of like devices. Below each row runs
# a channel with one Metal3 track for each net of that row, and every terminal drops straight onto
# its track on Metal2. Nets that leave a row climb a Metal4 spine of their own near their terminals.

import os
import sys

import klayout.db as db

# KLayout's autorun registers the kit's PCells; plain Python must import them.
if db.Library.library_by_name("SG13_dev") is None:
    KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

UM = 1000
GRID = 0.005

# layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_LABEL = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_LABEL = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_LABEL = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# via rules (size, space, enclosure by the metal below and above)
TOPVIA1_RULE = (0.42, 0.42, 0.10, 0.42)
TOPVIA2_RULE = (0.90, 1.06, 0.50, 0.50)
VIA4_RULE = (0.19, 0.22, 0.05, 0.05)

# routing
WIRE = 0.2
VIA = 0.19
TRACK_PITCH = 0.6
SPINE_PITCH = 1.0
ROW_WIDTH = 330.0
ROW_GAP = 1.5

# R_LP's two sides, drawn next to each other
MATCHED_RESISTORS = ["xrlp", "xrln"]

# MIM array
MIM_SIDE = 31.6
MIM_PITCH = 34.0
ROWS = COLUMNS = 8
MIM_TRACK = 4.0
MIM_TRACK_PITCH = MIM_SIDE / 4
BUS_WIDTH = 6.0
BUS_SPACE = 3.0
RING_WIDTH = 4.0
STRAP_WIDTH = 2.0

# Rows 0 to 3 hold one Latin square in each quadrant, so every row and column carries every node twice.
# Rows 4 to 7 are rows 3 to 0 turned by 180 degrees, which puts every centroid on the array's centre.
# The p and n units of one integrator always sit side by side.
UPPER_HALF = [
    "ABCDCDAB",
    "CDABABCD",
    "BADCDCBA",
    "DCBABADC",
]
NODES = {"A": "x1p", "B": "x1n", "C": "x2p", "D": "x2n"}

# track order in every row, bottom to top, and bus order from the array outwards
TRACK_ORDER = ["x2p", "x1p", "x1n", "x2n"]
BUS_ORDER = ["x1p", "x1n", "x2p", "x2n"]


def box(left, bottom, right, top):
    return db.Box(round(left * UM), round(bottom * UM), round(right * UM), round(top * UM))


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(box(left, bottom, right, top))


def via_array(cell, layer, rule, left, bottom, right, top):
    """Fill the overlap of two metals with as many vias as fit, centred."""
    size, space, below, above = rule
    margin = max(below, above)
    pitch = size + space
    count_x = int((right - left - 2 * margin + space) / pitch + 1e-6)
    count_y = int((top - bottom - 2 * margin + space) / pitch + 1e-6)
    assert count_x > 0 and count_y > 0, (left, bottom, right, top)
    first_x = snap((left + right - (count_x * pitch - space)) / 2)
    first_y = snap((bottom + top - (count_y * pitch - space)) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = first_x + i * pitch
            y = first_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def pin(cell, layers, name, left, bottom, right, top):
    pin_layer, label_layer = layers
    rect(cell, pin_layer, left, bottom, right, top)
    text = db.Text(name, db.Trans(round((left + right) / 2 * UM), round((bottom + top) / 2 * UM)))
    cell.shapes(cell.layout().layer(*label_layer)).insert(text)


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------- schematic

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix, as a float."""
    text = text.strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    return float(text)


def resolve(text, scope):
    """A parameter value: a number, or {name} of a subcircuit parameter."""
    text = text.strip("'\"")
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in scope:
            raise ValueError(f"parameter {name} is not defined")
        return scope[name]
    return number(text)


def read_subckts(path, subckts=None):
    """Subcircuits of a SPICE file and its includes, as (ports, defaults, element lines)."""
    subckts = {} if subckts is None else subckts
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1].strip("'\"")), subckts)
        elif keyword == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = {key: number(value) for key, value in (word.split("=", 1) for word in words[2:] if "=" in word)}
            subckts[current] = (ports, defaults, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subckts[current][2].append(words)
    return subckts


def flatten(subckts, name, prefix="", nets=None, devices=None, scope=None):
    """Kit devices of a subcircuit, with hierarchical names and nets joined by '/', their sizes in
    metres, and each m copy as a device of its own."""
    ports, defaults, body = subckts[name]
    nets = {port: port for port in ports} if nets is None else nets
    devices = [] if devices is None else devices
    scope = dict(defaults, **(scope or {}))
    for words in body:
        if words[0][0] not in "xX":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): resolve(value, scope) for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        model = positional[-1]
        local = [nets.get(net, prefix + net) for net in positional[:-1]]
        if model in subckts:
            child = dict(zip(subckts[model][0], local))
            flatten(subckts, model, prefix + words[0].lower() + "/", child, devices, params)
        else:
            copies = int(round(params.pop("m", 1)))
            for copy in range(copies):
                suffix = f"_m{copy}" if copies > 1 else ""
                devices.append({"name": prefix + words[0].lower() + suffix, "model": model, "nets": local, "params": params})
    return ports, devices


def microns(value):
    return round(value * 1e6, 4)


# ---------------------------------------------------------------- devices
#
# Each element draws itself with its lower left corner at (x, 0) of the row and returns the points
# where its terminals start down to the channel: (x, y, net).

class Mos:
    """One kit MOS. Source and drain drop from the bottom of their strips, the gate from a poly head
    at the top that turns right past the drain, so all three stubs have their own column."""

    def __init__(self, device):
        self.device = device
        self.w = microns(device["params"]["w"])
        self.l = microns(device["params"]["l"])
        self.pmos = device["model"].endswith("pmos")
        self.diffusion = self.l + 0.68
        self.gate_x = self.diffusion + 0.55
        self.width = self.gate_x + 0.65
        self.height = self.w + 0.62
        self.bulk = device["nets"][3]

    def draw(self, cell, x, pcells):
        layout = cell.layout()
        key = (self.device["model"], self.w, self.l)
        if key not in pcells:
            name = "pmos" if self.pmos else "nmos"
            pcells[key] = layout.create_cell(name, "SG13_dev", {"w": f"{self.w}u", "l": f"{self.l}u", "ng": "1"})
        cell.insert(db.CellInstArray(pcells[key].cell_index(), db.Trans(round(x * UM), 0)))
        drain, gate, source = self.device["nets"][:3]
        stubs = []

        # source and drain
        for centre, net in ((x + 0.15, source), (x + self.diffusion - 0.15, drain)):
            rect(cell, METAL1, centre - 0.105, 0.0, centre + 0.105, 0.29)
            square(cell, VIA1, centre, 0.145, VIA / 2)
            stubs.append((centre, 0.29, net))

        # gate head
        w = self.w
        gx = x + self.gate_x
        rect(cell, GATPOLY, x + 0.34, w, x + 0.34 + self.l, w + 0.62)
        rect(cell, GATPOLY, x + 0.34, w + 0.25, gx + 0.15, w + 0.62)
        rect(cell, CONT, gx - 0.08, w + 0.355, gx + 0.08, w + 0.515)
        rect(cell, METAL1, gx - 0.15, w + 0.29, gx + 0.15, w + 0.6)
        rect(cell, VIA1, gx - VIA / 2, w + 0.35, gx + VIA / 2, w + 0.54)
        rect(cell, METAL2, gx - WIRE / 2, w + 0.3, gx + WIRE / 2, w + 0.59)
        stubs.append((gx, w + 0.59, gate))
        if self.pmos:
            rect(cell, PSD, x - 0.18, -0.3, gx + 0.33, w + 0.8)
        return stubs


class Tap:
    """A substrate or well tie as tall as the row, dropped from its bottom."""

    def __init__(self, net, height, well):
        self.net = net
        self.well = well
        self.height = height
        self.width = 1.0 if well else 0.78

    def draw(self, cell, x, pcells):
        layout = cell.layout()
        key = ("ntap1" if self.well else "ptap1", self.height)
        if key not in pcells:
            params = {"w": f"{self.width}u", "l": f"{self.height}u", "Calculate": "w,l,A"}
            pcells[key] = layout.create_cell(key[0], "SG13_dev", params)
        cell.insert(db.CellInstArray(pcells[key].cell_index(), db.Trans(round(x * UM), 0)))
        centre = x + self.width / 2
        rect(cell, METAL1, centre - 0.25, 0.11, centre + 0.25, 0.45)
        square(cell, VIA1, centre, 0.28, VIA / 2)
        return [(centre, 0.43, self.net)]


class Resistor:
    """One kit rppd with its bends, as its PCell draws it. A head at the bottom drops straight down;
    a head at the top turns right on Metal2 and drops beside the body."""

    def __init__(self, device, layout, pcells):
        self.device = device
        w = microns(device["params"]["w"])
        l = microns(device["params"]["l"])
        bends = int(device["params"].get("b", 0))
        key = ("rppd", w, l, bends)
        if key not in pcells:
            pcells[key] = layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": str(bends)})
        self.pcell = pcells[key]
        outline = self.pcell.dbbox()
        self.base = -outline.bottom
        self.heads = sorted((shape.dbox for shape in self.pcell.shapes(layout.layer(8, 2)).each()),
                            key=lambda head: (head.left, head.bottom))
        assert len(self.heads) == 2, device["name"]
        self.height = outline.height() + 0.6
        self.width = outline.right + 1.2

    def draw(self, cell, x, pcells):
        cell.insert(db.CellInstArray(self.pcell.cell_index(), db.Trans(round(x * UM), round(self.base * UM))))
        stubs = []
        side = x + self.width - 0.6
        for head, net in zip(self.heads, self.device["nets"][:2]):
            centre = snap(x + head.center().x)
            middle = snap(self.base + head.center().y)
            square(cell, VIA1, centre, middle, VIA / 2)
            if middle < 1.0:
                rect(cell, METAL2, centre - WIRE / 2, middle - 0.15, centre + WIRE / 2, middle + 0.15)
                stubs.append((centre, middle + 0.15, net))
            else:
                rect(cell, METAL2, centre - 0.145, middle - 0.15, side + WIRE / 2, middle + 0.15)
                stubs.append((side, middle + 0.15, net))
        return stubs


class Capacitor:
    """One kit cmim. Each plate reaches a stack of vias below the capacitor, the bottom plate on the
    left on Metal5, the top plate on the right through a TopMetal1 tab."""

    def __init__(self, device):
        self.device = device
        self.side = microns(device["params"]["w"])
        self.lift = 3.6
        self.height = self.side + self.lift + 0.6
        self.width = self.side + 3.5

    def draw(self, cell, x, pcells):
        layout = cell.layout()
        key = ("cmim", self.side)
        if key not in pcells:
            pcells[key] = layout.create_cell("cmim", "SG13_dev", {"w": f"{self.side}u", "l": f"{self.side}u"})
        origin = x + 0.6
        cell.insert(db.CellInstArray(pcells[key].cell_index(), db.Trans(round(origin * UM), round(self.lift * UM))))
        top, bottom = self.device["nets"][:2]

        # bottom plate, down on Metal5 at the left
        bx = origin + 0.3
        rect(cell, METAL5, bx - 0.3, 0.5, bx + 0.3, self.lift)
        stack(cell, bx, 0.8, METAL5)

        # top plate, a TopMetal1 tab at the right onto its own Metal5 pad
        tx = origin + self.side - 0.82
        rect(cell, TOPMETAL1, tx - 0.82, 0.3, tx + 0.82, self.lift + 2.0)
        rect(cell, METAL5, tx - 0.5, 0.5, tx + 0.5, 2.2)
        rect(cell, TOPVIA1, tx - 0.21, 0.9, tx + 0.21, 1.32)
        stack(cell, tx, 0.8, METAL5)
        return [(bx, 0.95, bottom), (tx, 0.95, top)]


def stack(cell, x, y, upper):
    """Vias from Metal2 up to `upper` at one point, with landing pads."""
    square(cell, VIA2, x, y, VIA / 2)
    rect(cell, METAL3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    square(cell, VIA3, x, y, VIA / 2)
    rect(cell, METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if upper == METAL5:
        square(cell, VIA4, x, y, VIA / 2)
    rect(cell, METAL2, x - WIRE / 2, y - 0.15, x + WIRE / 2, y + 0.15)


# ---------------------------------------------------------------- rows

class Row:
    def __init__(self, name, elements, well=None):
        self.name = name
        self.elements = elements
        self.well = well
        self.height = max(element.height for element in elements) + 0.3
        self.width = sum(element.width for element in elements) + ROW_GAP * (len(elements) - 1)


def split(name, elements, limit=ROW_WIDTH):
    rows, current, width = [], [], 0.0
    for element in elements:
        if current and width + element.width > limit:
            rows.append(current)
            current, width = [], 0.0
        current.append(element)
        width += element.width + ROW_GAP
    rows.append(current)
    return [(f"{name}{index}", items) for index, items in enumerate(rows)]


def with_taps(devices, net, well, every=28.0):
    """Ties between the elements, the end dummies counted, so that no span between two ties is wider
    than `every` unless one element alone is, and a dummy at each end of the row with every terminal
    on the tie's net. A 30 um long device thus has a tie on each side."""
    height = max(device.w for device in devices) if devices else 1.0
    elements, run = [Tap(net, height, well)], 0.0
    for element in [dummy(devices[0], net)] + devices + [dummy(devices[-1], net)]:
        if run and run + element.width > every:
            elements.append(Tap(net, height, well))
            run = 0.0
        elements.append(element)
        run += element.width + ROW_GAP
    elements.append(Tap(net, height, well))
    return elements


def dummy(device, net):
    twin = dict(device.device, name=device.device["name"] + "_dummy", nets=[net] * 4)
    return Mos(twin)


def partner(name, names):
    """The other side's twin of a device: the first p/n letter, from the end of the path, whose
    swap names another device (xbp/xmap and xbp/xman, xfbp/xhold/xmt and xfbn/xhold/xmt)."""
    segments = name.split("/")
    for index in reversed(range(len(segments))):
        segment = segments[index]
        for position in reversed(range(1, len(segment))):
            letter = segment[position]
            if letter in "pn":
                swapped = segment[:position] + ("n" if letter == "p" else "p") + segment[position + 1:]
                other = "/".join(segments[:index] + [swapped] + segments[index + 1:])
                if other in names:
                    return other
    return None


def common_centroid(devices):
    """Each device next to its twin, and successive pairs mirrored (A B B A), so that the two sides of
    every integrator, splitter and expander share one centroid along the row."""
    by_name = {device.device["name"]: device for device in devices}
    placed, order, flip = set(), [], False
    for device in devices:
        name = device.device["name"]
        if name in placed:
            continue
        twin = partner(name, by_name)
        if twin is None or twin in placed:
            order.append(device)
            placed.add(name)
            continue
        pair = [device, by_name[twin]]
        order += reversed(pair) if flip else pair
        flip = not flip
        placed.update((name, twin))
    return order


def plan_rows(devices, layout, pcells):
    mos = common_centroid([Mos(device) for device in devices if device["model"].startswith("sg13_lv")])
    nmos = [device for device in mos if not device.pmos]
    pmos = [device for device in mos if device.pmos]
    rows = []

    def add(name, elements, well=None):
        for row_name, items in split(name, elements):
            rows.append(Row(row_name, items, well))

    tall = [device for device in nmos if device.w >= 40]
    short = [device for device in nmos if device.w < 40]
    for group, members in (("ntall", tall), ("nshort", short)):
        chunks = split(group, members, ROW_WIDTH - 20)
        for name, items in chunks:
            rows.append(Row(name, with_taps(items, "vss", False)))
    for group, members in (("ptall", [d for d in pmos if d.w >= 40]), ("pshort", [d for d in pmos if d.w < 40])):
        own = [device for device in members if device.bulk == "vdd"]
        for name, items in split(group, own, ROW_WIDTH - 20):
            rows.append(Row(name, with_taps(items, "vdd", True), well="vdd"))
        for device in members:
            if device.bulk != "vdd":
                rows.append(Row(f"{group}_{device.device['name'].replace('/', '_')}",
                                [Tap(device.bulk, device.w, True), device], well=device.bulk))
    # R_LP's two sides side by side, so that they share their gradients
    resistors = [device for device in devices if device["model"] == "rppd"]
    resistors.sort(key=lambda device: device["name"] in MATCHED_RESISTORS)
    add("res", [Resistor(device, layout, pcells) for device in resistors])
    small_caps = [device for device in devices if device["model"] == "cap_cmim" and not is_array_unit(device)]
    add("cap", [Capacitor(device) for device in small_caps])
    return rows


def is_array_unit(device):
    return device["model"] == "cap_cmim" and microns(device["params"]["w"]) == MIM_SIDE and device["nets"][0] in NODES.values()


# ---------------------------------------------------------------- MIM array

def node_at(row, column):
    if row < ROWS // 2:
        return NODES[UPPER_HALF[row][column]]
    return NODES[UPPER_HALF[ROWS - 1 - row][COLUMNS - 1 - column]]


def check_centroids():
    for name in NODES.values():
        places = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if node_at(r, c) == name]
        assert len(places) == 16, name
        for quadrant in ((0, 0), (0, 1), (1, 0), (1, 1)):
            inside = [p for p in places if (p[0] * 2 // ROWS, p[1] * 2 // COLUMNS) == quadrant]
            assert len(inside) == 4, (name, quadrant)
        assert sum(r for r, _ in places) * 2 == 16 * (ROWS - 1), name
        assert sum(c for _, c in places) * 2 == 16 * (COLUMNS - 1), name


def draw_mim_array(layout):
    """64 units of 1.5 pF, four nodes, a ring of dummies, top plates to TopMetal1 buses on the left,
    bottom plates on a Metal5 sheet. Returns the cell and the buses' x spans and the sheet."""
    check_centroids()
    cell = layout.create_cell("mim_array")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})

    # units and dummies
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            shift = db.Trans(round(column * MIM_PITCH * UM), round(row * MIM_PITCH * UM))
            cell.insert(db.CellInstArray(unit.cell_index(), shift))

    # outline of the dummies' MIM
    low = -MIM_PITCH
    high = COLUMNS * MIM_PITCH + MIM_SIDE
    centre = (low + high) / 2

    def mirror(left, right):
        return 2 * centre - right, 2 * centre - left

    # dummies on vss: TopMetal1 stubs from their top plates to a TopMetal1 ring, which drops onto the Metal5 sheet
    ring = (low - 1.0 - RING_WIDTH, low - 1.0)
    outside = mirror(*ring)[1]
    sheet = (ring[0] - 1.0, outside + 1.0)
    rect(cell, METAL5, sheet[0], sheet[0], sheet[1], sheet[1])
    for left, right in (ring, mirror(*ring)):
        rect(cell, TOPMETAL1, left, ring[0], right, outside)
        rect(cell, TOPMETAL1, ring[0], left, outside, right)
    for index in range(-1, ROWS + 1):
        along = (index * MIM_PITCH + 0.05, index * MIM_PITCH + MIM_SIDE - 0.05)
        middle = index * MIM_PITCH + MIM_SIDE / 2
        rect(cell, TOPMETAL1, ring[1], along[0], low + 1.0, along[1])
        rect(cell, TOPMETAL1, high - 1.0, along[0], high + 1.0, along[1])
        rect(cell, TOPMETAL1, along[0], ring[1], along[1], low + 1.0)
        rect(cell, TOPMETAL1, along[0], high - 1.0, along[1], high + 1.0)
        for left, right in (ring, mirror(*ring)):
            via_array(cell, TOPVIA1, TOPVIA1_RULE, left, middle - 2.0, right, middle + 2.0)
            via_array(cell, TOPVIA1, TOPVIA1_RULE, middle - 2.0, left, middle + 2.0, right)

    # The corner dummies' two stubs leave a 1 um notch against the ring, so fill it.
    for x in (low, high):
        for y in (low, high):
            rect(cell, TOPMETAL1, x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    # node buses, all on the left, so that the straps to the devices cross nothing of the array
    buses = {}
    right = ring[0] - BUS_SPACE
    for name in BUS_ORDER:
        buses[name] = (right - BUS_WIDTH, right)
        right -= BUS_WIDTH + BUS_SPACE
    bus_bottom = sheet[0] - (len(BUS_ORDER) + 1) * (STRAP_WIDTH + 2.0)
    for name, (left, right) in buses.items():
        rect(cell, TOPMETAL1, left, bus_bottom, right, sheet[1])

    # one TopMetal2 track per node over every row, dropped onto its own units and its bus
    last = (COLUMNS - 1) * MIM_PITCH + MIM_SIDE
    for row in range(ROWS):
        for slot, name in enumerate(TRACK_ORDER):
            middle = row * MIM_PITCH + (slot + 0.5) * MIM_TRACK_PITCH
            bottom, top = middle - MIM_TRACK / 2, middle + MIM_TRACK / 2
            left, right = buses[name]
            rect(cell, TOPMETAL2, left, bottom, last, top)
            via_array(cell, TOPVIA2, TOPVIA2_RULE, left, bottom, right, top)
            for column in range(COLUMNS):
                if node_at(row, column) == name:
                    x = column * MIM_PITCH
                    via_array(cell, TOPVIA2, TOPVIA2_RULE, x + 8.0, bottom, x + MIM_SIDE - 8.0, top)

    # each bus drops onto a Metal5 strap below the array, and the sheet leaves on one of its own
    straps = {}
    y = bus_bottom
    for name in BUS_ORDER:
        left, right = buses[name]
        rect(cell, METAL5, left, y, right, y + STRAP_WIDTH)
        via_array(cell, TOPVIA1, TOPVIA1_RULE, left, y, right, y + STRAP_WIDTH)
        straps[name] = (y, left)
        y += STRAP_WIDTH + 2.0
    rect(cell, METAL5, sheet[0], y, sheet[0] + 10.0, sheet[0] + 10.0)
    straps["vss"] = (y, sheet[0])
    return cell, straps, (bus_bottom, sheet[1])


# ---------------------------------------------------------------- assembly

def draw(layout, schematic):
    subckts = read_subckts(schematic)
    ports, devices = flatten(subckts, "filter_core")
    top = layout.create_cell("filter_core")
    pcells = {}

    rows = plan_rows(devices, layout, pcells)
    array_units = [device for device in devices if is_array_unit(device)]
    assert len(array_units) == ROWS * COLUMNS, len(array_units)

    # nets by the rows they touch
    terminals = {}
    for row in rows:
        for element in row.elements:
            for net in element_nets(element):
                terminals.setdefault(net, set()).add(row.name)
    array_nets = list(NODES.values()) + ["vss"]
    spine_nets = {net for net, where in terminals.items() if len(where) > 1 or net in ports or net in array_nets}
    field = 2.0

    # rows from the bottom up, each above its channel
    y = 0.0
    channels = []
    for row in rows:
        cell = layout.create_cell(f"row_{row.name}")
        stubs, x = [], 0.0
        for element in row.elements:
            for sx, sy, net in element.draw(cell, x, pcells):
                stubs.append((field + sx, sy, net))
            x += element.width + ROW_GAP
        nets = sorted({net for _, _, net in stubs}, key=lambda net: min(sx for sx, _, n in stubs if n == net))
        nets = [net for net in nets if net in spine_nets or sum(1 for _, _, n in stubs if n == net) > 1]
        channel = (len(nets) + 1) * TRACK_PITCH + 1.0
        base = y + channel
        track_y = {net: y + 0.5 + (index + 0.5) * TRACK_PITCH for index, net in enumerate(nets)}
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(field * UM), round(base * UM))))
        if row.well:
            rect(cell, NWELL, -0.6, -0.6, x - ROW_GAP + 0.6, row.height + 0.6)
        channels.append((base, stubs, track_y))
        y = base + row.height + (1.5 if row.well else 0.8)

    # MIM array to the right of the rows, its straps running left under the rows to the spines
    array, straps, (array_bottom, array_top) = draw_mim_array(layout)
    width = field + max(row.width for row in rows) + 8.0
    bus_left = min(left for _, left in straps.values())
    shift_x = width + 2.0 - bus_left
    shift_y = 2.0 - array_bottom
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(round(shift_x * UM), round(shift_y * UM))))

    # Each spine stands near the middle of its net's terminals, on the first free column, so that the
    # tracks stay short. Spines share a column where their heights do not overlap.
    spans, places = {}, {}
    for base, stubs, track_y in channels:
        for net, ty in track_y.items():
            if net in spine_nets:
                spans.setdefault(net, []).append(ty)
                places.setdefault(net, []).extend(sx for sx, _, n in stubs if n == net)
    for net, (strap_y, left) in straps.items():
        spans.setdefault(net, []).append(strap_y + shift_y + STRAP_WIDTH / 2)
        places.setdefault(net, []).append(left + shift_x)
    spine_x, taken = {}, {}
    for net in sorted(spans, key=lambda net: -len(places[net])):
        bottom, upper = min(spans[net]) - 1.2, max(spans[net]) + 1.2
        middle = sorted(places[net])[len(places[net]) // 2]
        column = round(middle / SPINE_PITCH)
        for step in range(10000):
            candidate = column + (step + 1) // 2 * (1 if step % 2 else -1)
            if candidate < 1:
                continue
            if all(upper + 1.0 < low or bottom - 1.0 > high for low, high in taken.get(candidate, [])):
                break
        taken.setdefault(candidate, []).append((bottom, upper))
        spine_x[net] = candidate * SPINE_PITCH
        rect(top, METAL4, spine_x[net] - WIRE / 2, bottom, spine_x[net] + WIRE / 2, upper)
        if net in ports:
            pin(top, (METAL4_PIN, METAL4_LABEL), net, spine_x[net] - WIRE / 2, upper - 1.0, spine_x[net] + WIRE / 2, upper)

    # stubs and tracks
    for base, stubs, track_y in channels:
        for sx, sy, net in stubs:
            if net not in track_y:
                continue
            ty = track_y[net]
            rect(top, METAL2, sx - WIRE / 2, ty - 0.15, sx + WIRE / 2, base + sy)
            square(top, VIA2, sx, ty, VIA / 2)
        for net, ty in track_y.items():
            xs = [sx for sx, _, n in stubs if n == net]
            if net in spine_x:
                xs.append(spine_x[net])
                square(top, VIA3, spine_x[net], ty, VIA / 2)
            left, right = min(xs) - 0.15, max(xs) + 0.15
            right = max(right, left + 0.75)
            rect(top, METAL3, left, ty - WIRE / 2, right, ty + WIRE / 2)

    # straps from the array's buses and sheet to their spines
    for net, (strap_y, left) in straps.items():
        sy = strap_y + shift_y
        sx = spine_x[net]
        rect(top, METAL5, sx - 1.0, sy, left + shift_x + 0.5, sy + STRAP_WIDTH)
        via_array(top, VIA4, VIA4_RULE, sx - WIRE / 2 - 0.05, sy, sx + WIRE / 2 + 0.05, sy + STRAP_WIDTH)
    return top


def element_nets(element):
    if isinstance(element, Tap):
        return [element.net]
    if isinstance(element, Mos):
        return element.device["nets"][:3]
    return element.device["nets"][:2]


def main(folder, schematic):
    layout = db.Layout()
    layout.dbu = 1 / UM
    layout.technology_name = "sg13g2"
    os.makedirs(folder, exist_ok=True)
    top = draw(layout, schematic)
    top.write(os.path.join(folder, f"{top.name}.gds"))


if __name__ == "__main__":
    main(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout"),
         globals().get("schematic") or "cells/filter_core.spice")
