nepsdm resonator at setting 8, short state fit
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting8
.ends
.include ring.sp

* Eight cycles after the pulse fix the state matrix of a noiseless ring.
.save v(x1p) v(x1n) v(x2p) v(x2n) v(rstc)
.tran 1n 1.96u 0 2n
.control
set num_threads=1
run
wrdata ring_states.txt v(x1p)-v(x1n) v(x2p)-v(x2n) v(rstc)
.endc
.end
