nepsdm whole modulator, highest setting, 0.5 FS tone at the centre frequency
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting15
.ends
.subckt dither inps inp inns inn
vp inps inp 0
vn inns inn 0
.ends
.param dc_fs=0 amp_fs=0.5 fin=2.5Meg
.include modulator.sp

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn) v(xdut.rstc)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) i(vdd)
.tran 1n 31u 0 2n
.control
set num_threads=1
run
rusage all
meas tran idd_avg avg i(vdd) from=900n to=30.9u
let idd_ma = -idd_avg * 1000
print idd_ma
wrdata modulator.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) v(xdut.sump)-v(xdut.sumn) v(xdut.rstc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
