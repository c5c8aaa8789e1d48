import sys
from pathlib import Path
from sch import Sheet
from logic import inv, nor2, tg, sw, phase_logic

HERE = Path(__file__).resolve().parents[1]

P = dict(wcl=0.5, lcl=0.45, ccomp=100)
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = float(v)

s = Sheet()
for kind, net in [("ipin", "inp"), ("ipin", "inn"), ("iopin", "sump"), ("iopin", "sumn"), ("iopin", "outp"),
                  ("iopin", "outn"), ("ipin", "ki1"), ("ipin", "ki0"), ("ipin", "p_only"), ("ipin", "vcm"),
                  ("ipin", "phi_fb"), ("ipin", "phi_sns"), ("ipin", "phi_tr"), ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, net)

phase_logic(s)

for side, own, out, sum_ in (("p", "inp", "outp", "sump"), ("n", "inn", "outn", "sumn")):
    S = side.upper()
    s.text(f"{S} side: C3 bank of 6, 6 and 12 fF, C4 of 4 pF")
    tg(s, f"S{S}", own, f"a{side}", "snsd", "snsdb", note="tracks the charge amplifier in phi_sns" if side == "p" else None)
    sw(s, f"R{S}", f"a{side}", "vcm", "tr")
    s.cap(f"C3{S}0", sum_, f"a{side}", 6, note="6 fF is about a 2 um square, above the MIM minimum" if side == "p" else None)
    s.cap(f"C3{S}1", f"t1{side}", f"a{side}", 6)
    s.cap(f"C3{S}2", f"t2{side}", f"a{side}", 12)
    sw(s, f"E{S}1", f"t1{side}", sum_, "ki0", w=0.5)
    sw(s, f"E{S}2", f"t2{side}", sum_, "ki1", w=0.5)
    s.cap(f"C4{S}", sum_, f"b{side}", 4000, note="floats in auto-zero and keeps the integral" if side == "p" else None)
    tg(s, f"T{S}", f"b{side}", out, "tr", "trb", wn=0.6, wp=0.6,
       note="small, to keep its leakage off the held C4 charge" if side == "p" else None)
    s.mos("n", f"MU{S}N", f"b{side}", "trb", f"b{side}", "vss", 0.3, 0.45,
          note="half-size dummies take back the channel charge that the switch leaves on C4" if side == "p" else None)
    s.mos("p", f"MU{S}P", f"b{side}", "tr", f"b{side}", "vdd", 0.3, 0.45)
    sw(s, f"Z{S}", sum_, out, "az", w=2.0)
    sw(s, f"C{S}", f"b{side}", sum_, "p_only", w=0.5, note="P-only mode shorts C4" if side == "p" else None)
    s.wire(f"CW{S}1", sum_, 15)
    s.wire(f"CW{S}2", f"b{side}", 15)
    s.wire(f"CW{S}3", out, 20)
    if P["ccomp"] > 0:
        s.cap(f"CL{S}", out, "vss", P["ccomp"], note="load cap keeps the margin in the near unity-gain integrate phase" if side == "p" else None)

s.text("output clamp near +-1 V differential")
s.mos("n", "MKP", "outp", "outp", "outn", "vss", P["wcl"], P["lcl"], note="diode pair clamps the differential output")
s.mos("n", "MKN", "outn", "outn", "outp", "vss", P["wcl"], P["lcl"])

s.write(str(HERE / "i_network.sch"), "inet.py")
s.symbol(str(HERE / "i_network.sym"), "i_network")
