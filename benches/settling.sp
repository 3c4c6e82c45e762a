stage-1 residue settling after the worst steps

.include $ROOT/spice/stage1.spice
.include $ROOT/spice/stage2.spice
.include $ROOT/spice/stageq.spice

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

* clock and inputs from siacor.stimulus: each stepped conversion follows one at the other
* end of the range, and its amplify phase (CLK low) is stretched to 1 us for the final value
.include $ROOT/benches/generated/settling_stimulus.spice
.csparam tstop = {settling_stop}
rclk clk_s clk 50
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 0 refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda 0 bias

* stage 2 is the load, with stage 3 as its own load
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1_1 b0_1 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stage1
xs2 r1p r1n r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda 0 stage2
xs3 r2p r2n r3p r3n vcm vrefp vrefn t5 t3 ib3 b1_3 b0_3 p1 p1b p1e p1eb p2 p2b c1 vdda 0 stageq

* cmfb start
* The switched-capacitor CMFB has no DC path, so the operating point can leave the outputs near
* ground. Hold them on vcm and cmc near its settled level for the operating point only.
.ic v(r1p)=0.9 v(r1n)=0.9 v(xs1.xota.cmc)=0.7 v(r2p)=0.9 v(r2n)=0.9 v(xs2.xota.cmc)=0.7

* stage 1 starts in its amplify phase
* Its summing nodes and the comparators' sampled inputs then hang on capacitors and open switches,
* and only gmin sets them. Start them on vcm, because gmin stepping then fails at low gmin and
* ngspice's transient fallback drops every initial condition above.
.ic v(xs1.sump)=0.9 v(xs1.sumn)=0.9 v(xs1.cinp)=0.9 v(xs1.cinn)=0.9

* stage 3 is clocked as stage 1
.ic v(r3p)=0.9 v(r3n)=0.9 v(xs3.xota.cmc)=0.7 v(xs3.sump)=0.9 v(xs3.sumn)=0.9 v(xs3.cinp)=0.9 v(xs3.cinn)=0.9

.control
set wr_singlescale
set wr_vecnames
save r1p r1n p2 xs1.xota.cmc r2p r2n xs2.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn
+ r3p r3n xs3.xota.cmc xs3.sump xs3.sumn xs3.cinp xs3.cinn

* The step is capped at 0.5 ns. A 1 ns cap lets the simulated ringing after a full-scale step
* grow past the 1.6 mV band and moves the settle time by 2 ns.
tran 0.1n $&tstop 0 0.5n

* every initial condition read back at time zero
* A name that no longer reaches its node is ignored by ngspice without a word, and the transient
* fallback of a failed operating point drops them all, so either stops the run here.
set start_nodes = ( r1p r1n xs1.xota.cmc r2p r2n xs2.xota.cmc xs1.sump xs1.sumn xs1.cinp xs1.cinn r3p r3n xs3.xota.cmc xs3.sump xs3.sumn xs3.cinp xs3.cinn )
set start_names = ( r1p r1n xs1_xota_cmc r2p r2n xs2_xota_cmc xs1_sump xs1_sumn xs1_cinp xs1_cinn r3p r3n xs3_xota_cmc xs3_sump xs3_sumn xs3_cinp xs3_cinn )
compose start_values values 0.9 0.9 0.7 0.9 0.9 0.7 0.9 0.9 0.9 0.9 0.9 0.9 0.7 0.9 0.9 0.9 0.9
* each node by its own name
let start_read = vector(17) * 0 - 1e9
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
let start_read[10] = v(r3p)[0]
let start_read[11] = v(r3n)[0]
let start_read[12] = v(xs3.xota.cmc)[0]
let start_read[13] = v(xs3.sump)[0]
let start_read[14] = v(xs3.sumn)[0]
let start_read[15] = v(xs3.cinp)[0]
let start_read[16] = v(xs3.cinn)[0]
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
    echo "error: $node starts at $&start V, not at its initial condition"
    quit 1
  end
  let start_index = start_index + 1
end

let res = v(r1p) - v(r1n)
wrdata settling.txt res v(p2)
.endc
.end
