from parts import LOGIC_PMOS_L
from schgen import Sch

s = Sch()
for net, kind in [("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"),
                  ("outn", "opin"), ("vcm", "ipin"), ("ib", "ipin"), ("en", "ipin"), ("rst", "ipin"),
                  ("ph1", "ipin"), ("ph2", "ipin"), ("cmsense", "iopin"), ("cmsink", "ipin")]:
    s.port(net, kind)
s.text(-400, 660, "cmsense and cmsink are joined outside the cell, so that a testbench can break the common-mode loop there")

# BIAS
# The currents in the comments are for ib = 10 uA. The bias cell gives the
# first OTA 8.4 uA and the second 10.4 uA, so their currents are 0.84 and 1.04
# times these.
s.text(-400, 740, "currents noted for ib 10 uA; the first OTA runs at 8.4 uA, the second at 10.4 uA")
s.nfet("MBD", d="ib", g="ib", s="vss", W=7.5, L=2, comment="ib diode, sink density, 10 uA")
s.nfet("MBP", d="vbp", g="ib", s="vss", W=60, L=2, nf=8, comment="8x ib into vbp diode, so vbp slews its 18 pF of gates in 0.3 us at wake-up")
s.pfet("MBPD", d="vbp", g="vbp", s="vdd", W=128, L=2, nf=4, comment="pmos unit, 80 uA, L 2 like its mirrors")
s.pfet("MBM", d="vsink", g="vbp", s="vdd", W=16, L=2, comment="10 uA for the sink diode")
s.nfet("MBS", d="vsink", g="vsink", s="vss", W=3.75, L=2, comment="twice the density of MBD, so the sinks are half as wide and load the fold node less")

# CASCODE REPLICAS
s.nfet("MBC", d="vbpc", g="ib", s="vss", W=15, L=2, nf=2, comment="20 uA for vbpc, so it slews its 2.7 pF of cascode gates in 0.2 us at wake-up")
s.pfet("MBCD", d="vbpc", g="vbpc", s="vdd", W=2, L=1, comment="15x the density of ML, so tp sits their overdrive difference below vdd, tracking the vdsat of MU")
s.pfet("MBN", d="vbnc", g="vbp", s="vdd", W=16, L=2, comment="10 uA for vbnc")
s.nfet("MBND", d="vbnc", g="vbnc", s="vss", W=1, L=2.8, comment="17x the density of MK, so the fold node sits at their overdrive difference, tracking the vdsat of the sinks")
s.pfet("MBI", d="xcg", g="xcg", s="tail", b="tail", W=1, L=1, lvt=True,
       comment="6x the density of MCP, hung from the tail, so the pair keeps about 0.1 V over vdsat at any input common mode and vt")
s.nfet("MBJ", d="xcg", g="ib", s="vss", W=3.75, L=2, comment="5 uA, taken from the tail through MBI")

# INPUT PAIR
s.pfet("MT", d="tail", g="vbp", s="vdd", W=704, L=2, nf=44, comment="tail, 5.5x the 80 uA unit: 0.44 mA")
s.pfet("MIP", d="dp", g="inp", s="tail", b="vdd", W=420, L=0.5, nf=28, lvt=True,
       comment="15 um fingers, wide for gm at 0.22 mA; lvt for ss_cold headroom, L 0.5 for ro")
s.pfet("MIN", d="dn", g="inn", s="tail", b="vdd", W=420, L=0.5, nf=28, lvt=True, comment="matches MIP")
s.pfet("MCP", d="fn", g="xcg", s="dp", b="tail", W=160, L=0.5, nf=16, lvt=True,
       comment="input cascode, keeps the fold node high-impedance")
s.pfet("MCN", d="fp", g="xcg", s="dn", b="tail", W=160, L=0.5, nf=16, lvt=True, comment="matches MCP")

# FOLDED CASCODE
for side, fold, out, top in (("P", "fp", "outp", "tp"), ("N", "fn", "outn", "tn")):
    s.nfet(f"MS{side}", d=fold, g="vsink", s="vss", W=105, L=2, nf=28, comment="fixed sink, 28x MBS with 3.75 um fingers like it: 0.27 mA at tt, so MQ runs near 4x ib and the outputs near vcm")
    s.nfet(f"MQ{side}", d=fold, g="cmsink", s="vss", W=30, L=2, nf=4, comment="cmfb sink, 4x ib: small gate so the sense caps dominate cmsink")
    s.nfet(f"MK{side}", d=out, g="vbnc", s=fold, W=36, L=0.6, nf=6, comment="L 0.6 for 70 dB at ff_hot, short enough to keep the fold pole 3x the hold crossover")
    s.pfet(f"ML{side}", d=out, g="vbpc", s=top, W=160, L=1, nf=16, comment="low vdsat for 1.15 V at vdd 1.7 V")
    s.pfet(f"MU{side}", d=top, g="vbp", s="vdd", W=160, L=2, nf=16, comment="1.25x unit, 0.1 mA")
    s.cap(f"CO{side}", out, "vss", W=6, L=6, comment="72 fF, with CC it sets the hold-phase margin of the second OTA at ss_cold")

# CMFB
for side, out in (("P", "outp"), ("N", "outn")):
    low = side.lower()
    s.cap(f"CC{side}", out, "cmsense", W=11, L=11, comment="sense cap, 0.25 pF, a third of the control net's total")
    s.cap(f"CS{side}", f"sa{low}", f"sb{low}", W=11, L=11, comment="refresh cap, equal to CC for fast convergence")
    for tag, a, b, g, gb in (("A1", f"sa{low}", "vcm", "s1", "s1b"), ("B1", f"sb{low}", "ib", "s1", "s1b"),
                             ("A2", f"sa{low}", out, "s2", "s2b"), ("B2", f"sb{low}", "cmsense", "s2", "s2b")):
        s.nfet(f"MW{tag}{side}", d=a, g=g, s=b, W=0.5, L=0.15, comment="tg, minimum for charge injection")
        s.pfet(f"MX{tag}{side}", d=a, g=gb, s=b, W=1, L=0.15, comment="tg, minimum for charge injection")

# SWITCH DRIVE
s.pfet("MEP", d="enb", g="en", s="vdd", W=1, L=LOGIC_PMOS_L, comment="enable inverter")
s.nfet("MEN", d="enb", g="en", s="vss", W=0.5, L=0.15, comment="enable inverter")
for k, phase in (("1", "ph1"), ("2", "ph2")):
    s.pfet(f"MG{k}A", d=f"g{k}a", g=phase, s="vdd", W=1, L=0.5, comment="nor3, L 0.5 for off leakage")
    s.pfet(f"MG{k}B", d=f"g{k}b", g="rst", s=f"g{k}a", W=1, L=0.5, comment="nor3, L 0.5 for off leakage")
    s.pfet(f"MG{k}C", d=f"s{k}b", g="enb", s=f"g{k}b", W=1, L=0.5, comment="nor3, L 0.5 for off leakage")
    s.nfet(f"MH{k}A", d=f"s{k}b", g=phase, s="vss", W=0.5, L=0.15, comment="nor3 pull-down")
    s.nfet(f"MH{k}B", d=f"s{k}b", g="rst", s="vss", W=0.5, L=0.15, comment="nor3 pull-down")
    s.nfet(f"MH{k}C", d=f"s{k}b", g="enb", s="vss", W=0.5, L=0.15, comment="nor3 pull-down")
    s.pfet(f"MI{k}P", d=f"s{k}", g=f"s{k}b", s="vdd", W=1, L=LOGIC_PMOS_L, comment="switch drive")
    s.nfet(f"MI{k}N", d=f"s{k}", g=f"s{k}b", s="vss", W=0.5, L=0.15, comment="switch drive")
s.text(-400, 700, "s1 and s2 are both high in reset and power-down, so the outputs sit on vcm and cmsense on ib")

# POWER-DOWN
s.nfet("MZB", d="ib", g="enb", s="vss", W=0.5, L=0.15, comment="ib to vss when off")
s.nfet("MZN", d="vbnc", g="enb", s="vss", W=0.5, L=0.15, comment="vbnc to vss when off")
s.nfet("MZS", d="vsink", g="enb", s="vss", W=0.5, L=0.15, comment="vsink to vss when off")
s.nfet("MZI", d="xcg", g="enb", s="vss", W=0.5, L=0.15, comment="xcg to vss when off")
s.pfet("MZP", d="vbp", g="en", s="vdd", W=1, L=LOGIC_PMOS_L, comment="vbp to vdd when off")
s.pfet("MZC", d="vbpc", g="en", s="vdd", W=1, L=LOGIC_PMOS_L, comment="vbpc to vdd when off")

s.write("ota")
