sw_s1 input transmission gate and top-plate switch on-resistance

* supply and reference through their source impedances
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25

* sample phase held on, amplify off, no decision
vps ps 0 {vdd}
vpse pse 0 {vdd}
vpsb psb 0 0
vpseb pseb 0 0
vpa pa 0 0
vpab pab 0 {vdd}
vh h 0 0
vl l 0 0

* swept input through 100 ohm, with 1 mV held across the Cs+ gate and across the top-plate switch
vin vin_s 0 0.9
rinp vin_s vinp 100
vtg vinp sp_bot 1m
vinn_s vinn_s 0 0.9
rinn vinn_s vinn 100
vtop vcm sump 1m
vop outp vcm 0
von outn vcm 0

xsw vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn outp outn vcm vrefp vrefn cinp cinn h l b1 b0
+ ps psb pse pseb pa pab vdda 0 sw_s1

.control
dc vin 0.5 1.3 0.01
let ron = 1m / abs(i(vtg))
let rtop = 1m / abs(i(vtop))

let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let r_top = vecmax(rtop)
if ron_max > 0 and ron_min > 0 and r_top > 0 and ron_max < 1e6
  let swing = ron_max - ron_min
  * time constant on Cs + Cf of one side (1 pF), with the gate at its worst
  let tau = (ron_max + r_top) * 1e-12 * 1e9
  echo "ron_max_ohm = $&ron_max"
  echo "ron_min_ohm = $&ron_min"
  echo "ron_swing_ohm = $&swing"
  echo "r_top_ohm = $&r_top"
  echo "tau_sample_ns = $&tau"
else
  echo "check failed: on-resistance not measured"
end
.endc
.end
