stage-1 comparator aperture skew against the mdac on a 4.9 MHz full-scale sine

.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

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

.csparam vdd_half = {vdd/2}

* clock through its source impedance
vclk clk_s 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50

* sine input, one search per conversion
* Conversions sampled near 251, 351, 451 and 551 ns search the high threshold on the rising and
* the falling slope, then the low one. Each has its own phase, set so that the source passes
* u1..u4 at tref into the period, and the phase changes 5 ns into the sample phase, after stage 2
* has taken the last residue. Two warm-up conversions come first because the otas leave the
* operating point with their outputs near ground, which spoils the first residues.
.param fin = 4.9meg amp = 0.8 tref = 51.4n
.param u1 = 0.2 u2 = 0.2 u3 = -0.2 u4 = -0.2
.param w = {2 * 3.14159265358979 * fin}
.param ph1 = {asin(u1 / amp)}
.param ph2 = {3.14159265358979 - asin(u2 / amp)}
.param ph3 = {asin(u3 / amp)}
.param ph4 = {3.14159265358979 - asin(u4 / amp)}
bsig vsig 0 v = time < 305n ? amp * sin(w * (time - 200n - tref) + ph1) :
+ time < 405n ? amp * sin(w * (time - 300n - tref) + ph2) :
+ time < 505n ? amp * sin(w * (time - 400n - tref) + ph3) :
+ amp * sin(w * (time - 500n - tref) + ph4)
esigp vinp_s vcm_s vsig 0 0.5
esign vinn_s vcm_s vsig 0 -0.5
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias

* stage 2 is the load
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1_1 b0_1 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stage1
xs2 r1p r1n r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stage2

* cmfb start
* The switched-capacitor CMFB has no DC path, so the operating point can leave the outputs near
* ground. Hold them on vcm and cmc near its settled level for the operating point only.
.ic v(r1p)=0.9 v(r1n)=0.9 v(xs1.xota.cmc)=0.7 v(r2p)=0.9 v(r2n)=0.9 v(xs2.xota.cmc)=0.7

* stage 1 starts in its amplify phase
* Its summing nodes and the comparators' sampled inputs then hang on capacitors and open switches,
* and only gmin sets them. Start them on vcm, because gmin stepping then fails at low gmin and
* ngspice's transient fallback drops every initial condition above.
.ic v(xs1.sump)=0.9 v(xs1.sumn)=0.9 v(xs1.cinp)=0.9 v(xs1.cinn)=0.9

.control
save vsig r1p r1n vrefp vrefn p1e p2e c1 b1_1 b0_1 xs1.h xs1.hb xs1.l xs1.lb
+ xs1.xota.cmc r2p r2n xs2.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn
let vh = vdd_half
let ampl = 0.8
let omega = 2 * 3.14159265358979 * 4.9e6

* brackets, the nominal thresholds +-64 mV, so 7 steps end on 1 mV
let lo = vector(4)
let hi = vector(4)
let lo[0] = 0.136
let lo[1] = 0.136
let lo[2] = -0.264
let lo[3] = -0.264
let hi[0] = 0.264
let hi[1] = 0.264
let hi[2] = -0.136
let hi[3] = -0.136
let lo0 = lo
let hi0 = hi
let ulast = vector(4)
let xlast = vector(4)
let delay = vector(4)
let c1lag = vector(4)
let bad = 0
let step = 0

while step < 7
  let u = (lo + hi) / 2
  let u1 = u[0]
  let u2 = u[1]
  let u3 = u[2]
  let u4 = u[3]
  alterparam u1 = $&u1
  alterparam u2 = $&u2
  alterparam u3 = $&u3
  alterparam u4 = $&u4
  reset

* the step is capped at 0.5 ns rather than at the 0.1 ns print step, which moves the skew by
* under 0.003 ns
  tran 0.1n 603n 0 0.5n

* every initial condition read back at time zero
* A name that no longer reaches its node is ignored by ngspice without a word, and the transient
* fallback of a failed operating point drops them all, so either stops the run here.
  set start_nodes = ( r1p r1n xs1.xota.cmc r2p r2n xs2.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn )
  set start_names = ( r1p r1n xs1_xota_cmc r2p r2n xs2_xota_cmc xs1_sump xs1_sumn xs1_cinp xs1_cinn )
  compose start_values values 0.9 0.9 0.7 0.9 0.9 0.7 0.9 0.9 0.9 0.9
  * each node by its own name
  let start_read = vector(10) * 0 - 1e9
  let start_read[0] = v(r1p)[0]
  let start_read[1] = v(r1n)[0]
  let start_read[2] = v(xs1.xota.cmc)[0]
  let start_read[3] = v(r2p)[0]
  let start_read[4] = v(r2n)[0]
  let start_read[5] = v(xs2.xota.cmc)[0]
  let start_read[6] = v(xs1.sump)[0]
  let start_read[7] = v(xs1.sumn)[0]
  let start_read[8] = v(xs1.cinp)[0]
  let start_read[9] = v(xs1.cinn)[0]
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
    if step = 0
      echo "ic_{$name}_v = $&start"
    end
    if abs(start - start_values[start_index]) > 1m
      echo "error: $node starts at $&start V, not at its initial condition"
      quit 1
    end
    let start_index = start_index + 1
  end

  let res = v(r1p) - v(r1n)
  let vref = v(vrefp) - v(vrefn)
  let hd = v(xs1.h) - v(xs1.hb)
  let ld = v(xs1.l) - v(xs1.lb)
  let flip = vector(4)
  let xs = vector(4)
  let dly = vector(4)
  let clag = vector(4)
  let fault = 0
  let k = 0
  while k < 4

* sampling edge, comparator clock, stage 2 taking the residue
* The output of meas is dropped because it echoes each result as "name = value", which signoff
* would read as a figure.
    let ts = -1
    let tc = -1
    let tr = -1
    let tdk = 100n * k + 220n
    meas tran ts when v(p1e)=$&vh fall=1 td=$&tdk > /dev/null
    meas tran tc when v(c1)=$&vh rise=1 td=$&ts > /dev/null
    let tdk = ts + 20n
    meas tran tr when v(p2e)=$&vh fall=1 td=$&tdk > /dev/null
    if ts < 0 or tc < 0 or tr < 0 or tr - ts < 40n or tr - ts > 60n or abs(ts - 100n * k - 251.5n) > 5n
      let fault = fault + 1
      let ts = 100n * k + 251.5n
      let tc = ts
      let tr = ts + 50n
    end

    let r = 1e9
    let vr = 1e9
    let vs = 1e9
    let hq = 0
    let lq = 0
    let b1 = 1e9
    let b0 = 1e9
    meas tran r find res at=$&tr > /dev/null
    meas tran vr find vref at=$&tr > /dev/null
    meas tran hq find hd at=$&tr > /dev/null
    meas tran lq find ld at=$&tr > /dev/null
    meas tran b1 find v(b1_1) at=$&tr > /dev/null
    meas tran b0 find v(b0_1) at=$&tr > /dev/null
    meas tran vs find v(vsig) at=$&ts > /dev/null

* full-swing latches, bits as encoded, dac in the state they select
    let hbit = hq gt 0
    let lbit = lq gt 0
    let d = 2 * (b1 gt vh) + (b0 gt vh) - 1
    let denc = 2 * hbit + (lbit and not hbit) - 1
    let dres = (2 * vs - r) / vr
    if abs(hq) < 1.3 * vh or abs(lq) < 1.3 * vh or abs(d - denc) > 0.5 or abs(dres - d) > 0.1
      let fault = fault + 1
    end

* input the mdac took
* The residue at stage 2's sampling instant is 2 x - D vref (stage1 bench's convention, checked
* just above), so x = (res + D vref) / 2 includes the sampling network's own lag and the edge at
* which the top plate really opens. Offset and gain error are alike on both slopes and cancel.
    let xs[k] = (r + d * vr) / 2
    let slope = omega * sqrt(ampl * ampl - vs * vs)
    if k = 1 or k = 3
      let slope = -slope
    end
    let dly[k] = (xs[k] - vs) / slope
    let clag[k] = tc - ts
    if k < 2
      let flip[k] = hbit
    else
      let flip[k] = lbit
    end
    let k = k + 1
  end

* next brackets
  setplot const
  let bad = bad + tran.fault
  let ulast = u
  let xlast = tran.xs
  let delay = tran.dly
  let c1lag = tran.clag
  let k = 0
  while k < 4
    if tran.flip[k] > 0.5
      let hi[k] = u[k]
    else
      let lo[k] = u[k]
    end
    let k = k + 1
  end
  destroy all
  let step = step + 1
end

* crossings: the last sampled input, moved along the sine to the final bracket's centre
let cross = xlast + (lo + hi) / 2 - ulast
let high_rise_mv = 1000 * cross[0]
let high_fall_mv = 1000 * cross[1]
let low_rise_mv = 1000 * cross[2]
let low_fall_mv = 1000 * cross[3]

* lag of each comparator behind the mdac, positive when it decides later
let vhm = (cross[0] + cross[1]) / 2
let vlm = (cross[2] + cross[3]) / 2
let high_skew_ns = 1e9 * (cross[1] - cross[0]) / 2 / (omega * sqrt(ampl * ampl - vhm * vhm))
let low_skew_ns = 1e9 * (cross[3] - cross[2]) / 2 / (omega * sqrt(ampl * ampl - vlm * vlm))
let skew_ns = high_skew_ns
if abs(low_skew_ns) > abs(high_skew_ns)
  let skew_ns = low_skew_ns
end

* how far the mdac's sample lags the source at p1e's mid-swing, and c1's lag after p1e
let mdac_lag_ns = -1e9 * mean(delay)
let c1_lag_ns = 1e9 * mean(c1lag)

* a search left at either end of its bracket has not found the threshold
let pinned = length(lo) * mean((lo eq lo0) + (hi eq hi0))
if bad > 0 or pinned > 0
  echo "check failed: $&bad conversions without full-swing decisions or the dac state they select, $&pinned searches at a bracket end"
  let high_skew_ns = 999
  let low_skew_ns = 999
  let skew_ns = 999
end
echo "high_rise_mv = $&high_rise_mv"
echo "high_fall_mv = $&high_fall_mv"
echo "low_rise_mv = $&low_rise_mv"
echo "low_fall_mv = $&low_fall_mv"
echo "mdac_lag_ns = $&mdac_lag_ns"
echo "c1_lag_ns = $&c1_lag_ns"
echo "high_skew_ns = $&high_skew_ns"
echo "low_skew_ns = $&low_skew_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
