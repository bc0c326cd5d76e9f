import gdstk

import gw_and
import gw_bias
import gw_clamp
import gw_comp
import gw_ref
from primitives import CUTS, LABELS, LAYERS, ROOT, cuts, grown, label, rect, ring, snap, tap, via, wire, write

# top floorplan, left to right
STRAP = 1.25
FEED = 2.0
LEFT = 3.0
CHANNEL = 17.7
COMPARATOR_GAP = 1.0
ROW_GAP = 1.5
GROUND_BAR = 2.0
COLLECTOR_GAP = 1.5
COLLECTOR_TAP = 0.5

# channel column offsets
# the vss trunk runs between hi and lo to keep them from coupling, so lo passes under it on met2 into gw_and
COLUMNS = {"hi": 1.4, "vss": 3.2, "lo": 5.0, "out": 5.8, "en": 7.1, "ibias": 8.4, "vbp": 9.4, "vbc": 10.2, "vdd": 11.8,
           "hys0": 13.6, "hys1": 14.9, "pol": 16.2}
HOP = 0.6

SIGNAL = 0.4
STUB = 0.3
TRUNK = 2.0
PIN_ROUTE = 2.5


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


def collector(cell, box):
    # n-well plate tied to vss between the clamp and the buffer row, tapped round its edge and across its middle
    width = COLLECTOR_TAP
    inner = grown(box, -(0.2 + width))
    outer = ring(cell, inner, "n", width)
    middle = snap((inner[1] + inner[3]) / 2)
    bar = (inner[0], middle - width / 2, inner[2], middle + width / 2)
    tap(cell, bar, "n")
    for x0, y0, x1, y1 in [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])]:
        rect(cell, "met1", x0, y0, x1, y1)
        cuts(cell, "mcon", x0, y0 + 0.14, x1, y1 - 0.14)
    for x0, y0, x1, y1 in [(inner[0], outer[1], inner[2], inner[1]), bar, (inner[0], inner[3], inner[2], outer[3])]:
        rect(cell, "met1", x0, y0, x1, y1)
        cuts(cell, "mcon", x0 + 0.14, y0, x1 - 0.14, y1)
    return [(outer[1] + inner[1]) / 2, middle, (inner[3] + outer[3]) / 2]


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

    # hysteresis code to both comparators
    for block in (lower, upper):
        for net in ("hys0", "hys1"):
            x, y = block.port(net)
            path(top, "met2", [(x, y), (column[net], y)], STUB)
            via(top, column[net], y, "met2", "met3")

    # bias lines over the comparators
    for block in (lower, upper):
        for net in ("vbp", "vbc"):
            x, y = block.port(net)
            hop(top, (column[net], y), channel, (x, y))
            via(top, x, y, "met2", "met3")

    # gw_bias ports, with the master's node feeding both the ibias and the vbp column
    x, y = bias.port("ibias")
    via(top, x, y, "met2", "met3", columns=2)
    path(top, "met3", [(x, y), (channel, y)], SIGNAL)
    via(top, channel, y, "met2", "met3", columns=2)
    path(top, "met2", [(channel, y), (column["vbp"], y)], STUB)
    for net in ("ibias", "vbp"):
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

    # pol crosses to its column on met4, since a stub on met2 would cross out's pad and one on met3 the columns
    polarity = (logic.port("pol")[0], logic.pad("pol")[1] + 0.35)
    via(top, *polarity, "met2", "met4")
    path(top, "met4", [polarity, (column["pol"], polarity[1])], SIGNAL)
    via(top, column["pol"], polarity[1], "met3", "met4")
    path(top, "met3", [(column["pol"], 0.5), (column["pol"], polarity[1])], SIGNAL)

    # channel columns
    hi_y, lo_y = turns["hi"][1], turns["lo"][1]
    path(top, "met3", [(column["hi"], upper.port("out")[1]), (column["hi"], hi_y), turns["hi"]], SIGNAL)
    path(top, "met3", [(column["lo"], lower.port("out")[1]), (column["lo"], lo_y)], SIGNAL)
    hop(top, (column["lo"], lo_y), channel, turns["lo"])
    for net, port in (("vbp", "ibias"), ("vbc", "vbc")):
        path(top, "met3", [(column[net], bias.port(port)[1]), (column[net], upper.port(net)[1])], SIGNAL)
    enable = reference.port("en")
    path(top, "met3", [(column["en"], 0.5), (column["en"], enable[1]), enable], SIGNAL)
    via(top, *enable, "met2", "met3")
    path(top, "met3", [(column["out"], 0.5), (column["out"], out[1])], SIGNAL)
    path(top, "met3", [(column["ibias"], 0.5), (column["ibias"], bias.port("ibias")[1])], SIGNAL)
    for net in ("hys0", "hys1"):
        path(top, "met3", [(column[net], 0.5), (column[net], max(lower.port(net)[1], upper.port(net)[1]))], SIGNAL)
    for net in ("out", "pol", "ibias", "en", "hys0", "hys1"):
        rect(top, "met3", column[net] - 0.5, 0, column[net] + 0.5, 1.0)
        label(top, "met3", net, column[net], 0.5)

    # collector between the clamp and the buffer row, reaching across to the reference
    # the clamp injects electrons at every negative peak, and gw_bias, the nearest block, holds nodes of 25 nA
    band = (0.5, clamp.box[3] + COLLECTOR_GAP, reference.box[0] - COLLECTOR_GAP, bias.box[1] - COLLECTOR_GAP)
    if band[3] - band[1] < 5.0:
        raise ValueError("the collector does not fit between the clamp and the buffer row")
    straps = collector(top, band)

    # ground bar and vss trunk
    trunk = column["vss"]
    clamp_ground = clamp.pad("vss")
    rect(top, "met2", clamp_ground[0], 0, trunk + TRUNK / 2, GROUND_BAR)
    rect(top, "met2", clamp_ground[0], GROUND_BAR / 2, clamp_ground[2], (clamp_ground[1] + clamp_ground[3]) / 2)
    lift = ceiling + 0.3
    rect(top, "met3", trunk - TRUNK / 2, 0, trunk + TRUNK / 2, lift + 0.2)
    label(top, "met3", "vss", trunk, 0.5)
    array(top, (trunk - TRUNK / 2, 0, trunk + TRUNK / 2, GROUND_BAR))

    # vss branches
    branches = [(bias.pad("vss")[2], bias.pad("vss")), (logic.pad("vss")[2], logic.pad("vss")),
                (edge, (LEFT, lower_ground[1], edge, upper_ground[3]))]
    for start, (_, y0, _, y1) in branches:
        rect(top, "met2", start, y0, trunk + TRUNK / 2, y1)
        array(top, (trunk - TRUNK / 2, y0, trunk + TRUNK / 2, y1))
    for y in straps:
        via(top, trunk, y, "met1", "met3", columns=4)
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


# lef pins, each with its direction and use
PINS = {"pin": ("INPUT", "ANALOG"), "ibias": ("INOUT", "ANALOG"), "en": ("INPUT", "SIGNAL"),
        "hys0": ("INPUT", "SIGNAL"), "hys1": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL"),
        "pol": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def lef(top, path):
    # every port as a pin on the met3 shape under its label, and all other metal as obstruction
    (x0, y0), (x1, y1) = top.bounding_box()
    polygons = top.get_polygons()
    layer = LAYERS["met3"]
    met3 = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
    merged = gdstk.boolean(met3, [], "or")
    pins = {}
    for text in top.labels:
        if (text.layer, text.texttype) != LABELS["met3"] or text.text not in PINS:
            continue
        shapes = [polygon for polygon in merged if polygon.contain(text.origin)]
        if len(shapes) != 1:
            raise ValueError(f"the {text.text} label lies on {len(shapes)} met3 shapes, not one")
        pins[text.text] = shapes[0]
    missing = sorted(set(PINS) - set(pins))
    if missing:
        raise ValueError(f"no met3 pin for {', '.join(missing)}")

    def points(polygon):
        return " ".join(f"{x - x0:.3f} {y - y0:.3f}" for x, y in polygon.points)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO gelid_window",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN gelid_window 0 0 ;",
             f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;"]
    for name, shape in pins.items():
        direction, use = PINS[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met3 ;", f"        POLYGON {points(shape)} ;", "    END", f"  END {name}"]

    # obstruction: the whole core below met3, the rest of met3, and met4 where it is drawn
    lines.append("  OBS")
    for name in ("li", "met1", "met2"):
        lines += [f"    LAYER {LEF_LAYERS[name]} ;", f"      RECT 0 0 {x1 - x0:.3f} {y1 - y0:.3f} ;"]
    others = gdstk.boolean(merged, list(pins.values()), "not")
    lines.append("    LAYER met3 ;")
    lines += [f"      POLYGON {points(polygon)} ;" for polygon in others]
    met4 = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == LAYERS["met4"]]
    if met4:
        lines.append("    LAYER met4 ;")
        lines += [f"      POLYGON {points(polygon)} ;" for polygon in gdstk.boolean(met4, [], "or")]
    lines += ["  END", "END gelid_window", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    library = gdstk.Library("gelid_window", unit=1e-6, precision=1e-9)
    cells = [block.draw(library) for block in (gw_clamp, gw_bias, gw_ref, gw_comp, gw_and)]
    cells.append(draw_top(library, cells))
    for cell in cells:
        write(cell)
    lef(cells[-1], ROOT / "build" / "lef" / "gelid_window.lef")


if __name__ == "__main__":
    main()
