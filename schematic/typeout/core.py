import os
import json
from sch import Sheet

HERE = os.path.dirname(os.path.abspath(__file__))
cfg = json.load(open(os.path.join(HERE, "core.json")))
s = Sheet()
for kind, net in [("iopin", "DA"), ("iopin", "DB"), ("iopin", "DC"), ("iopin", "DD"),
                  ("iopin", "VDD"), ("iopin", "VOUT"), ("iopin", "VSS")]:
    s.port(kind, -400, -400 + 40 * len(s.ports), net)

notes = cfg["notes"]
s.text(-420, -700, "sg13_lv devices take their junction areas from w and ng (as=0, pre-layout)")
s.text(-420, -670, "each stage NMOS pair sits in an isolated PWell (bulk on the stage input) inside an NWell ring on the stage output;")
s.text(-420, -640, "the isolbox element models the PWell-to-ring and ring-to-substrate junctions")
s.text(-420, -610, "cap_cmim top plate (c0) on the pumped node, Metal5 bottom plate (c1) on the phase net;")
s.text(-420, -580, "plate parasitics are added as cparasitic because the kit model has none")

def snet(k):
    return "VDD" if k == 0 else ("VOUT" if k == 5 else f"S{k}")

ctr = {"cw": 0}
def cw(x, y, net, c, note=None):
    ctr["cw"] += 1
    s.cpar(f"CW{ctr['cw']}", x, y, net, "VSS", c, note)

for k in range(1, 6):
    y0 = (k - 1) * 1400
    sin, sout = snet(k - 1), snet(k)
    a, b, ca, cb = f"A{k}", f"B{k}", f"CA{k}", f"CB{k}"
    if k % 2:
        pa, pb, pc, pd = "DA", "DB", "DC", "DD"
    else:
        pa, pb, pc, pd = "DB", "DA", "DD", "DC"
    first = k == 1
    n, p, c = cfg["mn"], cfg["mp"], cfg["mc"]
    s.nmos(f"MNA{k}", 0, y0, a, b, sin, sin, n["w"], n["l"], n["ng"], note=notes["mn"] if first else None)
    s.nmos(f"MNB{k}", 400, y0, b, a, sin, sin, n["w"], n["l"], n["ng"])
    s.pmos(f"MPA{k}", 0, y0 + 300, a, ca, sout, sout, p["w"], p["l"], p["ng"], note=notes["mp"] if first else None)
    s.pmos(f"MPB{k}", 400, y0 + 300, b, cb, sout, sout, p["w"], p["l"], p["ng"])
    s.pmos(f"MCA{k}", 0, y0 + 600, ca, a, sout, sout, c["w"], c["l"], c["ng"], note=notes["mc"] if first else None)
    s.pmos(f"MCB{k}", 400, y0 + 600, cb, b, sout, sout, c["w"], c["l"], c["ng"])
    cm, cs = cfg["cmim"], cfg["cs"]
    s.mim(f"CA{k}", 900, y0, a, pa, cm["w"], cm["l"], notes["cmim"] if first else None)
    s.mim(f"CB{k}", 1200, y0, b, pb, cm["w"], cm["l"])
    s.mim(f"CSA{k}", 900, y0 + 300, ca, pc, cs["w"], cs["l"], notes["cs"] if first else None)
    s.mim(f"CSB{k}", 1200, y0 + 300, cb, pd, cs["w"], cs["l"])
    ib = cfg["isolbox"]
    s.isolbox(f"DI{k}", 1500, y0 + 100, sin, sout, "VSS", ib["w"], ib["l"], notes["isolbox"] if first else None)
    par = cfg["par"]
    # plate parasitics
    cw(1800, y0, pa, par["bottom"], notes["bottom"] if first else None)
    cw(2000, y0, pb, par["bottom"])
    cw(1800, y0 + 300, pc, par["cs_bottom"], notes["cs_bottom"] if first else None)
    cw(2000, y0 + 300, pd, par["cs_bottom"])
    # pumped and auxiliary nodes: top plate, via stack and wire
    cw(2300, y0, a, par["node"], notes["node"] if first else None)
    cw(2500, y0, b, par["node"])
    cw(2300, y0 + 300, ca, par["aux"], notes["aux"] if first else None)
    cw(2500, y0 + 300, cb, par["aux"])
    # stage output: PMOS NWell to substrate and wire
    cw(2300, y0 + 600, sout, par["stage"], notes["stage"] if first else None)

s.write(os.path.join(HERE, "..", "cp_core.sch"), "core.py")
