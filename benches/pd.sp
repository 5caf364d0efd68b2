nepsdm power-down current, enable low
.subckt chosen vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg
xs vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a0 a1 a2 a3 a4 aneg setting15
.ends
.subckt dither inps inp inns inn
vp inps inp 0
vn inns inn 0
.ends
.param dc_fs=0 amp_fs=0 fin=1Meg
.include modulator.sp

.param en_at=10u

.save i(vdd)
.tran 1n 3u 0 10n
.control
set num_threads=1
run
rusage all
meas tran idd_pd avg i(vdd) from=2u to=3u
let ipd_ua = -idd_pd * 1e6
print ipd_ua
.endc
.end
