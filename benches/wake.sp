nepsdm wake-up from enable, DC setting, +0.25 FS
* The blocks are placed as in the top level, with zero-volt ammeters on the two
* bias lines so that the bias currents can be read; they carry no signal.
.include ../spice/resonator.sp
.include ../spice/quantizer.sp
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

* CLOCK AND CONTROLS
* en rises 0.5 ns after a rising clk edge, the worst alignment for the release.
vclk clk0 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
rclk clk0 clk 100
ven en0 0 pwl(0 0 100.5n 0 100.8n {vdd})
ren en0 en 100
vrst rst0 0 0
rrst rst0 rst 1k
xset vdd 0 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting0

* INPUT
vinp inp0 0 0.95
rinp inp0 inp 100
vinn inn0 0 0.85
rinn inn0 inn 100

* BLOCKS
xbias vdd 0 en ib1s ib2s bias
vib1 ib1s ib1 0
vib2 ib2s ib2 0
xclk vdd 0 clk en rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat rstc rstcb clkgen
xres vdd 0 inp inn x1p x1n x2p x2n vcm vcmi vrefp vrefn vrefp vrefn vrefp vrefn ib1 ib2 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb 0 q0 q1 q2 q3 q4 q5 q6 0 0 0 0 0 0 0
+ g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 resonator
xsum vdd 0 x1p x1n x2p x2n inp inn vcm sump sumn ph1d ph1db ph2d ph2db rstc rstcb 0
+ a0 a1 a2 a3 a4 aneg summer
xq vdd 0 sump sumn vrefp vrefn en lat rstc q0 q1 q2 q3 q4 q5 q6 quantizer

.save i(vib1) i(vib2) v(x1p) v(x1n) v(x2p) v(x2n) v(sump) v(sumn) v(rstc)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.tran 1n 3.1u 0 2n
.control
set num_threads=1
run
rusage all
wrdata wake.txt i(vib1) i(vib2) v(x1p)-v(x1n) v(x2p)-v(x2n) v(sump)-v(sumn) v(rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
