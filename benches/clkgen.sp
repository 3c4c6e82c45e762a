clock generator on its estimated loads

* supply and clock through their source impedances
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vclk clk_s 0 pulse(0 {vddd} 5n 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
vsig sig_s 0 0.9
rsig sig_s sig 25

.csparam vdd_half = {vdd/2}

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda 0 clkgen

* loads: the gates of sw_s1, sw_s2 and four sw_sq summed per phase net from their netlists,
* 20 fF of clock input per comparator (nine on c1, six on c2) and 0.1 pF of wire on every net,
* which also covers the otas' cmfb switches. The switch channels sit near vcm, so their
* source and drain go to a 0.9 V source.
*   net    lvt switch gates (um, L)              other gates
*   p1     n 146 / 0.15                           encoder n 12, p 12
*   p1b    p 812 / 0.35                           encoder n 3, p 18
*   p1e    n 90 / 0.15
*   p1eb   p 360 / 0.35
*   p2     n 114 / 0.15                           encoder n 12, p 12
*   p2b    p 608 / 0.35                           encoder n 3, p 18
*   p2e    n 60 / 0.15
*   p2eb   p 240 / 0.35
*   c1, c2                                        comparators n 36, p 36 and n 24, p 24
.subckt nsw g sd w=1 l=0.15 nf=1
xm sd g sd 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} nf={nf} ad={w*0.29/2} as={w*0.29/2} pd={w+0.58*nf} ps={w+0.58*nf} nrd={0.29/w} nrs={0.29/w}
.ends
.subckt psw g sd vdda w=1 l=0.35 nf=1
xm sd g sd vdda sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf} ad={w*0.29/2} as={w*0.29/2} pd={w+0.58*nf} ps={w+0.58*nf} nrd={0.29/w} nrs={0.29/w}
.ends
.subckt gate g vdda wn=1 wp=1 nf=1
xn 0 g 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={wn*0.29/2} as={wn*0.29/2} pd={wn+0.58*nf} ps={wn+0.58*nf} nrd={0.29/wn} nrs={0.29/wn}
xp vdda g vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={wp*0.29/2} as={wp*0.29/2} pd={wp+0.58*nf} ps={wp+0.58*nf} nrd={0.29/wp} nrs={0.29/wp}
.ends
.subckt wire a
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends

xl1 p1 sig nsw w=146 nf=29
xl2 p1 vdda gate wn=12 wp=12 nf=3
xl3 p1b sig vdda psw w=812 nf=162
xl4 p1b vdda gate wn=3 wp=18 nf=3
xl5 p1e sig nsw w=90 nf=18
xl6 p1eb sig vdda psw w=360 nf=72
xl8 p2 sig nsw w=114 nf=23
xl9 p2 vdda gate wn=12 wp=12 nf=3
xl10 p2b sig vdda psw w=608 nf=122
xl11 p2b vdda gate wn=3 wp=18 nf=3
xl12 p2e sig nsw w=60 nf=12
xl13 p2eb sig vdda psw w=240 nf=48
xl15 c1 vdda gate wn=36 wp=36 nf=9
xl16 c2 vdda gate wn=24 wp=24 nf=6
xw1 p1 wire
xw2 p1b wire
xw3 p1e wire
xw4 p1eb wire
xw5 p2 wire
xw6 p2b wire
xw7 p2e wire
xw8 p2eb wire
xw9 c1 wire
xw10 c2 wire

.control
save p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda_s i(vdda)
tran 10p 400n
let vh = vdd_half
let vlo = 0.1 * 2 * vh
let vhi = 0.9 * 2 * vh
let t0 = 200n
* edges of the third cycle: clk rises at 205 ns and falls at 255 ns
let p2_fall = -1
let p1_rise = -1
let p1_fall = -1
let p2_rise = -1
let p1e_fall = -1
let p2e_fall = -1
let p1e_rise = -1
let p2e_rise = -1
let c1_rise = -1
let c2_rise = -1
let c1_fall = -1
let c2_fall = -1
let p1b_rise = -1
let p1b_fall = -1
let p2b_rise = -1
let p2b_fall = -1
let p1eb_rise = -1
let p1eb_fall = -1
let p2eb_rise = -1
let p2eb_fall = -1
let p1_tr = -1
let p1_tf = -1
let p2_tr = -1
let p2_tf = -1
let iavg = 1
meas tran p2_fall when v(p2)=$&vh fall=1 td=$&t0
meas tran p1_rise when v(p1)=$&vh rise=1 td=$&t0
meas tran p1_fall when v(p1)=$&vh fall=1 td=$&t0
meas tran p2_rise when v(p2)=$&vh rise=1 td=$&p1_fall
meas tran p1e_rise when v(p1e)=$&vh rise=1 td=$&t0
meas tran p1e_fall when v(p1e)=$&vh fall=1 td=$&t0
meas tran p2e_fall when v(p2e)=$&vh fall=1 td=$&t0
meas tran p2e_rise when v(p2e)=$&vh rise=1 td=$&p1_fall
meas tran c1_fall when v(c1)=$&vh fall=1 td=$&t0
meas tran c1_rise when v(c1)=$&vh rise=1 td=$&t0
meas tran c2_fall when v(c2)=$&vh fall=1 td=$&p1_fall
meas tran c2_rise when v(c2)=$&vh rise=1 td=$&t0
meas tran p1b_fall when v(p1b)=$&vh fall=1 td=$&t0
meas tran p1b_rise when v(p1b)=$&vh rise=1 td=$&t0
meas tran p2b_rise when v(p2b)=$&vh rise=1 td=$&t0
meas tran p2b_fall when v(p2b)=$&vh fall=1 td=$&p1_fall
meas tran p1eb_fall when v(p1eb)=$&vh fall=1 td=$&t0
meas tran p1eb_rise when v(p1eb)=$&vh rise=1 td=$&t0
meas tran p2eb_rise when v(p2eb)=$&vh rise=1 td=$&t0
meas tran p2eb_fall when v(p2eb)=$&vh fall=1 td=$&p1_fall
meas tran p1_tr trig v(p1) val=$&vlo rise=1 td=$&t0 targ v(p1) val=$&vhi rise=1 td=$&t0
meas tran p1_tf trig v(p1) val=$&vhi fall=1 td=$&t0 targ v(p1) val=$&vlo fall=1 td=$&t0
meas tran p2_tr trig v(p2) val=$&vlo rise=1 td=$&p1_fall targ v(p2) val=$&vhi rise=1 td=$&p1_fall
meas tran p2_tf trig v(p2) val=$&vhi fall=1 td=$&t0 targ v(p2) val=$&vlo fall=1 td=$&t0
meas tran iavg avg i(vdda) from=200n to=400n

let ok = 1
if p2_fall < 0 or p1_rise < 0 or p1_fall < 0 or p2_rise < 0 or p1e_rise < 0 or p1e_fall < 0
  let ok = 0
end
if p2e_fall < 0 or p2e_rise < 0 or c1_fall < 0 or c1_rise < 0 or c2_fall < 0 or c2_rise < 0
  let ok = 0
end
if p1b_fall < 0 or p1b_rise < 0 or p2b_rise < 0 or p2b_fall < 0
  let ok = 0
end
if p1eb_fall < 0 or p1eb_rise < 0 or p2eb_rise < 0 or p2eb_fall < 0
  let ok = 0
end
if p1_tr < 0 or p1_tf < 0 or p2_tr < 0 or p2_tf < 0 or iavg > 0
  let ok = 0
end
if ok = 0
  echo "error: an edge was not found"
  quit 1
end

let nonoverlap_p1p2_ns = 1e9 * (p2_rise - p1_fall)
let nonoverlap_p2p1_ns = 1e9 * (p1_rise - p2_fall)
let nonoverlap_ns = min(nonoverlap_p1p2_ns, nonoverlap_p2p1_ns)
let p1e_advance_ns = 1e9 * (p1_fall - p1e_fall)
let p2e_advance_ns = 1e9 * (p2_fall - p2e_fall)
let early_advance_ns = min(p1e_advance_ns, p2e_advance_ns)
let early_advance_max_ns = max(p1e_advance_ns, p2e_advance_ns)
let p1e_rise_ns = 1e9 * (p1e_rise - p1_rise)
let p2e_rise_ns = 1e9 * (p2e_rise - p2_rise)
let c1_lag_ns = 1e9 * (c1_rise - p1e_fall)
let c2_lag_ns = 1e9 * (c2_rise - p2e_fall)
let c1_reset_advance_ns = 1e9 * (p1e_rise - c1_fall)
let c2_reset_advance_ns = 1e9 * (p2e_rise - c2_fall)
let p1b_skew_ns = 1e9 * max(abs(p1b_fall - p1_rise), abs(p1b_rise - p1_fall))
let p2b_skew_ns = 1e9 * max(abs(p2b_fall - p2_rise), abs(p2b_rise - p2_fall))
let p1eb_skew_ns = 1e9 * max(abs(p1eb_fall - p1e_rise), abs(p1eb_rise - p1e_fall))
let p2eb_skew_ns = 1e9 * max(abs(p2eb_fall - p2e_rise), abs(p2eb_rise - p2e_fall))
let p1_rise_ns = 1e9 * p1_tr
let p1_fall_ns = 1e9 * p1_tf
let p2_rise_ns = 1e9 * p2_tr
let p2_fall_ns = 1e9 * p2_tf
let clkgen_power_mw = -1e3 * iavg * v(vdda_s)[0]
echo "nonoverlap_p1p2_ns = $&nonoverlap_p1p2_ns"
echo "nonoverlap_p2p1_ns = $&nonoverlap_p2p1_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p1e_advance_ns = $&p1e_advance_ns"
echo "p2e_advance_ns = $&p2e_advance_ns"
echo "early_advance_ns = $&early_advance_ns"
echo "early_advance_max_ns = $&early_advance_max_ns"
echo "p1e_rise_ns = $&p1e_rise_ns"
echo "p2e_rise_ns = $&p2e_rise_ns"
echo "c1_lag_ns = $&c1_lag_ns"
echo "c2_lag_ns = $&c2_lag_ns"
echo "c1_reset_advance_ns = $&c1_reset_advance_ns"
echo "c2_reset_advance_ns = $&c2_reset_advance_ns"
echo "p1b_skew_ns = $&p1b_skew_ns"
echo "p2b_skew_ns = $&p2b_skew_ns"
echo "p1eb_skew_ns = $&p1eb_skew_ns"
echo "p2eb_skew_ns = $&p2eb_skew_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "clkgen_power_mw = $&clkgen_power_mw"
.endc
.end
