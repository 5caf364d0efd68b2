* Resonator testbench body: bias, both integrators and the summer as their
* load, no quantizer. The including deck defines "chosen" and the run.
* The DAC's references are both vcm, so it carries its load and injects nothing.
* A 0.2 FS input pulse over one phase-1 sample excites the ring.
*
* The phases come from pulse sources, not from the clock generator. Its 164
* transistors and their internal edges took 45% of the run's time. The sources
* copy the clock generator's phases at ss_hot, the corner where they are
* shortest (ph1 47.3 ns, ph2 45.2 ns between 50% points, against 48.1 and
* 46.5 ns at tt), so every corner settles in the least time the generator
* gives. The clock generator is in the whole-modulator and wake-up benches.

.include ../spice/resonator.sp
.include settings.sp
.option klu reltol=2e-3 trtol=14 chgtol=1e-13

* Every including deck steps at most 2 ns with the trapezoidal rule. Against
* 0.25 ns steps, the 40-cycle ring frequency at setting 15 and tt moves by
* 0.0004% fs with steps up to 2 ns, 0.004% fs at 5 ns and 0.011% fs at 10 ns.
* Gear at 5 ns moves it by 0.038% fs. At ss_cold the 200-cycle ring at setting
* 15 reads 0.219% fs low at 0.5 ns, 0.218 at 1 ns, 0.214 at 2 ns and 0.193 at
* 5 ns, so 5 ns steps, though 14% fewer time points, are not used
* (doc/failures.md). A relative tolerance of 2e-3 in place of 1e-3 moves that
* ring at tt by 0.00002% fs and takes 14% fewer time points. Device bypass
* moved it by 0.2% fs and is not used. trtol=14 with chgtol=1e-13 took 20%
* fewer Newton iterations over the 200 cycles of setting 15 at tt (107,861
* against 135,434) and moved the ring by 0.00006% fs there; at ss_cold it
* reads 0.2147% fs against 0.214.

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vvcm vcm0 0 0.9
rvcm vcm0 vcm 50
vvcmi vcmi0 0 0.45
rvcmi vcmi0 vcmi 50

* CLOCK PHASES AND ENABLE
* 50% points after each 100 ns cycle's start: ph1 3.60 to 50.88 ns, ph1d 5.74
* to 53.57, ph2 55.53 to 100.74, ph2d 56.91 to 101.61. They run from the
* second cycle, as the generator starts them after en. The core reset falls at
* 901.2 ns, where the generator's wake-up counter releases it. The 300 ohm
* sources stand for the phase drivers (16/0.2 um pMOS, 3.4/0.15 um nMOS).
ven en0 0 pwl(0 0 100.5n 0 100.8n {vdd})
ren en0 en 100
vph1 ph1s 0 pulse(0 {vdd} 103.50n 0.2n 0.2n 47.08n 100n)
vph1d ph1ds 0 pulse(0 {vdd} 105.64n 0.2n 0.2n 47.63n 100n)
vph1db ph1dbs 0 pulse({vdd} 0 105.64n 0.2n 0.2n 47.63n 100n)
vph2 ph2s 0 pulse(0 {vdd} 155.43n 0.2n 0.2n 45.01n 100n)
vph2d ph2ds 0 pulse(0 {vdd} 156.81n 0.2n 0.2n 44.50n 100n)
vph2db ph2dbs 0 pulse({vdd} 0 156.81n 0.2n 0.2n 44.50n 100n)
vrstc rstcs 0 pwl(0 {vdd} 901.05n {vdd} 901.25n 0)
vrstcb rstcbs 0 pwl(0 0 901.05n 0 901.25n {vdd})
rph1 ph1s ph1 300
rph1d ph1ds ph1d 300
rph1db ph1dbs ph1db 300
rph2 ph2s ph2 300
rph2d ph2ds ph2d 300
rph2db ph2dbs ph2db 300
rrstc rstcs rstc 300
rrstcb rstcbs rstcb 300
xset vdd 0 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg chosen

* INPUT
* Pulse over the phase-1 sample of the cycle that starts at 1.0 us.
vinp inp0 0 pwl(0 0.9 1005n 0.9 1005.5n 0.94 1095n 0.94 1095.5n 0.9)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.9 1005n 0.9 1005.5n 0.86 1095n 0.86 1095.5n 0.9)
rinn inn0 inn 100

* BLOCKS
xbias vdd 0 en ib1 ib2 bias
xres vdd 0 inp inn x1p x1n x2p x2n vcm vcmi vcm vcm vcm vcm vcm vcm ib1 ib2 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 resonator
xsum vdd 0 x1p x1n x2p x2n inp inn vcm sump sumn ph1d ph1db ph2d ph2db rstc rstcb 0
+ a0 a1 a2 a3 a4 aneg summer
