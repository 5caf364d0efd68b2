from schgen import Sch

UNIT = 1.0     # res_high_po_0p69, about 1 kohm with heads
CTAP = 12.0    # cap_mim_m3_1 side, about 0.3 pF

s = Sch()
for net, kind in (("vdd", "iopin"), ("vss", "iopin"), ("vrefp", "iopin"), ("vrefn", "iopin"), ("en", "ipin")):
    s.port(net, kind)
for m in range(7):
    s.port(f"t{m}", "opin")

# ENABLE
s.nfet("M1", d="enb", g="en", s="vss", W=0.5, L=0.15, comment="minimum inverter")
s.pfet("M2", d="enb", g="en", s="vdd", W=1, L=0.15, comment="minimum inverter, 2x for mobility")
s.pfet("M3", d="top", g="enb", s="vrefp", W=24, L=0.15, nf=4, comment="about 0.3 kohm at 1.3 V with body effect, 0.5 % of the string")
s.nfet("M4", d="bottom", g="en", s="vrefn", W=8, L=0.15, nf=2, comment="about 0.2 kohm at 0.5 V, near M3")
s.nfet("M5", d="bottom", g="enb", s="vss", W=1, L=0.15, comment="parks the string and taps at vss when off")

# STRING
# Identical unit resistors, so that the tap ratios do not depend on the head
# resistance. The taps step 11.1 mV, half the summing node's level spacing as the
# comparators see it.
HALF = 33
chain = ["top"] + [f"a{i}" for i in range(1, HALF)] + ["t6"]
for i in range(len(chain) - 1):
    s.res(f"RA{i + 1}", chain[i], chain[i + 1], "vss", L=UNIT, w="0p69",
          comment="upper 33 units, 1 kohm each, keep the string near 11 uA" if i == 0 else "unit of the upper string")
taps = ["t6", "t5", "t4", "t3", "t2", "t1", "t0"]
for i in range(6):
    s.res(f"RT{i + 1}", taps[i], taps[i + 1], "vss", L=UNIT, w="0p69",
          comment="tap step, one unit: 11.1 mV at 0.8 V across the string" if i == 0 else "unit, tap step")
chain = ["t0"] + [f"b{i}" for i in range(1, HALF)] + ["bottom"]
for i in range(len(chain) - 1):
    s.res(f"RB{i + 1}", chain[i], chain[i + 1], "vss", L=UNIT, w="0p69",
          comment="lower 33 units, match the upper string" if i == 0 else "unit of the lower string")

# TAP DECOUPLING
for m in range(7):
    s.cap(f"C{m + 1}", f"t{m}", "vss", W=CTAP, L=CTAP, comment="0.3 pF: two comparator inputs per tap see the same kick per farad as seven on a summing node of about 1.7 pF" if m == 0 else "0.3 pF, as C1")

s.write("ladder")
