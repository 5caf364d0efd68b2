nepsdm resonator impulse response, setting 15 (highest ringing setting)
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting15
.ends
.include ring.sp

.save v(x1p) v(x1n) v(rstc)
.tran 1n 21.3u 0 2n
.control
set num_threads=1
run
rusage all
wrdata ring.txt v(x1p)-v(x1n) v(rstc)
.endc
.end
