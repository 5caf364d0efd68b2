from parts import Cell
ports = [(p, "iopin") for p in ("vdd", "vss")] + [(p, "ipin") for p in ("inp", "inn", "vcm", "vcmi", "vrefpl", "vrefnl")] \
    + [(p, "iopin") for p in ("vgp", "vgn", "outp", "outn")] \
    + [(p, "ipin") for p in ("ph1", "ph2", "ph1d", "ph1db", "ph2d", "ph2db", "rstc", "rstcb", "cal", "q3")]
s = Cell(ports)

# mode decode
s.inv("cal", "calb", comment="calibration decode")
s.nor2("ph1db", "cal", "sin", wn=0.84, wp=3.36, comment="input sampled in phase 1, normal mode")
s.inv("sin", "sinb", wn=0.84, wp=1.68)
s.tg("ph2d", "scm", "calb", "cal", wn=0.84, wp=1.68, L=0.15, lvt=False, comment="vcm phase: 2 normally, 1 in calibration")
s.tg("ph1d", "scm", "cal", "calb", wn=0.84, wp=1.68, L=0.15, lvt=False)
s.tg("ph2db", "scmb", "calb", "cal", wn=0.84, wp=1.68, L=0.15, lvt=False)
s.tg("ph1db", "scmb", "cal", "calb", wn=0.84, wp=1.68, L=0.15, lvt=False)
s.nor2("ph2db", "calb", "scal", comment="single-bit DAC drives in phase 2")
s.inv("q3", "q3b")
s.nand2("scal", "q3", "supb", comment="sign bit high: p plate up, which subtracts")
s.inv("supb", "sup")
s.nand2("scal", "q3b", "sdnb")
s.inv("sdnb", "sdn")

# input capacitors
for side, other in (("p", "n"), ("n", "p")):
    s.units(f"top{side}", f"bot{side}", 98, comment="C_in, 98 units (14 DAC units)")
    s.tg(f"in{side}", f"bot{side}", "sin", "sinb", wn=8, wp=16, comment="input switch, lvt 8/16 um: tau under 0.5 ns at ss_cold")
    s.tg(f"bot{side}", "vcm", "scm", "scmb", wn=8, wp=16, comment="bottom plate to vcm")
    up, down = ("vrefpl", "vrefnl") if side == "p" else ("vrefnl", "vrefpl")
    s.tg(f"bot{side}", up, "sup", "supb", wn=4, wp=8, comment="single-bit DAC level")
    s.tg(f"bot{side}", down, "sdn", "sdnb", wn=4, wp=8)
    s.nsw(f"top{side}", "vcmi", "ph1", W=2, comment="top plate to vcmi, 0.6 ns on 1.1 pF")
    s.nsw(f"top{side}", f"vg{side}", "ph2", W=2, comment="top plate to virtual ground")

# integrating capacitor and reset
s.integrating_caps(91, "C_i1, 91 units: c1 = 98/91")
s.write("inbranch")
