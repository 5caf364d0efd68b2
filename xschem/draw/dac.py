from parts import Cell
units = 7
ports = [(p, "iopin") for p in ("vdd", "vss")] + [(p, "iopin") for p in ("vgp", "vgn")] \
    + [(p, "ipin") for p in ("vrefp", "vrefn", "vrefpc", "vrefnc", "vcmi", "ph1", "ph2", "ph1d", "ph1db", "ph2d", "ph2db", "cal")] \
    + [(f"q{k}", "ipin") for k in range(units)] + [(f"k{k}", "ipin") for k in range(units)]
s = Cell(ports)

# reference select
s.inv("cal", "calb", comment="calibration decode")
s.tg("vrefp", "hi", "calb", "cal", wn=4, wp=8, comment="normal references, shared by 7 units")
s.tg("vrefn", "lo", "calb", "cal", wn=4, wp=8)
s.tg("vrefpc", "hi", "cal", "calb", wn=4, wp=8, comment="reduced references in calibration")
s.tg("vrefnc", "lo", "cal", "calb", wn=4, wp=8)

# shared top plates
for side in "pn":
    s.nsw(f"top{side}", "vcmi", "ph1", W=1, comment="top plates to vcmi, 0.54 pF")
    s.nsw(f"top{side}", f"vg{side}", "ph2", W=1, comment="top plates to virtual ground")

# units
for k in range(units):
    s.tg(f"q{k}", f"d{k}", "calb", "cal", wn=0.42, wp=0.42, L=0.15, lvt=False, comment=f"unit {k} code: q, or calcode in calibration")
    s.tg(f"k{k}", f"d{k}", "cal", "calb", wn=0.42, wp=0.42, L=0.15, lvt=False)
    s.inv(f"d{k}", f"d{k}b")
    s.nand2("ph2d", f"d{k}", f"up{k}b", comment="code high: p plate up, which subtracts")
    s.inv(f"up{k}b", f"up{k}")
    s.nand2("ph2d", f"d{k}b", f"dn{k}b")
    s.inv(f"dn{k}b", f"dn{k}")
    s.units(f"topp", f"b{k}p", 7, comment="DAC unit, 7 units: C_in/14, own instance for mismatch")
    s.units(f"topn", f"b{k}n", 7)
    s.tg(f"b{k}p", "hi", f"up{k}", f"up{k}b", wn=1, wp=2, comment="reference switches, tau 0.3 ns")
    s.tg(f"b{k}p", "lo", f"dn{k}", f"dn{k}b", wn=1, wp=2)
    s.tg(f"b{k}n", "lo", f"up{k}", f"up{k}b", wn=1, wp=2)
    s.tg(f"b{k}n", "hi", f"dn{k}", f"dn{k}b", wn=1, wp=2)
    s.tg(f"b{k}p", f"b{k}n", "ph1d", "ph1db", wn=1, wp=2, comment="reset: plates shorted to their mean, vcm")
s.write("dac")
