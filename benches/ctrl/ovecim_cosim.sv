// Controller wrapper for the co-simulated macro run

`timescale 1ns / 1ps

module ovecim_cosim (
    input  logic [16:0] from_macro,
    output logic [31:0] to_macro
);

    `include "cosim_commands.svh"

    logic        clk;
    logic [6:0]  macv;
    logic [7:0]  q;
    logic        rst;
    int          step = 0;

    logic        cmd_valid, cmd_ready;
    logic [1:0]  cmd_op;
    logic        cmd_wb2;
    logic [3:0]  cmd_addr;
    logic [15:0] cmd_data;
    logic [15:0] cmd_x;

    logic        we, re, ce, wb2;
    logic [3:0]  addr;
    logic [7:0]  d;
    logic [15:0] x;
    logic        macv_valid, q_valid, cmd_error;
    logic [6:0]  macv_out;
    logic [15:0] q_out;

    // split the bridged vectors
    assign {rst, clk, macv, q} = from_macro;
    assign to_macro = {we, re, ce, wb2, addr, d, x};

    // Step through the command list from the last reset edge, one entry a cycle.
    // The list itself holds a 2-bit write or read for the cycle in which cmd_ready is low.
    always_ff @(posedge clk)
        step <= rst ? 0 : step + 1;

    assign {cmd_valid, cmd_op, cmd_wb2, cmd_addr, cmd_data, cmd_x} = command(step + 1);

    ovecim_ctrl controller (
        .clk, .rst, .cmd_valid, .cmd_ready, .cmd_op, .cmd_wb2, .cmd_addr, .cmd_data, .cmd_x,
        .we, .re, .ce, .wb2, .addr, .d, .x, .macv, .q,
        .macv_valid, .macv_out, .q_valid, .q_out, .cmd_error
    );

    // report each capture against the cycle that made it
    always @(negedge clk) begin
        if (macv_valid)
            $display("cosim capture cycle %0d macv %0d", step - 1, macv_out);
        if (q_valid)
            $display("cosim capture cycle %0d q %0d", step - 1, q_out);
        if (cmd_error)
            $display("cosim capture cycle %0d error 1", step - 1);
        if (step == COMMANDS - 1 && !rst)
            $display("cosim end cycle %0d", step);
    end

endmodule
