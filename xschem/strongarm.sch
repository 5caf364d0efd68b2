v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/strongarm.py; edit that script, not this file.} -400 20 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=sigp}
C {ipin.sym} -400 220 0 0 {name=p4 lab=sign}
C {ipin.sym} -400 260 0 0 {name=p5 lab=refp}
C {ipin.sym} -400 300 0 0 {name=p6 lab=refn}
C {ipin.sym} -400 340 0 0 {name=p7 lab=clk}
C {ipin.sym} -400 380 0 0 {name=p8 lab=rst}
C {opin.sym} -400 420 0 0 {name=p9 lab=q}
C {opin.sym} -400 460 0 0 {name=p10 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M0 W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 230 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {tail switch, low current keeps the input pair near weak inversion for gain} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M1 W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 2 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=sigp}
C {lab_pin.sym} 480 230 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {WL 16 um2 for 0.84 mV sigma Vt, four devices in the offset} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M2 W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 2 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=refn}
C {lab_pin.sym} 740 230 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {matches M1, reference pair} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M3 W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 2 0 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1000 230 2 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {matches M1} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M4 W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 2 0 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1260 230 2 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {matches M1, reference pair} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M5 W=3 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 2 0 {name=l21 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1520 230 2 0 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1520 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {WL 1.2 um2, latch offset divided by the input gain} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=M6 W=3 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 2 0 {name=l25 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1780 230 2 0 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1780 200 2 0 {name=l28 sig_type=std_logic lab=vss}
T {matches M5} 1700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=M7 W=3 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 230 2 0 {name=l29 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2000 200 0 0 {name=l30 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2040 170 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 200 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {WL 1.2 um2 for matching, engages late} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 200 0 0 {name=M8 W=3 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 230 2 0 {name=l33 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2260 200 0 0 {name=l34 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2300 170 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 200 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {matches M7} 2220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 230 2 0 {name=l37 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2520 200 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2560 170 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 200 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {resets oa within the 50 ns low phase} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 2 0 {name=l41 sig_type=std_logic lab=ob}
C {lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 370 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {matches M9} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 2 0 {name=l45 sig_type=std_logic lab=xa}
C {lab_pin.sym} 440 400 0 0 {name=l46 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 370 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 400 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {resets xa to clear memory of the last decision} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 2 0 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 700 400 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 740 370 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {matches M11} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 400 0 0 {name=C1 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 370 2 0 {name=l53 sig_type=std_logic lab=sigp}
C {lab_pin.sym} 980 430 2 0 {name=l54 sig_type=std_logic lab=clk}
T {28 fF, cancels the channel charge of M1 at 0.9 V} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C2 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 370 2 0 {name=l55 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1240 430 2 0 {name=l56 sig_type=std_logic lab=clk}
T {matches C1} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C3 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 2 0 {name=l57 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1500 430 2 0 {name=l58 sig_type=std_logic lab=clk}
T {matches C1} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C4 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 2 0 {name=l59 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1760 430 2 0 {name=l60 sig_type=std_logic lab=clk}
T {matches C1} 1700 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 2 0 {name=l61 sig_type=std_logic lab=na}
C {lab_pin.sym} 2000 400 0 0 {name=l62 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2040 430 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 400 2 0 {name=l64 sig_type=std_logic lab=vss}
T {small load on oa} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 2 0 {name=l65 sig_type=std_logic lab=na}
C {lab_pin.sym} 2260 400 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2300 430 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 400 2 0 {name=l68 sig_type=std_logic lab=vss}
T {holds na low in reset} 2220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 400 0 0 {name=M15 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 430 2 0 {name=l69 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2520 400 0 0 {name=l70 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2560 370 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 400 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {series pair, 2x for stack} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M16 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 2 0 {name=l73 sig_type=std_logic lab=na}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=oa}
C {lab_pin.sym} 220 570 2 0 {name=l75 sig_type=std_logic lab=pa}
C {lab_pin.sym} 220 600 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {series pair, 2x for stack} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 2 0 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 600 0 0 {name=l78 sig_type=std_logic lab=ob}
C {lab_pin.sym} 480 630 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 2 0 {name=l80 sig_type=std_logic lab=vss}
T {matches M13} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 2 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 600 0 0 {name=l82 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 630 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 2 0 {name=l84 sig_type=std_logic lab=vss}
T {matches M14} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=M19 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 630 2 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 960 600 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1000 570 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 600 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {matches M15} 920 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M20 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 630 2 0 {name=l89 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 600 0 0 {name=l90 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1260 570 2 0 {name=l91 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 600 2 0 {name=l92 sig_type=std_logic lab=vdd}
T {matches M16} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l93 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 630 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 2 0 {name=l96 sig_type=std_logic lab=vss}
T {minimum, latch only drives buffers} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 570 2 0 {name=l97 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1740 600 0 0 {name=l98 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1780 630 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 600 2 0 {name=l100 sig_type=std_logic lab=vss}
T {minimum} 1700 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 570 2 0 {name=l101 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2000 600 0 0 {name=l102 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2040 630 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 600 2 0 {name=l104 sig_type=std_logic lab=vss}
T {reset pull-down} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=M24 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 630 2 0 {name=l105 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2260 600 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2300 570 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 600 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {3-high stack, 3x} 2220 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 600 0 0 {name=M25 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 630 2 0 {name=l109 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2520 600 0 0 {name=l110 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2560 570 2 0 {name=l111 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2560 600 2 0 {name=l112 sig_type=std_logic lab=vdd}
T {3-high stack, 3x} 2480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M26 W=1.5 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 2 0 {name=l113 sig_type=std_logic lab=sq}
C {lab_pin.sym} 180 800 0 0 {name=l114 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 220 770 2 0 {name=l115 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 220 800 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {3-high stack, 3x} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 770 2 0 {name=l117 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 440 800 0 0 {name=l118 sig_type=std_logic lab=na}
C {lab_pin.sym} 480 830 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 800 2 0 {name=l120 sig_type=std_logic lab=vss}
T {minimum} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 2 0 {name=l121 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 700 800 0 0 {name=l122 sig_type=std_logic lab=sq}
C {lab_pin.sym} 740 830 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 800 2 0 {name=l124 sig_type=std_logic lab=vss}
T {minimum} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=M29 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 830 2 0 {name=l125 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 960 800 0 0 {name=l126 sig_type=std_logic lab=na}
C {lab_pin.sym} 1000 770 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 800 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {2-high stack, 2x} 920 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=M30 W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 830 2 0 {name=l129 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1220 800 0 0 {name=l130 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1260 770 2 0 {name=l131 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1260 800 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {2-high stack, 2x} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 2 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 800 0 0 {name=l134 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1520 830 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 2 0 {name=l136 sig_type=std_logic lab=vss}
T {drives 10 fF DAC logic plus wire} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 800 0 0 {name=M32 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 830 2 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 1740 800 0 0 {name=l138 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1780 770 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {2x for mobility} 1700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 800 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 770 2 0 {name=l141 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2000 800 0 0 {name=l142 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2040 830 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 800 2 0 {name=l144 sig_type=std_logic lab=vss}
T {matches M31} 1960 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 800 0 0 {name=M34 W=2 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 830 2 0 {name=l145 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2260 800 0 0 {name=l146 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2300 770 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 800 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {matches M32} 2220 845 0 0 0.2 0.2 {}
