// OVECIM macro controller

module ovecim_ctrl (
    input  logic        clk,
    input  logic        rst,

    input  logic        cmd_valid,
    input  logic [1:0]  cmd_op,
    input  logic [3:0]  cmd_addr,
    input  logic [7:0]  cmd_data,
    input  logic [15:0] cmd_x,

    output logic        we,
    output logic        re,
    output logic        ce,
    output logic [3:0]  addr,
    output logic [7:0]  d,
    output logic [15:0] x,
    input  logic [4:0]  macv,
    input  logic [7:0]  q,

    output logic        macv_valid,
    output logic [4:0]  macv_out,
    output logic        q_valid,
    output logic [7:0]  q_out
);

    localparam logic [1:0] OP_IDLE    = 2'd0;
    localparam logic [1:0] OP_WRITE   = 2'd1;
    localparam logic [1:0] OP_READ    = 2'd2;
    localparam logic [1:0] OP_COMPUTE = 2'd3;

    logic [1:0] op;

    assign op = cmd_valid ? cmd_op : OP_IDLE;

    // drive the macro pins for one cycle
    always_ff @(posedge clk) begin
        if (rst) begin
            we   <= 1'b0;
            re   <= 1'b0;
            ce   <= 1'b0;
            addr <= '0;
            d    <= '0;
            x    <= '0;
        end else begin
            we   <= op == OP_WRITE;
            re   <= op == OP_READ;
            ce   <= op == OP_COMPUTE;
            addr <= cmd_addr;
            d    <= cmd_data;
            x    <= op == OP_COMPUTE ? cmd_x : '0;
        end
    end

    // capture the result at the end of the macro's cycle
    always_ff @(posedge clk) begin
        if (rst) begin
            macv_valid <= 1'b0;
            macv_out   <= '0;
            q_valid    <= 1'b0;
            q_out      <= '0;
        end else begin
            macv_valid <= ce;
            q_valid    <= re;
            if (ce)
                macv_out <= macv;
            if (re)
                q_out <= q;
        end
    end

endmodule
