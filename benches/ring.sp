* Resonator testbench body: bias, clock generator, both integrators and the
* summer as their load, no quantizer. The including deck defines "chosen"
* and the run.
* The DAC's references are both vcm, so it carries its load and injects nothing.
* A 0.2 FS input pulse over one phase-1 sample excites the ring.

.include ../spice/resonator.sp
.include settings.sp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcm vcm0 0 0.9
rvcm vcm0 vcm 50
vvcmi vcmi0 0 0.45
rvcmi vcmi0 vcmi 50

* CLOCK AND CONTROLS
vclk clk0 0 pulse(0 {vdd} 0 0.3n 0.3n 49.7n 100n)
rclk clk0 clk 100
ven en0 0 pwl(0 0 100.5n 0 100.8n {vdd})
ren en0 en 100
vrst rst0 0 0
rrst rst0 rst 1k
xset vdd 0 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg chosen

* INPUT
* Pulse over the phase-1 sample of the cycle that starts at 1.0 us.
vinp inp0 0 pwl(0 0.9 1005n 0.9 1005.5n 0.94 1095n 0.94 1095.5n 0.9)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.9 1005n 0.9 1005.5n 0.86 1095n 0.86 1095.5n 0.9)
rinn inn0 inn 100

* BLOCKS
xbias vdd 0 en ib1 ib2 bias
xclk vdd 0 clk en rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat rstc rstcb clkgen
xres vdd 0 inp inn x1p x1n x2p x2n vcm vcmi vcm vcm vcm vcm vcm vcm ib1 ib2 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 resonator
xsum vdd 0 x1p x1n x2p x2n inp inn vcm sump sumn ph1d ph1db ph2d ph2db rstc rstcb 0
+ a0 a1 a2 a3 a4 aneg summer
