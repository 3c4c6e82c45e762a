comparator decision time at 5 mV overdrive, loaded by the stage encoder's gates

vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vclk clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk clk_s clk 50

* overdrive sign per cycle: -, +, -; the first decision sets the output latch
.param od = 5m
vinp inp 0 pwl(0 {0.9 - od/2} 17n {0.9 - od/2} 18n {0.9 + od/2} 37n {0.9 + od/2} 38n {0.9 - od/2})
vinn inn 0 pwl(0 {0.9 + od/2} 17n {0.9 + od/2} 18n {0.9 - od/2} 37n {0.9 - od/2} 38n {0.9 + od/2})
vtp tp 0 0.9
vtn tn 0 0.9

xdut inp inn tp tn clk q qb vdda 0 comp

* sw_s1 encoder gates on h (XMP20/XMN20, XMP23/XMN23), the same on qb
xpq1 q1 q vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq1 q1 q 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq2 q2 q vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnq2 q2 q 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 b1 qb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 b1 qb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 b2 qb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2 b2 qb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save vdda_s clk q qb
tran 5p 55n

* presets stay negative when a measure fails
let vsup = -1
let tpos = -1
let tneg = -1
let qpos = -1
let qbpos = -1
let qneg = -1
let qbneg = -1
meas tran vsup max v(vdda_s)
let half = vsup / 2
meas tran tpos when v(clk)=$&half rise=2
meas tran tneg when v(clk)=$&half rise=3
meas tran qpos when v(q)=$&half rise=1 td=24n
meas tran qbpos when v(qb)=$&half fall=1 td=24n
meas tran qneg when v(q)=$&half fall=1 td=44n
meas tran qbneg when v(qb)=$&half rise=1 td=44n

let bad = (vsup lt 0) + (tpos lt 0) + (tneg lt 0) + (qpos lt 0) + (qbpos lt 0) + (qneg lt 0) + (qbneg lt 0)
let pos = 1e9 * (qpos - tpos)
let neg = 1e9 * (qneg - tneg)
let posb = 1e9 * (qbpos - tpos)
let negb = 1e9 * (qbneg - tneg)
if posb gt pos
  let pos = posb
end
if negb gt neg
  let neg = negb
end
* a crossing after the clock falls belongs to no decision of this cycle
if (pos gt 9.5) or (neg gt 9.5) or (pos lt 0) or (neg lt 0)
  let bad = bad + 1
end
let decision = pos
if neg gt pos
  let decision = neg
end
if bad gt 0
  echo "check failed: $&bad measures missing or out of their clock phase"
  let decision = 999
end
echo "decision_pos_ns = $&pos"
echo "decision_neg_ns = $&neg"
echo "decision_ns = $&decision"
.endc
.end
