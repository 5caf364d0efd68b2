* quantizer: threshold ladder and seven comparators, thermometer output

.subckt quantizer vdd vss sump sumn vrefp vrefn en lat rst q0 q1 q2 q3 q4 q5 q6

* LADDER
xladder vdd vss vrefp vrefn en t0 t1 t2 t3 t4 t5 t6 ladder

* COMPARATORS BELOW MIDSCALE
* inputs and references swapped, output taken from qb, so reset leaves these at 1
xcmp0 vdd vss sumn sump t6 t0 lat rst qn0 q0 strongarm
xcmp1 vdd vss sumn sump t5 t1 lat rst qn1 q1 strongarm
xcmp2 vdd vss sumn sump t4 t2 lat rst qn2 q2 strongarm
xcmp3 vdd vss sumn sump t3 t3 lat rst qn3 q3 strongarm

* COMPARATORS ABOVE MIDSCALE
xcmp4 vdd vss sump sumn t4 t2 lat rst q4 qn4 strongarm
xcmp5 vdd vss sump sumn t5 t1 lat rst q5 qn5 strongarm
xcmp6 vdd vss sump sumn t6 t0 lat rst q6 qn6 strongarm

* WIRE LOADS
* about 0.1 fF/um of metal 2 over the 200 um comparator row, 20 fF for lat and the sum nodes, 10 fF per tap
xwlat lat vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xwsump sump vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xwsumn sumn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
xwt0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xwt1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xwt2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xwt3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xwt4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xwt5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xwt6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

.ends quantizer
