// Controller testbench around the macro model

`timescale 1ns / 1ps

// Icarus 13 fails to bind a string parameter handed on to the model, so the
// parameter file comes in as a macro (iverilog -DMODEL_PARAMS=...).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/typical.params"
`endif

module tb_ovecim_ctrl;

    parameter int SEED = 1;
    parameter int RANDOM_COMMANDS = 600;

    localparam int CYCLES = 2048;

    localparam logic [1:0] OP_IDLE    = 2'd0;
    localparam logic [1:0] OP_WRITE   = 2'd1;
    localparam logic [1:0] OP_READ    = 2'd2;
    localparam logic [1:0] OP_COMPUTE = 2'd3;

    logic        clk = 1'b0;
    logic        rst;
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
    logic [6:0]  macv;
    logic [7:0]  q;
    logic        macv_valid, q_valid, cmd_error;
    logic [6:0]  macv_out;
    logic [15:0] q_out;

    // The pins reach the macro 0.4 ns after the edge, at the end of the
    // input window, as in the transistor benches.
    logic        we_pin, re_pin, ce_pin, wb2_pin;
    logic [3:0]  addr_pin;
    logic [7:0]  d_pin;
    logic [15:0] x_pin;
    assign #0.4 {we_pin, re_pin, ce_pin, wb2_pin, addr_pin, d_pin, x_pin} = {we, re, ce, wb2, addr, d, x};

    ovecim_ctrl controller (
        .clk, .rst, .cmd_valid, .cmd_ready, .cmd_op, .cmd_wb2, .cmd_addr, .cmd_data, .cmd_x,
        .we, .re, .ce, .wb2, .addr, .d, .x, .macv, .q,
        .macv_valid, .macv_out, .q_valid, .q_out, .cmd_error
    );

    ovecim_model #(.CHANNELS(8), .PARAMS(`MODEL_PARAMS)) macro (
        .clk, .we(we_pin), .re(re_pin), .ce(ce_pin), .wb2(wb2_pin), .addr(addr_pin), .d(d_pin), .x(x_pin),
        .q, .macv
    );

    always #5 clk = ~clk;

    // one macro cycle on the pins, and the results seen in a cycle
    typedef struct packed {
        logic        we, re, ce, wb2;
        logic [3:0]  addr;
        logic [7:0]  d;
        logic [15:0] x;
    } pins_t;

    // reference state
    int         failures = 0;
    int         checks = 0;
    int         cycle = 0;
    int         seed = SEED;
    pins_t      pins_due [CYCLES];
    logic       macv_due [CYCLES], q_due [CYCLES], error_due [CYCLES];
    logic [6:0] macv_value [CYCLES];
    logic [15:0] q_value [CYCLES];
    logic       ready_due [CYCLES];
    logic [6:0] held_macv = '0;
    logic [15:0] held_q = '0;
    logic [3:0] held_addr = '0;
    logic [7:0] held_d = '0;
    int         refusals = 0;

    // The record holds each row's bits as the cells store them and whether the
    // write that stored them was a 2-bit one. The bits alone cannot tell an odd
    // row written as 0xFF in 1-bit mode from one with every bit 1 at 0. A reset
    // clears the mode of every row, because the controller forgets it.
    logic [7:0] stored [16];
    logic       stored_two_bit [16];

    initial
        for (int row = 0; row < 16; row++)
            stored_two_bit[row] = 1'b0;

    initial
        for (int n = 0; n < CYCLES; n++) begin
            pins_due[n] = '0;
            {macv_due[n], q_due[n], error_due[n], macv_value[n], q_value[n]} = '0;
            ready_due[n] = 1'b1;
        end

    // sum of x times the weight: 1-bit from a row, 2-bit from the rows of a pair
    function automatic int product_sum(input logic [3:0] row, input logic two_bit, input logic [15:0] inputs);
        int sum = 0;
        int weight;
        for (int channel = 0; channel < 8; channel++) begin
            if (two_bit)
                weight = stored[{row[3:1], 1'b0}][channel] + 2 * !stored[{row[3:1], 1'b1}][channel];
            else
                weight = stored[row][channel];
            sum += weight * (inputs[2 * channel] + 2 * inputs[2 * channel + 1]);
        end
        return sum;
    endfunction

    // 2-bit weights of a pair, channel c on bits 2c and 2c+1
    function automatic logic [15:0] pair_weights(input logic [2:0] pair);
        logic [15:0] weights;
        for (int channel = 0; channel < 8; channel++)
            weights[2 * channel +: 2] = {!stored[{pair, 1'b1}][channel], stored[{pair, 1'b0}][channel]};
        return weights;
    endfunction

    function automatic logic [7:0] plane(input logic [15:0] weights, input int bit_index);
        logic [7:0] bits;
        for (int channel = 0; channel < 8; channel++)
            bits[channel] = weights[2 * channel + bit_index];
        return bits;
    endfunction

    // A read or compute is refused when its mode differs from that of the write
    // that last stored the pair's odd row. An even row holds plain bits in both modes.
    function automatic logic refused_by_record(input logic [1:0] op, input logic two_bit, input logic [3:0] row);
        logic odd_two_bit;
        odd_two_bit = stored_two_bit[{row[3:1], 1'b1}];
        if (op != OP_READ && op != OP_COMPUTE)
            return 1'b0;
        return two_bit ? !odd_two_bit : row[0] && odd_two_bit;
    endfunction

    function automatic pins_t on_pins(input logic [3:0] strobes, input logic [3:0] row, input logic [7:0] data,
                                      input logic [15:0] inputs);
        pins_t pins;
        {pins.we, pins.re, pins.ce, pins.wb2} = strobes;
        pins.addr = row;
        pins.d = data;
        pins.x = inputs;
        return pins;
    endfunction

    task automatic expect_bits(input string what, input logic [31:0] seen, input logic [31:0] wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("fail: cycle %0d %s is %0h, expected %0h", cycle, what, seen, wanted);
        end
    endtask

    // compare the pins and the captured results at the falling edge
    // addr holds outside the cycles that issue a macro command and d outside writes.
    task automatic check_cycle();
        pins_t pins;
        pins = pins_due[cycle];
        if (pins.we || pins.re || pins.ce)
            held_addr = pins.addr;
        if (pins.we)
            held_d = pins.d;
        expect_bits("cmd_ready", cmd_ready, ready_due[cycle]);
        expect_bits("we", we, pins.we);
        expect_bits("re", re, pins.re);
        expect_bits("ce", ce, pins.ce);
        expect_bits("wb2", wb2, pins.wb2);
        expect_bits("addr", addr, held_addr);
        expect_bits("d", d, held_d);
        expect_bits("x", x, pins.x);

        expect_bits("macv_valid", macv_valid, macv_due[cycle]);
        expect_bits("q_valid", q_valid, q_due[cycle]);
        expect_bits("cmd_error", cmd_error, error_due[cycle]);
        if (macv_due[cycle])
            held_macv = macv_value[cycle];
        if (q_due[cycle])
            held_q = q_value[cycle];
        expect_bits("macv_out", macv_out, held_macv);
        expect_bits("q_out", q_out, held_q);
    endtask

    // schedule the pins and results of a command taken at the edge that starts this cycle
    task automatic accept(input logic [1:0] op, input logic two_bit, input logic [3:0] row,
                          input logic [15:0] data, input logic [15:0] inputs);
        logic [2:0] pair;
        logic       refuse;
        pair = row[3:1];
        refuse = refused_by_record(op, two_bit, row);

        if (op == OP_IDLE)
            return;
        if (refuse) begin
            refusals++;
            error_due[cycle + 1] = 1'b1;
            return;
        end

        case ({op, two_bit})
            {OP_WRITE, 1'b0}: begin
                pins_due[cycle] = on_pins(4'b1000, row, data[7:0], 16'h0);
                stored[row] = data[7:0];
                stored_two_bit[row] = 1'b0;
            end
            {OP_WRITE, 1'b1}: begin
                pins_due[cycle] = on_pins(4'b1000, {pair, 1'b0}, plane(data, 0), 16'h0);
                pins_due[cycle + 1] = on_pins(4'b1000, {pair, 1'b1}, ~plane(data, 1), 16'h0);
                ready_due[cycle] = 1'b0;
                stored[{pair, 1'b0}] = plane(data, 0);
                stored[{pair, 1'b1}] = ~plane(data, 1);
                stored_two_bit[{pair, 1'b0}] = 1'b1;
                stored_two_bit[{pair, 1'b1}] = 1'b1;
            end
            {OP_READ, 1'b0}: begin
                pins_due[cycle] = on_pins(4'b0100, row, 8'h0, 16'h0);
                q_due[cycle + 1] = 1'b1;
                q_value[cycle + 1] = {8'h00, stored[row]};
            end
            {OP_READ, 1'b1}: begin
                pins_due[cycle] = on_pins(4'b0100, {pair, 1'b0}, 8'h0, 16'h0);
                pins_due[cycle + 1] = on_pins(4'b0100, {pair, 1'b1}, 8'h0, 16'h0);
                ready_due[cycle] = 1'b0;
                q_due[cycle + 2] = 1'b1;
                q_value[cycle + 2] = pair_weights(pair);
            end
            {OP_COMPUTE, 1'b0}, {OP_COMPUTE, 1'b1}: begin
                pins_due[cycle] = on_pins({2'b00, 1'b1, two_bit}, two_bit ? {pair, 1'b0} : row, 8'h0, inputs);
                macv_due[cycle + 1] = 1'b1;
                macv_value[cycle + 1] = product_sum(row, two_bit, inputs);
            end
        endcase
    endtask

    // clear the modes and the held outputs at a reset edge
    task automatic reset_record();
        for (int row = 0; row < 16; row++)
            stored_two_bit[row] = 1'b0;
        held_macv = '0;
        held_q    = '0;
        held_addr = '0;
        held_d    = '0;
    endtask

    // present one command, clock it in and check the cycle
    task automatic issue(input logic valid, input logic [1:0] op, input logic two_bit, input logic [3:0] row,
                         input logic [15:0] data, input logic [15:0] inputs);
        logic taken;
        cmd_valid = valid;
        cmd_op    = op;
        cmd_wb2   = two_bit;
        cmd_addr  = row;
        cmd_data  = data;
        cmd_x     = inputs;
        taken = valid && ready_due[cycle] && !rst;
        @(posedge clk);
        cycle++;
        if (cycle + 2 >= CYCLES)
            $fatal(1, "the bench ran past its %0d reference cycles", CYCLES);

        if (rst)
            reset_record();
        if (taken)
            accept(op, two_bit, row, data, inputs);

        @(negedge clk);
        if (!rst)
            check_cycle();
    endtask

    // present a command until the controller takes it
    task automatic command(input logic [1:0] op, input logic two_bit, input logic [3:0] row,
                           input logic [15:0] data, input logic [15:0] inputs);
        while (!ready_due[cycle])
            issue(1'b1, op, two_bit, row, data, inputs);
        issue(1'b1, op, two_bit, row, data, inputs);
    endtask

    task automatic write_row(input logic [3:0] row, input logic [7:0] data);
        command(OP_WRITE, 1'b0, row, {8'h00, data}, 16'h0);
    endtask

    task automatic read_row(input logic [3:0] row);
        command(OP_READ, 1'b0, row, 16'h0, 16'h0);
    endtask

    task automatic compute_row(input logic [3:0] row, input logic [15:0] inputs);
        command(OP_COMPUTE, 1'b0, row, 16'h0, inputs);
    endtask

    task automatic write_pair(input logic [2:0] pair, input logic [15:0] weights);
        command(OP_WRITE, 1'b1, {pair, 1'b0}, weights, 16'h0);
    endtask

    task automatic read_pair(input logic [2:0] pair);
        command(OP_READ, 1'b1, {pair, 1'b0}, 16'h0, 16'h0);
    endtask

    task automatic compute_pair(input logic [3:0] row, input logic [15:0] inputs);
        command(OP_COMPUTE, 1'b1, row, 16'h0, inputs);
    endtask

    task automatic idle();
        issue(1'b0, OP_IDLE, 1'b0, 4'h0, 16'h0, 16'h0);
    endtask

    initial begin
        logic [1:0] op;
        logic       valid, two_bit;
        logic [3:0] row;
        int         refused_before;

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

        // write pairs 0 to 3 with 2-bit weights and read them back
        write_pair(3'd0, 16'hFFFF);
        write_pair(3'd1, 16'h0000);
        write_pair(3'd2, 16'h1B1B);
        write_pair(3'd3, $random(seed));
        for (int p = 0; p < 4; p++)
            read_pair(p[2:0]);

        // compute the 2-bit corner cases, addr0 high on some
        compute_pair(4'd0, 16'hFFFF);
        compute_pair(4'd1, 16'h0000);
        compute_pair(4'd2, 16'hFFFF);
        compute_pair(4'd5, 16'hFFFF);
        compute_pair(4'd4, 16'h5555);
        compute_pair(4'd6, $random(seed));
        compute_row(4'd0, 16'hFFFF);
        compute_row(4'd6, 16'hFFFF);
        compute_pair(4'd6, 16'hFFFF);
        compute_row(4'd9, 16'hFFFF);
        read_pair(3'd0);
        compute_pair(4'd0, 16'hFFFF);

        // run pair commands back to back, and present other commands while the controller is busy
        write_pair(3'd4, $random(seed));
        write_pair(3'd5, $random(seed));
        read_pair(3'd4);
        read_pair(3'd5);
        write_pair(3'd6, $random(seed));
        issue(1'b1, OP_COMPUTE, 1'b0, 4'd2, 16'h0, 16'hFFFF);
        compute_pair(4'd12, 16'hFFFF);
        read_pair(3'd6);
        issue(1'b1, OP_WRITE, 1'b0, 4'd13, 16'h00FF, 16'h0);
        read_row(4'd12);

        // refuse the odd row of a 2-bit pair in 1-bit mode and a 1-bit pair in 2-bit mode
        refused_before = refusals;
        compute_row(4'd1, 16'hFFFF);
        read_row(4'd3);
        compute_row(4'd1, 16'hFFFF);
        compute_pair(4'd14, 16'hFFFF);
        read_pair(3'd7);
        compute_row(4'd14, 16'hFFFF);
        read_row(4'd5);
        compute_row(4'd13, 16'hFFFF);
        expect_bits("refusals", refusals - refused_before, 7);

        // write one row of a 2-bit pair in 1-bit mode: only the odd row clears the mode
        write_row(4'd2, 8'hC3);
        compute_row(4'd3, 16'hFFFF);
        read_row(4'd3);
        compute_pair(4'd2, 16'hFFFF);
        write_row(4'd7, 8'h81);
        compute_row(4'd7, 16'hFFFF);
        compute_pair(4'd7, 16'hFFFF);

        // Rewrite the even row of a pair of threes. Its odd row still holds 0x00,
        // so a 1-bit compute of it must be refused and the pair computes
        // 3 x (4 + 2 x 8) = 60 with every input at 3.
        refused_before = refusals;
        write_pair(3'd0, 16'hFFFF);
        write_row(4'd0, 8'hA5);
        compute_row(4'd1, 16'hFFFF);
        expect_bits("refusals after the even row's write", refusals - refused_before, 1);
        expect_bits("record of pair 0", product_sum(4'd0, 1'b1, 16'hFFFF), 60);
        compute_pair(4'd0, 16'hFFFF);
        read_pair(3'd0);

        // reset with 2-bit pairs stored, which clears every mode
        idle();
        idle();
        rst = 1'b1;
        idle();
        idle();
        rst = 1'b0;
        idle();
        compute_pair(4'd8, 16'hFFFF);
        compute_row(4'd9, 16'hFFFF);
        read_row(4'd9);
        read_pair(3'd6);
        write_pair(3'd6, 16'h9C36);
        compute_row(4'd13, 16'hFFFF);
        compute_pair(4'd13, 16'hFFFF);

        // run random commands, mostly computes; some carry an op with valid low
        for (int n = 0; n < RANDOM_COMMANDS; n++) begin
            valid   = ($random(seed) & 7) != 0;
            op      = ($random(seed) & 3) == 0 ? 2'($random(seed)) : OP_COMPUTE;
            two_bit = $random(seed);
            row     = $random(seed);
            issue(valid, op, two_bit, row, $random(seed), $random(seed));
        end

        // flush the last results
        idle();
        idle();
        idle();

        $display("refusals = %0d", refusals);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
