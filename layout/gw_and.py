import gdstk

from primitives import label, mos, rect, tap, via, wire, write


def draw(library):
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


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_and", unit=1e-6, precision=1e-9)))
