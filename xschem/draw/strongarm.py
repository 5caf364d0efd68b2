from schgen import Sch

WIN, LIN = 32, 0.5
CN = 3.6   # cap_mim_m3_1 side for kickback cancellation
LP = 0.2   # pMOS that are off in power-down: at ff_hot L 0.15 leaks about 48 nA/um, L 0.2 about 0.12 nA/um

s = Sch()
for net, kind in (("vdd", "iopin"), ("vss", "iopin"), ("sigp", "ipin"), ("sign", "ipin"),
                  ("refp", "ipin"), ("refn", "ipin"), ("clk", "ipin"), ("rst", "ipin"),
                  ("q", "opin"), ("qb", "opin")):
    s.port(net, kind)

# TAIL AND INPUT QUAD
s.nfet("M0", d="tail", g="clk", s="vss", W=3, L=0.15, nf=2, comment="tail switch, low current keeps the input pair near weak inversion for gain")
s.nfet("M1", d="xa", g="sigp", s="tail", W=WIN, L=LIN, nf=4, comment="WL 16 um2 for 0.84 mV sigma Vt, four devices in the offset")
s.nfet("M2", d="xa", g="refn", s="tail", W=WIN, L=LIN, nf=4, comment="matches M1, reference pair")
s.nfet("M3", d="xb", g="sign", s="tail", W=WIN, L=LIN, nf=4, comment="matches M1")
s.nfet("M4", d="xb", g="refp", s="tail", W=WIN, L=LIN, nf=4, comment="matches M1, reference pair")

# REGENERATIVE LATCH
s.nfet("M5", d="oa", g="ob", s="xa", W=3, L=0.4, comment="WL 1.2 um2, latch offset divided by the input gain")
s.nfet("M6", d="ob", g="oa", s="xb", W=3, L=0.4, comment="matches M5")
s.pfet("M7", d="oa", g="ob", s="vdd", W=3, L=0.4, comment="WL 1.2 um2 for matching, engages late")
s.pfet("M8", d="ob", g="oa", s="vdd", W=3, L=0.4, comment="matches M7")

# PRECHARGE
s.pfet("M9", d="oa", g="clk", s="vdd", W=1, L=0.15, comment="resets oa within the 50 ns low phase")
s.pfet("M10", d="ob", g="clk", s="vdd", W=1, L=0.15, comment="matches M9")
s.pfet("M11", d="xa", g="clk", s="vdd", W=1, L=0.15, comment="resets xa to clear memory of the last decision")
s.pfet("M12", d="xb", g="clk", s="vdd", W=1, L=0.15, comment="matches M11")

# KICKBACK CANCELLATION
# clk pushes each input up by the charge its input device pulls from the gate as the channel forms, and back at precharge
s.cap("C1", "sigp", "clk", W=CN, L=CN, comment="28 fF, cancels the channel charge of M1 at 0.9 V")
s.cap("C2", "refn", "clk", W=CN, L=CN, comment="matches C1")
s.cap("C3", "sign", "clk", W=CN, L=CN, comment="matches C1")
s.cap("C4", "refp", "clk", W=CN, L=CN, comment="matches C1")

# DECISION BUFFERS
# identical NOR loads on oa and ob, always low during precharge, so the latch state never loads one side more
s.nfet("M13", d="na", g="oa", s="vss", W=0.5, L=0.15, comment="small load on oa")
s.nfet("M14", d="na", g="rst", s="vss", W=0.5, L=0.15, comment="holds na low in reset")
s.pfet("M15", d="pa", g="rst", s="vdd", W=1, L=LP, comment="series pair, 2x for stack")
s.pfet("M16", d="na", g="oa", s="pa", W=1, L=LP, comment="series pair, 2x for stack")
s.nfet("M17", d="nb", g="ob", s="vss", W=0.5, L=0.15, comment="matches M13")
s.nfet("M18", d="nb", g="rst", s="vss", W=0.5, L=0.15, comment="matches M14")
s.pfet("M19", d="pb", g="rst", s="vdd", W=1, L=LP, comment="matches M15")
s.pfet("M20", d="nb", g="ob", s="pb", W=1, L=LP, comment="matches M16")

# SR LATCH
# sq = nor(nb, sqb, rst), sqb = nor(na, sq)
s.nfet("M21", d="sq", g="nb", s="vss", W=0.5, L=0.15, comment="minimum, latch only drives buffers")
s.nfet("M22", d="sq", g="sqb", s="vss", W=0.5, L=0.15, comment="minimum")
s.nfet("M23", d="sq", g="rst", s="vss", W=0.5, L=0.15, comment="reset pull-down")
s.pfet("M24", d="sp1", g="rst", s="vdd", W=1.5, L=LP, comment="3-high stack, 3x")
s.pfet("M25", d="sp2", g="nb", s="sp1", W=1.5, L=LP, comment="3-high stack, 3x")
s.pfet("M26", d="sq", g="sqb", s="sp2", W=1.5, L=LP, comment="3-high stack, 3x")
s.nfet("M27", d="sqb", g="na", s="vss", W=0.5, L=0.15, comment="minimum")
s.nfet("M28", d="sqb", g="sq", s="vss", W=0.5, L=0.15, comment="minimum")
s.pfet("M29", d="sp3", g="na", s="vdd", W=1, L=LP, comment="2-high stack, 2x")
s.pfet("M30", d="sqb", g="sq", s="sp3", W=1, L=LP, comment="2-high stack, 2x")

# OUTPUT BUFFERS
s.nfet("M31", d="q", g="sqb", s="vss", W=1, L=0.15, comment="drives 10 fF DAC logic plus wire")
s.pfet("M32", d="q", g="sqb", s="vdd", W=2, L=LP, comment="2x for mobility")
s.nfet("M33", d="qb", g="sq", s="vss", W=1, L=0.15, comment="matches M31")
s.pfet("M34", d="qb", g="sq", s="vdd", W=2, L=LP, comment="matches M32")

s.write("strongarm")
