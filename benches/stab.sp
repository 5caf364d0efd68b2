nepsdm OTA loop gain in its integrator's networks, differential
* Each OTA sits in a lumped copy of its integrator's network at one phase,
* switches held closed: int1 and int2 integrating (largest C_L/beta), hold1
* and hold2 holding (smallest). The loop is broken at the OTA's input pins
* by double injection. The behavioural sources and 1e12 H chokes only hold the
* DC point, because the OTA's offset would rail an open loop; they are open at
* every measured frequency. The OTA's CMFB node has no DC path outside its
* switching, so a 1e12 ohm shunt on every node gives it one and a common-mode
* current servo on the outputs holds the output common mode at vcm; neither acts
* on the differential loop.
.option rshunt=1e12
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcmr 0 0.9
vcmi vcmi 0 0.45
vod vod 0 0

* INT1
xb_int1 vdd 0 en ib1_int1 ib2_int1 bias
xd_int1 ib2_int1 ib2_int1 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_int1 vcmr vcm_int1 1k
x_int1 vdd 0 inp_int1 inn_int1 outp_int1 outn_int1 vcm_int1 ib1_int1 en 0 0 vdd ota
xcip_int1 outn_int1 sp_int1 sky130_fd_pr__cap_mim_m3_1 W=23.088 L=23.088 MF=1
xssp0_int1 sp_int1 vdd xps0_int1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsp0_int1 xps0_int1 vcmi sky130_fd_pr__cap_mim_m3_1 W=23.088 L=23.088 MF=1
xssp1_int1 sp_int1 vdd xps1_int1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsp1_int1 xps1_int1 vcmi sky130_fd_pr__cap_mim_m3_1 W=16.282 L=16.282 MF=1
xssp2_int1 sp_int1 vdd xps2_int1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsp2_int1 xps2_int1 vcmi sky130_fd_pr__cap_mim_m3_1 W=23.302 L=23.302 MF=1
xcsp3_int1 sp_int1 0 sky130_fd_pr__cap_mim_m3_1 W=9.850 L=9.850 MF=1
xcop0_int1 outp_int1 xpo0_int1 sky130_fd_pr__cap_mim_m3_1 W=22.763 L=22.763 MF=1
xsop0_int1 xpo0_int1 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcop1_int1 outp_int1 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtp_int1 mp_int1 sp_int1 dc 0 ac 0.5
vap_int1 mp_int1 inp_int1 dc 0
itp_int1 0 mp_int1 dc 0 ac 0
xcin_int1 outp_int1 sn_int1 sky130_fd_pr__cap_mim_m3_1 W=23.088 L=23.088 MF=1
xssn0_int1 sn_int1 vdd xns0_int1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsn0_int1 xns0_int1 vcmi sky130_fd_pr__cap_mim_m3_1 W=23.088 L=23.088 MF=1
xssn1_int1 sn_int1 vdd xns1_int1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsn1_int1 xns1_int1 vcmi sky130_fd_pr__cap_mim_m3_1 W=16.282 L=16.282 MF=1
xssn2_int1 sn_int1 vdd xns2_int1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsn2_int1 xns2_int1 vcmi sky130_fd_pr__cap_mim_m3_1 W=23.302 L=23.302 MF=1
xcsn3_int1 sn_int1 0 sky130_fd_pr__cap_mim_m3_1 W=9.850 L=9.850 MF=1
xcon0_int1 outn_int1 xno0_int1 sky130_fd_pr__cap_mim_m3_1 W=22.763 L=22.763 MF=1
xson0_int1 xno0_int1 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcon1_int1 outn_int1 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtn_int1 mn_int1 sn_int1 dc 0 ac -0.5
van_int1 mn_int1 inn_int1 dc 0
itn_int1 0 mn_int1 dc 0 ac 0
bsp_int1 dp_int1 0 v=0.45 - 0.5*(v(outp_int1)-v(outn_int1)-v(vod))
bsn_int1 dn_int1 0 v=0.45 + 0.5*(v(outp_int1)-v(outn_int1)-v(vod))
lsp_int1 dp_int1 inp_int1 1e12
lsn_int1 dn_int1 inn_int1 1e12
.nodeset v(outp_int1)=0.9 v(outn_int1)=0.9 v(inp_int1)=0.45 v(inn_int1)=0.45
bcmp_int1 outp_int1 0 i=1m*((v(outp_int1)+v(outn_int1))/2 - 0.9)
bcmn_int1 outn_int1 0 i=1m*((v(outp_int1)+v(outn_int1))/2 - 0.9)

* HOLD1
xb_hold1 vdd 0 en ib1_hold1 ib2_hold1 bias
xd_hold1 ib2_hold1 ib2_hold1 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_hold1 vcmr vcm_hold1 1k
x_hold1 vdd 0 inp_hold1 inn_hold1 outp_hold1 outn_hold1 vcm_hold1 ib1_hold1 en 0 0 vdd ota
xcip_hold1 outn_hold1 sp_hold1 sky130_fd_pr__cap_mim_m3_1 W=23.088 L=23.088 MF=1
xcsp0_hold1 sp_hold1 0 sky130_fd_pr__cap_mim_m3_1 W=9.850 L=9.850 MF=1
xcop0_hold1 outp_hold1 xpo0_hold1 sky130_fd_pr__cap_mim_m3_1 W=11.030 L=11.030 MF=1
xsop0_hold1 xpo0_hold1 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcop1_hold1 outp_hold1 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtp_hold1 mp_hold1 sp_hold1 dc 0 ac 0.5
vap_hold1 mp_hold1 inp_hold1 dc 0
itp_hold1 0 mp_hold1 dc 0 ac 0
xcin_hold1 outp_hold1 sn_hold1 sky130_fd_pr__cap_mim_m3_1 W=23.088 L=23.088 MF=1
xcsn0_hold1 sn_hold1 0 sky130_fd_pr__cap_mim_m3_1 W=9.850 L=9.850 MF=1
xcon0_hold1 outn_hold1 xno0_hold1 sky130_fd_pr__cap_mim_m3_1 W=11.030 L=11.030 MF=1
xson0_hold1 xno0_hold1 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcon1_hold1 outn_hold1 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtn_hold1 mn_hold1 sn_hold1 dc 0 ac -0.5
van_hold1 mn_hold1 inn_hold1 dc 0
itn_hold1 0 mn_hold1 dc 0 ac 0
bsp_hold1 dp_hold1 0 v=0.45 - 0.5*(v(outp_hold1)-v(outn_hold1)-v(vod))
bsn_hold1 dn_hold1 0 v=0.45 + 0.5*(v(outp_hold1)-v(outn_hold1)-v(vod))
lsp_hold1 dp_hold1 inp_hold1 1e12
lsn_hold1 dn_hold1 inn_hold1 1e12
.nodeset v(outp_hold1)=0.9 v(outn_hold1)=0.9 v(inp_hold1)=0.45 v(inn_hold1)=0.45
bcmp_hold1 outp_hold1 0 i=1m*((v(outp_hold1)+v(outn_hold1))/2 - 0.9)
bcmn_hold1 outn_hold1 0 i=1m*((v(outp_hold1)+v(outn_hold1))/2 - 0.9)

* INT2
xb_int2 vdd 0 en ib1_int2 ib2_int2 bias
xd_int2 ib1_int2 ib1_int2 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_int2 vcmr vcm_int2 1k
x_int2 vdd 0 inp_int2 inn_int2 outp_int2 outn_int2 vcm_int2 ib2_int2 en 0 0 vdd ota
xcip_int2 outn_int2 sp_int2 sky130_fd_pr__cap_mim_m3_1 W=14.850 L=14.850 MF=1
xssp0_int2 sp_int2 vdd xps0_int2 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsp0_int2 xps0_int2 vcmi sky130_fd_pr__cap_mim_m3_1 W=22.763 L=22.763 MF=1
xcsp1_int2 sp_int2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
xcop0_int2 outp_int2 xpo0_int2 sky130_fd_pr__cap_mim_m3_1 W=23.302 L=23.302 MF=1
xsop0_int2 xpo0_int2 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcop1_int2 outp_int2 xpo1_int2 sky130_fd_pr__cap_mim_m3_1 W=13.079 L=13.079 MF=1
xsop1_int2 xpo1_int2 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcop2_int2 outp_int2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtp_int2 mp_int2 sp_int2 dc 0 ac 0.5
vap_int2 mp_int2 inp_int2 dc 0
itp_int2 0 mp_int2 dc 0 ac 0
xcin_int2 outp_int2 sn_int2 sky130_fd_pr__cap_mim_m3_1 W=14.850 L=14.850 MF=1
xssn0_int2 sn_int2 vdd xns0_int2 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcsn0_int2 xns0_int2 vcmi sky130_fd_pr__cap_mim_m3_1 W=22.763 L=22.763 MF=1
xcsn1_int2 sn_int2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
xcon0_int2 outn_int2 xno0_int2 sky130_fd_pr__cap_mim_m3_1 W=23.302 L=23.302 MF=1
xson0_int2 xno0_int2 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcon1_int2 outn_int2 xno1_int2 sky130_fd_pr__cap_mim_m3_1 W=13.079 L=13.079 MF=1
xson1_int2 xno1_int2 vdd vcmi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
xcon2_int2 outn_int2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtn_int2 mn_int2 sn_int2 dc 0 ac -0.5
van_int2 mn_int2 inn_int2 dc 0
itn_int2 0 mn_int2 dc 0 ac 0
bsp_int2 dp_int2 0 v=0.45 - 0.5*(v(outp_int2)-v(outn_int2)-v(vod))
bsn_int2 dn_int2 0 v=0.45 + 0.5*(v(outp_int2)-v(outn_int2)-v(vod))
lsp_int2 dp_int2 inp_int2 1e12
lsn_int2 dn_int2 inn_int2 1e12
.nodeset v(outp_int2)=0.9 v(outn_int2)=0.9 v(inp_int2)=0.45 v(inn_int2)=0.45
bcmp_int2 outp_int2 0 i=1m*((v(outp_int2)+v(outn_int2))/2 - 0.9)
bcmn_int2 outn_int2 0 i=1m*((v(outp_int2)+v(outn_int2))/2 - 0.9)

* HOLD2
xb_hold2 vdd 0 en ib1_hold2 ib2_hold2 bias
xd_hold2 ib1_hold2 ib1_hold2 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_hold2 vcmr vcm_hold2 1k
x_hold2 vdd 0 inp_hold2 inn_hold2 outp_hold2 outn_hold2 vcm_hold2 ib2_hold2 en 0 0 vdd ota
xcip_hold2 outn_hold2 sp_hold2 sky130_fd_pr__cap_mim_m3_1 W=14.850 L=14.850 MF=1
xcsp0_hold2 sp_hold2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
xcop0_hold2 outp_hold2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtp_hold2 mp_hold2 sp_hold2 dc 0 ac 0.5
vap_hold2 mp_hold2 inp_hold2 dc 0
itp_hold2 0 mp_hold2 dc 0 ac 0
xcin_hold2 outp_hold2 sn_hold2 sky130_fd_pr__cap_mim_m3_1 W=14.850 L=14.850 MF=1
xcsn0_hold2 sn_hold2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
xcon0_hold2 outn_hold2 0 sky130_fd_pr__cap_mim_m3_1 W=6.921 L=6.921 MF=1
vtn_hold2 mn_hold2 sn_hold2 dc 0 ac -0.5
van_hold2 mn_hold2 inn_hold2 dc 0
itn_hold2 0 mn_hold2 dc 0 ac 0
bsp_hold2 dp_hold2 0 v=0.45 - 0.5*(v(outp_hold2)-v(outn_hold2)-v(vod))
bsn_hold2 dn_hold2 0 v=0.45 + 0.5*(v(outp_hold2)-v(outn_hold2)-v(vod))
lsp_hold2 dp_hold2 inp_hold2 1e12
lsn_hold2 dn_hold2 inn_hold2 1e12
.nodeset v(outp_hold2)=0.9 v(outn_hold2)=0.9 v(inp_hold2)=0.45 v(inn_hold2)=0.45
bcmp_hold2 outp_hold2 0 i=1m*((v(outp_hold2)+v(outn_hold2))/2 - 0.9)
bcmn_hold2 outn_hold2 0 i=1m*((v(outp_hold2)+v(outn_hold2))/2 - 0.9)

.control
alter vtp_int1 acmag = 0.5
alter itp_int1 acmag = 0
alter vtn_int1 acmag = -0.5
alter itn_int1 acmag = 0
alter vtp_hold1 acmag = 0.5
alter itp_hold1 acmag = 0
alter vtn_hold1 acmag = -0.5
alter itn_hold1 acmag = 0
alter vtp_int2 acmag = 0.5
alter itp_int2 acmag = 0
alter vtn_int2 acmag = -0.5
alter itn_int2 acmag = 0
alter vtp_hold2 acmag = 0.5
alter itp_hold2 acmag = 0
alter vtn_hold2 acmag = -0.5
alter itn_hold2 acmag = 0
ac dec 50 10 10g
let tv_int1 = -(v(sp_int1)-v(sn_int1))/(v(mp_int1)-v(mn_int1))
let a0_int1 = (v(outp_int1)-v(outn_int1))/(v(inp_int1)-v(inn_int1))
let tv_hold1 = -(v(sp_hold1)-v(sn_hold1))/(v(mp_hold1)-v(mn_hold1))
let a0_hold1 = (v(outp_hold1)-v(outn_hold1))/(v(inp_hold1)-v(inn_hold1))
let tv_int2 = -(v(sp_int2)-v(sn_int2))/(v(mp_int2)-v(mn_int2))
let a0_int2 = (v(outp_int2)-v(outn_int2))/(v(inp_int2)-v(inn_int2))
let tv_hold2 = -(v(sp_hold2)-v(sn_hold2))/(v(mp_hold2)-v(mn_hold2))
let a0_hold2 = (v(outp_hold2)-v(outn_hold2))/(v(inp_hold2)-v(inn_hold2))
alter vtp_int1 acmag = 0
alter itp_int1 acmag = 0.5
alter vtn_int1 acmag = 0
alter itn_int1 acmag = -0.5
alter vtp_hold1 acmag = 0
alter itp_hold1 acmag = 0.5
alter vtn_hold1 acmag = 0
alter itn_hold1 acmag = -0.5
alter vtp_int2 acmag = 0
alter itp_int2 acmag = 0.5
alter vtn_int2 acmag = 0
alter itn_int2 acmag = -0.5
alter vtp_hold2 acmag = 0
alter itp_hold2 acmag = 0.5
alter vtn_hold2 acmag = 0
alter itn_hold2 acmag = -0.5
ac dec 50 10 10g
let ti_int1 = (i(vtp_int1)-i(vtn_int1))/(i(vap_int1)-i(van_int1))
let ti_hold1 = (i(vtp_hold1)-i(vtn_hold1))/(i(vap_hold1)-i(van_hold1))
let ti_int2 = (i(vtp_int2)-i(vtn_int2))/(i(vap_int2)-i(van_int2))
let ti_hold2 = (i(vtp_hold2)-i(vtn_hold2))/(i(vap_hold2)-i(van_hold2))
let t_int1 = (ac1.tv_int1*ac2.ti_int1 - 1)/(ac1.tv_int1 + ac2.ti_int1 + 2)
let m_int1 = mag(t_int1)
let p_int1 = 180/pi*cph(t_int1)
meas ac ugf_int1 when m_int1=1 fall=1
meas ac ph_int1 find p_int1 when m_int1=1 fall=1
let pm_int1_deg = 180 + ph_int1
echo pm_int1_deg = $&pm_int1_deg
let ugf_int1_mhz = ugf_int1/1e6
echo ugf_int1_mhz = $&ugf_int1_mhz
let gain_int1 = db(mag(ac1.a0_int1[0]))
echo a0_int1_db = $&gain_int1
let t_hold1 = (ac1.tv_hold1*ac2.ti_hold1 - 1)/(ac1.tv_hold1 + ac2.ti_hold1 + 2)
let m_hold1 = mag(t_hold1)
let p_hold1 = 180/pi*cph(t_hold1)
meas ac ugf_hold1 when m_hold1=1 fall=1
meas ac ph_hold1 find p_hold1 when m_hold1=1 fall=1
let pm_hold1_deg = 180 + ph_hold1
echo pm_hold1_deg = $&pm_hold1_deg
let ugf_hold1_mhz = ugf_hold1/1e6
echo ugf_hold1_mhz = $&ugf_hold1_mhz
let gain_hold1 = db(mag(ac1.a0_hold1[0]))
echo a0_hold1_db = $&gain_hold1
let t_int2 = (ac1.tv_int2*ac2.ti_int2 - 1)/(ac1.tv_int2 + ac2.ti_int2 + 2)
let m_int2 = mag(t_int2)
let p_int2 = 180/pi*cph(t_int2)
meas ac ugf_int2 when m_int2=1 fall=1
meas ac ph_int2 find p_int2 when m_int2=1 fall=1
let pm_int2_deg = 180 + ph_int2
echo pm_int2_deg = $&pm_int2_deg
let ugf_int2_mhz = ugf_int2/1e6
echo ugf_int2_mhz = $&ugf_int2_mhz
let gain_int2 = db(mag(ac1.a0_int2[0]))
echo a0_int2_db = $&gain_int2
let t_hold2 = (ac1.tv_hold2*ac2.ti_hold2 - 1)/(ac1.tv_hold2 + ac2.ti_hold2 + 2)
let m_hold2 = mag(t_hold2)
let p_hold2 = 180/pi*cph(t_hold2)
meas ac ugf_hold2 when m_hold2=1 fall=1
meas ac ph_hold2 find p_hold2 when m_hold2=1 fall=1
let pm_hold2_deg = 180 + ph_hold2
echo pm_hold2_deg = $&pm_hold2_deg
let ugf_hold2_mhz = ugf_hold2/1e6
echo ugf_hold2_mhz = $&ugf_hold2_mhz
let gain_hold2 = db(mag(ac1.a0_hold2[0]))
echo a0_hold2_db = $&gain_hold2
let pm_big = pm_int1_deg
if pm_int2_deg < pm_int1_deg
let pm_big = pm_int2_deg
end
echo pm_big_deg = $&pm_big
let pm_small = pm_hold1_deg
if pm_hold2_deg < pm_hold1_deg
let pm_small = pm_hold2_deg
end
echo pm_small_deg = $&pm_small
* gain with the outputs held 0.25 V apart on each side
alter vod dc = 0.5
alter vtp_int1 acmag = 0.5
alter itp_int1 acmag = 0
alter vtn_int1 acmag = -0.5
alter itn_int1 acmag = 0
alter vtp_hold1 acmag = 0.5
alter itp_hold1 acmag = 0
alter vtn_hold1 acmag = -0.5
alter itn_hold1 acmag = 0
alter vtp_int2 acmag = 0.5
alter itp_int2 acmag = 0
alter vtn_int2 acmag = -0.5
alter itn_int2 acmag = 0
alter vtp_hold2 acmag = 0.5
alter itp_hold2 acmag = 0
alter vtn_hold2 acmag = -0.5
alter itn_hold2 acmag = 0
ac dec 1 10 10
let swing_int1 = db(mag((v(outp_int1)-v(outn_int1))/(v(inp_int1)-v(inn_int1))))
echo a0_swing_int1_db = $&swing_int1
let swing_hold1 = db(mag((v(outp_hold1)-v(outn_hold1))/(v(inp_hold1)-v(inn_hold1))))
echo a0_swing_hold1_db = $&swing_hold1
let swing_int2 = db(mag((v(outp_int2)-v(outn_int2))/(v(inp_int2)-v(inn_int2))))
echo a0_swing_int2_db = $&swing_int2
let swing_hold2 = db(mag((v(outp_hold2)-v(outn_hold2))/(v(inp_hold2)-v(inn_hold2))))
echo a0_swing_hold2_db = $&swing_hold2
.endc
.end
