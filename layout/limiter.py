import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import HEAD, SD, cap_mim, cut_array, label, mos, rect, res_high_po, tap_ring, via1, via_stack

RING = 0.41
RING_GAP = 0.5
TRACK = 0.5
PITCH = 0.9
COLUMN_PITCH = 1.0
COLUMN_START = 0.8
FIELD_RING = 0.17
FIELD_GAP = 0.6
MIM_GAP = 3.0


def device(kind, w, l, nf, drain, gate, source):
    return {"kind": kind, "w": w, "l": l, "nf": nf, "d": drain, "g": gate, "s": source}


def nfet(w, l, drain, gate, source, nf=1):
    return device("n", w, l, nf, drain, gate, source)


def pfet(w, l, drain, gate, source, nf=1):
    return device("p", w, l, nf, drain, gate, source)


# unit devices, every one lvt
def stage1_unit(side):
    return pfet(29, 0.35, "s1n" if side == "a" else "s1p", "in" if side == "a" else "ref", "tail1", nf=2)


def stage2_unit(side):
    return nfet(22, 0.17, "xn" if side == "a" else "xp", "s1p" if side == "a" else "s1n", "tail2", nf=2)


def tail1_unit():
    return pfet(80, 1, "tail1", "ib1", "vdd", nf=4)


def ib2_unit(drain):
    return nfet(96, 0.35, drain, "ib2", "vss", nf=8)


PAIR_DUMMY = pfet(14.5, 0.35, "vdd", "vdd", "vdd")

# rows, bottom to top; the field lists (strip width, length, top end, bottom end)
ROWS = [
    # mirror units, xmb2 in the middle of the stage-2 and output-stage tails
    {"kind": "n", "groups": [("vss", [nfet(144, 0.35, "taild", "ib2", "vss", nf=12)]
                                      + [ib2_unit("tail4")] * 2 + [ib2_unit("tail2")] * 4
                                      + [ib2_unit("ib2")] * 4
                                      + [ib2_unit("tail2")] * 4 + [ib2_unit("tail4")] * 2
                                      + [nfet(144, 0.35, "tailf", "ib2", "vss", nf=12)])]},
    # stage-2 pair interdigitated, the section's pairs mirrored either side, the load diodes at the left
    {"kind": "n", "groups": [("vss", [nfet(100, 0.15, "cm1", "cm1", "vss", nf=8)] * 3 + [
        nfet(2.5, 0.5, "outn", "outn", "taild"), nfet(2.5, 0.5, "xp", "outp", "tailf"),
        nfet(48, 0.15, "outn", "xp", "tail4", nf=4)]
        + [stage2_unit(side) for side in "abbaabba"]
        + [nfet(48, 0.15, "outp", "xn", "tail4", nf=4),
           nfet(2.5, 0.5, "xn", "outn", "tailf"), nfet(2.5, 0.5, "outp", "outp", "taild")])]},
    # loads, each pair mirrored about the field's centre
    {"field": "poly", "resistors": [
        (1.41, 17.37, "supply", "ib2"),
        (2.85, 27.7, "vdd", "outn"), (2.85, 23.2, "vdd", "xn"), (2.85, 9.45, "s1n", "cm1"),
        (2.85, 9.45, "s1p", "cm1"), (2.85, 23.2, "vdd", "xp"), (2.85, 27.7, "vdd", "outp")]},
    # stage-1 pair in common centroid with a dummy at each end; xmd2 in a well of its own on cm1
    {"kind": "p", "groups": [
        ("vdd", [PAIR_DUMMY] + [stage1_unit(side) for side in "abbaabba"] + [PAIR_DUMMY]),
        ("cm1", [pfet(300, 0.5, "vss", "vss", "cm1", nf=20)])]},
    # stage-1 tail units with the mirror diode among them, the returns at the ends
    {"kind": "p", "groups": [("vdd", [pfet(240, 0.5, "supply", "ib1", "vdd", nf=12),
                                      pfet(80, 1, "xp", "ib1", "vdd", nf=4)]
                                      + [tail1_unit()] * 5 + [pfet(80, 1, "ib1", "ib1", "vdd", nf=4)]
                                      + [tail1_unit()] * 6 + [pfet(80, 1, "xn", "ib1", "vdd", nf=4)])]},
]

# (top plate, bottom plate, width, length), stacked right of the narrow rows in matched pairs
MIMS = [("outp", "vss", 13.6, 13.6), ("outn", "vss", 13.6, 13.6),
        ("xp", "vss", 5.0, 5.0), ("xn", "vss", 5.0, 5.0),
        ("s1p", "xp", 5.6, 4.0), ("s1n", "xn", 5.6, 4.0)]
MIM_ROWS = (1, 2, 3)

PORTS = ["in", "ref", "s1p", "s1n", "outp", "outn", "ib1", "ib2", "vdd", "vss"]
PROBED = ["tail1"]


def device_width(dev):
    return dev["nf"] * (dev["l"] + SD) + SD


def plan_row(row):
    # x of every device and ring; terminals as (net, x) rising from strips, falling from gates
    x = 0.0
    groups, up, down = [], [], []
    for body, devices in row["groups"]:
        x1 = x
        x += RING + RING_GAP
        placed = []
        for k, dev in enumerate(devices):
            if k:
                x += 0.6
            placed.append((dev, x))
            pitch = dev["l"] + SD
            for i in range(dev["nf"] + 1):
                up.append((dev["d"] if i % 2 else dev["s"], x + i * pitch + SD / 2))
            down.append((dev["g"], x + device_width(dev) / 2))
            x += device_width(dev)
        x2 = x + RING_GAP + RING
        up.append((body, x1 + 0.205))
        groups.append((body, x1, x2, placed))
        x = x2 + (1.8 if row["kind"] == "p" else 0.6)
    height = max(dev["w"] / dev["nf"] for _, devices in row["groups"] for dev in devices)
    return {"groups": groups, "up": up, "down": down, "height": height, "width": x}


def plan_field(row):
    # one strip a resistor, its top end rising to the channel above and its bottom end falling below
    x = FIELD_RING + FIELD_GAP
    strips, up, down = [], [], []
    for width, length, top_end, bottom_end in row["resistors"]:
        strips.append((x + width / 2, width, length))
        up.append((top_end, x + width / 2))
        down.append((bottom_end, x + width / 2))
        x += width + 0.6
    right = x - 0.6 + FIELD_GAP + FIELD_RING
    up.append(("vss", FIELD_RING / 2))
    tall = max(length for _, _, length in strips)
    height = 2 * (FIELD_RING + FIELD_GAP + HEAD) + tall
    return {"strips": strips, "up": up, "down": down, "height": height, "width": right, "tall": tall}


def lanes(terminals, columns):
    # nets packed onto tracks, left to right, a net once per channel
    spans = {}
    for net, x in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in columns:
            spans[net] = (min(spans[net][0], columns[net]), max(spans[net][1], columns[net]))
    ends, lane_of = [], {}
    for net in sorted(spans, key=lambda name: spans[name][0]):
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


def head_tap(cell, head):
    # mcon and met1 on a resistor head
    cx = head.center().x
    half = max(head.width() / 2 - 0.03, 0.145)
    cut_array(cell, "mcon", head.left + 0.03, head.bottom + 0.09, head.right - 0.03, head.top - 0.09)
    return rect(cell, "met1", cx - half, head.bottom + 0.03, cx + half, head.top - 0.03)


def draw_row(cell, row, plan, y0):
    # devices and rings; returns the y of each terminal's end on its own layer
    tap_kind = "p" if row["kind"] == "n" else "n"
    height = plan["height"]
    y1, y2 = y0 - 1.25, y0 + height + 0.91
    up_from, down_from = [], []
    for body, x1, x2, placed in plan["groups"]:
        tap_ring(cell, tap_kind, x1, y1, x2, y2, RING, 0.12, side_inset=0.58)
        if row["kind"] == "p":
            rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        rect(cell, "mcon", x1 + 0.12, y2 - 0.29, x1 + 0.29, y2 - 0.12)
        rect(cell, "met1", x1 + 0.075, y2 - 0.35, x1 + 0.335, y2 - 0.06)
        for dev, x in placed:
            finger = round(dev["w"] / dev["nf"], 3)
            drawn = mos(cell, x, y0, dev["kind"], True, finger, dev["l"], dev["nf"], "bottom")
            for strip in drawn["strips"]:
                up_from.append(strip[3])
            down_from.append(drawn["strap"][1])
        # one implant and one lvt mark over the group, so that no gap between devices is narrower than the rule
        first, last = placed[0], placed[-1]
        right = last[1] + device_width(last[0])
        rect(cell, "nsdm" if row["kind"] == "n" else "psdm", first[1] - 0.125, y0 - 0.125,
             right + 0.125, y0 + height + 0.125)
        rect(cell, "lvtn", first[1] - 0.3, y0 - 0.3, right + 0.3, y0 + height + 0.3)
        up_from.append(y2 - 0.06)
    return y1, y2, up_from, down_from


def draw_field(cell, row, plan, y):
    body = y + FIELD_RING + FIELD_GAP + HEAD
    x2 = plan["width"]
    y2 = body + plan["tall"] + HEAD + FIELD_GAP + FIELD_RING
    up_from, down_from = [], []
    for (x, width, length) in plan["strips"]:
        bottom, top_head = res_high_po(cell, x, body, width, length)
        up_from.append(head_tap(cell, top_head).top)
        down_from.append(head_tap(cell, bottom).bottom)
    left = plan["strips"][0][0] - plan["strips"][0][1] / 2
    right = plan["strips"][-1][0] + plan["strips"][-1][1] / 2
    top = body + plan["tall"]
    rect(cell, "npc", left - 0.095, body - HEAD - 0.095, right + 0.095, top + HEAD + 0.095)
    rect(cell, "rpm", left - 0.2, body - HEAD - 0.2, right + 0.2, top + HEAD + 0.2)
    tap_ring(cell, "p", 0.0, y, x2, y2, FIELD_RING, 0.3, filled=True)
    rect(cell, "mcon", 0.0, y2 - FIELD_RING, FIELD_RING, y2)
    rect(cell, "met1", -0.06, y2 - 0.2, 0.23, y2 + 0.03)
    up_from.append(y2 + 0.03)
    return y, y2, up_from, down_from


def draw_limiter(layout):
    # Source and drain strips rise on met1 to met2 tracks in the channel above their row and
    # gates fall to tracks in the channel below, as do the resistors' bottom ends. A net on
    # more than one track joins on a met3 column at the left, and the mims reach theirs on met4.
    top = layout.create_cell("limiter")
    plans = [plan_field(row) if "field" in row else plan_row(row) for row in ROWS]

    # nets on more than one channel, or on a mim, get a column
    channels = len(ROWS) + 1
    seen = {}
    for k, plan in enumerate(plans):
        for net, _ in plan["down"]:
            seen.setdefault(net, set()).add((k, "down"))
        for net, _ in plan["up"]:
            seen.setdefault(net, set()).add((k + 1, "up"))
    for top_net, bottom_net, _, _ in MIMS:
        for net in (top_net, bottom_net):
            seen.setdefault(net, set()).add((-1, "mim"))
    columns = {}
    for net in sorted(seen, key=lambda name: (min(seen[name]), name)):
        if len(seen[net]) > 1:
            columns[net] = COLUMN_START + len(columns) * COLUMN_PITCH

    # tracks in each channel: rising terminals of the row below, then falling ones of the row above
    below = [[] for _ in range(channels)]
    above = [[] for _ in range(channels)]
    for k, plan in enumerate(plans):
        above[k] = plan["down"]
        below[k + 1] = plan["up"]
    packed = [(lanes(below[c], columns), lanes(above[c], columns)) for c in range(channels)]

    # rows and channels upwards
    y = 0.0
    tracks = {}
    ends = []
    for c in range(channels):
        (low_lane, low_span, low_count), (high_lane, high_span, high_count) = packed[c]
        for net, lane in low_lane.items():
            tracks.setdefault(net, []).append((y + 0.75 + lane * PITCH, low_span[net], c, "up"))
        for net, lane in high_lane.items():
            tracks.setdefault(net, []).append((y + 0.75 + (low_count + lane) * PITCH, high_span[net], c, "down"))
        y += 0.75 + (low_count + high_count) * PITCH + 0.5
        if c == len(ROWS):
            break
        row, plan = ROWS[c], plans[c]
        if "field" in row:
            bottom, y_top, up_from, down_from = draw_field(top, row, plan, y)
        else:
            bottom, y_top, up_from, down_from = draw_row(top, row, plan, y + 1.25)
        ends.append((bottom, y_top, up_from, down_from))
        y = y_top + 0.2

    # risers onto the tracks
    def track_y(net, channel, direction):
        for ty, _, c, d in tracks[net]:
            if c == channel and d == direction:
                return ty
        raise KeyError(net)

    for k, plan in enumerate(plans):
        _, _, up_from, down_from = ends[k]
        for (net, x), start in zip(plan["up"], up_from):
            ty = track_y(net, k + 1, "up")
            half = 0.145 if "field" in ROWS[k] and x > 0.2 else 0.13
            rect(top, "met1", x - half, start - 0.1, x + half, ty)
            via1(top, x, ty, rows=1, narrow=True)
        for (net, x), start in zip(plan["down"], down_from):
            ty = track_y(net, k, "down")
            half = 0.145 if "field" in ROWS[k] else 0.13
            rect(top, "met1", x - half, ty, x + half, start + 0.1)
            via1(top, x, ty, rows=1, narrow=True)

    # tracks and columns
    reach = {net: [] for net in columns}
    for net, found in tracks.items():
        for ty, (low, high), _, _ in found:
            rect(top, "met2", low - 0.3, ty - TRACK / 2, high + 0.3, ty + TRACK / 2)
            if net in columns:
                x = columns[net]
                via_stack(top, db.DBox(x - 0.3, ty - 0.3, x + 0.3, ty + 0.3), "met2", "met3")
                reach[net].append(ty)

    # capacitors in pairs right of the narrow rows, joined to their columns on met4
    x = max(plans[k]["width"] for k in MIM_ROWS) + 2.4 + MIM_GAP
    y = ends[MIM_ROWS[0]][0]
    for top_net, bottom_net, width, length in MIMS:
        cap_mim(top, x, y, width, length)
        joints = [(top_net, y + length - 1.0, x + 1.0)]
        rect(top, "met3", x - 2.4, y - 0.14, x, y + 1.2)
        via_stack(top, db.DBox(x - 2.4, y, x - 1.4, y + 1.0), "met3", "met4")
        joints.append((bottom_net, y + 0.5, x - 1.4))
        for net, jy, end in joints:
            column = columns[net]
            rect(top, "met4", column - 0.3, jy - 0.5, end, jy + 0.5)
            via_stack(top, db.DBox(column - 0.3, jy - 0.3, column + 0.3, jy + 0.3), "met3", "met4")
            reach[net].append(jy)
        y += length + MIM_GAP
    assert y < ends[MIM_ROWS[-1]][1]
    for net, found in reach.items():
        x = columns[net]
        rect(top, "met3", x - 0.25, min(found) - 0.3, x + 0.25, max(found) + 0.3)

    # ports and probed nets
    for net in PORTS + PROBED:
        if net in columns:
            label(top, "met3_label", net, columns[net], (min(reach[net]) + max(reach[net])) / 2)
        else:
            ty, (low, high), _, _ = tracks[net][0]
            label(top, "met2_label", net, (low + high) / 2, ty)
    return top


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_limiter(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/limiter.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
