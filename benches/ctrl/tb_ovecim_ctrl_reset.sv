// Controller reset test

`timescale 1ns / 1ps

module tb_ovecim_ctrl_reset;

    logic        clk;
    logic        rst;
    logic        cmd_valid, cmd_ready;
    logic [1:0]  cmd_op;
    logic        cmd_wb2;
    logic [3:0]  cmd_addr;
    logic [15:0] cmd_data;
    logic [15:0] cmd_x;
    logic [6:0]  macv;
    logic [7:0]  q;

    logic        we, re, ce, wb2;
    logic [3:0]  addr;
    logic [7:0]  d;
    logic [15:0] x;
    logic        macv_valid, q_valid, cmd_error;
    logic [6:0]  macv_out;
    logic [15:0] q_out;

    ovecim_ctrl controller (
        .clk, .rst, .cmd_valid, .cmd_ready, .cmd_op, .cmd_wb2, .cmd_addr, .cmd_data, .cmd_x,
        .we, .re, .ce, .wb2, .addr, .d, .x, .macv, .q,
        .macv_valid, .macv_out, .q_valid, .q_out, .cmd_error
    );

    int unknown = 0;
    int checks = 0;

    // count the output bits that are X or Z
    task automatic count_unknown(input string when, input logic [63:0] outputs, input int width);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            checks++;
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown++;
                $display("unknown: output bit %0d %s", bit_index, when);
            end
        end
    endtask

    initial begin
        // every input unknown, the clock too
        clk = 1'bx;
        rst = 1'bx;
        {cmd_valid, cmd_op, cmd_wb2, cmd_addr, cmd_data, cmd_x, macv, q} = 'x;
        #7;

        // clock with reset unknown, then asserted
        repeat (2) begin
            clk = 1'b0;
            #5 clk = 1'b1;
            #5;
        end
        rst = 1'b1;
        repeat (2) begin
            clk = 1'b0;
            #5 clk = 1'b1;
            #5;
        end
        clk = 1'b0;
        #1;
        count_unknown("after reset", {cmd_ready, we, re, ce, wb2, addr, d, x,
                                      macv_valid, macv_out, q_valid, q_out, cmd_error}, 59);

        // release reset with only cmd_valid known, and check every output while idle
        rst = 1'b0;
        cmd_valid = 1'b0;
        repeat (3) begin
            #4 clk = 1'b1;
            #5 clk = 1'b0;
            #1;
            count_unknown("while idle", {cmd_ready, we, re, ce, wb2, addr, d, x,
                                         macv_valid, macv_out, q_valid, q_out, cmd_error}, 59);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
