import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import HEAD, cap_mim, head_tap, label, mos, mos_length, rect, res_high_po, tap_ring, via1, via_stack

RING = 0.41
RING_GAP = 0.5
GROUP_GAP = 1.8
TRACK = 0.5
PITCH = 0.9
COLUMN_PITCH = 1.0
FIELD_RING = 0.17
FIELD_GAP = 0.6


def device(kind, w, l, nf, drain, gate, source):
    return {"kind": kind, "w": w, "l": l, "nf": nf, "d": drain, "g": gate, "s": source}


def nfet(w, l, drain, gate, source, nf=1):
    return device("n", w, l, nf, drain, gate, source)


def pfet(w, l, drain, gate, source, nf=1):
    return device("p", w, l, nf, drain, gate, source)


def mos_group(body, devices, flipped=False):
    return {"body": body, "devices": devices, "flipped": flipped}


# unit devices, every one lvt
def stage1_unit(side):
    return pfet(29, 0.35, "s1n" if side == "a" else "s1p", "in" if side == "a" else "ref", "tail1", nf=2)


def stage2_unit(side):
    return nfet(22, 0.17, "xn" if side == "a" else "xp", "s1p" if side == "a" else "s1n", "tail2", nf=2)


def tail1_unit():
    return pfet(80, 1, "tail1", "ib1", "vdd", nf=4)


def ib2_unit(drain):
    return nfet(96, 0.35, drain, "ib2", "vss", nf=4)


PAIR_DUMMY = pfet(14.5, 0.35, "vdd", "vdd", "vdd")

# Rows bottom to top. A flipped group has its gates on top, so that its strips fall to the
# channel below. Stage 1's outputs then meet the stage-2 gates and their loads in one channel,
# and the tails meet their sources in another.
ROWS = [
    # tails, with the mims over them
    [mos_group("vss", [nfet(100, 0.15, "cm1", "cm1", "vss", nf=4)] * 3
               + [nfet(144, 0.35, "taild", "ib2", "vss", nf=6)]
               + [ib2_unit("tail4")] * 2 + [ib2_unit("tail2")] * 4 + [ib2_unit("ib2")] * 4
               + [ib2_unit("tail2")] * 4 + [ib2_unit("tail4")] * 2
               + [nfet(144, 0.35, "tailf", "ib2", "vss", nf=6)])],
    # stage 2, the output stage and its section between the return sources
    [mos_group("vdd", [pfet(80, 1, "xp", "ib1", "vdd", nf=8)], flipped=True),
     mos_group("vss", [nfet(2.5, 0.5, "outn", "outn", "taild"), nfet(2.5, 0.5, "xp", "outp", "tailf"),
                       nfet(48, 0.15, "outn", "xp", "tail4", nf=4)]
               + [stage2_unit(side) for side in "abbaabba"]
               + [nfet(48, 0.15, "outp", "xn", "tail4", nf=4),
                  nfet(2.5, 0.5, "xn", "outn", "tailf"), nfet(2.5, 0.5, "outp", "outp", "taild")], flipped=True),
     mos_group("vdd", [pfet(80, 1, "xn", "ib1", "vdd", nf=8)], flipped=True)],
    # stage 1, its diode and every resistor, the loads mirrored about the field's centre
    [mos_group("cm1", [pfet(300, 0.5, "vss", "vss", "cm1", nf=20)], flipped=True),
     mos_group("vdd", [PAIR_DUMMY] + [stage1_unit(side) for side in "abbaabba"] + [PAIR_DUMMY], flipped=True),
     {"field": [(2.85, 27.7, "vdd", "outn"), (2.85, 23.2, "vdd", "xn"), (2.85, 9.45, "cm1", "s1n"),
                (2.85, 9.45, "cm1", "s1p"), (2.85, 23.2, "vdd", "xp"), (2.85, 27.7, "vdd", "outp"),
                (1.41, 17.37, "supply", "ib2")]}],
    # bias
    [mos_group("vdd", [pfet(240, 0.5, "supply", "ib1", "vdd", nf=12)] + [tail1_unit()] * 5
               + [pfet(80, 1, "ib1", "ib1", "vdd", nf=4)] + [tail1_unit()] * 6, flipped=True)],
]

# mims over the tail row, mirrored: (top plate, bottom plate, width, length, side of the bottom plate's tab)
MIMS = [("outn", "vss", 13.6, 13.6, "left"), ("xn", "vss", 5.0, 5.0, "left"), ("s1n", "xn", 5.6, 4.0, "left"),
        ("s1p", "xp", 5.6, 4.0, "right"), ("xp", "vss", 5.0, 5.0, "right"), ("outp", "vss", 13.6, 13.6, "right")]
MIM_TAB = 1.5
MIM_SPACE = 1.7

# nets joined on the columns right of the signal rows; every other net on more than one track
# gets a column of its own close to its terminals
BIAS = ["vdd", "vss", "ib1", "ib2", "cm1", "tail1"]

PORTS = ["in", "ref", "s1p", "s1n", "outp", "outn", "ib1", "ib2", "vdd", "vss"]
PROBED = ["tail1"]


def device_width(dev):
    return mos_length(dev["nf"], dev["l"])


def group_width(group):
    if "field" in group:
        return sum(width + 0.6 for width, _, _, _ in group["field"]) - 0.6 + 2 * (FIELD_RING + FIELD_GAP)
    devices = group["devices"]
    return sum(device_width(dev) for dev in devices) + 0.6 * (len(devices) - 1) + 2 * (RING + RING_GAP)


def draw_mos_group(cell, group, x1, y1):
    # terminals as (net, x, direction, y where the riser starts, half width, layer)
    devices, flipped = group["devices"], group["flipped"]
    kind = devices[0]["kind"]
    height = max(dev["w"] / dev["nf"] for dev in devices)
    y0 = y1 + 1.25
    y2 = y0 + height + 1.25
    x2 = x1 + group_width(group)
    terminals = []
    x = x1 + RING + RING_GAP
    for dev in devices:
        finger = round(dev["w"] / dev["nf"], 3)
        drawn = mos(cell, x, y0, kind, True, finger, dev["l"], dev["nf"], "top" if flipped else "bottom")
        for i, strip in enumerate(drawn["strips"]):
            net = dev["d"] if i % 2 else dev["s"]
            centre = (strip[0] + strip[2]) / 2
            if flipped:
                terminals.append((net, centre, "down", strip[1], 0.13, "met1"))
            else:
                terminals.append((net, centre, "up", strip[3], 0.13, "met1"))
        strap, centre = drawn["strap"], x + device_width(dev) / 2
        if flipped:
            terminals.append((dev["g"], centre, "up", strap[3], 0.13, "met1"))
        else:
            terminals.append((dev["g"], centre, "down", strap[1], 0.13, "met1"))
        x += device_width(dev) + 0.6

    # ring, well, and one implant and lvt mark over the group, so that no gap between devices is narrower than the rule
    tap_ring(cell, "p" if kind == "n" else "n", x1, y1, x2, y2, RING, 0.12, side_inset=0.58)
    if kind == "p":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    left, right = x1 + RING + RING_GAP, x2 - RING - RING_GAP
    rect(cell, "nsdm" if kind == "n" else "psdm", left - 0.125, y0 - 0.125, right + 0.125, y0 + height + 0.125)
    rect(cell, "lvtn", left - 0.3, y0 - 0.3, right + 0.3, y0 + height + 0.3)
    rect(cell, "mcon", x1 + 0.12, y2 - 0.29, x1 + 0.29, y2 - 0.12)
    rect(cell, "met1", x1 + 0.075, y2 - 0.35, x1 + 0.335, y2 - 0.06)
    terminals.append((group["body"], x1 + 0.205, "up", y2 - 0.06, 0.13, "met1"))
    return terminals, y2


def draw_field(cell, group, x1, y1):
    # one strip a resistor, its top end rising to the channel above and its bottom end falling below
    resistors = group["field"]
    body = y1 + FIELD_RING + FIELD_GAP + HEAD
    tall = max(length for _, length, _, _ in resistors)
    x2 = x1 + group_width(group)
    y2 = body + tall + HEAD + FIELD_GAP + FIELD_RING
    terminals = []
    x = x1 + FIELD_RING + FIELD_GAP
    for width, length, top_end, bottom_end in resistors:
        centre = x + width / 2
        bottom, top = res_high_po(cell, centre, body, width, length)
        terminals.append((top_end, centre, "up", head_tap(cell, top).top, 0.145, "met1"))
        terminals.append((bottom_end, centre, "down", head_tap(cell, bottom).bottom, 0.145, "met1"))
        x += width + 0.6
    left, right = x1 + FIELD_RING + FIELD_GAP, x2 - FIELD_RING - FIELD_GAP
    rect(cell, "npc", left - 0.095, body - HEAD - 0.095, right + 0.095, body + tall + HEAD + 0.095)
    rect(cell, "rpm", left - 0.2, body - HEAD - 0.2, right + 0.2, body + tall + HEAD + 0.2)
    tap_ring(cell, "p", x1, y1, x2, y2, FIELD_RING, 0.3, filled=True)
    rect(cell, "mcon", x1, y2 - FIELD_RING, x1 + FIELD_RING, y2)
    rect(cell, "met1", x1 - 0.06, y2 - 0.2, x1 + 0.23, y2 + 0.03)
    terminals.append(("vss", x1 + FIELD_RING / 2, "up", y2 + 0.03, 0.13, "met1"))
    return terminals, y2


def draw_mims(cell, x, top):
    # plates hung from one line near the row's top, the top plate rising on met4 and the bottom
    # plate on met3 from its tab
    terminals = []
    for k, (top_net, bottom_net, width, length, side) in enumerate(MIMS):
        if side == "left":
            x += MIM_TAB
        y = top - length
        cap_mim(cell, x, y, width, length)
        tab = x - MIM_TAB if side == "left" else x + width
        rect(cell, "met3", tab, top - 1.2, tab + MIM_TAB, top + 0.14)
        riser = tab + 0.3 if side == "left" else tab + MIM_TAB - 0.3
        terminals.append((bottom_net, riser, "up", top + 0.14, 0.3, "met3"))
        terminals.append((top_net, x + width / 2, "up", top, 0.3, "met4"))
        x += width + (MIM_TAB if side == "right" else 0) + MIM_SPACE
    return terminals


def draw_row(cell, row, y, mims=False):
    terminals, top, x = [], y, 0.0
    for group in row:
        found, group_top = (draw_field if "field" in group else draw_mos_group)(cell, group, x, y)
        terminals += found
        top = max(top, group_top)
        x += group_width(group) + GROUP_GAP
    if mims:
        terminals += draw_mims(cell, 1.0, top - 1.5)
    return terminals, top


# the positive side's nets, then the negative side's; a net couples harmlessly to its own side,
# which moves with it, and with the Miller gain to the other
SIGNAL = ["s1p", "xp", "outp", "outn", "xn", "s1n"]


def opposite(net, other):
    return net in SIGNAL and other in SIGNAL and (SIGNAL.index(net) < 3) != (SIGNAL.index(other) < 3)


def lanes(terminals, columns):
    # nets packed onto tracks, signal nets first so that they take the lanes next to the row
    spans = {}
    for net, x in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in columns:
            spans[net] = (min(spans[net][0], columns[net]), max(spans[net][1], columns[net]))
    ends, lane_of = [], {}
    order = sorted(spans, key=lambda name: (SIGNAL.index(name) if name in SIGNAL else len(SIGNAL), spans[name][0]))
    for k, net in enumerate(order):
        # two empty lanes between the sides
        if k and opposite(net, order[k - 1]):
            ends += [float("inf")] * 2
        low, high = spans[net]
        for k, end in enumerate(ends):
            if end + 0.9 < low:
                ends[k] = high
                lane_of[net] = k
                break
        else:
            ends.append(high)
            lane_of[net] = len(ends) - 1
    return lane_of, spans, len(ends)


def draw_limiter(layout):
    # Every terminal rises or falls to a met2 track in the channel beside its row, on met1 or, from
    # a mim, on met3 or met4. Bias nets on more than one track join on met3 columns right of the
    # signal rows; any other net on more than one track gets a met3 column of its own, placed
    # among its terminals, which keeps the signal nets short.
    top = layout.create_cell("limiter")

    # rows drawn once aside for their terminals and heights
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    trial = [draw_row(scratch.create_cell("row%d" % k), row, 0.0, k == 0) for k, row in enumerate(ROWS)]

    # channel k lies under row k; each channel has a band for the row below and one for the row above
    channels = len(ROWS) + 1
    bands = {}
    for k, (terminals, _) in enumerate(trial):
        for net, x, direction, _, _, _ in terminals:
            key = (net, k + 1, 0) if direction == "up" else (net, k, 1)
            bands.setdefault(key, []).append(x)
    tracks_of = {}
    for net, c, side in bands:
        tracks_of.setdefault(net, []).append((c, side))

    # columns
    right = max(sum(group_width(group) for group in ROWS[k]) + GROUP_GAP * (len(ROWS[k]) - 1)
                for k in (1, 2)) + 1.5
    columns = {}
    for net in BIAS:
        if len(tracks_of.get(net, [])) > 1:
            columns[net] = right + len(columns) * COLUMN_PITCH
    taken = list(columns.values())
    for terminals, _ in trial:
        taken += [x for _, x, _, _, _, layer in terminals if layer != "met1"]
    for net in sorted(tracks_of, key=lambda name: -len(tracks_of[name])):
        if net in columns or len(tracks_of[net]) < 2:
            continue
        xs = [bands[key] for key in bands if key[0] == net]
        low, high = max(min(found) for found in xs), min(max(found) for found in xs)
        if low > high:
            low, high = min(min(found) for found in xs), max(max(found) for found in xs)
        middle = (low + high) / 2
        candidates = sorted((low + 0.25 * k for k in range(int((high - low) / 0.25) + 1)),
                            key=lambda x: abs(x - middle))
        candidates += [high + 0.25 * k for k in range(1, 40)] + [low - 0.25 * k for k in range(1, 40)]
        columns[net] = next(x for x in candidates if all(abs(x - other) > 1.2 for other in taken)
                            and all(abs(x - columns[other]) > 4.0 for other in columns if opposite(net, other)))
        taken.append(columns[net])

    # tracks packed into lanes, each spanning its terminals and its column
    packed = {}
    for c in range(channels):
        for side in (0, 1):
            terminals = [(net, x) for (net, cc, ss), found in bands.items() if cc == c and ss == side for x in found]
            packed[(c, side)] = lanes(terminals, columns)

    # rows and channels upwards
    y = 0.0
    tracks = {}
    placed = []
    for c in range(channels):
        offset = 0
        for side in (0, 1):
            lane_of, spans, count = packed[(c, side)]
            for net, lane in lane_of.items():
                lane = lane if side == 0 else count - 1 - lane
                tracks[(net, c, side)] = (y + 0.75 + (offset + lane) * PITCH, spans[net])
            offset += count
        y += 0.75 + offset * PITCH + 0.5
        if c == len(ROWS):
            break
        terminals, y_top = draw_row(top, ROWS[c], y, c == 0)
        placed.append((y, y_top, terminals))
        y = y_top + 0.8

    # risers onto the tracks
    risers = []
    for k, (_, _, terminals) in enumerate(placed):
        for net, x, direction, start_y, half, layer in terminals:
            if direction == "up":
                ty = tracks[(net, k + 1, 0)][0]
                box = rect(top, layer, x - half, start_y - 0.1, x + half, ty + 0.2)
            else:
                ty = tracks[(net, k, 1)][0]
                box = rect(top, layer, x - half, ty - 0.2, x + half, start_y + 0.1)
            if layer == "met1":
                via1(top, x, ty, rows=1, narrow=True)
            else:
                via_stack(top, db.DBox(x - 0.3, ty - 0.3, x + 0.3, ty + 0.3), "met2", layer)
            risers.append((net, layer, box))
    for i, (net, layer, box) in enumerate(risers):
        for other, other_layer, other_box in risers[i + 1:]:
            space = 0.14 if layer == "met1" else 0.3
            if net != other and layer == other_layer and box.enlarged(space, space).overlaps(other_box):
                raise ValueError("risers of %s and %s meet at %s" % (net, other, box))

    # tracks and columns
    reach = {net: [] for net in columns}
    for (net, _, _), (ty, (low, high)) in tracks.items():
        rect(top, "met2", low - 0.3, ty - TRACK / 2, high + 0.3, ty + TRACK / 2)
        if net in columns:
            x = columns[net]
            via_stack(top, db.DBox(x - 0.3, ty - 0.3, x + 0.3, ty + 0.3), "met2", "met3")
            reach[net].append(ty)
    for net, found in reach.items():
        x = columns[net]
        rect(top, "met3", x - 0.3, min(found) - 0.3, x + 0.3, max(found) + 0.3)

    # ports and probed nets
    for net in PORTS + PROBED:
        if net in columns:
            label(top, "met3_label", net, columns[net], (min(reach[net]) + max(reach[net])) / 2)
        else:
            ty, (low, high) = [value for (name, _, _), value in tracks.items() if name == net][0]
            label(top, "met2_label", net, (low + high) / 2, ty)
    return top


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_limiter(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/limiter.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
