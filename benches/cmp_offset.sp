nepsdm comparator input offset, one mismatch sample
* A slow differential ramp (0.3 mV a clock) on the signal pair against equal
* references; the offset is the input at the first decision that gives q = 1.
* Fixed steps of 0.5 ns gave about 2 mV of false offset on the coarse clock
* edge, so the edges get their steps from the truncation error.

.param vmid=0.9 span=30m tramp=10.02u

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 0.3n 0.3n 49.7n 100n)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 {vdd} 5n {vdd} 5.3n 0)
rrst rstsrc rst 1k

* INPUT RAMP AND REFERENCES, each with the capacitance of its real source
vsp spsrc 0 pwl(0 {vmid-span/4} {tramp} {vmid+span/4})
vsn snsrc 0 pwl(0 {vmid+span/4} {tramp} {vmid-span/4})
rsp spsrc sigp 1k
rsn snsrc sign 1k
xcsp sigp 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcsn sign 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
vref refsrc 0 {vmid}
rrp refsrc refp 1k
rrn refsrc refn 1k
xcrp refp 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcrn refn 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* COMPARATOR AND ITS DAC-SIDE LOAD
x1 vdd 0 sigp sign refp refn clk rst q qb strongarm
xcq q 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.save v(vdd) v(q)
.tran 0.1n 10.02u 0 10n
.control
set num_threads=1
run
meas tran vd find v(vdd) at=1n
let half = 0.5*vd
meas tran tq when v(q)=$&half rise=1
let edge = floor((tq - 20n)/100n)
let vin = -15m + 30m*(20n + edge*100n)/10.02u
let offset = 1000*(vin - 0.15m)
echo offset_mv = $&offset
.endc
.end
