stage-1 closed-loop gain and dac gain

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

* one level per conversion, changed 5 ns after the rising edge, when stage 2 has taken the
* last residue, and sampled at the falling edge:
* two warm-up conversions at 0, then -0.1 and +0.1 V (D = 0), +0.3 and +0.775 V (D = +1),
* -0.3 and -0.775 V (D = -1) differential. Each is 100 mV inside its region, and the outer
* levels give residues of +-0.75 V.
vinp vinp_s vcm_s pwl(0 0 205n 0 206n -0.05 305n -0.05 306n 0.05 405n 0.05 406n 0.15
+ 505n 0.15 506n 0.3875 605n 0.3875 606n -0.15 705n -0.15 706n -0.3875)
vinn vinn_s vcm_s pwl(0 0 205n 0 206n 0.05 305n 0.05 306n -0.05 405n -0.05 406n -0.15
+ 505n -0.15 506n -0.3875 605n -0.3875 606n 0.15 705n 0.15 706n 0.3875)
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1_1 b0_1 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stage1
xs2 r1p r1n r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stage2

* cmfb start
* The switched-capacitor CMFB has no DC path, so the operating point can leave an output common
* mode near ground that needs five or more cycles to recover (ss_cold). Hold the outputs on vcm and
* cmc near its settled level (0.65 V at ff_hot, 0.77 V at ss_cold) for the operating point only.
.ic v(r1p)=0.9 v(r1n)=0.9 v(xs1.xota.cmc)=0.7 v(r2p)=0.9 v(r2n)=0.9 v(xs2.xota.cmc)=0.7

* stage 1 starts in its amplify phase
* Its summing nodes and the comparators' sampled inputs then hang on capacitors and open switches,
* and only gmin sets them. Start them on vcm, because gmin stepping then fails at low gmin and
* ngspice's transient fallback drops every initial condition above.
.ic v(xs1.sump)=0.9 v(xs1.sumn)=0.9 v(xs1.cinp)=0.9 v(xs1.cinn)=0.9

.control
save vinp_s vinn_s r1p r1n vrefp vrefn p1e p2e b1_1 b0_1
+ xs1.xota.cmc r2p r2n xs2.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn

* the step is capped at 1 ns rather than at the 0.1 ns print step, and a 2 ns cap is no faster
tran 0.1n 812n 0 1n

* every initial condition read back at time zero
* A name that no longer reaches its node is ignored by ngspice without a word, so it stops the
* run here. A start off its initial condition means that the operating point fell back to a
* transient one (seen at ss_cold in one mismatch sample), which drops them all; it is reported,
* and the two warm-up conversions must absorb it.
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
  echo "ic_{$name}_v = $&start"
  if abs(start - start_values[start_index]) > 1m
    echo "warning: $node starts at $&start V, not at its initial condition"
  end
  let start_index = start_index + 1
end

let vh = vdd_half
let vind = v(vinp_s) - v(vinn_s)
let res = v(r1p) - v(r1n)
let vref = v(vrefp) - v(vrefn)

* source input at stage 1's sampling instant, residue and bits at stage 2's
* The residue is read 0.2 ns before p2e crosses half supply. The p2e edge itself kicks stage 1's
* output by up to 3 mV within 50 ps, and a reading inside that edge depends on where the
* time step falls.
let ts2 = -1
let ts3 = -1
let ts4 = -1
let ts5 = -1
let ts6 = -1
let ts7 = -1
let tr2 = -1
let tr3 = -1
let tr4 = -1
let tr5 = -1
let tr6 = -1
let tr7 = -1
meas tran ts2 when v(p1e)=$&vh fall=1 td=220n
meas tran ts3 when v(p1e)=$&vh fall=1 td=320n
meas tran ts4 when v(p1e)=$&vh fall=1 td=420n
meas tran ts5 when v(p1e)=$&vh fall=1 td=520n
meas tran ts6 when v(p1e)=$&vh fall=1 td=620n
meas tran ts7 when v(p1e)=$&vh fall=1 td=720n
meas tran tr2 when v(p2e)=$&vh fall=1 td=270n
meas tran tr3 when v(p2e)=$&vh fall=1 td=370n
meas tran tr4 when v(p2e)=$&vh fall=1 td=470n
meas tran tr5 when v(p2e)=$&vh fall=1 td=570n
meas tran tr6 when v(p2e)=$&vh fall=1 td=670n
meas tran tr7 when v(p2e)=$&vh fall=1 td=770n
if ts2 < 0 or ts3 < 0 or ts4 < 0 or ts5 < 0 or ts6 < 0 or ts7 < 0
  echo "error: a sampling edge of p1e was not found"
  quit 1
end
if tr2 < 0 or tr3 < 0 or tr4 < 0 or tr5 < 0 or tr6 < 0 or tr7 < 0
  echo "error: a sampling edge of p2e was not found"
  quit 1
end
let lag2 = tr2 - ts2
let lag7 = tr7 - ts7
if lag2 < 40n or lag2 > 60n or lag7 < 40n or lag7 > 60n
  echo "error: the p2e edges do not end the conversions' amplify phases"
  quit 1
end

* residue instants, still ahead of the edge
let tq2 = tr2 - 0.2n
let tq3 = tr3 - 0.2n
let tq4 = tr4 - 0.2n
let tq5 = tr5 - 0.2n
let tq6 = tr6 - 0.2n
let tq7 = tr7 - 0.2n
let vedge = 0.9 * vdd_half * 2
let e2 = -1
let e7 = -1
meas tran e2 find v(p2e) at=$&tq2
meas tran e7 find v(p2e) at=$&tq7
if e2 < vedge or e7 < vedge
  echo "error: p2e had started to fall at a residue instant"
  quit 1
end

meas tran v2 find vind at=$&ts2
meas tran v3 find vind at=$&ts3
meas tran v4 find vind at=$&ts4
meas tran v5 find vind at=$&ts5
meas tran v6 find vind at=$&ts6
meas tran v7 find vind at=$&ts7
meas tran r2 find res at=$&tq2
meas tran r3 find res at=$&tq3
meas tran r4 find res at=$&tq4
meas tran r5 find res at=$&tq5
meas tran r6 find res at=$&tq6
meas tran r7 find res at=$&tq7
meas tran h2 find v(b1_1) at=$&tr2
meas tran h3 find v(b1_1) at=$&tr3
meas tran h4 find v(b1_1) at=$&tr4
meas tran h5 find v(b1_1) at=$&tr5
meas tran h6 find v(b1_1) at=$&tr6
meas tran h7 find v(b1_1) at=$&tr7
meas tran l2 find v(b0_1) at=$&tr2
meas tran l3 find v(b0_1) at=$&tr3
meas tran l4 find v(b0_1) at=$&tr4
meas tran l5 find v(b0_1) at=$&tr5
meas tran l6 find v(b0_1) at=$&tr6
meas tran l7 find v(b0_1) at=$&tr7
meas tran vr find vref at=$&tr7

* gain of each region, against 2
let g0 = (r3 - r2) / (v3 - v2)
let gp = (r5 - r4) / (v5 - v4)
let gm = (r6 - r7) / (v6 - v7)
let gain_error_d0_pct = 100 * (g0 / 2 - 1)
let gain_error_dp_pct = 100 * (gp / 2 - 1)
let gain_error_dm_pct = 100 * (gm / 2 - 1)
let e_worst = max(abs(gain_error_d0_pct), max(abs(gain_error_dp_pct), abs(gain_error_dm_pct)))

* dac gain (1 when ideal) from the intercepts of the outer regions
let kdp = (gp * (v4 + v5) / 2 - (r4 + r5) / 2) / vr
let kdm = ((r6 + r7) / 2 - gm * (v6 + v7) / 2) / vr
let dac_gain = (kdp + kdm) / 2
let dac_gain_error_pct = 100 * (dac_gain - 1)

* R1: D from the B1B0 bits must be the D the residue shows, and the region's D
let b1 = vector(6)
let b0 = vector(6)
let b1[0] = h2 gt vh
let b1[1] = h3 gt vh
let b1[2] = h4 gt vh
let b1[3] = h5 gt vh
let b1[4] = h6 gt vh
let b1[5] = h7 gt vh
let b0[0] = l2 gt vh
let b0[1] = l3 gt vh
let b0[2] = l4 gt vh
let b0[3] = l5 gt vh
let b0[4] = l6 gt vh
let b0[5] = l7 gt vh
let dbits = 2 * b1 + b0 - 1
let vin = vector(6)
let vres = vector(6)
let vin[0] = v2
let vin[1] = v3
let vin[2] = v4
let vin[3] = v5
let vin[4] = v6
let vin[5] = v7
let vres[0] = r2
let vres[1] = r3
let vres[2] = r4
let vres[3] = r5
let vres[4] = r6
let vres[5] = r7
let dres = (2 * vin - vres) / vr
let dregion = vector(6)
let dregion[0] = 0
let dregion[1] = 0
let dregion[2] = 1
let dregion[3] = 1
let dregion[4] = -1
let dregion[5] = -1
let dac_state_errors = length(dbits) * mean(abs(dres - dbits) gt 0.25)
let code_errors = length(dbits) * mean((abs(dbits - dregion) gt 0.5) + b1 * b0)
let residue_max = vecmax(vres)
let residue_min = vecmin(vres)

echo "gain_error_pct = $&gain_error_d0_pct"
echo "gain_error_pct = $&gain_error_dp_pct"
echo "gain_error_pct = $&gain_error_dm_pct"
echo "gain_error_d0_pct = $&gain_error_d0_pct"
echo "gain_error_dp_pct = $&gain_error_dp_pct"
echo "gain_error_dm_pct = $&gain_error_dm_pct"
echo "gain_error_worst_abs_pct = $&e_worst"
echo "dac_gain = $&dac_gain"
echo "dac_gain_error_pct = $&dac_gain_error_pct"
echo "dac_state_errors = $&dac_state_errors"
echo "code_errors = $&code_errors"
echo "residue_max_v = $&residue_max"
echo "residue_min_v = $&residue_min"
echo "vref_v = $&vr"
if dac_state_errors > 0
  echo "check failed: the DAC state differs from D of the B1B0 bits"
end
if code_errors > 0
  echo "check failed: B1B0 does not give the D of the input's region"
end
.endc
.end
