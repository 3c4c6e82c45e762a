* analog top: six mdac stages, flash, reference ladder, bias and clock generator

.include stage1.spice
.include stage2.spice
.include stageq.spice
.include flash.spice

.subckt adc vinp vinn vrefp vrefn vcm ibias clk
+ b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 b1_4 b0_4 b1_5 b0_5 b1_6 b0_6 th0 th1 th2 vdda vss
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb c1 c2 vdda vss clkgen
xref vrefp vrefn t2 t3 t4 t5 t6 vss refnet
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdda vss bias

* odd stages sample in p1, even stages in p2
xs1 vinp vinn r1p r1n vcm vrefp vrefn t5 t3 ib1 b1_1 b0_1 p1 p1b p1e p1eb p2 p2b c1 vdda vss stage1
xs2 r1p r1n r2p r2n vcm vrefp vrefn t5 t3 ib2 b1_2 b0_2 p2 p2b p2e p2eb p1 p1b c2 vdda vss stage2
xs3 r2p r2n r3p r3n vcm vrefp vrefn t5 t3 ib3 b1_3 b0_3 p1 p1b p1e p1eb p2 p2b c1 vdda vss stageq
xs4 r3p r3n r4p r4n vcm vrefp vrefn t5 t3 ib4 b1_4 b0_4 p2 p2b p2e p2eb p1 p1b c2 vdda vss stageq
xs5 r4p r4n r5p r5n vcm vrefp vrefn t5 t3 ib5 b1_5 b0_5 p1 p1b p1e p1eb p2 p2b c1 vdda vss stageq
xs6 r5p r5n r6p r6n vcm vrefp vrefn t5 t3 ib6 b1_6 b0_6 p2 p2b p2e p2eb p1 p1b c2 vdda vss stageq
xflash r6p r6n t2 t4 t6 c1 th0 th1 th2 vdda vss flash
.ends
