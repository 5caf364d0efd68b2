nepsdm resonator impulse response, setting 1 (lowest ringing setting)
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting1
.ends
.include ring.sp

.save v(x1p) v(x1n) v(rstc)
* Steps up to 10 ns with trapezoidal integration move the ring frequency by
* 0.014 % fs at setting 15, so the step stays at 1 ns.
.tran 1n 21.3u 0 1n
.control
set num_threads=1
run
rusage all
wrdata ring.txt v(x1p)-v(x1n) v(rstc)
.endc
.end
