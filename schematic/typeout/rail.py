import os
import json
from sch import Sheet
HERE = os.path.dirname(os.path.abspath(__file__))
cfg = json.load(open(os.path.join(HERE, "rail.json")))
d = cfg["dev"]
n = cfg["notes"]
s = Sheet()
for kind, net in [("iopin", "VDD"), ("ipin", "VREF"), ("ipin", "NBIAS"), ("ipin", "IDLE"), ("iopin", "VRAIL"), ("ipin", "SENSE"), ("iopin", "VSS")]:
    s.port(kind, -400, -400 + 40 * len(s.ports), net)
s.text(-420, -700, "sg13_lv devices take their junction areas from w and ng (as=0, pre-layout)")

def dev(kind, name, x, y, dd, g, ss, b):
    p = d[name]
    getattr(s, kind)(name, x, y, dd, g, ss, b, p["w"], p["l"], p.get("ng", 1), p.get("m", 1), note=n.get(name))

# error amplifier
dev("nmos", "MT", 0, 600, "TAIL", "NBIAS", "VSS", "VSS")
dev("nmos", "M1", -300, 300, "MIR", "SENSE", "TAIL", "VSS")
dev("nmos", "M2", 300, 300, "X", "VREF", "TAIL", "VSS")
dev("pmos", "MA", -300, 0, "MIR", "MIR", "VDD", "VDD")
dev("pmos", "MB", 300, 0, "X", "MIR", "VDD", "VDD")
# output mirror and pass device
dev("pmos", "MD", 700, 0, "X", "X", "VDD", "VDD")
dev("pmos", "M5", 1100, 0, "Y", "X", "VDD", "VDD")
dev("nmos", "M8", 1100, 300, "Y", "Y", "VSS", "VSS")
dev("nmos", "M9", 1500, 300, "G", "Y", "VSS", "VSS")
dev("pmos", "M6", 1500, 0, "G", "G", "VDD", "VDD")
dev("pmos", "MP", 1900, 0, "VRAIL", "G", "VDD", "VDD")
dev("nmos", "MBL", 1900, 600, "VRAIL", "NBIAS", "VSS", "VSS")
dev("pmos", "MC", 2300, 300, "VRAIL", "VSS", "VRAIL", "VRAIL")
# idle
dev("pmos", "MIP", 2700, 0, "IDLEB", "IDLE", "VDD", "VDD")
dev("nmos", "MIN", 2700, 300, "IDLEB", "IDLE", "VSS", "VSS")
dev("pmos", "MOFF", 3100, 0, "G", "IDLEB", "VDD", "VDD")
dev("nmos", "MDIS", 3100, 300, "VRAIL", "IDLE", "VSS", "VSS")
for j, (net, c, note) in enumerate(cfg["wires"]):
    s.cpar(f"CW{j+1}", 400 * j, 1000, net, "VSS", c, note)
s.write(os.path.join(HERE, "..", "cp_rail.sch"), "rail.py")
