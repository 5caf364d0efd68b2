from schgen import Sch

UNIT = dict(W=2.2, L=2.2)


# Static-logic pMOS at L 0.2 um: at ff_hot an off L 0.15 um pMOS leaks about
# 48 nA/um, against 0.12 nA/um at 0.2 um, which sets the power-down current.
LOGIC_PMOS_L = 0.2


class Cell(Sch):
    def __init__(self, ports):
        super().__init__()
        for name, kind in ports:
            self.port(name, kind)
        self.count = 0

    def name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def inv(self, a, y, wn=0.42, wp=0.84, comment=""):
        self.nfet(self.name("M"), d=y, g=a, s="vss", b="vss", W=wn, comment=comment)
        self.pfet(self.name("M"), d=y, g=a, s="vdd", b="vdd", W=wp, L=LOGIC_PMOS_L)

    def nand2(self, a, b, y, wn=0.84, wp=0.84, comment=""):
        mid = f"{y}_n"
        self.nfet(self.name("M"), d=y, g=a, s=mid, b="vss", W=wn, comment=comment)
        self.nfet(self.name("M"), d=mid, g=b, s="vss", b="vss", W=wn)
        self.pfet(self.name("M"), d=y, g=a, s="vdd", b="vdd", W=wp, L=LOGIC_PMOS_L)
        self.pfet(self.name("M"), d=y, g=b, s="vdd", b="vdd", W=wp, L=LOGIC_PMOS_L)

    def nor2(self, a, b, y, wn=0.42, wp=1.68, comment=""):
        mid = f"{y}_p"
        self.pfet(self.name("M"), d=mid, g=a, s="vdd", b="vdd", W=wp, L=LOGIC_PMOS_L, comment=comment)
        self.pfet(self.name("M"), d=y, g=b, s=mid, b="vdd", W=wp, L=LOGIC_PMOS_L)
        self.nfet(self.name("M"), d=y, g=a, s="vss", b="vss", W=wn)
        self.nfet(self.name("M"), d=y, g=b, s="vss", b="vss", W=wn)

    def tg(self, a, b, on, onb, wn=4, wp=8, L=0.35, lvt=True, comment=""):
        self.nfet(self.name("M"), d=a, g=on, s=b, b="vss", W=wn, L=L, lvt=lvt, comment=comment)
        self.pfet(self.name("M"), d=a, g=onb, s=b, b="vdd", W=wp, L=L, lvt=lvt)

    def nsw(self, a, b, on, W=2, L=0.15, comment=""):
        self.nfet(self.name("M"), d=a, g=on, s=b, b="vss", W=W, L=L, comment=comment)

    def units(self, top, bot, count, comment=""):
        """Unit capacitors, one instance each.

        The kit's MIM symbol netlists MF as m, which the model's mismatch term
        does not see, so a grouped instance would carry one unit's sigma for the
        whole group. Separate instances mismatch independently, as drawn.
        """
        for index in range(count):
            self.cap(self.name("C"), top, bot, W=UNIT["W"], L=UNIT["L"], comment=comment if index == 0 else "")

    def gate_clock(self, clock, enable, enableb, out, comment=""):
        """Gated clock: the clock passes a transmission gate while enable is high, and is pulled low otherwise."""
        self.tg(clock, out, enable, enableb, wn=0.42, wp=0.84, L=0.15, lvt=False, comment=comment)
        self.nfet(self.name("M"), d=out, g=enableb, s="vss", b="vss", W=0.42)

    def integrating_caps(self, units, comment):
        """Integrating capacitors from each virtual ground to its output, with the core reset."""
        for side in "pn":
            self.units(f"vg{side}", f"out{side}", units, comment=comment)
            self.nsw(f"vg{side}", "vcmi", "rstc", W=1, comment="reset virtual ground")
            self.tg(f"out{side}", "vcm", "rstc", "rstcb", wn=1, wp=2, comment="reset output to vcm")
        # Differential shorts hold the integrator at exactly zero in reset, because
        # the OTA keeps its gain there and would fight the reset switches alone.
        self.nsw("vgp", "vgn", "rstc", W=1, comment="virtual grounds shorted in reset")
        self.tg("outp", "outn", "rstc", "rstcb", wn=1, wp=2, comment="outputs shorted in reset")
