import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (HEAD, SD, cap_mim, contact_column, cut_array, drains, head_contact, label, layer, mos, nm,
                     poly_contact, rect, res_high_po, sources, tap, tap_ring, via1, via_fill, via_stack, wire)

# pixel geometry in um, relative to the lower left corner of an isolated p-well
WELL_WIDTH = 3.29
WELL_HEIGHT = 6.84
STRIP = 0.84
PITCH = WELL_WIDTH + STRIP
RING_INSIDE = 1.03
RING_OUTSIDE = 0.4
MARGIN = 2.115


def draw_pixel(cell, x, y):
    # shunt switch at left, two fingers on a middle vpb strip, series switch at right, top edges level
    shunt = mos(cell, x + 0.34, y + 0.5, w=6.0, nf=2, gate=None, implant=False, strip_metal=0.23)

    # The series switch takes the shunt's right pixel strip as its own left one, and its
    # right strip is widened, so that vss li and met1 fit on both sides of the
    # sum strap. Each pixel strip gains 0.24 um of diffusion before its contacts.
    gate = x + 1.75
    rect(cell, "diff", x + 1.22, y + 3.0, x + 2.87, y + 6.5)
    for left in (gate, gate + 0.44):
        rect(cell, "poly", left, y + 2.87, left + 0.15, y + 6.63)
    sum_strap = contact_column(cell, gate + 0.15, y + 3.0, y + 6.5)
    pix_strap = contact_column(cell, x + 2.58, y + 3.0, y + 6.5)

    # implants overlap into one shape, because separate ones would sit 0.02 um apart
    rect(cell, "nsdm", x + 0.215, y + 0.375, x + 1.635, y + 6.625)
    rect(cell, "nsdm", x + 1.54, y + 2.875, x + 3.075, y + 6.625)
    rect(cell, "lvtn", x + 0.16, y + 0.32, x + 1.69, y + 6.68)
    rect(cell, "lvtn", x + 1.6, y + 2.82, x + 3.13, y + 6.68)

    # gates, the shunt's contacted below its left pixel strip, clear of the vpb stub
    poly_contact(cell, x + 0.48, y + 0.215)
    rect(cell, "poly", x + 0.48, y + 0.05, x + 1.22, y + 0.38)
    rect(cell, "poly", gate, y + 2.56, x + 3.37, y + 2.89)
    poly_contact(cell, x + 3.205, y + 2.615)

    # body tap
    tap(cell, "p", x + 2.17, y + 0.6, x + 2.58, y + 1.6, inset=0.12, metal=False)
    cut_array(cell, "mcon", x + 2.29, y + 0.6, x + 2.46, y + 1.6, 0.17, 0.19)

    # pixel node: shunt drains, right series strip and tap
    # the outer shunt strip joins over the vpb strip on met2
    rect(cell, "met1", x + 1.25, y + 2.05, x + 2.84, y + 2.4)
    rect(cell, "met1", x + 2.61, y + 2.05, x + 2.84, pix_strap[3])
    rect(cell, "met1", x + 2.26, y - 1.74, x + 2.49, y + 2.4)
    via1(cell, x + 0.485, y + 1.2, rows=1, narrow=True)
    via1(cell, x + 1.365, y + 1.2, rows=1, narrow=True)
    rect(cell, "met2", x + 0.355, y + 1.04, x + 1.495, y + 1.36)

    # sum shield
    for left in (1.62, 2.3):
        rect(cell, "li", x + left, y + 2.9, x + left + 0.17, y + 6.79)
    rect(cell, "li", x + 1.38, y + 6.62, x + 2.71, y + 6.79)
    for left in (1.43, 2.51):
        rect(cell, "mcon", x + left, y + 6.62, x + left + 0.17, y + 6.79)
    rect(cell, "met1", x + 1.37, y + 6.59, x + 1.775, y + 6.82)
    rect(cell, "met1", x + 2.315, y + 6.59, x + 2.74, y + 6.82)
    for left in (1.635, 2.315):
        rect(cell, "met1", x + left, y + 2.9, x + left + 0.14, y + WELL_HEIGHT + 1.99)

    # gate runs to the pin row
    rect(cell, "met1", x + 0.365, y - 1.74, x + 0.595, y + 0.36)
    rect(cell, "met1", x + 3.09, y - 1.74, x + 3.32, y + 2.76)

    # sum stub up to its bus, vpb stub down to its bus
    rect(cell, "met1", gate + 0.18, sum_strap[1], gate + 0.41, y + 7.25)
    via1(cell, gate + 0.295, y + 7.25, narrow=True)
    rect(cell, "met1", x + 0.78, y - 0.63, x + 1.05, shunt["strips"][1][1] + 0.35)
    via1(cell, x + 0.915, y - 0.47, rows=1, narrow=True)

    pins = {}
    for name, center, left, right in (("gb", 0.48, 0.08, 1.08), ("pix", 2.375, 1.875, 2.875),
                                      ("g", 3.205, 3.04, 4.04)):
        via1(cell, x + center, y - 1.45)
        pins[name] = db.DBox(x + left, y - 1.95, x + right, y - 0.95)
        rect(cell, "met2", pins[name].left, pins[name].bottom, pins[name].right, pins[name].top)
    return pins


def draw_switches(layout):
    cell = layout.create_cell("switches")
    x0 = y0 = MARGIN
    right = x0 + 3 * PITCH + WELL_WIDTH
    top = y0 + WELL_HEIGHT

    # wells
    rect(cell, "dnwell", x0 - RING_INSIDE, y0 - RING_INSIDE, right + RING_INSIDE, top + RING_INSIDE)
    edge = RING_INSIDE + RING_OUTSIDE
    rect(cell, "nwell", x0 - edge, y0 - edge, right + edge, y0)
    rect(cell, "nwell", x0 - edge, top, right + edge, top + edge)
    rect(cell, "nwell", x0 - edge, y0, x0, top)
    rect(cell, "nwell", right, y0, right + edge, top)
    for k in range(3):
        left = x0 + k * PITCH + WELL_WIDTH
        rect(cell, "nwell", left, y0, left + STRIP, top)

    # vdd ring on the n-well, vss guard ring outside it
    tap_ring(cell, "n", x0 - 0.84, y0 - 0.84, right + 0.84, top + 0.84, 0.41, 0.12, side_inset=0.58)
    tap_ring(cell, "p", x0 - 1.99, y0 - 1.99, right + 1.99, top + 1.99, 0.41, 0.12, side_inset=0.58)

    # vss strap on the top of the guard ring, which grounds the sum shields
    rect(cell, "met1", x0 - 1.99, top + 1.58, right + 1.99, top + 1.99)
    cut_array(cell, "mcon", x0 - 1.89, top + 1.70, right + 1.89, top + 1.87, 0.17, 0.19)

    pins = {}
    for k in range(4):
        found = draw_pixel(cell, x0 + k * PITCH, y0)
        pins["g%db" % k] = [found["gb"]]
        pins["pix%d" % k] = [found["pix"]]
        pins["g%d" % k] = [found["g"]]

    # sum bus above the wells, vpb bus below them
    sum_pad = db.DBox(right + 0.6, top - 0.29, right + 1.6, top + 0.71)
    rect(cell, "met2", x0 + 1.0, top + 0.11, sum_pad.right, top + 0.71)
    vpb_pad = db.DBox(x0 - 1.6, top + 1.01, x0 - 0.6, top + 2.01)
    rect(cell, "met2", x0 - 0.34, y0 - 0.63, x0 + 3 * PITCH + 1.045, y0 - 0.31)
    rect(cell, "met2", x0 - 0.34, y0 - 0.63, x0 + 0.06, top + 1.61)
    rect(cell, "met2", vpb_pad.left, top + 1.01, x0 + 0.06, top + 1.61)

    # vss line between the vpb bus and the wells, tied to the guard ring at the right
    rect(cell, "met2", x0 + 0.2, y0 - 0.17, right + 1.92, y0 - 0.03)
    rect(cell, "met2", right + 1.62, y0 - 0.3, right + 1.92, y0 + 0.3)
    via1(cell, right + 1.785, y0, rows=1)
    rect(cell, "met1", right + 1.62, y0 - 0.3, right + 1.95, y0 + 0.3)
    cut_array(cell, "mcon", right + 1.7, y0 - 0.3, right + 1.87, y0 + 0.3, 0.17, 0.19)

    for pad in (sum_pad, vpb_pad):
        rect(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
    pins["sum"] = [sum_pad]
    pins["vpb"] = [vpb_pad]

    # supply pins at both ends
    pins["vdd"], pins["vss"] = [], []
    for side in (-1, 1):
        ring = x0 - 0.635 if side < 0 else right + 0.635
        guard = x0 - 1.785 if side < 0 else right + 1.785
        cut_array(cell, "mcon", ring - 0.085, y0 + 3.0, ring + 0.085, y0 + 4.0, 0.17, 0.19)
        cut_array(cell, "mcon", guard - 0.085, y0 + 1.5, guard + 0.085, y0 + 2.5, 0.17, 0.19)
        vdd_pin = db.DBox(min(ring + side * 0.865, ring - side * 0.135), y0 + 3.0,
                          max(ring + side * 0.865, ring - side * 0.135), y0 + 4.0)
        vss_pin = db.DBox(min(guard + side * 0.165, guard - side * 0.835), y0 + 1.5,
                          max(guard + side * 0.165, guard - side * 0.835), y0 + 2.5)
        rect(cell, "met1", min(vdd_pin.left, ring - 0.235), vdd_pin.bottom,
             max(vdd_pin.right, ring + 0.235), vdd_pin.top)
        rect(cell, "met1", vss_pin.left, vss_pin.bottom, vss_pin.right, vss_pin.top)
        for pin in (vdd_pin, vss_pin):
            rect(cell, "met2", pin.left, pin.bottom, pin.right, pin.top)
            via1(cell, pin.center().x, pin.center().y)
        pins["vdd"].append(vdd_pin)
        pins["vss"].append(vss_pin)

    for net, boxes in pins.items():
        for box in boxes:
            label(cell, "met2_label", net, box.center().x, box.center().y)
    return cell, pins




AMP_ORDER = ["ref", "g1", "l1", "g2", "l2", "g3", "l3"]
AMP_FINGERS = {"ref": 16, "g1": 16, "l1": 5, "g2": 16, "l2": 5, "g3": 20, "l3": 7}
# stage 1 and the vref replica are pmos-light, so their trip point follows vdd less
PMOS_FINGERS = dict(AMP_FINGERS, ref=11, g1=11)
AMP_DRAIN = {"ref": "vref", "g1": "n1", "l1": "n1", "g2": "n2", "l2": "n2", "g3": "out", "l3": "out"}
AMP_GATE = {"ref": "vref", "g1": "tin", "l1": "n1", "g2": "n1", "l2": "n2", "g3": "n2", "l3": "out"}


def draw_regulator(cell, x0, y_n, y_p, n_bus, p_bus, vcore_top, vdd_bottom):
    # vpb regulator at the left end of the rows, sink and pair below, loads and pass device above
    # the two nets that cross between the rows do so on met1 risers in the gaps, under the tin line
    sink = mos(cell, x0, y_n, "n", True, 1.5, 0.15, 6, "top")
    fb = mos(cell, x0 + 3.93, y_n, "n", True, 1.5, 0.5, 12, "top")
    rf = mos(cell, x0 + 14.7, y_n, "n", True, 1.5, 0.5, 12, "top")
    # the narrow tail is raised so that its gate bar lines up with the pair's
    tail = mos(cell, x0 + 25.47, y_n + 0.75, "n", True, 0.75, 0.15, 1, "top")
    diode = mos(cell, x0, y_p, "p", True, 0.75, 1.0, 2, "bottom")
    mirror = mos(cell, x0 + 4.3, y_p, "p", True, 0.75, 1.0, 2, "bottom")
    pass_device = mos(cell, x0 + 14.82, y_p, "p", True, 0.75, 0.35, 12, "bottom")

    def bus_vias(strips, bus):
        for sx1, sy1, sx2, sy2 in strips:
            via_fill(cell, sx1, max(sy1, bus[0]), sx2, min(sy2, bus[1]), 0.055, 0.085)

    def riser(x, n_end, p_end):
        # met1 from a pair's drain bus up to a load's, in a gap of both rows
        n_mid, p_mid = (n_bus[0] + n_bus[1]) / 2, (p_bus[0] + p_bus[1]) / 2
        rect(cell, "met2", min(x - 0.03, n_end), n_bus[0], max(x + 0.29, n_end), n_bus[1])
        rect(cell, "met2", min(x - 0.03, p_end), p_bus[0], max(x + 0.29, p_end), p_bus[1])
        via1(cell, x + 0.13, n_mid)
        via1(cell, x + 0.13, p_mid)
        rect(cell, "met1", x, n_mid, x + 0.26, p_mid)

    # supplies
    for x1, y1, x2, y2 in sources(sink) + [tail["strips"][1]]:
        rect(cell, "met1", x1, vcore_top - 0.1, x2, y1)
    for device in (diode, mirror, pass_device):
        for x1, y1, x2, y2 in sources(device):
            rect(cell, "met1", x1, y1, x2, vdd_bottom + 0.1)

    # tail node below the row, clear of the vcore bus
    tail_strips = sources(fb) + sources(rf) + [tail["strips"][0]]
    for x1, y1, x2, y2 in tail_strips:
        rect(cell, "met1", x1, 10.45, x2, y1)
    rect(cell, "met1", tail_strips[0][0], 10.45, tail_strips[-1][2], 10.65)

    # da: pair drain to the diode and the mirror gate
    riser(x0 + 3.3, drains(fb)[0][0], drains(diode)[0][0])
    bus_vias(drains(fb), n_bus)
    bus_vias(drains(diode), p_bus)
    rect(cell, "met2", drains(fb)[0][0], n_bus[0], drains(fb)[-1][2], n_bus[1])
    strap = diode["strap"]
    for x1, y1, x2, y2 in drains(diode):
        rect(cell, "met1", x1, strap[3] - 0.1, x2, y2)
    # the mirror gate joins the diode in li, under the da riser
    cy = (strap[1] + strap[3]) / 2
    rect(cell, "li", diode["gates"][-1], cy - 0.085, mirror["gates"][0], cy + 0.085)

    # ga: pair drain to the mirror drain and on along the strap to the pass gate
    riser(x0 + 14.07, drains(rf)[-1][2], drains(mirror)[0][0])
    bus_vias(drains(rf), n_bus)
    bus_vias(drains(mirror), p_bus)
    rect(cell, "met2", drains(rf)[0][0], n_bus[0], drains(rf)[-1][2], n_bus[1])
    strap = pass_device["strap"]
    rect(cell, "met1", x0 + 14.07, strap[1], strap[0] + 0.1, strap[3])

    # vpb: the sink is a diode, its gate and the pair's first gate on a met2 line with the port,
    # and the line rises on met3 to the pass drains
    strap = sink["strap"]
    for x1, y1, x2, y2 in drains(sink):
        rect(cell, "met1", x1, y1, x2, strap[1] + 0.1)
    line = (12.48, 12.89)
    rect(cell, "met2", x0, line[0], x0 + 22.1, line[1])
    for device in (sink, fb):
        via1(cell, device["strap"][0] + 1.0, (device["strap"][1] + device["strap"][3]) / 2, rows=1)
    rect(cell, "met2", drains(pass_device)[0][0], p_bus[0], drains(pass_device)[-1][2], p_bus[1])
    bus_vias(drains(pass_device), p_bus)
    via_stack(cell, db.DBox(x0 + 20.4, line[0], x0 + 22.1, line[1]), "met2", "met3")
    via_stack(cell, db.DBox(x0 + 20.4, p_bus[0], x0 + 22.1, p_bus[1]), "met2", "met3")
    rect(cell, "met3", x0 + 20.4, line[0], x0 + 22.1, p_bus[1])

    # vref on the second input and the tail, joined by the strap
    rect(cell, "met1", rf["strap"][0], rf["strap"][1], tail["strap"][2], rf["strap"][3])

    right = max(tail["diff"][2], pass_device["diff"][2])
    return {"vpb": db.DBox(x0, line[0], x0 + 1.0, line[1]),
            "ga": db.DBox(x0 + 15.6, n_bus[0], x0 + 16.6, n_bus[1]),
            "vref": tail["strap"], "right": right}


def draw_amplifier(layout):
    cell = layout.create_cell("amplifier")
    ports = {}

    def port(net, x1, y1, x2, y2):
        rect(cell, "met2", x1, y1, x2, y2)
        ports.setdefault(net, []).append(db.DBox(x1, y1, x2, y2))
        label(cell, "met2_label", net, (x1 + x2) / 2, (y1 + y2) / 2)

    # rows, bottom to top
    y_foot = 2.3
    vcore_bus = (7.8, 10.3)
    y_n = 10.8
    y_p = 16.0
    vdd_bus = (17.3, 18.5)
    x_pd = 2.0
    x_regulator = 4.6
    gap = 1.0
    n_pitch, p_pitch = 0.15 + SD, 0.35 + SD
    n_bus = (y_n + 0.25, y_n + 1.25)
    p_bus = (y_p - 0.125, y_p + 0.875)

    regulator = draw_regulator(cell, x_regulator, y_n, y_p, n_bus, p_bus, vcore_bus[1], vdd_bus[0])
    x_amp = regulator["right"] + gap

    # amplifier columns
    columns = {}
    x = x_amp
    for name in AMP_ORDER:
        width = max(AMP_FINGERS[name] * n_pitch, PMOS_FINGERS[name] * p_pitch) + SD
        columns[name] = (x, x + width)
        x += width + gap
    x_end = x - gap
    right = x_end + 1.3

    nmos, pmos = {}, {}
    for name in AMP_ORDER:
        cx1, cx2 = columns[name]
        n_width = AMP_FINGERS[name] * n_pitch + SD
        p_width = PMOS_FINGERS[name] * p_pitch + SD
        xn = nm((cx1 + cx2 - n_width) / 2) / 1000
        xp = nm((cx1 + cx2 - p_width) / 2) / 1000
        nmos[name] = mos(cell, xn, y_n, "n", True, 1.5, 0.15, AMP_FINGERS[name], "top")
        pmos[name] = mos(cell, xp, y_p, "p", True, 0.75, 0.35, PMOS_FINGERS[name], "bottom")

    # sources to vcore and vdd
    for name in AMP_ORDER:
        for x1, y1, x2, y2 in sources(nmos[name]):
            rect(cell, "met1", x1, vcore_bus[1] - 0.1, x2, y2)
        for x1, y1, x2, y2 in sources(pmos[name]):
            rect(cell, "met1", x1, y1, x2, vdd_bus[0] + 0.1)

    # drain buses on met2
    groups = [["ref"], ["g1", "l1"], ["g2", "l2"], ["g3", "l3"]]
    for group in groups:
        for devices, bus in ((nmos, n_bus), (pmos, p_bus)):
            x1 = devices[group[0]]["diff"][0]
            x2 = devices[group[-1]]["diff"][2]
            if group[-1] == "l3" and devices is nmos:
                x2 = right
            rect(cell, "met2", x1, bus[0], x2, bus[1])
            for name in group:
                for sx1, sy1, sx2, sy2 in drains(devices[name]):
                    via_fill(cell, sx1, max(sy1, bus[0]), sx2, min(sy2, bus[1]), 0.055, 0.085)

    # diode connections and gate links
    link_low = (nmos["ref"]["strap"][1] + nmos["ref"]["strap"][3]) / 2
    link_high = (pmos["ref"]["strap"][1] + pmos["ref"]["strap"][3]) / 2
    links = {}
    for name in AMP_ORDER:
        if AMP_GATE[name] == AMP_DRAIN[name]:
            strap = nmos[name]["strap"]
            for x1, y1, x2, y2 in drains(nmos[name]):
                rect(cell, "met1", x1, y1, x2, strap[1] + 0.1)
            strap = pmos[name]["strap"]
            for x1, y1, x2, y2 in drains(pmos[name]):
                rect(cell, "met1", x1, strap[3] - 0.1, x2, y2)
        cx1, cx2 = columns[name]
        mid = nm((cx1 + cx2) / 2) / 1000
        links[name] = (mid - 0.25, link_low, mid + 0.25, link_high)
        rect(cell, "met1", *links[name])

    # gate straps shared by a load and the next stage
    for load, stage in (("l1", "g2"), ("l2", "g3")):
        for devices in (nmos, pmos):
            a, b = devices[load]["strap"], devices[stage]["strap"]
            rect(cell, "met1", a[0], a[1], b[2], a[3])
    label(cell, "met1_label", "n1", (links["l1"][0] + links["l1"][2]) / 2, 14.0)
    label(cell, "met1_label", "n2", (links["l2"][0] + links["l2"][2]) / 2, 14.0)

    # input line along the channel
    # kept narrow because every fF on tin adds to the input capacitance
    rect(cell, "met2", 0.5, 13.5, links["g1"][2], 13.9)
    via_fill(cell, links["g1"][0], 13.5, links["g1"][2], 13.9)
    port("tin", 0.5, 13.2, 1.5, 14.2)

    # output and replica ports on the nmos drain buses
    port("out", right - 1.0, n_bus[0], right, n_bus[1])
    x1, y1, x2, y2 = nmos["ref"]["diff"]
    mid = (x1 + x2) / 2
    port("vref", mid - 0.5, n_bus[0], mid + 0.5, n_bus[1])

    # regulator: vpb port, the miller capacitor's ga landing, vref strap on to the replica
    box = regulator["vpb"]
    port("vpb", box.left, box.bottom, box.right, box.top)
    ports["ga"] = [regulator["ga"]]
    strap = regulator["vref"]
    rect(cell, "met1", strap[0], strap[1], nmos["ref"]["strap"][0] + 0.1, strap[3])

    # power-down inverter
    pdn = mos(cell, x_pd, y_n, "n", False, 0.5, 0.15, 1, None)
    pdp = mos(cell, x_pd, y_p, "p", False, 1.0, 0.15, 1, None)
    gx = pdn["gates"][0]
    rect(cell, "poly", gx - 0.075, y_n + 0.5, gx + 0.075, y_p)
    pad_y = 14.9
    sx = (pdn["strips"][0][0] + pdn["strips"][0][2]) / 2
    rect(cell, "poly", sx - 0.165, pad_y - 0.165, gx + 0.075, pad_y + 0.165)
    poly_contact(cell, sx, pad_y)
    rect(cell, "met1", sx - 0.165, pad_y - 0.25, sx + 0.165, pad_y + 0.25)
    via_fill(cell, sx - 0.165, pad_y - 0.25, sx + 0.165, pad_y + 0.25)
    port("pwdn", sx - 0.5, pad_y - 0.5, sx + 0.5, pad_y + 0.5)

    # pwdnb from the inverter drains down to the footer gate
    drain_x1, _, drain_x2, _ = pdn["strips"][1]
    rect(cell, "met1", drain_x1, y_foot - 0.53, drain_x2, pdp["strips"][1][3])
    label(cell, "met1_label", "pwdnb", (drain_x1 + drain_x2) / 2, 12.0)
    x1, y1, x2, y2 = pdn["strips"][0]
    rect(cell, "met1", 0.5, y1, x2, y2)
    x1, y1, x2, y2 = pdp["strips"][0]
    rect(cell, "met1", x1, y1, x2, vdd_bus[0] + 0.1)

    # footer
    # the footer sits under the middle of the rows to even out the vcore drop
    foot_width = 40 * n_pitch + SD
    x_foot = nm((x_regulator + x_end - foot_width) / 2) / 1000
    foot = mos(cell, x_foot, y_foot, "n", False, 5.0, 0.15, 40, "bottom", gate_metal=False)
    strap_y = (foot["strap"][1] + foot["strap"][3]) / 2
    gate_x = foot["gates"][0] - 0.8
    rect(cell, "li", gate_x - 0.085, strap_y - 0.085, foot["gates"][0], strap_y + 0.085)
    rect(cell, "mcon", gate_x - 0.085, strap_y - 0.085, gate_x + 0.085, strap_y + 0.085)
    rect(cell, "met1", drain_x1, strap_y - 0.145, gate_x + 0.145, strap_y + 0.145)
    for x1, y1, x2, y2 in sources(foot):
        rect(cell, "met1", x1, 1.4, x2, y2)
    for x1, y1, x2, y2 in drains(foot):
        rect(cell, "met1", x1, y1, x2, vcore_bus[0] + 0.1)

    # vcore bus, met1 and met2 in parallel
    rect(cell, "met1", 3.2, vcore_bus[0], x_end, vcore_bus[1])
    rect(cell, "met2", 3.2, vcore_bus[0], x_end, vcore_bus[1])
    via_fill(cell, 3.2, vcore_bus[0], x_end, vcore_bus[1])
    port("vcore", x_end - 2.0, vcore_bus[0] + 0.25, x_end - 1.0, vcore_bus[1] - 0.25)

    # wells and implants
    rect(cell, "nwell", 1.3, 15.2, right - 0.4, 18.4)
    tap(cell, "n", 1.5, 17.7, right - 0.6, 18.11)
    rect(cell, "met1", 1.5, vdd_bus[0], right - 0.6, vdd_bus[1])
    top = 19.11

    # guard ring
    tap(cell, "p", 0.5, 0.5, right + 0.41, 0.91)
    tap(cell, "p", 0.5, top - 0.41, right + 0.41, top)
    tap(cell, "p", 0.5, 0.5, 0.91, top, inset=0.8)
    tap(cell, "p", right, 0.5, right + 0.41, top, inset=0.8)
    rect(cell, "met1", 0.5, 0.5, right + 0.41, 1.5)
    rect(cell, "met1", 0.5, top - 0.41, right + 0.41, top)
    rect(cell, "met1", 0.5, 0.5, 1.1, top)
    rect(cell, "met1", right - 0.19, 0.5, right + 0.41, top)

    # power ports
    for x1 in (2.0, (right - 2.0) / 2, right - 4.0):
        via_fill(cell, x1, vdd_bus[0], x1 + 2.0, vdd_bus[1])
        port("vdd", x1, vdd_bus[0] + 0.1, x1 + 2.0, vdd_bus[1] - 0.1)
        via_fill(cell, x1, 0.5, x1 + 2.0, 1.5)
        port("vss", x1, 0.5, x1 + 2.0, 1.5)
    return cell, ports



RF_WIDTH = 1.41
RF_LENGTH = 34.0
CF_SIZE = 1.0
COUPLING_WIDTH = 3.9
COUPLING_LENGTH = 4.23
GATE_CAP_X = 46.0
GATE_CAP_Y = -10.0
GATE_CAP_WIDTH = 32.0
GATE_CAP_LENGTH = 8.0

BIAS_WIDTH = 0.35
BIAS_LENGTH = 25.0
BIAS_STRIPS = 5
BIAS_CHAINS = 4

RING_GAP = 0.6
MIM_GAP = 2.0


def draw_resistors(cell, x, y):
    pitch = BIAS_WIDTH + 0.5
    pads = {}

    # strip origins
    first = x + 0.17 + RING_GAP + BIAS_WIDTH / 2
    body = y + 0.17 + RING_GAP + HEAD
    centres = [first + k * pitch for k in range(BIAS_CHAINS * BIAS_STRIPS)]
    rf_centre = centres[-1] + BIAS_WIDTH / 2 + 1.5 + RF_WIDTH / 2

    # bias chains
    vpb_heads = []
    for chain in range(BIAS_CHAINS):
        heads = [res_high_po(cell, centres[chain * BIAS_STRIPS + k], body, BIAS_WIDTH, BIAS_LENGTH)
                 for k in range(BIAS_STRIPS)]
        for k in range(BIAS_STRIPS - 1):
            a, b = heads[k][k % 2], heads[k + 1][k % 2]
            rect(cell, "li", a.left, a.bottom, b.right, b.top)
        pads["pix%d" % chain] = [head_contact(cell, heads[0][1])]
        vpb_heads.append(head_contact(cell, heads[-1][0]))
    pads["vpb"] = [rect(cell, "met2", vpb_heads[0].left, vpb_heads[0].bottom,
                        vpb_heads[-1].right, vpb_heads[-1].top)]

    # feedback resistor
    rf_bottom, rf_top = res_high_po(cell, rf_centre, body, RF_WIDTH, RF_LENGTH)
    pads["fb"] = [head_contact(cell, rf_bottom)]
    pads["out"] = [head_contact(cell, rf_top)]

    # implants over both groups
    tall = max(BIAS_LENGTH, RF_LENGTH)
    left, right = centres[0] - BIAS_WIDTH / 2, centres[-1] + BIAS_WIDTH / 2
    rect(cell, "npc", left - 0.095, body - HEAD - 0.095, right + 0.095, body + BIAS_LENGTH + HEAD + 0.095)
    rect(cell, "rpm", left - 0.2, body - HEAD - 0.2, right + 0.2, body + BIAS_LENGTH + HEAD + 0.2)
    left, right = rf_centre - RF_WIDTH / 2, rf_centre + RF_WIDTH / 2
    rect(cell, "npc", left - 0.095, body - HEAD - 0.095, right + 0.095, body + RF_LENGTH + HEAD + 0.095)
    side = max(RF_WIDTH / 2 + 0.2, 0.635)
    rect(cell, "rpm", rf_centre - side, body - HEAD - 0.2, rf_centre + side, body + RF_LENGTH + HEAD + 0.2)

    # guard ring, vss on met1 along its bottom side
    ring_right = right + RING_GAP + 0.17
    ring_top = body + tall + HEAD + RING_GAP + 0.17
    tap_ring(cell, "p", x, y, ring_right, ring_top, 0.17, 0.3, filled=True)
    cut_array(cell, "mcon", x + 0.3, y, ring_right - 0.3, y + 0.17, 0.17, 0.19)
    rect(cell, "met1", x + 0.2, y - 0.06, ring_right - 0.2, y + 0.23)
    pads["vss"] = [rect(cell, "met2", x + 0.2, y - 0.1, x + 2.2, y + 0.9)]
    cut_array(cell, "via", x + 0.3, y + 0.01, x + 2.1, y + 0.16, 0.15, 0.17)

    # feedback capacitor beside the ring, bottom plate out and top plate fb
    cx, cy = ring_right + 2.0, body + 1.7
    cap_mim(cell, cx, cy, CF_SIZE, CF_SIZE)
    tab = rect(cell, "met3", cx - 0.14, cy + CF_SIZE, cx + CF_SIZE + 0.14, cy + CF_SIZE + 1.6)
    landing = db.DBox(tab.left, tab.top - 1.2, tab.right, tab.top)
    via_stack(cell, landing, "met2", "met3")
    out = pads["out"][0]
    rect(cell, "met2", landing.left, landing.bottom, landing.right, out.top)
    rect(cell, "met2", out.left, out.bottom, landing.right, out.top)
    island = db.DBox(cx - 0.14, cy - 1.5 - 1.2, cx + CF_SIZE + 0.14, cy - 1.5)
    rect(cell, "met4", cx + CF_SIZE / 2 - 0.4, island.bottom, cx + CF_SIZE / 2 + 0.4, cy)
    rect(cell, "met3", island.left, island.bottom, island.right, island.top)
    mid = island.center().x
    via_stack(cell, db.DBox(mid + 0.05, island.bottom, island.right, island.top), "met3", "met4")
    via_stack(cell, db.DBox(island.left, island.bottom, mid - 0.05, island.top), "met2", "met3")
    fb = pads["fb"][0]
    rect(cell, "met2", fb.left, island.bottom, mid - 0.05, island.top)
    return pads


def draw_mims(cell, x, y):
    # one met3 sheet at vss under the three plates, top plates brought down to met2 above the row
    caps = [("vpb", 32.0), ("vref", 22.0), ("vcore", 30.0)]
    height = max(size for _, size in caps)
    pads = {"vss": []}
    left = x
    for net, size in caps:
        cap_mim(cell, left, y, size, size)
        centre = left + size / 2
        island = db.DBox(centre - 1.0, y + height + 1.6, centre + 1.0, y + height + 3.4)
        rect(cell, "met4", centre - 1.0, y + size - 0.1, centre + 1.0, island.top)
        rect(cell, "met3", island.left, island.bottom, island.right, island.top)
        via_stack(cell, db.DBox(island.left, island.center().y + 0.05, island.right, island.top), "met3", "met4")
        via_stack(cell, db.DBox(island.left, island.bottom, island.right, island.center().y - 0.05), "met2", "met3")
        pads[net] = [rect(cell, "met2", island.left, island.bottom, island.right, island.top)]
        tab = db.DBox(centre - 1.0, y - 2.0, centre + 1.0, y - 0.14)
        rect(cell, "met3", tab.left, tab.bottom, tab.right, tab.top)
        via_stack(cell, db.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 1.2), "met2", "met3")
        pads["vss"].append(db.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 1.2))
        left += size + MIM_GAP
    rect(cell, "met3", x - 0.14, y - 0.14, left - MIM_GAP + 0.14, y + height + 0.14)

    # side tab for vss
    tab = db.DBox(x - 2.0, y + height - 3.0, x - 0.14, y + height - 1.0)
    rect(cell, "met3", tab.left, tab.bottom, tab.right, tab.top)
    via_stack(cell, db.DBox(tab.left, tab.bottom, tab.left + 1.2, tab.top), "met2", "met3")
    pads["vss"].append(db.DBox(tab.left, tab.bottom, tab.left + 1.2, tab.top))
    return pads




def draw_tia_core(layout):
    top = layout.create_cell("tia_core")

    # parts
    amplifier, amp_pins = draw_amplifier(layout)
    switches, switch_pins = draw_switches(layout)
    resistors = layout.create_cell("bias_resistors")
    resistor_pins = draw_resistors(resistors, 0.0, 0.0)
    mims = layout.create_cell("decoupling")
    mim_pins = draw_mims(mims, 0.0, 0.0)

    # floorplan: switches under the amplifier, resistors to its right, capacitors above
    # the capacitor row is mirrored so that its top plates face the amplifier
    resistor_x = amplifier.dbbox().right + 8.425
    places = {
        "amplifier": db.DCplxTrans(1, 0, False, 0.0, 0.0),
        "switches": db.DCplxTrans(1, 0, False, 4.1, -14.0),
        "resistors": db.DCplxTrans(1, 0, False, resistor_x, -24.0),
        "mims": db.DCplxTrans(1, 0, True, 0.0, 58.0),
    }
    pins = {}
    for part, cell, part_pins in (("amplifier", amplifier, amp_pins), ("switches", switches, switch_pins),
                                  ("resistors", resistors, resistor_pins), ("mims", mims, mim_pins)):
        trans = places[part]
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        pins[part] = {net: [box.transformed(trans) for box in boxes] for net, boxes in part_pins.items()}
    amp, sw, res, cap = pins["amplifier"], pins["switches"], pins["resistors"], pins["mims"]

    def centre(box):
        return box.center().x, box.center().y

    def land(box, high="met3"):
        via_stack(top, box, "met2", high)
        return centre(box)

    def corner(x, y):
        via_stack(top, db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3), "met2", "met3")

    # pixels: down from each switch pin, along a met2 track under the array, up to its bias chain
    # vss lines between the tracks keep an unselected pixel off the selected one
    ends = []
    for k in range(4):
        x1, y1 = land(sw["pix%d" % k][0])
        x2, y2 = land(res["pix%d" % k][0])
        track = -15.0 - 1.6 * k
        wire(top, "met3", [(x1, y1), (x1, track)])
        wire(top, "met2", [(x1, track), (x2, track)])
        wire(top, "met3", [(x2, track), (x2, y2)])
        corner(x1, track)
        corner(x2, track)
        ends.append(x2)
    for k in range(3):
        shield = -15.8 - 1.6 * k
        wire(top, "met2", [(6.7, shield), (max(ends[k], ends[k + 1]), shield)], width=0.4)
        via_stack(top, db.DBox(6.4, shield - 0.3, 7.0, shield + 0.3), "met2", "met4")
    wire(top, "met4", [(6.7, -15.8 - 1.6 * 2), (6.7, 1.0), (3.0, 1.0)], width=1.0)

    # vpb: switch bus, replica, bias chains and its capacitor
    xs, ys = land(sw["vpb"][0])
    xa, ya = land(amp["vpb"][0])
    xr, _ = land(db.DBox(resistor_x + 4.5, res["vpb"][0].bottom, resistor_x + 6.5, res["vpb"][0].top))
    xc, yc = centre(cap["vpb"][0])
    wire(top, "met3", [(xr, -21.6), (xs, -21.6), (xs, ys), (xa, ya), (xa, 21.6), (xc, 21.6), (xc, yc)])

    # vref and vcore to their capacitors
    x1, y1 = land(amp["vref"][0])
    x2, y2 = centre(cap["vref"][0])
    wire(top, "met3", [(x1, y1), (x1, 19.8), (x2, 19.8), (x2, y2)])
    x1, y1 = land(amp["vcore"][0])
    x2, y2 = centre(cap["vcore"][0])
    wire(top, "met3", [(x1, y1), (x1, 21.6), (x2, 21.6), (x2, y2)], width=1.0)

    # out to the feedback resistor
    x1, y1 = land(amp["out"][0])
    x2, y2 = land(res["out"][0])
    wire(top, "met3", [(x1, y1), (x1, 19.85), (x2, 19.85), (x2, y2)])

    # vdd: switch well ring straight up to the amplifier's supply bus
    x1, y1 = land(sw["vdd"][1])
    y2 = amp["vdd"][1].center().y
    via_stack(top, db.DBox(x1 - 0.5, y2 - 0.5, x1 + 0.5, y2 + 0.5), "met1", "met3")
    wire(top, "met3", [(x1, y1), (x1, y2)], width=1.0)

    # regulator capacitor under the amplifier, bottom plate on vdd and top plate on ga
    # ga runs on met4 over the footer and drops between the vss ties of the switches and resistors
    cap_mim(top, GATE_CAP_X, GATE_CAP_Y, GATE_CAP_WIDTH, GATE_CAP_LENGTH)
    wire(top, "met3", [(x1, GATE_CAP_Y + GATE_CAP_LENGTH / 2), (GATE_CAP_X, GATE_CAP_Y + GATE_CAP_LENGTH / 2)])
    x1, y1 = land(amp["ga"][0], "met4")
    x2 = GATE_CAP_X + GATE_CAP_WIDTH / 2
    wire(top, "met4", [(x1, y1), (x1, 5.0), (x2, 5.0), (x2, GATE_CAP_Y + GATE_CAP_LENGTH - 0.3)])

    # supply coupling above the input port, bottom plate on vdd and top plate on tin
    # it fills the gap between the vss riser on met4 and the vpb riser on met3, and grows down
    bottom = 24.5 - COUPLING_LENGTH
    cap_mim(top, -0.46, bottom, COUPLING_WIDTH, COUPLING_LENGTH)
    x, y = land(amp["vdd"][0])
    wire(top, "met3", [(x, y), (x, bottom)])
    x, y = land(amp["tin"][0], "met4")
    wire(top, "met4", [(x, y), (x, bottom + 0.3)])

    # vss on met4, every part to the amplifier's guard ring
    a_left, a_mid, a_right = (land(box, "met4") for box in amp["vss"])
    x, y = land(sw["vss"][1], "met4")
    wire(top, "met4", [(x, y), (x, a_mid[1]), a_mid], width=1.0)
    x, y = land(res["vss"][0], "met4")
    wire(top, "met4", [(x, y), (x, a_right[1]), a_right], width=1.0)
    side = cap["vss"][-1]
    x, y = land(side, "met4")
    wire(top, "met4", [(x, y), (x, a_left[1]), a_left], width=1.0)

    # ports and probed inner nets, labelled in the top cell
    for part, cell in (("amplifier", amplifier), ("switches", switches)):
        for name in ("met2_label", "met1_label"):
            for shape in cell.shapes(layer(cell, name)).each():
                top.shapes(layer(top, name)).insert(shape.dtext.transformed(places[part]))
    label(top, "met2_label", "fb", *centre(res["fb"][0]))
    label(top, "met3_label", "vcore", *centre(cap["vcore"][0]))
    return top


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_tia_core(layout)
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tia_core.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
