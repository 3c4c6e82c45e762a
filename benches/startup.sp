ota variants starting up on a 1 us supply ramp with the clock running

.param tr = 0.5n
.param ctop_s1 = 63f ctop_s2 = 27f ctop_sq = 9f

* vdda ramps from zero while clk already runs
vdda vdda_s 0 pwl(0 0 1u {vdd})
rdda vdda_s vdda 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vclk clk_s 0 pulse(0 {vddd} 0 {tr} {tr} 49.5n 100n)
rclk clk_s clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
ibias 0 ibias 10u
xbias ibias ib_s1 ib_s2 ib_sq ib4 ib5 ib6 vdda 0 bias
* diodes of the three other quarter-scale otas
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* +-0.4 V differential in alternate cycles
vinp_s inp_s 0 pulse(0.7 1.1 25n 1n 1n 99n 200n)
vinn_s inn_s 0 pulse(1.1 0.7 25n 1n 1n 99n 200n)

* bench switches stand in for the stage switch cells sw_s1, sw_s2 and sw_sq
.subckt tgate a b on onb well vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp a onb b well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* ota_s1 samples on p1, stage 2 sampling caps and two comparators as load
rinp_s1 inp_s vinp_s1 100
rinn_s1 inn_s vinn_s1 100
xsa_p_s1 vinp_s1 csp_s1 p1 p1b vdda 0 tgate
xsb_p_s1 vinp_s1 cfp_s1 p1 p1b vdda 0 tgate
xsc_p_s1 sump_s1 vcm p1e p1eb vdda 0 tgate
xsd_p_s1 csp_s1 vcm p2 p2b vdda 0 tgate
xse_p_s1 cfp_s1 outp_s1 p2 p2b vdda 0 tgate
xsa_n_s1 vinn_s1 csn_s1 p1 p1b vdda 0 tgate
xsb_n_s1 vinn_s1 cfn_s1 p1 p1b vdda 0 tgate
xsc_n_s1 sumn_s1 vcm p1e p1eb vdda 0 tgate
xsd_n_s1 csn_s1 vcm p2 p2b vdda 0 tgate
xse_n_s1 cfn_s1 outn_s1 p2 p2b vdda 0 tgate
xsr_s1 outp_s1 outn_s1 p1 p1b vdda 0 tgate
xcs_p_s1 sump_s1 csp_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcf_p_s1 sump_s1 cfp_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
ctop_p_s1 sump_s1 0 {ctop_s1}
xcl_p_s1 outp_s1 vcm sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcc_p_s1 outp_s1 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_n_s1 sumn_s1 csn_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcf_n_s1 sumn_s1 cfn_s1 sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
ctop_n_s1 sumn_s1 0 {ctop_s1}
xcl_n_s1 outn_s1 vcm sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcc_n_s1 outn_s1 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xdut_s1 sumn_s1 sump_s1 outp_s1 outn_s1 vcm ib_s1 p1 p1b p2 p2b vdda 0 ota_s1

* ota_s2 samples on p2, a quarter-scale stage as load
rinp_s2 inp_s vinp_s2 100
rinn_s2 inn_s vinn_s2 100
xsa_p_s2 vinp_s2 csp_s2 p2 p2b vdda 0 tgate
xsb_p_s2 vinp_s2 cfp_s2 p2 p2b vdda 0 tgate
xsc_p_s2 sump_s2 vcm p2e p2eb vdda 0 tgate
xsd_p_s2 csp_s2 vcm p1 p1b vdda 0 tgate
xse_p_s2 cfp_s2 outp_s2 p1 p1b vdda 0 tgate
xsa_n_s2 vinn_s2 csn_s2 p2 p2b vdda 0 tgate
xsb_n_s2 vinn_s2 cfn_s2 p2 p2b vdda 0 tgate
xsc_n_s2 sumn_s2 vcm p2e p2eb vdda 0 tgate
xsd_n_s2 csn_s2 vcm p1 p1b vdda 0 tgate
xse_n_s2 cfn_s2 outn_s2 p1 p1b vdda 0 tgate
xsr_s2 outp_s2 outn_s2 p2 p2b vdda 0 tgate
xcs_p_s2 sump_s2 csp_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcf_p_s2 sump_s2 cfp_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
ctop_p_s2 sump_s2 0 {ctop_s2}
xcl_p_s2 outp_s2 vcm sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcc_p_s2 outp_s2 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_n_s2 sumn_s2 csn_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcf_n_s2 sumn_s2 cfn_s2 sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
ctop_n_s2 sumn_s2 0 {ctop_s2}
xcl_n_s2 outn_s2 vcm sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcc_n_s2 outn_s2 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xdut_s2 sumn_s2 sump_s2 outp_s2 outn_s2 vcm ib_s2 p2 p2b p1 p1b vdda 0 ota_s2

* ota_sq samples on p1, a quarter-scale stage as load
rinp_sq inp_s vinp_sq 100
rinn_sq inn_s vinn_sq 100
xsa_p_sq vinp_sq csp_sq p1 p1b vdda 0 tgate
xsb_p_sq vinp_sq cfp_sq p1 p1b vdda 0 tgate
xsc_p_sq sump_sq vcm p1e p1eb vdda 0 tgate
xsd_p_sq csp_sq vcm p2 p2b vdda 0 tgate
xse_p_sq cfp_sq outp_sq p2 p2b vdda 0 tgate
xsa_n_sq vinn_sq csn_sq p1 p1b vdda 0 tgate
xsb_n_sq vinn_sq cfn_sq p1 p1b vdda 0 tgate
xsc_n_sq sumn_sq vcm p1e p1eb vdda 0 tgate
xsd_n_sq csn_sq vcm p2 p2b vdda 0 tgate
xse_n_sq cfn_sq outn_sq p2 p2b vdda 0 tgate
xsr_sq outp_sq outn_sq p1 p1b vdda 0 tgate
xcs_p_sq sump_sq csp_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcf_p_sq sump_sq cfp_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
ctop_p_sq sump_sq 0 {ctop_sq}
xcl_p_sq outp_sq vcm sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcc_p_sq outp_sq 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs_n_sq sumn_sq csn_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcf_n_sq sumn_sq cfn_sq sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
ctop_n_sq sumn_sq 0 {ctop_sq}
xcl_n_sq outn_sq vcm sky130_fd_pr__cap_mim_m3_1 w=10.967 l=10.967
xcc_n_sq outn_sq 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xdut_sq sumn_sq sump_sq outp_sq outn_sq vcm ib_sq p1 p1b p2 p2b vdda 0 ota_sq

.control
set num_threads=1
save outp_s1 outn_s1 outp_s2 outn_s2 outp_sq outn_sq vcm vdda p1 p2

* the step is capped at 2 ns rather than at the 0.2 ns print step, since the figures are slow
* common-mode levels
tran 0.2n 3.06u 0 2n

* each output cm at the end of the amplify phase 2 us after the ramp
let v0 = -1
let p1hi = -1
let p2hi = -1
let tend1 = -1
let tend2 = -1
meas tran v0 find v(vdda) at=0
meas tran p1hi max v(p1) from=2.9u to=3.06u
meas tran p2hi max v(p2) from=2.9u to=3.06u
meas tran tend2 when v(p2)=0.9 fall=1 td=2.95u
meas tran tend1 when v(p1)=0.9 fall=1 td=3.0u
let ok = 1
if v0 > 0.01 or v0 < -0.01 or p1hi < 1.5 or p2hi < 1.5 or tend1 < 3u or tend2 < 2.95u
  echo "check failed: the supply did not start from zero or the phases are not running at the end"
  let ok = 0
end
let at_s1 = tend2 - 1n
let at_s2 = tend1 - 1n
let at_sq = tend2 - 1n
let worst = -1
set wname = none
foreach k s1 s2 sq
  let vc = abs((v(outp_$k) + v(outn_$k)) / 2 - v(vcm))
  let at = at_$k
  let err = -1
  meas tran err find vc at=$&at
  if err < 0 or ok < 1
    echo "check failed: ota_$k output common mode not measured"
    let err = 1
  end
  let err = 1000 * err
  echo "cm_error_mv = $&err"
  echo "cm_error_mv_ota_$k = $&err"
  if err > worst
    let worst = err
    set wname = ota_$k
  end
end
echo "cm_error_mv_worst_$wname = $&worst"
.endc
.end
