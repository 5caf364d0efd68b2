* First integrator: input branch, g bank, DAC and the first OTA

.subckt integrator1 vdd vss inp inn x2p x2n outp outn vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl ib en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6 g0 g1 g2 g3 g4 g5 g6
* The OTA's phases are crossed so that its CMFB refresh capacitors load the
* output in the hold phase (ph1) and not while it integrates (ph2).
xota vdd vss vgn vgp outp outn vcm ib en rstc ph2 ph1 ctrl ctrl ota
xin vdd vss inp inn vcm vcmi vrefpl vrefnl vgp vgn outp outn ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q3 inbranch

* The g bank samples x2 crossed, so it subtracts g x2.
xbank vdd vss x2n x2p vcm vcmi vgp vgn ph1 ph2 ph1d ph1db ph2d ph2db g0 g1 g2 g3 g4 g5 g6 bank_g
xdac vdd vss vgp vgn vrefp vrefn vrefpc vrefnc vcmi ph1 ph2 ph1d ph1db ph2d ph2db cal
+ q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6 dac

* WIRE LOADS
* Virtual grounds: the input branch's and DAC's top-plate vias and switch
* routing, about 20 fF a side; the g bank's share is in its extraction.
xwgp vgp vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xwgn vgn vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
* C_i1 plate fringe. A drawn unit carries about 0.59 fF more between its
* plates than the model's area gives (the extracted g bank), so C_i1's 91
* units get 54 fF to keep g and c1 as drawn units of both will set them. It is
* a plain capacitor, as the extraction gives the bank's: the kit has no device
* for it, and a MIM would follow the cap corner, which the fringe does not.
cwip vgp outp 54f
cwin vgn outn 54f
* Outputs: routing to the c bank and the summer, about 60 fF a side.
xwop outp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xwon outn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* Routing from x2 to the g bank, about 20 fF a side; its bottom plates are in its extraction.
xwxp x2p vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xwxn x2n vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
.ends
