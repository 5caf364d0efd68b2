nepsdm bank codes and calibration changed under the core reset
* Setting 15 converts +0.25 FS for three cycles from its release. The core
* reset is then held while the codes move to setting 0 with calibration on, the
* loop runs three cycles there, and the reset is held again while setting 15
* returns.
* Its second start must repeat the first: every bank bit that was switched in
* or out under the reset has to come back without charge from before.

.include ../spice/nepsdm.sp
.include settings.sp

* Gear steps of at most 2 ns with KLU, as in the whole-modulator bench
.option method=gear klu

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcm vcm0 0 0.9
rvcm vcm0 vcm 50
vvcmi vcmi0 0 0.45
rvcmi vcmi0 vcmi 50
vrefp vrefp0 0 1.3
rrefp vrefp0 vrefp 50
vrefn vrefn0 0 0.5
rrefn vrefn0 vrefn 50
vrefpc vrefpc0 0 1.1
rrefpc vrefpc0 vrefpc 50
vrefnc vrefnc0 0 0.7
rrefnc vrefnc0 vrefnc 50
vrefpl vrefpl0 0 1.3
rrefpl vrefpl0 vrefpl 50
vrefnl vrefnl0 0 0.5
rrefnl vrefnl0 vrefnl 50

* CLOCK AND ENABLE
vclk clk0 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
rclk clk0 clk 100
ven en0 0 pwl(0 0 100.5n 0 100.8n {vdd})
ren en0 en 100

* RESET AND CODE SEQUENCE
* rst is held for three cycles each time; codes move one cycle into it.
.param r1=1250n r1e=1550n r2=1950n r2e=2250n m1=1350n m2=2050n
vrst rst0 0 pwl(0 0 {r1} 0 {r1 + 0.3n} {vdd} {r1e} {vdd} {r1e + 0.3n} 0 {r2} 0 {r2 + 0.3n} {vdd} {r2e} {vdd} {r2e + 0.3n} 0)
rrst rst0 rst 1k
* Bits that are high in setting 15 and low in setting 0, and the reverse.
vhigh15 high15 0 pwl(0 {vdd} {m1} {vdd} {m1 + 0.3n} 0 {m2} 0 {m2 + 0.3n} {vdd})
vhigh0 high0 0 pwl(0 0 {m1} 0 {m1 + 0.3n} {vdd} {m2} {vdd} {m2 + 0.3n} 0)
rg0 high15 g0 1k
rg1 high15 g1 1k
rg2 g2 0 1k
rg3 high15 g3 1k
rg4 high15 g4 1k
rg5 g5 0 1k
rg6 high15 g6 1k
rc0 high0 c0 1k
rc1 high15 c1 1k
rc2 high15 c2 1k
ra0 a0 vdd 1k
ra1 a1 vdd 1k
ra2 high0 a2 1k
ra3 a3 vdd 1k
ra4 high0 a4 1k
raneg high15 aneg 1k
* Calibration in setting 0 with calcode 0001111 (level +1/7).
rcal high0 cal 1k
rk0 high0 k0 1k
rk1 high0 k1 1k
rk2 high0 k2 1k
rk3 high0 k3 1k
rk4 k4 0 1k
rk5 k5 0 1k
rk6 k6 0 1k

* INPUT
* +0.25 FS, differential about vcm from 100 ohm sources.
vinp inp0 0 0.95
rinp inp0 inp 100
vinn inn0 0 0.85
rinn inn0 inn 100

* CORE AND OUTPUT LOADS
xdut vdd 0 inp inn vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl clk en rst cal
+ k0 k1 k2 k3 k4 k5 k6 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg q0 q1 q2 q3 q4 q5 q6 nepsdm
* Each output drives a pin buffer of the encoder logic.
xl0 q0 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl4 q4 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl5 q5 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl6 q6 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn) v(xdut.rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.tran 1n 2.6u 0 2n
.control
set num_threads=1
run
wrdata code_change.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) v(xdut.sump)-v(xdut.sumn) v(xdut.rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
