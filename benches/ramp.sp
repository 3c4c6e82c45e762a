whole converter: 32-step ramp, then test frames

.include $ROOT/spice/siacor.spice

* supplies, reference, bias
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 25
vrp_s vrp_s 0 1.3
rrp vrp_s vrefp 25
vrn_s vrn_s 0 0.5
rrn vrn_s vrefn 25
iib 0 ibias 10u

* clock, input levels, reset and test from siacor.stimulus
vclk clk_s 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
.include $ROOT/benches/generated/ramp_stimulus.spice
.csparam tstop = {ramp_stop}
rinp vinp_s vinp 100
rinn vinn_s vinn 100
rrst rst_s rst_n 50
rtest test_s test 50

* Loose step control keeps the 54 cycles near 9 minutes on one thread. The charge tolerance sets the
* step at every clock edge, where the latches switch: 1e-13 C halves the time points, and in a
* 12-cycle scratch run moved the stage-6 and flash inputs by under 3 and 6 mV (0.1 mV referred to
* the input, where 1 LSB is 6.25 mV).
.option reltol=1e-3 chgtol=1e-13
* Straight to gmin stepping: the first plain Newton solve of the whole converter fails at every
* corner, and at ss_cold it sent ngspice round gmin and source stepping three times, 15 minutes
* before the first time point (a 2 ns scratch run), which left the 54 cycles too little of the
* sign-off's 30. With the plain solve skipped, that operating point took 3 minutes, and one
* gmin-stepping pass at the other corners.
.option noopiter

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddd 0 siacor

* the switched-capacitor cmfb has no dc path, so the operating point can leave the stage outputs
* near ground; start them at vcm and each cmc near its settled level
* stage 1 is simulated as the drawn core's flat extraction, which names the OTA's node xota_cmc
.ic v(xdut.xadc.r1p)=0.9 v(xdut.xadc.r1n)=0.9 v(xdut.xadc.r2p)=0.9 v(xdut.xadc.r2n)=0.9
+ v(xdut.xadc.r3p)=0.9 v(xdut.xadc.r3n)=0.9 v(xdut.xadc.r4p)=0.9 v(xdut.xadc.r4n)=0.9
+ v(xdut.xadc.r5p)=0.9 v(xdut.xadc.r5n)=0.9 v(xdut.xadc.r6p)=0.9 v(xdut.xadc.r6n)=0.9
+ v(xdut.xadc.xs1.xota_cmc)=0.7 v(xdut.xadc.xs2.xota.cmc)=0.7 v(xdut.xadc.xs3.xota.cmc)=0.7
+ v(xdut.xadc.xs4.xota.cmc)=0.7 v(xdut.xadc.xs5.xota.cmc)=0.7 v(xdut.xadc.xs6.xota.cmc)=0.7

.control
set wr_singlescale
set wr_vecnames
save dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.b1_1 xdut.b0_1 xdut.b1_2 xdut.b0_2 xdut.b1_3 xdut.b0_3 xdut.b1_4 xdut.b0_4 xdut.b1_5 xdut.b0_5 xdut.b1_6 xdut.b0_6 xdut.th0 xdut.th1 xdut.th2 xdut.xadc.r5p xdut.xadc.r5n xdut.xadc.r6p xdut.xadc.r6n xdut.xadc.p1e xdut.xadc.p2e
save xdut.xadc.r1p xdut.xadc.r1n xdut.xadc.r2p xdut.xadc.r2n xdut.xadc.r3p xdut.xadc.r3n xdut.xadc.r4p xdut.xadc.r4n xdut.xadc.xs1.xota_cmc xdut.xadc.xs2.xota.cmc xdut.xadc.xs3.xota.cmc xdut.xadc.xs4.xota.cmc xdut.xadc.xs5.xota.cmc xdut.xadc.xs6.xota.cmc
tran 1n $&tstop 0 5n
* every initial condition read back at time zero
* A name that no longer reaches its node is ignored by ngspice without a word, and the transient
* fallback of a failed operating point drops them all, so either stops the run here.
set start_nodes = ( xdut.xadc.r1p xdut.xadc.r1n xdut.xadc.r2p xdut.xadc.r2n xdut.xadc.r3p xdut.xadc.r3n xdut.xadc.r4p xdut.xadc.r4n xdut.xadc.r5p xdut.xadc.r5n xdut.xadc.r6p xdut.xadc.r6n xdut.xadc.xs1.xota_cmc xdut.xadc.xs2.xota.cmc xdut.xadc.xs3.xota.cmc xdut.xadc.xs4.xota.cmc xdut.xadc.xs5.xota.cmc xdut.xadc.xs6.xota.cmc )
set start_names = ( xdut_xadc_r1p xdut_xadc_r1n xdut_xadc_r2p xdut_xadc_r2n xdut_xadc_r3p xdut_xadc_r3n xdut_xadc_r4p xdut_xadc_r4n xdut_xadc_r5p xdut_xadc_r5n xdut_xadc_r6p xdut_xadc_r6n xdut_xadc_xs1_xota_cmc xdut_xadc_xs2_xota_cmc xdut_xadc_xs3_xota_cmc xdut_xadc_xs4_xota_cmc xdut_xadc_xs5_xota_cmc xdut_xadc_xs6_xota_cmc )
compose start_values values 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.7 0.7 0.7 0.7 0.7 0.7
* each node by its own name
let start_read = vector(18) * 0 - 1e9
let start_read[0] = v(xdut.xadc.r1p)[0]
let start_read[1] = v(xdut.xadc.r1n)[0]
let start_read[2] = v(xdut.xadc.r2p)[0]
let start_read[3] = v(xdut.xadc.r2n)[0]
let start_read[4] = v(xdut.xadc.r3p)[0]
let start_read[5] = v(xdut.xadc.r3n)[0]
let start_read[6] = v(xdut.xadc.r4p)[0]
let start_read[7] = v(xdut.xadc.r4n)[0]
let start_read[8] = v(xdut.xadc.r5p)[0]
let start_read[9] = v(xdut.xadc.r5n)[0]
let start_read[10] = v(xdut.xadc.r6p)[0]
let start_read[11] = v(xdut.xadc.r6n)[0]
let start_read[12] = v(xdut.xadc.xs1.xota_cmc)[0]
let start_read[13] = v(xdut.xadc.xs2.xota.cmc)[0]
let start_read[14] = v(xdut.xadc.xs3.xota.cmc)[0]
let start_read[15] = v(xdut.xadc.xs4.xota.cmc)[0]
let start_read[16] = v(xdut.xadc.xs5.xota.cmc)[0]
let start_read[17] = v(xdut.xadc.xs6.xota.cmc)[0]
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
let x6 = v(xdut.xadc.r5p) - v(xdut.xadc.r5n)
let x7 = v(xdut.xadc.r6p) - v(xdut.xadc.r6n)
wrdata ramp.txt dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xdut.b1_1 xdut.b0_1 xdut.b1_2 xdut.b0_2 xdut.b1_3 xdut.b0_3 xdut.b1_4 xdut.b0_4 xdut.b1_5 xdut.b0_5 xdut.b1_6 xdut.b0_6 xdut.th0 xdut.th1 xdut.th2 x6 x7 xdut.xadc.p1e xdut.xadc.p2e
.endc
.end
