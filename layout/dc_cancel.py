import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (HEAD, SD, cap_mim, head_tap, label, mos, mos_length, rect, res_high_po, tap_ring, via1,
                     via_stack)

RING = 0.41
RING_GAP = 0.5
TRACK = 0.5
PITCH = 0.9
COLUMN_PITCH = 1.0
COLUMN_START = 0.8
MIM_X = 44.0
FIELD_RING = 0.17
FIELD_GAP = 0.6


def device(name, kind, w, l, nf, drain, gate, source, lvt=True):
    return {"name": name, "kind": kind, "w": w, "l": l, "nf": nf, "lvt": lvt,
            "d": drain, "g": gate, "s": source}


def nfet(name, w, l, drain, gate, source, nf=1):
    return device(name, "n", w, l, nf, drain, gate, source, lvt=False)


def pfet(name, w, l, drain, gate, source, nf=1, lvt=True):
    return device(name, "p", w, l, nf, drain, gate, source, lvt)


def regulation_amplifier(suffix, vs, gate):
    # dc_cancel_amp, n side and p side
    n_side = [nfet("xa1" + suffix, 40, 5, "a1" + suffix, vs, "tail" + suffix, nf=2),
              nfet("xa2" + suffix, 40, 5, "a2" + suffix, "vint", "tail" + suffix, nf=2),
              nfet("xnm" + suffix, 4, 16, "b1" + suffix, "b1" + suffix, "vss"),
              nfet("xno" + suffix, 4, 16, gate, "b1" + suffix, "vss")]
    p_side = [pfet("xl1" + suffix, 32, 8, "a1" + suffix, "a1" + suffix, "vdd", nf=2),
              pfet("xl2" + suffix, 32, 8, "a2" + suffix, "a2" + suffix, "vdd", nf=2),
              pfet("xl1o" + suffix, 4, 16, "b1" + suffix, "a1" + suffix, "vdd"),
              pfet("xl2oa" + suffix, 4, 16, gate, "a2" + suffix, "vdd"),
              pfet("xl2ob" + suffix, 4, 16, gate, "a2" + suffix, "vdd")]
    return n_side, p_side


def sink(name, drain):
    return nfet(name, 8, 16, drain, "nb", "vss")


def source_unit(name, drain, gate, source):
    return pfet(name, 3, 0.5, drain, gate, source, nf=2)


def dummy(well):
    # every terminal on the well, which LVS drops
    return pfet("dummy", 10, 8, well, well, well)


def mirror_unit(name, drain, gate, source):
    return nfet(name, 4, 10, drain, gate, source)


AMP_N, AMP_P = regulation_amplifier("_m", "vs", "gate")
COPY_N, COPY_P = regulation_amplifier("_c", "vsc", "gatec")

# rows, bottom to top; a resistor field lists (name, strips, length, top end, other end)
ROWS = [
    {"kind": "p", "groups": [
        ("vs", [source_unit("xp%d" % k, "tin", "gate", "vs") for k in range(1, 6)]),
        ("vsc", [source_unit("xpc", "imon", "gatec", "vsc")]),
        ("vs", [source_unit("xp%d" % k, "tin", "gate", "vs") for k in range(6, 11)])]},
    {"kind": "n", "groups": [("vss", [sink("xz1", "vs"), sink("xz2", "vs"), sink("xz3", "vs"), sink("xzc", "vsc"),
                                      sink("xz4", "vs"), sink("xz5", "vs"), sink("xt_m", "tail_m")])]},
    {"kind": "n", "groups": [("vss", [sink("xz6", "vs"), sink("xz7", "vs"), sink("xz8", "vs"),
                                      nfet("xnb", 8, 16, "nb", "nb", "vss"),
                                      sink("xz9", "vs"), sink("xz10", "vs"), sink("xt_c", "tail_c")])]},
    {"kind": "n", "groups": [("vss", AMP_N + COPY_N)]},
    {"kind": "p", "groups": [("vdd", AMP_P)]},
    {"kind": "p", "groups": [("vdd", COPY_P)]},
    {"kind": "p", "groups": [("vdd", [
        pfet("xpb", 8, 2, "ibias", "ibias", "vdd", nf=2),
        pfet("xpf", 6.4, 2, "nb", "ibias", "vdd", nf=2),
        pfet("xpt", 64, 2, "pt", "pt", "vdd", nf=4),
        pfet("xpcb", 64, 2, "ncas", "pt", "vdd", nf=4),
        pfet("xt", 64, 2, "tail", "pt", "vdd", nf=4),
        pfet("xpm", 4, 20, "pm", "pm", "vdd", lvt=False),
        pfet("xpo", 4, 20, "vint", "pm", "vdd", lvt=False),
        pfet("xpr", 0.42, 20, "ready_b", "vss", "vdd", lvt=False),
        pfet("xpn1", 1.26, 0.15, "nor_mid", "ready_b", "vdd", lvt=False),
        pfet("xpn2", 1.26, 0.15, "run", "pwdn", "nor_mid", lvt=False),
        pfet("xsh1", 0.42, 0.5, "vint", "run", "vdd", lvt=False),
        pfet("xsh2", 0.42, 0.5, "gate", "run", "vdd", lvt=False),
        pfet("xsh3", 0.42, 0.5, "gatec", "run", "vdd", lvt=False)])]},
    # input pair in common centroid, each half of xm1 in a well of its own on s1
    {"kind": "p", "groups": [
        ("s1", [dummy("s1"), pfet("xm1a", 20, 8, "d1", "outf", "s1", nf=2), dummy("s1")]),
        ("s2", [dummy("s2"), pfet("xm2", 40, 8, "d2", "vreff", "s2", nf=4), dummy("s2")]),
        ("s1", [dummy("s1"), pfet("xm1b", 20, 8, "d1", "outf", "s1", nf=2), dummy("s1")])]},
    # mirror units interleaved, each output unit between its two diodes
    {"kind": "n", "groups": [("vss", [
        mirror_unit("xn1a", "d1", "d1", "e1a"), mirror_unit("xn2a", "d2", "d2", "e2a"),
        mirror_unit("xn1o", "pm", "d1", "e1o"), mirror_unit("xn2o", "n2c", "d2", "e2o"),
        mirror_unit("xn1b", "d1", "d1", "e1b"), mirror_unit("xn2b", "d2", "d2", "e2b")])]},
    {"kind": "n", "groups": [("vss", [
        nfet("xnc2", 4, 10, "nc2", "nc2", "vss"),
        nfet("xnc1", 4, 10, "ncas", "ncas", "nc2"),
        nfet("xn2c", 4, 10, "vint", "ncas", "n2c"),
        nfet("xnt", 1, 20, "pt", "nb", "vss"),
        nfet("xnr", 2, 8, "ready_b", "nb", "vss"),
        nfet("xnn1", 0.42, 0.15, "run", "ready_b", "vss"),
        nfet("xnn2", 0.42, 0.15, "run", "pwdn", "vss")])]},
    # all resistors in one field, each (name, strips, width, length, top end, other end)
    {"field": "poly", "resistors": [
        ("xrfo", 2, 0.35, 50.0, "out", "outf"), ("xrfr", 2, 0.35, 50.0, "vref", "vreff"),
        ("xrd1", 10, 0.35, 54.0, "tail", "s1"), ("xrd2", 10, 0.35, 55.0, "tail", "s2"),
        ("xr1a", 15, 0.35, 54.0, "e1a", "vss"), ("xr2a", 15, 0.35, 54.0, "e2a", "vss"),
        ("xr1o", 15, 0.35, 54.0, "e1o", "vss"), ("xr2o", 15, 0.35, 54.0, "e2o", "vss"),
        ("xr1b", 15, 0.35, 54.0, "e1b", "vss"), ("xr2b", 15, 0.35, 54.0, "e2b", "vss")]
        + [("xrs%d" % k, 2, 1.41, 63.0, "vdd", "vs") for k in range(1, 6)] + [("xrsc", 2, 1.41, 63.0, "vdd", "vsc")]
        + [("xrs%d" % k, 2, 1.41, 63.0, "vdd", "vs") for k in range(6, 11)]},
]

# (net on the top plate, net on the bottom plate, side); the first sits over the resistor field,
# the others stack up from the amplifier's n row
MIMS = [("vint", "vdd", 64.0), ("gate", "vs", 39.0), ("gatec", "vsc", 39.0), ("vs", "vss", 39.0)]
AMPLIFIER_ROW = 3

PORTS = ["out", "vref", "tin", "imon", "ibias", "pwdn", "vdd", "vss"]
PROBED = ["vint", "vs", "gate"]


def device_width(dev):
    return mos_length(dev["nf"], dev["l"])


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
                x += 1.0 if dev["lvt"] != devices[k - 1]["lvt"] and row["kind"] == "p" else 0.6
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
    x = FIELD_RING + FIELD_GAP
    strips, up = [], []
    for name, count, width, length, top_end, other_end in row["resistors"]:
        first = len(strips)
        for k in range(count):
            strips.append((x + width / 2, width, length))
            x += width + 0.5
        up.append((top_end, strips[first][0]))
        if count % 2 == 0:
            up.append((other_end, strips[-1][0]))
    right = x - 0.5 + FIELD_GAP + FIELD_RING
    up.append(("vss", FIELD_RING / 2))
    tall = max(length for _, _, length in strips)
    height = 2 * (FIELD_RING + FIELD_GAP + HEAD) + tall
    return {"strips": strips, "up": up, "down": [], "height": height, "width": right, "tall": tall}


def lanes(terminals, columns):
    # nets packed onto tracks, left to right, a net once per channel
    # tin takes the lowest track, which keeps its risers short, and the next track stays empty
    spans = {}
    for net, x in terminals:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in columns:
            spans[net] = (min(spans[net][0], columns[net]), max(spans[net][1], columns[net]))
    ends, lane_of = [], {}
    for net in sorted(spans, key=lambda name: (name != "tin", spans[name][0])):
        low, high = spans[net]
        for k, end in enumerate(ends):
            if end + 0.9 < low:
                ends[k] = high
                lane_of[net] = k
                break
        else:
            ends.append(high)
            lane_of[net] = len(ends) - 1
        if net == "tin":
            ends.append(float("inf"))
    return lane_of, spans, len(ends)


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
            drawn = mos(cell, x, y0, dev["kind"], dev["lvt"], finger, dev["l"], dev["nf"], "bottom")
            for strip in drawn["strips"]:
                up_from.append(strip[3])
            down_from.append(drawn["strap"][1])
        # one implant over the group, so that no gap between devices is narrower than the rule
        first, last = placed[0], placed[-1]
        rect(cell, "nsdm" if row["kind"] == "n" else "psdm", first[1] - 0.125, y0 - 0.125,
             last[1] + device_width(last[0]) + 0.125, y0 + height + 0.125)
        up_from.append(y2 - 0.06)
    return y1, y2, up_from, down_from


def draw_field(cell, row, plan, y):
    body = y + FIELD_RING + FIELD_GAP + HEAD
    x2 = plan["width"]
    y2 = body + plan["tall"] + HEAD + FIELD_GAP + FIELD_RING
    up_from = []
    index = 0
    for name, count, width, length, top_end, other_end in row["resistors"]:
        heads = [res_high_po(cell, plan["strips"][index + k][0], body, width, length) for k in range(count)]
        # the chain starts at the top of its first strip
        for k in range(count - 1):
            end = 0 if k % 2 == 0 else 1
            a, b = heads[k][end], heads[k + 1][end]
            rect(cell, "li", a.left, a.bottom, b.right, b.top)
        up_from.append(head_tap(cell, heads[0][1]).top)
        if count % 2 == 0:
            up_from.append(head_tap(cell, heads[-1][1]).top)
        else:
            # the far end is vss, joined in li to the ring below
            low = heads[-1][0]
            rect(cell, "li", low.left, y, low.right, low.bottom + 0.1)
        index += count
    left = plan["strips"][0][0] - plan["strips"][0][1] / 2
    right = plan["strips"][-1][0] + plan["strips"][-1][1] / 2
    top = body + plan["tall"]
    rect(cell, "npc", left - 0.095, body - HEAD - 0.095, right + 0.095, top + HEAD + 0.095)
    rect(cell, "rpm", left - 0.2, body - HEAD - 0.2, right + 0.2, top + HEAD + 0.2)
    tap_ring(cell, "p", 0.0, y, x2, y2, FIELD_RING, 0.3, filled=True)
    rect(cell, "mcon", 0.0, y2 - FIELD_RING, FIELD_RING, y2)
    rect(cell, "met1", -0.06, y2 - 0.2, 0.23, y2 + 0.03)
    up_from.append(y2 + 0.03)
    return y, y2, up_from, []


def draw_dc_cancel(layout):
    # Source and drain strips rise on met1 to met2 tracks in the channel above their row and
    # gates fall to tracks in the channel below. A net on more than one track joins on a met3
    # column at the left, and the mims, right of the columns, reach theirs on met4.
    top = layout.create_cell("dc_cancel")
    plans = [plan_field(row) if "field" in row else plan_row(row) for row in ROWS]

    # nets on more than one channel, or on a mim, get a column
    channels = len(ROWS) + 1
    seen = {}
    for k, plan in enumerate(plans):
        for net, _ in plan["down"]:
            seen.setdefault(net, set()).add((k, "down"))
        for net, _ in plan["up"]:
            seen.setdefault(net, set()).add((k + 1, "up"))
    for top_net, bottom_net, _ in MIMS:
        for net in (top_net, bottom_net):
            seen.setdefault(net, set()).add((-1, "mim"))
    columns = {}
    for net in sorted(seen, key=lambda name: (min(seen[name]), name)):
        if len(seen[net]) > 1:
            columns[net] = COLUMN_START + len(columns) * COLUMN_PITCH
    assert COLUMN_START + len(columns) * COLUMN_PITCH < MIM_X - 2.0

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
            rect(top, "met1", x - 0.13, ty, x + 0.13, start + 0.1)
            via1(top, x, ty, rows=1, narrow=True)

    # tracks and columns
    reach = {net: [] for net in columns}
    for net, found in tracks.items():
        for ty, (low, high), _, _ in found:
            half = 0.15 if net == "tin" else TRACK / 2
            rect(top, "met2", low - 0.3, ty - half, high + 0.3, ty + half)
            if net in columns:
                x = columns[net]
                via_stack(top, db.DBox(x - 0.3, ty - 0.3, x + 0.3, ty + 0.3), "met2", "met3")
                reach[net].append(ty)

    # capacitors over the fields and the amplifier rows, joined to their columns on met4
    places = [(MIM_X, ends[-1][0] + 1.0)]
    y = ends[AMPLIFIER_ROW][0] + 1.0
    for _, _, side in MIMS[1:]:
        places.append((MIM_X, y))
        y += side + 4.0
    assert y < ends[-1][0]
    for (top_net, bottom_net, side), (x, y) in zip(MIMS, places):
        cap_mim(top, x, y, side, side)
        joints = [(top_net, y + side - 1.0, x + 1.0)]
        rect(top, "met3", x - 2.4, y - 0.14, x, y + 1.2)
        via_stack(top, db.DBox(x - 2.4, y, x - 1.4, y + 1.0), "met3", "met4")
        joints.append((bottom_net, y + 0.5, x - 1.4))
        for net, jy, end in joints:
            column = columns[net]
            rect(top, "met4", column - 0.3, jy - 0.5, end, jy + 0.5)
            via_stack(top, db.DBox(column - 0.3, jy - 0.3, column + 0.3, jy + 0.3), "met3", "met4")
            reach[net].append(jy)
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
    draw_dc_cancel(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dc_cancel.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
