v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/draw/ota.py; edit that script, not this file.} -400 20 0 0 0.3 0.3 {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 180 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 220 0 0 {name=p4 lab=inn}
C {opin.sym} -400 260 0 0 {name=p5 lab=outp}
C {opin.sym} -400 300 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 340 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 380 0 0 {name=p8 lab=ib}
C {ipin.sym} -400 420 0 0 {name=p9 lab=en}
C {ipin.sym} -400 460 0 0 {name=p10 lab=rst}
C {ipin.sym} -400 500 0 0 {name=p11 lab=ph1}
C {ipin.sym} -400 540 0 0 {name=p12 lab=ph2}
C {iopin.sym} -400 580 0 0 {name=p13 lab=cmsense}
C {ipin.sym} -400 620 0 0 {name=p14 lab=cmsink}
T {cmsense and cmsink are joined outside the cell, so that a testbench can break the common-mode loop there} -400 660 0 0 0.2 0.2 {}
T {currents noted for ib 10 uA; the first OTA runs at 8.4 uA, the second at 10.4 uA} -400 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MBD W=7.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 230 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, sink density, 10 uA} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MBP W=60 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 2 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 200 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 480 230 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {8x ib into vbp diode, so vbp slews its 18 pF of gates in 0.3 us at wake-up} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MBPD W=128 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 2 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 200 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 170 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {pmos unit, 80 uA, L 2 like its mirrors} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MBM W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 230 2 0 {name=l13 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 960 200 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 170 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 200 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA for the sink diode} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MBS W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 2 0 {name=l17 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 1220 200 0 0 {name=l18 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 1260 230 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {twice the density of MBD, so the sinks are half as wide and load the fold node less} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MBC W=15 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 2 0 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1480 200 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {20 uA for vbpc, so it slews its 2.7 pF of cascode gates in 0.2 us at wake-up} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MBCD W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 2 0 {name=l25 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1740 200 0 0 {name=l26 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1780 170 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 200 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {15x the density of ML, so tp sits their overdrive difference below vdd, tracking the vdsat of MU} 1700 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MBN W=16 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 230 2 0 {name=l29 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2000 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2040 170 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 200 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA for vbnc} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MBND W=1 L=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 2 0 {name=l33 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2260 200 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2300 230 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 200 2 0 {name=l36 sig_type=std_logic lab=vss}
T {17x the density of MK, so the fold node sits at their overdrive difference, tracking the vdsat of the sinks} 2220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 200 0 0 {name=MBI W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2560 230 2 0 {name=l37 sig_type=std_logic lab=xcg}
C {lab_pin.sym} 2520 200 0 0 {name=l38 sig_type=std_logic lab=xcg}
C {lab_pin.sym} 2560 170 2 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2560 200 2 0 {name=l40 sig_type=std_logic lab=tail}
T {6x the density of MCP, hung from the tail, so the pair keeps about 0.1 V over vdsat at any input common mode and vt} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MBJ W=3.75 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 2 0 {name=l41 sig_type=std_logic lab=xcg}
C {lab_pin.sym} 180 400 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 430 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 2 0 {name=l44 sig_type=std_logic lab=vss}
T {5 uA, taken from the tail through MBI} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MT W=704 L=2 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 430 2 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 400 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 370 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 400 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {tail, 5.5x the 80 uA unit: 0.44 mA} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MIP W=420 L=0.5 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 430 2 0 {name=l49 sig_type=std_logic lab=dp}
C {lab_pin.sym} 700 400 0 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 370 2 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 400 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {15 um fingers, wide for gm at 0.22 mA; lvt for ss_cold headroom, L 0.5 for ro} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=MIN W=420 L=0.5 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 430 2 0 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 400 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 370 2 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 400 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {matches MIP} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MCP W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 430 2 0 {name=l57 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1220 400 0 0 {name=l58 sig_type=std_logic lab=xcg}
C {lab_pin.sym} 1260 370 2 0 {name=l59 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1260 400 2 0 {name=l60 sig_type=std_logic lab=tail}
T {input cascode, keeps the fold node high-impedance} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MCN W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 430 2 0 {name=l61 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1480 400 0 0 {name=l62 sig_type=std_logic lab=xcg}
C {lab_pin.sym} 1520 370 2 0 {name=l63 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 400 2 0 {name=l64 sig_type=std_logic lab=tail}
T {matches MCP} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MSP W=105 L=2 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 370 2 0 {name=l65 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1740 400 0 0 {name=l66 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 1780 430 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 400 2 0 {name=l68 sig_type=std_logic lab=vss}
T {fixed sink, 28x MBS with 3.75 um fingers like it: 0.27 mA at tt, so MQ runs near 4x ib and the outputs near vcm} 1700 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MQP W=30 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 370 2 0 {name=l69 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2000 400 0 0 {name=l70 sig_type=std_logic lab=cmsink}
C {lab_pin.sym} 2040 430 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 400 2 0 {name=l72 sig_type=std_logic lab=vss}
T {cmfb sink, 4x ib: small gate so the sense caps dominate cmsink} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=MKP W=36 L=0.6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 2 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2260 400 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2300 430 2 0 {name=l75 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2300 400 2 0 {name=l76 sig_type=std_logic lab=vss}
T {L 0.6 for 70 dB at ff_hot, short enough to keep the fold pole 3x the hold crossover} 2220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 400 0 0 {name=MLP W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 430 2 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2520 400 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2560 370 2 0 {name=l79 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2560 400 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {low vdsat for 1.15 V at vdd 1.7 V} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MUP W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 2 0 {name=l81 sig_type=std_logic lab=tp}
C {lab_pin.sym} 180 600 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 570 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {1.25x unit, 0.1 mA} 140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 600 0 0 {name=COP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 570 2 0 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 630 2 0 {name=l86 sig_type=std_logic lab=vss}
T {72 fF, with CC it sets the hold-phase margin of the second OTA at ss_cold} 400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MSN W=105 L=2 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 2 0 {name=l87 sig_type=std_logic lab=fn}
C {lab_pin.sym} 700 600 0 0 {name=l88 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 740 630 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 2 0 {name=l90 sig_type=std_logic lab=vss}
T {fixed sink, 28x MBS with 3.75 um fingers like it: 0.27 mA at tt, so MQ runs near 4x ib and the outputs near vcm} 660 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MQN W=30 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 2 0 {name=l91 sig_type=std_logic lab=fn}
C {lab_pin.sym} 960 600 0 0 {name=l92 sig_type=std_logic lab=cmsink}
C {lab_pin.sym} 1000 630 2 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 2 0 {name=l94 sig_type=std_logic lab=vss}
T {cmfb sink, 4x ib: small gate so the sense caps dominate cmsink} 920 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MKN W=36 L=0.6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 2 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 600 0 0 {name=l96 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1260 630 2 0 {name=l97 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1260 600 2 0 {name=l98 sig_type=std_logic lab=vss}
T {L 0.6 for 70 dB at ff_hot, short enough to keep the fold pole 3x the hold crossover} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MLN W=160 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 2 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 600 0 0 {name=l100 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1520 570 2 0 {name=l101 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1520 600 2 0 {name=l102 sig_type=std_logic lab=vdd}
T {low vdsat for 1.15 V at vdd 1.7 V} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MUN W=160 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 630 2 0 {name=l103 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1740 600 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 570 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {1.25x unit, 0.1 mA} 1700 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 600 0 0 {name=CON model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 570 2 0 {name=l107 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 630 2 0 {name=l108 sig_type=std_logic lab=vss}
T {72 fF, with CC it sets the hold-phase margin of the second OTA at ss_cold} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 600 0 0 {name=CCP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 570 2 0 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2280 630 2 0 {name=l110 sig_type=std_logic lab=cmsense}
T {sense cap, 0.25 pF, a third of the control net's total} 2220 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 600 0 0 {name=CSP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2540 570 2 0 {name=l111 sig_type=std_logic lab=sap}
C {lab_pin.sym} 2540 630 2 0 {name=l112 sig_type=std_logic lab=sbp}
T {refresh cap, equal to CC for fast convergence} 2480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MWA1P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 2 0 {name=l113 sig_type=std_logic lab=sap}
C {lab_pin.sym} 180 800 0 0 {name=l114 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 830 2 0 {name=l115 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 800 2 0 {name=l116 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MXA1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 830 2 0 {name=l117 sig_type=std_logic lab=sap}
C {lab_pin.sym} 440 800 0 0 {name=l118 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 480 770 2 0 {name=l119 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 800 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MWB1P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 2 0 {name=l121 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 700 800 0 0 {name=l122 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 830 2 0 {name=l123 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 800 2 0 {name=l124 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 660 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 800 0 0 {name=MXB1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 830 2 0 {name=l125 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 960 800 0 0 {name=l126 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1000 770 2 0 {name=l127 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1000 800 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 920 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MWA2P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 770 2 0 {name=l129 sig_type=std_logic lab=sap}
C {lab_pin.sym} 1220 800 0 0 {name=l130 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 830 2 0 {name=l131 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 800 2 0 {name=l132 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 1180 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MXA2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 2 0 {name=l133 sig_type=std_logic lab=sap}
C {lab_pin.sym} 1480 800 0 0 {name=l134 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1520 770 2 0 {name=l135 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 800 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=MWB2P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 770 2 0 {name=l137 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 1740 800 0 0 {name=l138 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 830 2 0 {name=l139 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 1780 800 2 0 {name=l140 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 1700 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=MXB2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 830 2 0 {name=l141 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 2000 800 0 0 {name=l142 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 2040 770 2 0 {name=l143 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 2040 800 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 1960 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 800 0 0 {name=CCN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 770 2 0 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2280 830 2 0 {name=l146 sig_type=std_logic lab=cmsense}
T {sense cap, 0.25 pF, a third of the control net's total} 2220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 800 0 0 {name=CSN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2540 770 2 0 {name=l147 sig_type=std_logic lab=san}
C {lab_pin.sym} 2540 830 2 0 {name=l148 sig_type=std_logic lab=sbn}
T {refresh cap, equal to CC for fast convergence} 2480 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MWA1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 2 0 {name=l149 sig_type=std_logic lab=san}
C {lab_pin.sym} 180 1000 0 0 {name=l150 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 1030 2 0 {name=l151 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 1000 2 0 {name=l152 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=MXA1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1030 2 0 {name=l153 sig_type=std_logic lab=san}
C {lab_pin.sym} 440 1000 0 0 {name=l154 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 480 970 2 0 {name=l155 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 1000 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 400 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MWB1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 2 0 {name=l157 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 700 1000 0 0 {name=l158 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 1030 2 0 {name=l159 sig_type=std_logic lab=ib}
C {lab_pin.sym} 740 1000 2 0 {name=l160 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 660 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=MXB1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1030 2 0 {name=l161 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 960 1000 0 0 {name=l162 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1000 970 2 0 {name=l163 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1000 1000 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 920 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MWA2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 2 0 {name=l165 sig_type=std_logic lab=san}
C {lab_pin.sym} 1220 1000 0 0 {name=l166 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 1030 2 0 {name=l167 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 1000 2 0 {name=l168 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 1180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MXA2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 2 0 {name=l169 sig_type=std_logic lab=san}
C {lab_pin.sym} 1480 1000 0 0 {name=l170 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1520 970 2 0 {name=l171 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 1000 2 0 {name=l172 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MWB2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 2 0 {name=l173 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1740 1000 0 0 {name=l174 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 1030 2 0 {name=l175 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 1780 1000 2 0 {name=l176 sig_type=std_logic lab=vss}
T {tg, minimum for charge injection} 1700 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=MXB2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1030 2 0 {name=l177 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 2000 1000 0 0 {name=l178 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 2040 970 2 0 {name=l179 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 2040 1000 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {tg, minimum for charge injection} 1960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1000 0 0 {name=MEP W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1030 2 0 {name=l181 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2260 1000 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 2300 970 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1000 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {enable inverter} 2220 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1000 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 970 2 0 {name=l185 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2520 1000 0 0 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 2560 1030 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 1000 2 0 {name=l188 sig_type=std_logic lab=vss}
T {enable inverter} 2480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MG1A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 2 0 {name=l189 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 180 1200 0 0 {name=l190 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 220 1170 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 2 0 {name=l192 sig_type=std_logic lab=vdd}
T {nor3, L 0.5 for off leakage} 140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=MG1B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1230 2 0 {name=l193 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 440 1200 0 0 {name=l194 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 1170 2 0 {name=l195 sig_type=std_logic lab=g1a}
C {lab_pin.sym} 480 1200 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {nor3, L 0.5 for off leakage} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MG1C W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1230 2 0 {name=l197 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 700 1200 0 0 {name=l198 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 1170 2 0 {name=l199 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 740 1200 2 0 {name=l200 sig_type=std_logic lab=vdd}
T {nor3, L 0.5 for off leakage} 660 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=MH1A W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1170 2 0 {name=l201 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 960 1200 0 0 {name=l202 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 1000 1230 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1200 2 0 {name=l204 sig_type=std_logic lab=vss}
T {nor3 pull-down} 920 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=MH1B W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1170 2 0 {name=l205 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1220 1200 0 0 {name=l206 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 1230 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1200 2 0 {name=l208 sig_type=std_logic lab=vss}
T {nor3 pull-down} 1180 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MH1C W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 2 0 {name=l209 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1480 1200 0 0 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 1230 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 2 0 {name=l212 sig_type=std_logic lab=vss}
T {nor3 pull-down} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=MI1P W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1230 2 0 {name=l213 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1740 1200 0 0 {name=l214 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1780 1170 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1200 2 0 {name=l216 sig_type=std_logic lab=vdd}
T {switch drive} 1700 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1200 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1170 2 0 {name=l217 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2000 1200 0 0 {name=l218 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2040 1230 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1200 2 0 {name=l220 sig_type=std_logic lab=vss}
T {switch drive} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1200 0 0 {name=MG2A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1230 2 0 {name=l221 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 2260 1200 0 0 {name=l222 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2300 1170 2 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1200 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {nor3, L 0.5 for off leakage} 2220 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1200 0 0 {name=MG2B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1230 2 0 {name=l225 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 2520 1200 0 0 {name=l226 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2560 1170 2 0 {name=l227 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 2560 1200 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {nor3, L 0.5 for off leakage} 2480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MG2C W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 2 0 {name=l229 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 180 1400 0 0 {name=l230 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1370 2 0 {name=l231 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 220 1400 2 0 {name=l232 sig_type=std_logic lab=vdd}
T {nor3, L 0.5 for off leakage} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MH2A W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1370 2 0 {name=l233 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 440 1400 0 0 {name=l234 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 480 1430 2 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1400 2 0 {name=l236 sig_type=std_logic lab=vss}
T {nor3 pull-down} 400 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MH2B W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1370 2 0 {name=l237 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 700 1400 0 0 {name=l238 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 1430 2 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1400 2 0 {name=l240 sig_type=std_logic lab=vss}
T {nor3 pull-down} 660 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MH2C W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1370 2 0 {name=l241 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 960 1400 0 0 {name=l242 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 1430 2 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1400 2 0 {name=l244 sig_type=std_logic lab=vss}
T {nor3 pull-down} 920 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MI2P W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1430 2 0 {name=l245 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1220 1400 0 0 {name=l246 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1260 1370 2 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1400 2 0 {name=l248 sig_type=std_logic lab=vdd}
T {switch drive} 1180 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 2 0 {name=l249 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1480 1400 0 0 {name=l250 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1520 1430 2 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1400 2 0 {name=l252 sig_type=std_logic lab=vss}
T {switch drive} 1440 1445 0 0 0.2 0.2 {}
T {s1 and s2 are both high in reset and power-down, so the outputs sit on vcm and cmsense on ib} -400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MZB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1370 2 0 {name=l253 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1740 1400 0 0 {name=l254 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 1430 2 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1400 2 0 {name=l256 sig_type=std_logic lab=vss}
T {ib to vss when off} 1700 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=MZN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1370 2 0 {name=l257 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2000 1400 0 0 {name=l258 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2040 1430 2 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1400 2 0 {name=l260 sig_type=std_logic lab=vss}
T {vbnc to vss when off} 1960 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1400 0 0 {name=MZS W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1370 2 0 {name=l261 sig_type=std_logic lab=vsink}
C {lab_pin.sym} 2260 1400 0 0 {name=l262 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2300 1430 2 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 1400 2 0 {name=l264 sig_type=std_logic lab=vss}
T {vsink to vss when off} 2220 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1400 0 0 {name=MZI W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1370 2 0 {name=l265 sig_type=std_logic lab=xcg}
C {lab_pin.sym} 2520 1400 0 0 {name=l266 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2560 1430 2 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 1400 2 0 {name=l268 sig_type=std_logic lab=vss}
T {xcg to vss when off} 2480 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MZP W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 2 0 {name=l269 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 1600 0 0 {name=l270 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1570 2 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1600 2 0 {name=l272 sig_type=std_logic lab=vdd}
T {vbp to vdd when off} 140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1600 0 0 {name=MZC W=1 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1630 2 0 {name=l273 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 1600 0 0 {name=l274 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 1570 2 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1600 2 0 {name=l276 sig_type=std_logic lab=vdd}
T {vbpc to vdd when off} 400 1645 0 0 0.2 0.2 {}
