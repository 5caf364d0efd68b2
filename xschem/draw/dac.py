from parts import Cell
units = 7
ports = [(p, "iopin") for p in ("vdd", "vss")] + [(p, "iopin") for p in ("vgp", "vgn")] \
    + [(p, "ipin") for p in ("vrefp", "vrefn", "vrefpc", "vrefnc", "vcmi", "ph1", "ph2", "ph1d", "ph1db", "ph2d", "ph2db", "cal")] \
    + [(f"q{k}", "ipin") for k in range(units)] + [(f"k{k}", "ipin") for k in range(units)]
s = Cell(ports)

# reference select
# The rails reach the references only in ph2d. In phase 1 they float with the
# plates, which the reset gates short to their mean, so the unit switches can
# follow the code directly and need no gating of their own.
s.inv("cal", "calb", comment="calibration decode")
s.nand2("ph2d", "calb", "normb", comment="rails on normal references in ph2d")
s.inv("normb", "norm", wn=2, wp=4, comment="drives two rail gates")
s.nand2("ph2d", "cal", "trimb", comment="rails on reduced references in ph2d")
s.inv("trimb", "trim", wn=2, wp=4, comment="drives two rail gates")
s.tg("vrefp", "hi", "norm", "normb", wn=8, wp=16, comment="normal references, shared by 7 units; 8/16 um for x1 settling at ss")
s.tg("vrefn", "lo", "norm", "normb", wn=8, wp=16)
s.tg("vrefpc", "hi", "trim", "trimb", wn=8, wp=16, comment="reduced references in calibration")
s.tg("vrefnc", "lo", "trim", "trimb", wn=8, wp=16)

# shared top plates
for side in "pn":
    s.nsw(f"top{side}", "vcmi", "ph1", W=2, comment="top plates to vcmi, 0.54 pF")
    s.nsw(f"top{side}", f"vg{side}", "ph2", W=2, comment="top plates to virtual ground, 2 um for x1 settling")

# units
for k in range(units):
    s.tg(f"q{k}", f"d{k}", "calb", "cal", wn=0.42, wp=0.42, L=0.2, lvt=False, comment=f"unit {k} code: q, or calcode in calibration; L 0.2 as the static logic")
    s.tg(f"k{k}", f"d{k}", "cal", "calb", wn=0.42, wp=0.42, L=0.2, lvt=False)
    s.inv(f"d{k}", f"up{k}b", wn=0.84, wp=1.68, comment="drives four switch gates and the next inverter")
    s.inv(f"up{k}b", f"up{k}", wn=0.84, wp=1.68, comment="drives four switch gates")
    s.units(f"topp", f"b{k}p", 7, comment="DAC unit, 7 units: C_in/14, own instance for mismatch")
    s.units(f"topn", f"b{k}n", 7)
    s.tg(f"b{k}p", "hi", f"up{k}", f"up{k}b", wn=2, wp=4, comment="rail switches, code high: p plate up, which subtracts")
    s.tg(f"b{k}p", "lo", f"up{k}b", f"up{k}", wn=2, wp=4)
    s.tg(f"b{k}n", "lo", f"up{k}", f"up{k}b", wn=2, wp=4)
    s.tg(f"b{k}n", "hi", f"up{k}b", f"up{k}", wn=2, wp=4)
    s.tg(f"b{k}p", f"b{k}n", "ph1d", "ph1db", wn=2, wp=4, comment="reset: plates shorted to their mean, vcm")
s.write("dac")
