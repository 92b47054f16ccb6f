import sys
from sch import Sheet

def driver(path, stages, loadnote, wires):
    s = Sheet()
    s.port("ipin", -200, -200, "IN")
    s.port("opin", -200, -160, "OUT")
    s.port("iopin", -200, -120, "VRAIL")
    s.port("iopin", -200, -80, "VSS")
    s.text(-220, -300, "sg13_lv devices take their junction areas from w and ng (as=0, pre-layout)")
    nets = ["IN"] + [f"n{i+1}" for i in range(len(stages) - 1)] + ["OUT"]
    for i, st in enumerate(stages):
        x = 400 * i
        a, y = nets[i], nets[i + 1]
        s.pmos(f"MP{i+1}", x, 0, y, a, "VRAIL", "VRAIL", st["wp"], st.get("lp", "0.13u"), st.get("ngp", 1), note=st.get("notep"))
        s.nmos(f"MN{i+1}", x, 200, y, a, "VSS", "VSS", st["wn"], st.get("ln", "0.13u"), st.get("ngn", 1), note=st.get("noten"))
    for j, (net, c, note) in enumerate(wires):
        s.cpar(f"CW{j+1}", 400 * j, 500, net, "VSS", c, note)
    s.text(-220, 700, loadnote)
    s.write(path, "drivers_main.py")
