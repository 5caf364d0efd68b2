* Written by model/coefficients.py --write; do not edit.
* Bank codes of each setting, as the testbench drives them.
.subckt setting0 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vss 1k
rg2 g2 vss 1k
rg3 g3 vss 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vss 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vdd 1k
ra2neg a2neg vss 1k
.ends
.subckt setting1 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vss 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vss 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vdd 1k
ra2neg a2neg vss 1k
.ends
.subckt setting2 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vss 1k
rg2 g2 vdd 1k
rg3 g3 vdd 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vss 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vdd 1k
ra2neg a2neg vss 1k
.ends
.subckt setting3 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vdd 1k
rg5 g5 vss 1k
rg6 g6 vss 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vdd 1k
ra2neg a2neg vss 1k
.ends
.subckt setting4 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vdd 1k
rg3 g3 vdd 1k
rg4 g4 vss 1k
rg5 g5 vdd 1k
rg6 g6 vss 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vdd 1k
ra2neg a2neg vss 1k
.ends
.subckt setting5 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vss 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vdd 1k
ra2neg a2neg vss 1k
.ends
.subckt setting6 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vss 1k
rg2 g2 vdd 1k
rg3 g3 vss 1k
rg4 g4 vdd 1k
rg5 g5 vdd 1k
rg6 g6 vss 1k
rc0 c0 vss 1k
rc1 c1 vdd 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vss 1k
.ends
.subckt setting7 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vdd 1k
rg2 g2 vdd 1k
rg3 g3 vss 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vss 1k
rc1 c1 vdd 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vss 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vss 1k
.ends
.subckt setting8 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vdd 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vss 1k
rc1 c1 vdd 1k
rc2 c2 vss 1k
ra2_0 a2_0 vss 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vss 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vss 1k
.ends
.subckt setting9 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vdd 1k
rc1 c1 vdd 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vss 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vss 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vss 1k
.ends
.subckt setting10 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vdd 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vdd 1k
rc1 c1 vdd 1k
rc2 c2 vss 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vss 1k
ra2_3 a2_3 vss 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vss 1k
.ends
.subckt setting11 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vss 1k
rg2 g2 vss 1k
rg3 g3 vss 1k
rg4 g4 vdd 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vss 1k
rc1 c1 vss 1k
rc2 c2 vdd 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vss 1k
ra2_2 a2_2 vss 1k
ra2_3 a2_3 vss 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vss 1k
.ends
.subckt setting12 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vdd 1k
rg2 g2 vdd 1k
rg3 g3 vdd 1k
rg4 g4 vdd 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vss 1k
rc1 c1 vss 1k
rc2 c2 vdd 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vss 1k
ra2_2 a2_2 vss 1k
ra2_3 a2_3 vss 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vdd 1k
.ends
.subckt setting13 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vss 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vss 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vss 1k
rc1 c1 vdd 1k
rc2 c2 vdd 1k
ra2_0 a2_0 vss 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vss 1k
ra2_3 a2_3 vss 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vdd 1k
.ends
.subckt setting14 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vss 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vss 1k
rg4 g4 vss 1k
rg5 g5 vdd 1k
rg6 g6 vdd 1k
rc0 c0 vdd 1k
rc1 c1 vss 1k
rc2 c2 vdd 1k
ra2_0 a2_0 vss 1k
ra2_1 a2_1 vss 1k
ra2_2 a2_2 vdd 1k
ra2_3 a2_3 vss 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vdd 1k
.ends
.subckt setting15 vdd vss g0 g1 g2 g3 g4 g5 g6 c0 c1 c2 a2_0 a2_1 a2_2 a2_3 a2_4 a2neg
rg0 g0 vdd 1k
rg1 g1 vdd 1k
rg2 g2 vss 1k
rg3 g3 vdd 1k
rg4 g4 vdd 1k
rg5 g5 vss 1k
rg6 g6 vdd 1k
rc0 c0 vss 1k
rc1 c1 vdd 1k
rc2 c2 vdd 1k
ra2_0 a2_0 vdd 1k
ra2_1 a2_1 vdd 1k
ra2_2 a2_2 vss 1k
ra2_3 a2_3 vdd 1k
ra2_4 a2_4 vss 1k
ra2neg a2neg vdd 1k
.ends
