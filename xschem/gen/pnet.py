import sys
from pathlib import Path
from sch import Sheet
from logic import inv, nor2, nand2, tg, sw, phase_logic, stack_cap, latch_cap

HERE = Path(__file__).resolve().parents[1]

C2 = 250.0
s = Sheet()
for kind, net in [("ipin", "inp"), ("ipin", "inn"), ("iopin", "sump"), ("iopin", "sumn"), ("iopin", "outp"),
                  ("iopin", "outn"), ("ipin", "kp1"), ("ipin", "kp0"), ("ipin", "vcm"), ("ipin", "phi_fb"),
                  ("ipin", "phi_rst"), ("ipin", "phi_sns"), ("ipin", "phi_tr"), ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, net)

phase_logic(s)

s.text("lead cap toggle: master written in phi_fb, slave in phi_rst")
for name, a, b in (("TM", "m", "mb"), ("TS", "q", "qb")):
    s.mos("p", f"M{name}P1", a, b, "vdd", "vdd", 0.3, 2, note="weak keeper, the write stack overrides it" if name == "TM" else None)
    s.mos("n", f"M{name}N1", a, b, "vss", "vss", 0.3, 0.45)
    s.mos("p", f"M{name}P2", b, a, "vdd", "vdd", 0.3, 2)
    s.mos("n", f"M{name}N2", b, a, "vss", "vss", 0.3, 0.45)
s.mos("n", "MTW1", "m", "phi_fb", "tw1", "vss", 1, 0.45)
s.mos("n", "MTW2", "tw1", "q", "vss", "vss", 1, 0.45)
s.mos("n", "MTW3", "mb", "phi_fb", "tw2", "vss", 1, 0.45)
s.mos("n", "MTW4", "tw2", "qb", "vss", "vss", 1, 0.45)
s.mos("n", "MTW5", "qb", "phi_rst", "tw3", "vss", 1, 0.45)
s.mos("n", "MTW6", "tw3", "m", "vss", "vss", 1, 0.45)
s.mos("n", "MTW7", "q", "phi_rst", "tw4", "vss", 1, 0.45)
s.mos("n", "MTW8", "tw4", "mb", "vss", "vss", 1, 0.45)
for node in ("m", "mb", "q", "qb"):
    latch_cap(s, f"L{node.upper()}", node, note="slows the toggle's flip to about a nanosecond" if node == "m" else None)
for k in range(1, 5):
    stack_cap(s, f"TW{k}", f"tw{k}")

s.text("gain code: sections of 1, 1, 2 and 4 units")
nor2(s, "E1", "kp1", "kp0", "e1b")
inv(s, "E1", "e1b", "e1")
nand2(s, "E3", "kp1", "kp0", "e3b")
inv(s, "E3", "e3b", "e3")

units = (1, 1, 2, 4)
enables = (None, "e1", "kp1", "e3")

for side, own, other, out, sum_ in (("p", "inp", "inn", "outp", "sump"), ("n", "inn", "inp", "outn", "sumn")):
    S = side.upper()
    s.text(f"{S} side: sampling cap 2 C1, lead caps A and B of C1 each, C2")
    tg(s, f"SM{S}", own, f"am{side}", "snsd", "snsdb", note="tracks the charge amplifier in phi_sns" if side == "p" else None)
    sw(s, f"RM{S}", f"am{side}", "vcm", "tr")
    tg(s, f"SL{S}", other, f"al{side}", "snsd", "snsdb", note="lead caps sample the other input, which inverts their sign" if side == "p" else None)
    tg(s, f"SA{S}", f"al{side}", f"aa{side}", "qb", "q")
    tg(s, f"SB{S}", f"al{side}", f"ab{side}", "q", "qb")
    sw(s, f"RA{S}1", "vcm", f"ra{side}", "tr")
    sw(s, f"RA{S}2", f"ra{side}", f"aa{side}", "q")
    sw(s, f"RB{S}1", "vcm", f"rb{side}", "tr")
    sw(s, f"RB{S}2", f"rb{side}", f"ab{side}", "qb")
    for bank, plate, unit in (("M", f"am{side}", 2 * C2 / 2), ("A", f"aa{side}", C2 / 2), ("B", f"ab{side}", C2 / 2)):
        for k, (u, en) in enumerate(zip(units, enables)):
            top = sum_ if en is None else f"t{bank.lower()}{k}{side}"
            s.cap(f"C{bank}{S}{k}", top, plate, u * unit,
                  note="C1 unit is C2/2, so Kp = 0.5 with one unit" if (side == "p" and bank == "M" and k == 0) else None)
            if en is not None:
                sw(s, f"E{bank}{S}{k}", top, sum_, en, w=2.0,
                   note="static enable on the summing node, which stays near vcm" if (side == "p" and bank == "M" and k == 1) else None)
    s.cap(f"C2{S}", sum_, f"b{side}", C2, note="C2 holds the OTA offset in auto-zero")
    sw(s, f"ZB{S}", f"b{side}", "vcm", "az", w=0.5)
    tg(s, f"TB{S}", f"b{side}", out, "tr", "trb")
    sw(s, f"ZU{S}", sum_, out, "az", w=4.0, note="wide, so the switch pole stays above the unity-gain crossover" if side == "p" else None)
    s.wire(f"CW{S}1", sum_, 20)
    s.wire(f"CW{S}2", f"am{side}", 15)
    s.wire(f"CW{S}3", f"aa{side}", 8)
    s.wire(f"CW{S}4", f"ab{side}", 8)
    s.wire(f"CW{S}5", out, 20)

s.write(str(HERE / "p_network.sch"), "pnet.py")
s.symbol(str(HERE / "p_network.sym"), "p_network")
