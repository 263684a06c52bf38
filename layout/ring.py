import math
import os
import sys

import klayout.db as db

# device sizes in um (model, w, l), which must equal the schematic's. A device
# wider than MAX_FINGER is drawn as equal fingers, each snapped to 5 nm, unless
# a fourth item gives the finger count.
RING = {
    "nstarve": ("nfet_01v8", 3.0, 0.5),         # XNS
    "nswitch": ("nfet_01v8_lvt", 0.42, 0.15),   # XN
    "pswitch": ("pfet_01v8_lvt", 0.84, 0.35),   # XP
    "pstarve": ("pfet_01v8", 10.0, 0.5),        # XPS
}
BIAS = {
    "ndiode": ("nfet_01v8", 3.0, 0.5),          # XNDIODE
    "nbias": ("nfet_01v8", 1.5, 0.5),           # XNBIAS
    "pdiode": ("pfet_01v8", 5.0, 0.5),          # XPDIODE
}
# (pfet, nfet) of XBP/XBN A and B, then XDP/XDN A and B
CHAIN = [
    (("pfet_01v8", 0.55, 0.15), ("nfet_01v8", 0.42, 0.15)),
    (("pfet_01v8", 0.84, 0.15), ("nfet_01v8", 0.42, 0.15)),
    (("pfet_01v8", 0.55, 0.15), ("nfet_01v8", 0.42, 0.15)),
    (("pfet_01v8", 0.84, 0.15), ("nfet_01v8", 0.42, 0.15)),
]
MAX_FINGER = 2.5

STAGES = 15
# slot of stage k; stages k and k + 1 sit two slots apart, or one at the two folds
SLOT = [0, 2, 4, 6, 8, 10, 12, 14, 13, 11, 9, 7, 5, 3, 1]

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "catro_ring.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20),
    "met1.label": (68, 5), "met1.pin": (68, 16), "met2.label": (69, 5), "met2.pin": (69, 16),
}

# rule-driven spacings, um
SD = 0.29           # source or drain region with one contact column
NEAR, FAR = 0.22, 0.45        # strap edges beyond the row's diffusion
PSTRAP = (0.55, 0.92)         # poly strap beyond the row's diffusion
GATE_Y = 0.735
GATE_X = 0.4        # gate contact left of the diffusion
GAP = 0.8           # diffusion to the next device's diffusion, gate contact between
RAIL = 1.5          # diffusion edge to diffusion edge across a rail
MARGIN = 0.15       # slot contents to the slot edge
TRACK_GAP = 0.5     # ring tracks from the middle of the switch gate strap
NARROW = 0.14       # ring node wires
BUFFER_GAP = 2.6


def snap(value):
    return round(value / 0.005) * 0.005


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("catro_ring")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)
    box(layer, x - half, y - half, x + half, y + half)


def mcon(x, y, vertical=True):
    x, y = snap(x), snap(y)
    square("mcon", x, y, 0.085)
    if vertical:
        box("met1", x - 0.13, y - 0.175, x + 0.13, y + 0.175)
    else:
        box("met1", x - 0.175, y - 0.13, x + 0.175, y + 0.13)


def via(x, y):
    x, y = snap(x), snap(y)
    square("via", x, y, 0.075)
    box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def wire(layer, points, width=0.26):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def label(layer, name, x, y):
    square(layer + ".pin", x, y, 0.1)
    top.shapes(index[layer + ".label"]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def fingers(spec):
    kind, w, l = spec[:3]
    count = spec[3] if len(spec) > 3 else max(1, math.ceil(w / MAX_FINGER - 1e-9))
    return count, snap(w / count)


def width(spec):
    count, _ = fingers(spec)
    return count * spec[2] + (count + 1) * SD


def transistor(spec, x0, edge, reach, up, mirror=False, over=False):
    """Draw one device whose diffusion starts at x = x0 and, on its source
    side, at y = edge. It grows upwards when up (else downwards) and to the
    right (to the left when mirrored), with its gate contact on the other side
    of x0, or on the strap above its middle when over. reach is the row's
    diffusion height, to which the straps and gate contact are aligned."""
    kind, w, l = spec[:3]
    count, finger = fingers(spec)
    sx = -1 if mirror else 1
    sy = 1 if up else -1

    def rect(layer, u_a, v_a, u_b, v_b):
        box(layer, x0 + sx * u_a, edge + sy * v_a, x0 + sx * u_b, edge + sy * v_b)

    span = width(spec)
    rect("diff", 0, 0, span, finger)
    rect("psdm" if kind.startswith("pfet") else "nsdm", -0.125, -0.125, span + 0.125, finger + 0.125)
    if kind.endswith("lvt"):
        rect("lvtn", -0.18, -0.18, span + 0.18, finger + 0.18)

    # contact columns
    rows = max(1, int((finger - 0.29) / 0.34 + 1e-9) + 1)
    first = snap((finger - (rows - 1) * 0.34) / 2)
    columns = [snap(SD / 2 + j * (SD + l)) for j in range(count + 1)]
    for j, uc in enumerate(columns):
        for r in range(rows):
            vc = first + r * 0.34
            rect("licon", uc - 0.085, vc - 0.085, uc + 0.085, vc + 0.085)
        low, high = first - 0.165, first + (rows - 1) * 0.34 + 0.165
        if j % 2:
            rect("li", uc - 0.085, low, uc + 0.085, reach + FAR)
        else:
            rect("li", uc - 0.085, -FAR, uc + 0.085, high)
    sources, drains = columns[0::2], columns[1::2]
    rect("li", sources[0] - 0.085, -FAR, sources[-1] + 0.085, -NEAR)
    rect("li", drains[0] - 0.085, reach + NEAR, drains[-1] + 0.085, reach + FAR)

    # gates and their strap
    for j in range(count):
        uf = SD + j * (SD + l)
        rect("poly", uf, -0.13, uf + l, reach + PSTRAP[1])
    gate = snap(span / 2) if over else -GATE_X
    rect("poly", min(SD, gate - 0.165), reach + PSTRAP[0], max(span - SD, gate + 0.165), reach + PSTRAP[1])
    rect("licon", gate - 0.085, reach + GATE_Y - 0.085, gate + 0.085, reach + GATE_Y + 0.085)
    rect("npc", gate - 0.185, reach + PSTRAP[0], gate + 0.185, reach + PSTRAP[1])
    rect("li", gate - 0.2, reach + GATE_Y - 0.1, gate + 0.2, reach + GATE_Y + 0.1)

    return {
        "x1": x0 + sx * span,
        "gate": (x0 + sx * gate, edge + sy * (reach + GATE_Y)),
        "source": [(x0 + sx * u, edge - sy * 0.335) for u in sources],
        "drain": (x0 + sx * drains[0], edge + sy * (reach + 0.335)),
        "drains": [x0 + sx * u for u in drains],
    }


def inverter(x0, lower, upper, lower_spec, upper_spec, mirror=False):
    """Two devices facing each other, gates joined in li and drains in met1;
    lower and upper are (source edge, row reach) pairs."""
    below = transistor(lower_spec, x0, lower[0], lower[1], True, mirror)
    above = transistor(upper_spec, x0, upper[0], upper[1], False, mirror)
    gate_x = below["gate"][0]
    box("li", gate_x - 0.1, below["gate"][1], gate_x + 0.1, above["gate"][1])
    (xa, ya), (xb, yb) = below["drain"], above["drain"]
    mcon(xa, ya)
    mcon(xb, yb)
    wire("met1", [(xa, ya), (xa, yb), (xb, yb)])
    return below, above


def rail(kind, edge, x0, x1):
    yc = edge + RAIL / 2
    box("tap", x0, yc - 0.205, x1, yc + 0.205)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
    box("li", x0 + 0.035, yc - 0.085, x1 - 0.035, yc + 0.085)
    count = int((x1 - x0 - 0.29) / 0.51) + 1
    start = x0 + (x1 - x0 - (count - 1) * 0.51) / 2
    for i in range(count):
        square("licon", start + i * 0.51, yc, 0.085)
        square("mcon", start + i * 0.51, yc, 0.085)
    box("met1", x0, edge + 0.19, x1, edge + RAIL - 0.19)
    return yc


def to_rail(points):
    for x, y in points:
        square("mcon", x, y, 0.085)


def tallest(*specs):
    return max(fingers(spec)[1] for spec in specs)


def widest(*specs):
    return max(width(spec) for spec in specs)


def drain_offset(spec):
    return SD + spec[2] + SD / 2


first_p, first_n = CHAIN[0]
second_p, second_n = CHAIN[1]

# rows
reach = {
    "buffer_p": tallest(*(p for p, n in CHAIN[1:])),
    "buffer_n": tallest(*(n for p, n in CHAIN[1:])),
    "pstarve": tallest(RING["pstarve"], BIAS["pdiode"]),
    "pswitch": tallest(RING["pswitch"], first_p),
    "nswitch": tallest(RING["nswitch"], first_n),
    "nstarve": tallest(RING["nstarve"], BIAS["ndiode"], BIAS["nbias"]),
}

# slot plan in x, from the switch pair's diffusion edge: the stage input
# lands on the gate contact to its left, and the first inverter of the tap
# buffer sits to its right, its gate contact on the switch drains. The rest
# of the tap buffer and the second driver sit in the bands below, around the
# drops of the tap buffer's two wires.
switch_width = widest(RING["pswitch"], RING["nswitch"])
first_x = snap(switch_width - SD + 0.21 + 0.165 + GATE_X)     # poly straps at minimum spacing
ring_in = -GATE_X
ring_out = first_x - GATE_X
first_out = first_x + drain_offset(first_p)
second_x = first_out - GATE_X
tap_out = second_x - drain_offset(second_n)
drive_x = [tap_out - GATE_X, tap_out + GATE_X + 0.65]          # npc of the two gate contacts 0.28 apart
group_left = min(ring_in - 0.2, second_x - widest(*CHAIN[1]), drive_x[0] - widest(*CHAIN[2]))
group_right = max(first_x + widest(*CHAIN[0]), first_out + 0.2, drive_x[1] + widest(*CHAIN[3]))
slot_width = snap(max(group_right - group_left, width(RING["pstarve"]), width(RING["nstarve"])) + 2 * MARGIN)
shift = snap((slot_width - group_left - group_right) / 2)
ring_in, ring_out, first_x, first_out, second_x, tap_out = (
    u + shift for u in (ring_in, ring_out, first_x, first_out, second_x, tap_out))
drive_x = [u + shift for u in drive_x]
pstarve_x = snap((slot_width - width(RING["pstarve"])) / 2)
nstarve_x = snap((slot_width - width(RING["nstarve"])) / 2)

bias_width = snap(max(width(BIAS["ndiode"]) + GAP + width(BIAS["nbias"]), width(BIAS["pdiode"])) + 2 * MARGIN)
left = 2.2
ring_x0 = left + bias_width
cell_width = snap(ring_x0 + STAGES * slot_width + 1.7)


# stages that take their input from the right and drive to the left are
# drawn mirrored, so every hop runs from one slot's output to the facing
# input two slots on
def mirrored(k):
    return SLOT[k - 1] > SLOT[k] > SLOT[(k + 1) % STAGES]


def place(k, u):
    x = ring_x0 + SLOT[k] * slot_width
    return x + slot_width - u if mirrored(k) else x + u


# rows in y, from the bottom: second drivers, tap buffers, starving pfets,
# switches with the first tap inverters, starving nfets
drive_p = RAIL
drive_mid = drive_p + reach["buffer_p"] + BUFFER_GAP / 2
drive_n = drive_p + reach["buffer_p"] + BUFFER_GAP + reach["buffer_n"]
tap_n = drive_n + RAIL
tap_mid = tap_n + reach["buffer_n"] + BUFFER_GAP / 2
tap_p = tap_n + reach["buffer_n"] + BUFFER_GAP + reach["buffer_p"]
pstarve_edge = tap_p + RAIL
pswitch_edge = pstarve_edge + reach["pstarve"] + RAIL
strap_y = pswitch_edge + reach["pswitch"] + GATE_Y
nswitch_edge = strap_y + GATE_Y + reach["nswitch"]
nstarve_edge = nswitch_edge + RAIL + reach["nstarve"]
cell_height = nstarve_edge + RAIL

biasp_y = pstarve_edge + reach["pstarve"] + GATE_Y
ictl_y = nstarve_edge - reach["nstarve"] - GATE_Y
second_y = strap_y - TRACK_GAP - 0.45

# ring wiring: hops between plain slots run above the switch gate strap,
# hops between mirrored slots below it, and the fold at the right end on a
# line of its own further up. Every node gets the same length of riser and
# track.
above, below, fold = strap_y + TRACK_GAP, strap_y - TRACK_GAP, strap_y + 3 * TRACK_GAP
hops = []
for k in range(STAGES):
    start, end = place(k, ring_out), place((k + 1) % STAGES, ring_in)
    if mirrored(k):
        y = below
    else:
        y = above if end > start else fold
    hops.append((k, start, end, y))
length = max(abs(end - start) + 2 * abs(y - strap_y) for k, start, end, y in hops)

# supplies and wells; the implants are one band a row, because neighbouring
# slots bring devices of one type within the implant spacing
rail("n", 0, 0.2, cell_width - 0.2)
rail("p", drive_n, 0.2, cell_width - 0.2)
rail("n", tap_p, 0.2, cell_width - 0.2)
rail("p", nstarve_edge, 0.2, cell_width - 0.2)
box("nwell", 0, 0, cell_width, drive_p + reach["buffer_p"] + 1.0)
box("nwell", 0, tap_p - reach["buffer_p"] - 1.0, cell_width, pswitch_edge + reach["pswitch"] + 0.4)
for implant, edge, height in (("psdm", drive_p, reach["buffer_p"]), ("nsdm", drive_n, -reach["buffer_n"]),
                              ("nsdm", tap_n, reach["buffer_n"]), ("psdm", tap_p, -reach["buffer_p"]),
                              ("psdm", pstarve_edge, reach["pstarve"]), ("psdm", pswitch_edge, reach["pswitch"]),
                              ("nsdm", nswitch_edge, -reach["nswitch"]), ("nsdm", nstarve_edge, -reach["nstarve"])):
    margin = math.copysign(0.125, height)
    box(implant, left, edge - margin, ring_x0 + STAGES * slot_width, edge + height + margin)
for x_link, net in ((0.55, "VDD"), (1.15, "VSS"), (cell_width - 0.55, "VDD"), (cell_width - 1.15, "VSS")):
    edges = (0, tap_p) if net == "VDD" else (drive_n, nstarve_edge)
    box("met2", x_link - 0.2, edges[0] + 0.4, x_link + 0.2, edges[1] + RAIL - 0.4)
    for edge in edges:
        via(x_link, edge + 0.55)
        via(x_link, edge + 0.95)
box("li", 1.4, ictl_y - 0.1, cell_width - 1.4, ictl_y + 0.1)
box("li", left - 0.1, biasp_y - 0.1, cell_width - 1.4, biasp_y + 0.1)
mcon(1.6, ictl_y)
label("met1", "ICTL", 1.6, ictl_y)
label("met1", "VSS", 1.6, drive_n + RAIL / 2)
label("met1", "VDD", 1.6, tap_p + RAIL / 2)

# bias slot
x0 = left + MARGIN
ndiode = transistor(BIAS["ndiode"], x0, nstarve_edge, reach["nstarve"], False, over=True)
nbias = transistor(BIAS["nbias"], ndiode["x1"] + GAP, nstarve_edge, reach["nstarve"], False, over=True)
pdiode = transistor(BIAS["pdiode"], x0, pstarve_edge, reach["pstarve"], True, over=True)
to_rail(ndiode["source"] + nbias["source"] + pdiode["source"])
for device, target in ((ndiode, ictl_y), (nbias, biasp_y), (pdiode, biasp_y)):
    x, y = device["drain"]
    mcon(x, y)
    mcon(x, target)
    wire("met1", [(x, y), (x, target)])

# stages
for k in range(STAGES):
    flip = mirrored(k)
    pstarve = transistor(RING["pstarve"], place(k, pstarve_x), pstarve_edge, reach["pstarve"], True, flip, True)
    nstarve = transistor(RING["nstarve"], place(k, nstarve_x), nstarve_edge, reach["nstarve"], False, flip, True)
    to_rail(nstarve["source"] + pstarve["source"])
    x0 = place(k, shift)
    pswitch = transistor(RING["pswitch"], x0, pswitch_edge, reach["pswitch"], True, flip)
    nswitch = transistor(RING["nswitch"], x0, nswitch_edge, reach["nswitch"], False, flip)
    x0 = place(k, first_x)
    pfirst = transistor(first_p, x0, pswitch_edge, reach["pswitch"], True, flip)
    nfirst = transistor(first_n, x0, nswitch_edge, reach["nswitch"], False, flip)

    # starving devices to the switches, the drain strap stretched under the link
    for starve, switch in ((pstarve, pswitch), (nstarve, nswitch)):
        (xa, ya), (xb, yb) = switch["source"][0], starve["drain"]
        box("li", min(xa, *starve["drains"]) - 0.085, yb - 0.115, max(xa, *starve["drains"]) + 0.085, yb + 0.115)
        mcon(xa, ya)
        mcon(xa, yb)
        wire("met1", [(xa, ya), (xa, yb)], NARROW)

    # drains across the gate strap in li, the node on to the tap buffer's gate
    for pair, ends in (((pswitch, nswitch), [place(k, ring_out)]), ((pfirst, nfirst), [])):
        for x in pair[0]["drains"]:
            box("li", x - 0.085, strap_y - GATE_Y + FAR, x + 0.085, strap_y)
        for x in pair[1]["drains"]:
            box("li", x - 0.085, strap_y, x + 0.085, strap_y + GATE_Y - FAR)
        ends += pair[0]["drains"] + pair[1]["drains"]
        box("li", min(ends) - 0.085, strap_y - 0.1, max(ends) + 0.085, strap_y + 0.1)

    # stage input and output up to met1
    mcon(place(k, ring_in), strap_y)
    mcon(place(k, ring_out), strap_y)

    # supplies of the first inverter, across the starving rows
    for device, rail_y in ((pfirst, tap_p + RAIL / 2), (nfirst, nstarve_edge + RAIL / 2)):
        x, y = device["source"][0]
        mcon(x, y)
        wire("met1", [(x, y), (x, rail_y)])

    # first inverter's output down to the bands
    x, y = pfirst["drain"]
    mcon(x, y)
    wire("met1", [(x, y), (x, second_y)], NARROW)
    via(x, second_y)
    wire("met2", [(x, second_y), (x, tap_mid)], NARROW)

    # rest of the tap buffer
    lower, upper = inverter(place(k, second_x), (tap_n, reach["buffer_n"]), (tap_p, reach["buffer_p"]),
                            second_n, second_p, mirror=not flip)
    to_rail(lower["source"] + upper["source"])
    x = lower["gate"][0]
    mcon(x, tap_mid, vertical=False)
    via(x, tap_mid)
    x = lower["drain"][0]
    via(x, tap_mid)
    wire("met2", [(x, tap_mid), (x, 0.13)])
    label("met2", "T%d" % k, x, 0.3)

    # second driver, its second inverter right of the tap wire and fed above the tap's via
    outputs = []
    for i, (pspec, nspec) in enumerate(CHAIN[2:]):
        lower, upper = inverter(place(k, drive_x[i]), (drive_p, reach["buffer_p"]), (drive_n, reach["buffer_n"]),
                                pspec, nspec, mirror=flip if i else not flip)
        to_rail(lower["source"] + upper["source"])
        x = lower["gate"][0]
        if i == 0:
            mcon(x, drive_mid, vertical=False)
            via(x, drive_mid)
        else:
            mcon(x, drive_mid + 0.45)
            wire("met1", [(outputs[-1], drive_mid + 0.45), (x, drive_mid + 0.45)])
        outputs.append(lower["drain"][0])
    x = outputs[-1]
    via(x, drive_mid)
    wire("met2", [(x, drive_mid), (x, 0.13)])
    if k in (0, 5):
        label("met2", "TC" if k == 0 else "TF", x, 0.3)

# ring tracks, lengthened past the receiving gate
for k, start, end, y in hops:
    direction = 1 if end > start else -1
    run = length - 2 * abs(y - strap_y)
    for x in (start, end):
        wire("met1", [(x, strap_y), (x, y)], NARROW)
        via(x, y)
    wire("met2", [(start, y), (start + direction * run, y)], NARROW)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("catro_ring %.2f x %.2f um, slot %.2f um, ring wire %.2f um" % (cell_width, cell_height, slot_width, length),
      file=sys.stderr)
