"""hv CMOS gates for the leaf generators."""

WN, WP, L = 0.6, 1.2, 0.45


def inv(s, name, a, y):
    s.mos("p", f"M{name}P", y, a, "vdd", "vdd", WP, L)
    s.mos("n", f"M{name}N", y, a, "vss", "vss", WN, L)


STACK_FF = 10  # on each node between two series devices; see stack_cap
LATCH_FF = 20  # on each latch output, so that a latch flips in about a nanosecond rather than a few ps


def stack_cap(s, name, node):
    s.cap(f"C{name}", node, "vss", STACK_FF,
          note="holds the node between the series devices, which alone jumps rail to rail in a few ps" if name.endswith("1") else None)


def latch_cap(s, name, node, note=None):
    s.cap(f"C{name}", node, "vss", LATCH_FF, note=note)


def nor2(s, name, a, b, y, wn=WN, wp=2 * WP):
    s.mos("p", f"M{name}PA", f"{name.lower()}_m", a, "vdd", "vdd", wp, L)
    s.mos("p", f"M{name}PB", y, b, f"{name.lower()}_m", "vdd", wp, L)
    s.mos("n", f"M{name}NA", y, a, "vss", "vss", wn, L)
    s.mos("n", f"M{name}NB", y, b, "vss", "vss", wn, L)
    stack_cap(s, f"{name}M", f"{name.lower()}_m")


def nand2(s, name, a, b, y):
    s.mos("p", f"M{name}PA", y, a, "vdd", "vdd", WP, L)
    s.mos("p", f"M{name}PB", y, b, "vdd", "vdd", WP, L)
    s.mos("n", f"M{name}NA", y, a, f"{name.lower()}_m", "vss", 2 * WN, L)
    s.mos("n", f"M{name}NB", f"{name.lower()}_m", b, "vss", "vss", 2 * WN, L)
    stack_cap(s, f"{name}M", f"{name.lower()}_m")


def tg(s, name, a, b, on, off, wn=1.0, wp=2.0, note=None):
    s.mos("n", f"M{name}N", a, on, b, "vss", wn, L, note=note)
    s.mos("p", f"M{name}P", b, off, a, "vdd", wp, L)


def sw(s, name, a, b, gate, w=1.0, note=None):
    s.mos("n", f"M{name}", a, gate, b, "vss", w, L, note=note)


def phase_logic(s):
    """az: phi_fb rise to phi_sns fall. tr: phi_tr rise to phi_fb rise. snsd/snsdb: phi_sns delayed."""
    s.text("sense latch: x is set in phi_sns and cleared in phi_fb")
    nor2(s, "X1", "phi_fb", "xb", "x")
    nor2(s, "X2", "phi_sns", "x", "xb")
    latch_cap(s, "LX", "x", note="slows the flip, which the loop transient's Newton steps could not follow")
    latch_cap(s, "LXB", "xb")
    s.text("auto-zero ends at the fall of phi_sns, before the delayed sampling switches open")
    inv(s, "D1", "phi_sns", "snsb")
    s.mos("p", "MD2P", "sd2", "snsb", "vdd", "vdd", 0.3, 2, note="slow pair delays the sampling switches")
    s.mos("n", "MD2N", "sd2", "snsb", "vss", "vss", 0.3, 2)
    s.mos("p", "MD3P", "snsdb", "sd2", "vdd", "vdd", 0.3, 2)
    s.mos("n", "MD3N", "snsdb", "sd2", "vss", "vss", 0.3, 2)
    inv(s, "D4", "snsdb", "snsd")
    s.mos("p", "MAZPA", "az_m", "x", "vdd", "vdd", WP, L, note="az = not (x and snsb or tr), so tr alone fixes a static transfer state")
    s.mos("p", "MAZPB", "az_m", "snsb", "vdd", "vdd", WP, L)
    s.mos("p", "MAZPC", "az", "tr", "az_m", "vdd", WP, L)
    s.mos("n", "MAZNA", "az", "x", "az_n", "vss", 2 * WN, L)
    s.mos("n", "MAZNB", "az_n", "snsb", "vss", "vss", 2 * WN, L)
    s.mos("n", "MAZNC", "az", "tr", "vss", "vss", WN, L)
    stack_cap(s, "AZM1", "az_m")
    stack_cap(s, "AZN", "az_n")
    s.text("transfer latch: set by phi_tr, cleared by phi_fb")
    nor2(s, "T1", "phi_fb", "trb", "tr", wn=1.0, wp=3.0)
    nor2(s, "T2", "phi_tr", "tr", "trb", wn=1.0, wp=3.0)
    latch_cap(s, "LTR", "tr")
    latch_cap(s, "LTRB", "trb")
