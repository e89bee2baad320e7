import os

import kit

out = kit.main_args()
block = kit.Block("xo_limiter", os.path.join(os.path.dirname(out) or ".", "xo_limiter_devices"))

# DEVICES
block.device("pair1", "nmos", w="40u", l="0.5u", ng=8)       # half of XM1P or XM1N
block.device("dummy1", "nmos", w="5u", l="0.5u", ng=1)
block.device("pair2", "nmos", w="20u", l="0.5u", ng=2)       # half of XM2P or XM2N
block.device("dummy2", "nmos", w="10u", l="0.5u", ng=1)
block.device("tail1", "nmos", w="48u", l="1u", ng=24)
block.device("tail2", "nmos", w="16u", l="1u", ng=8)
block.device("ref", "nmos", w="2u", l="1u", ng=1)
block.device("load1", "rppd", w="1.5u", l="21.4u")
block.device("load2", "rppd", w="1.5u", l="35.5u")
block.device("r38", "rppd", w="0.5u", l="38.5u")             # XRB1, XRB2 and each half of XRA1, XRA2
block.device("rin", "rppd", w="0.5u", l="48u")
block.device("r2", "rppd", w="0.5u", l="19.2u")
block.device("cb1", "cmim", w="40.8u", l="81.6u")        # one of the two units of XCB1
block.device("cin", "cmim", w="44.7u", l="44.7u")
block.device("c2", "cmim", w="36.5u", l="36.5u")
block.device("cb2", "cmim", w="18.3u", l="18.3u")
block.device("tap", "ptap1", w="0.78u", l="0.78u")
block.make_devices()


def stack(bottom, top, x, y, half=0.2):
    return block.via(bottom, top, x - half, y - half, x + half, y + half)


def vertical(layer, x, y0, y1, width=0.4):
    block.wire(layer, [(x, y0), (x, y1)], width)


def horizontal(layer, y, x0, x1, width=0.4):
    block.wire(layer, [(x0, y), (x1, y)], width)


def row(keys, x, y, gap=0.6):
    placed = []
    for key in keys:
        device = block.place(key, x, y)
        placed.append(device)
        x = device.bbox()[2] + gap
    return placed


def activ(device):
    return max(device.boxes("Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


def stripes(device):
    top = activ(device)[3]
    return [box for box in device.boxes("Metal1") if box[3] == top]


def gate_strap(device, side):
    """Poly strap across the fingers on one side, contacted to a Metal1 strip away from the Activ."""
    fingers = device.boxes("GatPoly")
    x0, x1 = fingers[0][0], fingers[-1][2]
    if side == "bottom":
        edge = min(box[1] for box in fingers)
        block.rect("GatPoly", x0, edge - 0.5, x1, edge)
        return block.via("GatPoly", "Metal1", x0, edge - 0.5, x1, edge - 0.2)
    edge = max(box[3] for box in fingers)
    block.rect("GatPoly", x0, edge, x1, edge + 0.5)
    return block.via("GatPoly", "Metal1", x0, edge + 0.2, x1, edge + 0.5)


def track(devices, picks, y0, y1, span=None):
    """Metal2 track over a row, with Via1 on the chosen stripes of each device."""
    for device in devices:
        for stripe in picks(stripes(device)):
            block.via("Metal1", "Metal2", stripe[0], y0, stripe[2], y1)
    first, last = span or (devices[0], devices[-1])
    block.rect("Metal2", first.bbox()[0], y0, last.bbox()[2], y1)


def sources(found):
    return found[0::2]


def drains(found):
    return found[1::2]


def dummy(device, rail_top):
    box = activ(device)
    gate_strap(device, "bottom")
    block.rect("Metal1", box[0], rail_top - 0.1, box[2], box[1] + 0.1)


def common_centroid(half, dummy_key, x):
    """Dummy, A, B, B, A, dummy in one row; the A gates are strapped below and joined, the B gates strapped above."""
    dummy_a, a1, b1, b2, a2, dummy_b = row([dummy_key, half, half, half, half, dummy_key], x, PAIR_Y)
    for device in (dummy_a, dummy_b):
        dummy(device, RAIL1[1])
    a_gates = [gate_strap(device, "bottom") for device in (a1, a2)]
    block.rect("Metal1", a_gates[0][0], a_gates[0][1], a_gates[1][2], a_gates[0][3])
    b_gates = [gate_strap(device, "top") for device in (b1, b2)]
    return (a1, b1, b2, a2), a_gates, b_gates


def island(x, y, down_to):
    """TopMetal1 down to a lower metal, outside every MIM."""
    block.via("Metal5", "TopMetal1", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    return stack(down_to, "Metal5", x, y)


# FLOORPLAN
X_LANE = 133.5           # via islands between XCIN and the devices
X_RIGHT = 192.0          # left edge of the interstage capacitors
RAIL0 = (0.5, 1.3)
RAIL1 = (5.6, 6.4)
TAIL_Y = 2.4
MIRROR_Y = TAIL_Y + 2.0 + 0.53   # centre of the mirror gate strips
PAIR_Y = 7.8
RES_Y = 24.43            # lower resistor heads at y 24.0 to 24.3
CHANNEL = [19.4, 20.6, 21.8, 23.0]

# CAPACITORS
# The bottom plate (Metal5) has the larger capacitance to the substrate. XCB1 and XCB2 have it on vss, where it
# does no harm. XCIN, XC2P and XC2N have it on the driven side, so that the gates keep their share of the swing.
# The kit allows at most 5625 um2 of MIM in one device, so XCB1 is two units side by side.
cb1 = [block.place("cb1", x, 0.6) for x in (-0.6, 41.4)]   # bottom vss, top bias1
cb2 = block.place("cb2", 84.4, 63.9)                        # bottom vss, top bias2
block.rect("Metal5", 82.6, 63.3, 84.0, 82.8)
cin = block.place("cin", 85.6, 2.6)                         # bottom in, top gate1
c2n = block.place("c2", X_RIGHT + 0.6, 0.6)                 # bottom stage1n, top gate2n
c2p = block.place("c2", X_RIGHT + 0.6, 45.2)                # bottom stage1p, top gate2p

# SUBSTRATE RAILS AND TAPS
for rail in (RAIL0, RAIL1):
    block.rect("Metal1", 136.6, rail[0], 189.7, rail[1])
    for x in range(138, 189, 5):
        block.place("tap", x + 0.5, rail[0] + 0.01)
block.rect("Metal1", 136.6, RAIL0[0], 137.1, RAIL1[1])
block.rect("Metal1", 189.2, RAIL0[0], 189.7, RAIL1[1])
block.rect("Metal5", -1.2, 0.0, 139.0, 1.4)
stack("Metal1", "Metal5", 138.3, 0.9)

# TAIL MIRRORS
ref1, mt1 = row(["ref", "tail1"], 137.5, TAIL_Y)
mt2, ref2 = row(["tail2", "ref"], 175.22, TAIL_Y)
for group in ([ref1, mt1], [mt2, ref2]):
    strips = [gate_strap(device, "top") for device in group]
    block.rect("Metal1", strips[0][0], strips[0][1], strips[-1][2], strips[0][3])
    for device in group:
        for stripe in sources(stripes(device)):
            block.rect("Metal1", stripe[0], RAIL0[1] - 0.1, stripe[2], stripe[1] + 0.1)
for reference in (ref1, ref2):
    drain = drains(stripes(reference))[0]
    finger = reference.boxes("GatPoly")[0]
    block.rect("Metal1", drain[0], drain[3] - 0.1, drain[2], MIRROR_Y + 0.15)
    block.rect("Metal1", finger[0], MIRROR_Y - 0.15, drain[2], MIRROR_Y + 0.15)
track([mt1], drains, 3.0, 3.8)
track([mt2], drains, 3.0, 3.8)

# FIRST PAIR
# A B B A with A = XM1P (gate1, stage1n) and B = XM1N (bias1, stage1p). A gates are strapped below, B gates above.
(a1, b1, b2, a2), gate1, bias1 = common_centroid("pair1", "dummy1", 137.5)
block.rect("Metal1", gate1[0][0], bias1[0][1], gate1[1][2], bias1[0][3])
track([a1, a2], drains, 8.2, 9.2)                      # stage1n
track([a1, b1, b2, a2], sources, 9.8, 10.8)            # tail1
track([b1, b2], drains, 11.4, 12.4, span=(a1, a2))     # stage1p
GATE_Y = (gate1[0][1] + gate1[0][3]) / 2
BIAS1_Y = (bias1[0][1] + bias1[0][3]) / 2

# SECOND PAIR
# A = XM2P (gate2p, outn) and B = XM2N (gate2n, outp). The output tracks sit side by side between the tail tracks.
(a3, b3, b4, a4), gate2p, gate2n = common_centroid("pair2", "dummy2", 175.22)
block.rect("Metal1", 170.9, gate2n[0][1], gate2n[1][2], gate2n[0][3])
GATE2N_Y = (gate2n[0][1] + gate2n[0][3]) / 2
track([a3, b3, b4, a4], sources, 8.2, 9.4)             # tail2
track([a3, a4], drains, 11.1, 12.1)                    # outn
track([b3, b4], drains, 13.5, 14.5, span=(a3, a4))     # outp
track([a3, b3, b4, a4], sources, 16.2, 17.4)           # tail2

# RESISTORS
# Lower heads in one line above the pairs. The loads of both stages are nested around one centre.
resistors = {}
for name, key, x in [("XRA1b", "r38", 140.0), ("XRA1a", "r38", 143.0), ("XRB1", "r38", 146.0),
                     ("XRIN", "rin", 149.0), ("XRL1N", "load1", 152.0), ("XRL2P", "load2", 156.0),
                     ("XRL2N", "load2", 160.0), ("XRL1P", "load1", 164.0), ("XR2P", "r2", 168.0),
                     ("XR2N", "r2", 171.0), ("XRB2", "r38", 174.0), ("XRA2a", "r38", 177.0),
                     ("XRA2b", "r38", 180.0)]:
    resistors[name] = block.place(key, x, RES_Y)


def head(name, end):
    heads = resistors[name].boxes("Metal1")
    box = heads[0] if end == "lower" else heads[-1]
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def heads_joined(first, second, end):
    (xa, y), (xb, _) = head(first, end), head(second, end)
    block.rect("Metal1", xa - 0.23, y - 0.15, xb + 0.23, y + 0.15)


# XRA1 and XRA2 are drawn as two halves in series.
heads_joined("XRA1b", "XRA1a", "lower")
heads_joined("XRA2a", "XRA2b", "lower")

# TAIL NETS
for x, top_y in ((158.5, 10.3), (177.9, 16.8)):
    stack("Metal2", "Metal3", x, 3.4)
    stack("Metal2", "Metal3", x, top_y)
    vertical("Metal3", x, 3.4, top_y)
stack("Metal2", "Metal3", 177.9, 8.8)

# MIRROR1, GATE1, STAGE1
x, y = head("XRB1", "lower")
stack("Metal1", "Metal3", x, y)
stack("Metal1", "Metal3", x, MIRROR_Y)
vertical("Metal3", x, MIRROR_Y, y)

x, y = head("XRIN", "lower")
stack("Metal1", "Metal3", x, y)
stack("Metal1", "Metal3", x, GATE_Y)
vertical("Metal3", x, GATE_Y, y)
block.rect("TopMetal1", cin.boxes("TopMetal1")[0][2] - 1.0, GATE_Y - 1.0, X_LANE + 0.82, GATE_Y + 1.0)
island(X_LANE, GATE_Y, "Metal2")
horizontal("Metal2", GATE_Y, X_LANE, 140.0)
stack("Metal1", "Metal2", 140.0, GATE_Y)

for name, track_y, cap_y in (("XRL1N", 8.7, 39.0), ("XRL1P", 11.9, 43.2)):
    x, y = head(name, "lower")
    stack("Metal1", "Metal3", x, y)
    stack("Metal2", "Metal3", x, track_y)
    stack("Metal3", "Metal4", x, cap_y)
    vertical("Metal3", x, track_y, cap_y)
    horizontal("Metal4", cap_y, x, X_RIGHT + 3.0)
    stack("Metal4", "Metal5", X_RIGHT + 3.0, cap_y)
block.rect("Metal5", X_RIGHT + 2.7, 37.5, X_RIGHT + 3.3, 39.25)
block.rect("Metal5", X_RIGHT + 2.7, 43.0, X_RIGHT + 3.3, 45.2)

# OUTPUTS
# outp and outn have the same length on the same layers. Their tracks differ by 2.4 um in height, so the outp
# jog is 2.4 um longer.
for name, channel, target, track_y in (("XRL2P", CHANNEL[3], 180.4, 14.0), ("XRL2N", CHANNEL[2], 182.0, 11.6)):
    x, y = head(name, "lower")
    stack("Metal1", "Metal3", x, y)
    stack("Metal2", "Metal3", x, channel)
    vertical("Metal3", x, channel, y)
    horizontal("Metal2", channel, x, target)
    stack("Metal2", "Metal3", target, channel)
    vertical("Metal3", target, track_y, channel)
    stack("Metal2", "Metal3", target, track_y)
    block.label("outp" if name == "XRL2P" else "outn", "Metal3", x - 0.2, channel + 0.3, x + 0.2, y - 0.3)

# GATE2P, GATE2N, MIRROR2
x, y = head("XR2P", "lower")
stack("Metal1", "Metal3", x, y)
stack("Metal2", "Metal3", x, CHANNEL[1])
stack("Metal3", "Metal4", x, 41.8)
vertical("Metal3", x, CHANNEL[1], 41.8)
horizontal("Metal2", CHANNEL[1], x, 186.0)
stack("Metal2", "Metal3", 186.0, CHANNEL[1])
stack("Metal1", "Metal3", 186.0, GATE_Y)
vertical("Metal3", 186.0, GATE_Y, CHANNEL[1])
horizontal("Metal4", 41.8, x, X_RIGHT + 15.0)

x, y = head("XR2N", "lower")
stack("Metal1", "Metal3", x, y)
stack("Metal1", "Metal3", x, GATE2N_Y)
stack("Metal3", "Metal4", x, 40.4)
vertical("Metal3", x, GATE2N_Y, 40.4)
horizontal("Metal4", 40.4, x, X_RIGHT + 9.0)

for x_tab, y_tab, plate in ((X_RIGHT + 9.0, 40.4, c2n), (X_RIGHT + 15.0, 41.8, c2p)):
    top = plate.boxes("TopMetal1")[0]
    inner = top[3] - 1.0 if plate is c2n else top[1] + 1.0
    block.rect("TopMetal1", x_tab - 1.0, min(inner, y_tab - 0.82), x_tab + 1.0, max(inner, y_tab + 0.82))
    island(x_tab, y_tab, "Metal4")

x, y = head("XRB2", "lower")
stack("Metal1", "Metal3", x, y)
stack("Metal2", "Metal3", x, CHANNEL[0])
vertical("Metal3", x, CHANNEL[0], y)
horizontal("Metal2", CHANNEL[0], x, 188.0)
stack("Metal2", "Metal3", 188.0, CHANNEL[0])
stack("Metal1", "Metal3", 188.0, MIRROR_Y)
vertical("Metal3", 188.0, MIRROR_Y, CHANNEL[0])

# BIAS1
heads_joined("XRA1a", "XRB1", "upper")
x, y = head("XRA1a", "upper")
stack("Metal1", "Metal3", x, y)
stack("Metal1", "Metal3", x, BIAS1_Y)
vertical("Metal3", x, BIAS1_Y, y)
stack("Metal2", "Metal3", x, 55.0)
horizontal("Metal2", 55.0, X_LANE, x)
island(X_LANE, 55.0, "Metal2")
block.rect("TopMetal1", cb1[0].boxes("TopMetal1")[0][2] - 1.0, 54.0, X_LANE + 0.82, 56.0)
xb, yb = head("XRB1", "upper")
xi, yi = head("XRIN", "upper")
stack("Metal1", "Metal2", xb, yb)
stack("Metal2", "Metal3", xi, yb)
horizontal("Metal2", yb, xb, xi)
stack("Metal1", "Metal3", xi, yi)
vertical("Metal3", xi, yb, yi)

# BIAS2
heads_joined("XR2P", "XR2N", "upper")
heads_joined("XRB2", "XRA2a", "upper")
x, y = head("XR2N", "upper")
stack("Metal1", "Metal2", x, y)
horizontal("Metal2", y, x, 175.75)
stack("Metal2", "Metal3", 175.75, y)
yb = head("XRB2", "upper")[1]
stack("Metal1", "Metal3", 175.75, yb)
stack("Metal3", "Metal4", 175.75, 75.0)
vertical("Metal3", 175.75, y, 75.0)
horizontal("Metal4", 75.0, X_LANE, 175.75)
island(X_LANE, 75.0, "Metal4")
block.rect("TopMetal1", cb2.boxes("TopMetal1")[0][2] - 1.0, 74.0, X_LANE + 0.82, 76.0)

# VREG
for name in ("XRA1b", "XRL1N", "XRL2P", "XRL2N", "XRL1P", "XRA2b"):
    x, y = head(name, "upper")
    stack("Metal1", "Metal3", x, y)
    stack("Metal2", "Metal3", x, 66.0)
    vertical("Metal3", x, y, 66.0)
horizontal("Metal2", 66.0, head("XRA1b", "upper")[0], head("XRA2b", "upper")[0], width=0.6)

# PORTS
block.rect("Metal5", 86.0, 47.5, 88.0, 50.0)
block.label("in", "Metal5", 86.0, 48.2, 88.0, 50.0)
block.label("vreg", "Metal2", 166.0, 65.7, 168.0, 66.3)
block.label("vss", "Metal1", 150.0, RAIL0[0], 152.0, RAIL0[1])

block.write(out)
