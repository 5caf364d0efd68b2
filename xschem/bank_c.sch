v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/bank_c.py; edit that script, not this file.} -400 20 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 220 0 0 {name=p4 lab=xn}
C {ipin.sym} -400 260 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 300 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -400 340 0 0 {name=p7 lab=vgp}
C {iopin.sym} -400 380 0 0 {name=p8 lab=vgn}
C {iopin.sym} -400 420 0 0 {name=p9 lab=outp}
C {iopin.sym} -400 460 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 500 0 0 {name=p11 lab=ph1}
C {ipin.sym} -400 540 0 0 {name=p12 lab=ph2}
C {ipin.sym} -400 580 0 0 {name=p13 lab=ph1d}
C {ipin.sym} -400 620 0 0 {name=p14 lab=ph1db}
C {ipin.sym} -400 660 0 0 {name=p15 lab=ph2d}
C {ipin.sym} -400 700 0 0 {name=p16 lab=ph2db}
C {ipin.sym} -400 740 0 0 {name=p17 lab=rstc}
C {ipin.sym} -400 780 0 0 {name=p18 lab=rstcb}
C {ipin.sym} -400 820 0 0 {name=p19 lab=c0}
C {ipin.sym} -400 860 0 0 {name=p20 lab=c1}
C {ipin.sym} -400 900 0 0 {name=p21 lab=c2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M1 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 220 230 2 0 {name=l3 sig_type=std_logic lab=botp}
C {lab_pin.sym} 220 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {sample x1 in phase 2, shared by all bits} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M2 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 230 2 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=ph2db}
C {lab_pin.sym} 480 170 2 0 {name=l7 sig_type=std_logic lab=botp}
C {lab_pin.sym} 480 200 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M3 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 2 0 {name=l9 sig_type=std_logic lab=botp}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 740 230 2 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {bottom plates to vcm while integrating} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=M4 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 230 2 0 {name=l13 sig_type=std_logic lab=botp}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=ph1db}
C {lab_pin.sym} 1000 170 2 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 200 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=M5 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 170 2 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=ph2d}
C {lab_pin.sym} 1260 230 2 0 {name=l19 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1260 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {sample x1 in phase 2, shared by all bits} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=M6 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 230 2 0 {name=l21 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=ph2db}
C {lab_pin.sym} 1520 170 2 0 {name=l23 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1520 200 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=M7 W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 170 2 0 {name=l25 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=ph1d}
C {lab_pin.sym} 1780 230 2 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 200 2 0 {name=l28 sig_type=std_logic lab=vss}
T {bottom plates to vcm while integrating} 1700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 200 0 0 {name=M8 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 230 2 0 {name=l29 sig_type=std_logic lab=botn}
C {lab_pin.sym} 2000 200 0 0 {name=l30 sig_type=std_logic lab=ph1db}
C {lab_pin.sym} 2040 170 2 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 200 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 2 0 {name=l33 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 2260 200 0 0 {name=l34 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2300 230 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 200 2 0 {name=l36 sig_type=std_logic lab=vss}
T {bit 0 enable} 2220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 200 0 0 {name=M10 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 230 2 0 {name=l37 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 2520 200 0 0 {name=l38 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2560 170 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 200 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 2 0 {name=l41 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=c0}
C {lab_pin.sym} 220 430 2 0 {name=l43 sig_type=std_logic lab=ph2_0}
C {lab_pin.sym} 220 400 2 0 {name=l44 sig_type=std_logic lab=vss}
T {gated sampling clock, low when off} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 2 0 {name=l45 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 440 400 0 0 {name=l46 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 480 370 2 0 {name=l47 sig_type=std_logic lab=ph2_0}
C {lab_pin.sym} 480 400 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 2 0 {name=l49 sig_type=std_logic lab=ph2_0}
C {lab_pin.sym} 700 400 0 0 {name=l50 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 740 430 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 2 0 {name=l53 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 960 400 0 0 {name=l54 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1000 430 2 0 {name=l55 sig_type=std_logic lab=ph1_0}
C {lab_pin.sym} 1000 400 2 0 {name=l56 sig_type=std_logic lab=vss}
T {gated integrating clock} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 430 2 0 {name=l57 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1220 400 0 0 {name=l58 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1260 370 2 0 {name=l59 sig_type=std_logic lab=ph1_0}
C {lab_pin.sym} 1260 400 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 2 0 {name=l61 sig_type=std_logic lab=ph1_0}
C {lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 1520 430 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C17 model=cap_mim_m3_1 W=2.2 L=2.2 MF=14 spiceprefix=X}
C {lab_pin.sym} 1760 370 2 0 {name=l65 sig_type=std_logic lab=top0p}
C {lab_pin.sym} 1760 430 2 0 {name=l66 sig_type=std_logic lab=botp}
T {14 units, c step 1/3 of C_i2} 1700 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 2 0 {name=l67 sig_type=std_logic lab=top0p}
C {lab_pin.sym} 2000 400 0 0 {name=l68 sig_type=std_logic lab=ph2_0}
C {lab_pin.sym} 2040 430 2 0 {name=l69 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2040 400 2 0 {name=l70 sig_type=std_logic lab=vss}
T {top plate to vcmi, W tracks weight} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 2 0 {name=l71 sig_type=std_logic lab=top0p}
C {lab_pin.sym} 2260 400 0 0 {name=l72 sig_type=std_logic lab=ph1_0}
C {lab_pin.sym} 2300 430 2 0 {name=l73 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2300 400 2 0 {name=l74 sig_type=std_logic lab=vss}
T {top plate to virtual ground} 2220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 400 0 0 {name=C20 model=cap_mim_m3_1 W=2.2 L=2.2 MF=14 spiceprefix=X}
C {lab_pin.sym} 2540 370 2 0 {name=l75 sig_type=std_logic lab=top0n}
C {lab_pin.sym} 2540 430 2 0 {name=l76 sig_type=std_logic lab=botn}
T {14 units, c step 1/3 of C_i2} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 2 0 {name=l77 sig_type=std_logic lab=top0n}
C {lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=ph2_0}
C {lab_pin.sym} 220 630 2 0 {name=l79 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 220 600 2 0 {name=l80 sig_type=std_logic lab=vss}
T {top plate to vcmi, W tracks weight} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 2 0 {name=l81 sig_type=std_logic lab=top0n}
C {lab_pin.sym} 440 600 0 0 {name=l82 sig_type=std_logic lab=ph1_0}
C {lab_pin.sym} 480 630 2 0 {name=l83 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 480 600 2 0 {name=l84 sig_type=std_logic lab=vss}
T {top plate to virtual ground} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 2 0 {name=l85 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 700 600 0 0 {name=l86 sig_type=std_logic lab=c1}
C {lab_pin.sym} 740 630 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 2 0 {name=l88 sig_type=std_logic lab=vss}
T {bit 1 enable} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M24 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 630 2 0 {name=l89 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 960 600 0 0 {name=l90 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1000 570 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 600 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 2 0 {name=l93 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1220 600 0 0 {name=l94 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1260 630 2 0 {name=l95 sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 1260 600 2 0 {name=l96 sig_type=std_logic lab=vss}
T {gated sampling clock, low when off} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 2 0 {name=l97 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1480 600 0 0 {name=l98 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1520 570 2 0 {name=l99 sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 1520 600 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 570 2 0 {name=l101 sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 1740 600 0 0 {name=l102 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1780 630 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 600 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 2 0 {name=l105 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2000 600 0 0 {name=l106 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2040 630 2 0 {name=l107 sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 2040 600 2 0 {name=l108 sig_type=std_logic lab=vss}
T {gated integrating clock} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 630 2 0 {name=l109 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 2260 600 0 0 {name=l110 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 2300 570 2 0 {name=l111 sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 2300 600 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 600 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 570 2 0 {name=l113 sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 2520 600 0 0 {name=l114 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 2560 630 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 600 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C31 model=cap_mim_m3_1 W=2.2 L=2.2 MF=28 spiceprefix=X}
C {lab_pin.sym} 200 770 2 0 {name=l117 sig_type=std_logic lab=top1p}
C {lab_pin.sym} 200 830 2 0 {name=l118 sig_type=std_logic lab=botp}
T {28 units, c step 1/3 of C_i2} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 770 2 0 {name=l119 sig_type=std_logic lab=top1p}
C {lab_pin.sym} 440 800 0 0 {name=l120 sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 480 830 2 0 {name=l121 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 480 800 2 0 {name=l122 sig_type=std_logic lab=vss}
T {top plate to vcmi, W tracks weight} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 2 0 {name=l123 sig_type=std_logic lab=top1p}
C {lab_pin.sym} 700 800 0 0 {name=l124 sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 740 830 2 0 {name=l125 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 740 800 2 0 {name=l126 sig_type=std_logic lab=vss}
T {top plate to virtual ground} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 800 0 0 {name=C34 model=cap_mim_m3_1 W=2.2 L=2.2 MF=28 spiceprefix=X}
C {lab_pin.sym} 980 770 2 0 {name=l127 sig_type=std_logic lab=top1n}
C {lab_pin.sym} 980 830 2 0 {name=l128 sig_type=std_logic lab=botn}
T {28 units, c step 1/3 of C_i2} 920 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 2 0 {name=l129 sig_type=std_logic lab=top1n}
C {lab_pin.sym} 1220 800 0 0 {name=l130 sig_type=std_logic lab=ph2_1}
C {lab_pin.sym} 1260 830 2 0 {name=l131 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1260 800 2 0 {name=l132 sig_type=std_logic lab=vss}
T {top plate to vcmi, W tracks weight} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 2 0 {name=l133 sig_type=std_logic lab=top1n}
C {lab_pin.sym} 1480 800 0 0 {name=l134 sig_type=std_logic lab=ph1_1}
C {lab_pin.sym} 1520 830 2 0 {name=l135 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1520 800 2 0 {name=l136 sig_type=std_logic lab=vss}
T {top plate to virtual ground} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 770 2 0 {name=l137 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1740 800 0 0 {name=l138 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1780 830 2 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 800 2 0 {name=l140 sig_type=std_logic lab=vss}
T {bit 2 enable} 1700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=M38 W=0.84 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 830 2 0 {name=l141 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 2000 800 0 0 {name=l142 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2040 770 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 800 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 800 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 770 2 0 {name=l145 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2260 800 0 0 {name=l146 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2300 830 2 0 {name=l147 sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 2300 800 2 0 {name=l148 sig_type=std_logic lab=vss}
T {gated sampling clock, low when off} 2220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 800 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 830 2 0 {name=l149 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2520 800 0 0 {name=l150 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 2560 770 2 0 {name=l151 sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 2560 800 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 2 0 {name=l153 sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 180 1000 0 0 {name=l154 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 220 1030 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 970 2 0 {name=l157 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 440 1000 0 0 {name=l158 sig_type=std_logic lab=c2}
C {lab_pin.sym} 480 1030 2 0 {name=l159 sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 480 1000 2 0 {name=l160 sig_type=std_logic lab=vss}
T {gated integrating clock} 400 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1030 2 0 {name=l161 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 700 1000 0 0 {name=l162 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 740 970 2 0 {name=l163 sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 740 1000 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 970 2 0 {name=l165 sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 960 1000 0 0 {name=l166 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1000 1030 2 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1000 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1000 0 0 {name=C45 model=cap_mim_m3_1 W=2.2 L=2.2 MF=56 spiceprefix=X}
C {lab_pin.sym} 1240 970 2 0 {name=l169 sig_type=std_logic lab=top2p}
C {lab_pin.sym} 1240 1030 2 0 {name=l170 sig_type=std_logic lab=botp}
T {56 units, c step 1/3 of C_i2} 1180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M46 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 2 0 {name=l171 sig_type=std_logic lab=top2p}
C {lab_pin.sym} 1480 1000 0 0 {name=l172 sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 1520 1030 2 0 {name=l173 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1520 1000 2 0 {name=l174 sig_type=std_logic lab=vss}
T {top plate to vcmi, W tracks weight} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=M47 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 2 0 {name=l175 sig_type=std_logic lab=top2p}
C {lab_pin.sym} 1740 1000 0 0 {name=l176 sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 1780 1030 2 0 {name=l177 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1780 1000 2 0 {name=l178 sig_type=std_logic lab=vss}
T {top plate to virtual ground} 1700 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1000 0 0 {name=C48 model=cap_mim_m3_1 W=2.2 L=2.2 MF=56 spiceprefix=X}
C {lab_pin.sym} 2020 970 2 0 {name=l179 sig_type=std_logic lab=top2n}
C {lab_pin.sym} 2020 1030 2 0 {name=l180 sig_type=std_logic lab=botn}
T {56 units, c step 1/3 of C_i2} 1960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1000 0 0 {name=M49 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 970 2 0 {name=l181 sig_type=std_logic lab=top2n}
C {lab_pin.sym} 2260 1000 0 0 {name=l182 sig_type=std_logic lab=ph2_2}
C {lab_pin.sym} 2300 1030 2 0 {name=l183 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2300 1000 2 0 {name=l184 sig_type=std_logic lab=vss}
T {top plate to vcmi, W tracks weight} 2220 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1000 0 0 {name=M50 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 970 2 0 {name=l185 sig_type=std_logic lab=top2n}
C {lab_pin.sym} 2520 1000 0 0 {name=l186 sig_type=std_logic lab=ph1_2}
C {lab_pin.sym} 2560 1030 2 0 {name=l187 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2560 1000 2 0 {name=l188 sig_type=std_logic lab=vss}
T {top plate to virtual ground} 2480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C51 model=cap_mim_m3_1 W=2.2 L=2.2 MF=42 spiceprefix=X}
C {lab_pin.sym} 200 1170 2 0 {name=l189 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 200 1230 2 0 {name=l190 sig_type=std_logic lab=outp}
T {C_i2, 42 units} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 2 0 {name=l191 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 440 1200 0 0 {name=l192 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 480 1230 2 0 {name=l193 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 480 1200 2 0 {name=l194 sig_type=std_logic lab=vss}
T {reset virtual ground} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1200 0 0 {name=M53 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1170 2 0 {name=l195 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 1200 0 0 {name=l196 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 740 1230 2 0 {name=l197 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 740 1200 2 0 {name=l198 sig_type=std_logic lab=vss}
T {reset output to vcm} 660 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1200 0 0 {name=M54 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1230 2 0 {name=l199 sig_type=std_logic lab=outp}
C {lab_pin.sym} 960 1200 0 0 {name=l200 sig_type=std_logic lab=rstcb}
C {lab_pin.sym} 1000 1170 2 0 {name=l201 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 1200 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1200 0 0 {name=C55 model=cap_mim_m3_1 W=2.2 L=2.2 MF=42 spiceprefix=X}
C {lab_pin.sym} 1240 1170 2 0 {name=l203 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1240 1230 2 0 {name=l204 sig_type=std_logic lab=outn}
T {C_i2, 42 units} 1180 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M56 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 2 0 {name=l205 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1480 1200 0 0 {name=l206 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 1520 1230 2 0 {name=l207 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1520 1200 2 0 {name=l208 sig_type=std_logic lab=vss}
T {reset virtual ground} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1200 0 0 {name=M57 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1170 2 0 {name=l209 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1740 1200 0 0 {name=l210 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 1780 1230 2 0 {name=l211 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 1200 2 0 {name=l212 sig_type=std_logic lab=vss}
T {reset output to vcm} 1700 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1200 0 0 {name=M58 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 1230 2 0 {name=l213 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 1200 0 0 {name=l214 sig_type=std_logic lab=rstcb}
C {lab_pin.sym} 2040 1170 2 0 {name=l215 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2040 1200 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1200 0 0 {name=M59 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1170 2 0 {name=l217 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2260 1200 0 0 {name=l218 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 2300 1230 2 0 {name=l219 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 2300 1200 2 0 {name=l220 sig_type=std_logic lab=vss}
T {virtual grounds shorted in reset} 2220 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 1200 0 0 {name=M60 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 1170 2 0 {name=l221 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2520 1200 0 0 {name=l222 sig_type=std_logic lab=rstc}
C {lab_pin.sym} 2560 1230 2 0 {name=l223 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2560 1200 2 0 {name=l224 sig_type=std_logic lab=vss}
T {outputs shorted in reset} 2480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=M61 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1430 2 0 {name=l225 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 1400 0 0 {name=l226 sig_type=std_logic lab=rstcb}
C {lab_pin.sym} 220 1370 2 0 {name=l227 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 1400 2 0 {name=l228 sig_type=std_logic lab=vdd}
