# klayout -b -r layout/trimdac.py -rd out=build/gds/trimdac.gds
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
python = os.path.join(kit, "libs.tech/klayout/python")
sys.path += [python, os.path.join(python, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

out = globals().get("out", "build/gds/trimdac.gds")

# units of the array by bit, o the offset cap, . a dummy; each bit's units are
# mirrored about bit 0 at the centre, and balanced in their second moments
placement = """
. 5 3 o o 4 5 5 o 5 .
4 5 o 2 o 4 o 4 3 o 5
o 5 1 5 o 5 5 o 4 2 o
5 o 4 o 5 5 5 4 o 3 4
o 5 5 3 o 0 o 3 5 5 o
4 3 o 4 5 5 5 o 4 o 5
o 2 4 o 5 5 o 5 1 5 o
5 o 3 4 o 4 o 2 o 5 4
. 5 o 5 5 4 o o 3 5 .
"""
nets = "543210o"  # buffer k from the left drives plate nets[k]
ports = ["step5", "step4", "step3", "step2", "step1", "step0", "step_offset"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("trimdac")
layer = {name: layout.layer(number, 0) for name, number in [
    ("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49), ("Metal4", 50),
    ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126), ("TopVia2", 133), ("TopMetal2", 134)]}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    number = layout.get_info(layer[name]).layer
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def via(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# plate buffers in a row at the origin
cells = pya.Layout()
cells.read(os.path.join(kit, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
buffer = layout.create_cell("sg13g2_buf_1")
buffer.copy_tree(cells.cell("sg13g2_buf_1"))
site = 1.92
for k in range(7):
    top.insert(pya.DCellInstArray(buffer.cell_index(), pya.DTrans(k * site, 0)))
box("Metal1", 0, -0.22, 7 * site, 0.22)
box("Metal1", 0, 3.56, 7 * site, 4.0)
label("Metal1", "vss", 0.5, 0)
label("Metal1", "vdd", 0.5, 3.78)

# array of 13 x 11 unit cells: the map inside a ring of dummies
pitch, side = 7.8, 5.5
x0, y0 = 14.0, -1.0
rows = [line.split() for line in placement.strip().splitlines()][::-1]
grid = {(i + 1, j + 1): mark for j, row in enumerate(rows) for i, mark in enumerate(row)}
columns, lines = len(rows[0]) + 2, len(rows) + 2
for i in range(columns):
    for j in range(lines):
        grid.setdefault((i, j), ".")
assert sorted(mark for mark in grid.values() if mark != ".") == sorted("o" * 32 + "".join(str(k) * 2 ** k for k in range(6)))
variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
unit = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
unit.name = "cmim_unit"


def centre(i, j):
    return x0 + (i + 0.5) * pitch, y0 + (j + 0.5) * pitch


for (i, j), mark in grid.items():
    x, y = centre(i, j)
    top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x - side / 2, y - side / 2)))
    if mark == ".":
        box("Metal5", x - pitch / 2, y - pitch / 2, x + pitch / 2, y + pitch / 2)

# grounded Metal5 lines between the plates, and Metal4 under the gaps on both sides of them,
# so that sum, which crosses every gap, sees no plate track below
for n in range(1, columns):
    x = x0 + n * pitch
    box("Metal5", x - 0.25, y0, x + 0.25, y0 + lines * pitch)
    box("Metal4", x - 0.8, y0, x + 0.8, y0 + lines * pitch)
for n in range(1, lines):
    y = y0 + n * pitch
    box("Metal5", x0, y - 0.25, x0 + columns * pitch, y + 0.25)
    box("Metal4", x0, y - 0.8, x0 + columns * pitch, y + 0.8)
    for i in range(1, columns):
        via("Via4", x0 + i * pitch, y, 0.19)

# plate wiring: seven Metal3 tracks under each row, a Metal2 bus a net down to its buffer
bus = [k * site + 1.445 for k in range(7)]
for j in range(1, lines - 1):
    for k in range(7):
        y = y0 + j * pitch + 1.5 + 0.8 * k
        box("Metal3", bus[k] - 0.3, y - 0.15, x0 + (columns - 1) * pitch, y + 0.15)
        via("Via2", bus[k], y, 0.19)
        for i in range(1, columns - 1):
            if grid[i, j] == nets[k]:
                for dx in (-2, 0, 2):
                    x = centre(i, j)[0] + dx
                    box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                    via("Via3", x, y, 0.19)
                    via("Via4", x, y, 0.19)
for k in range(7):
    box("Metal2", bus[k] - 0.2, 2.35, bus[k] + 0.2, y0 + (lines - 2) * pitch + 1.5 + 0.8 * k + 0.3)
    via("Via1", bus[k], 2.6, 0.19)
    # input on Metal2 down to the lower edge
    x = k * site + 0.48
    via("Via1", x, 2.095, 0.19)
    box("Metal2", x - 0.13, -0.8, x + 0.13, 2.3)
    label("Metal2", ports[k], x, -0.6)

# vss from the buffer rail up to the ring
box("Metal1", 7 * site, -0.22, x0 + 2.0, 0.22)
for name in ("Metal2", "Metal3", "Metal4"):
    box(name, x0 + 0.4, -0.3, x0 + 1.9, 0.3)
for x in (x0 + 0.8, x0 + 1.5):
    for name in ("Via1", "Via2", "Via3", "Via4"):
        via(name, x, 0, 0.19)

# sum: TopMetal1 from each unit to its neighbours, and over the edge of its bottom plate towards a dummy,
# so that every unit's top plate crosses its own plate's edge on all four sides
for (i, j), mark in grid.items():
    if mark != ".":
        x, y = centre(i, j)
        for di, dj in ((1, 0), (0, 1), (-1, 0), (0, -1)):
            reach = pitch if grid[i + di, j + dj] != "." else 3.6
            far = x + di * reach, y + dj * reach
            box("TopMetal1", min(x, far[0]) - abs(dj), min(y, far[1]) - abs(di), max(x, far[0]) + abs(dj), max(y, far[1]) + abs(di))

# sum leaves on TopMetal2 over the grounded dummies of the right side
x, y = centre(columns - 2, lines // 2)
for dx in (-0.98, 0.98):
    for dy in (-0.98, 0.98):
        via("TopVia2", x + dx, y + dy, 0.9)
box("TopMetal2", x - 2, y - 2, x0 + columns * pitch, y + 2)
label("TopMetal2", "sum", x0 + columns * pitch - 1, y)

# dummy top plates: TopMetal1 around the ring, tied to the Metal5 below between units
ring = [(i, 0) for i in range(columns)] + [(columns - 1, j) for j in range(1, lines)]
ring += [(i, lines - 1) for i in range(columns - 2, -1, -1)] + [(0, j) for j in range(lines - 2, 0, -1)]
links = list(zip(ring, ring[1:] + ring[:1]))
links += [((0, j), (1, j)) for j in (1, lines - 2)] + [((columns - 1, j), (columns - 2, j)) for j in (1, lines - 2)]
for a, b in links:
    (xa, ya), (xb, yb) = centre(*a), centre(*b)
    box("TopMetal1", min(xa, xb) - 1, min(ya, yb) - 1, max(xa, xb) + 1, max(ya, yb) + 1)
    via("TopVia1", (xa + xb) / 2, (ya + yb) / 2, 0.42)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)

# a picture, for the datasheet: -rd png=FILE
png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(out)
    view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 640)
