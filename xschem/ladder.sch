v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/ladder.py; edit that script, not this file.} -400 20 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 180 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 220 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 260 0 0 {name=p5 lab=en}
C {opin.sym} -400 300 0 0 {name=p6 lab=t0}
C {opin.sym} -400 340 0 0 {name=p7 lab=t1}
C {opin.sym} -400 380 0 0 {name=p8 lab=t2}
C {opin.sym} -400 420 0 0 {name=p9 lab=t3}
C {opin.sym} -400 460 0 0 {name=p10 lab=t4}
C {opin.sym} -400 500 0 0 {name=p11 lab=t5}
C {opin.sym} -400 540 0 0 {name=p12 lab=t6}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 230 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum inverter} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 230 2 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {minimum inverter, 2x for mobility} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M3 W=24 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 2 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 170 2 0 {name=l11 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 740 200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {about 0.3 kohm at 1.3 V with body effect, 0.5 % of the string} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 2 0 {name=l13 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 230 2 0 {name=l15 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1000 200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {about 0.2 kohm at 0.5 V, near M3} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 2 0 {name=l17 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 230 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {parks the string and taps at vss when off} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 200 0 0 {name=RA1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 170 2 0 {name=l21 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 230 2 0 {name=l22 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1480 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {upper 33 units, 1 kohm each, keep the string near 11 uA} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 200 0 0 {name=RA2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 170 2 0 {name=l24 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1760 230 2 0 {name=l25 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {unit of the upper string} 1700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 200 0 0 {name=RA3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 170 2 0 {name=l27 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2020 230 2 0 {name=l28 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2000 200 0 0 {name=l29 sig_type=std_logic lab=vss}
T {unit of the upper string} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 200 0 0 {name=RA4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 170 2 0 {name=l30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2280 230 2 0 {name=l31 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2260 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {unit of the upper string} 2220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 200 0 0 {name=RA5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 170 2 0 {name=l33 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2540 230 2 0 {name=l34 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2520 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {unit of the upper string} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 400 0 0 {name=RA6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 2 0 {name=l36 sig_type=std_logic lab=a5}
C {lab_pin.sym} 200 430 2 0 {name=l37 sig_type=std_logic lab=a6}
C {lab_pin.sym} 180 400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {unit of the upper string} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 400 0 0 {name=RA7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 2 0 {name=l39 sig_type=std_logic lab=a6}
C {lab_pin.sym} 460 430 2 0 {name=l40 sig_type=std_logic lab=a7}
C {lab_pin.sym} 440 400 0 0 {name=l41 sig_type=std_logic lab=vss}
T {unit of the upper string} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 400 0 0 {name=RA8 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 2 0 {name=l42 sig_type=std_logic lab=a7}
C {lab_pin.sym} 720 430 2 0 {name=l43 sig_type=std_logic lab=a8}
C {lab_pin.sym} 700 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {unit of the upper string} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 400 0 0 {name=RA9 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 2 0 {name=l45 sig_type=std_logic lab=a8}
C {lab_pin.sym} 980 430 2 0 {name=l46 sig_type=std_logic lab=a9}
C {lab_pin.sym} 960 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {unit of the upper string} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 400 0 0 {name=RA10 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 2 0 {name=l48 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1240 430 2 0 {name=l49 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1220 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {unit of the upper string} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 400 0 0 {name=RA11 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 2 0 {name=l51 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1500 430 2 0 {name=l52 sig_type=std_logic lab=a11}
C {lab_pin.sym} 1480 400 0 0 {name=l53 sig_type=std_logic lab=vss}
T {unit of the upper string} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 400 0 0 {name=RA12 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 370 2 0 {name=l54 sig_type=std_logic lab=a11}
C {lab_pin.sym} 1760 430 2 0 {name=l55 sig_type=std_logic lab=a12}
C {lab_pin.sym} 1740 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {unit of the upper string} 1700 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 400 0 0 {name=RA13 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 370 2 0 {name=l57 sig_type=std_logic lab=a12}
C {lab_pin.sym} 2020 430 2 0 {name=l58 sig_type=std_logic lab=a13}
C {lab_pin.sym} 2000 400 0 0 {name=l59 sig_type=std_logic lab=vss}
T {unit of the upper string} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 400 0 0 {name=RA14 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 370 2 0 {name=l60 sig_type=std_logic lab=a13}
C {lab_pin.sym} 2280 430 2 0 {name=l61 sig_type=std_logic lab=a14}
C {lab_pin.sym} 2260 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {unit of the upper string} 2220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 400 0 0 {name=RA15 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 370 2 0 {name=l63 sig_type=std_logic lab=a14}
C {lab_pin.sym} 2540 430 2 0 {name=l64 sig_type=std_logic lab=a15}
C {lab_pin.sym} 2520 400 0 0 {name=l65 sig_type=std_logic lab=vss}
T {unit of the upper string} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 600 0 0 {name=RA16 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 2 0 {name=l66 sig_type=std_logic lab=a15}
C {lab_pin.sym} 200 630 2 0 {name=l67 sig_type=std_logic lab=a16}
C {lab_pin.sym} 180 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {unit of the upper string} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 600 0 0 {name=RA17 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 570 2 0 {name=l69 sig_type=std_logic lab=a16}
C {lab_pin.sym} 460 630 2 0 {name=l70 sig_type=std_logic lab=a17}
C {lab_pin.sym} 440 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {unit of the upper string} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 600 0 0 {name=RA18 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 2 0 {name=l72 sig_type=std_logic lab=a17}
C {lab_pin.sym} 720 630 2 0 {name=l73 sig_type=std_logic lab=a18}
C {lab_pin.sym} 700 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {unit of the upper string} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 600 0 0 {name=RA19 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 570 2 0 {name=l75 sig_type=std_logic lab=a18}
C {lab_pin.sym} 980 630 2 0 {name=l76 sig_type=std_logic lab=a19}
C {lab_pin.sym} 960 600 0 0 {name=l77 sig_type=std_logic lab=vss}
T {unit of the upper string} 920 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 600 0 0 {name=RA20 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 570 2 0 {name=l78 sig_type=std_logic lab=a19}
C {lab_pin.sym} 1240 630 2 0 {name=l79 sig_type=std_logic lab=a20}
C {lab_pin.sym} 1220 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {unit of the upper string} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 600 0 0 {name=RA21 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 2 0 {name=l81 sig_type=std_logic lab=a20}
C {lab_pin.sym} 1500 630 2 0 {name=l82 sig_type=std_logic lab=a21}
C {lab_pin.sym} 1480 600 0 0 {name=l83 sig_type=std_logic lab=vss}
T {unit of the upper string} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 600 0 0 {name=RA22 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 570 2 0 {name=l84 sig_type=std_logic lab=a21}
C {lab_pin.sym} 1760 630 2 0 {name=l85 sig_type=std_logic lab=a22}
C {lab_pin.sym} 1740 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {unit of the upper string} 1700 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 600 0 0 {name=RA23 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 570 2 0 {name=l87 sig_type=std_logic lab=a22}
C {lab_pin.sym} 2020 630 2 0 {name=l88 sig_type=std_logic lab=a23}
C {lab_pin.sym} 2000 600 0 0 {name=l89 sig_type=std_logic lab=vss}
T {unit of the upper string} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 600 0 0 {name=RA24 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 570 2 0 {name=l90 sig_type=std_logic lab=a23}
C {lab_pin.sym} 2280 630 2 0 {name=l91 sig_type=std_logic lab=a24}
C {lab_pin.sym} 2260 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {unit of the upper string} 2220 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 600 0 0 {name=RA25 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 570 2 0 {name=l93 sig_type=std_logic lab=a24}
C {lab_pin.sym} 2540 630 2 0 {name=l94 sig_type=std_logic lab=a25}
C {lab_pin.sym} 2520 600 0 0 {name=l95 sig_type=std_logic lab=vss}
T {unit of the upper string} 2480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 800 0 0 {name=RA26 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 2 0 {name=l96 sig_type=std_logic lab=a25}
C {lab_pin.sym} 200 830 2 0 {name=l97 sig_type=std_logic lab=a26}
C {lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=vss}
T {unit of the upper string} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 800 0 0 {name=RA27 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 770 2 0 {name=l99 sig_type=std_logic lab=a26}
C {lab_pin.sym} 460 830 2 0 {name=l100 sig_type=std_logic lab=a27}
C {lab_pin.sym} 440 800 0 0 {name=l101 sig_type=std_logic lab=vss}
T {unit of the upper string} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 800 0 0 {name=RA28 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 770 2 0 {name=l102 sig_type=std_logic lab=a27}
C {lab_pin.sym} 720 830 2 0 {name=l103 sig_type=std_logic lab=a28}
C {lab_pin.sym} 700 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {unit of the upper string} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 800 0 0 {name=RA29 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 770 2 0 {name=l105 sig_type=std_logic lab=a28}
C {lab_pin.sym} 980 830 2 0 {name=l106 sig_type=std_logic lab=a29}
C {lab_pin.sym} 960 800 0 0 {name=l107 sig_type=std_logic lab=vss}
T {unit of the upper string} 920 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 800 0 0 {name=RA30 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 770 2 0 {name=l108 sig_type=std_logic lab=a29}
C {lab_pin.sym} 1240 830 2 0 {name=l109 sig_type=std_logic lab=a30}
C {lab_pin.sym} 1220 800 0 0 {name=l110 sig_type=std_logic lab=vss}
T {unit of the upper string} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 800 0 0 {name=RA31 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 2 0 {name=l111 sig_type=std_logic lab=a30}
C {lab_pin.sym} 1500 830 2 0 {name=l112 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1480 800 0 0 {name=l113 sig_type=std_logic lab=vss}
T {unit of the upper string} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 800 0 0 {name=RA32 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 770 2 0 {name=l114 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1760 830 2 0 {name=l115 sig_type=std_logic lab=a32}
C {lab_pin.sym} 1740 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {unit of the upper string} 1700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 800 0 0 {name=RA33 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 770 2 0 {name=l117 sig_type=std_logic lab=a32}
C {lab_pin.sym} 2020 830 2 0 {name=l118 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2000 800 0 0 {name=l119 sig_type=std_logic lab=vss}
T {unit of the upper string} 1960 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 800 0 0 {name=RT1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 770 2 0 {name=l120 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2280 830 2 0 {name=l121 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2260 800 0 0 {name=l122 sig_type=std_logic lab=vss}
T {tap step, one unit: 11.1 mV at 0.8 V across the string} 2220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 800 0 0 {name=RT2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 770 2 0 {name=l123 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2540 830 2 0 {name=l124 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2520 800 0 0 {name=l125 sig_type=std_logic lab=vss}
T {unit, tap step} 2480 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1000 0 0 {name=RT3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 2 0 {name=l126 sig_type=std_logic lab=t4}
C {lab_pin.sym} 200 1030 2 0 {name=l127 sig_type=std_logic lab=t3}
C {lab_pin.sym} 180 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
T {unit, tap step} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1000 0 0 {name=RT4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 970 2 0 {name=l129 sig_type=std_logic lab=t3}
C {lab_pin.sym} 460 1030 2 0 {name=l130 sig_type=std_logic lab=t2}
C {lab_pin.sym} 440 1000 0 0 {name=l131 sig_type=std_logic lab=vss}
T {unit, tap step} 400 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1000 0 0 {name=RT5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 970 2 0 {name=l132 sig_type=std_logic lab=t2}
C {lab_pin.sym} 720 1030 2 0 {name=l133 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 1000 0 0 {name=l134 sig_type=std_logic lab=vss}
T {unit, tap step} 660 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1000 0 0 {name=RT6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 970 2 0 {name=l135 sig_type=std_logic lab=t1}
C {lab_pin.sym} 980 1030 2 0 {name=l136 sig_type=std_logic lab=t0}
C {lab_pin.sym} 960 1000 0 0 {name=l137 sig_type=std_logic lab=vss}
T {unit, tap step} 920 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 1000 0 0 {name=RB1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 970 2 0 {name=l138 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1240 1030 2 0 {name=l139 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {lower 33 units, match the upper string} 1180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1000 0 0 {name=RB2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 2 0 {name=l141 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1500 1030 2 0 {name=l142 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1480 1000 0 0 {name=l143 sig_type=std_logic lab=vss}
T {unit of the lower string} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1000 0 0 {name=RB3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 970 2 0 {name=l144 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1760 1030 2 0 {name=l145 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1740 1000 0 0 {name=l146 sig_type=std_logic lab=vss}
T {unit of the lower string} 1700 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 1000 0 0 {name=RB4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 970 2 0 {name=l147 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2020 1030 2 0 {name=l148 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2000 1000 0 0 {name=l149 sig_type=std_logic lab=vss}
T {unit of the lower string} 1960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 1000 0 0 {name=RB5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 970 2 0 {name=l150 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2280 1030 2 0 {name=l151 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2260 1000 0 0 {name=l152 sig_type=std_logic lab=vss}
T {unit of the lower string} 2220 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 1000 0 0 {name=RB6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 970 2 0 {name=l153 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2540 1030 2 0 {name=l154 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2520 1000 0 0 {name=l155 sig_type=std_logic lab=vss}
T {unit of the lower string} 2480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1200 0 0 {name=RB7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 2 0 {name=l156 sig_type=std_logic lab=b6}
C {lab_pin.sym} 200 1230 2 0 {name=l157 sig_type=std_logic lab=b7}
C {lab_pin.sym} 180 1200 0 0 {name=l158 sig_type=std_logic lab=vss}
T {unit of the lower string} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1200 0 0 {name=RB8 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1170 2 0 {name=l159 sig_type=std_logic lab=b7}
C {lab_pin.sym} 460 1230 2 0 {name=l160 sig_type=std_logic lab=b8}
C {lab_pin.sym} 440 1200 0 0 {name=l161 sig_type=std_logic lab=vss}
T {unit of the lower string} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1200 0 0 {name=RB9 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1170 2 0 {name=l162 sig_type=std_logic lab=b8}
C {lab_pin.sym} 720 1230 2 0 {name=l163 sig_type=std_logic lab=b9}
C {lab_pin.sym} 700 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {unit of the lower string} 660 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1200 0 0 {name=RB10 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1170 2 0 {name=l165 sig_type=std_logic lab=b9}
C {lab_pin.sym} 980 1230 2 0 {name=l166 sig_type=std_logic lab=b10}
C {lab_pin.sym} 960 1200 0 0 {name=l167 sig_type=std_logic lab=vss}
T {unit of the lower string} 920 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 1200 0 0 {name=RB11 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1170 2 0 {name=l168 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1240 1230 2 0 {name=l169 sig_type=std_logic lab=b11}
C {lab_pin.sym} 1220 1200 0 0 {name=l170 sig_type=std_logic lab=vss}
T {unit of the lower string} 1180 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1200 0 0 {name=RB12 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 2 0 {name=l171 sig_type=std_logic lab=b11}
C {lab_pin.sym} 1500 1230 2 0 {name=l172 sig_type=std_logic lab=b12}
C {lab_pin.sym} 1480 1200 0 0 {name=l173 sig_type=std_logic lab=vss}
T {unit of the lower string} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1200 0 0 {name=RB13 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1170 2 0 {name=l174 sig_type=std_logic lab=b12}
C {lab_pin.sym} 1760 1230 2 0 {name=l175 sig_type=std_logic lab=b13}
C {lab_pin.sym} 1740 1200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {unit of the lower string} 1700 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 1200 0 0 {name=RB14 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1170 2 0 {name=l177 sig_type=std_logic lab=b13}
C {lab_pin.sym} 2020 1230 2 0 {name=l178 sig_type=std_logic lab=b14}
C {lab_pin.sym} 2000 1200 0 0 {name=l179 sig_type=std_logic lab=vss}
T {unit of the lower string} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 1200 0 0 {name=RB15 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 1170 2 0 {name=l180 sig_type=std_logic lab=b14}
C {lab_pin.sym} 2280 1230 2 0 {name=l181 sig_type=std_logic lab=b15}
C {lab_pin.sym} 2260 1200 0 0 {name=l182 sig_type=std_logic lab=vss}
T {unit of the lower string} 2220 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 1200 0 0 {name=RB16 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 1170 2 0 {name=l183 sig_type=std_logic lab=b15}
C {lab_pin.sym} 2540 1230 2 0 {name=l184 sig_type=std_logic lab=b16}
C {lab_pin.sym} 2520 1200 0 0 {name=l185 sig_type=std_logic lab=vss}
T {unit of the lower string} 2480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1400 0 0 {name=RB17 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 2 0 {name=l186 sig_type=std_logic lab=b16}
C {lab_pin.sym} 200 1430 2 0 {name=l187 sig_type=std_logic lab=b17}
C {lab_pin.sym} 180 1400 0 0 {name=l188 sig_type=std_logic lab=vss}
T {unit of the lower string} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1400 0 0 {name=RB18 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1370 2 0 {name=l189 sig_type=std_logic lab=b17}
C {lab_pin.sym} 460 1430 2 0 {name=l190 sig_type=std_logic lab=b18}
C {lab_pin.sym} 440 1400 0 0 {name=l191 sig_type=std_logic lab=vss}
T {unit of the lower string} 400 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1400 0 0 {name=RB19 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1370 2 0 {name=l192 sig_type=std_logic lab=b18}
C {lab_pin.sym} 720 1430 2 0 {name=l193 sig_type=std_logic lab=b19}
C {lab_pin.sym} 700 1400 0 0 {name=l194 sig_type=std_logic lab=vss}
T {unit of the lower string} 660 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1400 0 0 {name=RB20 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1370 2 0 {name=l195 sig_type=std_logic lab=b19}
C {lab_pin.sym} 980 1430 2 0 {name=l196 sig_type=std_logic lab=b20}
C {lab_pin.sym} 960 1400 0 0 {name=l197 sig_type=std_logic lab=vss}
T {unit of the lower string} 920 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 1400 0 0 {name=RB21 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1370 2 0 {name=l198 sig_type=std_logic lab=b20}
C {lab_pin.sym} 1240 1430 2 0 {name=l199 sig_type=std_logic lab=b21}
C {lab_pin.sym} 1220 1400 0 0 {name=l200 sig_type=std_logic lab=vss}
T {unit of the lower string} 1180 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1400 0 0 {name=RB22 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1370 2 0 {name=l201 sig_type=std_logic lab=b21}
C {lab_pin.sym} 1500 1430 2 0 {name=l202 sig_type=std_logic lab=b22}
C {lab_pin.sym} 1480 1400 0 0 {name=l203 sig_type=std_logic lab=vss}
T {unit of the lower string} 1440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1400 0 0 {name=RB23 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1370 2 0 {name=l204 sig_type=std_logic lab=b22}
C {lab_pin.sym} 1760 1430 2 0 {name=l205 sig_type=std_logic lab=b23}
C {lab_pin.sym} 1740 1400 0 0 {name=l206 sig_type=std_logic lab=vss}
T {unit of the lower string} 1700 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 1400 0 0 {name=RB24 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1370 2 0 {name=l207 sig_type=std_logic lab=b23}
C {lab_pin.sym} 2020 1430 2 0 {name=l208 sig_type=std_logic lab=b24}
C {lab_pin.sym} 2000 1400 0 0 {name=l209 sig_type=std_logic lab=vss}
T {unit of the lower string} 1960 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 1400 0 0 {name=RB25 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 1370 2 0 {name=l210 sig_type=std_logic lab=b24}
C {lab_pin.sym} 2280 1430 2 0 {name=l211 sig_type=std_logic lab=b25}
C {lab_pin.sym} 2260 1400 0 0 {name=l212 sig_type=std_logic lab=vss}
T {unit of the lower string} 2220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2540 1400 0 0 {name=RB26 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2540 1370 2 0 {name=l213 sig_type=std_logic lab=b25}
C {lab_pin.sym} 2540 1430 2 0 {name=l214 sig_type=std_logic lab=b26}
C {lab_pin.sym} 2520 1400 0 0 {name=l215 sig_type=std_logic lab=vss}
T {unit of the lower string} 2480 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1600 0 0 {name=RB27 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 2 0 {name=l216 sig_type=std_logic lab=b26}
C {lab_pin.sym} 200 1630 2 0 {name=l217 sig_type=std_logic lab=b27}
C {lab_pin.sym} 180 1600 0 0 {name=l218 sig_type=std_logic lab=vss}
T {unit of the lower string} 140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 1600 0 0 {name=RB28 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1570 2 0 {name=l219 sig_type=std_logic lab=b27}
C {lab_pin.sym} 460 1630 2 0 {name=l220 sig_type=std_logic lab=b28}
C {lab_pin.sym} 440 1600 0 0 {name=l221 sig_type=std_logic lab=vss}
T {unit of the lower string} 400 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1600 0 0 {name=RB29 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1570 2 0 {name=l222 sig_type=std_logic lab=b28}
C {lab_pin.sym} 720 1630 2 0 {name=l223 sig_type=std_logic lab=b29}
C {lab_pin.sym} 700 1600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {unit of the lower string} 660 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 1600 0 0 {name=RB30 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1570 2 0 {name=l225 sig_type=std_logic lab=b29}
C {lab_pin.sym} 980 1630 2 0 {name=l226 sig_type=std_logic lab=b30}
C {lab_pin.sym} 960 1600 0 0 {name=l227 sig_type=std_logic lab=vss}
T {unit of the lower string} 920 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 1600 0 0 {name=RB31 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 1570 2 0 {name=l228 sig_type=std_logic lab=b30}
C {lab_pin.sym} 1240 1630 2 0 {name=l229 sig_type=std_logic lab=b31}
C {lab_pin.sym} 1220 1600 0 0 {name=l230 sig_type=std_logic lab=vss}
T {unit of the lower string} 1180 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1600 0 0 {name=RB32 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1570 2 0 {name=l231 sig_type=std_logic lab=b31}
C {lab_pin.sym} 1500 1630 2 0 {name=l232 sig_type=std_logic lab=b32}
C {lab_pin.sym} 1480 1600 0 0 {name=l233 sig_type=std_logic lab=vss}
T {unit of the lower string} 1440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1600 0 0 {name=RB33 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1570 2 0 {name=l234 sig_type=std_logic lab=b32}
C {lab_pin.sym} 1760 1630 2 0 {name=l235 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1740 1600 0 0 {name=l236 sig_type=std_logic lab=vss}
T {unit of the lower string} 1700 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1600 0 0 {name=C1 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 1570 2 0 {name=l237 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2020 1630 2 0 {name=l238 sig_type=std_logic lab=vss}
T {0.3 pF: two comparator inputs per tap see the same kick per farad as seven on a summing node of about 1.7 pF} 1960 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1600 0 0 {name=C2 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 1570 2 0 {name=l239 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2280 1630 2 0 {name=l240 sig_type=std_logic lab=vss}
T {0.3 pF, as C1} 2220 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1600 0 0 {name=C3 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2540 1570 2 0 {name=l241 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2540 1630 2 0 {name=l242 sig_type=std_logic lab=vss}
T {0.3 pF, as C1} 2480 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=C4 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 2 0 {name=l243 sig_type=std_logic lab=t3}
C {lab_pin.sym} 200 1830 2 0 {name=l244 sig_type=std_logic lab=vss}
T {0.3 pF, as C1} 140 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1800 0 0 {name=C5 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1770 2 0 {name=l245 sig_type=std_logic lab=t4}
C {lab_pin.sym} 460 1830 2 0 {name=l246 sig_type=std_logic lab=vss}
T {0.3 pF, as C1} 400 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1800 0 0 {name=C6 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1770 2 0 {name=l247 sig_type=std_logic lab=t5}
C {lab_pin.sym} 720 1830 2 0 {name=l248 sig_type=std_logic lab=vss}
T {0.3 pF, as C1} 660 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1800 0 0 {name=C7 model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 1770 2 0 {name=l249 sig_type=std_logic lab=t6}
C {lab_pin.sym} 980 1830 2 0 {name=l250 sig_type=std_logic lab=vss}
T {0.3 pF, as C1} 920 1845 0 0 0.2 0.2 {}
