# Charge amplifier core from the SG13_dev PCells: $PYTHON_EXE layout/ca_core.py OUT.gds
import os
import sys

KLAYOUT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal4.text": (50, 25),
}
PORTS = ["sump", "sumn", "outp", "outn", "tapp", "tapn", "vcm", "ib", "phi_fb", "phi_rst", "vdd", "vss"]
TWINS = [("sumn", "sump"), ("inp", "inm"), ("outn", "outp"), ("tapn", "tapp"), ("foldn", "foldp"),
         ("botn", "botp"), ("csan", "csap"), ("csbn", "csbp")]
TWIN = {**dict(TWINS), **{p: n for n, p in TWINS}}

TRACK_PITCH = 0.8
WIRE = 0.3
VIA = 0.19
DEVICE_GAP = 0.8
RING_GAP = 1.0
REGION_GAP = 1.2
CAP_GAP = 4.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ca_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


# Mirror about x = 0
# Everything left of the axis is drawn twice, once as is and once mirrored, and the mirror image carries the twin
# nets (the p half). Shapes that straddle the axis are drawn from their left end to x = 0 and join their image.

def rect(name, x1, y1, x2, y2, mirror=True):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    if mirror:
        top.shapes(layer[name]).insert(box.transformed(pya.DTrans.M90))


def square(name, x, y, size, mirror=True):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirror)


def place(kind, x, y, mirror=True, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", dict(params))
    index = pcells[key].cell_index()
    top.insert(pya.DCellInstArray(index, pya.DTrans(snap(x), snap(y))))
    if mirror:
        top.insert(pya.DCellInstArray(index, pya.DTrans(pya.DTrans.M90, -snap(x), snap(y))))


# Device rows, left half
# An entry is (name, kind, w, l, drain, gate, source), listed from the outer edge to the axis, and each finger is
# a single-finger instance of its own. A pair with fingers on both sides takes an order that the mirror turns
# into its twin's (ABBA BAAB), so it stays common-centroid. A shared device is split into two half-width
# fingers, one on each side.

def fingers(name, kind, count, w, l, drain, gate, source):
    return [(name, kind, w, l, drain, gate, source)] * count


def interleave(pattern, **groups):
    queues = {key: list(value) for key, value in groups.items()}
    return [queues[key].pop(0) for key in pattern]


def dummy(kind, w, l, rail):
    return ("dummy", kind, w, l, rail, rail, rail)


def half(name, kind, w, l, drain, gate, source):
    return (name, kind, w / 2, l, drain, gate, source)


PAIR_A = fingers("M1", "nmosHV", 8, 10, 0.8, "foldn", "inp", "tail")
PAIR_B = fingers("M2", "nmosHV", 8, 10, 0.8, "foldp", "inm", "tail")
input_pair = [dummy("nmosHV", 10, 0.8, "vss")] + interleave("ABBABAAB" * 2, A=PAIR_A, B=PAIR_B)

tail_and_bias = (fingers("M0", "nmosHV", 9, 4, 2, "tail", "vbn", "vss")
                 + [half("MB5", "nmosHV", 1, 7, "vbnc", "vbnc", "vss"),
                    half("MB6", "nmosHV", 2, 2, "vbpc", "vbn", "vss"),
                    half("MB3", "nmosHV", 4, 2, "vbn", "vbn", "vss")])

CASCODE = fingers("M7", "nmosHV", 2, 5, 1, "outn", "vbnc", "botn")
SINK_A = fingers("M9", "nmosHV", 2, 4, 2, "botn", "vcmfb", "vss")
SINK_B = fingers("M10", "nmosHV", 2, 4, 2, "botp", "vcmfb", "vss")
cascodes_and_switches = (CASCODE
                         + interleave("ABBA", A=SINK_A, B=SINK_B)
                         + [("MS8", "nmosHV", 1, 0.45, "vbn", "phi_fb", "csbn"),
                            ("MS7", "nmosHV", 1, 0.45, "vcmfb", "phi_rst", "csbn"),
                            ("MS6", "nmosHV", 1, 0.45, "vcm", "phi_fb", "csan"),
                            ("MS5", "nmosHV", 1, 0.45, "tapn", "phi_rst", "csan"),
                            ("MR3", "nmosHV", 4, 0.45, "inp", "phi_rst", "tapn"),
                            half("MI1", "nmosHV", 2, 0.45, "rstb", "phi_rst", "vss")])

FOLD_A = fingers("M3", "pmosHV", 7, 8, 2, "foldn", "ib", "vdd")
FOLD_B = fingers("M4", "pmosHV", 6, 8, 2, "foldp", "ib", "vdd")
folding_sources = ([half("MB1", "pmosHV", 8, 2, "ib", "ib", "vdd"),
                    half("MB2", "pmosHV", 8, 2, "vbn", "ib", "vdd"),
                    half("MB4", "pmosHV", 4, 2, "vbnc", "ib", "vdd"),
                    half("MB7", "pmosHV", 1, 2.2, "vbpc", "vbpc", "vdd")]
                   + interleave("ABABABABABABA", A=FOLD_A, B=FOLD_B))

pmos_cascodes = (fingers("M5", "pmosHV", 4, 5, 0.5, "outn", "vbpc", "foldn")
                 + [("MR4", "pmosHV", 8, 0.45, "inp", "rstb", "tapn"),
                    half("MI2", "pmosHV", 4, 0.45, "rstb", "phi_rst", "vdd")])

MOS_ROWS = [input_pair, tail_and_bias, cascodes_and_switches, folding_sources, pmos_cascodes]

# Capacitor rows, left half: (name, side, top plate, bottom plate), the top plate first as in the schematic
CAP_ROWS = [
    [("C4", 11.49, "vcmfb", "tapn"), ("C6", 11.49, "csbn", "csan")],
    [("C2", 36.46, "inp", "sumn")],
]

# Wiring
# Every terminal rises straight up or down (x, y, net, layer) to its net's Metal3 track in the channel beside
# its row. Each track runs out to the Metal4 trunk of its net at the left edge. A shared net's track runs on to
# the axis and joins its image, and so do the trunks of the two sides.
tracks = []


def channel(risers, upward, edge):
    nets = sorted({net for _, _, net, _ in risers}, key=lambda net: min(x for x, _, n, _ in risers if n == net))
    step = TRACK_PITCH if upward else -TRACK_PITCH
    start = edge + (REGION_GAP + TRACK_PITCH / 2) * (1 if upward else -1)
    height = {net: start + index * step for index, net in enumerate(nets)}
    for x, y, net, riser in risers:
        track = height[net]
        far = track + (WIRE / 2 if upward else -WIRE / 2)
        width = 0.4 if riser == "Metal5" else WIRE
        rect(riser, x - width / 2, y, x + width / 2, far)
        if riser == "Metal2":
            square("Via2", x, track, VIA)
        else:
            square("Via4", x, track, VIA)
            square("Metal4", x, track, 0.4)
            square("Via3", x, track, VIA)
    for net in nets:
        inner = 0.0 if net not in TWIN else max(x for x, _, n, _ in risers if n == net)
        tracks.append((net, height[net], inner))
    return edge + (REGION_GAP + len(nets) * TRACK_PITCH) * (1 if upward else -1)


def draw_mos_row(devices, bottom):
    pmos = devices[0][1] == "pmosHV"
    gate_nets = {device[5] for device in devices}
    tallest = max(device[2] for device in devices)

    # fingers above the gate channel, ring and gate contacts
    ring = 1.0 if pmos else 0.78  # an ntap1 narrower than 1 um fails NBL.a
    gate_channel = REGION_GAP + len(gate_nets) * TRACK_PITCH
    y0 = bottom + gate_channel + ring + RING_GAP + 0.67
    span = sum(device[3] + 0.68 for device in devices) + (len(devices) - 1) * DEVICE_GAP
    x = -DEVICE_GAP / 2 - span
    up, down = [], []
    for _, kind, w, l, drain, gate, source in devices:
        place(kind, x, y0, w=f"{w}u", l=f"{l}u", ng="1")
        active = l + 0.68
        for strip, net in ((x + 0.15, drain), (x + active - 0.15, source)):
            rect("Metal1", strip - 0.15, y0 + w - 0.2, strip + 0.15, y0 + w + 0.5)
            square("Via1", strip, y0 + w + 0.3, VIA)
            up.append((strip, y0 + w + 0.3 - WIRE / 2, net, "Metal2"))
        gate_x = x + 0.34 + l / 2
        rect("GatPoly", x + 0.34, y0 - 0.67, x + 0.34 + l, y0 - 0.18)
        square("Cont", gate_x, y0 - 0.52, 0.16)
        square("Metal1", gate_x, y0 - 0.52, 0.3)
        square("Via1", gate_x, y0 - 0.52, VIA)
        down.append((gate_x, y0 - 0.52 + WIRE / 2, gate, "Metal2"))
        x += active + DEVICE_GAP
    left = snap(-DEVICE_GAP / 2 - span - RING_GAP - ring)
    top_edge = y0 + tallest + 0.5 + RING_GAP + ring
    ring_bottom = y0 - 0.67 - RING_GAP - ring

    # guard ring, bulk to its rail
    # The bars that cross the axis are single PCells centred on it, so they are placed once.
    rail = "vdd" if pmos else "vss"
    tap = "ntap1" if pmos else "ptap1"
    inner_height = top_edge - ring_bottom - 2 * ring
    for bar_y in (ring_bottom, top_edge - ring):
        place(tap, left, bar_y, mirror=False, w=f"{-2 * left:.3f}u", l=f"{ring}u")
    place(tap, left, ring_bottom + ring, w=f"{ring}u", l=f"{snap(inner_height):.3f}u")

    # one Metal1 loop over the bars, because the PCells' own Metal1 leaves notches at the corners
    rect("Metal1", left + 0.1, ring_bottom + 0.1, 0, ring_bottom + ring - 0.1)
    rect("Metal1", left + 0.1, top_edge - ring + 0.1, 0, top_edge - 0.1)
    rect("Metal1", left + 0.1, ring_bottom + 0.1, left + ring - 0.1, top_edge - 0.1)

    square("Via1", left + 0.5, top_edge - ring / 2, VIA)
    up.append((left + 0.5, top_edge - ring / 2 - WIRE / 2, rail, "Metal2"))
    if pmos:
        rect("pSD", left + ring + RING_GAP - 0.4, y0 - 1.07, 0, y0 + tallest + 0.9)
        rect("NWell", left - 0.8, ring_bottom - 0.8, 0, top_edge + 0.8)

    channel(down, False, ring_bottom)
    return channel(up, True, top_edge), left


def draw_cap_row(caps, bottom):
    risers = []
    channel_nets = len({net for cap in caps for net in cap[2:]})
    y0 = bottom + REGION_GAP + channel_nets * TRACK_PITCH + 3.0
    x = -CAP_GAP / 2 - sum(cap[1] + 1.2 for cap in caps) - (len(caps) - 1) * CAP_GAP + 0.6
    left = x - 0.6
    for _, side, top_plate, bottom_plate in caps:
        place("cmim", x, y0, w=f"{side}u", l=f"{side}u")

        # top plate comes down on TopMetal1 to a Metal5 landing clear of the bottom plate
        top_x = x + snap(side * 0.25)
        rect("TopMetal1", top_x - 1.0, y0 - 2.3, top_x + 1.0, y0 + 1.2)
        rect("Metal5", top_x - 0.6, y0 - 2.2, top_x + 0.6, y0 - 1.0)
        square("TopVia1", top_x, y0 - 1.6, 0.42)
        risers.append((top_x, y0 - 1.6, top_plate, "Metal5"))
        bottom_x = x + snap(side * 0.75)
        risers.append((bottom_x, y0 - 0.6, bottom_plate, "Metal5"))
        x += side + 1.2 + CAP_GAP
    channel(risers, False, y0 - 2.2)
    return y0 + max(cap[1] for cap in caps) + 0.6, left


# Rows, bottom to top
y = 0.0
edge = 0.0
for devices in MOS_ROWS:
    y, left = draw_mos_row(devices, y)
    edge = min(edge, left)
mos_top = y
for caps in CAP_ROWS:
    y, left = draw_cap_row(caps, y)
    edge = min(edge, left)
rect("ThickGateOx", edge - 1.0, -1.0, 0, mos_top)

# Trunks, one a net on each side
# The inp and inm trunks are kept innermost, between those of vdd and vss. Beside the rstb trunk each floating
# CDS node took 11 fF from the reset edge, a common-mode step of about 18 mV.
SHIELDED = ["vdd", "inp", "inm", "vss"]
left_nets = SHIELDED + sorted({net for net, _, _ in tracks} - set(SHIELDED), key=lambda net: (net not in PORTS, net))
trunk_x = {net: edge - 3.0 - index * TRACK_PITCH for index, net in enumerate(left_nets)}

# Crossovers below the input pair
# A twin pair with fingers on both sides reaches both trunks of each net, and the two nets must cross once
# somewhere. The crossing is a Metal3 step for one net under a Metal4 bridge for the other. It is kept under
# the input pair, away from every clock, because it is the only place where the halves differ.
crossed = [(n, p) for n, p in TWINS if n in trunk_x and p in trunk_x]
for index, (n, p) in enumerate(crossed):
    high = -REGION_GAP - index * 4 * TRACK_PITCH
    middle, low = high - TRACK_PITCH, high - 2 * TRACK_PITCH
    step = 1.0
    n_out, p_out = trunk_x[n], trunk_x[p]
    for x1, y1, x2, y2 in ((n_out, low, -step, low), (-step, low, -step, middle), (-step, middle, step, middle),
                           (step, middle, step, high), (step, high, -p_out, high),
                           (p_out, high, 0, high), (0, low, -n_out, low)):
        rect("Metal3", x1 - WIRE / 2, y1 - WIRE / 2, x2 + WIRE / 2, y2 + WIRE / 2, mirror=False)
    rect("Metal4", -WIRE / 2, low - WIRE / 2, WIRE / 2, high + WIRE / 2, mirror=False)
    for x, height in ((n_out, low), (-p_out, high), (p_out, high), (0, high), (0, low), (-n_out, low)):
        square("Via3", x, height, VIA, mirror=False)
    tracks += [(n, low, None), (p, high, None)]

# Tracks out to the trunks, ports labelled on the trunk tops
for net in left_nets:
    x = trunk_x[net]
    heights = [height for name, height, _ in tracks if name == net]
    for name, height, inner in tracks:
        if name == net and inner is not None:
            rect("Metal3", x - WIRE / 2, height - WIRE / 2, inner + WIRE / 2, height + WIRE / 2)
            square("Via3", x, height, VIA)
    rect("Metal4", x - WIRE / 2, min(heights) - 0.4, x + WIRE / 2, max(heights) + 0.4)
for net in PORTS:
    x = trunk_x[net] if net in trunk_x else -trunk_x[TWIN[net]]
    label_net = net if net in trunk_x else TWIN[net]
    height = max(height for name, height, _ in tracks if name == label_net)
    top.shapes(layer["Metal4.text"]).insert(pya.DText(net, pya.DTrans(x, height)))

layout.write(sys.argv[1])
