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


def draw(library):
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


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_clamp", unit=1e-6, precision=1e-9)))
