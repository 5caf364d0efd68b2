from parts import Cell
bits = 5
ports = [(p, "iopin") for p in ("vdd", "vss")] + [(p, "ipin") for p in ("x1p", "x1n", "x2p", "x2n", "inp", "inn", "vcm")] \
    + [(p, "opin") for p in ("sump", "sumn")] \
    + [(p, "ipin") for p in ("ph1d", "ph1db", "ph2d", "ph2db", "rstc", "rstcb", "cal")] \
    + [(f"a{k}", "ipin") for k in range(bits)] + [("aneg", "ipin")]
s = Cell(ports)

# decode
s.inv("cal", "calb", comment="calibration: feed-forward samples vcm")
s.inv("aneg", "anegb", comment="a2 sign")
for k in range(bits):
    s.nand2("ph1d", f"a{k}", f"s{k}b", comment=f"a2 bit {k} samples x2 only when selected")
    s.inv(f"s{k}b", f"s{k}")

for side, other in (("p", "n"), ("n", "p")):
    # input and sign select
    s.tg(f"in{side}", f"u{side}", "calb", "cal", wn=2, wp=4, comment="input, 0.2 pF branch")
    s.tg("vcm", f"u{side}", "cal", "calb", wn=2, wp=4)
    s.tg(f"x2{side}", f"x2s{side}", "anegb", "aneg", wn=2, wp=4, comment="a2 sign, crosses x2 for negative a2")
    s.tg(f"x2{other}", f"x2s{side}", "aneg", "anegb", wn=2, wp=4)

    # fixed branches
    s.units(f"sum{side}", f"bu{side}", 40, comment="C_b, 40 units: the unit weight, large against the comparators' 0.5 pF")
    s.tg(f"u{side}", f"bu{side}", "ph1d", "ph1db", wn=2, wp=4, comment="bottom plates follow the signals in phase 1")
    s.tg(f"bu{side}", "vcm", "ph2d", "ph2db", wn=2, wp=4)
    s.units(f"sum{side}", f"b1{side}", 30, comment="a1 = 30/40")
    s.tg(f"x1{side}", f"b1{side}", "ph1d", "ph1db", wn=2, wp=4)
    s.tg(f"b1{side}", "vcm", "ph2d", "ph2db", wn=2, wp=4)

    # a2 bank
    for k in range(bits):
        weight = 2 ** (k + 1)
        s.units(f"sum{side}", f"b2{k}{side}", weight, comment=f"a2 bit {k}, {weight} units of 1/40")
        s.tg(f"x2s{side}", f"b2{k}{side}", f"s{k}", f"s{k}b", wn=1, wp=2)
        s.tg(f"b2{k}{side}", "vcm", f"s{k}b", f"s{k}", wn=1, wp=2, comment="unselected units stay on vcm")

    # summing node

    s.tg(f"sum{side}", "vcm", "ph2d", "ph2db", wn=1, wp=2, comment="summing node reset on the delayed phase 2, after the comparators decide")
    s.tg(f"sum{side}", "vcm", "rstc", "rstcb", wn=0.42, wp=0.84, comment="held on vcm in core reset")
s.write("summer")
