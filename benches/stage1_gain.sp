stage-1 residue gain in the D = 0 region

.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice

* cells outside the core's configuration
.include $ROOT/build/xschem/clkgen.spice
.include $ROOT/build/xschem/refnet.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_s2.spice
.include $ROOT/build/xschem/sw_s2.spice
.include $ROOT/build/xschem/cap_s2.spice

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

* two warm-up conversions at 0, then -0.1 and +0.1 V differential
* Each level is set 5 ns after a rising edge, once stage 2 has taken the last residue, and both
* sit 100 mV inside the D = 0 region.
vinp vinp_s vcm_s pwl(0 0 205n 0 206n -0.05 305n -0.05 306n 0.05)
vinn vinn_s vcm_s pwl(0 0 205n 0 206n 0.05 305n 0.05 306n -0.05)
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1_1 b0_1 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stage1
xs2 r1p r1n r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stage2

* start block
* The switched-capacitor CMFB has no DC path, and stage 1's summing nodes and comparator inputs
* hang on capacitors and open switches in the amplify phase it starts in. Start them near their
* settled levels, because the operating point can otherwise leave an output common mode near
* ground, or fail gmin stepping and fall back to a transient one that drops every .ic.
* These are the schematic's names. Once stage1 is simulated from its flat extraction, the
* sign-off reads xs1.xota.cmc as xs1.xota_cmc, which the extraction must hold.
.ic v(r1p)=0.9 v(r1n)=0.9 v(xs1.xota.cmc)=0.7 v(r2p)=0.9 v(r2n)=0.9 v(xs2.xota.cmc)=0.7
.ic v(xs1.sump)=0.9 v(xs1.sumn)=0.9 v(xs1.cinp)=0.9 v(xs1.cinn)=0.9

.control
save vinp_s vinn_s r1p r1n p1e p2e b1_1 b0_1
+ xs1.xota.cmc r2p r2n xs2.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn

* the step is capped at 1 ns rather than at the 0.1 ns print step
tran 0.1n 412n 0 1n

* every initial condition read back at time zero
* ngspice ignores an .ic on a missing node without a word, so a missing node stops the run. A
* start off its initial condition means the transient fallback dropped them all, and the two
* warm-up conversions must absorb it.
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

* sampling edges of stage 1, residue edges of stage 2
let ts2 = -1
let ts3 = -1
let tr2 = -1
let tr3 = -1
meas tran ts2 when v(p1e)=$&vh fall=1 td=220n
meas tran ts3 when v(p1e)=$&vh fall=1 td=320n
meas tran tr2 when v(p2e)=$&vh fall=1 td=270n
meas tran tr3 when v(p2e)=$&vh fall=1 td=370n
if ts2 < 0 or ts3 < 0 or tr2 < 0 or tr3 < 0
  echo "error: a sampling edge of p1e or p2e was not found"
  quit 1
end
let lag2 = tr2 - ts2
let lag3 = tr3 - ts3
if lag2 < 40n or lag2 > 60n or lag3 < 40n or lag3 > 60n
  echo "error: the p2e edges do not end the conversions' amplify phases"
  quit 1
end

* residue instants
* The residue is read 0.3 ns before p2e crosses half supply, because the edge itself kicks
* stage 1's output by up to 3 mV within 50 ps. At ss_cold p2e has already fallen to 90 % of the
* supply 0.2 ns before that crossing.
let tq2 = tr2 - 0.3n
let tq3 = tr3 - 0.3n
let vedge = 0.9 * vdd_half * 2
let e2 = -1
let e3 = -1
meas tran e2 find v(p2e) at=$&tq2
meas tran e3 find v(p2e) at=$&tq3
if e2 < vedge or e3 < vedge
  echo "error: p2e had started to fall at a residue instant"
  quit 1
end

meas tran v2 find vind at=$&ts2
meas tran v3 find vind at=$&ts3
meas tran r2 find res at=$&tq2
meas tran r3 find res at=$&tq3
meas tran h2 find v(b1_1) at=$&tr2
meas tran h3 find v(b1_1) at=$&tr3
meas tran l2 find v(b0_1) at=$&tr2
meas tran l3 find v(b0_1) at=$&tr3

* both conversions must be D = 0 (B1B0 = 01), or the gain belongs to another region
let b1_low = (h2 lt vh) and (h3 lt vh)
let b0_high = (l2 gt vh) and (l3 gt vh)
if not (b1_low and b0_high)
  echo "error: B1B0 is not 01 at both levels, so the gain is not the D = 0 region's"
  quit 1
end

* gain against 2, and the offset it cancels
let gain = (r3 - r2) / (v3 - v2)
let gain_error_pct = 100 * (gain / 2 - 1)
let offset_mv = 1000 * ((r2 + r3) / 2 - gain * (v2 + v3) / 2)

echo "gain_error_pct = $&gain_error_pct"
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
