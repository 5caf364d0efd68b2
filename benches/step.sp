* Integrator step testbench body. The including deck defines "stepcodes".
* Both integrators start from reset. In the first phase 2 the DAC (code -3/7,
* input at zero) steps x1 by 0.46 FS while the c bank samples it; in the next
* phase 1 x2 steps by c times that while the g bank and the summer sample it.

.include ../spice/resonator.sp
.include settings.sp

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
* Ten 100 ns cycles, then the step's phase 2 and the next phase 1 and phase 2
* stretched to 150 ns each, and a last edge that ends that phase 2. Each step
* then has room to settle in its own phase, so a settling time past 47 ns can
* be reported, and its final value is read at the end of a hold phase in which
* the summer's and g bank's sampling transients have died away.
vclk clk0 0 pwl(
+ 0n 0 0.3n {vdd} 50n {vdd} 50.3n 0 100n 0 100.3n {vdd}
+ 150n {vdd} 150.3n 0 200n 0 200.3n {vdd} 250n {vdd} 250.3n 0
+ 300n 0 300.3n {vdd} 350n {vdd} 350.3n 0 400n 0 400.3n {vdd}
+ 450n {vdd} 450.3n 0 500n 0 500.3n {vdd} 550n {vdd} 550.3n 0
+ 600n 0 600.3n {vdd} 650n {vdd} 650.3n 0 700n 0 700.3n {vdd}
+ 750n {vdd} 750.3n 0 800n 0 800.3n {vdd} 850n {vdd} 850.3n 0
+ 900n 0 900.3n {vdd} 950n {vdd} 950.3n 0 1100n 0 1100.3n {vdd}
+ 1250n {vdd} 1250.3n 0 1400n 0 1400.3n {vdd})
rclk clk0 clk 100
ven en0 0 pwl(0 0 100.5n 0 100.8n {vdd})
ren en0 en 100
vrst rst0 0 0
rrst rst0 rst 1k
xset vdd 0 g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg stepcodes
rq0 q0 vdd 1k
rq1 q1 vdd 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 0 1k
rq5 q5 0 1k
rq6 q6 0 1k

* BLOCKS
xbias vdd 0 en ib1 ib2 bias
xclk vdd 0 clk en rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat rstc rstcb clkgen
xres vdd 0 vcm vcm x1p x1n x2p x2n vcm vcmi vrefp vrefn vrefp vrefn vcm vcm ib1 ib2 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb 0 q0 q1 q2 q3 q4 q5 q6 0 0 0 0 0 0 0
+ g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 resonator
xsum vdd 0 x1p x1n x2p x2n vcm vcm vcm sump sumn ph1d ph1db ph2d ph2db rstc rstcb 0
+ a0 a1 a2 a3 a4 aneg summer

.save v(x1p) v(x1n) v(x2p) v(x2n) v(ph1) v(ph2)
* The 0.1% band of a 0.165 V step is 0.17 mV, under what the default relative
* tolerance lets each 0.9 V node stray by. At 1e-3 a change of a driver's size
* moved the first step's settling time by 4.5 ns; at 3e-4, 1e-4 and 1e-5 both
* steps agree within 0.02 ns, and 3e-4 takes half the time of 1e-4.
* Steps of up to 1 ns in place of 0.2 ns move both settling times at tt by
* under 0.1 ns and the steps by 6 uV, with 59% fewer time points.
.option reltol=3e-4
.tran 0.05n 1.41u 850n 1n
.control
set num_threads=1
run
wrdata settle.txt v(x1p)-v(x1n) v(x2p)-v(x2n) v(ph1) v(ph2)
.endc
.end
