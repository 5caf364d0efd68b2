* nepsdm: bandpass delta-sigma modulator core

.include resonator.sp
.include quantizer.sp

.subckt nepsdm vdd vss inp inn vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl clk en rst cal
+ k0 k1 k2 k3 k4 k5 k6 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg q0 q1 q2 q3 q4 q5 q6
xbias vdd vss en ib1 ib2 bias
xclk vdd vss clk en rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat rstc rstcb clkgen
xres vdd vss inp inn x1p x1n x2p x2n vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl ib1 ib2 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6
+ g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 resonator
xsum vdd vss x1p x1n x2p x2n inp inn vcm sump sumn ph1d ph1db ph2d ph2db rstc rstcb cal
+ a0 a1 a2 a3 a4 aneg summer
xq vdd vss sump sumn vrefp vrefn en lat rstc q0 q1 q2 q3 q4 q5 q6 quantizer

* WIRE LOADS
* Phase lines run the length of the banks, about 80 fF each; the delayed phases also reach the summer.
xwph1 ph1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xwph2 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xwph1d ph1d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwph2d ph2d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwph1db ph1db vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwph2db ph2db vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Summing nodes: bottom plates of the summer lie on x1, x2 and the input; its top plates and the comparator inputs, about 25 fF.
xwsp sump vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xwsn sumn vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xwb1p x1p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwb1n x1n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwb2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xwb2n x2n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Input pins: C_in and C_b bottom plates and routing, about 80 fF a side.
xwip inp vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xwin inn vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
.ends
