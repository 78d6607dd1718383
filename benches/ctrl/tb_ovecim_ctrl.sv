// Controller testbench around the macro model

`timescale 1ns / 1ps

// Icarus 13 fails to bind a string parameter handed on to the model, so the
// parameter file comes in as a macro (iverilog -DMODEL_PARAMS=...).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/typical.params"
`endif

module tb_ovecim_ctrl;

    parameter int SEED = 1;
    parameter int RANDOM_COMMANDS = 400;

    localparam logic [1:0] OP_IDLE    = 2'd0;
    localparam logic [1:0] OP_WRITE   = 2'd1;
    localparam logic [1:0] OP_READ    = 2'd2;
    localparam logic [1:0] OP_COMPUTE = 2'd3;

    logic        clk = 1'b0;
    logic        rst;
    logic        cmd_valid;
    logic [1:0]  cmd_op;
    logic [3:0]  cmd_addr;
    logic [7:0]  cmd_data;
    logic [15:0] cmd_x;

    logic        we, re, ce;
    logic [3:0]  addr;
    logic [7:0]  d;
    logic [15:0] x;
    logic [4:0]  macv;
    logic [7:0]  q;
    logic        macv_valid, q_valid;
    logic [4:0]  macv_out;
    logic [7:0]  q_out;

    // The pins reach the macro 0.4 ns after the edge, at the end of the
    // input window, as in the transistor benches.
    logic        we_pin, re_pin, ce_pin;
    logic [3:0]  addr_pin;
    logic [7:0]  d_pin;
    logic [15:0] x_pin;
    assign #0.4 {we_pin, re_pin, ce_pin, addr_pin, d_pin, x_pin} = {we, re, ce, addr, d, x};

    ovecim_ctrl controller (
        .clk, .rst, .cmd_valid, .cmd_op, .cmd_addr, .cmd_data, .cmd_x,
        .we, .re, .ce, .addr, .d, .x, .macv, .q,
        .macv_valid, .macv_out, .q_valid, .q_out
    );

    ovecim_model #(.CHANNELS(8), .PARAMS(`MODEL_PARAMS)) macro (
        .clk, .we(we_pin), .re(re_pin), .ce(ce_pin), .addr(addr_pin), .d(d_pin), .x(x_pin),
        .q, .macv
    );

    always #5 clk = ~clk;

    // reference state
    int         failures = 0;
    int         checks = 0;
    int         cycle = 0;
    int         seed = SEED;
    logic [7:0] weights [16];

    // command on the pins now, and the one whose result is captured now
    logic       pins_valid = 1'b0, done_valid = 1'b0;
    logic [1:0] pins_op = OP_IDLE, done_op = OP_IDLE;
    logic [3:0] pins_addr = '0;
    logic [7:0] pins_data = '0;
    logic [15:0] pins_x = '0;
    int         pins_macv = 0, done_macv = 0;
    logic [7:0] pins_q = '0, done_q = '0;
    logic [4:0] held_macv = '0;
    logic [7:0] held_q = '0;

    function automatic int product_sum(input logic [7:0] row, input logic [15:0] inputs);
        int sum = 0;
        for (int channel = 0; channel < 8; channel++)
            if (row[channel])
                sum += inputs[2 * channel] + 2 * inputs[2 * channel + 1];
        return sum;
    endfunction

    task automatic expect_bits(input string what, input logic [31:0] seen, input logic [31:0] wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("fail: cycle %0d %s is %0h, expected %0h", cycle, what, seen, wanted);
        end
    endtask

    // compare the pins and the captured results at the falling edge
    task automatic check_cycle();
        logic writing, reading, computing;
        writing   = pins_valid && pins_op == OP_WRITE;
        reading   = pins_valid && pins_op == OP_READ;
        computing = pins_valid && pins_op == OP_COMPUTE;
        expect_bits("we", we, writing);
        expect_bits("re", re, reading);
        expect_bits("ce", ce, computing);
        if (pins_valid)
            expect_bits("addr", addr, pins_addr);
        if (writing)
            expect_bits("d", d, pins_data);
        expect_bits("x", x, computing ? pins_x : 16'h0);

        expect_bits("macv_valid", macv_valid, done_valid && done_op == OP_COMPUTE);
        expect_bits("q_valid", q_valid, done_valid && done_op == OP_READ);
        if (done_valid && done_op == OP_COMPUTE)
            held_macv = done_macv;
        if (done_valid && done_op == OP_READ)
            held_q = done_q;
        expect_bits("macv_out", macv_out, held_macv);
        expect_bits("q_out", q_out, held_q);
    endtask

    // present one command, clock it in and check the cycle
    task automatic issue(input logic valid, input logic [1:0] op, input logic [3:0] row,
                         input logic [7:0] data, input logic [15:0] inputs);
        cmd_valid = valid;
        cmd_op    = op;
        cmd_addr  = row;
        cmd_data  = data;
        cmd_x     = inputs;
        @(posedge clk);
        cycle++;

        done_valid = pins_valid;
        done_op    = pins_op;
        done_macv  = pins_macv;
        done_q     = pins_q;
        pins_valid = valid && !rst;
        pins_op    = op;
        pins_addr  = row;
        pins_data  = data;
        pins_x     = inputs;
        if (pins_valid && op == OP_COMPUTE)
            pins_macv = product_sum(weights[row], inputs);
        if (pins_valid && op == OP_READ)
            pins_q = weights[row];
        if (pins_valid && op == OP_WRITE)
            weights[row] = data;

        @(negedge clk);
        if (!rst)
            check_cycle();
    endtask

    task automatic write_row(input logic [3:0] row, input logic [7:0] data);
        issue(1'b1, OP_WRITE, row, data, 16'h0);
    endtask

    task automatic read_row(input logic [3:0] row);
        issue(1'b1, OP_READ, row, 8'h0, 16'h0);
    endtask

    task automatic compute_row(input logic [3:0] row, input logic [15:0] inputs);
        issue(1'b1, OP_COMPUTE, row, 8'h0, inputs);
    endtask

    task automatic idle();
        issue(1'b0, OP_IDLE, 4'h0, 8'h0, 16'h0);
    endtask

    initial begin
        logic [1:0] op;
        logic       valid;
        logic [3:0] row;

        // reset for two cycles
        rst = 1'b1;
        idle();
        idle();
        rst = 1'b0;
        idle();

        // write every row, then read each back
        write_row(4'd0, 8'hFF);
        write_row(4'd1, 8'h00);
        for (int r = 2; r < 16; r++)
            write_row(r[3:0], $random(seed));
        for (int r = 0; r < 16; r++)
            read_row(r[3:0]);

        // compute the corner cases
        compute_row(4'd0, 16'hFFFF);
        compute_row(4'd0, 16'h0000);
        compute_row(4'd1, 16'hFFFF);
        compute_row(4'd1, 16'h0000);
        read_row(4'd0);
        compute_row(4'd0, 16'hFFFF);
        read_row(4'd1);

        // run random commands, mostly computes; some carry an op with valid low
        for (int n = 0; n < RANDOM_COMMANDS; n++) begin
            valid = ($random(seed) & 7) != 0;
            op    = ($random(seed) & 3) == 0 ? 2'($random(seed)) : OP_COMPUTE;
            row   = $random(seed);
            issue(valid, op, row, $random(seed), $random(seed));
        end

        // flush the last results
        idle();
        idle();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
