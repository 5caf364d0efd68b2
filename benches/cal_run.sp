nepsdm calibration mode, both end calcodes, on transistors
* The loop runs as the trim's single-bit modulator at the DC setting, first
* with calcode 0000000 from the wake-up release, then, after rst is held across
* the code change, with calcode 1111111. Each runs 12 cycles from its release.

.include ../spice/nepsdm.sp
.include settings.sp

* Gear with steps of at most 2 ns, as in the whole-modulator bench. The
* trapezoidal rule integrates the comparators' regeneration wrongly at ss_cold:
* at 0.5 ns steps it still gave the code 0011011 (q6 to q0) at the first
* decision after the wake-up release, where the summing node sat at -1.5 mV,
* while 0.1 ns steps and Gear at 0.5 ns both gave 0000111. Gear at 2 ns gave
* the figures of Gear at 0.5 ns at ss_cold in 0.88 of its CPU time.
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

* RESET AND CALCODE
* rst rises half a cycle after the first segment's 12 cycles, the calcode
* moves one cycle into it, and it falls three cycles after it rose.
.param r1=2150n r1e=2450n m1=2250n
vrst rst0 0 pwl(0 0 {r1} 0 {r1 + 0.3n} {vdd} {r1e} {vdd} {r1e + 0.3n} 0)
rrst rst0 rst 1k
vcal cal0 0 {vdd}
rcal cal0 cal 1k
vcode code0 0 pwl(0 0 {m1} 0 {m1 + 0.3n} {vdd})
rk0 code0 k0 1k
rk1 code0 k1 1k
rk2 code0 k2 1k
rk3 code0 k3 1k
rk4 code0 k4 1k
rk5 code0 k5 1k
rk6 code0 k6 1k
xset vdd 0 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting0

* INPUT
* Both pins at vcm from 100 ohm sources; calibration samples neither.
vinp inp0 0 0.9
rinp inp0 inp 100
vinn inn0 0 0.9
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
.tran 1n 3.71u 0 2n
.control
set num_threads=1
run
rusage all
wrdata cal_run.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) v(xdut.sump)-v(xdut.sumn) v(xdut.rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
