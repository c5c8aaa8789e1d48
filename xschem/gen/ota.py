import sys
from pathlib import Path
from sch import Sheet

HERE = Path(__file__).resolve().parents[1]

P = dict(win=8, lin=0.5, wtop=7, ltop=2, wpc=4, lpc=0.5, wnc=3, lnc=1, wsink=3, lsink=2,
         wtail=8, ltail=2, wunit=1, lunit=2, wbnc=0.4, lbnc=4, wbpc=0.5, lbpc=2, cc=100, cs=50)
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = float(v)

s = Sheet()
for kind, net in [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"), ("iopin", "cms"), ("iopin", "cmg"), ("ipin", "vcm"),
                  ("iopin", "ib"), ("ipin", "phi_fb"), ("ipin", "phi_rst"), ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, net)

# bias
s.mos("p", "MB0", "ib", "ib", "vdd", "vdd", 2 * P["wunit"], P["lunit"], note="diode for the 10 uA from the pin")
s.mos("p", "MB1", "vbn", "ib", "vdd", "vdd", P["wunit"], P["lunit"], note="5 uA into the NMOS reference")
s.mos("n", "MB2", "vbn", "vbn", "vss", "vss", P["wunit"], P["lunit"], note="reference for tail and sinks")
s.mos("p", "MB3", "vbnc", "ib", "vdd", "vdd", P["wunit"], P["lunit"])
s.mos("n", "MB4", "vbnc", "vbnc", "vss", "vss", P["wbnc"], P["lbnc"], note="weak diode sets the NMOS cascode gate")
s.mos("n", "MB5", "vbpc", "vbn", "vss", "vss", P["wunit"], P["lunit"])
s.mos("p", "MB6", "vbpc", "vbpc", "vdd", "vdd", P["wbpc"], P["lbpc"], note="weak diode sets the PMOS cascode gate")
s.cap("CB0", "vbn", "vss", 200, note="holds vbn against CMFB switch kicks")

# input pair and tail
s.mos("n", "MT", "tail", "vbn", "vss", "vss", P["wtail"], P["ltail"], note="40 uA tail")
s.mos("n", "M1", "foldn", "inp", "tail", "vss", P["win"], P["lin"], note="moderate inversion for gm, short for small gate load")
s.mos("n", "M2", "foldp", "inn", "tail", "vss", P["win"], P["lin"])

# folded branches
s.mos("p", "MP1", "foldn", "ib", "vdd", "vdd", P["wtop"], P["ltop"], note="35 uA: 20 for the pair, 15 for the branch")
s.mos("p", "MP2", "foldp", "ib", "vdd", "vdd", P["wtop"], P["ltop"])
s.mos("p", "MC1", "outn", "vbpc", "foldn", "vdd", P["wpc"], P["lpc"], note="short cascode keeps the fold pole high")
s.mos("p", "MC2", "outp", "vbpc", "foldp", "vdd", P["wpc"], P["lpc"])
s.mos("n", "MN1", "outn", "vbnc", "sinkn", "vss", P["wnc"], P["lnc"])
s.mos("n", "MN2", "outp", "vbnc", "sinkp", "vss", P["wnc"], P["lnc"])
s.mos("n", "MS1", "sinkn", "cmg", "vss", "vss", P["wsink"], P["lsink"], note="CMFB acts on the 15 uA sinks")
s.mos("n", "MS2", "sinkp", "cmg", "vss", "vss", P["wsink"], P["lsink"])

# switched-capacitor CMFB
s.cap("CC1", "outp", "cms", P["cc"], note="sense caps, several times the sink gates")
s.cap("CC2", "outn", "cms", P["cc"])
s.cap("CS1", "csp", "csb1", P["cs"], note="refresh caps, charged to vcm minus vbn in phi_rst")
s.cap("CS2", "csn", "csb2", P["cs"])
for i, (top, bot, out) in enumerate((("csp", "csb1", "outp"), ("csn", "csb2", "outn"))):
    s.mos("n", f"MW{4 * i + 1}", top, "phi_fb", out, "vss", 0.5, 0.45,
          note="outputs sit near vcm in phi_fb, so NMOS alone suffices" if i == 0 else None)
    s.mos("n", f"MW{4 * i + 2}", bot, "phi_fb", "cms", "vss", 0.5, 0.45)
    s.mos("n", f"MW{4 * i + 3}", top, "phi_rst", "vcm", "vss", 0.5, 0.45)
    s.mos("n", f"MW{4 * i + 4}", bot, "phi_rst", "vbn", "vss", 0.5, 0.45)

s.wire("CP1", "foldn", 10)
s.wire("CP2", "foldp", 10)
s.wire("CP3", "outp", 15)
s.wire("CP4", "outn", 15)
s.wire("CP5", "cms", 5)

s.write(str(HERE / "ota_fc.sch"), "ota.py")
s.symbol(str(HERE / "ota_fc.sym"), "ota_fc")
