* Resonator: the two integrators in their loop

.include integrator1.sp
.include integrator2.sp

.subckt resonator vdd vss inp inn x1p x1n x2p x2n vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl ib1 ib2 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6
+ g0 g1 g2 g3 g4 g5 g6 c0 c1 c2
xint1 vdd vss inp inn x2p x2n x1p x1n vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl ib1 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6 g0 g1 g2 g3 g4 g5 g6 integrator1
xint2 vdd vss x1p x1n x2p x2n vcm vcmi ib2 en ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb c0 c1 c2 integrator2
.ends
