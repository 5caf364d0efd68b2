nepsdm integrator steps at the largest C_L/beta, setting 15
.subckt stepcodes vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting15
.ends
.include step.sp
