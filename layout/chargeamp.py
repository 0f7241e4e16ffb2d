# klayout -b -r layout/chargeamp.py -rd out=build/gds/chargeamp.gds [-rd png=FILE]
import os
import re
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

here = os.path.dirname(os.path.abspath(__file__))
target = globals().get("out", os.path.join(here, "../build/gds/chargeamp.gds"))
picture = globals().get("png")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("chargeamp")
numbers = {"activ": (1, 0), "poly": (5, 0), "contact": (6, 0), "pimplant": (14, 0), "nwell": (31, 0),
           "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
           "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
           "topmetal1": (126, 0)}
layers = {name: layout.layer(*pair) for name, pair in numbers.items()}
texts = {metal: layout.layer(numbers[metal][0], 25) for metal in ("metal1", "metal2", "metal3")}
ports = "vdd vss ib vcmi vcmr sum out short sense sense_b plate plate_b".split()


def box(layer, left, bottom, right, upper):
    left, bottom, right, upper = (round(value / 0.005) * 0.005 for value in (left, bottom, right, upper))  # 5 nm grid
    top.shapes(layers[layer]).insert(pya.DBox(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper)))


def label(metal, text, x, y):
    top.shapes(texts[metal]).insert(pya.DText(text, x, y))


def via(lower, x, y, margin=0.05, pads=(True, True)):
    """A via from metal lower to the one above, with a pad on each metal."""
    box(f"via{lower}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, pad in zip((f"metal{lower}", f"metal{lower + 1}"), pads):
        if pad:
            box(metal, x - 0.095 - margin, y - 0.095 - margin, x + 0.095 + margin, y + 0.095 + margin)


def stack(x, y, low, high):
    for lower in range(low, high):
        via(lower, x, y, margin=0.2)


# devices and their nets, from the schematic
devices = {}
for line in open(os.path.join(here, "../cells/chargeamp.spice")):
    words = line.split()
    if len(words) > 5 and words[0].startswith("x") and words[5].startswith("sg13_lv"):
        sizes = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        devices[words[0]] = dict(kind=words[5][8], drain=words[1], gate=words[2], source=words[3],
                                 width=float(sizes["w"]), length=float(sizes["l"]), fingers=int(sizes["ng"]))
variants = {}


def variant(kind, width, length, fingers):
    """A pcell, with where its source and drain columns and its gate fingers lie."""
    key = (kind, round(width, 3), length, fingers)
    if key not in variants:
        cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                  {"w": f"{width:.3f}u", "l": f"{length}u", "ng": str(fingers)})
        columns = sorted({round(shape.dbbox().center().x, 3) for shape in cell.shapes(layers["metal1"]).each()})
        gates = sorted({(round(shape.dbbox().left, 3), round(shape.dbbox().right, 3)) for shape in cell.shapes(layers["poly"]).each()})
        active = cell.dbbox_per_layer(layers["activ"])
        variants[key] = dict(cell=cell, columns=columns, gates=gates, width=active.width(), height=active.height())
    return variants[key]


class Unit:
    """One pcell: part of a device, or a dummy with every terminal on the body net."""

    def __init__(self, name, fingers=None, swapped=False, dummy_of=None, body=None):
        device = devices[dummy_of or name]
        self.kind, self.dummy = device["kind"], dummy_of is not None
        fingers = fingers or device["fingers"]
        self.shape = variant(self.kind, device["width"] / device["fingers"] * fingers, device["length"], fingers)
        ends = (device["drain"], device["source"]) if swapped else (device["source"], device["drain"])
        self.source, self.drain, self.gate = (body, body, body) if self.dummy else (*ends, device["gate"])
        self.x = self.y = 0.0

    def right(self):
        return self.x + self.shape["width"]

    def columns(self):
        return [(self.x + x, self.drain if k % 2 else self.source) for k, x in enumerate(self.shape["columns"])]

    def centres(self):
        return [self.x + (left + right) / 2 for left, right in self.shape["gates"]]

    def gate_x(self):
        centres = self.centres()
        return (centres[0] + centres[-1]) / 2 if len(centres) % 2 else self.x + self.shape["columns"][len(centres) // 2]


def units(pattern, first, second=None, fingers=2, body="vss"):
    """A row of units after a pattern such as 'DABBAD': D is a dummy of A's size."""
    return [Unit(first, fingers) if c == "A" else Unit(second, fingers) if c == "B" else Unit("dummy", fingers, dummy_of=first, body=body)
            for c in pattern]


def palindrome(half, centre):
    return half + centre + half[::-1]


# rows from the bottom up: the rails below a row take its sources and drains, those above its gates
rows = [
    dict(name="sinks_a", body="vss", below=["vss", "fold_plus", "fold_minus"], above=["ib"],
         units=units("D" + palindrome("AB" * 6 + "A", "B") + "D", "xsink_plus", "xsink_minus")),
    dict(name="sinks_b", body="vss", below=["vss", "fold_plus", "fold_minus"], above=["ib"],
         units=units("D" + palindrome("BA" * 6 + "B", "A") + "D", "xsink_plus", "xsink_minus")),
    dict(name="cascodes", body="vss", below=["fold_plus", "fold_minus", "mirror", "out"], above=["bias_ncas", "boost_gate"],
         units=units("D" + "ABBA" * 9 + "D", "xcas_plus", "xcas_minus", fingers=1)),
    dict(name="bias_n", body="vss",
         below=["ib", "vss", "tail_feed_low", "bias_p", "bias_pcas", "bias_start", "ncas_mid", "bias_ncas",
                "boost_mirror", "boost_gate", "cf_plate", "vcmr", "out"],
         above=["ib", "bias_ncas", "boost_mirror", "plate", "sense_on"],
         units=[Unit(name) for name in ("xbias", "xtail_feed", "xtail_feed_cas", "xpcas_feed", "xstart_feed", "xncas_bottom",
                                        "xncas_top", "xboost_diode", "xboost_load", "xplate_reset_n", "xplate_sense_n")]),
    dict(name="tail", body="vdd", below=["tail", "vdd", "cf_plate", "vcmr", "out"], above=["bias_p", "plate_b", "sense_off"],
         units=units("D" + "A" * 19 + "D", "xtail", body="vdd") + [Unit("xplate_reset_p"), Unit("xplate_sense_p")]),
    # the short switch sits in a pocket of substrate, its clock kept from sum by a vss rail
    dict(name="input", body="vdd", below=["sum", "tail", "fold_plus", "fold_minus", "out"], above=["short", "vss", "vcmi", "sum"],
         units=units("D" + "ABBA" * 9 + "D", "xin_plus", "xin_minus", body="vdd") + [Unit("xshort", swapped=True)],
         pocket="vss"),
    dict(name="cascodes_p_a", body="vdd", below=["load_plus", "load_minus", "mirror", "out"], above=["bias_pcas"],
         units=units("D" + "ABBA" * 5 + "D", "xpcas_plus", "xpcas_minus", body="vdd")),
    dict(name="cascodes_p_b", body="vdd", below=["load_plus", "load_minus", "mirror", "out"], above=["bias_pcas"],
         units=units("D" + "BAAB" * 5 + "D", "xpcas_plus", "xpcas_minus", body="vdd")),
    dict(name="loads", body="vdd",
         below=["vdd", "load_plus", "load_minus", "bias_p", "boost_tail", "boost_gate", "boost_mirror", "pcas_mid",
                "bias_pcas", "bias_start", "bias_ncas"],
         above=["mirror", "bias_p", "fold_minus", "fold_plus", "bias_pcas", "bias_start"],
         units=[Unit(name) for name in ("xncas_feed", "xstart", "xpcas_bottom", "xpcas_top", "xboost_plus", "xboost_minus",
                                        "xboost_tail", "xbias_p")]
         + units("D" + "ABBA" * 9 + "D", "xload_plus", "xload_minus", fingers=1, body="vdd")),
]
PITCH, RAIL = 0.9, 0.5

# vertical tracks on metal3 in a channel on the left, clocks outermost
tracks = ["sense_on", "sense_off", "vss", "vdd", "ib", "vcmr", "bias_start", "bias_pcas", "bias_p", "bias_ncas",
          "boost_mirror", "boost_gate", "tail", "fold_plus", "fold_minus", "mirror", "load_plus", "load_minus", "out"]
track_width = {net: 1.2 if net in ("vdd", "vss") else 0.6 for net in tracks}
track_x, x = {}, 0.0
for net in tracks:
    track_x[net] = x + track_width[net] / 2
    x += track_width[net] + 0.5
row_x = x + 2.0

for row in rows:
    x = row_x
    for k, unit in enumerate(row["units"]):
        if k and unit.kind != row["units"][k - 1].kind:
            x += 3.0
        unit.x = x
        x += unit.shape["width"] + 0.5
    row["end"] = x
    row["kind"] = "p" if row["body"] == "vdd" else "n"
    row["own"] = max(unit.right() for unit in row["units"] if unit.kind == row["kind"])
for row, above_row in zip(rows, rows[1:] + [None]):  # a tap strip reaches under the next row of its kind
    row["strip"] = max(row["own"], above_row["own"] if above_row and above_row["kind"] == row["kind"] else 0) + 0.3

rails = []  # [net, y, left, right]
y, well_top = 14.5, None
for row in rows:
    below, above, kind = row["below"], row["above"], row["kind"]
    base = y + 1.05 + (len(below) - 1) * PITCH
    for unit in row["units"]:
        unit.y = base
        top.insert(pya.DCellInstArray(unit.shape["cell"].cell_index(), pya.DTrans(unit.x, unit.y)))
    for one, other in zip(row["units"], row["units"][1:]):  # one implant across the gaps
        if one.kind == other.kind == "p":
            box("pimplant", one.right(), base - 0.3, other.x, base + min(one.shape["height"], other.shape["height"]) + 0.3)
    height = max(unit.shape["height"] for unit in row["units"])
    slots = {("below", net): base - 0.8 - k * PITCH for k, net in enumerate(below)}
    slots.update({("above", net): base + height + 1.21 + k * PITCH for k, net in enumerate(above)})
    tap_y = base + height + 1.21 + len(above) * PITCH
    reach = {key: [] for key in slots}
    for unit in row["units"]:
        w = unit.y + unit.shape["height"]
        if unit.dummy:
            for column_x, net in unit.columns():
                box("metal1", column_x - 0.08, w, column_x + 0.08, tap_y)
        else:
            for column_x, net in unit.columns():
                rail_y = slots["below", net]
                box("metal1", column_x - 0.08, rail_y, column_x + 0.08, unit.y)
                via(1, column_x, rail_y)
                reach["below", net].append(column_x)
        # gate bar, its contacts and its metal strip
        centres = unit.centres()
        for left, right in unit.shape["gates"]:
            box("poly", unit.x + left, w, unit.x + right, w + 0.25)
        box("poly", centres[0] - 0.2, w + 0.25, centres[-1] + 0.2, w + 0.61)
        count = int((centres[-1] - centres[0]) / 0.5) + 1
        for k in range(count):
            contact_x = centres[0] + k * (centres[-1] - centres[0]) / max(count - 1, 1)
            box("contact", contact_x - 0.08, w + 0.35, contact_x + 0.08, w + 0.51)
        if unit.dummy:
            box("metal1", unit.columns()[0][0] - 0.08, w + 0.3, unit.columns()[-1][0] + 0.08, w + 0.56)
        else:
            box("metal1", centres[0] - 0.2, w + 0.3, centres[-1] + 0.2, w + 0.56)
            gate_x, gate_y = unit.gate_x(), slots["above", unit.gate]
            box("metal1", gate_x - 0.08, w + 0.3, gate_x + 0.08, gate_y)
            via(1, gate_x, gate_y)
            reach["above", unit.gate].append(gate_x)
    # body taps over the row's own kind, and the pocket's under its rail
    own = [unit for unit in row["units"] if unit.kind == kind]
    other = [unit for unit in row["units"] if unit.kind != kind]
    strips = [(own[0].x - 0.3, row["strip"], tap_y, row["body"])]
    if other:
        strips.append((other[0].x - 0.3, other[-1].right() + 0.3, slots["above", row["pocket"]], row["pocket"]))
    for left, right, strip_y, net in strips:
        box("activ", left, strip_y - 0.25, right, strip_y + 0.25)
        if net == "vss":
            box("pimplant", left - 0.1, strip_y - 0.35, right + 0.1, strip_y + 0.35)
        box("metal1", left, strip_y - 0.2, right, strip_y + 0.2)
        for k in range(int((right - left - 0.3) / 0.5)):
            box("contact", left + 0.15 + k * 0.5, strip_y - 0.08, left + 0.31 + k * 0.5, strip_y + 0.08)
        for k in range(int((right - left - 0.4) / 2.0) + 1):
            via(1, left + 0.25 + k * 2.0, strip_y)
        if strip_y == tap_y:
            rails.append([net, strip_y, left, right])
        else:
            reach["above", net] += [left, right]
    if kind == "p":  # nwell joined to the one below
        box("nwell", row_x - 1.0, well_top or base - 1.2, row["strip"] + 0.5, tap_y + 0.8)
        well_top = tap_y + 0.8
    else:
        well_top = None
    for (side, net), rail_y in slots.items():
        rails.append([net, rail_y, min(reach[side, net]) - 0.3, max(reach[side, net]) + 0.3])
    row.update(tap=tap_y, slots=slots, bottom=min(slots.values()) - 0.3)
    y = tap_y + 2.25

named = {row["name"]: row for row in rows}
SIDE, GAP, STRIP = 63.19, 2.0, 5.0
HEIGHT = 2 * SIDE + 1.2
sum_y, plate_y = named["input"]["slots"]["above", "sum"], named["input"]["slots"]["above", "sum"] - 6.0
cap_y = round(max(row["tap"] for row in rows) + 0.8 - HEIGHT - GAP - STRIP, 2)  # capacitors level with the top
reach_down = min(cap_y - GAP - STRIP - 0.6, min(rail[1] for rail in rails if rail[0] == "cf_plate"))
sum_x = named["input"]["end"] + 1.5
plate_x = max([row["end"] + 2.0 for row in rows if row["tap"] > reach_down] + [sum_x + 3.0])
cap_x = round(plate_x + 13.0, 2)

# delay cells below the first row
cells = pya.Layout()
cells.read(kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
delay = layout.create_cell("sg13g2_dlygate4sd1_1")
delay.copy_tree(cells.cell("sg13g2_dlygate4sd1_1"))
for k, (port, net) in enumerate((("sense", "sense_on"), ("sense_b", "sense_off"))):
    cell_x, cell_y = row_x, 0.5 + k * 6.5
    top.insert(pya.DCellInstArray(delay.cell_index(), pya.DTrans(cell_x, cell_y)))
    label("metal1", port, cell_x + 0.54, cell_y + 1.68)
    # the output's metal is a bar only 0.26 um wide, so its via gets no pad there
    for pin_x, pin_y, pin in ((cell_x + 0.5, cell_y, "vss"), (cell_x + 0.5, cell_y + 3.78, "vdd"), (cell_x + 3.5575, cell_y + 2.69, net)):
        via(1, pin_x, pin_y, pads=(pin != net, True))
        rails.append([pin, pin_y, pin_x - 0.3, pin_x + 0.3])

# rails on metal2: to their track, or for sum and cf_plate to the right
for net, rail_y, left, right in rails:
    if net in track_x:
        left = min(left, track_x[net] - track_width[net] / 2)
    elif net == "sum":
        right = sum_x + 0.3
    elif net == "cf_plate":
        right = plate_x + 0.3
    box("metal2", left, rail_y - RAIL / 2, right, rail_y + RAIL / 2)
    if net in ports and net not in track_x and net != "sum":
        label("metal2", net, left + 0.2, rail_y)
for net, middle in track_x.items():
    ys = [rail[1] for rail in rails if rail[0] == net]
    half = track_width[net] / 2
    box("metal3", middle - half, min(ys) - 0.3, middle + half, max(ys) + 0.3)
    for rail_y in ys:
        for k in range(int(2 * half / 0.45)):
            via(2, middle - half + 0.3 + k * 0.45 if half > 0.3 else middle, rail_y)
    if net in ports:
        label("metal3", net, middle, max(ys))

# sum: the input row's two rails, joined and taken up to the top plate
low = named["input"]["slots"]["below", "sum"]
box("metal3", sum_x - 0.3, low - 0.3, sum_x + 0.3, sum_y + 0.3)
via(2, sum_x, low)
via(2, sum_x, sum_y)
label("metal3", "sum", sum_x, (low + sum_y) / 2)
stack(sum_x, sum_y, 3, 5)
box("metal5", sum_x - 0.6, sum_y - 0.6, sum_x + 0.6, sum_y + 0.6)
box("topvia1", sum_x - 0.21, sum_y - 0.21, sum_x + 0.21, sum_y + 0.21)
box("topmetal1", sum_x - 1.5, sum_y - 1.5, cap_x + 2.0, sum_y + 1.5)

# cf_plate: the switch rails, joined and taken up to the bottom plate below sum's path
ys = [rail[1] for rail in rails if rail[0] == "cf_plate"]
box("metal3", plate_x - 0.3, min(ys) - 0.3, plate_x + 0.3, plate_y + 0.3)
for rail_y in ys:
    via(2, plate_x, rail_y)
stack(plate_x, plate_y, 3, 5)
box("metal5", plate_x - 0.6, plate_y - 0.6, cap_x, plate_y + 0.6)

# feedback capacitor, two halves in a ring of dummies; every top plate is widened to a plain
# rectangle, because the pcell's stops short by an amount that depends on its size
def capacitor(left, bottom, width, length):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:.2f}u", "l": f"{length:.2f}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left, bottom)))
    box("topmetal1", left - 0.02, bottom - 0.02, left + width + 0.02, bottom + length + 0.02)


capacitor(cap_x, cap_y, SIDE, SIDE)
capacitor(cap_x, cap_y + SIDE + 1.2, SIDE, SIDE)
box("topmetal1", cap_x - 0.02, cap_y, cap_x + SIDE + 0.02, cap_y + HEIGHT)
box("metal5", cap_x - 0.6, cap_y, cap_x + SIDE + 0.6, cap_y + HEIGHT)
opening = round(plate_y - 5.0, 2), round(sum_y + 5.0, 2)  # where the two plates' wires enter
left, right = cap_x - GAP - STRIP, cap_x + SIDE + GAP
lowest, highest = cap_y - GAP - STRIP, cap_y + HEIGHT + GAP
for strip in ((left, lowest, SIDE + 2 * (GAP + STRIP), STRIP), (left, highest, SIDE + 2 * (GAP + STRIP), STRIP),
              (right, lowest + STRIP + 1.0, STRIP, HEIGHT + 2 * GAP - 2.0),
              (left, lowest + STRIP + 1.0, STRIP, opening[0] - lowest - STRIP - 1.0),
              (left, opening[1], STRIP, highest - 1.0 - opening[1])):
    capacitor(*strip)
for corner_x, corner_y in ((left, lowest + STRIP), (right, lowest + STRIP), (left, highest - 1.0), (right, highest - 1.0)):
    box("topmetal1", corner_x - 0.02, corner_y - 0.5, corner_x + STRIP + 0.02, corner_y + 1.5)
    box("metal5", corner_x - 0.6, corner_y - 0.5, corner_x + STRIP + 0.6, corner_y + 1.5)
# the ring's two plates joined, and taken to vss at the tap of the nmos row below
tie_x, tie_y = left - 2.0, lowest + STRIP / 2
box("metal5", left - 3.5, lowest - 0.6, left, lowest + STRIP + 0.6)
box("topmetal1", left - 3.5, lowest - 0.02, left, lowest + STRIP + 0.02)
box("topvia1", tie_x - 0.21, tie_y - 0.21, tie_x + 0.21, tie_y + 0.21)
stack(tie_x, tie_y - 1.5, 3, 5)
ground = max((row for row in rows if row["body"] == "vss" and row["tap"] < reach_down - 1.0), key=lambda row: row["tap"])
box("metal3", tie_x - 0.3, ground["tap"] - 0.3, tie_x + 0.3, tie_y - 1.2)
via(2, tie_x, ground["tap"])
box("metal2", ground["end"] - 0.5, ground["tap"] - RAIL / 2, tie_x + 0.3, ground["tap"] + RAIL / 2)

os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
layout.write(target)
outline = top.dbbox()
print(f"chargeamp {outline.width():.1f} x {outline.height():.1f} um, {outline.area():.0f} um2")
if picture:
    view = pya.LayoutView()
    view.load_layout(target, True)
    view.load_layer_props(kit + "/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(picture, 800, 800)
