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

TRACK_PITCH = 0.8
WIRE = 0.3
VIA = 0.19
DEVICE_GAP = 0.8
RING_GAP = 1.0
REGION_GAP = 1.2

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ca_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", dict(params))
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(snap(x), snap(y))))


# Device rows
# Each finger is a single-finger instance of its own. Matched pairs can then be interleaved in any order, and
# Magic reports one device a finger anyway. An entry is (name, kind, w, l, drain, gate, source).

def fingers(name, kind, count, w, l, drain, gate, source):
    return [(name, kind, w, l, drain, gate, source)] * count


def interleave(pattern, **groups):
    queues = {key: list(value) for key, value in groups.items()}
    return [queues[key].pop(0) for key in pattern]


def dummy(kind, w, l, rail):
    return ("dummy", kind, w, l, rail, rail, rail)


PAIR_A = fingers("M1", "nmosHV", 16, 10, 0.8, "foldn", "inp", "tail")
PAIR_B = fingers("M2", "nmosHV", 16, 10, 0.8, "foldp", "inm", "tail")
input_pair = ([dummy("nmosHV", 10, 0.8, "vss")]
              + interleave("ABBA" * 8, A=PAIR_A, B=PAIR_B)
              + [dummy("nmosHV", 10, 0.8, "vss")])

TAIL = fingers("M0", "nmosHV", 18, 4, 2, "tail", "vbn", "vss")
tail_and_bias = (TAIL[:9] + [("MB3", "nmosHV", 4, 2, "vbn", "vbn", "vss")] + TAIL[9:]
                 + [("MB6", "nmosHV", 2, 2, "vbpc", "vbn", "vss"),
                    ("MB5", "nmosHV", 1, 7, "vbnc", "vbnc", "vss")])

CASCODE_A = fingers("M7", "nmosHV", 2, 5, 1, "outn", "vbnc", "botn")
CASCODE_B = fingers("M8", "nmosHV", 2, 5, 1, "outp", "vbnc", "botp")
SINK_A = fingers("M9", "nmosHV", 4, 4, 2, "botn", "vcmfb", "vss")
SINK_B = fingers("M10", "nmosHV", 4, 4, 2, "botp", "vcmfb", "vss")
cascodes_and_switches = (interleave("ABBA", A=CASCODE_A, B=CASCODE_B)
                         + interleave("ABABABAB", A=SINK_A, B=SINK_B)
                         + [("MR1", "nmosHV", 4, 0.45, "inm", "phi_rst", "tapp"),
                            ("MR3", "nmosHV", 4, 0.45, "inp", "phi_rst", "tapn"),
                            ("MI1", "nmosHV", 2, 0.45, "rstb", "phi_rst", "vss"),
                            ("MS1", "nmosHV", 1, 0.45, "tapp", "phi_rst", "csap"),
                            ("MS2", "nmosHV", 1, 0.45, "vcm", "phi_fb", "csap"),
                            ("MS3", "nmosHV", 1, 0.45, "vcmfb", "phi_rst", "csbp"),
                            ("MS4", "nmosHV", 1, 0.45, "vbn", "phi_fb", "csbp"),
                            ("MS5", "nmosHV", 1, 0.45, "tapn", "phi_rst", "csan"),
                            ("MS6", "nmosHV", 1, 0.45, "vcm", "phi_fb", "csan"),
                            ("MS7", "nmosHV", 1, 0.45, "vcmfb", "phi_rst", "csbn"),
                            ("MS8", "nmosHV", 1, 0.45, "vbn", "phi_fb", "csbn")])

FOLD_A = fingers("M3", "pmosHV", 13, 8, 2, "foldn", "ib", "vdd")
FOLD_B = fingers("M4", "pmosHV", 13, 8, 2, "foldp", "ib", "vdd")
folding_sources = ([("MB1", "pmosHV", 8, 2, "ib", "ib", "vdd")]
                   + interleave("AB" * 13, A=FOLD_A, B=FOLD_B)
                   + [("MB2", "pmosHV", 8, 2, "vbn", "ib", "vdd"),
                      ("MB4", "pmosHV", 4, 2, "vbnc", "ib", "vdd"),
                      ("MB7", "pmosHV", 1, 2.2, "vbpc", "vbpc", "vdd")])

PCASCODE_A = fingers("M5", "pmosHV", 4, 5, 0.5, "outn", "vbpc", "foldn")
PCASCODE_B = fingers("M6", "pmosHV", 4, 5, 0.5, "outp", "vbpc", "foldp")
pmos_cascodes = (interleave("ABBAABBA", A=PCASCODE_A, B=PCASCODE_B)
                 + [("MR2", "pmosHV", 8, 0.45, "inm", "rstb", "tapp"),
                    ("MR4", "pmosHV", 8, 0.45, "inp", "rstb", "tapn"),
                    ("MI2", "pmosHV", 4, 0.45, "rstb", "phi_rst", "vdd")])

MOS_ROWS = [input_pair, tail_and_bias, cascodes_and_switches, folding_sources, pmos_cascodes]

# Capacitor rows: (name, side, top plate, bottom plate), the top plate first as in the schematic
CAP_ROWS = [
    [("C3", 11.49, "vcmfb", "tapp"), ("C5", 11.49, "csbp", "csap"),
     ("C6", 11.49, "csbn", "csan"), ("C4", 11.49, "vcmfb", "tapn")],
    [("C1", 36.46, "inm", "sump"), ("C2", 36.46, "inp", "sumn")],
]

# Wiring
# Every terminal rises straight up or down (x, y, net, layer) to its net's Metal3 track in the channel beside
# its row. Each track runs right to the Metal4 trunk of its net, one trunk a net.
trunk_tracks = {}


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
        left = min(x for x, _, n, _ in risers if n == net)
        trunk_tracks.setdefault(net, []).append((left, height[net]))
    return edge + (REGION_GAP + len(nets) * TRACK_PITCH) * (1 if upward else -1)


def draw_mos_row(devices, bottom):
    pmos = devices[0][1] == "pmosHV"
    gate_nets = {device[5] for device in devices}
    tallest = max(device[2] for device in devices)

    # fingers above the gate channel, ring and gate contacts
    ring = 1.0 if pmos else 0.78  # an ntap1 narrower than 1 um fails NBL.a
    gate_channel = REGION_GAP + len(gate_nets) * TRACK_PITCH
    y0 = bottom + gate_channel + ring + RING_GAP + 0.67
    x = ring + RING_GAP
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
    right = x - DEVICE_GAP + RING_GAP + ring
    top_edge = y0 + tallest + 0.5 + RING_GAP + ring
    ring_bottom = y0 - 0.67 - RING_GAP - ring

    # guard ring, bulk to its rail
    rail = "vdd" if pmos else "vss"
    tap = "ntap1" if pmos else "ptap1"
    inner_height = top_edge - ring_bottom - 2 * ring
    place(tap, 0, ring_bottom, w=f"{snap(right):.3f}u", l=f"{ring}u")
    place(tap, 0, top_edge - ring, w=f"{snap(right):.3f}u", l=f"{ring}u")
    place(tap, 0, ring_bottom + ring, w=f"{ring}u", l=f"{snap(inner_height):.3f}u")
    place(tap, right - ring, ring_bottom + ring, w=f"{ring}u", l=f"{snap(inner_height):.3f}u")

    # one Metal1 loop over the bars, because the PCells' own Metal1 leaves notches at the corners
    for x1, y1, x2, y2 in ((0, ring_bottom, right, ring_bottom + ring), (0, top_edge - ring, right, top_edge),
                           (0, ring_bottom, ring, top_edge), (right - ring, ring_bottom, right, top_edge)):
        rect("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    for corner_x in (0.5, right - 0.5):
        square("Via1", corner_x, top_edge - ring / 2, VIA)
        up.append((corner_x, top_edge - ring / 2 - WIRE / 2, rail, "Metal2"))
    if pmos:
        rect("pSD", ring + RING_GAP - 0.4, y0 - 1.07, right - ring - RING_GAP + 0.4, y0 + tallest + 0.9)
        rect("NWell", -0.8, ring_bottom - 0.8, right + 0.8, top_edge + 0.8)

    channel(down, False, ring_bottom)
    return channel(up, True, top_edge), right


def draw_cap_row(caps, bottom):
    gap = 4.0
    risers = []
    x = 0.6
    channel_nets = len({net for cap in caps for net in cap[2:]})
    y0 = bottom + REGION_GAP + channel_nets * TRACK_PITCH + 3.0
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
        x += side + 1.2 + gap
    channel(risers, False, y0 - 2.2)
    return y0 + max(cap[1] for cap in caps) + 0.6, x - gap


# Rows, bottom to top
y = 0.0
width = 0.0
for devices in MOS_ROWS:
    y, right = draw_mos_row(devices, y)
    width = max(width, right)
mos_top = y
for caps in CAP_ROWS:
    y, right = draw_cap_row(caps, y)
    width = max(width, right)
rect("ThickGateOx", -1.0, -1.0, width + 1.0, mos_top)

# Trunks, one a net, with the ports labelled on them
trunk_x = width + 3.0
for index, net in enumerate(sorted(trunk_tracks, key=lambda net: (net not in PORTS, net))):
    x = trunk_x + index * TRACK_PITCH
    heights = [height for _, height in trunk_tracks[net]]
    for left, height in trunk_tracks[net]:
        rect("Metal3", left - WIRE / 2, height - WIRE / 2, x + WIRE / 2, height + WIRE / 2)
        square("Via3", x, height, VIA)
    rect("Metal4", x - WIRE / 2, min(heights) - 0.4, x + WIRE / 2, max(heights) + 0.4)
    if net in PORTS:
        top.shapes(layer["Metal4.text"]).insert(pya.DText(net, pya.DTrans(x, max(heights))))

layout.write(sys.argv[1])
