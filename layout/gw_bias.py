import gdstk

from primitives import cuts, label, mos, rect, tap, via, wire, write


def rail(cell, box, kind):
    # tap strip under a met1 strap and a met2 rail, joined by a row of cuts at each level
    x0, y0, x1, y1 = box
    tap(cell, box, kind)
    cuts(cell, "mcon", x0 + 0.2, y0, x1 - 0.2, y1)
    rect(cell, "met1", *box)
    cuts(cell, "via", x0 + 0.2, y0 + 0.085, x1 - 0.2, y1 - 0.085)
    return rect(cell, "met2", *box)


def draw(library):
    cell = library.new_cell("gw_bias")

    # mirror row: dummy, two master fingers, two dummies, two copy fingers
    mirror = mos(cell, 0, 10.0, "pfet", 5.0, 1.0, ["vdd", "ibias", "ibias", "vdd", "vdd", "ibias", "ibias"],
                 ["vdd", "vdd", "ibias", "vdd", "vdd", "vdd", "nbias", "vdd"], heads="bottom")

    # vbc pull-up and the two cascode diode fingers beside it
    switches = mos(cell, 11.0, 10.0, "pfet", 0.42, 0.15, ["en"], ["vdd", "vbc"], heads="bottom", spacing=0.8)
    cascode = mos(cell, 12.9, 10.0, "pfet_hvt", 1.0, 4.0, ["vbc", "vbc"], ["vbc", "vdd", "vbc"], heads="bottom")

    # sinks side by side with a dummy at each end, each dummy tied to the net of the contact it shares, and their switch
    sinks = mos(cell, 0, 0, "nfet", 2.0, 4.0, ["nbias", "nbias", "nbias", "vbc"], ["nbias", "nbias", "sinks", "vbc", "vbc"])
    switch_n = mos(cell, 18.5, 1.58, "nfet", 0.42, 0.15, ["en"], ["sinks", "vss"], spacing=0.8)

    p_rows = [mirror, switches, cascode]
    n_rows = [sinks, switch_n]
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
    bars = [(mirror, p_head, "vdd", [0, 1], [0]), (mirror, p_head, "ibias", [2], [1, 2]), (mirror, p_head, "vdd", [3, 5], [3, 4]),
            (cascode, p_head, "vbc", [0, 2], [0, 1]), (sinks, n_head, "nbias", [0, 1], [0, 1, 2]),
            (sinks, n_head, "vbc", [3, 4], [3])]
    for row, y, net, columns, gates in bars:
        xs = [row["columns"][index][0] for index in columns] + [row["gates"][index][0] for index in gates]
        for index in columns:
            x, _, box = row["columns"][index]
            edge = box[1] + 0.2 if y < box[1] else box[3] - 0.2
            wire(cell, "met1", [(x, edge), (x, y)], 0.29)
        wire(cell, "met1", [(min(xs), y), (max(xs), y)])

    # channel tracks, every drop clear of the others in x
    tracks = {"vbc": 3.3, "en": 4.3, "ibias": 7.3, "nbias": 8.3}
    # the copy fingers flank the nbias drain, so each gate drops to the ibias track on its own
    drops = [(mirror["gates"][2][0], p_head, "ibias"), (mirror["columns"][6][0], 12.5, "nbias"),
             (mirror["gates"][5][0], p_head, "ibias"), (mirror["gates"][6][0], p_head, "ibias"),
             (cascode["columns"][0][0], p_head, "vbc"), (1.0, n_head, "nbias"), (16.6, n_head, "vbc")]

    # the sinks' common source runs under the row to its switch, clear of the gate bars above
    common = -0.3
    ends = [sinks["columns"][2][0], switch_n["columns"][0][0]]
    for x, (_, _, box) in zip(ends, [sinks["columns"][2], switch_n["columns"][0]]):
        wire(cell, "met1", [(x, box[1] + 0.2), (x, common)], 0.29)
        via(cell, x, common, "met1", "met2")
    wire(cell, "met2", [(min(ends), common), (max(ends), common)], 0.2)
    for row in [switches, switch_n]:
        y = p_head if row in p_rows else n_head
        drops += [(x, (box[1] + box[3]) / 2, net) for x, net, box in row["columns"] if net in tracks and net != "sinks"]
        drops += [(x, y, net) for x, net, _, _ in row["gates"]]
    reach = {net: [] for net in tracks}
    for x, y, net in drops:
        wire(cell, "met1", [(x, y), (x, tracks[net])], 0.29)
        via(cell, x, tracks[net], "met1", "met2")
        reach[net].append(x)

    # ports on the cell's sides
    sides = {"ibias": -0.9, "en": 23.15, "vbc": 23.15}
    for net, x in sides.items():
        reach[net].append(x)
        rect(cell, "met2", x - 0.3, tracks[net] - 0.3, x + 0.3, tracks[net] + 0.3)
        label(cell, "met2", net, x, tracks[net])
    for net, y in tracks.items():
        wire(cell, "met2", [(min(reach[net]), y), (max(reach[net]), y)], 0.2)
    label(cell, "met2", "vdd", 0.5, (vdd_rail[1] + vdd_rail[3]) / 2)
    label(cell, "met2", "vss", 0.5, (vss_rail[1] + vss_rail[3]) / 2)
    return cell


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_bias", unit=1e-6, precision=1e-9)))
