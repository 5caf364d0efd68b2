* DAC level testbench body: bias, the first integrator with its input branch,
* DAC and g bank, and the c bank as the load of x1. The including deck defines
* the code sources (subcircuit "codes": cal, q0 to q6 and k0 to k6), the run,
* and "integrator1_metered", the first integrator with the DAC's connections
* to the virtual grounds brought out as the ports dacp and dacn.
*
* The phases are pulse sources with the clock generator's phases at ss_hot, as
* in the resonator decks. The core reset is a source too, so the deck can hold
* it across the change into calibration without the generator's wake counter.

.option method=trap klu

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

* CLOCK PHASES, ENABLE AND CORE RESET
* 50% points after each 100 ns cycle's start: ph1 3.60 to 50.88 ns, ph1d 5.74
* to 53.57, ph2 55.53 to 100.74, ph2d 56.91 to 101.61, from the second cycle.
ven en0 0 pwl(0 0 100.5n 0 100.8n {vdd})
ren en0 en 100
vph1 ph1s 0 pulse(0 {vdd} 103.50n 0.2n 0.2n 47.08n 100n)
vph1d ph1ds 0 pulse(0 {vdd} 105.64n 0.2n 0.2n 47.63n 100n)
vph1db ph1dbs 0 pulse({vdd} 0 105.64n 0.2n 0.2n 47.63n 100n)
vph2 ph2s 0 pulse(0 {vdd} 155.43n 0.2n 0.2n 45.01n 100n)
vph2d ph2ds 0 pulse(0 {vdd} 156.81n 0.2n 0.2n 44.50n 100n)
vph2db ph2dbs 0 pulse({vdd} 0 156.81n 0.2n 0.2n 44.50n 100n)
vrstc rstcs 0 pwl(0 {vdd} {release1} {vdd} {release1 + 0.2n} 0 {hold2} 0 {hold2 + 0.2n} {vdd} {release2} {vdd} {release2 + 0.2n} 0)
vrstcb rstcbs 0 pwl(0 0 {release1} 0 {release1 + 0.2n} {vdd} {hold2} {vdd} {hold2 + 0.2n} 0 {release2} 0 {release2 + 0.2n} {vdd})
rph1 ph1s ph1 300
rph1d ph1ds ph1d 300
rph1db ph1dbs ph1db 300
rph2 ph2s ph2 300
rph2d ph2ds ph2d 300
rph2db ph2dbs ph2db 300
rrstc rstcs rstc 300
rrstcb rstcbs rstcb 300

* CODES
* The DC setting: g bank off, one c bank step.
xcodes vdd 0 cal q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6 codes
rg0 g0 0 1k
rg1 g1 0 1k
rg2 g2 0 1k
rg3 g3 0 1k
rg4 g4 0 1k
rg5 g5 0 1k
rg6 g6 0 1k
rc0 c0 vdd 1k
rc1 c1 0 1k
rc2 c2 0 1k

* INPUT
* Both pins at vcm from 100 ohm sources, so the input branch carries its load
* and moves no charge in normal mode.
vinp inp0 0 0.9
rinp inp0 inp 100
vinn inn0 0 0.9
rinn inn0 inn 100

* BLOCKS
* x2 sits at vcm. The c bank samples x1 as in the loop, into virtual grounds
* held at vcmi, and x1 carries its routing to the c bank and the summer. The
* second OTA's bias line is a resistor at about its diode's voltage.
xbias vdd 0 en ib1 ib2 bias
rib2 ib2 0 60k
xint1 vdd 0 inp inn vcm vcm x1p x1n vcm vcmi vrefp vrefn vrefpc vrefnc vrefpl vrefnl ib1 en
+ ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q0 q1 q2 q3 q4 q5 q6 k0 k1 k2 k3 k4 k5 k6
+ g0 g1 g2 g3 g4 g5 g6 vgp vgn dacp dacn integrator1_metered

* CHARGE METERS
* The charge that the DAC moves into each virtual ground, free of the
* integrator's own settling and gain.
vmeterp dacp vgp 0
vmetern dacn vgn 0
xcbank vdd 0 x1p x1n vcm vcmi vcmi vcmi vcm vcm ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb c0 c1 c2 bank_c
xwxp x1p 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xwxn x1n 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xwsp x1p 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwsn x1n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
