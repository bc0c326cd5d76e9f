import gdstk

from primitives import cuts, generated, grown, label, mos, rect, ring, tap, via, wire, write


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


def stretch_body(unit):
    # the generator leaves 1.9 um of bare poly between its body marker and each contact row, which the extraction
    # would not count, so the marker is stretched to the contact rows and the netlist carries the drawn length
    device = unit.references[0].cell
    contacts = [polygon.bounding_box() for polygon in device.polygons if (polygon.layer, polygon.datatype) == (66, 44)]
    markers = [polygon for polygon in device.polygons if (polygon.layer, polygon.datatype) == (66, 13)]
    (x0, _), (x1, _) = markers[0].bounding_box()
    lower = max(y1 for (_, _), (_, y1) in contacts if y1 < 0)
    upper = min(y0 for (_, y0), (_, _) in contacts if y0 > 0)
    device.remove(*markers)
    device.add(gdstk.rectangle((x0, lower), (x1, upper), layer=66, datatype=13))
    return unit


def draw(library):
    cell = library.new_cell("gw_clamp")

    # both diodes in one row, four fingers each
    # every middle column lies between an upper and a lower finger, so the stack's current passes in the diffusion
    # and the middle node's metal carries only the mismatch between fingers
    gates = ["middle", "pin", "pin", "middle"] * 2
    row = mos(cell, 0, 0, "nfet", 7.0, 0.18, gates, ["vss", "middle", "pin", "middle"] * 2 + ["vss"],
              heads=["bottom" if net == "middle" else "top" for net in gates])
    columns = {net: [x for x, name, _ in row["columns"] if name == net] for net in ("middle", "vss", "pin")}
    heads = {net: [(x, box) for x, name, _, box in row["gates"] if name == net] for net in ("middle", "pin")}
    top_y = (heads["pin"][0][1][1] + heads["pin"][0][1][3]) / 2
    bottom_y = (heads["middle"][0][1][1] + heads["middle"][0][1][3]) / 2

    # reverse diode from the kit's generator
    diode = generated(library, "sky130_fd_pr__diode_pw2nd_05v5", w=2.5, l=4)
    diode_x, diode_y = 5.8, 1.0
    cell.add(gdstk.Reference(diode, (diode_x, diode_y)))

    # gate bars
    wire(cell, "met1", [(heads["pin"][0][0], top_y), (heads["pin"][-1][0], top_y)])
    for x in columns["pin"]:
        wire(cell, "met1", [(x, 6.5), (x, top_y)], 0.29)
    rect(cell, "met1", heads["middle"][0][0] - 0.145, bottom_y + 0.145, heads["middle"][-1][0] + 0.145, bottom_y - 0.455)
    for x in columns["middle"]:
        wire(cell, "met1", [(x, 0.5), (x, bottom_y)], 0.29)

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

    # diode anode to the guard ring, and down to the vss plate
    rect(cell, "li", 7.0, inner[1] - 0.05, 9.0, diode_y + 0.05)
    via(cell, 8.0, -0.6, "li", "met2", columns=4, rows=3)

    # series resistor from the diode cathode up to the pin plate
    series = stretch_body(generated(library, "sky130_fd_pr__res_generic_po", w=3, l=2.2, guard=0))
    cell.add(gdstk.Reference(series, (10.8, 2.85)))
    rect(cell, "met1", 8.0, 2.9, 13.78, 4.9)
    via(cell, 12.3, 8.28, "met1", "met2", columns=8, rows=5)

    # vss from the sources down to its pad
    for x in columns["vss"]:
        via(cell, x, 3.5, "met1", "met2", rows=19)
        rect(cell, "met2", x - 0.3, 6.54, x + 0.3, -1.0)
    rect(cell, "met2", columns["vss"][0] - 0.3, -2.25, 9.0, -0.25)
    vss_pad = rect(cell, "met2", 0.4, edge[1], 2.9, inner[1])
    via(cell, 1.65, -2.45, "met1", "met2", columns=6, rows=5)

    # pin from the drains and the series resistor up to its pad
    for x in columns["pin"]:
        via(cell, x, 3.5, "met1", "met2", rows=19)
        rect(cell, "met2", x - 0.3, 0.46, x + 0.3, 7.0)
    rect(cell, "met2", columns["vss"][0] - 0.3, 6.7, 13.9, 9.35)
    pin_pad = rect(cell, "met2", 5.0, 7.7, 7.5, edge[3])

    label(cell, "met2", "pin", (pin_pad[0] + pin_pad[2]) / 2, pin_pad[3] - 1.0)
    label(cell, "met2", "vss", (vss_pad[0] + vss_pad[2]) / 2, vss_pad[1] + 1.0)
    return cell


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_clamp", unit=1e-6, precision=1e-9)))
