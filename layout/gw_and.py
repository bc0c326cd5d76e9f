import gdstk

from primitives import label, mos, rect, tap, via, wire, write

GAP = 1.06
POL_X = -4.39
POL_SPACE = 0.7


def gate(cell, x, width, inputs, stack, nand, output, inverter_first=False):
    # nand of the inputs and its inverter, whose output column lies on the far side from the nand
    inverter_columns = ["vss", output]
    if inverter_first:
        inverter_n = mos(cell, x, 0, "nfet", 0.5, 0.15, [nand], inverter_columns[::-1], spacing=0.8)
        x = inverter_n["box"][2] + GAP
    nand_n = mos(cell, x, 0, "nfet", width, 0.15, inputs, [nand, *stack, "vss"])
    pullups = [("vdd", nand)[index % 2] for index in range(len(inputs) + 1)]
    nand_p = mos(cell, x, 3.0, "pfet", 0.42, 0.15, inputs, pullups, heads="bottom")
    if not inverter_first:
        inverter_n = mos(cell, nand_n["box"][2] + GAP, 0, "nfet", 0.5, 0.15, [nand], inverter_columns, spacing=0.8)
    inverter_x = inverter_n["box"][0]
    supplies = [("vdd" if net == "vss" else net) for _, net, _ in inverter_n["columns"]]
    inverter_p = mos(cell, inverter_x, 3.0, "pfet", 1.0, 0.15, [nand], supplies, heads="bottom", spacing=0.8)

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

    # nand to the pull-down and the inverter gate, turning down over the inverter's supply column
    # the via sits no higher than the middle of the diffusion, so that it clears the first gate head of a narrow row
    nand_x, nand_y = nand_n["columns"][0][0], min(0.4, width / 2)
    turn_x = next(x_column for x_column, net, _ in inverter_n["columns"] if net == "vss")
    gate_x = inverter_n["gates"][0][0]
    span = [nand_x, turn_x] + [x_column for x_column, net, _ in nand_p["columns"] if net == nand]
    wire(cell, "met2", [(nand_x, nand_y), (nand_x, 4.5)], 0.2)
    wire(cell, "met2", [(min(span), 4.5), (max(span), 4.5)], 0.2)
    wire(cell, "met2", [(turn_x, 4.5), (turn_x, 1.9), (gate_x, 1.9)], 0.2)
    via(cell, nand_x, nand_y, "met1", "met2")
    via(cell, gate_x, 1.9, "met1", "met2")

    # output
    output_x = next(x_column for x_column, net, _ in inverter_n["columns"] if net == output)
    wire(cell, "met2", [(output_x, 0.25), (output_x, 3.5)], 0.2)
    via(cell, output_x, 0.25, "met1", "met2")
    via(cell, output_x, 3.5, "met1", "met2")
    edges = (min(inverter_x, nand_n["box"][0]), max(inverter_n["box"][2], nand_n["box"][2]))
    return links, output_x, edges


def track(cell, gates, net, y, row, reach=None):
    # li between the rows, joined to the gate heads of one row, so that it passes under the met1 gate links
    xs = [links[net][0] for links in gates] + ([] if reach is None else [reach])
    rect(cell, "li", min(xs) - 0.085, y - 0.085, max(xs) + 0.085, y + 0.085)
    for x, bottom, top in (links[net] for links in gates):
        head = bottom if row == "n" else top
        middle = (head[1] + head[3]) / 2
        rect(cell, "li", x - 0.085, min(y, middle), x + 0.085, max(y, middle))


def draw(library):
    cell = library.new_cell("gw_and")

    # pol's inverter and nand2 to the left of out's nand3 and inverter
    # the two nands stand side by side, so that lo, which rises on about 0.2 uA, has the shortest track
    pol_links, pol_x, pol_edges = gate(cell, POL_X, 0.42, ["en", "lo"], ["polstack"], "polnand", "pol",
                                       inverter_first=True)
    out_links, out_x, out_edges = gate(cell, 0, 0.84, ["en", "lo", "hi"], ["stack1", "stack2"], "nand", "out")
    if pol_edges[1] + POL_SPACE > 1e-9:
        raise ValueError("the pol gate comes too close to the nand3")

    # en from a pad beyond the pol inverter, since the core's met1 feed runs left from the label
    en_x = pol_edges[0] - 0.45
    via(cell, en_x, 1.6, "li", "met1")
    track(cell, [pol_links, out_links], "en", 1.6, "n", reach=en_x)
    track(cell, [pol_links, out_links], "lo", 2.2, "p")

    # rails and taps
    left, right = en_x - 0.25, out_edges[1] + 0.66
    wire(cell, "met2", [(left, 5.2), (right, 5.2)], 0.4)
    wire(cell, "met2", [(left, -0.8), (right, -0.8)], 0.4)
    tap(cell, (left, 5.7, right, 6.0), "n")
    tap(cell, (left, -1.6, right, -1.3), "p")
    for x in (en_x, POL_X + 1.84, 2.4, 4.6):
        via(cell, x, 5.85, "li", "met1")
        wire(cell, "met1", [(x, 5.85), (x, 5.2)], 0.29)
        via(cell, x, 5.2, "met1", "met2")
        via(cell, x, -1.45, "li", "met1")
        wire(cell, "met1", [(x, -1.45), (x, -0.8)], 0.29)
        via(cell, x, -0.8, "met1", "met2")
    rect(cell, "nwell", left - 0.3, 2.3, right + 0.3, 6.3)

    # ports
    label(cell, "met1", "en", en_x, 1.6)
    label(cell, "met1", "lo", out_links["lo"][0], 1.9)
    label(cell, "met1", "hi", out_links["hi"][0], 1.9)
    label(cell, "met2", "vdd", left + 0.2, 5.2)
    label(cell, "met2", "vss", left + 0.2, -0.8)
    label(cell, "met2", "out", out_x, 2.0)
    label(cell, "met2", "pol", pol_x, 2.0)
    return cell


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_and", unit=1e-6, precision=1e-9)))
