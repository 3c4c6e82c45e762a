sw_s1 sampling time constant onto the stage-1 capacitors, from an input step

* supply and reference through their source impedances
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25

* sample phase on from 1 ns, amplify phase off, no decision
vps ps 0 pwl(0 0 1n 0 1.5n {vdd})
vpse pse 0 pwl(0 0 1n 0 1.5n {vdd})
vpsb psb 0 pwl(0 {vdd} 1n {vdd} 1.5n 0)
vpseb pseb 0 pwl(0 {vdd} 1n {vdd} 1.5n 0)
vpa pa 0 0
vpab pab 0 {vdd}
vh h 0 0
vl l 0 0

* full-scale step up at 10 ns and back at 40 ns, each side through 100 ohm
vinp_s vinp_s 0 pwl(0 0.5 10n 0.5 10.01n 1.3 40n 1.3 40.01n 0.5)
rinp vinp_s vinp 100
vinn_s vinn_s 0 pwl(0 1.3 10n 1.3 10.01n 0.5 40n 0.5 40.01n 1.3)
rinn vinn_s vinn 100

* the ota's outputs held at common mode
vop outp vcm 0
von outn vcm 0

xsw vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn outp outn vcm vrefp vrefn cinp cinn h l b1 b0
+ ps psb pse pseb pa pab vdda 0 sw_s1

* cap_s1's load: four 0.125 pF units per capacitor, top plates on the summing nodes
xcsp1 sump sp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsp2 sump sp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsp3 sump sp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsp4 sump sp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfp1 sump fp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfp2 sump fp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfp3 sump fp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfp4 sump fp_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsn1 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsn2 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsn3 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcsn4 sumn sn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfn1 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfn2 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfn3 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
xcfn4 sumn fn_bot sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755

.control
save sp_bot sump
tran 5p 70n

* presets stay negative when a measure fails
let v_low = -9
let v_high = -9
let v_end = -9
let t_rise = -1
let t_fall = -1
let t50 = -1
let t90 = -1
let vcs = v(sp_bot) - v(sump)
meas tran v_low find vcs at=9.9n
meas tran v_high find vcs at=39.9n
meas tran v_end find vcs at=69.9n

* the 63 % point of each step, and the slope of ln(error) between 50 and 90 % of the rise
let up = v_low + 0.632 * (v_high - v_low)
let down = v_high - 0.632 * (v_high - v_end)
let half = v_low + 0.5 * (v_high - v_low)
let ninety = v_low + 0.9 * (v_high - v_low)
meas tran t_rise when vcs=$&up rise=1 td=10n
meas tran t_fall when vcs=$&down fall=1 td=40n
meas tran t50 when vcs=$&half rise=1 td=10n
meas tran t90 when vcs=$&ninety rise=1 td=10n

let bad = (t_rise lt 0) + (t_fall lt 0) + (t50 lt 0) + (t90 lt 0) + (v_low lt -1) + (v_high lt -1) + (v_end lt -1)
* the swing across the capacitor must be most of the 0.8 V step
if abs(v_high - v_low) lt 0.6 or abs(v_high - v_end) lt 0.6
  let bad = bad + 1
end
let tau_rise = 1e9 * (t_rise - 10.005n)
let tau_fall = 1e9 * (t_fall - 40.005n)
let tau_slope = 1e9 * (t90 - t50) / ln(5)
let tau = tau_rise
if tau_fall gt tau
  let tau = tau_fall
end
if bad gt 0
  echo "check failed: $&bad measures missing or the swing is short"
  let tau = 999
end
echo "tau_rise_ns = $&tau_rise"
echo "tau_fall_ns = $&tau_fall"
echo "tau_slope_ns = $&tau_slope"
echo "tau_ns = $&tau"
.endc
.end
