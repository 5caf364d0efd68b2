from parts import Cell
bits = 7
ports = [(p, "iopin") for p in ("vdd", "vss")] + [(p, "ipin") for p in ("xp", "xn", "vcm", "vcmi")] + [(p, "iopin") for p in ("vgp", "vgn")] \
    + [(p, "ipin") for p in ("ph1", "ph2", "ph1d", "ph1db", "ph2d", "ph2db")] + [(f"g{k}", "ipin") for k in range(bits)]
s = Cell(ports)

# shared bottom plates
for side in "pn":
    s.tg(f"x{side}", f"bot{side}", "ph1d", "ph1db", comment="sample x2, shared by all bits; lvt for ss_cold")
    s.tg(f"bot{side}", "vcm", "ph2d", "ph2db", comment="bottom plates to vcm while integrating")

# gated bits
for k in range(bits):
    weight = 2 ** k
    w = max(0.42, round(0.03 * weight, 2))
    s.inv(f"g{k}", f"g{k}b", comment=f"bit {k} enable")
    s.gate_clock("ph1", f"g{k}", f"g{k}b", f"ph1_{k}", comment="gated sampling clock, low when off")
    s.gate_clock("ph2", f"g{k}", f"g{k}b", f"ph2_{k}", comment="gated integrating clock")
    for side in "pn":
        s.units(f"top{k}{side}", f"bot{side}", weight, comment=f"{weight} units of 11 fF")
        s.nsw(f"top{k}{side}", "vcmi", f"ph1_{k}", W=w, comment=f"top plate to vcmi, W tracks weight")
        s.nsw(f"top{k}{side}", f"vg{side}", f"ph2_{k}", W=w, comment="top plate to virtual ground")
s.write("bank_g")
