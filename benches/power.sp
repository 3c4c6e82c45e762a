whole converter: supply power with a full-scale input near fs/2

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

* 31/64 of the clock, 0.78 V differential peak
vclk clk_s 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
vinp vinp_s vcm_s sin(0 0.39 4.84375meg)
vinn vinn_s vcm_s sin(0 -0.39 4.84375meg)
rinp vinp_s vinp 100
rinn vinn_s vinn 100
vrst rst_s 0 pwl(0 0 270n 0 270.5n {vddd})
rrst rst_s rst_n 50
rtest test 0 50

* average power needs no tighter tolerance than 1e-3, which halves the run
.option reltol=1e-3

.csparam supply_a = {vdd}
.csparam supply_d = {vddd}

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddd 0 siacor

.control
save vdda vddd vdda_s vddd_s
tran 1n 1.1u

* average over eight periods once the pipeline is full
let ia = (v(vdda_s) - v(vdda)) / 0.5
let id = (v(vddd_s) - v(vddd)) / 0.5
meas tran qa integ ia from=0.3u to=1.1u
meas tran qd integ id from=0.3u to=1.1u
let analog = 1000 * qa * supply_a / 0.8u
let digital = 1000 * qd * supply_d / 0.8u
echo "analog_mw = $&analog"
echo "digital_mw = $&digital"
if abs(qd / 0.8u) < 1u
  echo "check failed: VDDD draws no current, so the logic is not simulated on transistors and supply_mw is not printed"
else
  let total = analog + digital
  echo "supply_mw = $&total"
end
.endc
.end
