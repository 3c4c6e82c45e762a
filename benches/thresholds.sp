comparator thresholds of stages 2 to 6 and the flash by bisection at the 10 MHz clock

.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stageq.spice
.include $ROOT/spice/flash.spice

* supplies, reference, bias
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25
iib 0 ibias 10u

* klu takes a quarter less cpu than the default solver on this deck
.options klu

* clock through its source impedance
vclk clk_s 0 pulse(0 {vddd} 5n 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50

* the clock generator drives stages 2 to 6 and two flashes, without stage 1's switches
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias

* search levels, differential volts
.param s2_high = 0.2 s2_low = -0.2 s3_high = 0.2 s3_low = -0.2 s4_high = 0.2 s4_low = -0.2
.param s5_high = 0.2 s5_low = -0.2 s6_high = 0.2 s6_low = -0.2
.param flash_high = 0.4 flash_mid = 0 flash_low = -0.4

* every input holds its high level for two conversions, then its low level for two, and changes
* in the middle of its stage's amplify phase. c1 latches near 57, 157, 257 and 357 ns; c2 latches
* near 7 ns on the sample taken in the operating point, then near 107, 207 and 307 ns.
vinp2 vinp2_s vcm_s pwl(0 {s2_high/2} 130n {s2_high/2} 131n {s2_low/2} 500n {s2_low/2})
vinn2 vinn2_s vcm_s pwl(0 {-s2_high/2} 130n {-s2_high/2} 131n {-s2_low/2} 500n {-s2_low/2})
vinp3 vinp3_s vcm_s pwl(0 {s3_high/2} 180n {s3_high/2} 181n {s3_low/2} 500n {s3_low/2})
vinn3 vinn3_s vcm_s pwl(0 {-s3_high/2} 180n {-s3_high/2} 181n {-s3_low/2} 500n {-s3_low/2})
vinp4 vinp4_s vcm_s pwl(0 {s4_high/2} 130n {s4_high/2} 131n {s4_low/2} 500n {s4_low/2})
vinn4 vinn4_s vcm_s pwl(0 {-s4_high/2} 130n {-s4_high/2} 131n {-s4_low/2} 500n {-s4_low/2})
vinp5 vinp5_s vcm_s pwl(0 {s5_high/2} 180n {s5_high/2} 181n {s5_low/2} 500n {s5_low/2})
vinn5 vinn5_s vcm_s pwl(0 {-s5_high/2} 180n {-s5_high/2} 181n {-s5_low/2} 500n {-s5_low/2})
vinp6 vinp6_s vcm_s pwl(0 {s6_high/2} 130n {s6_high/2} 131n {s6_low/2} 500n {s6_low/2})
vinn6 vinn6_s vcm_s pwl(0 {-s6_high/2} 130n {-s6_high/2} 131n {-s6_low/2} 500n {-s6_low/2})

* the outer flash comparators share one flash, the middle one gets a second
vinpf vinpf_s vcm_s pwl(0 {flash_high/2} 180n {flash_high/2} 181n {flash_low/2} 500n {flash_low/2})
vinnf vinnf_s vcm_s pwl(0 {-flash_high/2} 180n {-flash_high/2} 181n {-flash_low/2} 500n {-flash_low/2})
vinpm vinpm_s vcm_s {flash_mid/2}
vinnm vinnm_s vcm_s {-flash_mid/2}

rinp2 vinp2_s vinp2 100
rinn2 vinn2_s vinn2 100
rinp3 vinp3_s vinp3 100
rinn3 vinn3_s vinn3 100
rinp4 vinp4_s vinp4 100
rinn4 vinn4_s vinn4 100
rinp5 vinp5_s vinp5 100
rinn5 vinn5_s vinn5 100
rinp6 vinp6_s vinp6 100
rinn6 vinn6_s vinn6 100
rinpf vinpf_s vinpf 100
rinnf vinnf_s vinnf 100
rinpm vinpm_s vinpm 100
rinnm vinnm_s vinnm 100

* stages wired as in adc.spice
xs2 vinp2 vinn2 r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stage2
xs3 vinp3 vinn3 r3p r3n vcm vrefp vrefn t5 t3 ib3 b1_3 b0_3 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stageq
xs4 vinp4 vinn4 r4p r4n vcm vrefp vrefn t5 t3 ib4 b1_4 b0_4 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stageq
xs5 vinp5 vinn5 r5p r5n vcm vrefp vrefn t5 t3 ib5 b1_5 b0_5 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stageq
xs6 vinp6 vinn6 r6p r6n vcm vrefp vrefn t5 t3 ib6 b1_6 b0_6 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stageq
xfa vinpf vinnf t2 t4 t6 c1 fa0 fa1 fa2 vdda 0 flash
xfm vinpm vinnm t2 t4 t6 c1 fm0 fm1 fm2 vdda 0 flash

* every stage runs from its own source, so its residue sees an estimate of the next stage:
* Cs + Cf of a quarter-scale stage (two 0.125 pF units a side) behind stages 2 to 5
xl2p1 0 r2p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl2p2 0 r2p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl2n1 0 r2n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl2n2 0 r2n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl3p1 0 r3p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl3p2 0 r3p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl3n1 0 r3n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl3n2 0 r3n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl4p1 0 r4p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl4p2 0 r4p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl4n1 0 r4n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl4n2 0 r4n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl5p1 0 r5p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl5p2 0 r5p sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl5n1 0 r5n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1
xl5n2 0 r5n sky130_fd_pr__cap_mim_m3_1 W=7.755 L=7.755 MF=1

* stage 6 drives the input gates of the three flash comparators on each side
xl6p1 0 r6p 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121
xl6p2 0 r6p 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121
xl6p3 0 r6p 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121
xl6n1 0 r6n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121
xl6n2 0 r6n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121
xl6n3 0 r6n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121

.control
save xs2.h xs2.hb xs2.l xs2.lb xs3.h xs3.hb xs3.l xs3.lb xs4.h xs4.hb xs4.l xs4.lb
+ xs5.h xs5.hb xs5.l xs5.lb xs6.h xs6.hb xs6.l xs6.lb fa2 xfa.th2b fm1 xfm.th1b fa0 xfa.th0b

* searches in the order printed; each window is nominal +-64 mV, so 7 steps end on 1 mV
compose nominal values 0.2 (-0.2) 0.2 (-0.2) 0.2 (-0.2) 0.2 (-0.2) 0.2 (-0.2) 0.4 0 (-0.4)
let lo = nominal - 0.064
let hi = nominal + 0.064

* read windows on the second conversion at each level, before the comparator latches again
compose reads values 190n 362n 245n 362n 190n 362n 245n 362n 190n 362n 245n 245n 362n

set outputs = ( xs2.h xs2.l xs3.h xs3.l xs4.h xs4.l xs5.h xs5.l xs6.h xs6.l fa2 fm1 fa0 )
set complements = ( xs2.hb xs2.lb xs3.hb xs3.lb xs4.hb xs4.lb xs5.hb xs5.lb xs6.hb xs6.lb xfa.th2b xfm.th1b xfa.th0b )
let above = vector(13)
let bad = 0
let step = 0
while step < 7
  let mid = (lo + hi) / 2
  let k = 0
  foreach name s2_high s2_low s3_high s3_low s4_high s4_low s5_high s5_low s6_high s6_low flash_high flash_mid flash_low
    let level = mid[k]
    alterparam $name = $&level
    let k = k + 1
  end
  reset
  tran 1n 370n 0 1n

* a decision counts only if q and qb sit at opposite rails through the whole window
  let k = 0
  while k < 13
    let index = k + 1
    set q = $outputs[$&index]
    set qb = $complements[$&index]
    let window = (time ge const.reads[k]) * (time le const.reads[k] + 6n)
    let qmax = vecmax(v($q) * window)
    let qmin = vecmin(v($q) * window + 5 * (1 - window))
    let qbmax = vecmax(v($qb) * window)
    let qbmin = vecmin(v($qb) * window + 5 * (1 - window))
    let points = length(window) * mean(window)
    let const.above[k] = qmin - qbmax gt 1.2
    if points < 5 or (qmin - qbmax < 1.2 and qbmin - qmax < 1.2)
      let const.bad = const.bad + 1
    end
    let k = k + 1
  end

  setplot const
  let hi = above * mid + (1 - above) * hi
  let lo = above * lo + (1 - above) * mid
  destroy all
  let step = step + 1
end

* a search that never moved one end of its window has its threshold outside it
let error = 1000 * ((lo + hi) / 2 - nominal)
let pinned = 0
let k = 0
while k < 13
  if hi[k] - nominal[k] gt 0.0635
    let error[k] = 999
    let pinned = pinned + 1
  end
  if nominal[k] - lo[k] gt 0.0635
    let error[k] = -999
    let pinned = pinned + 1
  end
  let k = k + 1
end
if pinned > 0
  echo "check failed: $&pinned thresholds outside their search windows"
end
if bad > 0
  echo "check failed: $&bad decisions without a full-swing output"
  let error = 0 * error + 999
end

let k = 0
foreach name s2_high s2_low s3_high s3_low s4_high s4_low s5_high s5_low s6_high s6_low flash_high flash_mid flash_low
  let value = error[k]
  echo "{$name}_error_mv = $&value"
  let k = k + 1
end
let worst = vecmax(abs(error))
echo "worst_error_mv = $&worst"
.endc
.end
