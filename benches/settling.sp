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

.control
set wr_singlescale
set wr_vecnames
save r1p r1n p2

* The step is capped at 0.5 ns. A 1 ns cap lets the simulated ringing after a full-scale step
* grow past the 1.6 mV band and moves the settle time by 2 ns.
tran 0.1n $&tstop 0 0.5n
let res = v(r1p) - v(r1n)
wrdata settling.txt res v(p2)
.endc
.end
