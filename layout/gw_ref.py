import gdstk

from primitives import LAYERS, generated, label, mos, rect, ring, tap, via, wire, write

# units by bar along the row, 0 for a dummy
# the left third counts up, the middle third steps down by two and the right third is the left one rotated by four,
# so the three bars of every unit average to the middle bar of the row
ROW = [0, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 5, 9, 4, 8, 3, 7, 2, 6, 1, 6, 7, 8, 9, 1, 2, 3, 4, 5, 0, 0, 0]
CHAIN = ["top", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "ref", "vss"]
BAR_LENGTH = 105.71
TRACK_PITCH = 0.45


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


def draw(library):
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


if __name__ == "__main__":
    write(draw(gdstk.Library("gw_ref", unit=1e-6, precision=1e-9)))
