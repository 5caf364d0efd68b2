* Whole-modulator testbench body. The including deck defines the subcircuits
* "chosen" (the bank codes of one setting) and "dither" (in series with each
* input source) and the parameters dc_fs, amp_fs and fin (input offset and
* tone, in FS units and Hz).

.include ../spice/nepsdm.sp
.include settings.sp

* Gear steps of at most 2 ns, with KLU. The trapezoidal rule integrates the
* comparators' regeneration wrongly at ss_cold: at 2 ns and at 0.5 ns steps it
* left thermometer codes with a one above a zero, where Gear at 2 ns gave the
* decisions of trapezoidal 0.1 ns and Gear 0.25 ns steps code for code
* (doc/failures.md). Keep ngspice's default tolerance here: 2e-3 overloaded
* setting 15 and the DC setting at ss_cold.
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

* CLOCK AND CONTROLS
* clk rises at every 100 ns; en rises just after the edge at 100 ns, the worst
* alignment, unless the including deck moves en_at.
.param en_at=100.5n
vclk clk0 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
rclk clk0 clk 100
ven en0 0 pwl(0 0 {en_at} 0 {en_at + 0.3n} {vdd})
ren en0 en 100
vrst rst0 0 0
rrst rst0 rst 1k
vcal cal0 0 0
rcal cal0 cal 1k
xset vdd 0 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg chosen
xcalcode 0 k0 k1 k2 k3 k4 k5 k6 calcode_ties

.subckt calcode_ties vss k0 k1 k2 k3 k4 k5 k6
rk0 k0 vss 1k
rk1 k1 vss 1k
rk2 k2 vss 1k
rk3 k3 vss 1k
rk4 k4 vss 1k
rk5 k5 vss 1k
rk6 k6 vss 1k
.ends

* INPUT
* Differential about vcm from 100 ohm sources; the tone starts at the core's release.
vinp inps 0 dc 0.9 sin({0.9 + 0.2 * dc_fs} {0.2 * amp_fs} {fin} 900n)
vinn inns 0 dc 0.9 sin({0.9 - 0.2 * dc_fs} {-0.2 * amp_fs} {fin} 900n)
xdither inps inp0 inns inn0 dither
rinp inp0 inp 100
rinn inn0 inn 100

* CORE AND OUTPUT LOADS
xdut vdd 0 inp inn vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl clk en rst cal
+ k0 k1 k2 k3 k4 k5 k6 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg q0 q1 q2 q3 q4 q5 q6 nepsdm
xload vdd 0 q0 q1 q2 q3 q4 q5 q6 output_loads

* Each output drives a pin buffer of the encoder logic.
.subckt output_loads vdd vss q0 q1 q2 q3 q4 q5 q6
xl0 q0 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl2 q2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl3 q3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl4 q4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl5 q5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xl6 q6 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
