"""Writes an xschem schematic from a device list, connecting every pin by lab_pin labels.

Usage from a script:
    from schgen import Sch
    s = Sch()
    s.port("in", "ipin"); s.port("out", "opin"); s.port("vdd", "iopin")
    s.nfet("M1", d="out", g="in", s="vss", b="vss", W=1, L=0.15, comment="pull-down, 1x")
    s.pfet("M2", d="out", g="in", s="vdd", b="vdd", W=2, L=0.15, lvt=False, nf=1)
    s.cap("C1", "top", "bot", W=10, L=10, comment="...")      # cap_mim_m3_1, c0 = top (first), c1 = bottom
    s.res("R1", "a", "b", "vss", L=10, w="0p35", mult=1)       # res_high_po_<w>, P M B
    s.inst("sub.sym", "X1", {"A": "n1", "Y": "n2"}, pins={"A": (-20, 0), "Y": (20, 0)})
    s.write("cell")
"""
from pathlib import Path

PR = "sky130_fd_pr"
FET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}


class Sch:
    def __init__(self):
        self.lines = []
        self.n = 0
        self.ports = []
        self.labels = 0

    def _spot(self):
        col, row = self.n % 10, self.n // 10
        self.n += 1
        return 200 + col * 260, 200 + row * 200

    def _lab(self, x, y, net, flip=False):
        self.labels += 1
        rot = 2 if flip else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        words = words.replace("{", "(").replace("}", ")")
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, net, kind="iopin"):
        x, y = -400, 100 + 40 * len(self.ports)
        self.ports.append(net)
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(self.ports)} lab={net}}}")

    def _fet(self, kind, name, d, g, s, b, W, L, nf, mult, comment, lvt, hvt=False):
        x, y = self._spot()
        model = f"{kind}fet_01v8" + ("_lvt" if lvt else "") + ("_hvt" if hvt else "")
        sym = f"{PR}/{model}.sym"
        pins = FET_PINS if kind == "n" else PFET_PINS
        ad = f"ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} W={W} L={L} nf={nf} mult={mult} {ad} model={model} spiceprefix=X}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            px, py = pins[pin]
            self._lab(x + px, y + py, net, flip=(pin != "g"))
        if comment:
            self.text(x - 60, y + 45, comment)

    def nfet(self, name, d, g, s, b="vss", W=1, L=0.15, nf=1, mult=1, comment="", lvt=False):
        self._fet("n", name, d, g, s, b, W, L, nf, mult, comment, lvt)

    def pfet(self, name, d, g, s, b="vdd", W=1, L=0.15, nf=1, mult=1, comment="", lvt=False, hvt=False):
        self._fet("p", name, d, g, s, b, W, L, nf, mult, comment, lvt, hvt)

    def cap(self, name, top, bot, W=10, L=10, mult=1, comment=""):
        x, y = self._spot()
        self.lines.append(f"C {{{PR}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF={mult} spiceprefix=X}}")
        self._lab(x, y - 30, top, flip=True)
        self._lab(x, y + 30, bot, flip=True)
        if comment:
            self.text(x - 60, y + 45, comment)

    def res(self, name, p, m, b, L=10, w="0p35", mult=1, comment=""):
        x, y = self._spot()
        model = f"res_high_po_{w}"
        self.lines.append(f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} model={model} spiceprefix=X mult={mult}}}")
        self._lab(x, y - 30, p, flip=True)
        self._lab(x, y + 30, m, flip=True)
        self._lab(x - 20, y, b)
        if comment:
            self.text(x - 60, y + 45, comment)

    def inst(self, sym, name, nets, pins, params=""):
        x, y = self._spot()
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {params}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            self._lab(x + px, y + py, net, flip=px > 0)

    def write(self, name):
        """Write xschem/NAME.sch, noting the script that drew it."""
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        note = f"T {{Written by xschem/draw/{name}.py; edit that script, not this file.}} -400 20 0 0 0.3 0.3 {{}}"
        path = Path(__file__).resolve().parent.parent / f"{name}.sch"
        path.write_text("\n".join(head + [note] + self.lines) + "\n")
