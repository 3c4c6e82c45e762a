* siacor macro: analog top and the logic as its synthesised sky130_fd_sc_hd gates on transistors

.include adc.spice

.subckt siacor_gates vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddd vss
xadc vinp vinn vrefp vrefn vcm ibias clk b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 b1_4 b0_4 b1_5 b0_5
+ b1_6 b0_6 th0 th1 th2 vdda vss adc

* the gate netlist takes t[2:0] msb first
xlogic clk rst_n test b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 b1_4 b0_4 b1_5 b0_5 b1_6 b0_6 th2 th1 th0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vddd vss siacor_logic
.ends
