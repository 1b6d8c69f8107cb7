import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (HEAD, SD, cap_mim, cut_array, label, mos, poly_contact, rect, res_high_po, tap_ring,
                     via1, via_stack, wire)

# The transistors sit in one band along the bottom, NMOS in a p+ ring at the left and PMOS in
# an n-well at the right. Every source and drain strip meets its net on a met2 bus that crosses
# the band at that net's height. The MIM sits above the band with both sense strings under it.

RING = 0.41
GAP = 0.6
BUS = {"vss": 1.0, "vdd": 1.0, "tail": 2.5, "s1p": 4.0, "s1n": 5.5, "feed": 9.25}
BUS_WIDTH = 0.5

# sense strings, each 125 kohm segment as two strips in series
STRIP_WIDTH = 0.35
STRIP_LENGTH = 62.43
STRIP_PITCH = 0.85
SEGMENTS = 16
FIELD_RING = 0.17

MIM_SIDE = 78.4
MIM_Y = 15.0
CHANNEL = {"osp": 12.5, "fp": 12.5, "osn": 13.5, "fn": 13.5}


def bus_via(cell, strip, net):
    x = (strip[0] + strip[2]) / 2
    via1(cell, x, BUS[net])


def bus(cell, net, x1, x2):
    half = BUS_WIDTH / 2
    rect(cell, "met2", x1, BUS[net] - half, x2, BUS[net] + half)


def ring_contacts(cell, x1, y1, x2, y2):
    # mcon along one side of a tap ring, with met1 over them
    cut_array(cell, "mcon", x1 + 0.12, y1 + 0.2, x2 - 0.12, y2 - 0.2)
    rect(cell, "met1", x1 + 0.05, y1 + 0.1, x2 - 0.05, y2 - 0.1)


def draw_pair(cell, x0):
    # [dummy] AA BB BB AA AA BB BB AA [dummy], two fingers to each drain strip
    w, l = 7.5, 0.3
    order = "D" + "AABBBBAA" * 2 + "D"
    pitch = l + SD
    device = mos(cell, x0, 0.0, "n", True, w, l, len(order), gate=None)
    strips, centres = device["strips"], device["gates"]

    for k, kind in enumerate(order):
        cx = centres[k]
        if kind == "A":
            rect(cell, "poly", cx - l / 2, w, cx + l / 2, w + 0.3)
            poly_contact(cell, cx, w + 0.385)
        else:
            rect(cell, "poly", cx - l / 2, -0.3, cx + l / 2, 0.0)
            poly_contact(cell, cx, -0.385)
    first_a, last_a = order.index("A"), order.rindex("A")
    rect(cell, "npc", centres[first_a] - 0.185, w + 0.2, centres[last_a] + 0.185, w + 0.57)
    rect(cell, "npc", centres[0] - 0.185, -0.57, centres[-1] + 0.185, -0.2)
    first_b, last_b = order.index("B"), order.rindex("B")
    strap_a = rect(cell, "met1", centres[first_a] - 0.115, w + 0.24, centres[last_a] + 0.115, w + 0.53)
    strap_b = rect(cell, "met1", centres[first_b] - 0.115, -0.53, centres[last_b] + 0.115, -0.24)

    # dummies tied to the tail on their outer strips
    for k, outer in ((0, strips[0]), (len(order) - 1, strips[-1])):
        cx = centres[k]
        rect(cell, "met1", outer[0], -0.53, outer[2], outer[1])
        rect(cell, "met1", min(outer[0], cx - 0.115), -0.53, max(outer[2], cx + 0.115), -0.24)

    # drains by the finger to their left, tail on the rest
    for k, strip in enumerate(strips):
        left = order[k - 1] if k > 0 else "D"
        right = order[k] if k < len(order) else "D"
        if k % 2 == 0 and left == right and left in "AB":
            bus_via(cell, strip, "s1p" if left == "A" else "s1n")
        else:
            bus_via(cell, strip, "tail")
    return device, strap_a, strap_b, x0 + len(order) * pitch + SD


def draw_nmos(cell):
    # xmf and xmd, then the 32 tail fingers, all gates on one ios line below the row
    x = RING + GAP + 0.6
    feed = mos(cell, x, 0.0, "n", True, 10.0, 1.0, 2, "bottom")
    x = feed["diff"][2] + 1.0
    diode = mos(cell, x, 0.0, "n", True, 10.0, 1.0, 2, "bottom")
    x = diode["diff"][2] + 1.0
    tail = mos(cell, x, 0.0, "n", True, 10.0, 1.0, 32, "bottom")
    rect(cell, "met1", feed["strap"][0], feed["strap"][1], tail["strap"][2], feed["strap"][3])

    for device in (feed, diode, tail):
        for strip in device["strips"][0::2]:
            bus_via(cell, strip, "vss")
    for strip in tail["strips"][1::2]:
        bus_via(cell, strip, "tail")
    bus_via(cell, feed["strips"][1], "feed")
    drain = diode["strips"][1]
    rect(cell, "met1", drain[0], diode["strap"][3] - 0.1, drain[2], drain[1])

    x = tail["diff"][2] + 1.5
    pair, strap_a, strap_b, right = draw_pair(cell, x)
    bus(cell, "tail", tail["strips"][1][0], pair["strips"][-1][2])

    # p+ ring to vss
    x2 = right + GAP + 0.6 + RING
    tap_ring(cell, "p", 0.0, -1.6, x2, 11.2, RING, 0.12, side_inset=0.58)
    ring_contacts(cell, 0.0, 0.2, RING, 1.8)
    via1(cell, RING / 2, BUS["vss"])
    bus(cell, "vss", -1.5, tail["strips"][-1][2])
    return {"feed": feed, "diode": diode, "tail": tail, "pair": pair, "strap_a": strap_a,
            "strap_b": strap_b, "right": x2}


def draw_pmos(cell, x0):
    # xmp, then the returns as AA BB BB AA, gates on one feed line below the row
    x = x0 + RING + GAP + 0.6
    diode = mos(cell, x, 0.0, "p", True, 5.3, 1.0, 1, "bottom")
    x = diode["diff"][2] + 1.0
    returns = mos(cell, x, 0.0, "p", True, 10.0, 1.0, 8, "bottom")
    rect(cell, "met1", diode["strap"][0], diode["strap"][1], returns["strap"][2], diode["strap"][3])

    bus_via(cell, diode["strips"][0], "vdd")
    drain = diode["strips"][1]
    rect(cell, "met1", drain[0], diode["strap"][3] - 0.1, drain[2], BUS["feed"] + 0.3)
    bus_via(cell, drain, "feed")
    for k, strip in enumerate(returns["strips"]):
        if k % 2 == 0:
            bus_via(cell, strip, "vdd")
        else:
            bus_via(cell, strip, "s1p" if k in (1, 7) else "s1n")

    # n-well and its ring to vdd
    x2 = returns["diff"][2] + 0.6 + GAP + RING
    tap_ring(cell, "n", x0, -1.6, x2, 11.2, RING, 0.12, side_inset=0.58)
    rect(cell, "nwell", x0 - 0.18, -1.78, x2 + 0.18, 11.38)
    ring_contacts(cell, x2 - RING, 0.2, x2, 1.8)
    via1(cell, x2 - RING / 2, BUS["vdd"])
    return {"diode": diode, "returns": returns, "right": x2}


def draw_strings(cell, x0, y0):
    # 64 strips, the two strings interleaved, each a serpentine joined on met1 across the other's heads
    count = 4 * SEGMENTS
    centres = [x0 + FIELD_RING + GAP + STRIP_WIDTH / 2 + k * STRIP_PITCH for k in range(count)]
    body = y0 + FIELD_RING + GAP + HEAD
    heads = [res_high_po(cell, x, body, STRIP_WIDTH, STRIP_LENGTH) for x in centres]

    def contact(k, end, level):
        head = heads[k][end]
        y = head.bottom + (0.3 if level == 0 else 1.3)
        rect(cell, "mcon", centres[k] - 0.085, y, centres[k] + 0.085, y + 0.17)
        return y

    for side in (0, 1):
        strips = list(range(side, count, 2))
        for j in range(len(strips) - 1):
            end = 1 if j % 2 == 0 else 0
            a, b = strips[j], strips[j + 1]
            y = contact(a, end, side)
            contact(b, end, side)
            rect(cell, "met1", centres[a] - 0.115, y - 0.06, centres[b] + 0.115, y + 0.23)

    # implants over the field, ring to vss
    left, right = centres[0] - STRIP_WIDTH / 2, centres[-1] + STRIP_WIDTH / 2
    bottom, top = body - HEAD, body + STRIP_LENGTH + HEAD
    rect(cell, "npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    rect(cell, "rpm", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    x2 = right + GAP + FIELD_RING
    y2 = top + GAP + FIELD_RING
    tap_ring(cell, "p", x0, y0, x2, y2, FIELD_RING, 0.3, filled=True)

    # string ends at the bottom: osp and osn at the left, fp and fn at the right
    ends = {}
    for net, k in (("osp", 0), ("osn", 1), ("fp", count - 2), ("fn", count - 1)):
        y = contact(k, 0, k % 2)
        rect(cell, "met1", centres[k] - 0.115, CHANNEL[net] - 0.3, centres[k] + 0.115, y + 0.23)
        via1(cell, centres[k], CHANNEL[net], rows=1)
        ends[net] = centres[k]
    return ends, (x0, y0, x2, y2)


def draw_offset_loop(layout):
    top = layout.create_cell("offset_loop")
    nmos_part = draw_nmos(top)
    pmos_part = draw_pmos(top, nmos_part["right"] + 1.5)
    pair = nmos_part["pair"]
    right = pmos_part["right"] + 1.5

    # buses across the band
    bus(top, "s1p", pair["strips"][2][0], right)
    bus(top, "s1n", pair["strips"][4][0], right)
    bus(top, "vdd", pmos_part["diode"]["strips"][0][0], right)
    bus(top, "feed", nmos_part["feed"]["strips"][1][0], pmos_part["diode"]["strips"][1][2])

    # mim above the band, sense strings under it
    mim_x = (right - MIM_SIDE) / 2
    cap_mim(top, mim_x, MIM_Y, MIM_SIDE, MIM_SIDE)
    ends, field = draw_strings(top, mim_x + 1.0, MIM_Y + 2.0)

    # vss from the field's ring down to the band's ring
    fx = field[0] + FIELD_RING / 2
    cut_array(top, "mcon", field[0], field[1] + 0.3, field[0] + FIELD_RING, field[1] + 1.3)
    cut_array(top, "mcon", fx - 0.085, 11.2 - RING + 0.12, fx + 0.085, 11.2 - 0.12)
    rect(top, "met1", fx - 0.115, 11.2 - RING + 0.05, fx + 0.115, field[1] + 1.35)

    # fp: top plate on met4 down to the a gates, its string end on met2 across the channel
    strap_a, strap_b = nmos_part["strap_a"], nmos_part["strap_b"]
    fp_x = strap_a.left + 1.5
    box = db.DBox(fp_x - 0.3, strap_a.bottom, fp_x + 0.3, strap_a.bottom + 0.6)
    via_stack(top, box, "met1", "met4")
    wire(top, "met4", [(fp_x, box.center().y), (fp_x, MIM_Y + 1.0)], width=1.0)
    channel = db.DBox(fp_x - 0.3, CHANNEL["fp"] - 0.3, fp_x + 0.3, CHANNEL["fp"] + 0.3)
    via_stack(top, channel, "met2", "met4")
    wire(top, "met2", [(ends["fp"], CHANNEL["fp"]), (fp_x, CHANNEL["fp"])], width=0.5)

    # fn: bottom plate on met3 down to the b gates, its string end on met2 across the channel
    fn_x = strap_b.right - 1.5
    box = db.DBox(fn_x - 0.3, strap_b.top - 0.6, fn_x + 0.3, strap_b.top)
    via_stack(top, box, "met1", "met3")
    wire(top, "met3", [(fn_x, box.center().y), (fn_x, MIM_Y + 0.5)], width=1.0)
    channel = db.DBox(fn_x - 0.3, CHANNEL["fn"] - 0.3, fn_x + 0.3, CHANNEL["fn"] + 0.3)
    via_stack(top, channel, "met2", "met3")
    wire(top, "met2", [(ends["fn"], CHANNEL["fn"]), (fn_x, CHANNEL["fn"])], width=0.5)

    # ports
    pads = {}
    for net in ("osp", "osn"):
        wire(top, "met2", [(ends[net], CHANNEL[net]), (-1.5, CHANNEL[net])], width=0.5)
        pads[net] = (-1.0, CHANNEL[net], "met2_label")
    strap = nmos_part["feed"]["strap"]
    rect(top, "met1", -1.5, strap[1], strap[0], strap[3])
    pads["ios"] = (-1.0, (strap[1] + strap[3]) / 2, "met1_label")
    pads["vss"] = (-1.0, BUS["vss"], "met2_label")
    for net in ("vdd", "s1p", "s1n"):
        pads[net] = (right - 0.5, BUS[net], "met2_label")
    pads["fp"] = (fp_x, CHANNEL["fp"], "met2_label")
    pads["fn"] = (fn_x, CHANNEL["fn"], "met2_label")
    for net, (x, y, name) in pads.items():
        label(top, name, net, x, y)
    return top


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_offset_loop(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/offset_loop.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
