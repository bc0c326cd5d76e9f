import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing, and the enclosures of the layer below and above
CUTS = {
    "licon": (0.17, 0.17, None, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
STACK_CUTS = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
WIDTHS = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
AREAS = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}

# comparator wiring widths
LINE = 0.23
TRACK = 0.3

# units by bar along the row, 0 for a dummy
# the left third counts up, the middle third steps down by two and the right third is the left one rotated by four,
# so the three bars of every unit average to the middle bar of the row
ROW = [0, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 5, 9, 4, 8, 3, 7, 2, 6, 1, 6, 7, 8, 9, 1, 2, 3, 4, 5, 0, 0, 0]
CHAIN = ["top", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "ref", "vss"]
BAR_LENGTH = 105.71
TRACK_PITCH = 0.45

# top floorplan, left to right
STRAP = 1.25
FEED = 2.0
LEFT = 3.0
CHANNEL = 13.6
COMPARATOR_GAP = 1.0
ROW_GAP = 1.5
GROUND_BAR = 2.0

# channel column offsets
# the vss trunk runs between hi and lo to keep them from coupling, so lo passes under it on met2 into gw_and
COLUMNS = {"hi": 1.4, "vss": 3.2, "lo": 5.0, "out": 5.8, "en": 7.1, "ibias": 8.4, "vbp": 9.4, "vbc": 10.2, "vdd": 11.8}
HOP = 0.6

SIGNAL = 0.4
STUB = 0.3
TRUNK = 2.0
PIN_ROUTE = 2.5


def generated(library, device, **parameters):
    # one unit from the kit's own Magic generator, added to the library; returns its cell
    folder = OUTPUT / "units"
    folder.mkdir(parents=True, exist_ok=True)
    name = "unit_" + device.split("__")[-1] + "".join(f"_{key}{value}" for key, value in parameters.items()).replace(".", "p")
    if name in {cell.name for cell in library.cells}:
        return library[name]
    words = " ".join(f"{key} {value}" for key, value in parameters.items())

    # a saved unit would be reloaded without its generated subcell, so Magic always starts afresh
    (folder / f"{name}.mag").unlink(missing_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(f"load {name}\nbox 0 0 0 0\nmagic::gencell sky130::{device} unit {words}\n"
                      f"save {name}\ngds write {name}.gds\nquit -noprompt\n")
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    units = gdstk.read_gds(folder / f"{name}.gds")
    for cell in units.cells:
        if cell.name != name and cell.name not in {known.name for known in library.cells}:
            library.add(cell)
    top = units[name]
    library.add(top)
    return top


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    return x0, y0, x1, y1


def label(cell, layer, text, x, y):
    layer, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1):
    size, space, _, _ = CUTS[layer]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def grown(box, margin, vertical=None):
    x0, y0, x1, y1 = box
    vertical = margin if vertical is None else vertical
    return x0 - margin, y0 - vertical, x1 + margin, y1 + vertical


def wire(cell, layer, points, width=None):
    width = width or WIDTHS[layer]
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{layer} wire from {xa, ya} to {xb, yb} is not straight")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    # a stack of cuts from one routing layer to another, each level padded to its enclosure and area
    start, end = STACK.index(bottom), STACK.index(top)
    for level in range(start, end):
        layer = STACK_CUTS[STACK[level]]
        size, space, below, above = CUTS[layer]
        pitch = size + space
        width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
        box = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        cuts(cell, layer, *box)
        for metal, margin in ((STACK[level], below), (STACK[level + 1], above)):
            pad = grown(box, margin)
            short = AREAS[metal] / (pad[2] - pad[0])
            if pad[3] - pad[1] < short:
                pad = (pad[0], y - short / 2 - GRID, pad[2], y + short / 2 + GRID)
            rect(cell, metal, *pad)


def column(cell, x, y0, y1):
    # diffusion contacts from licon up to a met1 strip
    rows = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (rows - 1) * 0.34 + 0.17
    cuts(cell, "licon", x - 0.085, (y0 + y1 - span) / 2, x + 0.085, (y0 + y1 + span) / 2)
    li = rect(cell, "li", x - 0.085, (y0 + y1 - span) / 2 - 0.085, x + 0.085, (y0 + y1 + span) / 2 + 0.085)
    rows = max(1, int((li[3] - li[1] - 0.17) / 0.36 + 1e-9) + 1)
    span = (rows - 1) * 0.36 + 0.17
    cuts(cell, "mcon", x - 0.085, (y0 + y1 - span) / 2, x + 0.085, (y0 + y1 + span) / 2)
    return rect(cell, "met1", x - 0.145, (y0 + y1 - span) / 2 - 0.06, x + 0.145, (y0 + y1 + span) / 2 + 0.06)


def head(cell, x, edge, l, side):
    # gate contact beyond the diffusion edge, far enough that its met1 clears the drain strips
    sign = 1 if side == "top" else -1
    near, far = edge + sign * 0.30, edge + sign * 0.47
    half = max(l / 2, 0.165)
    rect(cell, "poly", x - l / 2, edge, x + l / 2, far + sign * 0.08)
    rect(cell, "poly", x - half, near - sign * 0.08, x + half, far + sign * 0.08)
    rect(cell, "licon", x - 0.085, near, x + 0.085, far)
    rect(cell, "li", x - 0.175, near - sign * 0.01, x + 0.175, far + sign * 0.01)
    rect(cell, "mcon", x - 0.085, near, x + 0.085, far)
    return rect(cell, "met1", x - 0.145, near - sign * 0.06, x + 0.145, far + sign * 0.06)


def mos(cell, x, y, kind, w, l, gates, contacts, heads="top", spacing=None):
    # one diffusion with a finger for each gate net, contact columns between them, bottom left at x, y
    if len(contacts) != len(gates) + 1:
        raise ValueError("a row needs one more contact column than fingers")
    pad = max(l, 0.33)
    spacing = spacing or max(0.36, 0.22 + pad - l)
    pitch = spacing + l
    diffusion = rect(cell, "diff", x, y, x + 0.29 + len(gates) * pitch, y + w)
    implant = "nsdm" if kind.startswith("n") else "psdm"
    rect(cell, implant, *grown(diffusion, 0.13))
    if kind.endswith("hvt"):
        rect(cell, "hvtp", *grown(diffusion, 0.2))

    row = {"box": diffusion, "columns": [], "gates": [], "pitch": pitch}
    for index, net in enumerate(contacts):
        xc = x + 0.145 + index * pitch
        row["columns"].append((xc, net, column(cell, xc, y, y + w)))
    for index, net in enumerate(gates):
        xg = x + 0.145 + index * pitch + pitch / 2
        sides = heads[index] if isinstance(heads, (list, tuple)) else heads
        sides = ("top", "bottom") if sides == "both" else (sides,)
        rect(cell, "poly", xg - l / 2, y - 0.14, xg + l / 2, y + w + 0.14)
        for side in sides:
            edge = y + w if side == "top" else y
            row["gates"].append((xg, net, side, head(cell, xg, edge, l, side)))

    # one npc strip for each side with heads, since separate ones would sit closer than their spacing
    for side in ("top", "bottom"):
        xs = [xg for xg, _, where, _ in row["gates"] if where == side]
        if xs:
            sign, edge = (1, y + w) if side == "top" else (-1, y)
            half = max(l / 2, 0.165) + 0.03
            rect(cell, "npc", min(xs) - half, edge + sign * 0.2, max(xs) + half, edge + sign * 0.57)
    return row


def ring(cell, box, kind, width=0.29):
    # tap ring with licons and li all round; kind "p" ties the substrate, "n" a well that the ring sits in
    x0, y0, x1, y1 = box
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3]),
             (x0, outer[1], x1, y0), (x0, y1, x1, outer[3])]
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li", *side)
    for side in sides[:2]:
        cuts(cell, "licon", side[0] + 0.06, side[1] + 0.36, side[2] - 0.06, side[3] - 0.36)
    for side in sides[2:]:
        cuts(cell, "licon", side[0] + 0.12, side[1] + 0.06, side[2] - 0.12, side[3] - 0.06)
    implant = "psdm" if kind == "p" else "nsdm"
    a, b = grown(outer, 0.13), grown(box, -0.13)
    for side in [(a[0], a[1], b[0], a[3]), (b[2], a[1], a[2], a[3]), (b[0], a[1], b[2], b[1]), (b[0], b[3], b[2], a[3])]:
        rect(cell, implant, *side)
    if kind == "n":
        rect(cell, "nwell", *grown(outer, 0.2))
    return outer


def tap(cell, box, kind):
    # a straight tap strip with its licons and li
    rect(cell, "tap", *box)
    rect(cell, "li", *box)
    x0, y0, x1, y1 = box
    if x1 - x0 > y1 - y0:
        cuts(cell, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)
    else:
        cuts(cell, "licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12)
    rect(cell, "psdm" if kind == "p" else "nsdm", *grown(box, 0.13))


def draw_and(library):
    cell = library.new_cell("gw_and")

    # nand3 and inverter
    nand_n = mos(cell, 0, 0, "nfet", 0.84, 0.15, ["en", "lo", "hi"], ["nand", "stack1", "stack2", "vss"])
    inverter_n = mos(cell, 3.0, 0, "nfet", 0.5, 0.15, ["nand"], ["vss", "out"], spacing=0.8)
    nand_p = mos(cell, 0, 3.0, "pfet", 0.42, 0.15, ["en", "lo", "hi"], ["vdd", "nand", "vdd", "nand"], heads="bottom")
    inverter_p = mos(cell, 3.0, 3.0, "pfet", 1.0, 0.15, ["nand"], ["vdd", "out"], heads="bottom", spacing=0.8)

    # rails and taps
    wire(cell, "met2", [(-0.2, 5.2), (4.9, 5.2)], 0.4)
    wire(cell, "met2", [(-0.2, -0.8), (4.9, -0.8)], 0.4)
    tap(cell, (-0.2, 5.7, 4.9, 6.0), "n")
    tap(cell, (-0.2, -1.6, 4.9, -1.3), "p")
    for x in (2.4, 4.6):
        via(cell, x, 5.85, "li", "met1")
        wire(cell, "met1", [(x, 5.85), (x, 5.2)], 0.29)
        via(cell, x, 5.2, "met1", "met2")
        via(cell, x, -1.45, "li", "met1")
        wire(cell, "met1", [(x, -1.45), (x, -0.8)], 0.29)
        via(cell, x, -0.8, "met1", "met2")
    rect(cell, "nwell", -0.5, 2.3, 5.2, 6.3)

    # gate links between the rows
    for (x, net, _, bottom), (_, _, _, top) in zip(nand_n["gates"] + inverter_n["gates"], nand_p["gates"] + inverter_p["gates"]):
        wire(cell, "met1", [(x, (bottom[1] + bottom[3]) / 2), (x, (top[1] + top[3]) / 2)], 0.29)
        if net != "nand":
            label(cell, "met1", net, x, 1.9)

    # supplies
    for x, net, _ in nand_p["columns"] + inverter_p["columns"]:
        height = {"vdd": 5.2, "nand": 4.5}.get(net)
        if height:
            wire(cell, "met1", [(x, 3.2), (x, height)], 0.29)
            via(cell, x, height, "met1", "met2")
    for x, net, _ in nand_n["columns"] + inverter_n["columns"]:
        if net == "vss":
            wire(cell, "met1", [(x, 0.2), (x, -0.8)], 0.29)
            via(cell, x, -0.8, "met1", "met2")

    # nand to the pull-down and the inverter gate
    nand_x = nand_n["columns"][0][0]
    gate_x = inverter_n["gates"][0][0]
    wire(cell, "met2", [(nand_x, 0.4), (nand_x, 4.5), (3.145, 4.5), (3.145, 1.9), (gate_x, 1.9)], 0.2)
    via(cell, nand_x, 0.4, "met1", "met2")
    via(cell, gate_x, 1.9, "met1", "met2")

    # output
    out_x = inverter_n["columns"][1][0]
    wire(cell, "met2", [(out_x, 0.25), (out_x, 3.5)], 0.2)
    via(cell, out_x, 0.25, "met1", "met2")
    via(cell, out_x, 3.5, "met1", "met2")

    label(cell, "met2", "vdd", 0.0, 5.2)
    label(cell, "met2", "vss", 0.0, -0.8)
    label(cell, "met2", "out", out_x, 2.0)
    return cell


def strap(cell, outer, inner):
    # met1 over the li of a tap ring, with mcons all round, so the ring joins its net in metal
    sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
             (inner[0], outer[1], inner[2], inner[1]), (inner[0], inner[3], inner[2], outer[3])]
    for index, side in enumerate(sides):
        rect(cell, "met1", *side)
        if index < 2:
            cuts(cell, "mcon", side[0], side[1] + 0.14, side[2], side[3] - 0.14)
        else:
            cuts(cell, "mcon", side[0] + 0.14, side[1], side[2] - 0.14, side[3])


def collector(cell, box, width=0.5, well=0.5):
    # n-tap ring in a well ring of its own, open in the middle so that the devices inside stay on the substrate
    x0, y0, x1, y1 = box
    outer = grown(box, width)
    for side in [(outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3]),
                 (x0, outer[1], x1, y0), (x0, y1, x1, outer[3])]:
        tap(cell, side, "n")
    a, b = grown(outer, well), grown(box, -well)
    for side in [(a[0], a[1], b[0], a[3]), (b[2], a[1], a[2], a[3]), (b[0], a[1], b[2], b[1]), (b[0], b[3], b[2], a[3])]:
        rect(cell, "nwell", *side)
    return outer


def draw_clamp(library):
    cell = library.new_cell("gw_clamp")

    # both diodes in one row, four fingers each
    row = mos(cell, 0, 0, "nfet", 7.0, 0.18, ["middle"] * 4 + ["pin"] * 4,
              ["middle", "vss", "middle", "vss", "middle", "pin", "middle", "pin", "middle"])
    columns = {net: [x for x, name, _ in row["columns"] if name == net] for net in ("middle", "vss", "pin")}
    heads = {net: [x for x, name, _, _ in row["gates"] if name == net] for net in ("middle", "pin")}
    head_y = (row["gates"][0][3][1] + row["gates"][0][3][3]) / 2

    # reverse diode from the kit's generator
    diode = generated(library, "sky130_fd_pr__diode_pw2nd_05v5", w=2.5, l=4)
    diode_x, diode_y = 5.8, 1.0
    cell.add(gdstk.Reference(diode, (diode_x, diode_y)))

    # gate bars
    for net in ("middle", "pin"):
        wire(cell, "met1", [(heads[net][0], head_y), (heads[net][-1], head_y)])
    for x in columns["middle"][:2] + columns["pin"]:
        wire(cell, "met1", [(x, 6.5), (x, head_y)], 0.29)

    # middle node under the row
    for x in columns["middle"]:
        wire(cell, "met1", [(x, 0.5), (x, -0.45)], 0.29)
    wire(cell, "met1", [(columns["middle"][0], -0.45), (columns["middle"][-1], -0.45)], 0.5)

    # guard and collector rings
    inner = (-1.0, -1.3, 14.8, 9.9)
    guard = ring(cell, inner, "p")
    strap(cell, guard, inner)
    outer_box = grown(guard, 1.5)
    outer = collector(cell, outer_box)
    strap(cell, outer, outer_box)
    edge = grown(outer, 0.5)

    # bridges between the rings
    for box in [(guard[0], 2.0, guard[0] - 1.5, 5.0), (guard[2], 2.0, guard[2] + 1.5, 5.0),
                (6.5, guard[3], 9.0, guard[3] + 1.5), (0.4, guard[1], 2.9, guard[1] - 1.5)]:
        rect(cell, "met1", *box)

    # diode anode to the guard ring
    rect(cell, "li", 7.0, inner[1] - 0.05, 9.0, diode_y + 0.05)

    # series resistor from the diode cathode up to the pin plate
    series = generated(library, "sky130_fd_pr__res_generic_po", w=3, l=6, guard=0)
    cell.add(gdstk.Reference(series, (10.8, -0.95)))
    rect(cell, "met1", 8.0, 0.9, 13.78, 2.4)
    via(cell, 12.3, 8.28, "met1", "met2", columns=8, rows=5)

    # vss from the sources down to its pad
    for x in columns["vss"]:
        via(cell, x, 3.5, "met1", "met2", rows=19)
        wire(cell, "met2", [(x, 6.5), (x, -2.0)], 0.5)
    vss_pad = rect(cell, "met2", 0.4, edge[1], 2.9, inner[1])
    via(cell, 1.65, -2.45, "met1", "met2", columns=6, rows=5)

    # pin plate from the drains and the series resistor up to its pad
    for x in columns["pin"]:
        via(cell, x, 3.5, "met1", "met2", rows=19)
    rect(cell, "met2", 2.55, 0.2, diode_x + 3.0, 7.7)
    rect(cell, "met2", 8.5, 7.2, 13.9, 9.35)
    pin_pad = rect(cell, "met2", 5.0, 7.7, 7.5, edge[3])

    label(cell, "met2", "pin", (pin_pad[0] + pin_pad[2]) / 2, pin_pad[3] - 1.0)
    label(cell, "met2", "vss", (vss_pad[0] + vss_pad[2]) / 2, vss_pad[1] + 1.0)
    return cell


def rail(cell, box, kind):
    # tap strip under a met1 strap and a met2 rail, joined by a row of cuts at each level
    x0, y0, x1, y1 = box
    tap(cell, box, kind)
    cuts(cell, "mcon", x0 + 0.2, y0, x1 - 0.2, y1)
    rect(cell, "met1", *box)
    cuts(cell, "via", x0 + 0.2, y0 + 0.085, x1 - 0.2, y1 - 0.085)
    return rect(cell, "met2", *box)


def draw_bias(library):
    cell = library.new_cell("gw_bias")

    # mirror row: dummy, four master fingers, copy, dummy
    # the right dummy shares the copy's drain, so it is tied to nbias and stays off with its gate on its source
    mirror = mos(cell, 0, 10.0, "pfet", 5.0, 1.0, ["vdd", "ibias", "ibias", "ibias", "ibias", "vbp", "nbias"],
                 ["vdd", "vdd", "ibias", "vdd", "ibias", "vdd", "nbias", "nbias"], heads="bottom")

    # switches, inverter and cascode diode beside it
    switches = mos(cell, 11.0, 10.0, "pfet", 0.42, 0.15, ["enb", "en", "en"], ["ibias", "vbp", "vdd", "vbc"],
                   heads="bottom", spacing=0.8)
    inverter_p = mos(cell, 15.0, 10.0, "pfet", 0.42, 0.5, ["en"], ["enb", "vdd"], heads="bottom", spacing=0.8)
    cascode = mos(cell, 17.6, 10.0, "pfet_hvt", 1.0, 4.0, ["vbc"], ["vbc", "vdd"], heads="bottom")

    # sinks side by side with a dummy at each end, each dummy tied to the net of the contact it shares
    sinks = mos(cell, 0, 0, "nfet", 2.0, 4.0, ["nbias", "nbias", "nbias", "vbc"], ["nbias", "nbias", "vss", "vbc", "vbc"])
    pass_n = mos(cell, 18.5, 1.58, "nfet", 0.42, 0.15, ["en"], ["ibias", "vbp"], spacing=0.8)
    inverter_n = mos(cell, 20.5, 1.58, "nfet", 0.42, 0.5, ["en"], ["enb", "vss"], spacing=0.8)

    p_rows = [mirror, switches, inverter_p, cascode]
    n_rows = [sinks, pass_n, inverter_n]
    p_head = (mirror["gates"][0][3][1] + mirror["gates"][0][3][3]) / 2
    n_head = (sinks["gates"][0][3][1] + sinks["gates"][0][3][3]) / 2

    # supplies
    vdd_rail = rail(cell, (-0.3, 15.6, 22.55, 16.2), "n")
    vss_rail = rail(cell, (-0.3, -1.2, 22.55, -0.6), "p")
    rect(cell, "nwell", -0.6, 9.0, 22.85, 16.5)
    for row in p_rows:
        for x, net, box in row["columns"]:
            if net == "vdd":
                wire(cell, "met1", [(x, box[3] - 0.2), (x, 15.9)], 0.29)
    for row in n_rows:
        for x, net, box in row["columns"]:
            if net == "vss":
                wire(cell, "met1", [(x, box[1] + 0.2), (x, -0.9)], 0.29)

    # gate bars, each joined to the columns of its own net beside it
    bars = [(mirror, p_head, "vdd", [0, 1], [0]), (mirror, p_head, "ibias", [2, 4], [1, 2, 3, 4]),
            (mirror, p_head, "nbias", [6, 7], [6]), (switches, p_head, "en", [], [1, 2]),
            (cascode, p_head, "vbc", [0], [0]), (sinks, n_head, "nbias", [0, 1], [0, 1, 2]),
            (sinks, n_head, "vbc", [3, 4], [3])]
    for row, y, net, columns, gates in bars:
        xs = [row["columns"][index][0] for index in columns] + [row["gates"][index][0] for index in gates]
        for index in columns:
            x, _, box = row["columns"][index]
            edge = box[1] + 0.2 if y < box[1] else box[3] - 0.2
            wire(cell, "met1", [(x, edge), (x, y)], 0.29)
        wire(cell, "met1", [(min(xs), y), (max(xs), y)])

    # channel tracks, every drop clear of the others in x
    tracks = {"vbc": 3.3, "en": 4.3, "enb": 5.3, "vbp": 6.3, "ibias": 7.3, "nbias": 8.3}
    drops = [(mirror["gates"][2][0], p_head, "ibias"), (mirror["gates"][5][0], p_head, "vbp"), (mirror["gates"][6][0], p_head, "nbias"),
             (cascode["columns"][0][0], p_head, "vbc"), (1.0, n_head, "nbias"), (16.6, n_head, "vbc")]
    for row in [switches, inverter_p, pass_n, inverter_n]:
        y = p_head if row in p_rows else n_head
        drops += [(x, (box[1] + box[3]) / 2, net) for x, net, box in row["columns"] if net in tracks]
        drops += [(x, y, net) for x, net, _, _ in row["gates"]]
    reach = {net: [] for net in tracks}
    for x, y, net in drops:
        wire(cell, "met1", [(x, y), (x, tracks[net])], 0.29)
        via(cell, x, tracks[net], "met1", "met2")
        reach[net].append(x)

    # ports on the cell's sides
    sides = {"ibias": -0.9, "vbp": -0.9, "en": 23.15, "vbc": 23.15}
    for net, x in sides.items():
        reach[net].append(x)
        rect(cell, "met2", x - 0.3, tracks[net] - 0.3, x + 0.3, tracks[net] + 0.3)
        label(cell, "met2", net, x, tracks[net])
    for net, y in tracks.items():
        wire(cell, "met2", [(min(reach[net]), y), (max(reach[net]), y)], 0.2)
    label(cell, "met2", "vdd", 0.5, (vdd_rail[1] + vdd_rail[3]) / 2)
    label(cell, "met2", "vss", 0.5, (vss_rail[1] + vss_rail[3]) / 2)
    return cell


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def divider_nets():
    # net of each bar end, keyed by bar and side
    nets = {}
    middle = (len(ROW) - 1) / 2
    for unit in range(1, len(CHAIN)):
        bars = [index for index, owner in enumerate(ROW) if owner == unit]
        if len(bars) != 3 or sum(bars) != 3 * middle:
            raise ValueError(f"unit {unit} needs three bars centred on the row, not {bars}")
        if unit % 2 == 0:
            bars.reverse()
        start, turn = ("top", "bottom") if unit % 2 else ("bottom", "top")
        joints = [CHAIN[unit - 1], f"unit{unit}_a", f"unit{unit}_b", CHAIN[unit]]
        for index, bar in enumerate(bars):
            first, second = (start, turn) if index % 2 == 0 else (turn, start)
            nets[bar, first] = joints[index]
            nets[bar, second] = joints[index + 1]
    for bar, owner in enumerate(ROW):
        if owner == 0:
            nets[bar, "top"] = nets[bar, "bottom"] = "vss"
    return nets


def packed_tracks(spans):
    # left-edge packing of horizontal spans onto numbered tracks
    ends, placed = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        free = [index for index, end in enumerate(ends) if end + 1.0 < left]
        if free:
            ends[free[0]] = right
        else:
            ends.append(right)
        placed[net] = free[0] if free else len(ends) - 1
    return placed


def draw_ref(library):
    cell = library.new_cell("gw_ref")

    # resistor row in one guard ring
    row = generated(library, "sky130_fd_pr__res_xhigh_po_0p69", l=BAR_LENGTH, nx=len(ROW), guard=1)
    cell.add(gdstk.Reference(row))
    heads = sorted(boxes(row, "met1"), key=lambda box: (round(centre(box)[0], 2), box[1]))
    if len(heads) != 2 * len(ROW):
        raise ValueError(f"the resistor row has {len(heads)} heads, not {2 * len(ROW)}")
    ends = {}
    for bar in range(len(ROW)):
        ends[bar, "bottom"], ends[bar, "top"] = heads[2 * bar], heads[2 * bar + 1]
    guard = boxes(row, "tap")
    ring_box = (min(box[0] for box in guard), min(box[1] for box in guard),
                max(box[2] for box in guard), max(box[3] for box in guard))
    column = {bar: centre(ends[bar, "top"])[0] for bar in range(len(ROW))}
    nets = divider_nets()

    # guard ring straps
    straps = {}
    for side, x in (("left", ring_box[0] + 0.085), ("right", ring_box[2] - 0.085)):
        rows = int((ring_box[3] - ring_box[1] - 1.0) / 0.36)
        via(cell, x, (ring_box[1] + ring_box[3]) / 2, "li", "met1", rows=rows)
        straps[side] = x + (-0.2 if side == "left" else 0.2)

    # dummies to the straps
    middle = len(ROW) / 2
    for side in ("top", "bottom"):
        for strap, near in (("left", lambda bar: bar < middle), ("right", lambda bar: bar > middle)):
            pads = [ends[bar, side] for bar in range(len(ROW)) if ROW[bar] == 0 and near(bar)]
            x0 = min(min(pad[0] for pad in pads), straps[strap])
            x1 = max(max(pad[2] for pad in pads), straps[strap])
            rect(cell, "met1", x0, pads[0][1], x1, pads[0][3])

    # joints beside each other share a met1 bridge, the others run on met2 tracks outside the ring
    spans = {"top": {}, "bottom": {}}
    for side in ("top", "bottom"):
        members = {}
        for bar in range(len(ROW)):
            if ROW[bar]:
                members.setdefault(nets[bar, side], []).append(bar)
        for net, bars in members.items():
            if len(bars) == 2 and bars[1] - bars[0] == 1:
                left, right = ends[bars[0], side], ends[bars[1], side]
                rect(cell, "met1", left[0], left[1], right[2], right[3])
            elif len(bars) == 2:
                spans[side][net] = bars
    levels = {"top": 0, "bottom": 0}
    for side, sign, start in (("top", 1, ring_box[3]), ("bottom", -1, ring_box[1])):
        placed = packed_tracks({net: (column[bars[0]], column[bars[1]]) for net, bars in spans[side].items()})
        for net, index in placed.items():
            y = start + sign * (0.7 + index * TRACK_PITCH)
            levels[side] = max(levels[side], index + 1)
            wire(cell, "met2", [(column[bar], y) for bar in spans[side][net]], 0.2)
            for bar in spans[side][net]:
                wire(cell, "met1", [(column[bar], centre(ends[bar, side])[1]), (column[bar], y)], 0.29)
                via(cell, column[bar], y, "met1", "met2")
    tracks_top = ring_box[3] + 0.7 + levels["top"] * TRACK_PITCH
    tracks_bottom = ring_box[1] - 0.7 - levels["bottom"] * TRACK_PITCH

    # vss line below the tracks
    vss_y = tracks_bottom - 0.4
    wire(cell, "met1", [(straps["left"], vss_y), (straps["right"], vss_y)], 0.5)
    ground_bar = next(bar for bar in range(len(ROW)) if ROW[bar] and nets[bar, "bottom"] == "vss")
    wire(cell, "met1", [(column[ground_bar], centre(ends[ground_bar, "bottom"])[1]), (column[ground_bar], vss_y)], 0.29)

    # filter capacitor beside the reference riser, bottom plate contact on its right
    # the plates stay 1.5 um from the riser's met3 landing, since Magic wants 1.34 um between capm and other met3
    ref_bar = max(bar for bar in range(len(ROW)) if ROW[bar] and nets[bar, "top"] == "ref")
    ref_x = column[ref_bar]
    filter_cap = generated(library, "sky130_fd_pr__cap_mim_m3_1", w=22.21, l=22.21)
    (cap_x0, cap_y0), (cap_x1, cap_y1) = filter_cap.bounding_box()
    cap_origin = (ref_x + 1.5 - cap_x0, tracks_top + 1.2 - cap_y0)
    cell.add(gdstk.Reference(filter_cap, cap_origin))
    plate = boxes(filter_cap, "met4")
    top_plate = max(plate, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    top_plate = (top_plate[0] + cap_origin[0], top_plate[1] + cap_origin[1], top_plate[2] + cap_origin[0], top_plate[3] + cap_origin[1])
    cap_top = cap_origin[1] + cap_y1
    bottom_contact = (cap_origin[0] + cap_x1 - 1.0, (top_plate[1] + top_plate[3]) / 2)
    via(cell, *bottom_contact, "met2", "met3")
    wire(cell, "met2", [bottom_contact, (straps["right"], bottom_contact[1])], 0.4)
    via(cell, straps["right"], bottom_contact[1], "met1", "met2")

    # reference riser to the top plate and the ref pad
    top_edge = cap_top + 1.0
    wire(cell, "met1", [(ref_x, centre(ends[ref_bar, "top"])[1]), (ref_x, top_edge - 0.3)], 0.29)
    plate_y = (top_plate[1] + top_plate[3]) / 2
    via(cell, ref_x, plate_y, "met1", "met4")
    wire(cell, "met4", [(ref_x, plate_y), (top_plate[0] + 0.5, plate_y)], 1.0)

    # switch in the well under the vdd rail
    well = (0.7, top_edge - 8.0, 10.2, top_edge - 2.0)
    ring(cell, well, "n")
    rail = top_edge - 1.2
    wire(cell, "met2", [(0.9, rail), (10.0, rail)], 0.5)
    switch = mos(cell, 5.6, top_edge - 5.2, "pfet", 2.5, 0.5, ["enb"] * 4, ["vdd", "top", "vdd", "top", "vdd"], heads="bottom")
    for x, net, box in switch["columns"]:
        if net == "vdd":
            wire(cell, "met1", [(x, box[3] - 0.2), (x, rail)], 0.29)
            via(cell, x, rail, "met1", "met2")
        else:
            via(cell, x, box[1] + 0.3, "met1", "met2")
    gate_y = centre(switch["gates"][0][3])[1]
    wire(cell, "met1", [(switch["gates"][0][0], gate_y), (switch["gates"][-1][0], gate_y)], 0.29)
    via(cell, 3.4, well[3] + 0.145, "li", "met1")
    wire(cell, "met1", [(3.4, well[3] + 0.145), (3.4, rail)], 0.29)
    via(cell, 3.4, rail, "met1", "met2")

    # divider top to the switch drains
    drain_y = switch["columns"][1][2][1] + 0.3
    top_bar = next(bar for bar in range(len(ROW)) if nets.get((bar, "top")) == "top")
    top_x = column[top_bar]
    wire(cell, "met1", [(top_x, centre(ends[top_bar, "top"])[1]), (top_x, drain_y)], 0.29)
    via(cell, top_x, drain_y, "met1", "met2")
    wire(cell, "met2", [(top_x, drain_y), (switch["columns"][-2][0], drain_y)], 0.2)

    # enable inverter
    inverter_p = mos(cell, 1.2, top_edge - 3.5, "pfet", 0.42, 0.5, ["en"], ["vdd", "enb"], heads="bottom", spacing=0.8)
    inverter_n = mos(cell, 1.2, top_edge - 10.0, "nfet", 0.42, 0.5, ["en"], ["vss", "enb"], spacing=0.8)
    en_x = inverter_p["gates"][0][0]
    wire(cell, "met1", [(en_x, centre(inverter_n["gates"][0][3])[1]), (en_x, top_edge - 0.3)], 0.29)
    enb_x = inverter_p["columns"][1][0]
    wire(cell, "met1", [(enb_x, centre(inverter_n["columns"][1][2])[1]), (enb_x, centre(inverter_p["columns"][1][2])[1])], 0.29)
    via(cell, enb_x, gate_y, "met1", "met2")
    via(cell, switch["gates"][0][0], gate_y, "met1", "met2")
    wire(cell, "met2", [(enb_x, gate_y), (switch["gates"][0][0], gate_y)], 0.2)
    source_x = inverter_p["columns"][0][0]
    wire(cell, "met1", [(source_x, centre(inverter_p["columns"][0][2])[1]), (source_x, rail)], 0.29)
    via(cell, source_x, rail, "met1", "met2")

    # inverter ground and its substrate tap
    ground_y = top_edge - 11.05
    tap(cell, (0.6, ground_y - 0.15, 3.4, ground_y + 0.15), "p")
    via(cell, 3.0, ground_y, "li", "met1")
    wire(cell, "met1", [(straps["left"], ground_y), (3.0, ground_y)], 0.29)
    ground_x = inverter_n["columns"][0][0]
    wire(cell, "met1", [(ground_x, centre(inverter_n["columns"][0][2])[1]), (ground_x, ground_y)], 0.29)

    # straps to the vss line and the pads
    wire(cell, "met1", [(straps["left"], vss_y), (straps["left"], top_edge - 0.3)], 0.6)
    wire(cell, "met1", [(straps["right"], vss_y), (straps["right"], bottom_contact[1])], 0.6)

    # port pads on the top top_edge
    pads = {"vss": straps["left"], "en": en_x, "vdd": 9.0, "ref": ref_x}
    for name, x in pads.items():
        if name != "vdd":
            via(cell, x, top_edge - 0.3, "met1", "met2")
        rect(cell, "met2", x - 0.3, top_edge - 0.6, x + 0.3, top_edge)
        label(cell, "met2", name, x, top_edge - 0.3)
    rect(cell, "met2", pads["vdd"] - 0.3, rail, pads["vdd"] + 0.3, top_edge)

    return cell


def drop(cell, x, y):
    via(cell, x, y, "met1", "met2")


def line(cell, x, y0, y1):
    wire(cell, "met1", [(x, y0), (x, y1)], LINE)


def track(cell, y, x0, x1):
    wire(cell, "met2", [(x0, y), (x1, y)], TRACK)


def pad(cell, net, x, y):
    # met2 landing pad at the cell edge
    rect(cell, "met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    label(cell, "met2", net, x, y)


def middle(box):
    return (box[1] + box[3]) / 2


def union(boxes):
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


def bridge(cell, row, gate, column):
    # a gate head joined to a contact column of the same row
    xg, _, _, head = row["gates"][gate]
    xc, _, box = row["columns"][column]
    y = middle(head)
    wire(cell, "met1", [(xg, y), (xc, y)], 0.29)
    line(cell, xc, middle(box), y)


def draw_comp(library):
    cell = library.new_cell("gw_comp")
    width, height = 36.0, 30.2
    ground, supply = 0.3, 29.7
    origin = 7.355

    # supply rails over their taps
    tap(cell, (0.2, ground - 0.15, width - 0.2, ground + 0.15), "p")
    rect(cell, "met2", 0.0, ground - 0.3, width, ground + 0.3)
    tap(cell, (3.7, supply - 0.15, 33.3, supply + 0.15), "n")
    rect(cell, "met2", 0.0, supply - 0.3, width, supply + 0.3)
    label(cell, "met2", "vss", 0.3, ground)
    label(cell, "met2", "vdd", 0.3, supply)

    # diode loads above the cross-coupled pair, each ABBA in one diffusion with separate vss dummies
    # two fingers a device, since narrower fingers fall in another model bin and shift the width ratio that sets the hysteresis
    # the load row sits 0.84 um left of the cross row, so that every column of both rows has a vertical of its own
    cross = mos(cell, origin, 1.2, "nfet", 1.15, 3, ["a", "b", "b", "a"], ["b", "vss", "a", "vss", "b"], heads="top")
    loads = mos(cell, origin - 0.84, 4.5, "nfet", 1.0, 3, ["a", "b", "b", "a"], ["a", "vss", "b", "vss", "a"], heads="top")
    dummies = []
    for y, w in ((1.2, 1.15), (4.5, 1.0)):
        for x in (origin - 4.76, cross["box"][2] + 0.27):
            dummies.append(mos(cell, x, y, "nfet", w, 3, ["vss"], ["vss", "vss"], heads="top"))
    for row in (cross, loads):
        boxes = [row["box"]] + [dummy["box"] for dummy in dummies if dummy["box"][1] == row["box"][1]]
        rect(cell, "nsdm", *grown(union(boxes), 0.13, 0.13))
    for dummy in dummies:
        outer = 0 if dummy["box"][0] < origin else 1
        bridge(cell, dummy, 0, outer)
        for x, _, box in dummy["columns"]:
            line(cell, x, ground, middle(box))
            via(cell, x, ground, "li", "met2")
    for gate, column in ((0, 0), (1, 2), (2, 2), (3, 4)):
        bridge(cell, loads, gate, column)

    # a and b tracks between the rows, vss straight down to the rail
    tracks = {"b": 3.35, "a": 3.95}
    ends = {"a": [], "b": []}
    for x, net, box in loads["columns"] + cross["columns"]:
        if net == "vss":
            line(cell, x, ground, middle(box))
            via(cell, x, ground, "li", "met2")
        else:
            line(cell, x, middle(box), tracks[net])
            drop(cell, x, tracks[net])
            ends[net].append(x)
    for x, net, _, head in cross["gates"]:
        line(cell, x, middle(head), tracks[net])
        drop(cell, x, tracks[net])
        ends[net].append(x)
    b_side = 25.8
    ends["b"].append(b_side)
    for net, xs in ends.items():
        track(cell, tracks[net], min(xs), max(xs))

    # input pair, ABBA of two-finger units with tail dummies, in its own well on the tail
    gates = ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"]
    contacts = ["tail", "tail", "a", "tail", "b", "tail", "b", "tail", "a", "tail", "tail"]
    sides = ["top" if net == "inp" else "bottom" for net in gates]
    pair = mos(cell, origin - 4.24, 7.8, "pfet", 5, 1, gates, contacts, heads=sides)
    well = ring(cell, grown(pair["box"], 0.4, 0.9), "n")
    bridge(cell, pair, 0, 0)
    bridge(cell, pair, 9, 10)

    # gate strips out to the left edge
    for net in ("inp", "inn"):
        heads = [(x, head) for x, name, _, head in pair["gates"] if name == net]
        y = middle(heads[0][1])
        for x, _ in heads:
            drop(cell, x, y)
        track(cell, y, 0.15, max(x for x, _ in heads))
        pad(cell, net, 0.3, y)

    # pair drains and tail over the diffusion, a and b up from the load row
    pair_tracks = {"b": 8.8, "a": 10.0, "tail": 11.4}
    for x, net, _ in pair["columns"]:
        drop(cell, x, pair_tracks[net])
    load_a, load_b = loads["columns"][0], loads["columns"][2]
    entry_a, entry_b = pair["gates"][2][0], pair["gates"][7][0]
    head_y = middle(loads["gates"][0][3])
    jog = 6.3
    wire(cell, "met1", [(load_a[0], head_y), (load_a[0], jog), (entry_a, jog), (entry_a, pair_tracks["a"])], LINE)
    wire(cell, "met1", [(load_b[0], head_y), (load_b[0], jog), (entry_b, jog), (entry_b, pair_tracks["b"])], LINE)
    drop(cell, entry_a, pair_tracks["a"])
    drop(cell, entry_b, pair_tracks["b"])
    for net, entry in (("a", [entry_a]), ("b", [entry_b]), ("tail", [])):
        xs = [x for x, name, _ in pair["columns"] if name == net] + entry
        track(cell, pair_tracks[net], min(xs), max(xs))

    # well taps tied to the centre tail column
    centre, _, centre_box = pair["columns"][5]
    for y in ((well[1] + pair["box"][1] - 0.9) / 2, (well[3] + pair["box"][3] + 0.9) / 2):
        via(cell, centre, y, "li", "met1")
        line(cell, centre, y, middle(centre_box))

    # tail and output cascodes
    cascode = mos(cell, centre - 2.865, 16.6, "pfet", 5, 1, ["vbc"] * 6, ["tail", "tailx"] * 3 + ["tail"], heads="bottom")
    output = mos(cell, cascode["box"][0] + 7 * 1.36, 16.6, "pfet", 5, 1, ["vbc"], ["loadx", "out"], heads="bottom")
    bias_y = middle(cascode["gates"][0][3])
    for x, _, _, _ in cascode["gates"] + output["gates"]:
        drop(cell, x, bias_y)
    track(cell, bias_y, 0.15, output["gates"][0][0])
    pad(cell, "vbc", 0.3, bias_y)
    tails = [x for x, net, _ in cascode["columns"] if net == "tail"]
    for x in tails:
        drop(cell, x, 17.8)
    track(cell, 17.8, min(tails), max(tails))
    line(cell, centre, middle(centre_box), middle(cascode["columns"][2][2]))

    # vbp mirrors, one finger size side by side
    # the single hold finger leaves the row ending on its drain, so the dummy beside it is a diffusion of its own
    contacts = ["vdd", "vdd"] + ["tailx", "vdd"] * 3 + ["loadx", "vdd"] * 2 + ["tailx", "vdd"] * 3 + ["hold"]
    mirror = mos(cell, cascode["box"][0] - 3.4, 23.3, "pfet", 5, 1, ["vdd"] + ["vbp"] * 17, contacts, heads="top")
    spare = mos(cell, mirror["box"][2] + 0.27, 23.3, "pfet", 5, 1, ["vdd"], ["vdd", "vdd"], heads="top")
    rect(cell, "psdm", mirror["box"][2], 23.17, spare["box"][0], 28.43)
    bridge(cell, mirror, 0, 0)
    bridge(cell, spare, 0, 0)
    mirror_y = middle(mirror["gates"][0][3])
    heads = [x for x, net, _, _ in mirror["gates"] if net == "vbp"]
    for x in heads:
        drop(cell, x, mirror_y)
    track(cell, mirror_y, 0.15, max(heads))
    pad(cell, "vbp", 0.3, mirror_y)
    for x, net, box in mirror["columns"] + spare["columns"]:
        if net == "vdd":
            line(cell, x, middle(box), supply)
            via(cell, x, supply, "li", "met2")

    # mirror drains to the cascode sources
    channel = {"tailx": 22.15, "loadx": 22.75}
    ends = {"tailx": [], "loadx": []}
    for x, net, box in mirror["columns"] + cascode["columns"] + output["columns"]:
        if net in channel:
            line(cell, x, middle(box), channel[net])
            drop(cell, x, channel[net])
            ends[net].append(x)
    for net, xs in ends.items():
        track(cell, channel[net], min(xs), max(xs))

    # enable inverter, one device above the other
    inverter_p = mos(cell, 32.0, 16.6, "pfet", 0.42, 0.5, ["en"], ["enb", "vdd"], heads="bottom")
    inverter_n = mos(cell, 32.0, 8.0, "nfet", 0.42, 0.5, ["en"], ["enb", "vss"], heads="top")
    line(cell, inverter_p["columns"][1][0], middle(inverter_p["columns"][1][2]), supply)
    via(cell, inverter_p["columns"][1][0], supply, "li", "met2")
    enb_x, en_x = inverter_p["columns"][0][0], inverter_p["gates"][0][0]
    line(cell, enb_x, middle(inverter_p["columns"][0][2]), middle(inverter_n["columns"][0][2]))
    line(cell, en_x, middle(inverter_p["gates"][0][3]), middle(inverter_n["gates"][0][3]))
    rect(cell, "nwell", mirror["box"][0] - 0.4, 15.5, 33.6, height)

    # second stage, start-up hold, and the disable and hold pull-downs
    # each placed so that its gate sits on the vertical that brings the gate net
    gain = mos(cell, loads["columns"][4][0] - 0.825, 8.0, "nfet", 1.5, 1, ["a", "a"], ["vss", "out", "vss"], heads="bottom")
    sense = mos(cell, b_side - 1.435, 8.0, "nfet", 2, 0.5, ["b", "b"], ["vss", "hold", "vss"], heads="bottom")
    pulldowns = mos(cell, mirror["columns"][-1][0] - 1.57, 8.0, "nfet", 0.42, 0.15, ["enb", "hold"], ["vss", "out", "vss"],
                    heads="top", spacing=0.8)
    rect(cell, "nsdm", *grown(union([sense["box"], pulldowns["box"]]), 0.13, 0.13))
    for row, x, y in ((gain, loads["columns"][4][0], head_y), (sense, b_side, tracks["b"])):
        head = middle(row["gates"][0][3])
        wire(cell, "met1", [(row["gates"][0][0], head), (row["gates"][1][0], head)], 0.29)
        line(cell, x, y, head)
    drop(cell, b_side, tracks["b"])

    # local vss over its tap, fed from the rail beside the load rows
    tap(cell, (19.2, 6.85, 33.3, 7.15), "p")
    track(cell, 7.0, 19.42, 33.005)
    for x, net, box in gain["columns"] + sense["columns"] + pulldowns["columns"] + inverter_n["columns"]:
        if net == "vss":
            line(cell, x, middle(box), 7.0)
            via(cell, x, 7.0, "li", "met2")
    for x in (sense["columns"][2][0], 30.0, inverter_n["columns"][1][0]):
        line(cell, x, ground, 7.0)
        via(cell, x, ground, "li", "met2")
        drop(cell, x, 7.0)

    # hold, out, enb and en tracks above the second stage
    upper = {"hold": 10.8, "out": 11.6, "enb": 12.4, "en": 13.2}
    ends = {"hold": [], "out": [width - 0.15], "enb": [enb_x], "en": [en_x, width - 0.15]}
    columns = [mirror["columns"][-1], output["columns"][1]] + gain["columns"] + sense["columns"] + pulldowns["columns"]
    starts = [(x, net, middle(box)) for x, net, box in columns if net in upper]
    starts += [(x, net, middle(head)) for x, net, _, head in pulldowns["gates"]]
    for x, net, y in starts:
        line(cell, x, y, upper[net])
        drop(cell, x, upper[net])
        ends[net].append(x)
    drop(cell, enb_x, upper["enb"])
    drop(cell, en_x, upper["en"])
    for net, xs in ends.items():
        track(cell, upper[net], min(xs), max(xs))
    pad(cell, "out", width - 0.3, upper["out"])
    pad(cell, "en", width - 0.3, upper["en"])
    return cell


class Block:
    # a placed leaf, with the ports and pads that its own labels on met1 and met2 mark
    def __init__(self, top, cell, origin, flipped=False):
        self.origin = origin
        self.flipped = flipped
        top.add(gdstk.Reference(cell, origin, x_reflection=flipped))
        self.box = self.frame(bounds(cell))
        self.ports = {}
        metals = {LABELS["met1"]: LAYERS["met1"], LABELS["met2"]: LAYERS["met2"]}
        for text in cell.labels:
            layer = metals.get((text.layer, text.texttype))
            if layer is None or text.text in self.ports:
                continue
            pads = [polygon for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == layer and polygon.contain(text.origin)]
            if not pads:
                raise ValueError(f"{cell.name} labels {text.text} off its metal")
            (x0, y0), (x1, y1) = max(pads, key=lambda polygon: polygon.area()).bounding_box()
            self.ports[text.text] = (self.point(*text.origin), self.frame((x0, y0, x1, y1)))

    def point(self, x, y):
        return snap(self.origin[0] + x), snap(self.origin[1] + (-y if self.flipped else y))

    def frame(self, box):
        (x0, y0), (x1, y1) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def port(self, name):
        return self.ports[name][0]

    def pad(self, name):
        return self.ports[name][1]


def bounds(cell, flipped=False):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x0, -y1, x1, -y0) if flipped else (x0, y0, x1, y1)


def label_y(cell, name):
    return next(text.origin[1] for text in cell.labels if text.text == name)


def path(cell, layer, points, width):
    wire(cell, layer, [(snap(x), snap(y)) for x, y in points], width)


def array(cell, box, most=4):
    # the largest via2 array that the box holds, up to most cuts a side
    size, space, below, _ = CUTS["via2"]
    counts = [max(1, min(most, int((length - size - 2 * below) / (size + space) + 1e-9) + 1))
              for length in (box[2] - box[0], box[3] - box[1])]
    via(cell, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, "met2", "met3", *counts)


def hop(cell, start, turn, end):
    # met2 under the channel columns, met3 beyond them
    x, y = start
    via(cell, x, y, "met2", "met3")
    path(cell, "met2", [start, (turn, y)], STUB)
    via(cell, turn, y, "met2", "met3")
    path(cell, "met3", [(turn, y), end], SIGNAL)


def draw_top(library, cells):
    leaves = {cell.name: cell for cell in cells}
    top = library.new_cell("gelid_window")

    # reference on the far side
    comparator = bounds(leaves["gw_comp"])
    edge = LEFT + comparator[2] - comparator[0]
    reference_box = bounds(leaves["gw_ref"])
    reference = Block(top, leaves["gw_ref"], (edge + CHANNEL - reference_box[0], -reference_box[1]))
    ceiling = reference.box[3]

    # the lower comparator is flipped, so that its inp and the upper inn face each other across the shared ground
    upper = Block(top, leaves["gw_comp"], (LEFT - comparator[0], ceiling - 1.0 - comparator[3]))
    flipped = bounds(leaves["gw_comp"], flipped=True)
    lower = Block(top, leaves["gw_comp"], (LEFT - comparator[0], upper.box[1] - COMPARATOR_GAP - flipped[3]),
                  flipped=True)

    # clamp above the ground bar
    clamp_box = bounds(leaves["gw_clamp"])
    clamp = Block(top, leaves["gw_clamp"], (LEFT - clamp_box[0], GROUND_BAR + 0.5 - clamp_box[1]))
    pin_pad = clamp.pad("pin")
    pin_y = snap((pin_pad[1] + pin_pad[3]) / 2)

    # buffer row right under the comparators, since lo rises on 0.1 uA and 10 fF more on it delays an edge by 0.1 us
    bias_box, logic_box = bounds(leaves["gw_bias"]), bounds(leaves["gw_and"])
    rise = label_y(leaves["gw_bias"], "vdd") - label_y(leaves["gw_and"], "vdd")
    row_top = max(bias_box[3], logic_box[3] + rise)
    bias_y = snap(lower.box[1] - ROW_GAP - row_top)
    if bias_y + min(bias_box[1], logic_box[1] + rise) < max(clamp.box[3], pin_y + PIN_ROUTE / 2) + ROW_GAP:
        raise ValueError("the buffer row does not fit between the clamp and the comparators")
    bias = Block(top, leaves["gw_bias"], (LEFT - bias_box[0], bias_y))
    logic = Block(top, leaves["gw_and"], (snap(edge - 0.5 - logic_box[2]), snap(bias_y + rise)))
    drop_x = logic.box[0] - 0.5
    if drop_x < bias.box[2] + 0.5:
        raise ValueError("gw_and leaves no room for its en drop beside gw_bias")
    column = {net: edge + offset for net, offset in COLUMNS.items()}
    channel = edge + HOP

    # pin route to the clamp
    rect(top, "met3", 0, pin_y - PIN_ROUTE / 2, pin_pad[2], pin_y + PIN_ROUTE / 2)
    array(top, pin_pad)
    label(top, "met3", "pin", STRAP, pin_y)

    # pin strap to both comparators
    lower_inp, upper_inn = lower.port("inp"), upper.port("inn")
    path(top, "met3", [(STRAP, pin_y), (STRAP, upper_inn[1]), upper_inn], SIGNAL)
    path(top, "met3", [(STRAP, lower_inp[1]), lower_inp], SIGNAL)
    via(top, *lower_inp, "met2", "met3")
    via(top, *upper_inn, "met2", "met3")

    # lower inn to ground
    lower_inn, lower_ground, upper_ground = lower.port("inn"), lower.pad("vss"), upper.pad("vss")
    ground_y = (lower_ground[1] + lower_ground[3]) / 2
    path(top, "met2", [lower_inn, (LEFT - 0.5, lower_inn[1]), (LEFT - 0.5, ground_y), (LEFT + 0.3, ground_y)], STUB)
    rect(top, "met2", LEFT, lower_ground[3], edge, upper_ground[1])

    # ref over the top
    ref_port, upper_inp = reference.port("ref"), upper.port("inp")
    feed_y = ceiling + 1.2
    path(top, "met2", [ref_port, (ref_port[0], feed_y)], STUB)
    via(top, ref_port[0], feed_y, "met2", "met3")
    path(top, "met3", [(ref_port[0], feed_y), (FEED, feed_y), (FEED, upper_inp[1]), upper_inp], SIGNAL)
    via(top, *upper_inp, "met2", "met3")

    # comparator outputs and enables
    for block, net, port in ((upper, "hi", "out"), (lower, "lo", "out"), (upper, "en", "en"), (lower, "en", "en")):
        x, y = block.port(port)
        path(top, "met2", [(x, y), (column[net], y)], STUB)
        via(top, column[net], y, "met2", "met3")

    # bias lines over the comparators
    for block in (lower, upper):
        for net in ("vbp", "vbc"):
            x, y = block.port(net)
            hop(top, (column[net], y), channel, (x, y))
            via(top, x, y, "met2", "met3")

    # gw_bias ports
    for net in ("ibias", "vbp"):
        x, y = bias.port(net)
        via(top, x, y, "met2", "met3", columns=2)
        path(top, "met3", [(x, y), (channel, y)], SIGNAL)
        via(top, channel, y, "met2", "met3", columns=2)
        path(top, "met2", [(channel, y), (column[net], y)], STUB)
        via(top, column[net], y, "met2", "met3")
    for net in ("en", "vbc"):
        x, y = bias.port(net)
        path(top, "met2", [(x, y), (column[net], y)], STUB)
        via(top, column[net], y, "met2", "met3")

    # gw_and enable
    x, y = logic.port("en")
    path(top, "met1", [(x, y), (drop_x, y)], 0.23)
    via(top, drop_x, y, "met1", "met2")
    path(top, "met2", [(drop_x, y), (drop_x, bias.port("en")[1])], STUB)

    # lo and hi up to met3 at opposite ends of their gate links, since side by side their landings would touch
    turns = {"lo": (logic.port("lo")[0], logic.pad("lo")[1] + 0.22),
             "hi": (logic.port("hi")[0], logic.pad("hi")[3] - 0.22)}
    if turns["hi"][1] - turns["lo"][1] < 1.1:
        raise ValueError("the gate links of gw_and are too short for lo and hi to land apart")
    for point in turns.values():
        via(top, *point, "met1", "met3")
    out = logic.port("out")
    path(top, "met2", [out, (column["out"], out[1])], STUB)
    via(top, column["out"], out[1], "met2", "met3")

    # channel columns
    hi_y, lo_y = turns["hi"][1], turns["lo"][1]
    path(top, "met3", [(column["hi"], upper.port("out")[1]), (column["hi"], hi_y), turns["hi"]], SIGNAL)
    path(top, "met3", [(column["lo"], lower.port("out")[1]), (column["lo"], lo_y)], SIGNAL)
    hop(top, (column["lo"], lo_y), channel, turns["lo"])
    for net in ("vbp", "vbc"):
        path(top, "met3", [(column[net], bias.port(net)[1]), (column[net], upper.port(net)[1])], SIGNAL)
    enable = reference.port("en")
    path(top, "met3", [(column["en"], 0.5), (column["en"], enable[1]), enable], SIGNAL)
    via(top, *enable, "met2", "met3")
    path(top, "met3", [(column["out"], 0.5), (column["out"], out[1])], SIGNAL)
    path(top, "met3", [(column["ibias"], 0.5), (column["ibias"], bias.port("ibias")[1])], SIGNAL)
    for net in ("out", "ibias", "en"):
        rect(top, "met3", column[net] - 0.5, 0, column[net] + 0.5, 1.0)
        label(top, "met3", net, column[net], 0.5)

    # ground bar and vss trunk
    trunk = column["vss"]
    clamp_ground = clamp.pad("vss")
    rect(top, "met2", clamp_ground[0], 0, trunk + TRUNK / 2, GROUND_BAR)
    rect(top, "met2", clamp_ground[0], GROUND_BAR / 2, clamp_ground[2], (clamp_ground[1] + clamp_ground[3]) / 2)
    label(top, "met2", "vss", clamp.port("vss")[0], GROUND_BAR / 2)
    lift = ceiling + 0.3
    rect(top, "met3", trunk - TRUNK / 2, 0, trunk + TRUNK / 2, lift + 0.2)
    array(top, (trunk - TRUNK / 2, 0, trunk + TRUNK / 2, GROUND_BAR))

    # vss branches
    branches = [(bias.pad("vss")[2], bias.pad("vss")), (logic.pad("vss")[2], logic.pad("vss")),
                (edge, (LEFT, lower_ground[1], edge, upper_ground[3]))]
    for start, (_, y0, _, y1) in branches:
        rect(top, "met2", start, y0, trunk + TRUNK / 2, y1)
        array(top, (trunk - TRUNK / 2, y0, trunk + TRUNK / 2, y1))
    reference_ground = reference.pad("vss")
    array(top, (trunk - TRUNK / 2, lift - 0.2, trunk + TRUNK / 2, lift + 0.2))
    rect(top, "met2", trunk, lift - 0.2, reference_ground[2], lift + 0.2)
    rect(top, "met2", reference_ground[0], reference_ground[1], reference_ground[2], lift + 0.2)

    # vdd trunk and branches
    supply = column["vdd"]
    bias_rail, logic_rail = bias.pad("vdd"), logic.pad("vdd")
    rail_y = (logic_rail[1] + logic_rail[3]) / 2
    path(top, "met2", [(bias_rail[2] - 0.2, rail_y), (logic_rail[0] + 0.2, rail_y)], logic_rail[3] - logic_rail[1])
    for start, (_, y0, _, y1) in ((logic_rail[2], logic_rail), (edge, lower.pad("vdd")), (edge, upper.pad("vdd"))):
        rect(top, "met2", start, y0, supply + TRUNK / 2, y1)
        array(top, (supply - TRUNK / 2, y0, supply + TRUNK / 2, y1))
    supply_top = upper.port("vdd")[1]
    rect(top, "met3", supply - TRUNK / 2, 0, supply + TRUNK / 2, supply_top + 0.4)
    label(top, "met3", "vdd", supply, 0.5)
    reference_supply = reference.port("vdd")
    path(top, "met3", [(supply, supply_top), (reference_supply[0], supply_top)], 0.8)
    path(top, "met3", [(reference_supply[0], supply_top), reference_supply], SIGNAL)
    via(top, *reference_supply, "met2", "met3")
    return top


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("gelid_window", unit=1e-6, precision=1e-9)
    cells = [draw(library) for draw in (draw_clamp, draw_bias, draw_ref, draw_comp, draw_and)]
    cells.append(draw_top(library, cells))
    for cell in cells:
        part = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
        part.add(cell, *cell.dependencies(True))
        part.write_gds(OUTPUT / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
