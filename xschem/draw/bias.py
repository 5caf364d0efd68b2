from parts import LOGIC_PMOS_L
from schgen import Sch

s = Sch()
for net, kind in [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("ib1", "opin"), ("ib2", "opin")]:
    s.port(net, kind)

# BETA MULTIPLIER
s.pfet("MP1", d="vn", g="vp", s="vdd", W=25, L=2, nf=25, comment="mirror, 1 um fingers, L 2 for ro")
s.pfet("MP2", d="vp", g="vp", s="vdd", W=25, L=2, nf=25, comment="mirror diode, 10 uA")
s.nfet("MN1", d="vn", g="vn", s="vss", W=6, L=2, comment="gm/id near 12 at 10 uA")
s.nfet("MN2", d="vp", g="vn", s="xr", W=6, L=2, mult=4, comment="4x MN1, so gm of MN1 is 1/R")
s.res("RB", "xr", "vss", "vss", L=14.8, w="0p69", comment="about 7 kohm, 10 uA at tt")

# OUTPUTS
s.pfet("MO1", d="ib1", g="vp", s="vdd", W=21, L=2, nf=21, comment="8.4 uA, 21 fingers")
s.pfet("MO2", d="ib2", g="vp", s="vdd", W=26, L=2, nf=26, comment="10.4 uA, 26 fingers: the second OTA at 1.24 times the first, because the g bank and summer load x2 while it settles")

# START-UP
s.pfet("MSU", d="st", g="enb", s="vdd", W=0.42, L=8, comment="weak pull-up, under 1 uA")
s.nfet("MSS", d="st", g="vn", s="vss", W=2, L=0.5, comment="sense, overrides the pull-up once vn is up")
s.nfet("MSK", d="vp", g="st", s="vss", W=1, L=0.5, comment="kick, pulls vp down while the core is off")

# POWER-DOWN
s.pfet("MEP", d="enb", g="en", s="vdd", W=1, L=LOGIC_PMOS_L, comment="enable inverter")
s.nfet("MEN", d="enb", g="en", s="vss", W=0.5, L=0.15, comment="enable inverter")
s.pfet("MZP", d="vp", g="en", s="vdd", W=1, L=LOGIC_PMOS_L, comment="vp to vdd when off")
s.nfet("MZN", d="vn", g="enb", s="vss", W=0.5, L=0.15, comment="vn to vss when off")
s.nfet("MZS", d="st", g="enb", s="vss", W=0.5, L=0.15, comment="st to vss when off")

s.write("bias")
