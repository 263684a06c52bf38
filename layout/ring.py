import math
import os
import sys

import klayout.db as db

# device sizes in um (model, w, l), which must equal the schematic's. A device
# wider than MAX_FINGER is drawn as equal fingers, each snapped to 5 nm. A fourth
# item sets the finger count, so the starving devices stay narrow and the ring
# tracks short.
RING = {
    "nstarve": ("nfet_01v8", 10.0, 1.0),        # XNS
    "nswitch": ("nfet_01v8_lvt", 1.26, 0.15),   # XN
    "pswitch": ("pfet_01v8", 3.78, 0.15),       # XP
    "pstarve": ("pfet_01v8", 32.0, 0.5, 4),     # XPS
}
BIAS = {
    "ndiode": ("nfet_01v8", 10.0, 1.0),         # XNDIODE
    "nbias": ("nfet_01v8", 15.0, 1.0),          # XNBIAS
    "pdiode": ("pfet_01v8", 48.0, 0.5, 6),      # XPDIODE
}
# (pfet, nfet) of XBP/XBN A and B, then XDP/XDN A and B
CHAIN = [
    (("pfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.42, 0.15)),
    (("pfet_01v8", 0.42, 0.15), ("nfet_01v8", 0.84, 0.15)),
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
TRACK0, TRACK_PITCH = 1.25, 0.9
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


def transistor(spec, x0, edge, reach, up, mirror=False):
    """Draw one device whose diffusion starts at x = x0 and, on its source
    side, at y = edge. It grows upwards when up (else downwards) and to the
    right (to the left when mirrored), with its gate contact on the other side
    of x0. reach is the row's diffusion height, to which the straps and gate
    contact are aligned."""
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
    gate = -GATE_X
    rect("poly", gate - 0.165, reach + PSTRAP[0], span - SD, reach + PSTRAP[1])
    rect("licon", gate - 0.085, reach + GATE_Y - 0.085, gate + 0.085, reach + GATE_Y + 0.085)
    rect("npc", gate - 0.185, reach + PSTRAP[0], gate + 0.185, reach + PSTRAP[1])
    rect("li", gate - 0.2, reach + GATE_Y - 0.1, gate + 0.2, reach + GATE_Y + 0.1)

    return {
        "x1": x0 + sx * span,
        "gate": (x0 + sx * gate, edge + sy * (reach + GATE_Y)),
        "source": [(x0 + sx * u, edge - sy * 0.335) for u in sources],
        "drain": (x0 + sx * drains[0], edge + sy * (reach + 0.335)),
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


# rows
reach = {
    "buffer_p": max(fingers(p)[1] for p, n in CHAIN),
    "buffer_n": max(fingers(n)[1] for p, n in CHAIN),
    "pstarve": max(fingers(s)[1] for s in (RING["pstarve"], BIAS["pdiode"])),
    "pswitch": fingers(RING["pswitch"])[1],
    "nswitch": fingers(RING["nswitch"])[1],
    "nstarve": max(fingers(s)[1] for s in (RING["nstarve"], BIAS["ndiode"], BIAS["nbias"])),
}

# slots in x; the tap buffer runs right from the stage output, the second
# driver runs back left from the tap
switch_x0 = 0.6
ring_out = switch_x0 + SD + RING["pswitch"][2] + SD / 2
x = ring_out + GATE_X
tap_x0 = []
for p, n in CHAIN[:2]:
    tap_x0.append(x)
    right = x + max(width(p), width(n))
    x = right + GAP
tap_out = tap_x0[1] + SD + max(CHAIN[1][0][2], CHAIN[1][1][2]) + SD / 2
x = tap_out - GATE_X
drive_x0 = []
for p, n in CHAIN[2:]:
    drive_x0.append(x)
    x -= max(width(p), width(n)) + GAP
assert x + GAP > 0, "second driver wider than the slot"
slot_width = snap(max(right, tap_out + 0.2, switch_x0 + max(width(s) for s in RING.values())) + GAP)
bias_width = snap(max(switch_x0 + width(BIAS["ndiode"]) + GAP + width(BIAS["nbias"]),
                      switch_x0 + width(BIAS["pdiode"])) + GAP)
left = 2.2
ring_x0 = left + bias_width
cell_width = snap(ring_x0 + STAGES * slot_width + 1.7)


def slot_x(k):
    return ring_x0 + SLOT[k] * slot_width


# ring wiring: every stage output gets the same length of track
hops = []
for k in range(STAGES):
    start = slot_x(k) + ring_out
    end = slot_x((k + 1) % STAGES) + switch_x0 - GATE_X
    hops.append((k, start, end))
length = max(abs(end - start) for k, start, end in hops)
intervals = []
for k, start, end in hops:
    direction = 1 if end > start else -1
    low, high = sorted((start, start + direction * length))
    if low < ring_x0 or high > ring_x0 + STAGES * slot_width:
        low, high = sorted((end, end - direction * length))
    intervals.append((low, high, k, start, end))
tracks = []
track_of = {}
for low, high, k, start, end in sorted(intervals):
    for t, last in enumerate(tracks):
        if low > last + 0.6:
            tracks[t] = high
            track_of[k] = t
            break
    else:
        tracks.append(high)
        track_of[k] = len(tracks) - 1

# rows in y, from the bottom: starving pfets, switches, starving nfets, tap
# buffers, second drivers. The tap buffers sit next to the starving nfets, so
# the riser from each ring node to its buffer stays short.
pstarve_edge = RAIL
pswitch_edge = pstarve_edge + reach["pstarve"] + RAIL
track_y = [pswitch_edge + reach["pswitch"] + TRACK0 + t * TRACK_PITCH for t in range(len(tracks))]
nswitch_edge = track_y[-1] + 1.2 + reach["nswitch"]
nstarve_edge = nswitch_edge + RAIL + reach["nstarve"]
tap_n = nstarve_edge + RAIL
tap_mid = tap_n + reach["buffer_n"] + BUFFER_GAP / 2
tap_p = tap_n + reach["buffer_n"] + BUFFER_GAP + reach["buffer_p"]
drive_p = tap_p + RAIL
drive_mid = drive_p + reach["buffer_p"] + BUFFER_GAP / 2
drive_n = drive_p + reach["buffer_p"] + BUFFER_GAP + reach["buffer_n"]
cell_height = drive_n + RAIL

biasp_y = pstarve_edge + reach["pstarve"] + GATE_Y
ictl_y = nstarve_edge - reach["nstarve"] - GATE_Y

# supplies and wells
rail("n", 0, 0.2, cell_width - 0.2)
rail("p", drive_n, 0.2, cell_width - 0.2)
rail("n", tap_p, 0.2, cell_width - 0.2)
rail("p", nstarve_edge, 0.2, cell_width - 0.2)
box("nwell", 0, 0, cell_width, pswitch_edge + reach["pswitch"] + 0.4)
box("nwell", 0, tap_p - reach["buffer_p"] - 1.0, cell_width, drive_p + reach["buffer_p"] + 1.0)
for x_link, net in ((0.55, "VDD"), (1.15, "VSS"), (cell_width - 0.55, "VDD"), (cell_width - 1.15, "VSS")):
    edges = (0, tap_p) if net == "VDD" else (nstarve_edge, drive_n)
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
x0 = left + switch_x0
ndiode = transistor(BIAS["ndiode"], x0, nstarve_edge, reach["nstarve"], False)
nbias = transistor(BIAS["nbias"], ndiode["x1"] + GAP, nstarve_edge, reach["nstarve"], False)
pdiode = transistor(BIAS["pdiode"], x0, pstarve_edge, reach["pstarve"], True)
to_rail(ndiode["source"] + nbias["source"] + pdiode["source"])
for device, target in ((ndiode, ictl_y), (nbias, biasp_y), (pdiode, biasp_y)):
    x, y = device["drain"]
    mcon(x, y)
    mcon(x, target)
    wire("met1", [(x, y), (x, target)])

# stages
for k in range(STAGES):
    xs = slot_x(k)
    x0 = xs + switch_x0
    pstarve = transistor(RING["pstarve"], x0, pstarve_edge, reach["pstarve"], True)
    nstarve = transistor(RING["nstarve"], x0, nstarve_edge, reach["nstarve"], False)
    pswitch, nswitch = inverter(x0, (pswitch_edge, reach["pswitch"]), (nswitch_edge, reach["nswitch"]),
                                RING["pswitch"], RING["nswitch"])
    to_rail(nstarve["source"] + pstarve["source"])

    # starving devices to the switches
    for (xa, ya), (xb, yb) in ((pstarve["drain"], pswitch["source"][0]), (nstarve["drain"], nswitch["source"][0])):
        mcon(xa, ya)
        mcon(xb, yb)
        middle = (ya + yb) / 2
        wire("met1", [(xa, ya), (xa, middle), (xb, middle), (xb, yb)])

    # input and output across the tracks
    gate_x = pswitch["gate"][0]
    out_x = pswitch["drain"][0]
    low, high = track_y[0] - 0.3, track_y[-1] + 0.3
    mcon(gate_x, low)
    wire("met1", [(gate_x, low), (gate_x, high)])
    riser_y = nswitch_edge - reach["nswitch"] - 0.335
    via(out_x, riser_y)
    wire("met2", [(out_x, riser_y), (out_x, tap_mid)])

    # tap buffer, then the second driver
    outputs = []
    for i, (pspec, nspec) in enumerate(CHAIN):
        if i < 2:
            below, above = inverter(xs + tap_x0[i], (tap_n, reach["buffer_n"]), (tap_p, reach["buffer_p"]), nspec, pspec)
            middle = tap_mid
        else:
            below, above = inverter(xs + drive_x0[i - 2], (drive_p, reach["buffer_p"]), (drive_n, reach["buffer_n"]),
                                    pspec, nspec, mirror=True)
            middle = drive_mid
        to_rail(below["source"] + above["source"])
        gate_x = below["gate"][0]
        mcon(gate_x, middle, vertical=False)
        if i % 2 == 0:
            via(gate_x, middle)
        else:
            wire("met1", [(outputs[-1], middle), (gate_x, middle)])
        outputs.append(below["drain"][0])
    via(outputs[1], tap_mid)
    wire("met2", [(outputs[1], tap_mid), (outputs[1], cell_height - 0.13)])
    label("met2", "T%d" % k, outputs[1], cell_height - 0.3)
    via(outputs[3], drive_mid)
    wire("met2", [(outputs[3], drive_mid), (outputs[3], cell_height - 0.13)])
    if k in (0, 5):
        label("met2", "TC" if k == 0 else "TF", outputs[3], cell_height - 0.3)

# ring tracks
for low, high, k, start, end in intervals:
    y = track_y[track_of[k]]
    via(start, y)
    via(end, y)
    wire("met2", [(low, y), (high, y)])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("catro_ring %.2f x %.2f um, %d tracks" % (cell_width, cell_height, len(tracks)), file=sys.stderr)
