* Second integrator: c bank with its integrating capacitor, and the second OTA

.subckt integrator2 vdd vss x1p x1n outp outn vcm vcmi ib en ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb c0 c1 c2
xota vdd vss vgn vgp outp outn vcm ib en rstc ph1 ph2 ctrl ctrl ota
xbank vdd vss x1p x1n vcm vcmi vgp vgn outp outn ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb c0 c1 c2 bank_c

* WIRE LOADS
* Virtual grounds, about 30 fF a side.
xwgp vgp vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xwgn vgn vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* Outputs: routing to the g bank and the summer, about 60 fF a side.
xwop outp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xwon outn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* Bottom plates of the c bank, which x1 drives: 5% of 1.1 pF plus routing, about 80 fF a side.
xwxp x1p vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xwxn x1n vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
.ends
