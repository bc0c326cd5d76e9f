import gdstk

from primitives import label, mos, rect, tap, via, wire, write

GAP = 1.06
POL_X = -4.75


def gate(cell, x, width, inputs, stack, nand, output):
    # nand of the inputs, then its inverter
    nand_n = mos(cell, x, 0, "nfet", width, 0.15, inputs, [nand, *stack, "vss"])
    pullups = [("vdd", nand)[index % 2] for index in range(len(inputs) + 1)]
    nand_p = mos(cell, x, 3.0, "pfet", 0.42, 0.15, inputs, pullups, heads="bottom")
    inverter_x = nand_n["box"][2] + GAP
    inverter_n = mos(cell, inverter_x, 0, "nfet", 0.5, 0.15, [nand], ["vss", output], spacing=0.8)
    inverter_p = mos(cell, inverter_x, 3.0, "pfet", 1.0, 0.15, [nand], ["vdd", output], heads="bottom", spacing=0.8)

    # gate links between the rows
    links = {}
    for (x_gate, net, _, bottom), (_, _, _, top) in zip(nand_n["gates"] + inverter_n["gates"],
                                                         nand_p["gates"] + inverter_p["gates"]):
        wire(cell, "met1", [(x_gate, (bottom[1] + bottom[3]) / 2), (x_gate, (top[1] + top[3]) / 2)], 0.29)
        links.setdefault(net, (x_gate, bottom, top))

    # supplies
    for x_column, net, _ in nand_p["columns"] + inverter_p["columns"]:
        height = {"vdd": 5.2, nand: 4.5}.get(net)
        if height:
            wire(cell, "met1", [(x_column, 3.2), (x_column, height)], 0.29)
            via(cell, x_column, height, "met1", "met2")
    for x_column, net, _ in nand_n["columns"] + inverter_n["columns"]:
        if net == "vss":
            wire(cell, "met1", [(x_column, 0.2), (x_column, -0.8)], 0.29)
            via(cell, x_column, -0.8, "met1", "met2")

    # nand to the pull-down and the inverter gate
    # the via sits no higher than the middle of the diffusion, so that it clears the first gate head of a narrow row
    nand_x, nand_y = nand_n["columns"][0][0], min(0.4, width / 2)
    turn_x = inverter_n["columns"][0][0]
    gate_x = inverter_n["gates"][0][0]
    wire(cell, "met2", [(nand_x, nand_y), (nand_x, 4.5), (turn_x, 4.5), (turn_x, 1.9), (gate_x, 1.9)], 0.2)
    via(cell, nand_x, nand_y, "met1", "met2")
    via(cell, gate_x, 1.9, "met1", "met2")

    # output
    output_x = inverter_n["columns"][1][0]
    wire(cell, "met2", [(output_x, 0.25), (output_x, 3.5)], 0.2)
    via(cell, output_x, 0.25, "met1", "met2")
    via(cell, output_x, 3.5, "met1", "met2")
    return links, output_x, inverter_n["box"][2]


def track(cell, gates, net, y, row):
    # li between the rows, joined to the gate heads of one row, so that it passes under the met1 gate links
    xs = [links[net][0] for links in gates]
    rect(cell, "li", min(xs) - 0.085, y - 0.085, max(xs) + 0.085, y + 0.085)
    for x, bottom, top in (links[net] for links in gates):
        head = bottom if row == "n" else top
        middle = (head[1] + head[3]) / 2
        rect(cell, "li", x - 0.085, min(y, middle), x + 0.085, max(y, middle))


def draw(library):
    cell = library.new_cell("gw_and")

    # pol's nand2 and inverter to the left of out's nand3 and inverter
    # en and lo lead their rows, since the core reaches en from the left and lands lo on the nand3
    pol_links, pol_x, pol_end = gate(cell, POL_X, 0.42, ["en", "lo"], ["polstack"], "polnand", "pol")
    out_links, out_x, out_end = gate(cell, 0, 0.84, ["en", "lo", "hi"], ["stack1", "stack2"], "nand", "out")
    if pol_end + GAP > 1e-9:
        raise ValueError("the pol gate overlaps the nand3")

    # en and lo from the pol gate to the nand3
    track(cell, [pol_links, out_links], "en", 1.6, "n")
    track(cell, [pol_links, out_links], "lo", 2.2, "p")

    # rails and taps
    left, right = POL_X - 0.2, out_end + 0.66
    wire(cell, "met2", [(left, 5.2), (right, 5.2)], 0.4)
    wire(cell, "met2", [(left, -0.8), (right, -0.8)], 0.4)
    tap(cell, (left, 5.7, right, 6.0), "n")
    tap(cell, (left, -1.6, right, -1.3), "p")
    for x in (POL_X + 1.85, pol_end + GAP / 2, 2.4, 4.6):
        via(cell, x, 5.85, "li", "met1")
        wire(cell, "met1", [(x, 5.85), (x, 5.2)], 0.29)
        via(cell, x, 5.2, "met1", "met2")
        via(cell, x, -1.45, "li", "met1")
        wire(cell, "met1", [(x, -1.45), (x, -0.8)], 0.29)
        via(cell, x, -0.8, "met1", "met2")
    rect(cell, "nwell", POL_X - 0.5, 2.3, right + 0.3, 6.3)

    # ports
    # en is labelled on the leftmost link, since the core's met1 feed runs left from its label
    label(cell, "met1", "en", pol_links["en"][0], 1.9)
    label(cell, "met1", "lo", out_links["lo"][0], 1.9)
    label(cell, "met1", "hi", out_links["hi"][0], 1.9)
    label(cell, "met2", "vdd", left + 0.2, 5.2)
    label(cell, "met2", "vss", left + 0.2, -0.8)
    label(cell, "met2", "out", out_x, 2.0)
    label(cell, "met2", "pol", pol_x, 2.0)
    return cell


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_and", unit=1e-6, precision=1e-9)))
