from schgen import Sch

# SIZES (um, nMOS then pMOS)
size = {
    "logic": (0.42, 0.84),
    "clkb": (1.0, 5.0),
    "clki": (1.5, 4.0),
    "nand": (2.4, 3.0),
    "phase": (3.4, 16.0),
    "phaseb": (1.7, 8.0),
    "pre": (1.2, 3.5),
    "lat": (8.0, 32.0),
    "rstc": (2.2, 7.0),
}
p_length = 0.2   # pMOS default
delay_ln = 1.8   # phid delay inverter, falling edge
delay_ln_ph1 = 6.0  # ph1d, longer, covers the comparators' decision
delay_lp = 0.8   # phid delay inverter, rising edge
gap_l = 1.3      # non-overlap pull-up, inverter
gap_l_nor = 1.0  # non-overlap pull-up, NOR with enable

s = Sch()
for name, kind in [("vdd", "iopin"), ("vss", "iopin"), ("clk", "ipin"), ("en", "ipin"), ("rst", "ipin"),
                   ("ph1", "opin"), ("ph1b", "opin"), ("ph1d", "opin"), ("ph1db", "opin"),
                   ("ph2", "opin"), ("ph2b", "opin"), ("ph2d", "opin"), ("ph2db", "opin"),
                   ("lat", "opin"), ("rstc", "opin"), ("rstcb", "opin")]:
    s.port(name, kind)
s.text(-400, 0, "pMOS L 0.2 unless noted: at ff_hot it leaks about 400x less than L 0.15")


# GATES
def fingers(width):
    return max(1, round(width / 4))


def nmos(name, d, g, src, width, length=0.15, why=""):
    s.nfet(name, d=d, g=g, s=src, b="vss", W=width, L=length, nf=fingers(width), comment=why)


def pmos(name, d, g, src, width, length=p_length, why=""):
    s.pfet(name, d=d, g=g, s=src, b="vdd", W=width, L=length, nf=fingers(width), comment=why)


def inv(name, a, y, wn, wp, ln=0.15, lp=p_length, why=""):
    nmos(f"MN{name}", y, a, "vss", wn, ln, why)
    pmos(f"MP{name}", y, a, "vdd", wp, lp, why)


def nand(name, ins, y, wn, wp, why=""):
    node = "vss"
    for k, a in enumerate(ins):
        top = y if k == len(ins) - 1 else f"{name}_n{k}"
        nmos(f"MN{name}{k}", top, a, node, wn, why=why)
        node = top
    for k, a in enumerate(ins):
        pmos(f"MP{name}{k}", y, a, "vdd", wp, why=why)


def nor(name, ins, y, wn, wp, lp=None, why=""):
    node = "vdd"
    for k, a in enumerate(ins):
        bottom = y if k == len(ins) - 1 else f"{name}_p{k}"
        width = wp[k] if isinstance(wp, tuple) else wp
        pmos(f"MP{name}{k}", bottom, a, node, width, lp[k] if lp else p_length, why)
        node = bottom
    for k, a in enumerate(ins):
        nmos(f"MN{name}{k}", y, a, "vss", wn, why=why)


def tgate(name, a, y, on, off, why=""):
    nmos(f"MN{name}", y, on, a, 0.42, why=why)
    pmos(f"MP{name}", y, off, a, 0.42, why=why)


def clocked_inv(name, a, y, on, off, why=""):
    pmos(f"MP{name}a", f"{name}_p", a, "vdd", 0.42, why=why)
    pmos(f"MP{name}b", y, off, f"{name}_p", 0.42, why=why)
    nmos(f"MN{name}b", y, on, f"{name}_n", 0.42, why=why)
    nmos(f"MN{name}a", f"{name}_n", a, "vss", 0.42, why=why)


def flop(name, d, ck, ckb, clr, clrb):
    # rising edge, clear forces q high in both latches
    ma, mb, qb, q = f"{name}_ma", f"{name}_mb", f"{name}_qb", f"{name}_q"
    tgate(f"{name}i", d, ma, ckb, ck, "min, master input")
    nor(f"{name}m", [ma, clr], mb, 0.42, 0.84, why="min, master with clear")
    clocked_inv(f"{name}mf", mb, ma, ck, ckb, "min, master keeper")
    tgate(f"{name}s", mb, qb, ck, ckb, "min, slave input")
    nand(f"{name}v", [qb, clrb], q, 0.42, 0.42, "min, slave with clear")
    clocked_inv(f"{name}sf", q, qb, ckb, ck, "min, slave keeper")
    return q, qb


# CLOCK INPUT
# clkb is low and clki high in power-down, so the phase NAND gates and the flops see a still clock
inv("enb", "en", "enb", *size["logic"], why="min, static logic")
nor("clkb", ["clk", "enb"], "clkb", *size["clkb"], why="5/1, fans out to ph2 NAND and clki")
inv("clki", "clkb", "clki", *size["clki"], why="4/1.5, fans out to ph1 NAND, lat, flops")

# PHASE GENERATORS
for k, clock, other in ((1, "clki", 2), (2, "clkb", 1)):
    ph = f"ph{k}"
    low, true, dly, dlyb, dlyt = f"{ph}_n", f"{ph}_p", f"{ph}_dly", f"{ph}_dlyb", f"{ph}_dlyt"
    nand(f"{ph}n", [clock, f"{ph}_go"], low, *size["nand"], "3/2.4, drives 20 um of driver gates")
    inv(f"{ph}drv", low, ph, *size["phase"], why="16/3.4, 0.4 ns edges into 0.3 pF")
    inv(f"{ph}pre", low, true, *size["pre"], why="3.5/1.2, predriver, keeps complement skew low")
    inv(f"{ph}bdrv", true, f"{ph}b", *size["phaseb"], why="8/1.7, 0.4 ns edges into 0.15 pF")
    if k == 1:
        # ph1d falls 1.8 ns after ph1 so that the summer's bottom plates still hold
        # the summing node while the comparators, clocked as ph1 falls, decide
        inv(f"{ph}dl", low, dly, 0.42, 0.42, delay_ln_ph1, delay_lp, why="L 6/0.8 set the ph1d delay")
    else:
        inv(f"{ph}dl", low, dly, 0.42, 0.42, delay_ln, delay_lp, why="L 1.8/0.8 set the ph2d delay")
    inv(f"{ph}dm", dly, dlyb, *size["pre"], why="3.5/1.2, sharpens the slow delay edge")
    inv(f"{ph}dt", dlyb, dlyt, *size["pre"], why="3.5/1.2, predriver for phidb")
    inv(f"{ph}ddrv", dlyb, f"{ph}d", *size["phase"], why="16/3.4, 0.4 ns edges into 0.3 pF")
    inv(f"{ph}dbdrv", dlyt, f"{ph}db", *size["phase"], why="16/3.4, 0.4 ns edges into 0.3 pF")

    # The other phase is released by this delayed phase at the output pin, so the gap
    # holds whatever the load on phid. The ph1 release also carries en.
    target = f"ph{other}_go"
    if k == 1:
        inv(f"{ph}go", f"{ph}d", target, 0.42, 0.42, 0.15, gap_l, why="pL 1.3 sets the 1.5 ns gap")
    else:
        nor(f"{ph}go", [f"{ph}d", "enb"], target, 0.42, (0.42, 0.84), lp=(gap_l_nor, p_length),
            why="pL 1.0 sets the 1.5 ns gap")

# COMPARATOR CLOCK
# lat carries 0.9 pF of comparator clock gates and kickback cancellation caps, so
# the NOR drives a two-stage buffer; a slow edge lets the summing node reset in
# phase 2 before the comparators have decided.
nor("latn", ["ph1_p", "clki"], "lat0", *size["logic"], why="min, the comparator clock's logic")
inv("latb", "lat0", "latb", 2.0, 6.0, why="2/6, taper into the lat driver")
inv("lat", "latb", "lat", *size["lat"], why="8/32: 0.3 ns edge into 0.9 pF")

# WAKE-UP COUNTER
# Ripple down-counter from 7, stopped at 0 by gating its clock. Its passing states never
# read 0, so cnt_busy does not glitch while clki is high.
nand("cntck", ["clki", "cnt_busy"], "cnt_ckb", *size["logic"], "min, counter clock gate")
inv("cntck", "cnt_ckb", "cnt_ck", *size["logic"], why="min, static logic")
q0, qb0 = flop("cnt0", "cnt0_qb", "cnt_ck", "cnt_ckb", "enb", "en")
q1, qb1 = flop("cnt1", "cnt1_qb", q0, qb0, "enb", "en")
q2, qb2 = flop("cnt2", "cnt2_qb", q1, qb1, "enb", "en")
nand("busy", [qb0, qb1, qb2], "cnt_busy", *size["logic"], "min, static logic")

# CORE RESET
nor("clear", ["rst", "enb"], "clear_b", *size["logic"], why="min, static logic")
inv("clear", "clear_b", "clear", *size["logic"], why="min, static logic")
q, qb = flop("release", "cnt_busy", "clki", "clkb", "clear", "clear_b")
inv("rstc", qb, "rstc", *size["rstc"], why="7/2.2, 0.4 ns edges into 0.2 pF")
inv("rstcb", q, "rstcb", *size["rstc"], why="7/2.2, 0.4 ns edges into 0.2 pF")

s.write("clkgen")
print(f"transistors = {sum(1 for line in s.lines if 'fet_01v8' in line)}")
