* Test input written for the netlist reader: unit counts of the loop's capacitors.
.subckt inbranch topp botp vgp outp
XC1 topp botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=98 m=98
XC2 vgp outp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=91 m=91
.ends
.subckt bank_g
XG0 top0p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
XG1 top1p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2 m=2
XG2 top2p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=4 m=4
XG3 top3p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=8 m=8
XG4 top4p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=16 m=16
XG5 top5p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=32 m=32
XG6 top6p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=64 m=64
.ends
.subckt bank_c
XK0 top0p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=14 m=14
XK1 top1p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=28 m=28
XK2 top2p botp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=56 m=56
XCI vgp outp sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=42 m=42
.ends
.subckt dac
XD0 topp b0p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
XD1 topp b1p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
XD2 topp b2p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
XD3 topp b3p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
XD4 topp b4p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
XD5 topp b5p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
XD6 topp b6p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=7 m=7
.ends
.subckt summer
XB sump bup sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=20 m=20
XA1 sump b1p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=15 m=15
XA0 sump b20p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
XA1 sump b21p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2 m=2
XA2 sump b22p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=4 m=4
XA3 sump b23p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=8 m=8
XA4 sump b24p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=16 m=16
.ends
