stage-1 comparator thresholds by bisection at the 10 MHz clock

* supplies, reference and clock through their source impedances
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25
vclk clk_s 0 pulse(0 {vddd} 5n 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50

* each level is held for two conversions, the high search in the first 200 ns and the low one after
.param vhigh = 0.2 vlow = -0.2
vinp vinp_s vcm_s pwl(0 {vhigh/2} 200n {vhigh/2} 201n {vlow/2} 400n {vlow/2})
vinn vinn_s vcm_s pwl(0 {-vhigh/2} 200n {-vhigh/2} 201n {-vlow/2} 400n {-vlow/2})
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xsw vinp vinn sp_bot fp_bot sn_bot fn_bot sump sumn outp outn vcm vrefp vrefn cinp cinn h l b1 b0
+ p1 p1b p1e p1eb p2 p2b vdda 0 sw_s1
xcap sump sp_bot sump fp_bot sumn sn_bot sumn fn_bot 0 cap_s1
xhigh cinp cinn t5 t3 c1 h hb vdda 0 comp
xlow cinp cinn t3 t5 c1 l lb vdda 0 comp

* ota_s1 stand-in: summing nodes and outputs held near vcm
rsump sump vcm 100meg
rsumn sumn vcm 100meg
routp outp vcm 10k
routn outn vcm 10k

* a relative tolerance of 1e-3 moves a threshold by at most 1 mV, the search's resolution, and
* takes a third of the time of 1e-4
.option reltol=1e-3

.control
save h hb l lb

* windows of nominal +-64 mV, so 7 steps end on 1 mV
let hlo = 0.136
let hhi = 0.264
let llo = -0.264
let lhi = -0.136
let step = 0
let bad = 0
while step < 7
  let vh = (hlo + hhi) / 2
  let vl = (llo + lhi) / 2
  alterparam vhigh = $&vh
  alterparam vlow = $&vl
  reset

* the step is capped at 2 ns rather than at the 0.1 ns print step, since only latched decisions are read
  tran 0.1n 400n 0 2n

* decisions of the second conversion at each level, read while the latches hold them
  let wh = (time ge 190n) * (time le 198n)
  let wl = (time ge 390n) * (time le 398n)
  let hq = vecmax(v(h) * wh)
  let hqb = vecmax(v(hb) * wh)
  let lq = vecmax(v(l) * wl)
  let lqb = vecmax(v(lb) * wl)
  setplot const
  if abs(tran.hq - tran.hqb) < 1.2 or abs(tran.lq - tran.lqb) < 1.2
    let bad = bad + 1
  end
  if tran.hq > tran.hqb
    let hhi = vh
  else
    let hlo = vh
  end
  if tran.lq > tran.lqb
    let lhi = vl
  else
    let llo = vl
  end
  destroy all
  let step = step + 1
end

let high_error = 1000 * ((hlo + hhi) / 2 - 0.2)
let low_error = 1000 * ((llo + lhi) / 2 + 0.2)

* a search that never moved one end of its window has its threshold outside it
let high_pinned = (hlo eq 0.136) + (hhi eq 0.264)
let low_pinned = (llo eq -0.264) + (lhi eq -0.136)
if high_pinned > 0
  echo "check failed: the high threshold is outside its search window"
  let high_error = 999
end
if low_pinned > 0
  echo "check failed: the low threshold is outside its search window"
  let low_error = 999
end
if bad > 0
  echo "check failed: $&bad steps without a full-swing decision"
  let high_error = 999
  let low_error = 999
end
echo "high_error_mv = $&high_error"
echo "low_error_mv = $&low_error"
.endc
.end
