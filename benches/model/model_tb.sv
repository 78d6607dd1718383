// Model delay testbench
`timescale 1ns / 1ps

// Icarus takes only a literal for a string parameter, so the file name comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/typical.params"
`endif

module model_tb #(
    parameter int CHANNELS = 8
);
  localparam real PERIOD_NS = 10.0;
  localparam real LAUNCH_NS = 0.4;
  localparam int ROW = 5;
  localparam int PAIR_ROW = 6;

  // late products must settle well inside their cycle
  localparam int MAX_OFFSET_PS = 3000;

  logic clk = 1'b0, we = 1'b0, re = 1'b0, ce = 1'b0, wb2 = 1'b0;
  logic [3:0] addr = '0;
  logic [CHANNELS-1:0] d = '0;
  logic [2*CHANNELS-1:0] x = '0;
  logic [CHANNELS-1:0] q;
  logic [$clog2(9*CHANNELS+1)-1:0] macv;

  ovecim_model #(.CHANNELS(CHANNELS), .PARAMS(`MODEL_PARAMS)) dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  real last_change = -1.0;
  always @(macv) last_change = $realtime;

  string digits, list, line;
  int file, status, expected, wrong = 0, vectors = 0;
  int offset_ps[CHANNELS];
  int applied_ps, next_ps;
  real edge_ns, delay_ns, worst_ns = -1.0;

  // split a vector line into its digits and the optional product offsets in ps
  task automatic parse(input string text, output string found);
    int fields = 0, start = -1, value;
    string field;
    found = "";
    for (int c = 0; c < CHANNELS; c++) offset_ps[c] = 0;
    for (int i = 0; i <= text.len(); i++) begin
      if (i < text.len() && text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r") begin
        if (start < 0) start = i;
      end else if (start >= 0) begin
        field = text.substr(start, i - 1);
        start = -1;
        if (fields == 0) found = field;
        else if (fields > CHANNELS) $fatal(1, "more than %0d offsets in: %s", CHANNELS, text);
        else if ($sscanf(field, "%d", value) != 1 || value < 0 || value > MAX_OFFSET_PS)
          $fatal(1, "offset %s is not a whole ps count up to %0d", field, MAX_OFFSET_PS);
        else offset_ps[fields-1] = value;
        fields++;
      end
    end
    if (fields > 1 && fields != CHANNELS + 1) $fatal(1, "expected %0d offsets or none in: %s", CHANNELS, text);
  endtask

  // Split a vector into its inputs and weights. A 1-bit vector is one product digit a
  // channel, channel 0 first. A 2-bit vector gives the Out0 digits, a colon and the Out1
  // digits, and each channel's nonzero products must be equal, because both are its x.
  string inputs;
  logic [CHANNELS-1:0] weight0, weight1;
  logic pair;

  task automatic decode(input string text, output int total);
    int first, second, input_digit;
    pair = text.len() == 2 * CHANNELS + 1 && text[CHANNELS] == ":";
    if (!pair && text.len() != CHANNELS)
      $fatal(1, "a vector of %0d digits, or two such words joined by a colon, for %0d channels: %s", CHANNELS,
             CHANNELS, text);
    total = 0;
    inputs = text.substr(0, CHANNELS - 1);
    for (int c = 0; c < CHANNELS; c++) begin
      first = text[c] - "0";
      second = pair ? text[CHANNELS+1+c] - "0" : 0;
      if (first < 0 || first > 3 || second < 0 || second > 3) $fatal(1, "product %0d of %s is not 0 to 3", c, text);
      if (first != 0 && second != 0 && first != second)
        $fatal(1, "channel %0d of %s has products %0d and %0d of different inputs", c, text, first, second);
      input_digit = (first > second) ? first : second;
      inputs[c] = "0" + input_digit;
      weight0[c] = first != 0;
      weight1[c] = second != 0;
      total += first + 2 * second;
    end
  endtask

  // set x from the input digits, channel 0 first
  task automatic apply(input string digits);
    for (int c = 0; c < CHANNELS; c++) begin
      x[2*c] = (digits[c] - "0") & 1;
      x[2*c+1] = (digits[c] - "0") >> 1;
    end
  endtask

  // write one row
  task automatic write(input int address, input logic [CHANNELS-1:0] data);
    @(posedge clk);
    #(LAUNCH_NS) begin
      we = 1'b1;
      ce = 1'b0;
      wb2 = 1'b0;
      addr = address;
      d = data;
    end
  endtask

  // compute one vector and time it from LBL valid to the last macv change. A 2-bit
  // vector first writes its pair, the odd row complemented.
  task automatic compute(input string text);
    decode(text, expected);
    if (pair) begin
      write(PAIR_ROW, weight0);
      write(PAIR_ROW + 1, ~weight1);
    end
    @(posedge clk);
    edge_ns = $realtime;
    #(LAUNCH_NS) begin
      we = 1'b0;
      ce = 1'b1;
      wb2 = pair;
      addr = pair ? PAIR_ROW : ROW;
      apply(inputs);
    end

    // hold back the late products, then apply them in order after LBL valid
    for (int c = 0; c < CHANNELS; c++)
      if (offset_ps[c] > 0) x[2*c+:2] = 2'b00;
    #(dut.lbl_valid_ns - LAUNCH_NS);
    applied_ps = 0;
    forever begin
      next_ps = 0;
      for (int c = 0; c < CHANNELS; c++)
        if (offset_ps[c] > applied_ps && (next_ps == 0 || offset_ps[c] < next_ps)) next_ps = offset_ps[c];
      if (next_ps == 0) break;
      #((next_ps - applied_ps) / 1000.0);
      for (int c = 0; c < CHANNELS; c++)
        if (offset_ps[c] == next_ps) begin
          x[2*c] = (inputs[c] - "0") & 1;
          x[2*c+1] = (inputs[c] - "0") >> 1;
        end
      applied_ps = next_ps;
    end
    @(posedge clk);
    if (macv !== expected) begin
      $display("error: vector %s gave macv %0d, expected %0d", text, macv, expected);
      wrong++;
    end
    delay_ns = (last_change > dut.compute_start_ns) ? last_change - dut.compute_start_ns : 0.0;
    if (delay_ns > worst_ns) worst_ns = delay_ns;
    vectors++;

    // idle for a cycle, so that the trees reset before the next vector
    #(LAUNCH_NS) ce = 1'b0;
  endtask

  initial begin
    // write ones into the row
    @(posedge clk);
    #(LAUNCH_NS) begin we = 1'b1; addr = ROW; d = '1; end

    if ($value$plusargs("vectors=%s", list)) begin
      file = $fopen(list, "r");
      if (file == 0) $fatal(1, "cannot open the vector list %s", list);
      while ($fgets(line, file)) begin
        parse(line, digits);
        if (digits.len() == 0) continue;
        compute(digits);
        $display("vector %s macv %0d delay_ns %.6f", digits, macv, delay_ns);
      end
      $fclose(file);
      if (vectors == 0) $fatal(1, "the vector list %s is empty", list);
    end else if ($value$plusargs("products=%s", digits)) begin
      for (int c = 0; c < CHANNELS; c++) offset_ps[c] = 0;
      compute(digits);
      $display("macv = %0d", macv);
    end else
      $fatal(1, "give +products=DIGITS or +vectors=FILE");

    $display("vectors = %0d", vectors);
    $display("wrong_macv = %0d", wrong);
    $display("mac_delay_ns = %.6f", worst_ns);
    $display("lbl_valid_ns = %.6f", dut.compute_start_ns - edge_ns);
    $display("energy_fj = %.6f", dut.energy_fj);
    $finish;
  end
endmodule
