whole converter: supply power with a full-scale input near fs/2, the logic on transistors

.include $ROOT/spice/siacor_gates.spice
.include $ROOT/build/logic/siacor_logic_gates.spice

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
rtest test 0 50

* reset clears every flop from the start and is released before the second rising edge; its two
* synchroniser flops and the pipeline put codes on dout from 700 ns
vrst rst_s 0 pwl(0 0 20n 0 20.5n {vddd})
rrst rst_s rst_n 50

* dout loads of 20 fF, the load the logic's constraints assume, as kit mim capacitors
xload7 dout7 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload6 dout6 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload5 dout5 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload4 dout4 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload3 dout3 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload2 dout2 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload1 dout1 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xload0 dout0 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* Average power needs no tighter step control. The 1e-13 C charge tolerance, as in the ramp, cut
* the run by a third and moved the figure by 0.02 mW at tt.
.option reltol=1e-3 chgtol=1e-13

.csparam supply_a = {vdd}
.csparam supply_d = {vddd}

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddd 0 siacor_gates

* the operating point with the gates in place needs gmin stepping that costs as much as the whole
* transient, so the run starts from uic with reset low; the stage outputs start at vcm and each cmc
* near its settled level, and the analog side has settled long before the window at 0.7 us
* stage 1 is simulated as the drawn core's flat extraction, which names the OTA's node xota_cmc
.ic v(xdut.xadc.r1p)=0.9 v(xdut.xadc.r1n)=0.9 v(xdut.xadc.r2p)=0.9 v(xdut.xadc.r2n)=0.9
+ v(xdut.xadc.r3p)=0.9 v(xdut.xadc.r3n)=0.9 v(xdut.xadc.r4p)=0.9 v(xdut.xadc.r4n)=0.9
+ v(xdut.xadc.r5p)=0.9 v(xdut.xadc.r5n)=0.9 v(xdut.xadc.r6p)=0.9 v(xdut.xadc.r6n)=0.9
+ v(xdut.xadc.xs1.xota_cmc)=0.7 v(xdut.xadc.xs2.xota.cmc)=0.7 v(xdut.xadc.xs3.xota.cmc)=0.7
+ v(xdut.xadc.xs4.xota.cmc)=0.7 v(xdut.xadc.xs5.xota.cmc)=0.7 v(xdut.xadc.xs6.xota.cmc)=0.7

.control
save vdda#branch vddd#branch dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
save xdut.xadc.r1p xdut.xadc.r1n xdut.xadc.r2p xdut.xadc.r2n xdut.xadc.r3p xdut.xadc.r3n xdut.xadc.r4p xdut.xadc.r4n xdut.xadc.r5p xdut.xadc.r5n xdut.xadc.r6p xdut.xadc.r6n xdut.xadc.xs1.xota_cmc xdut.xadc.xs2.xota.cmc xdut.xadc.xs3.xota.cmc xdut.xadc.xs4.xota.cmc xdut.xadc.xs5.xota.cmc xdut.xadc.xs6.xota.cmc

* the step is capped at 4 ns rather than at the 1 ns print step, since the figure is an average
tran 1n 1.1u 0 4n uic

* every initial condition read back at time zero
* A name that no longer reaches its node is ignored by ngspice without a word, so it stops the run
* here.
* Under uic no operating point is solved, so the start values are reported but not held to
* the initial conditions.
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
    echo "warning: $node starts at $&start V, not at its initial condition"
  end
  let start_index = start_index + 1
end

* a failed integral reads zero and a failed find keeps its last value, so a charge must be
* positive and each level starts at -1 v; the measures' own lines go to /dev/null, so that only
* figures reach the log
let qa = -1
let qd = -1
let ia = -vdda#branch
let id = -vddd#branch
meas tran qa integ ia from=0.7u to=1.1u > /dev/null
meas tran qd integ id from=0.7u to=1.1u > /dev/null

* dout at mid-period after four rising edges, each bit a valid level
let changes = 0
let invalid = 0
let previous = -1
foreach instant 750n 850n 950n 1050n
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let level = -1
    meas tran level find v(dout$bit) at=$instant > /dev/null
    if level > 0.8 * supply_d
      let code = code + weight
    else
      if level > 0.2 * supply_d
        let invalid = invalid + 1
      end
    end
    if level < -0.5
      let invalid = invalid + 1
    end
    let weight = 2 * weight
  end
  if previous >= 0
    if code <> previous
      let changes = changes + 1
    end
  end
  let previous = code
  echo "dout reads $&code at $instant"
end
echo "dout_changes = $&changes"

* averages over four whole periods once dout carries codes
if qa <= 0
  echo "check failed: the vdda charge was not measured"
else
  let analog = 1000 * qa * supply_a / 0.4u
  echo "analog_mw = $&analog"
end
if qd <= 0
  echo "check failed: the vddd charge was not measured"
else
  let digital = 1000 * qd * supply_d / 0.4u
  echo "digital_mw = $&digital"
end

if qa <= 0 or qd <= 0
  echo "check failed: supply_mw is not printed without both supplies"
else
  if abs(qd / 0.4u) < 1u
    echo "check failed: VDDD draws no current, so the logic is not simulated on transistors and supply_mw is not printed"
  else
    if invalid > 0 or changes < 2
      echo "check failed: dout is not a changing code, so the logic is not working and supply_mw is not printed"
    else
      let total = analog + digital
      echo "supply_mw = $&total"
    end
  end
end
.endc
.end
