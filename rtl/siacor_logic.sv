`timescale 1ns / 1ps

// Stage k of the sample taken on CLK falling at t0 latches at t0 + 50 (k - 1) ns and holds its bits
// for one period; they are captured 50 ns after the latch, odd stages on rising and even stages on
// falling edges, and the flash on the rising edge t0 + 350 ns. DOUT follows at t0 + 450 ns.
module siacor_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       b1_1, b0_1,
    input  logic       b1_2, b0_2,
    input  logic       b1_3, b0_3,
    input  logic       b1_4, b0_4,
    input  logic       b1_5, b0_5,
    input  logic       b1_6, b0_6,
    input  logic [2:0] t,
    output logic [7:0] dout
);

    // reset synchroniser
    // armed can go metastable when RST_N rises close to an edge, so run takes it a period later and
    // releases the other flops. RST_N low still clears every flop at once through run.
    logic armed;
    logic run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            armed <= 1'b0;
            run   <= 1'b0;
        end else begin
            armed <= 1'b1;
            run   <= armed;
        end

    // odd stages, index 0 newest
    logic [2:0][1:0] stage1;
    logic [1:0][1:0] stage3;
    logic [1:0]      stage5;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            stage1 <= '0;
            stage3 <= '0;
            stage5 <= '0;
        end else begin
            stage1 <= {stage1[1:0], b1_1, b0_1};
            stage3 <= {stage3[0], b1_3, b0_3};
            stage5 <= {b1_5, b0_5};
        end

    // even stages
    logic [1:0] stage2_fall, stage4_fall, stage6_fall;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            stage2_fall <= '0;
            stage4_fall <= '0;
            stage6_fall <= '0;
        end else begin
            stage2_fall <= {b1_2, b0_2};
            stage4_fall <= {b1_4, b0_4};
            stage6_fall <= {b1_6, b0_6};
        end

    logic [1:0][1:0] stage2;
    logic [1:0]      stage4;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            stage2 <= '0;
            stage4 <= '0;
        end else begin
            stage2 <= {stage2[0], stage2_fall};
            stage4 <= stage4_fall;
        end

    // one sample, b1_1 first and the flash count last
    logic [13:0] aligned;
    logic [1:0]  flash_count;

    assign flash_count = 2'(t[0]) + 2'(t[1]) + 2'(t[2]);

    always_ff @(posedge clk or negedge run)
        if (!run) aligned <= '0;
        else      aligned <= {stage1[2], stage2[1], stage3[1], stage4, stage5, stage6_fall, flash_count};

    // correction: a pair counts 2 b1 + b0, so a pair of ones (never sent by a stage) counts 3
    logic [9:0] code_sum;
    logic [7:0] code;

    assign code_sum = (10'(aligned[13:12]) << 6) + (10'(aligned[11:10]) << 5)
                    + (10'(aligned[9:8]) << 4) + (10'(aligned[7:6]) << 3)
                    + (10'(aligned[5:4]) << 2) + (10'(aligned[3:2]) << 1)
                    + 10'(aligned[1:0]);
    assign code = (code_sum > 10'd255) ? 8'd255 : code_sum[7:0];

    // aligned first holds a whole sample on the fourth rising edge after run rises
    logic [2:0] fill;
    logic       full;

    assign full = (fill == 3'd4);

    always_ff @(posedge clk or negedge run)
        if (!run)       fill <= 3'd0;
        else if (!full) fill <= fill + 3'd1;

    // test frames: the mode is taken only on a first-half edge, so no frame is torn
    logic       second_half;
    logic       test_mode;
    logic       frame_open;
    logic [6:0] held;
    logic       mode_now;

    assign mode_now = second_half ? test_mode : test;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            second_half <= 1'b0;
            test_mode   <= 1'b0;
            frame_open  <= 1'b0;
            held        <= '0;
            dout        <= '0;
        end else begin
            second_half <= !second_half;
            test_mode   <= mode_now;
            if (!second_half) begin
                frame_open <= full && mode_now;
                held       <= aligned[6:0];
            end

            if (!mode_now)
                dout <= full ? code : 8'd0;
            else if (!second_half)
                dout <= full ? {1'b1, aligned[13:7]} : 8'd0;
            else
                dout <= frame_open ? {1'b0, held} : 8'd0;
        end

endmodule
