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


def write(cell):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    part = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    part.add(cell, *cell.dependencies(True))
    part.write_gds(OUTPUT / f"{cell.name}.gds")
