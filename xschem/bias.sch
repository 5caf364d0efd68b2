v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/bias.py; edit that script, not this file.} -400 20 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=en}
C {opin.sym} -400 220 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 260 0 0 {name=p5 lab=ib2}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 W=25 L=2 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 2 0 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=vp}
C {lab_pin.sym} 220 170 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {mirror, 1 um fingers, L 2 for ro} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MP2 W=25 L=2 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 230 2 0 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_pin.sym} 480 170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror diode, 10 uA} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN1 W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 2 0 {name=l9 sig_type=std_logic lab=vn}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 740 230 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {gm/id near 12 at 10 uA} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MN2 W=6 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 2 0 {name=l13 sig_type=std_logic lab=vp}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1000 230 2 0 {name=l15 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1000 200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {4x MN1, so gm of MN1 is 1/R} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 200 0 0 {name=RB L=14.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 170 2 0 {name=l17 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1240 230 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 7 kohm, 10 uA at tt} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MO1 W=21 L=2 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 2 0 {name=l20 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1480 200 0 0 {name=l21 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520 170 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 200 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {8.4 uA, 21 fingers} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MO2 W=26 L=2 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 2 0 {name=l24 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1740 200 0 0 {name=l25 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1780 170 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 200 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {10.4 uA, 26 fingers: the second OTA at 1.24 times the first, because the g bank and summer load x2 while it settles} 1700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MSU W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 230 2 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 2000 200 0 0 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2040 170 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 200 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MSS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 2 0 {name=l32 sig_type=std_logic lab=st}
C {lab_pin.sym} 2260 200 0 0 {name=l33 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2300 230 2 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 200 2 0 {name=l35 sig_type=std_logic lab=vss}
T {sense, overrides the pull-up once vn is up} 2220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 200 0 0 {name=MSK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 170 2 0 {name=l36 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2520 200 0 0 {name=l37 sig_type=std_logic lab=st}
C {lab_pin.sym} 2560 230 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 200 2 0 {name=l39 sig_type=std_logic lab=vss}
T {kick, pulls vp down while the core is off} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MEP W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 2 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 400 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 370 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 2 0 {name=l43 sig_type=std_logic lab=vdd}
T {enable inverter} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 370 2 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 400 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 430 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 2 0 {name=l47 sig_type=std_logic lab=vss}
T {enable inverter} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MZP W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 2 0 {name=l48 sig_type=std_logic lab=vp}
C {lab_pin.sym} 700 400 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 370 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 2 0 {name=l51 sig_type=std_logic lab=vdd}
T {vp to vdd when off} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MZN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 2 0 {name=l52 sig_type=std_logic lab=vn}
C {lab_pin.sym} 960 400 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 430 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 400 2 0 {name=l55 sig_type=std_logic lab=vss}
T {vn to vss when off} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MZS W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 2 0 {name=l56 sig_type=std_logic lab=st}
C {lab_pin.sym} 1220 400 0 0 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 430 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 400 2 0 {name=l59 sig_type=std_logic lab=vss}
T {st to vss when off} 1180 445 0 0 0.2 0.2 {}
