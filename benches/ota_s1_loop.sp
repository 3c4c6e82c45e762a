ota_s1 differential loop phase margin at a feedback factor of 0.45 on its stage-2 load

.include $ROOT/spice/stage2.spice

* cells outside this configuration, for the load
.include $ROOT/build/xschem/ota_s2.spice
.include $ROOT/build/xschem/sw_s2.spice
.include $ROOT/build/xschem/cap_s2.spice
.include $ROOT/build/xschem/comp.spice
.include $ROOT/build/xschem/refnet.spice

.param ctop = 40f

vdd vdds 0 {vdd}
rdd vdds vdda 0.5
vwell well 0 {vdd}
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
ibias 0 ib 10u
vdd_l vdds_l 0 {vdd}
rdd_l vdds_l vdda_l 0.5
ibias_l 0 ib_l 10u
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet

* amplify phase held static
vps ps 0 0
vpsb psb 0 {vdd}
vpa pa 0 {vdd}
vpab pab 0 0

* sampling and flip switches of the bench, as in the ota bench
.subckt tgate a b on onb well vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xp a onb b well sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* cs = cf = 0.5 pF
xsd_p csp vcm pa pab well 0 tgate
xse_p cfp outp pa pab well 0 tgate
xsd_n csn vcm pa pab well 0 tgate
xse_n cfn outn pa pab well 0 tgate
xsr outp outn ps psb well 0 tgate
xcs_p sump csp sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcf_p sump cfp sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcs_n sumn csn sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xcf_n sumn cfn sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
ctop_p sump 0 {ctop}
ctop_n sumn 0 {ctop}

* stage 2 sampling, its comparators in reset
xload outp outn resp resn vcm vrefp vrefn t5 t3 ib_l b1 b0 pa pab pa pab ps psb ps vdda_l 0 stage2
* its cmfb node floats while it samples: hold it near its settled level
rlhold xload.xota.cmc lhold 1g
vlhold lhold 0 0.7

* differential dc feedback for op and ac only, with the summing nodes' cm on vcm
efb_p fb_p vcm outp outn 0.225
efb_n fb_n vcm outn outp 0.225
rfb_p sump fb_p 1g
rfb_n sumn fb_n 1g

* loop break at the inputs, voltage and current injection
vz_p ginn sump dc 0 ac 0 180
vz_n ginp sumn dc 0 ac 0
iz_p 0 ginn dc 0 ac 0 180
iz_n 0 ginp dc 0 ac 0

xdut ginp ginn outp outn vcm ib ps psb pa pab vdda 0 ota_s1

* the cmfb node has no dc path in amplify: hold it where the output cm sits on vcm
rhold xdut.cmc hold 100meg
vhold hold 0 dc 0.9

.control
save outp outn vcm ginp ginn sump sumn xdut.cmc vz_p#branch vz_n#branch

* results in the const plot, which every later plot sees
setplot const
let bad = 0
let ocm = 0
let cmc = 0
let mid = 0
let sgn = 0
let ctopv = 40f
let pass = 0
let pm = 0
let fc = -1
let bc = -1
let phc = -1e9
let t0 = 0
let step = 0
let lo = 0
let hi = 1.9

* cmc by bisection on the output common mode
let lo = 0
let hi = 1.9
alter vhold dc = 0
op
let sgn = (v(outp) + v(outn)) / 2 - v(vcm)
let step = 0
while step < 14
  let mid = (lo + hi) / 2
  alter vhold dc = $&mid
  op
  if ((v(outp) + v(outn)) / 2 - v(vcm)) * sgn > 0
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
let mid = (lo + hi) / 2
alter vhold dc = $&mid
op
let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
let cmc = v(xdut.cmc)
if abs(ocm) > 0.01
  echo "check failed: output common mode $&ocm V from vcm with the cmc hold"
  let bad = 1
end

* double injection, twice: the first pass trims ctop to beta = 0.45
while pass < 2
  alter @vz_p[acmag] = 0.5
  alter @vz_n[acmag] = 0.5
  alter @iz_p[acmag] = 0
  alter @iz_n[acmag] = 0
  ac dec 40 10 10g
  set vrun = $curplot
  alter @vz_p[acmag] = 0
  alter @vz_n[acmag] = 0
  alter @iz_p[acmag] = 0.5
  alter @iz_n[acmag] = 0.5
  ac dec 40 10 10g
  let vf = {$vrun}.ginp - {$vrun}.ginn
  let vr = {$vrun}.sumn - {$vrun}.sump
  let vo = {$vrun}.outp - {$vrun}.outn
  let tv = -vr / vf
  let ir = i(vz_p) - i(vz_n)
  let ti = -ir / (1 + ir)
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tm = mag(tl)
  let tp = 180 / pi * cph(tl)
  let beta = real(tl / (vo / vf))
  let t0 = real(tl[0])
  let fc = -1
  let bc = -1
  let phc = -1e9
  if t0 gt 1 and tm[length(tm) - 1] lt 1
    meas ac fc when tm=1 fall=1
    meas ac phc find tp at=fc
    meas ac bc find beta at=fc
  end
  if fc lt 0 or bc lt 0 or phc lt -1e8
    echo "check failed: loop gain $&t0 at 10 Hz, no crossover found"
    let bad = 1
  else
    let pm = 180 + phc
  end
  if pass = 0 and bc gt 0
    let ctopv = ctopv + 0.5p * (1 / 0.45 - 1 / bc)
    if ctopv lt 0
      echo "check failed: the ota input alone takes beta under 0.45"
      let bad = 1
      let ctopv = 0
    end
    alter ctop_p = $&ctopv
    alter ctop_n = $&ctopv
  end
  let pass = pass + 1
end

if bad gt 0
  let pm = 0
end
let fcm = fc / 1e6
let topf = ctopv * 1e15
let cmcmv = cmc * 1000
* the last pass's loop gain, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop.txt tm tp
echo "phase_margin_deg = $&pm"
echo "crossover_mhz = $&fcm"
echo "beta = $&bc"
echo "dc_loop_gain = $&t0"
echo "ctop_ff = $&topf"
echo "cmc_mv = $&cmcmv"
.endc
.end
