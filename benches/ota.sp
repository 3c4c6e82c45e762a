ota variants closed at a feedback factor of 0.45 with their next stage as load

.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stageq.spice

.param tr = 0.5n

* Straight to source stepping when Newton fails: with the three load stages every gmin-stepping
* attempt fails first, which takes longer than the whole source-stepping solve.
.option gminsteps=0
.param cmcguess = {vdd/2}
.param ctop_s1 = 40f ctop_s2 = 20f ctop_sq = 10f

* supplies, one per ota so that each one's current is measured alone
vdd_s1 vdds_s1 0 {vdd}
rdd_s1 vdds_s1 vdda_s1 0.5
vdd_s2 vdds_s2 0 {vdd}
rdd_s2 vdds_s2 vdda_s2 0.5
vdd_sq vdds_sq 0 {vdd}
rdd_sq vdds_sq vdda_sq 0.5
vdd_b vdds_b 0 {vdd}
rdd_b vdds_b vdda_b 0.5
vdd_l vdds_l 0 {vdd}
rdd_l vdds_l vdda_l 0.5
vwell well 0 {vdd}
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
* The load stages take vcm from a source of their own. Their top plates return charge to vcm at
* each phase edge, and on the shared node that kick moved the common-mode reference of the ota
* under test by up to 30 mV at ss_cold, depending on the load's last decision.
vcml_s vcml_s 0 0.9
rcml vcml_s vcml 25
* the load stages' cmfb nodes float while they sample: hold them near their settled level
vlhold lhold 0 0.7

* bias, its three spare outputs feeding the load stages
ibias 0 ibias 10u
xbias ibias ib_s1 ib_s2 ib_sq ib_l1 ib_l2 ib_lq vdda_b 0 bias

* reference and ladder taps for the load stages' dac and comparators
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet

* phases, sample first; the dc values hold the amplify phase for op and ac
vps ps 0 dc 0 pulse({vdd} 0 47n {tr} {tr} 53n 100n)
vpsb psb 0 dc {vdd} pulse(0 {vdd} 47n {tr} {tr} 53n 100n)
vpa pa 0 dc {vdd} pulse(0 {vdd} 50n {tr} {tr} 46n 100n)
vpab pab 0 dc 0 pulse({vdd} 0 50n {tr} {tr} 46n 100n)
* the load stages' early phase and comparator clock
* The early phase falls 0.6 ns before pa, when the load's top-plate switch kicks this stage's
* output, so every clocked figure is read just before that edge, where the load samples it.
vpae pae 0 dc {vdd} pulse(0 {vdd} 50n {tr} {tr} 45.4n 100n)
vpaeb paeb 0 dc 0 pulse({vdd} 0 50n {tr} {tr} 45.4n 100n)
vcclk cclk 0 dc 0 pulse(0 {vdd} 96.8n {tr} {tr} 49n 100n)

* +0.4 V, -0.4 V and 0 V differential in turn: output steps of +0.8 V and -0.8 V, then balance
vinp_s inp_s 0 pwl(0 0.9 10n 0.9 11n 1.1 110n 1.1 111n 0.7 210n 0.7 211n 0.9 300n 0.9) r=0
vinn_s inn_s 0 pwl(0 0.9 10n 0.9 11n 0.7 110n 0.7 111n 1.1 210n 1.1 211n 0.9 300n 0.9) r=0

* bench switches stand in for the stage switch cells sw_s1, sw_s2 and sw_sq
.subckt tgate a b on onb well vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp a onb b well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* ota_s1: cs = cf = 0.5 pF, stage 2 as load
rinp_s1 inp_s vinp_s1 100
rinn_s1 inn_s vinn_s1 100
xsa_p_s1 vinp_s1 csp_s1 ps psb well 0 tgate
xsb_p_s1 vinp_s1 cfp_s1 ps psb well 0 tgate
xsc_p_s1 sump_s1 vcm ps psb well 0 tgate
xsd_p_s1 csp_s1 vcm pa pab well 0 tgate
xse_p_s1 cfp_s1 outp_s1 pa pab well 0 tgate
xsa_n_s1 vinn_s1 csn_s1 ps psb well 0 tgate
xsb_n_s1 vinn_s1 cfn_s1 ps psb well 0 tgate
xsc_n_s1 sumn_s1 vcm ps psb well 0 tgate
xsd_n_s1 csn_s1 vcm pa pab well 0 tgate
xse_n_s1 cfn_s1 outn_s1 pa pab well 0 tgate
xsr_s1 outp_s1 outn_s1 ps psb well 0 tgate
xcs_p_s1 sump_s1 csp_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcf_p_s1 sump_s1 cfp_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcs_n_s1 sumn_s1 csn_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcf_n_s1 sumn_s1 cfn_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
* top-up to beta = 0.45, trimmed by the control section from the measured loop
ctop_p_s1 sump_s1 0 {ctop_s1}
ctop_n_s1 sumn_s1 0 {ctop_s1}
* the next stage, sampling while this one amplifies
xload_s1 outp_s1 outn_s1 resp_s1 resn_s1 vcml vrefp vrefn t5 t3 ib_l1 b1_s1 b0_s1 pa pab pae paeb ps psb cclk vdda_l 0 stage2
rlhold_s1 xload_s1.xota.cmc lhold 1g
* dc path for op and ac only. It feeds back the differential output alone, because a
* resistive path for the cm lets the op latch with the tail off; vsum and vof are set from the control section
vsum_s1 sumcm_s1 0 dc 0.9
efb_p_s1 fb_p_s1 sumcm_s1 outp_s1 outn_s1 0.225
efb_n_s1 fb_n_s1 sumcm_s1 outn_s1 outp_s1 0.225
vof_p_s1 ref_p_s1 fb_p_s1 dc 0
vof_n_s1 ref_n_s1 fb_n_s1 dc 0
rfb_p_s1 sump_s1 ref_p_s1 1g
rfb_n_s1 sumn_s1 ref_n_s1 1g
* loop break at the ota inputs, voltage and current injection
vz_p_s1 ginn_s1 sump_s1 dc 0 ac 0 180
vz_n_s1 ginp_s1 sumn_s1 dc 0 ac 0
iz_p_s1 0 ginn_s1 dc 0 ac 0 180
iz_n_s1 0 ginp_s1 dc 0 ac 0
* output cm injection for the cm loop
io_p_s1 0 outp_s1 dc 0 ac 0
io_n_s1 0 outn_s1 dc 0 ac 0
xdut_s1 ginp_s1 ginn_s1 outp_s1 outn_s1 vcm ib_s1 ps psb pa pab vdda_s1 0 ota_s1
* cmc hold, 1 Gohm while clocked and 100 Mohm for op and ac
rhold_s1 xdut_s1.cmc hold_s1 1g
vhold_s1 hold_s1 0 dc {cmcguess}

* ota_s2: cs = cf = 0.25 pF, stage 3 as load
rinp_s2 inp_s vinp_s2 100
rinn_s2 inn_s vinn_s2 100
xsa_p_s2 vinp_s2 csp_s2 ps psb well 0 tgate
xsb_p_s2 vinp_s2 cfp_s2 ps psb well 0 tgate
xsc_p_s2 sump_s2 vcm ps psb well 0 tgate
xsd_p_s2 csp_s2 vcm pa pab well 0 tgate
xse_p_s2 cfp_s2 outp_s2 pa pab well 0 tgate
xsa_n_s2 vinn_s2 csn_s2 ps psb well 0 tgate
xsb_n_s2 vinn_s2 cfn_s2 ps psb well 0 tgate
xsc_n_s2 sumn_s2 vcm ps psb well 0 tgate
xsd_n_s2 csn_s2 vcm pa pab well 0 tgate
xse_n_s2 cfn_s2 outn_s2 pa pab well 0 tgate
xsr_s2 outp_s2 outn_s2 ps psb well 0 tgate
xcs_p_s2 sump_s2 csp_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcf_p_s2 sump_s2 cfp_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcs_n_s2 sumn_s2 csn_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcf_n_s2 sumn_s2 cfn_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
ctop_p_s2 sump_s2 0 {ctop_s2}
ctop_n_s2 sumn_s2 0 {ctop_s2}
* the next stage, sampling while this one amplifies
xload_s2 outp_s2 outn_s2 resp_s2 resn_s2 vcml vrefp vrefn t5 t3 ib_l2 b1_s2 b0_s2 pa pab pae paeb ps psb cclk vdda_l 0 stageq
rlhold_s2 xload_s2.xota.cmc lhold 1g
vsum_s2 sumcm_s2 0 dc 0.9
efb_p_s2 fb_p_s2 sumcm_s2 outp_s2 outn_s2 0.225
efb_n_s2 fb_n_s2 sumcm_s2 outn_s2 outp_s2 0.225
vof_p_s2 ref_p_s2 fb_p_s2 dc 0
vof_n_s2 ref_n_s2 fb_n_s2 dc 0
rfb_p_s2 sump_s2 ref_p_s2 1g
rfb_n_s2 sumn_s2 ref_n_s2 1g
vz_p_s2 ginn_s2 sump_s2 dc 0 ac 0 180
vz_n_s2 ginp_s2 sumn_s2 dc 0 ac 0
iz_p_s2 0 ginn_s2 dc 0 ac 0 180
iz_n_s2 0 ginp_s2 dc 0 ac 0
io_p_s2 0 outp_s2 dc 0 ac 0
io_n_s2 0 outn_s2 dc 0 ac 0
xdut_s2 ginp_s2 ginn_s2 outp_s2 outn_s2 vcm ib_s2 ps psb pa pab vdda_s2 0 ota_s2
rhold_s2 xdut_s2.cmc hold_s2 1g
vhold_s2 hold_s2 0 dc {cmcguess}

* ota_sq: cs = cf = 0.125 pF, the next quarter-scale stage as load
rinp_sq inp_s vinp_sq 100
rinn_sq inn_s vinn_sq 100
xsa_p_sq vinp_sq csp_sq ps psb well 0 tgate
xsb_p_sq vinp_sq cfp_sq ps psb well 0 tgate
xsc_p_sq sump_sq vcm ps psb well 0 tgate
xsd_p_sq csp_sq vcm pa pab well 0 tgate
xse_p_sq cfp_sq outp_sq pa pab well 0 tgate
xsa_n_sq vinn_sq csn_sq ps psb well 0 tgate
xsb_n_sq vinn_sq cfn_sq ps psb well 0 tgate
xsc_n_sq sumn_sq vcm ps psb well 0 tgate
xsd_n_sq csn_sq vcm pa pab well 0 tgate
xse_n_sq cfn_sq outn_sq pa pab well 0 tgate
xsr_sq outp_sq outn_sq ps psb well 0 tgate
xcs_p_sq sump_sq csp_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcf_p_sq sump_sq cfp_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcs_n_sq sumn_sq csn_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcf_n_sq sumn_sq cfn_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
ctop_p_sq sump_sq 0 {ctop_sq}
ctop_n_sq sumn_sq 0 {ctop_sq}
* the next stage, sampling while this one amplifies
xload_sq outp_sq outn_sq resp_sq resn_sq vcml vrefp vrefn t5 t3 ib_lq b1_sq b0_sq pa pab pae paeb ps psb cclk vdda_l 0 stageq
rlhold_sq xload_sq.xota.cmc lhold 1g
vsum_sq sumcm_sq 0 dc 0.9
efb_p_sq fb_p_sq sumcm_sq outp_sq outn_sq 0.225
efb_n_sq fb_n_sq sumcm_sq outn_sq outp_sq 0.225
vof_p_sq ref_p_sq fb_p_sq dc 0
vof_n_sq ref_n_sq fb_n_sq dc 0
rfb_p_sq sump_sq ref_p_sq 1g
rfb_n_sq sumn_sq ref_n_sq 1g
vz_p_sq ginn_sq sump_sq dc 0 ac 0 180
vz_n_sq ginp_sq sumn_sq dc 0 ac 0
iz_p_sq 0 ginn_sq dc 0 ac 0 180
iz_n_sq 0 ginp_sq dc 0 ac 0
io_p_sq 0 outp_sq dc 0 ac 0
io_n_sq 0 outn_sq dc 0 ac 0
xdut_sq ginp_sq ginn_sq outp_sq outn_sq vcm ib_sq ps psb pa pab vdda_sq 0 ota_sq
rhold_sq xdut_sq.cmc hold_sq 1g
vhold_sq hold_sq 0 dc {cmcguess}

.control
set num_threads=1

* results, kept in the const plot so that every later plot sees them
setplot const
let cf_s1 = 0.5p
let cf_s2 = 0.25p
let cf_sq = 0.125p
foreach k s1 s2 sq
  let ctop_$k = 10f
  let bad_$k = 0
  let ocm_$k = 0
  let ocmhi_$k = 0
  let cmchi_$k = 0
  let hbase_$k = 0
  let cmclo_$k = 0
  let sum_$k = 0
  let ocmlo_$k = 0
  let cmc_$k = 0
  let drift_$k = 0
  let idd_$k = 0
  let slew_$k = 0
  let shift_$k = 0
  let a0_$k = 0
  let pm_$k = 0
  let cmpm_$k = 0
  let fc_$k = 0
  let ugf_$k = 0
  let beta_$k = 0
  let cin_$k = 0
end
let ctop_s1 = 40f
let ctop_s2 = 20f
let pass = 0
let step = 0
foreach k s1 s2 sq
  let vod_$k = 0
end

* start each cmc where the static amplify phase puts the output cm on vcm, by bisection
foreach k s1 s2 sq
  let lo_$k = 0
  let hi_$k = 1.9
  let sgn_$k = 0
  alter vhold_$k dc = 0
  alter rhold_$k = 100meg
end
op
foreach k s1 s2 sq
  let sgn_$k = (v(outp_$k) + v(outn_$k)) / 2 - v(vcm)
end

* the hold must reach the ota's own cmc
* A name that misses it makes a new, dangling node that the hold alone sets, so the output common
* mode must swing to the other side of vcm when the hold goes from 0 to 1.9 V.
foreach k s1 s2 sq
  alter vhold_$k dc = 1.9
end
op
foreach k s1 s2 sq
  let held = v(xdut_{$k}.cmc)
  let swing = (v(outp_$k) + v(outn_$k)) / 2 - v(vcm)
  echo "held_cmc_v_ota_$k = $&held"
  if swing * sgn_$k > 0 or abs(swing - sgn_$k) < 0.2
    echo "error: the hold of ota_$k does not move its output common mode, so xdut_$k.cmc is not its cmfb node"
    quit 1
  end
end
let step = 0
while step < 12
  foreach k s1 s2 sq
    let mid = (lo_$k + hi_$k) / 2
    alter vhold_$k dc = $&mid
  end
  op
  foreach k s1 s2 sq
    let mid = (lo_$k + hi_$k) / 2
    if ((v(outp_$k) + v(outn_$k)) / 2 - v(vcm)) * sgn_$k > 0
      let lo_$k = mid
    else
      let hi_$k = mid
    end
  end
  let step = step + 1
end

* clocked steady state; the 1 Gohm hold only gives the first operating point its cmc
foreach k s1 s2 sq
  alter rhold_$k = 1g
end
foreach k s1 s2 sq
  save outp_$k outn_$k xdut_{$k}.cmc vdd_{$k}#branch ginp_$k ginn_$k sump_$k sumn_$k
  save vz_p_{$k}#branch vz_n_{$k}#branch
end
* a 1 ns step cap moves no figure but the slew, by 1 %, against the default 0.2 ns
tran 0.2n 1u 0 1n
foreach k s1 s2 sq
  let start = -1e9
  let start = v(xdut_{$k}.cmc)[0]
  if start < -1e8
    echo "error: no node xdut_$k.cmc to start from"
    quit 1
  end
  echo "ic_xdut_{$k}_cmc_v = $&start"
end
foreach k s1 s2 sq
  let vd = outp_$k - outn_$k
  let vc = (outp_$k + outn_$k) / 2
  let cm = xdut_{$k}.cmc
  let vhi = -1e9
  let vlo = 1e9
  let vbal = 1e9
  let ocm0 = -1e9
  let ocm1 = -1e9
  let ocm2 = -1e9
  let sum0 = -1e9
  let cmc0 = -1e9
  let cmc1 = -1e9
  let cmc2 = -1e9
  let cmc3 = -1e9
  let idd = 1e9
  let sc = (ginp_$k + ginn_$k) / 2
  meas tran vhi find vd at=995.5n
  meas tran vlo find vd at=795.5n
  meas tran vbal find vd at=895.5n
  meas tran ocm1 find vc at=995.5n
  meas tran ocm2 find vc at=795.5n
  meas tran ocm0 find vc at=895.5n
  meas tran sum0 find sc at=895.5n
  meas tran cmc0 find cm at=595.5n
  meas tran cmc1 find cm at=895.5n
  meas tran cmc2 find cm at=995.5n
  meas tran cmc3 find cm at=795.5n
  meas tran idd avg vdd_{$k}#branch from=700n to=1000n
  if vhi < 0.4 or vlo > -0.4 or abs(vbal) > 0.05 or ocm0 < 0 or ocm1 < 0 or ocm2 < 0 or sum0 < 0 or cmc0 < -1e8 or cmc1 < -1e8 or cmc2 < -1e8 or cmc3 < -1e8 or idd > 0
    echo "check failed: ota_$k did not make its output steps when clocked"
    let bad_$k = 1
    let vhi = 0.8
    let vlo = -0.8
  end
  let ocm_$k = ocm0
  let ocmhi_$k = ocm1
  let ocmlo_$k = ocm2
  let sum_$k = sum0
  let cmc_$k = cmc1
  let cmchi_$k = cmc2
  let cmclo_$k = cmc3
  let drift_$k = 1000 * abs(cmc1 - cmc0)
  let idd_$k = -1000 * idd

* slew from 20 % to 80 % of each step, the slower edge
  let lo = 0.2 * vhi
  let hi = 0.8 * vhi
  let tlo = -1
  let thi = -1
  meas tran tlo when vd=lo rise=1 td=950n
  meas tran thi when vd=hi rise=1 td=950n
  let srr = 0
  if tlo > 0 and thi > tlo
    let srr = 1e-6 * (hi - lo) / (thi - tlo)
  end
  let lo = 0.2 * vlo
  let hi = 0.8 * vlo
  let tlo = -1
  let thi = -1
  meas tran tlo when vd=lo fall=1 td=750n
  meas tran thi when vd=hi fall=1 td=750n
  let srf = 0
  if tlo > 0 and thi > tlo
    let srf = 1e-6 * (lo - hi) / (thi - tlo)
  end
  let slew_$k = srr
  if srf < srr
    let slew_$k = srf
  end
end

* hold every cmc at its clocked value, clocks static in amplify
foreach k s1 s2 sq
  let hold = cmc_$k
  alter vhold_$k dc = $&hold
  let hold = sum_$k
  alter vsum_$k dc = $&hold
  alter rhold_$k = 100meg
end

* leakage through the hold resistor moves cmc, so trim the source until cmc sits on its value
let step = 0
while step < 3
  op
  foreach k s1 s2 sq
    let hold = 2 * cmc_$k - v(xdut_{$k}.cmc) + @vhold_{$k}[dc] - cmc_$k
    alter vhold_$k dc = $&hold
  end
  let step = step + 1
end
op
foreach k s1 s2 sq
  let shift_$k = 1000 * ((v(outp_$k) + v(outn_$k)) / 2 - ocm_$k)
  if abs(shift_$k) > 10
    let shift = shift_$k
    echo "check failed: ota_$k output common mode at the operating point is $&shift mV from the clocked one"
    let bad_$k = 1
  end
end

* double injection at the summing nodes, twice: the first pass trims ctop to beta = 0.45
while pass < 2
  foreach k s1 s2 sq
    alter @vz_p_{$k}[acmag] = 0.5
    alter @vz_n_{$k}[acmag] = 0.5
    alter @iz_p_{$k}[acmag] = 0
    alter @iz_n_{$k}[acmag] = 0
  end
  ac dec 20 10 10g
  set vrun = $curplot
  foreach k s1 s2 sq
    alter @vz_p_{$k}[acmag] = 0
    alter @vz_n_{$k}[acmag] = 0
    alter @iz_p_{$k}[acmag] = 0.5
    alter @iz_n_{$k}[acmag] = 0.5
  end
  ac dec 20 10 10g
  foreach k s1 s2 sq
    let vf = {$vrun}.ginp_$k - {$vrun}.ginn_$k
    let vr = {$vrun}.sumn_$k - {$vrun}.sump_$k
    let vo = {$vrun}.outp_$k - {$vrun}.outn_$k
    let tv = -vr / vf
    let ir = i(vz_p_$k) - i(vz_n_$k)
    let ifw = 1 + ir
    let ti = -ir / ifw
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let gain = vo / vf
    let tm = mag(tl)
    let tp = 180 / pi * cph(tl)
    let gm = mag(gain)
    let beta = real(tl / gain)
    let cin = imag(ifw / (ginp_$k - ginn_$k)) / (2 * pi * real(frequency))
    let t0 = real(tl[0])
    let g0 = real(gain[0])
    let pm = 0
    let fc = -1
    let fu = -1
    let bc = -1
    let cc = -1
    if t0 < 1 or g0 < 1
      echo "check failed: ota_$k loop gain at 10 Hz is $&t0 and open-loop gain $&g0, not negative feedback"
    else
      if tm[length(tm) - 1] < 1
        meas ac fc when tm=1 fall=1
        meas ac phc find tp at=fc
        meas ac bc find beta at=fc
        meas ac cc find cin at=fc
        let pm = 180 + phc
      else
        echo "check failed: ota_$k loop gain never falls through 0 dB"
      end
      if gm[length(gm) - 1] < 1
        meas ac fu when gm=1 fall=1
      end
    end
    if fc < 0 or bc < 0 or g0 < 1
      let bad_$k = 1
      let g0 = 1
    end
    if pass = 0 and bc > 0
      let ctopnew = ctop_$k + cf_$k * (1 / 0.45 - 1 / bc)
      if ctopnew < 0
        echo "check failed: ota_$k input capacitance alone takes beta under 0.45"
        let ctopnew = 0
      end
      let ctop_$k = ctopnew
      alter ctop_p_$k = $&ctopnew
      alter ctop_n_$k = $&ctopnew
    end
    let a0_$k = 20 * log10(g0)
    let pm_$k = pm
    let fc_$k = fc / 1e6
    let ugf_$k = fu / 1e6
    let beta_$k = bc
    let cin_$k = cc * 1e15
  end
  let pass = pass + 1
end

* gain with the outputs 0.4 V either side of vcm, set through the dc feedback path
foreach k s1 s2 sq
  alter @vz_p_{$k}[acmag] = 0.5
  alter @vz_n_{$k}[acmag] = 0.5
  alter @iz_p_{$k}[acmag] = 0
  alter @iz_n_{$k}[acmag] = 0
end
foreach k s1 s2 sq
  let hbase_$k = @vhold_{$k}[dc]
end
foreach side 1 -1
  foreach k s1 s2 sq
    alter vof_p_$k dc = {-0.18 * $side}
    alter vof_n_$k dc = {0.18 * $side}
    if $side > 0
      let hold = hbase_$k - cmc_$k + cmchi_$k
    else
      let hold = hbase_$k - cmc_$k + cmclo_$k
    end
    alter vhold_$k dc = $&hold
  end
  op
  foreach k s1 s2 sq
    let vod_$k = v(outp_$k) - v(outn_$k)
    if $side > 0
      let shift = 1000 * ((v(outp_$k) + v(outn_$k)) / 2 - ocmhi_$k)
    else
      let shift = 1000 * ((v(outp_$k) + v(outn_$k)) / 2 - ocmlo_$k)
    end
    if abs(shift) > abs(shift_$k)
      let shift_$k = shift
    end
    if abs(shift) > 10
      let vod = vod_$k
      echo "check failed: ota_$k output common mode at the operating point with $&vod V out is $&shift mV from the clocked one"
      let bad_$k = 1
    end
  end
  ac lin 1 10 10
  foreach k s1 s2 sq
    let g = real((outp_$k - outn_$k) / (ginp_$k - ginn_$k))
    let vod = vod_$k
    if g > 1 and abs(vod) > 0.7
      let g = 20 * log10(g)
      if g < a0_$k
        let a0_$k = g
      end
    else
      echo "check failed: ota_$k output reached $&vod V of 0.8 V or lost its gain there"
      let bad_$k = 1
    end
  end
end
foreach k s1 s2 sq
  let hold = hbase_$k
  alter vhold_$k dc = $&hold
  alter vof_p_$k dc = 0
  alter vof_n_$k dc = 0
  alter @vz_p_{$k}[acmag] = 0
  alter @vz_n_{$k}[acmag] = 0
end

* common-mode loop from the output cm impedance with cmc free and with cmc pinned (Blackman):
* T = Zpinned / Zfree - 1. Pinning also grounds the sense caps, which reads T a few percent off.
foreach k s1 s2 sq
  alter @io_p_{$k}[acmag] = 0.5
  alter @io_n_{$k}[acmag] = 0.5
end
ac dec 20 1k 10g
set crun = $curplot
foreach k s1 s2 sq
  alter rhold_$k = 1m
end
ac dec 20 1k 10g
foreach k s1 s2 sq
  let tl = (outp_$k + outn_$k) / ({$crun}.outp_$k + {$crun}.outn_$k) - 1
  let tm = mag(tl)
  let tp = 180 / pi * cph(tl)
  let tre = real(tl)
  let t1 = -1
  meas ac t1 find tre at=100k
  let pm = 0
  if t1 < 1
    echo "check failed: ota_$k common-mode loop gain at 100 kHz is $&t1, not above 1 and in phase"
    let bad_$k = 1
  else
    if tm[length(tm) - 1] < 1
      let fc = -1
      meas ac fc when tm=1 fall=1
      meas ac phc find tp at=fc
      if fc > 0
        let pm = 180 + phc
      end
    else
      echo "check failed: ota_$k common-mode loop gain never falls through 0 dB"
    end
  end
  let cmpm_$k = pm
end

* every variant under the row's name; a variant that failed a check prints 0
foreach k s1 s2 sq
  if bad_$k > 0
    echo "check failed: ota_$k figures are voided by the checks above"
    let v = a0_$k
    echo "dc_gain_db_unchecked_ota_$k = $&v"
    let v = pm_$k
    echo "phase_margin_deg_unchecked_ota_$k = $&v"
    let v = cmpm_$k
    echo "cm_phase_margin_deg_unchecked_ota_$k = $&v"
    let a0_$k = 0
    let pm_$k = 0
    let cmpm_$k = 0
  end
end
let worst = 1e9
set wname = none
foreach k s1 s2 sq
  let v = a0_$k
  echo "dc_gain_db = $&v"
  echo "dc_gain_db_ota_$k = $&v"
  if v < worst
    let worst = v
    set wname = ota_$k
  end
end
echo "dc_gain_db_worst_$wname = $&worst"
let worst = 1e9
foreach k s1 s2 sq
  let v = pm_$k
  echo "phase_margin_deg = $&v"
  echo "phase_margin_deg_ota_$k = $&v"
  if v < worst
    let worst = v
    set wname = ota_$k
  end
end
echo "phase_margin_deg_worst_$wname = $&worst"
let worst = 1e9
foreach k s1 s2 sq
  let v = cmpm_$k
  echo "cm_phase_margin_deg = $&v"
  echo "cm_phase_margin_deg_ota_$k = $&v"
  if v < worst
    let worst = v
    set wname = ota_$k
  end
end
echo "cm_phase_margin_deg_worst_$wname = $&worst"
foreach k s1 s2 sq
  let v = ugf_$k
  echo "ugf_mhz_ota_$k = $&v"
  let v = fc_$k
  echo "crossover_mhz_ota_$k = $&v"
  let v = beta_$k
  echo "beta_ota_$k = $&v"
  let v = cin_$k
  echo "cin_ff_ota_$k = $&v"
  let v = ctop_$k * 1e15
  echo "ctop_ff_ota_$k = $&v"
  let v = slew_$k
  echo "slew_v_per_us_ota_$k = $&v"
  let v = idd_$k
  echo "idd_ma_ota_$k = $&v"
  let v = shift_$k
  echo "cm_shift_mv_ota_$k = $&v"
  let v = drift_$k
  echo "cmc_drift_mv_ota_$k = $&v"
end
.endc
.end
