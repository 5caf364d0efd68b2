nepsdm OTA loop gain in its integrator's networks, differential and common mode
* Each OTA sits in a lumped copy of its integrator's network at one phase,
* switches held: int1 and int2 integrating (largest C_L/beta, CMFB refresh caps
* on their references), hold1 and hold2 holding (smallest C_L/beta, refresh
* caps across the sense caps). The differential loop is broken at the OTA's
* input pins and the common-mode loop between cmsense and cmsink, each by
* double injection.
*
* Measurement fixtures, outside the loops at every measured frequency: the
* behavioural sources and 1e12 H chokes hold the DC point only. The input
* chokes keep the OTA's offset from railing the open loop. The cmsense choke
* gives the control net the switched-capacitor CMFB's own DC law, cmsense =
* ib + (output common mode - vcm), which its switching sets in operation. The
* law is clamped to 0.2 to 1.5 V: unclamped, it followed ib below ground
* during the operating-point search, turned on the open refresh switches and
* held the bias off at ff_hot. The nodesets on the bias lines serve the same
* search.
*
* The operating point prints each OTA's supply current, fold node, CMFB sink
* gate and output common mode, so that a wrong bias shows beside the margins.
* Device currents cannot be probed, because an extracted OTA's devices are
* renumbered.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcmr 0 0.9
vcmi vcmi 0 0.45
vod vod 0 0

* INT1
xb_int1 vdd 0 en ib1_int1 ib2_int1 bias
xd_int1 ib2_int1 ib2_int1 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_int1 vcmr vcm_int1 1k
vsup_int1 vdd vdd_int1 0
x_int1 vdd_int1 0 inp_int1 inn_int1 outp_int1 outn_int1 vcm_int1 ib1_int1 en 0 vdd 0 cmsense_int1 cmsink_int1 ota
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
.nodeset v(outp_int1)=0.9 v(outn_int1)=0.9 v(inp_int1)=0.45 v(inn_int1)=0.45 v(ib1_int1)=0.7 v(ib2_int1)=0.7
vtc_int1 mc_int1 cmsense_int1 dc 0 ac 0
vac_int1 mc_int1 cmsink_int1 dc 0
itc_int1 0 mc_int1 dc 0 ac 0
bcm_int1 law_int1 0 v=max(0.2, min(1.5, v(ib1_int1) + (v(outp_int1)+v(outn_int1))/2 - v(vcm_int1)))
lcm_int1 law_int1 cmsense_int1 1e12

* HOLD1
xb_hold1 vdd 0 en ib1_hold1 ib2_hold1 bias
xd_hold1 ib2_hold1 ib2_hold1 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_hold1 vcmr vcm_hold1 1k
vsup_hold1 vdd vdd_hold1 0
x_hold1 vdd_hold1 0 inp_hold1 inn_hold1 outp_hold1 outn_hold1 vcm_hold1 ib1_hold1 en 0 0 vdd cmsense_hold1 cmsink_hold1 ota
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
.nodeset v(outp_hold1)=0.9 v(outn_hold1)=0.9 v(inp_hold1)=0.45 v(inn_hold1)=0.45 v(ib1_hold1)=0.7 v(ib2_hold1)=0.7
vtc_hold1 mc_hold1 cmsense_hold1 dc 0 ac 0
vac_hold1 mc_hold1 cmsink_hold1 dc 0
itc_hold1 0 mc_hold1 dc 0 ac 0
bcm_hold1 law_hold1 0 v=max(0.2, min(1.5, v(ib1_hold1) + (v(outp_hold1)+v(outn_hold1))/2 - v(vcm_hold1)))
lcm_hold1 law_hold1 cmsense_hold1 1e12

* INT2
xb_int2 vdd 0 en ib1_int2 ib2_int2 bias
xd_int2 ib1_int2 ib1_int2 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_int2 vcmr vcm_int2 1k
vsup_int2 vdd vdd_int2 0
x_int2 vdd_int2 0 inp_int2 inn_int2 outp_int2 outn_int2 vcm_int2 ib2_int2 en 0 vdd 0 cmsense_int2 cmsink_int2 ota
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
.nodeset v(outp_int2)=0.9 v(outn_int2)=0.9 v(inp_int2)=0.45 v(inn_int2)=0.45 v(ib1_int2)=0.7 v(ib2_int2)=0.7
vtc_int2 mc_int2 cmsense_int2 dc 0 ac 0
vac_int2 mc_int2 cmsink_int2 dc 0
itc_int2 0 mc_int2 dc 0 ac 0
bcm_int2 law_int2 0 v=max(0.2, min(1.5, v(ib2_int2) + (v(outp_int2)+v(outn_int2))/2 - v(vcm_int2)))
lcm_int2 law_int2 cmsense_int2 1e12

* HOLD2
xb_hold2 vdd 0 en ib1_hold2 ib2_hold2 bias
xd_hold2 ib1_hold2 ib1_hold2 0 0 sky130_fd_pr__nfet_01v8 W=7.5 L=2 nf=1
rcm_hold2 vcmr vcm_hold2 1k
vsup_hold2 vdd vdd_hold2 0
x_hold2 vdd_hold2 0 inp_hold2 inn_hold2 outp_hold2 outn_hold2 vcm_hold2 ib2_hold2 en 0 0 vdd cmsense_hold2 cmsink_hold2 ota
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
.nodeset v(outp_hold2)=0.9 v(outn_hold2)=0.9 v(inp_hold2)=0.45 v(inn_hold2)=0.45 v(ib1_hold2)=0.7 v(ib2_hold2)=0.7
vtc_hold2 mc_hold2 cmsense_hold2 dc 0 ac 0
vac_hold2 mc_hold2 cmsink_hold2 dc 0
itc_hold2 0 mc_hold2 dc 0 ac 0
bcm_hold2 law_hold2 0 v=max(0.2, min(1.5, v(ib2_hold2) + (v(outp_hold2)+v(outn_hold2))/2 - v(vcm_hold2)))
lcm_hold2 law_hold2 cmsense_hold2 1e12

.control
set num_threads=1

* BIAS POINT
op
foreach net int1 hold1 int2 hold2
  unlet value
  let value = 1e6*i(vsup_{$net})
  echo i_supply_{$net}_ua = $&value
  unlet value
  let value = v(x_{$net}.fp)
  echo v_fold_{$net}_v = $&value
  unlet value
  let value = v(cmsink_{$net})
  echo v_cmsink_{$net}_v = $&value
  unlet value
  let value = (v(outp_{$net}) + v(outn_{$net}))/2
  echo v_outcm_{$net}_v = $&value
end

* DIFFERENTIAL LOOP, VOLTAGE THEN CURRENT INJECTION
foreach net int1 hold1 int2 hold2
  alter vtp_{$net} acmag = 0.5
  alter vtn_{$net} acmag = -0.5
end
ac dec 50 10 10g
foreach net int1 hold1 int2 hold2
  let tv_{$net} = -(v(sp_{$net})-v(sn_{$net}))/(v(mp_{$net})-v(mn_{$net}))
  let a0_{$net} = (v(outp_{$net})-v(outn_{$net}))/(v(inp_{$net})-v(inn_{$net}))
  alter vtp_{$net} acmag = 0
  alter vtn_{$net} acmag = 0
  alter itp_{$net} acmag = 0.5
  alter itn_{$net} acmag = -0.5
end
ac dec 50 10 10g
foreach net int1 hold1 int2 hold2
  let ti_{$net} = (i(vtp_{$net})-i(vtn_{$net}))/(i(vap_{$net})-i(van_{$net}))
  alter itp_{$net} acmag = 0
  alter itn_{$net} acmag = 0
  alter vtc_{$net} acmag = 1
end

* COMMON-MODE LOOP, VOLTAGE THEN CURRENT INJECTION
ac dec 50 10 10g
foreach net int1 hold1 int2 hold2
  let tvc_{$net} = -v(cmsense_{$net})/v(mc_{$net})
  alter vtc_{$net} acmag = 0
  alter itc_{$net} acmag = 1
end
ac dec 50 10 10g
foreach net int1 hold1 int2 hold2
  let tic_{$net} = i(vtc_{$net})/i(vac_{$net})
end

* MARGINS AND GAIN
foreach net int1 hold1 int2 hold2
  let t = (ac1.tv_{$net}*ac2.ti_{$net} - 1)/(ac1.tv_{$net} + ac2.ti_{$net} + 2)
  let m = mag(t)
  let p = 180/pi*cph(t)
  meas ac ugf_{$net} when m=1 fall=1
  meas ac phase_{$net} find p when m=1 fall=1
  let pm_{$net} = 180 + phase_{$net}
  unlet value
  let value = pm_{$net}
  echo pm_{$net}_deg = $&value
  unlet value
  let value = ugf_{$net}/1e6
  echo ugf_{$net}_mhz = $&value
  unlet value
  let value = db(mag(ac1.a0_{$net}[0]))
  echo a0_{$net}_db = $&value
  let t = (ac3.tvc_{$net}*ac4.tic_{$net} - 1)/(ac3.tvc_{$net} + ac4.tic_{$net} + 2)
  let m = mag(t)
  let p = 180/pi*cph(t)
  meas ac ugf_cm_{$net} when m=1 fall=1
  meas ac phase_cm_{$net} find p when m=1 fall=1
  let pm_cm_{$net} = 180 + phase_cm_{$net}
  unlet value
  let value = pm_cm_{$net}
  echo pm_cm_{$net}_deg = $&value
  unlet value
  let value = ugf_cm_{$net}/1e6
  echo ugf_cm_{$net}_mhz = $&value
  unlet value
  let value = db(m[0])
  echo t0_cm_{$net}_db = $&value
end

* WORST CASES
* A missing margin leaves its minimum undefined, so the figure is not printed.
unlet pm_big pm_small cm1 cm2 pm_cm
let pm_big = pm_int1 - (pm_int1 gt pm_int2)*(pm_int1 - pm_int2)
let pm_small = pm_hold1 - (pm_hold1 gt pm_hold2)*(pm_hold1 - pm_hold2)
let cm1 = pm_cm_int1 - (pm_cm_int1 gt pm_cm_hold1)*(pm_cm_int1 - pm_cm_hold1)
let cm2 = pm_cm_int2 - (pm_cm_int2 gt pm_cm_hold2)*(pm_cm_int2 - pm_cm_hold2)
let pm_cm = cm1 - (cm1 gt cm2)*(cm1 - cm2)
echo pm_big_deg = $&pm_big
echo pm_small_deg = $&pm_small
echo pm_cm_deg = $&pm_cm
unlet value
let value = db(mag(ac1.a0_int1[0]))
echo a0_ota1_db = $&value
unlet value
let value = db(mag(ac1.a0_int2[0]))
echo a0_ota2_db = $&value

* GAIN WITH THE OUTPUTS 0.25 V APART A SIDE
alter vod dc = 0.5
alter vtp_int1 acmag = 0.5
alter vtn_int1 acmag = -0.5
alter vtp_int2 acmag = 0.5
alter vtn_int2 acmag = -0.5
foreach net int1 hold1 int2 hold2
  alter itc_{$net} acmag = 0
end
ac dec 1 10 10
unlet value
let value = db(mag((v(outp_int1)-v(outn_int1))/(v(inp_int1)-v(inn_int1))))
echo a0_swing_ota1_db = $&value
unlet value
let value = db(mag((v(outp_int2)-v(outn_int2))/(v(inp_int2)-v(inn_int2))))
echo a0_swing_ota2_db = $&value
.endc
.end
