nepsdm input sampling time constant over the signal range
* The input branch samples in phase 1: its lvt input gate and top-plate switch
* in series with C_in. A 10 mV step rides on each level from 0.5 to 1.3 V, and
* the bottom plate's 63% time is the sampling time constant.

vdd vdd 0 {vdd}
vvcm vcm0 0 0.9
rvcm vcm0 vcm 50
vvcmi vcmi0 0 0.45
rvcmi vcmi0 vcmi 50
.param level=0.5
vin in0 0 pwl(0 {level} 5n {level} 5.02n {level + 0.01})
rin in0 inp 100
vinn inn0 0 0.9
rinn inn0 inn 100
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph1d ph1d 0 {vdd}
vph1db ph1db 0 0
vph2d ph2d 0 0
vph2db ph2db 0 {vdd}
vrst rstc 0 0
vrstb rstcb 0 {vdd}
vcal cal 0 0
vq3 q3 0 0
xdut vdd 0 inp inn vcm vcmi vcm vcm vgp vgn outp outn ph1 ph2 ph1d ph1db ph2d ph2db rstc rstcb cal q3 inbranch
* the first integrator's OTA input and output nodes, held for this test
xwgp vgp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xwgn vgn 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
rop outp vcm 1k
ron outn vcm 1k

.save v(xdut.botp)
.control
set num_threads=1
let worst = 0
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam level = $level
  reset
  tran 0.01n 40n
  let target = $level + 0.00632
  meas tran t63 when v(xdut.botp)=$&target rise=1
  let tau = (t63 - 5.01n) * 1e9
  echo tau_ns = $&tau at $level V
  if tau > worst
    let worst = tau
  end
end
echo tau_max_ns = $&worst
.endc
.end
