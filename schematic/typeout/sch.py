
HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.names = set()
        self.ports = []

    def _name(self, name):
        assert name not in self.names, name
        self.names.add(name)

    def label(self, x, y, net, right=False):
        self._name_label = getattr(self, "_name_label", 0) + 1
        flip = "0 1" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{self._name_label} lab={net}}}")

    def text(self, x, y, txt):
        txt = txt.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{txt}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, kind, x, y, net):
        n = len(self.ports) + 1
        self.ports.append(net)
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={net}}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, m=1, note=None):
        self._name(name)
        model = f"sg13_lv_{kind}"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m={m} model={model} spiceprefix=X}}")
        if kind == "nmos":
            pins = {"D": (20, -30), "S": (20, 30)}
        else:
            pins = {"S": (20, -30), "D": (20, 30)}
        self.label(x + pins["D"][0], y + pins["D"][1], d, True)
        self.label(x + pins["S"][0], y + pins["S"][1], s, True)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b, True)
        if note:
            self.text(x + 60, y - 20, note)

    def nmos(self, *a, **k):
        self.mos("nmos", *a, **k)

    def pmos(self, *a, **k):
        self.mos("pmos", *a, **k)

    def two(self, sym, name, x, y, top, bottom, params, note=None):
        self._name(name)
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {params}}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if note:
            self.text(x + 40, y - 20, note)

    def mim(self, name, x, y, top, bottom, w, l, note=None):
        self.two("sg13g2_pr/cap_cmim.sym", name, x, y, top, bottom,
                 f"model=cap_cmim w={w} l={l} m=1 spiceprefix=X", note)

    def cpar(self, name, x, y, top, bottom, c, note=None):
        self.two("sg13g2_pr/cap_cpara.sym", name, x, y, top, bottom,
                 f"model=cparasitic C={c} spiceprefix=X", note)

    def rhigh(self, name, x, y, top, bottom, w, l, body="VSS", note=None):
        self.two("sg13g2_pr/rhigh.sym", name, x, y, top, bottom,
                 f"w={w} l={l} model=rhigh body={body} spiceprefix=X b=0 m=1", note)

    def isolbox(self, name, x, y, pwell, nwell, sub, w, l, note=None):
        self._name(name)
        self.lines.append(f"C {{sg13g2_pr/isolbox.sym}} {x} {y} 0 0 {{name={name} model=isolbox l={l} w={w} spiceprefix=X}}")
        self.label(x, y - 60, pwell)
        self.label(x, y, nwell)
        self.label(x, y + 60, sub)
        if note:
            self.text(x + 60, y - 20, note)

    def write(self, path, source):
        self.text(-420, -760, f"typed out by schematic/typeout/{source}; edit the script and its sizes, not this sheet")
        with open(path, "w") as f:
            f.write(HEADER)
            f.write("\n".join(self.lines) + "\n")
