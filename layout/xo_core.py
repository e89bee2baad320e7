import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Block, main_args  # noqa: E402

UNIT = 70.71          # C1 and C2 unit, 7.5 pF
UNIT_PITCH = 73.5
ROW_GAP = 8.0         # MIM to MIM between the C2 and C1 rows
RES_PITCH = 1.5
RDN_SEGMENTS = 25     # 25 x 50 um
RF_SEGMENTS = 8       # 8 x 48 um
SHIELD_WIDTH = 9.0
SHIELD_PITCH = 10.0
SHIELD_STRIPS = 29    # 289 um, under the whole C1 row


def chain(block, key, x0, y0, count, step, first_join_top):
    """Series rppd segments in columns, joined head to head in Metal1; returns the two free heads."""
    heads = [bottom_top(block.place(key, x0 + step * i, y0)) for i in range(count)]
    top = first_join_top
    for i in range(count - 1):
        a, b = heads[i][top], heads[i + 1][top]
        block.rect("Metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
        top = not top
    return heads[0][not first_join_top], heads[-1][top]


def bottom_top(placed):
    heads = sorted(placed.boxes("Metal1"), key=lambda b: b[1])
    return heads[0], heads[-1]


def taps(block, x0, y, count, pitch=1.5):
    for i in range(count):
        block.place("tap", x0 + i * pitch, y)
    block.rect("Metal1", x0 + 0.14, y + 0.14, x0 + (count - 1) * pitch + 0.64, y + 0.64)


def main(path):
    block = Block("xo_core", os.path.join(os.path.dirname(path), "xo_core_cells"))

    # DEVICES
    block.device("q1", "npn13G2", Nx=4)
    block.device("qdet", "npn13G2", Nx=2)
    block.device("qbias", "npn13G2", Nx=1)
    block.device("cunit", "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    block.device("cref", "cmim", w="57.7u", l="57.7u")
    block.device("cf", "cmim", w="44.7u", l="44.7u")
    block.device("cc", "cmim", w="12.9u", l="12.9u")
    block.device("msink", "nmos", w="120u", l="0.5u", ng=12)
    block.device("mref", "nmos", w="3.75u", l="0.5u", ng=1)
    block.device("rb", "rppd", w="0.5u", l="57.7u")
    block.device("rref", "rppd", w="1u", l="52.7u")
    block.device("rdet", "rppd", w="0.5u", l="24.05u")
    block.device("rbias", "rppd", w="0.5u", l="20.8u")
    block.device("rdn", "rppd", w="0.5u", l="50u")
    block.device("rf", "rppd", w="0.5u", l="48u")
    block.device("tap", "ptap1", w="0.78u", l="0.78u")
    block.make_devices()

    # C1 AND C2 ARRAY
    # C2 units form the lower row, C1 units the upper row, with the emitter bus in the gap.
    # C2 has its bottom plate on vss, where the plate's substrate capacitance does nothing.
    # C1 has its bottom plate on emit, which the sink and the transistor drive at low impedance,
    # and keeps the smaller top-plate parasitic on the base, the node that pulls the crystal.
    c1_y = UNIT + ROW_GAP
    for i in range(4):
        block.place("cunit", i * UNIT_PITCH, 0)
        block.place("cunit", i * UNIT_PITCH, c1_y)
    array_right = 3 * UNIT_PITCH + UNIT
    for i in range(3):
        x0 = i * UNIT_PITCH + UNIT
        x1 = (i + 1) * UNIT_PITCH
        block.rect("Metal5", x0, 10, x1, UNIT - 10)
        block.rect("TopMetal1", x0 - 0.5, c1_y + UNIT / 2 - 5, x1 + 0.5, c1_y + UNIT / 2 + 5)

    # emitter bus
    # The TopMetal1 half is kept low in the gap, 4 um from the C1 top plates, to limit xtal to emit coupling.
    block.rect("Metal5", -3.0, UNIT + 2.2, array_right + 0.6, c1_y)
    block.rect("TopMetal1", 0, UNIT - 1.0, array_right, UNIT + 4.1)
    for i in range(4):
        x = i * UNIT_PITCH
        block.via("Metal5", "TopMetal1", x + 8, UNIT + 2.3, x + UNIT - 8, UNIT + 3.8)

    # SHIELD UNDER C1
    # The C1 bottom plates carry the emitter. Metal1 strips on vss under them hold the plates'
    # stray capacitance to vss rather than to the resistive substrate, which would add loss and
    # substrate noise at the emitter. The strips stay under 10 um wide, clear of the wide-metal rule.
    shield_top = c1_y + UNIT + 0.2
    for i in range(SHIELD_STRIPS):
        x = i * SHIELD_PITCH
        block.rect("Metal1", x, c1_y - 0.2, x + SHIELD_WIDTH, shield_top)
    block.rect("Metal1", 0, c1_y - 0.2, (SHIELD_STRIPS - 1) * SHIELD_PITCH + SHIELD_WIDTH, c1_y + 1.3)

    # CORE TRANSISTOR
    q1 = block.place("q1", -6.0, 75.0, rotation=180)
    q1_pins = sorted(q1.boxes("Metal1.pin"), key=lambda b: b[1])
    q1_collector, q1_base = q1_pins[0], q1_pins[-1]
    q1_emitter = q1.boxes("Metal2.pin")[0]

    # emitter to the bus, beside the sink
    block.rect("Metal2", q1_emitter[2] - 0.5, q1_emitter[1] + 0.1, -1.0, q1_emitter[3] - 0.1)
    block.via("Metal2", "Metal5", -3.0, 72.9, -1.0, 76.9)

    # base to C1 over its own stack, on the side away from the emitter bus
    xtal_stack = block.via("Metal1", "TopMetal1", -6.4, 82.0, -2.6, 86.0)
    block.rect("Metal1", q1_base[2] - 0.8, q1_base[1], q1_base[2], 82.5)
    block.rect("TopMetal1", xtal_stack[0], xtal_stack[1], 2.0, xtal_stack[3])
    block.label("xtal", "TopMetal1", 10, c1_y + 30, 20, c1_y + 40)

    # base resistor above the stack
    rb = block.place("rb", -4.8, 90.0)
    rb_bottom, rb_top = bottom_top(rb)
    block.rect("Metal1", rb_bottom[0], 85.5, rb_bottom[2], rb_bottom[3])

    # coupling capacitor, top plate on gdet
    # The bottom plate goes on xtal, which C1 already loads heavily, so that its substrate
    # capacitance does not divide down the swing that reaches gdet.
    block.place("cc", -23.5, 87.0)
    block.rect("Metal5", -10.6, 84.0, xtal_stack[0] + 0.2, 87.0)
    gdet_stack = block.via("Metal1", "TopMetal1", -29.0, 93.3, -27.3, 95.0)
    block.rect("TopMetal1", gdet_stack[0], gdet_stack[1], -21.0, gdet_stack[3])

    # DETECTOR AND REPLICA
    qdet = block.place("qdet", -38.0, 93.0, rotation=180)
    qbias = block.place("qbias", -48.0, 93.0, rotation=180)
    qdet_pins = sorted(qdet.boxes("Metal1.pin"), key=lambda b: b[1])
    qbias_pins = sorted(qbias.boxes("Metal1.pin"), key=lambda b: b[1])
    qdet_collector, qdet_base = qdet_pins[0], qdet_pins[-1]
    qbias_collector, qbias_base = qbias_pins[0], qbias_pins[-1]
    qdet_emitter = qdet.boxes("Metal2.pin")[0]
    qbias_emitter = qbias.boxes("Metal2.pin")[0]

    # replica diode
    tie_x = qbias_base[0]
    block.rect("Metal1", tie_x - 0.5, qbias_collector[1], tie_x + 0.12, qbias_base[3])

    # detector network in one bank of columns above the pair
    # XRDET is folded into two series columns so that both of its ends land next to the pair.
    bank_y = 100.0
    rdn_x = -37.6
    rdn_gdet, rdn_vss = chain(block, "rdn", rdn_x, bank_y, RDN_SEGMENTS, -RES_PITCH, True)
    rdet_gdet, rdet_gbias = chain(block, "rdet", rdn_x + RES_PITCH, bank_y, 2, RES_PITCH, True)
    rbias = block.place("rbias", rdn_x + 3 * RES_PITCH, bank_y)
    rbias_gbias, rbias_vreg = bottom_top(rbias)
    block.rect("Metal1", rdn_gdet[0], rdn_gdet[1], rdet_gdet[2], rdn_gdet[3])
    block.rect("Metal1", rdet_gbias[0], rdet_gbias[1], rbias_gbias[2], rbias_gbias[3])

    # gdet: stack, detector base, resistors
    block.rect("Metal1", rdn_gdet[0], qdet_base[1], rdn_gdet[2], rdn_gdet[3])
    block.rect("Metal1", rdn_gdet[0], qdet_base[1], gdet_stack[0] + 0.5, qdet_base[3])

    # gbias over Metal2 to the replica, down onto its base
    gbias_via = block.via("Metal1", "Metal2", rbias_gbias[0] - 1.0, rbias_gbias[1], rbias_gbias[0], rbias_gbias[3])
    stub_x = qbias_base[0] + 0.4
    block.rect("Metal1", stub_x, qbias_base[1], stub_x + 0.6, 97.4)
    block.via("Metal1", "Metal2", stub_x, 96.8, stub_x + 0.6, 97.4)
    block.wire("Metal2", [(gbias_via[0] + 0.2, 99.7), (gbias_via[0] + 0.2, 98.0), (stub_x + 0.3, 98.0),
                          (stub_x + 0.3, 97.1)], 0.4)

    # EMITTER SINK AND REFERENCE
    sink_x, sink_y = -16.5, 58.0
    msink = block.place("msink", sink_x, sink_y)
    mref = block.place("mref", -20.0, sink_y)
    stripes = sorted(msink.boxes("Metal1"))
    sources, drains = stripes[0::2], stripes[1::2]
    fingers = msink.boxes("GatPoly")
    gate_top = fingers[0][3]
    block.rect("GatPoly", fingers[0][0], gate_top - 0.05, fingers[-1][2], gate_top + 0.44)
    sink_gate = block.via("GatPoly", "Metal1", fingers[0][0], gate_top + 0.07, fingers[-1][2], gate_top + 0.37)
    for stripe in drains:
        block.via("Metal1", "Metal2", stripe[0], stripe[1] + 0.5, stripe[2], stripe[3] - 0.5)
        block.rect("Metal2", stripe[0] - 0.065, stripe[1] + 0.5, stripe[2] + 0.065, 69.9)
    block.rect("Metal2", drains[0][0] - 0.065, 69.2, -1.0, 69.9)
    block.rect("Metal2", -3.0, 69.2, -1.0, 73.0)

    # mirror reference, diode connected
    ref_source, ref_drain = sorted(mref.boxes("Metal1"))
    ref_gate = mref.boxes("GatPoly")[0]
    block.rect("GatPoly", ref_gate[0], ref_gate[3] - 0.05, ref_gate[2], ref_gate[3] + 0.52)
    ref_contact = block.via("GatPoly", "Metal1", ref_gate[0], ref_gate[3] + 0.14, ref_gate[2], ref_gate[3] + 0.44)
    block.rect("Metal1", ref_gate[0], ref_contact[1], ref_drain[2], ref_contact[3])
    block.rect("Metal1", ref_drain[0], ref_drain[3], ref_drain[2], ref_contact[3])

    # sources and taps
    bus_y = sink_y - 0.9
    for stripe in sources + [ref_source]:
        block.rect("Metal1", stripe[0], bus_y, stripe[2], stripe[1])
    block.rect("Metal1", ref_source[0], bus_y, sources[-1][2], bus_y + 0.4)
    taps(block, -20.0, 55.2, 10)
    block.rect("Metal1", -19.5, 55.6, -19.1, bus_y + 0.4)

    # REGULATOR FILTER AND REFERENCE
    rf_x, rf_y = -24.0, 18.0
    rf_gref, rf_gsink = chain(block, "rf", rf_x, rf_y, RF_SEGMENTS, -RES_PITCH, False)
    rref = block.place("rref", -22.0, 13.3)
    rref_vreg, rref_gref = bottom_top(rref)
    block.rect("Metal1", rf_gref[0], rf_gref[1], rref_gref[2], rf_gref[3])

    # gref: filter, reference resistor, mirror reference
    block.rect("Metal1", rf_gref[0], ref_contact[1], rf_gref[2], rf_gref[3])
    block.rect("Metal1", rf_gref[0], ref_contact[1], ref_gate[0], ref_contact[3])

    # gsink: filter end, filter capacitor, sink gate
    gsink_y0, gsink_y1 = sink_gate[1], sink_gate[3]
    block.rect("Metal1", rf_gsink[0], rf_gsink[1], rf_gsink[2], gsink_y1)
    block.rect("Metal1", -38.5, gsink_y0, sink_gate[0], gsink_y1)
    gsink_stack = block.via("Metal1", "TopMetal1", -39.0, 67.6, -37.0, 69.6)
    block.rect("TopMetal1", -45.0, 64.0, gsink_stack[2], gsink_stack[3])

    # filter capacitor, top plate on gsink and bottom plate on vss, where the substrate capacitance only adds to it
    block.place("cf", -85.0, 22.0)

    # reference capacitor, two units, top plates on gref and bottom plates on vss as for the filter
    # A single 10 pF plate breaks the deck's limit of 5625 um2 per MIM device (MIM.g).
    block.place("cref", -150.0, 0.0)
    block.place("cref", -150.0, 62.0)
    block.rect("Metal5", -140.0, 57.0, -100.0, 63.0)
    block.rect("TopMetal1", -140.0, 55.0, -100.0, 65.0)

    # gref over Metal2 to the detector collector and the reference capacitor
    gref_stack = block.via("Metal2", "TopMetal1", -89.5, 71.0, -87.5, 73.0)
    block.rect("TopMetal1", -94.0, gref_stack[1], gref_stack[2], gref_stack[3])
    collector_x = qdet_collector[0] + 0.4
    block.via("Metal1", "Metal2", qdet_collector[0] + 0.05, qdet_collector[1], qdet_collector[0] + 0.75,
              qdet_collector[3])
    block.wire("Metal2", [(-88.5, 72.0), (rf_gref[0] + 0.23, 72.0), (rf_gref[0] + 0.23, rf_gref[1] + 0.15)], 0.4)
    block.wire("Metal2", [(collector_x, 72.0), (collector_x, qdet_collector[1] + 0.22)], 0.4)
    block.via("Metal1", "Metal2", rf_gref[0], rf_gref[1], rf_gref[2], rf_gref[3])

    # VREG
    spine = (-15.3, -14.7)
    block.rect("Metal3", spine[0], 12.5, spine[1], 153.0)
    block.rect("Metal3", -33.6, 152.0, -4.0, 153.0)
    block.rect("Metal1", rref_vreg[0], rref_vreg[1], -14.4, rref_vreg[3])
    block.via("Metal1", "Metal3", -15.6, 12.5, -14.4, 13.5)
    block.rect("Metal1", -15.6, q1_collector[1], q1_collector[0] + 0.1, q1_collector[3])
    block.via("Metal1", "Metal3", -15.6, 73.3, -14.4, 74.2)
    block.via("Metal1", "Metal3", rb_top[0], rb_top[1], rb_top[2], rb_top[1] + 0.6)
    block.rect("Metal3", rb_top[0] - 0.2, rb_top[1], rb_top[2] + 0.2, 153.0)
    block.via("Metal1", "Metal2", rbias_vreg[0], rbias_vreg[1], rbias_vreg[2], rbias_vreg[3])
    block.rect("Metal2", rbias_vreg[0] - 0.02, rbias_vreg[1], rbias_vreg[2] + 0.02, 153.0)
    block.via("Metal2", "Metal3", rbias_vreg[0] - 0.02, 152.0, rbias_vreg[2] + 0.02, 153.0)
    block.label("vreg", "Metal3", -30.0, 152.0, -20.0, 153.0)

    # VSS
    # Metal4 trunk between the lower and upper device rows, with taps at every transistor.
    block.rect("Metal4", -84.0, 79.3, -10.0, 80.7)
    block.label("vss", "Metal4", -70.0, 79.3, -60.0, 80.7)

    # taps at the core transistor
    taps(block, -14.5, 78.9, 5)
    block.via("Metal1", "Metal4", -14.36, 78.99, -7.86, 80.8)

    # shield tie at the left end of the C1 row
    block.rect("Metal4", -10.0, 79.3, 2.0, 80.7)
    block.via("Metal1", "Metal4", 0.0, 79.3, 2.0, 80.7)

    # taps at the sink, down to the C2 bottom plates
    block.via("Metal1", "Metal4", -12.0, 55.0, -10.5, 56.2)
    block.rect("Metal4", -12.0, 40.0, -10.5, 80.7)
    block.rect("Metal4", -12.0, 40.0, -1.0, 42.0)
    block.rect("Metal5", -4.5, 20.0, 0.0, 50.0)
    block.via("Metal4", "Metal5", -4.3, 25.0, -1.0, 45.0)

    # taps and emitters of the detector pair
    taps(block, -51.5, 87.6, 11)
    block.via("Metal1", "Metal4", -38.6, 87.6, -37.2, 88.4)
    block.rect("Metal4", -38.6, 79.3, -37.2, 88.4)
    block.rect("Metal2", -38.6, 87.6, -37.3, qdet_emitter[1] + 0.3)
    block.rect("Metal2", qbias_emitter[2] - 0.1, 92.5, qdet_emitter[0] + 0.1, 93.5)

    # far end of the divider
    block.rect("Metal1", -76.0, rdn_vss[1], rdn_vss[2], rdn_vss[3])
    block.via("Metal1", "Metal4", -76.0, rdn_vss[1], -74.0, 151.8)
    block.rect("Metal4", -76.0, 79.3, -74.0, 151.8)

    # bottom plates of the filter and reference capacitors
    block.rect("Metal5", -92.5, 17.0, -40.0, 22.0)
    block.via("Metal4", "Metal5", -88.0, 17.5, -80.0, 21.0)
    block.rect("Metal4", -84.0, 17.5, -82.0, 80.7)

    block.write(path)


if __name__ == "__main__":
    main(main_args())
