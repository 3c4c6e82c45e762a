stage-1 comparator thresholds by bisection at the 10 MHz clock

.include $ROOT/spice/stage1.spice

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

* clock through its source impedance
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
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1 b0 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stage1

* stage 2's sampling load (cs + cf, 0.5 pF a side) stands in for stage 2, because the comparators
* take their input from the replica path and a stage-2 instance would only add its ota and latches
xlp r1p vcm sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51
xln r1n vcm sky130_fd_pr__cap_mim_m3_1 w=15.51 l=15.51

* cmfb start
* The switched-capacitor CMFB has no DC path, so the operating point can leave the outputs near
* ground. Hold them on vcm and cmc near its settled level for the operating point only.
.ic v(r1p)=0.9 v(r1n)=0.9 v(xs1.xota.cmc)=0.7

* stage 1 starts in its amplify phase
* Its summing nodes and the comparators' sampled inputs then hang on capacitors and open switches,
* and only gmin sets them. Start them on vcm, because gmin stepping then fails at low gmin and
* ngspice's transient fallback drops every initial condition above.
.ic v(xs1.sump)=0.9 v(xs1.sumn)=0.9 v(xs1.cinp)=0.9 v(xs1.cinn)=0.9

* a relative tolerance of 1e-3 moves a threshold by at most 1 mV, the search's resolution, and
* takes a third of the time of 1e-4
.option reltol=1e-3

.control
save xs1.h xs1.hb xs1.l xs1.lb r1p r1n xs1.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn

set start_nodes = ( r1p r1n xs1.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn )
set start_names = ( r1p r1n xs1_xota_cmc xs1_sump xs1_sumn xs1_cinp xs1_cinn )
compose start_values values 0.9 0.9 0.7 0.9 0.9 0.9 0.9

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

* every initial condition read back at time zero
* A name that no longer reaches its node is ignored by ngspice without a word, so it stops the
* run here. A start off its initial condition means that the operating point fell back to a
* transient one, which drops them all. It is reported, and the first conversion at each level
* must absorb it.
  * each node by its own name
  let start_read = vector(7) * 0 - 1e9
  let start_read[0] = v(r1p)[0]
  let start_read[1] = v(r1n)[0]
  let start_read[2] = v(xs1.xota.cmc)[0]
  let start_read[3] = v(xs1.sump)[0]
  let start_read[4] = v(xs1.sumn)[0]
  let start_read[5] = v(xs1.cinp)[0]
  let start_read[6] = v(xs1.cinn)[0]
  let start_index = 0
  while start_index < length(start_values)
    let element = start_index + 1
    set node = $start_nodes[$&element]
    set name = $start_names[$&element]
    let start = start_read[start_index]
    if start < -1e8
      echo "error: no node $node to start from"
      quit 1
    end
    if step eq 0
      echo "ic_{$name}_v = $&start"
    end
    if abs(start - start_values[start_index]) > 1m
      echo "warning: $node starts at $&start V, not at its initial condition"
    end
    let start_index = start_index + 1
  end

* decisions of the second conversion at each level, read while the latches hold them
  let wh = (time ge 190n) * (time le 198n)
  let wl = (time ge 390n) * (time le 398n)
  let hq = vecmax(v(xs1.h) * wh)
  let hqb = vecmax(v(xs1.hb) * wh)
  let lq = vecmax(v(xs1.l) * wl)
  let lqb = vecmax(v(xs1.lb) * wl)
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
