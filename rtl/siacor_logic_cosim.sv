`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, first node on the msb
module siacor_logic_cosim (
    input  logic [17:0] logic_in,
    output logic [7:0]  logic_out
);

    siacor_logic core (
        .clk  (logic_in[17]),
        .rst_n(logic_in[16]),
        .test (logic_in[15]),
        .b1_1 (logic_in[14]), .b0_1(logic_in[13]),
        .b1_2 (logic_in[12]), .b0_2(logic_in[11]),
        .b1_3 (logic_in[10]), .b0_3(logic_in[9]),
        .b1_4 (logic_in[8]),  .b0_4(logic_in[7]),
        .b1_5 (logic_in[6]),  .b0_5(logic_in[5]),
        .b1_6 (logic_in[4]),  .b0_6(logic_in[3]),
        .t    (logic_in[2:0]),
        .dout (logic_out)
    );

endmodule
