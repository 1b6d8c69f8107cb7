import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
}

# cut size and space
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
METALS = ["met1", "met2", "met3", "met4"]
VIA_ABOVE = {"met1": "via", "met2": "via2", "met3": "via3"}

# diffusion strip between gates
SD = 0.29

# res_high_po head: poly beyond the body marker, and the 0.19 x 2.0 contact slot
HEAD = 2.08
SLOT = 2.0


# grid and shapes

def nm(value):
    return int(round(value * 200.0)) * 5


def snap(value):
    return nm(value) / 1000


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box.to_dtype(0.001)


def label(cell, name, text, x, y):
    cell.shapes(layer(cell, name)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def wire(cell, name, points, width=0.6):
    # straight runs through the given points, each run widened by half the width
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


# cuts

def cut_count(span, size, space):
    return max(1, int((span + space + 1e-6) // (size + space)))


def spread(low, high, size, space):
    count = cut_count(high - low, size, space)
    span = count * size + (count - 1) * space
    start = low + int((high - low - span) / 2 / 0.005 + 1e-6) * 0.005
    return [start + i * (size + space) for i in range(count)]


def cut_array(cell, name, x1, y1, x2, y2, size=None, space=None):
    # contacts or vias centred in a box
    if size is None:
        size, space = CUTS[name]
    for x in spread(x1, x2, size, space):
        for y in spread(y1, y2, size, space):
            rect(cell, name, x, y, x + size, y + size)


# vias

def via1(cell, x, y, rows=2, narrow=False):
    # a column of met1 to met2 cuts centred on a point, with both metals around it
    span = rows * 0.15 + (rows - 1) * 0.17
    side, end = (0.055, 0.085) if narrow else (0.085, 0.055)
    for i in range(rows):
        bottom = y - span / 2 + i * 0.32
        rect(cell, "via", x - 0.075, bottom, x + 0.075, bottom + 0.15)
    for metal in ("met1", "met2"):
        rect(cell, metal, x - 0.075 - side, y - span / 2 - end, x + 0.075 + side, y + span / 2 + end)


def via_fill(cell, x1, y1, x2, y2, side=0.06, end=0.09):
    # met1 to met2 cuts inside a met1 box drawn by the caller, kept clear of its edges
    cut_array(cell, "via", x1 + side, y1 + end, x2 - side, y2 - end)


def via_stack(cell, box, low, high):
    # both metals and the cuts centred in one box, for each level from low up to high
    for lower in METALS[METALS.index(low):METALS.index(high)]:
        upper = METALS[METALS.index(lower) + 1]
        rect(cell, lower, box.left, box.bottom, box.right, box.top)
        rect(cell, upper, box.left, box.bottom, box.right, box.top)
        cut_array(cell, VIA_ABOVE[lower], box.left + 0.1, box.bottom + 0.1, box.right - 0.1, box.top - 0.1)


# transistors

def contact_column(cell, x, y1, y2, metal=0.23):
    # diffusion strip of 0.29 um from x, contacted up to met1 of the given width
    licons = spread(y1 + 0.06, y2 - 0.06, *CUTS["licon"])
    for y in licons:
        rect(cell, "licon", x + 0.06, y, x + 0.23, y + 0.17)
    centre = (licons[0] + licons[-1] + 0.17) / 2
    half = max((licons[-1] - licons[0] + 0.17) / 2 + 0.08, 0.18)
    rect(cell, "li", x + 0.06, centre - half, x + 0.23, centre + half)
    mcons = spread(centre - half, centre + half, *CUTS["mcon"])
    for y in mcons:
        rect(cell, "mcon", x + 0.06, y, x + 0.23, y + 0.17)
    middle = x + SD / 2
    box = (middle - metal / 2, mcons[0] - 0.06, middle + metal / 2, mcons[-1] + 0.23)
    rect(cell, "met1", *box)
    return box


def poly_contact(cell, x, y):
    rect(cell, "poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.165, y - 0.125, x + 0.165, y + 0.125)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def mos_length(nf, l):
    # drawn diffusion length of nf fingers, end strips included
    return nf * (l + SD) + SD


def mos(cell, x0, y0, kind="n", lvt=False, w=1.5, l=0.15, nf=1, gate="top", gate_metal=True,
        implant=True, strip_metal=0.26):
    # vertical fingers left to right, diffusion strips alternate source and drain from the left
    # gate "top" or "bottom" joins the fingers on a contacted poly bar, None leaves them bare
    pitch = l + SD
    length = mos_length(nf, l)
    rect(cell, "diff", x0, y0, x0 + length, y0 + w)
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
        if lvt:
            rect(cell, "lvtn", x0 - 0.3, y0 - 0.3, x0 + length + 0.3, y0 + w + 0.3)

    strips = []
    for i in range(nf + 1):
        strips.append(contact_column(cell, x0 + i * pitch, y0, y0 + w, strip_metal))

    # fingers and bar
    centers = [x0 + SD + i * pitch + l / 2 for i in range(nf)]
    low, high = y0 - 0.13, y0 + w + 0.13
    bar = None
    if gate == "top":
        high = y0 + w + 0.2
        bar = (y0 + w + 0.2, y0 + w + 0.57)
    elif gate == "bottom":
        low = y0 - 0.2
        bar = (y0 - 0.57, y0 - 0.2)
    for cx in centers:
        rect(cell, "poly", cx - l / 2, low, cx + l / 2, high)
    result = {"strips": strips, "diff": (x0, y0, x0 + length, y0 + w), "gates": centers}
    if bar:
        bx1, bx2 = centers[0] - 0.185, centers[-1] + 0.185
        rect(cell, "poly", bx1, bar[0], bx2, bar[1])
        rect(cell, "npc", bx1, bar[0], bx2, bar[1])
        cy = (bar[0] + bar[1]) / 2
        for cx in centers:
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        rect(cell, "li", centers[0] - 0.165, cy - 0.085, centers[-1] + 0.165, cy + 0.085)
        strap = (strips[0][0], cy - 0.145, strips[-1][2], cy + 0.145)
        if gate_metal:
            for cx in centers:
                rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            rect(cell, "met1", *strap)
        result["strap"] = strap
    return result


def sources(device):
    return device["strips"][0::2]


def drains(device):
    return device["strips"][1::2]


# taps and guard rings

def tap(cell, kind, x1, y1, x2, y2, inset=0.2, metal=True):
    # ptap or ntap, contacted along its longer side and kept inset from its ends
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    rect(cell, "li", x1, y1, x2, y2)
    across = min(0.12, (min(x2 - x1, y2 - y1) - 0.17) / 2)
    if x2 - x1 > y2 - y1:
        box = (x1 + inset, y1 + across, x2 - inset, y2 - across)
    else:
        box = (x1 + across, y1 + inset, x2 - across, y2 - inset)
    cut_array(cell, "licon", *box)
    if metal:
        cut_array(cell, "mcon", *box)


def tap_ring(cell, kind, x1, y1, x2, y2, width, inset, side_inset=None, filled=False):
    # four taps in li with a licon row each, no mcon
    # side_inset keeps the side contacts back from the corners, filled puts the implant over the inside too
    side_inset = inset if side_inset is None else side_inset
    tap(cell, kind, x1, y1, x2, y1 + width, inset, metal=False)
    tap(cell, kind, x1, y2 - width, x2, y2, inset, metal=False)
    for left in (x1, x2 - width):
        tap(cell, kind, left, y1, left + width, y2, side_inset, metal=False)
    if filled:
        rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)


# passives

def res_high_po(cell, x, y, width, length):
    # x is the strip centre and y the bottom of the body marker, which is the drawn l.
    # Magic trims 0.08 um off each end of the marker and adds 0.16 um back on extraction.
    # npc and rpm go over whole groups of strips and are drawn by the caller.
    left, right = x - width / 2, x + width / 2
    rect(cell, "poly", left, y - HEAD, right, y + length + HEAD)
    rect(cell, "polyres", left, y, right, y + length)
    slots = max(1, int((width - 0.16 + 0.52) / 0.71))
    span = slots * 0.19 + (slots - 1) * 0.52
    heads = []
    for bottom in (y - SLOT, y + length):
        for k in range(slots):
            sx = snap(x - span / 2) + k * 0.71
            rect(cell, "licon", sx, bottom, sx + 0.19, bottom + SLOT)
        heads.append(rect(cell, "li", left, bottom - 0.08, right, bottom + SLOT + 0.08))
    return heads


def head_contact(cell, head):
    # mcon rows on an li head, met1 over them, via columns up to met2
    columns = max(1, int((head.width() - 0.1 + 0.19) / 0.36))
    span = columns * 0.17 + (columns - 1) * 0.19
    x0 = snap(head.center().x - span / 2)
    y0 = head.bottom + 0.09
    for i in range(columns):
        for j in range(6):
            rect(cell, "mcon", x0 + i * 0.36, y0 + j * 0.36, x0 + i * 0.36 + 0.17, y0 + j * 0.36 + 0.17)
    half = max(span / 2 + 0.04, 0.145)
    met1 = rect(cell, "met1", head.center().x - half, head.bottom + 0.025,
                head.center().x + half, head.top - 0.03)
    via_fill(cell, met1.left, met1.bottom, met1.right, met1.top, 0.055, 0.085)
    half = max(met1.width() / 2 + 0.055, 0.5)
    return rect(cell, "met2", head.center().x - half, head.bottom, head.center().x + half, head.top)


def head_tap(cell, head):
    # mcon and met1 on a resistor head
    cx = head.center().x
    half = max(head.width() / 2 - 0.03, 0.145)
    cut_array(cell, "mcon", head.left + 0.03, head.bottom + 0.09, head.right - 0.03, head.top - 0.09)
    return rect(cell, "met1", cx - half, head.bottom + 0.03, cx + half, head.top - 0.03)


def cap_mim(cell, x, y, width, length):
    # capm over a met3 bottom plate, met4 top plate through via3 on capm
    capm = rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    rect(cell, "met4", x, y, x + width, y + length)
    cut_array(cell, "via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, 0.4)
    return capm
