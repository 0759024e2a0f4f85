# Layout of filter_core on SG13G2, drawn with klayout.db and the kit's PCells
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/filter_core.py -rd output=build/layout
#   $PYTHON_EXE layout/filter_core.py build/layout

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

# MIM array
MIM_SIDE = 31.6
MIM_PITCH = 34.0
ROWS = COLUMNS = 8
TRACK_WIDTH = 4.0
TRACK_PITCH = MIM_SIDE / 4
BUS_WIDTH = 6.0
RING_WIDTH = 4.0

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

# track order in every row, bottom to top
TRACK_ORDER = ["x2p", "x1p", "x1n", "x2n"]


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
    """64 units of 1.5 pF, four nodes, a ring of dummies, top plates to TopMetal1 buses, bottom plates on Metal5."""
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

    # node buses: p nodes on the left, n nodes on the right, x1 inside x2
    bus_space = 3.0
    buses = {}
    inner = (ring[0] - bus_space - BUS_WIDTH, ring[0] - bus_space)
    outer = (inner[0] - bus_space - BUS_WIDTH, inner[0] - bus_space)
    buses["x1p"], buses["x2p"] = inner, outer
    buses["x1n"], buses["x2n"] = mirror(*inner), mirror(*outer)
    for name, (left, right) in buses.items():
        rect(cell, TOPMETAL1, left, sheet[0], right, sheet[1])
        pin(cell, (TOPMETAL1_PIN, TOPMETAL1_LABEL), name, left, sheet[1] - BUS_WIDTH, right, sheet[1])

    # one TopMetal2 track per node over every row, dropped onto its own units and its bus
    for row in range(ROWS):
        for slot, name in enumerate(TRACK_ORDER):
            middle = row * MIM_PITCH + (slot + 0.5) * TRACK_PITCH
            bottom, top = middle - TRACK_WIDTH / 2, middle + TRACK_WIDTH / 2
            left, right = buses[name]
            if name.endswith("p"):
                span = (left, (COLUMNS - 1) * MIM_PITCH + MIM_SIDE)
            else:
                span = (0.0, right)
            rect(cell, TOPMETAL2, span[0], bottom, span[1], top)
            via_array(cell, TOPVIA2, TOPVIA2_RULE, left, bottom, right, top)
            for column in range(COLUMNS):
                if node_at(row, column) == name:
                    x = column * MIM_PITCH
                    via_array(cell, TOPVIA2, TOPVIA2_RULE, x + 8.0, bottom, x + MIM_SIDE - 8.0, top)

    # vss pin on the bottom-plate sheet
    pin(cell, (METAL5_PIN, METAL5_LABEL), "vss", centre - 10.0, sheet[0], centre + 10.0, sheet[0] + 1.0)
    return cell


def main(folder):
    layout = db.Layout()
    layout.dbu = 1 / UM
    layout.technology_name = "sg13g2"
    os.makedirs(folder, exist_ok=True)
    array = draw_mim_array(layout)
    array.write(os.path.join(folder, f"{array.name}.gds"))


main(globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
