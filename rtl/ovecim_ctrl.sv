// OVECIM macro controller

module ovecim_ctrl (
    input  logic        clk,
    input  logic        rst,

    input  logic        cmd_valid,
    output logic        cmd_ready,
    input  logic [1:0]  cmd_op,
    input  logic        cmd_wb2,
    input  logic [3:0]  cmd_addr,
    input  logic [15:0] cmd_data,
    input  logic [15:0] cmd_x,

    output logic        we,
    output logic        re,
    output logic        ce,
    output logic        wb2,
    output logic [3:0]  addr,
    output logic [7:0]  d,
    output logic [15:0] x,
    input  logic [6:0]  macv,
    input  logic [7:0]  q,

    output logic        macv_valid,
    output logic [6:0]  macv_out,
    output logic        q_valid,
    output logic [15:0] q_out,
    output logic        cmd_error
);

    localparam logic [1:0] OP_IDLE    = 2'd0;
    localparam logic [1:0] OP_WRITE   = 2'd1;
    localparam logic [1:0] OP_READ    = 2'd2;
    localparam logic [1:0] OP_COMPUTE = 2'd3;

    logic [1:0] op;
    logic [2:0] pair;
    logic [7:0] odd_two_bit;
    logic       refused, issued, pair_write, pair_read;
    logic [7:0] bit0, bit1;

    // odd row of a pair command, sent in the cycle after the even row
    logic       second, second_read;
    logic [2:0] second_pair;
    logic [7:0] second_data;

    // kind of the macro cycle now on the pins
    logic       pins_pair_read, pins_odd, pins_refused;
    logic [7:0] even_q;

    assign op   = cmd_valid && cmd_ready ? cmd_op : OP_IDLE;
    assign pair = cmd_addr[3:1];

    // A read or compute that would take a pair's odd row in the other mode than
    // that row was written in is refused, because a 2-bit write stores the
    // complement of bit 1 there. The even row holds plain bits in both modes.
    assign refused = (op == OP_READ || op == OP_COMPUTE)
                  && (cmd_wb2 ? !odd_two_bit[pair] : odd_two_bit[pair] && cmd_addr[0]);
    assign issued     = op != OP_IDLE && !refused;
    assign pair_write = op == OP_WRITE && cmd_wb2;
    assign pair_read  = op == OP_READ && cmd_wb2 && !refused;
    assign cmd_ready  = !second;

    // split the 2-bit weights into bit planes
    always_comb
        for (int channel = 0; channel < 8; channel++) begin
            bit0[channel] = cmd_data[2 * channel];
            bit1[channel] = cmd_data[2 * channel + 1];
        end

    // flag each odd row written in 2-bit mode
    always_ff @(posedge clk)
        if (rst)
            odd_two_bit <= '0;
        else if (pair_write)
            odd_two_bit[pair] <= 1'b1;
        else if (op == OP_WRITE && cmd_addr[0])
            odd_two_bit[pair] <= 1'b0;

    // hold the odd row of a pair command
    always_ff @(posedge clk) begin
        if (rst) begin
            second      <= 1'b0;
            second_read <= 1'b0;
        end else begin
            second      <= pair_write || pair_read;
            second_read <= pair_read;
        end
        second_pair <= pair;
        second_data <= ~bit1;
    end

    // drive the macro pins for one cycle
    // addr changes only with an issued command and d only with a write, so both
    // hold while the controller idles and never follow an unknown command input.
    always_ff @(posedge clk) begin
        if (rst) begin
            we   <= 1'b0;
            re   <= 1'b0;
            ce   <= 1'b0;
            wb2  <= 1'b0;
            addr <= '0;
            d    <= '0;
            x    <= '0;
        end else if (second) begin
            we   <= !second_read;
            re   <= second_read;
            ce   <= 1'b0;
            wb2  <= 1'b0;
            addr <= {second_pair, 1'b1};
            if (!second_read)
                d <= second_data;
            x    <= '0;
        end else begin
            we   <= op == OP_WRITE;
            re   <= op == OP_READ && !refused;
            ce   <= op == OP_COMPUTE && !refused;
            wb2  <= op == OP_COMPUTE && cmd_wb2 && !refused;
            if (issued)
                addr <= cmd_wb2 ? {pair, 1'b0} : cmd_addr;
            if (op == OP_WRITE)
                d <= pair_write ? bit0 : cmd_data[7:0];
            x    <= op == OP_COMPUTE && !refused ? cmd_x : '0;
        end
    end

    // mark pair reads and refusals for the capture
    always_ff @(posedge clk)
        if (rst) begin
            pins_pair_read <= 1'b0;
            pins_odd       <= 1'b0;
            pins_refused   <= 1'b0;
        end else begin
            pins_pair_read <= pair_read || second_read;
            pins_odd       <= second;
            pins_refused   <= refused;
        end

    // capture the result at the end of the macro's cycle
    always_ff @(posedge clk) begin
        if (rst) begin
            macv_valid <= 1'b0;
            macv_out   <= '0;
            q_valid    <= 1'b0;
            q_out      <= '0;
            cmd_error  <= 1'b0;
        end else begin
            macv_valid <= ce;
            q_valid    <= re && (!pins_pair_read || pins_odd);
            cmd_error  <= pins_refused;
            if (ce)
                macv_out <= macv;
            if (re && !pins_pair_read)
                q_out <= {8'h00, q};
            if (re && pins_pair_read && pins_odd)
                for (int channel = 0; channel < 8; channel++)
                    q_out[2 * channel +: 2] <= {~q[channel], even_q[channel]};
        end
        if (re && pins_pair_read && !pins_odd)
            even_q <= q;
    end

endmodule
