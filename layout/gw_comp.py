import gdstk

from primitives import grown, label, mos, rect, ring, tap, via, wire, write

# comparator wiring widths
LINE = 0.23
TRACK = 0.3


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


def draw(library):
    cell = library.new_cell("gw_comp")
    width, height = 49.6, 30.2
    # the right-hand parts move right to make room for the eighteen-finger tail row
    shift = 13.6
    ground, supply = 0.3, 29.7
    origin = 7.355

    # supply rails over their taps
    tap(cell, (0.2, ground - 0.15, width - 0.2, ground + 0.15), "p")
    rect(cell, "met2", 0.0, ground - 0.3, width, ground + 0.3)
    tap(cell, (3.7, supply - 0.15, 33.3 + shift, supply + 0.15), "n")
    rect(cell, "met2", 0.0, supply - 0.3, width, supply + 0.3)
    label(cell, "met2", "vdd", 0.3, supply)

    # diode loads above the cross-coupled pair, each pair in one diffusion with separate vss dummies
    # one full-width finger a device, since narrower fingers fall in another model bin and shift the width ratio that sets the hysteresis
    # the load row sits 0.84 um left of the cross row, so that every column of both rows has a vertical of its own
    cross = mos(cell, origin, 1.2, "nfet", 1.61, 5.4, ["a", "b"], ["b", "vss", "a"], heads="top")
    loads = mos(cell, origin - 0.84, 4.3, "nfet", 1.4, 5.4, ["a", "b"], ["a", "vss", "b"], heads="top")

    # the right-hand dummies stand clear of node a's riser to the second stage
    a_side = 20.1
    dummies = []
    for y, w in ((1.2, 1.61), (4.3, 1.4)):
        for x in (origin - 4.76, a_side + 0.4):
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
    for gate, column in ((0, 0), (1, 2)):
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

    # node a rises to the second stage's gate right of the input pair
    ends["a"].append(a_side)
    drop(cell, a_side, tracks["a"])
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
    jog = 6.5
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
    cascode = mos(cell, centre - 2.865, 16.6, "pfet", 5, 1, ["vbc"] * 9, ["tail", "tailx"] * 5, heads="bottom")
    output = mos(cell, cascode["box"][0] + 10 * 1.36, 16.6, "pfet", 5, 1, ["vbc"], ["loadx", "out"], heads="bottom")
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
    contacts = ["vdd", "vdd"] + ["tailx", "vdd"] * 4 + ["loadx", "vdd"] * 4 + ["tailx", "vdd"] * 5 + ["hold"]
    mirror = mos(cell, cascode["box"][0] - 3.4, 23.3, "pfet", 5, 1, ["vdd"] + ["vbp"] * 27, contacts, heads="top")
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
    inverter_p = mos(cell, 32.0 + shift, 16.6, "pfet", 0.42, 0.5, ["en"], ["enb", "vdd"], heads="bottom")
    inverter_n = mos(cell, 32.0 + shift, 8.0, "nfet", 0.42, 0.5, ["en"], ["enb", "vss"], heads="top")
    line(cell, inverter_p["columns"][1][0], middle(inverter_p["columns"][1][2]), supply)
    via(cell, inverter_p["columns"][1][0], supply, "li", "met2")
    enb_x, en_x = inverter_p["columns"][0][0], inverter_p["gates"][0][0]
    line(cell, enb_x, middle(inverter_p["columns"][0][2]), middle(inverter_n["columns"][0][2]))
    line(cell, en_x, middle(inverter_p["gates"][0][3]), middle(inverter_n["gates"][0][3]))
    rect(cell, "nwell", mirror["box"][0] - 0.4, 15.5, 33.6 + shift, height)

    # second stage, start-up hold, and the disable and hold pull-downs
    # each placed so that its gate sits on the vertical that brings the gate net
    gain = mos(cell, a_side - 0.825, 8.0, "nfet", 0.75, 1, ["a", "a"], ["vss", "out", "vss"], heads="bottom")
    sense = mos(cell, b_side - 0.575, 8.0, "nfet", 2, 0.5, ["b"], ["vss", "hold"], heads="bottom")
    pulldowns = mos(cell, mirror["columns"][-1][0] - 1.57, 8.0, "nfet", 0.42, 0.15, ["enb", "hold"], ["vss", "out", "vss"],
                    heads="top", spacing=0.8)
    rect(cell, "nsdm", *grown(union([sense["box"], pulldowns["box"]]), 0.13, 0.13))
    for row, x, y in ((gain, a_side, tracks["a"]), (sense, b_side, tracks["b"])):
        head = middle(row["gates"][0][3])
        wire(cell, "met1", [(row["gates"][0][0], head), (row["gates"][-1][0], head)], 0.29)
        line(cell, x, y, head)
    drop(cell, b_side, tracks["b"])

    # local vss over its tap, fed from the rail beside the load rows
    tap(cell, (19.2, 6.85, 33.3 + shift, 7.15), "p")
    track(cell, 7.0, 19.42, 33.005 + shift)
    for x, net, box in gain["columns"] + sense["columns"] + pulldowns["columns"] + inverter_n["columns"]:
        if net == "vss":
            line(cell, x, middle(box), 7.0)
            via(cell, x, 7.0, "li", "met2")
    for x in (b_side + 0.43, 30.0 + shift, inverter_n["columns"][1][0]):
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

    # hysteresis code inverters beside the enable inverter
    code_n = mos(cell, 37.5, 8.0, "nfet", 0.42, 0.5, ["hys0", "hys1"], ["hys0b", "vss", "hys1b"], heads="both")
    code_p = mos(cell, 37.5, 16.6, "pfet", 0.42, 0.5, ["hys0", "hys1"], ["hys0b", "vdd", "hys1b"], heads="bottom")
    tops = {net: head for _, net, side, head in code_n["gates"] if side == "top"}
    bottoms = {net: (x, head) for x, net, side, head in code_n["gates"] if side == "bottom"}
    for x, net, _, head in code_p["gates"]:
        line(cell, x, middle(tops[net]), middle(head))
    for (x, net, low), (_, _, high) in zip(code_n["columns"], code_p["columns"]):
        if net == "vss":
            line(cell, x, middle(low), 7.0)
            via(cell, x, 7.0, "li", "met2")
            line(cell, x, middle(high), 18.4)
            drop(cell, x, 18.4)
        else:
            line(cell, x, middle(low), middle(high))
    supply_x = inverter_p["columns"][1][0]
    drop(cell, supply_x, 18.4)
    track(cell, 18.4, code_p["columns"][1][0], supply_x)

    # code inputs from the right edge
    inputs = {"hys0": 14.2, "hys1": 15.0}
    for net, y in inputs.items():
        x = bottoms[net][0]
        drop(cell, x, y)
        track(cell, y, x, width - 0.15)
        pad(cell, net, width - 0.3, y)

    code(cell, width, tracks, a_side, b_side, code_n, bottoms)
    return cell


def code(cell, width, tracks, a_side, b_side, inverters, bottoms):
    # switched fingers below the loads, with their own vss rail at the bottom edge
    ground, rail = 0.3, -10.0
    tap(cell, (0.2, rail - 0.15, width - 0.2, rail + 0.15), "p")
    rect(cell, "met2", 0.0, rail - 0.3, width, rail + 0.3)
    label(cell, "met2", "vss", 0.3, rail)
    for x in (0.35, width - 1.0):
        line(cell, x, rail, ground)
        via(cell, x, rail, "li", "met2")
        via(cell, x, ground, "li", "met2")

    # cross-coupled fingers of hys0 low, each long and narrow for a small share of the load
    # each in a diffusion of its own with its drain under the riser of its node, so that a and b drop straight down apart
    # the code rows carry no dummies, since each pair is drawn as a mirror image about the comparator's middle
    low_a = mos(cell, a_side - 0.145 - 16.36, -1.6, "nfet", 0.42, 16, ["lowgateb"], ["vss", "a"], heads="bottom")
    low_b = mos(cell, b_side - 0.145, -1.6, "nfet", 0.42, 16, ["lowgatea"], ["b", "vss"], heads="bottom")
    rect(cell, "nsdm", *grown(union([low_a["box"], low_b["box"]]), 0.13, 0.13))

    # cross-coupled fingers of hys1 high under the diode fingers, with a on its riser
    cross = mos(cell, a_side - 0.145, -3.6, "nfet", 0.9, 1, ["highgatea", "highgateb"], ["a", "vss", "b"], heads="bottom")

    # switches in one row, broken at vss so that a and b each land once, with a under its riser
    switches = mos(cell, a_side - 0.145 - 2 * 0.95, -6.6, "nfet", 0.42, 0.15,
                   ["hys0", "hys0b", "hys1", "hys1b", "hys1b", "hys1", "hys0b", "hys0"],
                   ["vss", "lowgatea", "a", "highgateb", "vss", "highgatea", "b", "lowgateb", "vss"],
                   heads="bottom", spacing=0.8)

    # gate nets and b in a channel over the switches, a straight down its riser
    # the two low gates cross over, so lowgateb takes a track of its own just above the switches
    channel = {"lowgatea": -4.1, "lowgateb": -6.1, "highgatea": -4.6, "highgateb": -5.1, "b": -5.6}
    ends = {net: [] for net in channel}
    line(cell, a_side, tracks["a"], middle(switches["columns"][2][2]))
    line(cell, b_side, tracks["b"], channel["b"])
    drop(cell, b_side, channel["b"])
    ends["b"].append(b_side)
    cross_b = cross["columns"][2]
    jog = middle(cross_b[2])
    drop(cell, cross_b[0], jog)
    drop(cell, b_side, jog)
    track(cell, jog, cross_b[0], b_side)
    for x, net, box in low_a["columns"] + low_b["columns"] + cross["columns"]:
        if net == "vss":
            line(cell, x, middle(box), ground)
            via(cell, x, ground, "li", "met2")
    for x, net, _, head in low_a["gates"] + low_b["gates"] + cross["gates"]:
        line(cell, x, middle(head), channel[net])
        drop(cell, x, channel[net])
        ends[net].append(x)
    for x, net, box in switches["columns"]:
        if net == "vss":
            line(cell, x, middle(box), rail)
            via(cell, x, rail, "li", "met2")
        elif net != "a":
            line(cell, x, middle(box), channel[net])
            drop(cell, x, channel[net])
            ends[net].append(x)
    track(cell, channel["lowgatea"], min(ends["lowgatea"]), max(ends["lowgatea"]))
    track(cell, channel["lowgateb"], min(ends["lowgateb"]), max(ends["lowgateb"]))
    for net in ("highgatea", "highgateb", "b"):
        track(cell, channel[net], min(ends[net]), max(ends[net]))

    # code lines down from the inverters under the switches
    controls = {"hys0": -7.6, "hys0b": -8.1, "hys1": -8.6, "hys1b": -9.1}
    ends = {net: [] for net in controls}
    for net in ("hys0", "hys1"):
        x, head = bottoms[net]
        line(cell, x, middle(head), controls[net])
        ends[net].append(x)
    for x, net, box in inverters["columns"]:
        if net in controls:
            line(cell, x, middle(box), controls[net])
            ends[net].append(x)
    for x, net, _, head in switches["gates"]:
        line(cell, x, middle(head), controls[net])
        ends[net].append(x)
    for net, xs in ends.items():
        for x in xs:
            drop(cell, x, controls[net])
        track(cell, controls[net], min(xs), max(xs))


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_comp", unit=1e-6, precision=1e-9)))
