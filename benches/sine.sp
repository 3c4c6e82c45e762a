whole converter: coherent sine near fs/2, 64 codes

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

* 31 cycles in 64 conversions, 0.97 of full scale as in the model
.param fin = {10e6 * 31 / 64}
.param amplitude = {0.97 * 0.8}

* clock, input, reset; the ramp bench's timing, with TEST held low
vclk clk_s 0 pulse(0 {vddd} 0 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 50
vinp vinp_s vcm_s sin(0 {amplitude / 2} {fin})
vinn vinn_s vcm_s sin(0 {-amplitude / 2} {fin})
rinp vinp_s vinp 100
rinn vinn_s vinn 100
vrst rst_s 0 pwl(0 0 170n 0 170.5n {vddd})
rrst rst_s rst_n 50
vtest test_s 0 0
rtest test_s test 50

* conversions 4 to 67 are read; the last leaves DOUT on the edge at 7.2 us
.option reltol=1e-3 chgtol=1e-13

xdut vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddd 0 siacor

* start the stage outputs and each cmc near their settled levels, as in the ramp bench
.ic v(xdut.xadc.r1p)=0.9 v(xdut.xadc.r1n)=0.9 v(xdut.xadc.r2p)=0.9 v(xdut.xadc.r2n)=0.9
+ v(xdut.xadc.r3p)=0.9 v(xdut.xadc.r3n)=0.9 v(xdut.xadc.r4p)=0.9 v(xdut.xadc.r4n)=0.9
+ v(xdut.xadc.r5p)=0.9 v(xdut.xadc.r5n)=0.9 v(xdut.xadc.r6p)=0.9 v(xdut.xadc.r6n)=0.9
+ v(xdut.xadc.xs1.xota_cmc)=0.7 v(xdut.xadc.xs2.xota.cmc)=0.7 v(xdut.xadc.xs3.xota.cmc)=0.7
+ v(xdut.xadc.xs4.xota.cmc)=0.7 v(xdut.xadc.xs5.xota.cmc)=0.7 v(xdut.xadc.xs6.xota.cmc)=0.7

.control
set wr_singlescale
set wr_vecnames
save dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vinp vinn
save xdut.xadc.r1p xdut.xadc.r1n xdut.xadc.r2p xdut.xadc.r2n xdut.xadc.r3p xdut.xadc.r3n xdut.xadc.r4p xdut.xadc.r4n xdut.xadc.r5p xdut.xadc.r5n xdut.xadc.r6p xdut.xadc.r6n xdut.xadc.xs1.xota_cmc xdut.xadc.xs2.xota.cmc xdut.xadc.xs3.xota.cmc xdut.xadc.xs4.xota.cmc xdut.xadc.xs5.xota.cmc xdut.xadc.xs6.xota.cmc
tran 1n 7.3u 0 5n

* A lost initial condition is dropped without a word, so every one is read back at time zero.
let start_read = vector(18)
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
compose start_values values 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.7 0.7 0.7 0.7 0.7 0.7
let start_error = vecmax(abs(start_read - start_values))
echo "start_error_v = $&start_error"
if start_error > 1m
  echo "error: a stage output or cmc does not start at its initial condition"
  quit 1
end

let vin = v(vinp) - v(vinn)
wrdata sine.txt dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vin
.endc
.end
