nepsdm first integrator step with the g bank at its largest code
* Setting 15's c bank and summer codes with all seven g bits high, so the g
* bank loads the first OTA's virtual grounds with its 127 units a side.
.subckt stepcodes vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss s0 s1 s2 s3 s4 s5 s6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting15
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vdd 1k
rg3 g3 vdd 1k
rg4 g4 vdd 1k
rg5 g5 vdd 1k
rg6 g6 vdd 1k
.ends
.include step.sp
