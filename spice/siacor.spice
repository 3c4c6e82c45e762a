* siacor macro: analog top and the logic in icarus through d_cosim

.include adc.spice

.subckt siacor vinp vinn vrefp vrefn vcm ibias clk rst_n test
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdda vddd vss
xadc vinp vinn vrefp vrefn vcm ibias clk b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 b1_4 b0_4 b1_5 b0_5
+ b1_6 b0_6 th0 th1 th2 vdda vss adc

* the bridges' default 1 ns delays are replaced by a gate's worth
ain [clk rst_n test b1_1 b0_1 b1_2 b0_2 b1_3 b0_3 b1_4 b0_4 b1_5 b0_5 b1_6 b0_6 th2 th1 th0]
+ [d_clk d_rst_n d_test d_b1_1 d_b0_1 d_b1_2 d_b0_2 d_b1_3 d_b0_3 d_b1_4 d_b0_4 d_b1_5 d_b0_5
+ d_b1_6 d_b0_6 d_t2 d_t1 d_t0] logic_in
alogic [d_clk d_rst_n d_test d_b1_1 d_b0_1 d_b1_2 d_b0_2 d_b1_3 d_b0_3 d_b1_4 d_b0_4 d_b1_5 d_b0_5
+ d_b1_6 d_b0_6 d_t2 d_t1 d_t0] [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ logic
aout [d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic_out
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/siacor_logic.vvp"])
.ends
