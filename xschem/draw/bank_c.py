from parts import Cell
bits = 3
ports = [(p, "iopin") for p in ("vdd", "vss")] + [(p, "ipin") for p in ("xp", "xn", "vcm", "vcmi")] + [(p, "iopin") for p in ("vgp", "vgn", "outp", "outn")] \
    + [(p, "ipin") for p in ("ph1", "ph2", "ph1d", "ph1db", "ph2d", "ph2db", "rstc", "rstcb")] + [(f"c{k}", "ipin") for k in range(bits)]
s = Cell(ports)

# shared bottom plates
for side in "pn":
    s.tg(f"x{side}", f"bot{side}", "ph2d", "ph2db", wn=8, wp=16, comment="sample x1 in phase 2, shared by all bits; 8/16 um for x2 settling at ss")
    s.tg(f"bot{side}", "vcm", "ph1d", "ph1db", wn=8, wp=16, comment="bottom plates to vcm while integrating")

# gated bits
for k in range(bits):
    weight = 14 * 2 ** k
    w = round(0.06 * weight, 2)
    s.inv(f"c{k}", f"c{k}b", comment=f"bit {k} enable")
    s.gate_clock("ph2", f"c{k}", f"c{k}b", f"ph2_{k}", comment="gated sampling clock, low when off")
    s.gate_clock("ph1", f"c{k}", f"c{k}b", f"ph1_{k}", comment="gated integrating clock")
    for side in "pn":
        s.units(f"top{k}{side}", f"bot{side}", weight, comment=f"{weight} units, c step 1/3 of C_i2")
        s.nsw(f"top{k}{side}", "vcmi", f"ph2_{k}", W=w, comment="top plate to vcmi, W tracks weight")
        s.nsw(f"top{k}{side}", f"vg{side}", f"ph1_{k}", W=w, comment="top plate to virtual ground")

# integrating capacitor and reset
s.integrating_caps(42, "C_i2, 42 units")
s.write("bank_c")
