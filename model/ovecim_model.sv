// OVECIM real-number model
`timescale 1ns / 1ps

module ovecim_model #(
    parameter int CHANNELS = 8,
    parameter string PARAMS = "model/typical.params"
) (
    input logic clk, we, re, ce, wb2,
    input logic [3:0] addr,
    input logic [CHANNELS-1:0] d,
    input logic [2*CHANNELS-1:0] x,
    output logic [CHANNELS-1:0] q,
    output logic [$clog2(9*CHANNELS+1)-1:0] macv
);

  localparam int LEVELS = $clog2(CHANNELS);
  localparam int WIDTH = LEVELS + 2;
  localparam int BITS = WIDTH + 2;
  localparam int ROWS = 16;
  localparam int ENTRIES = 64;

  // parameters of the corner, in ns and fJ
  real precharge_ns, latch_ns, lbl_valid_ns, hfmc_ns, buffer_ns;
  real hfmc_energy_fj, tree_energy_fj, final_energy_fj, buffer_energy_fj;

  // full adder arcs of the first 14T level, the 28T levels, the last 14T level and the final adder
  localparam int CLASSES = 4, ARCS = 6, MIDDLE = 1, FINAL = 3;
  localparam int SUM_FROM_DATA = 0, SUM_FROM_CARRY = 1, CARRY_FROM_DATA = 2, CARRY_FROM_PAIR = 3,
                 CARRY_FROM_CARRY = 4, SUM_FALL_FROM_CARRY = 5;
  real arc_ns[CLASSES][ARCS];

  string cell_names[CLASSES], arc_names[ARCS];

  // energy drawn since time 0, and the start of the last compute
  real energy_fj = 0.0;
  real compute_start_ns = 0.0;

  string names[ENTRIES];
  real values[ENTRIES];
  int entries = 0;

  function automatic real lookup(input string name);
    for (int i = 0; i < entries; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "%s: no value for %s", PARAMS, name);
    return 0.0;
  endfunction

  // read the parameter file
  initial begin
    int file, status;
    string line, name;
    real value;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "cannot open the model parameters %s", PARAMS);
    while (!$feof(file)) begin
      status = $fgets(line, file);
      if (status == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      status = $sscanf(line, "%s %f", name, value);
      if (status != 2) $fatal(1, "%s: unreadable line: %s", PARAMS, line);
      if (entries == ENTRIES) $fatal(1, "%s holds more than %0d values", PARAMS, ENTRIES);
      names[entries] = name;
      values[entries] = value;
      entries++;
    end
    $fclose(file);

    cell_names = '{"fa14_first", "fa28", "fa14_last", "fa28_final"};
    arc_names = '{"sum_from_data", "sum_from_carry", "carry_from_data", "carry_from_pair", "carry_from_carry",
                  "sum_fall_from_carry"};
    precharge_ns = lookup("precharge_ns");
    latch_ns = lookup("latch_ns");
    lbl_valid_ns = lookup("lbl_valid_ns");
    hfmc_ns = lookup("hfmc_ns");
    buffer_ns = lookup("buffer_ns");
    for (int i = 0; i < CLASSES; i++)
      for (int j = 0; j < SUM_FALL_FROM_CARRY; j++)
        arc_ns[i][j] = lookup({cell_names[i], "_", arc_names[j], "_ns"});

    // A 14T cell pulls a falling sum back through its own inputs, so it has a falling
    // arc of its own. A 28T cell drives its sum from an inverter, and one arc times both edges.
    for (int i = 0; i < CLASSES; i++)
      arc_ns[i][SUM_FALL_FROM_CARRY] = (i == MIDDLE || i == FINAL) ? arc_ns[i][SUM_FROM_CARRY]
          : lookup({cell_names[i], "_", arc_names[SUM_FALL_FROM_CARRY], "_ns"});
    hfmc_energy_fj = lookup("hfmc_energy_fj");
    tree_energy_fj = lookup("tree_energy_fj");
    final_energy_fj = lookup("final_energy_fj");
    buffer_energy_fj = lookup("buffer_energy_fj");
    if (!(0 < precharge_ns && precharge_ns < latch_ns && latch_ns < lbl_valid_ns))
      $fatal(1, "%s: precharge_ns, latch_ns and lbl_valid_ns must rise in that order", PARAMS);
  end

  // weights, command latches and phases
  logic [CHANNELS-1:0] rows[ROWS];
  logic [CHANNELS-1:0] row_data;
  logic [CHANNELS-1:0] weight0 = '0, weight1 = '0;
  logic [3:0] row;
  logic writing, reading, computing, pair_mode;
  logic evaluate = 1'b0;

  initial begin
    for (int r = 0; r < ROWS; r++) rows[r] = '0;
    q = '0;
  end

  // The cycle runs on blocking waits, so every wait of a cycle must end before the
  // next edge. The parameter check above keeps lbl_valid_ns last.
  always @(posedge clk) begin
    #(precharge_ns);
    evaluate = 1'b0;

    #(latch_ns - precharge_ns);
    {writing, reading, computing, pair_mode} = {we, re, ce, wb2};
    row = addr;
    row_data = d;

    // A 2-bit compute reads the even row of the pair on LBL and the odd row's qb
    // side on LBLB, so weight bit 1 is the complement of the stored odd row.
    #(lbl_valid_ns - latch_ns);
    if (writing) rows[row] = row_data;
    if (reading) q <= #(buffer_ns) rows[row];
    if (computing) begin
      compute_start_ns = $realtime;
      if (pair_mode) begin
        weight0 = rows[{row[3:1], 1'b0}];
        weight1 = ~rows[{row[3:1], 1'b1}];
      end else begin
        weight0 = rows[row];
        weight1 = '0;
      end
      evaluate = 1'b1;
    end
  end

  // words of every level of both trees, products at level 0
  logic [WIDTH-1:0] word[2][LEVELS+1][CHANNELS];
  logic [WIDTH:0] carry[2][LEVELS+1][CHANNELS];

  initial
    for (int t = 0; t < 2; t++)
      for (int l = 0; l <= LEVELS; l++)
        for (int c = 0; c < CHANNELS; c++) begin
          word[t][l][c] = '0;
          carry[t][l][c] = '0;
        end

  // multiply in the HFMCs, Out0 by weight bit 0 and Out1 by weight bit 1
  for (genvar c = 0; c < CHANNELS; c++) begin : multiply
    for (genvar b = 0; b < 2; b++) begin : product
      always @(evaluate, weight0[c], x[2*c+b])
        word[0][0][c][b] <= #(hfmc_ns) evaluate & weight0[c] & x[2*c+b];
      always @(evaluate, weight1[c], x[2*c+b])
        word[1][0][c][b] <= #(hfmc_ns) evaluate & weight1[c] & x[2*c+b];
      always @(posedge word[0][0][c][b]) energy_fj += hfmc_energy_fj;
      always @(posedge word[1][0][c][b]) energy_fj += hfmc_energy_fj;
    end
  end

  // add each product bit in its own tree of ripple adders, 14T and 28T levels in turn
  for (genvar t = 0; t < 2; t++) begin : tree
    for (genvar l = 1; l <= LEVELS; l++) begin : level
      localparam int CLASS = (l == 1) ? 0 : (l % 2 == 0) ? 1 : 2;
      for (genvar j = 0; j < (CHANNELS >> l); j++) begin : adder
        for (genvar k = 0; k <= l; k++) begin : bit_cell
          logic a, b, ci, sum, carry_out;
          assign a = word[t][l-1][2*j][k];
          assign b = word[t][l-1][2*j+1][k];
          assign ci = (k == 0) ? 1'b0 : carry[t][l][j][k];
          ovecim_full_adder full_adder (
              .a, .b, .ci,
              .sum_from_data_ns(arc_ns[CLASS][SUM_FROM_DATA]), .sum_from_carry_ns(arc_ns[CLASS][SUM_FROM_CARRY]),
              .sum_fall_from_carry_ns(arc_ns[CLASS][SUM_FALL_FROM_CARRY]),
              .carry_from_data_ns(arc_ns[CLASS][CARRY_FROM_DATA]), .carry_from_pair_ns(arc_ns[CLASS][CARRY_FROM_PAIR]),
              .carry_from_carry_ns(arc_ns[CLASS][CARRY_FROM_CARRY]), .sum(sum), .carry(carry_out));

          always @(sum) word[t][l][j][k] = sum;
          always @(carry_out)
            if (k == l) word[t][l][j][k+1] = carry_out;
            else carry[t][l][j][k+1] = carry_out;

          always @(posedge sum) energy_fj += tree_energy_fj;
          always @(posedge carry_out) energy_fj += tree_energy_fj;
        end
      end
    end
  end

  // add the trees as T0 + 2 T1 in a 28T ripple adder, T0 bit 0 passing by
  logic [WIDTH:0] total = '0;
  logic [WIDTH:0] final_carry = '0;
  for (genvar k = 0; k < WIDTH; k++) begin : final_adder
    logic a, b, ci, sum, carry_out;
    assign a = (k < WIDTH - 1) ? word[0][LEVELS][0][k+1] : 1'b0;
    assign b = word[1][LEVELS][0][k];
    assign ci = (k == 0) ? 1'b0 : final_carry[k];
    ovecim_full_adder full_adder (
        .a, .b, .ci,
        .sum_from_data_ns(arc_ns[FINAL][SUM_FROM_DATA]), .sum_from_carry_ns(arc_ns[FINAL][SUM_FROM_CARRY]),
        .sum_fall_from_carry_ns(arc_ns[FINAL][SUM_FALL_FROM_CARRY]),
        .carry_from_data_ns(arc_ns[FINAL][CARRY_FROM_DATA]), .carry_from_pair_ns(arc_ns[FINAL][CARRY_FROM_PAIR]),
        .carry_from_carry_ns(arc_ns[FINAL][CARRY_FROM_CARRY]), .sum(sum), .carry(carry_out));

    always @(sum) total[k] = sum;
    always @(carry_out)
      if (k == WIDTH - 1) total[k+1] = carry_out;
      else final_carry[k+1] = carry_out;

    always @(posedge sum) energy_fj += final_energy_fj;
    always @(posedge carry_out) energy_fj += final_energy_fj;
  end

  // buffer T0 bit 0 and the final sums onto macv
  initial macv = '0;
  always @(word[0][LEVELS][0][0]) macv[0] <= #(buffer_ns) word[0][LEVELS][0][0];
  for (genvar k = 1; k < BITS; k++) begin : buffer
    always @(total[k-1]) macv[k] <= #(buffer_ns) total[k-1];
  end
  for (genvar k = 0; k < BITS; k++) begin : buffer_energy
    always @(posedge macv[k]) energy_fj += buffer_energy_fj;
  end

endmodule

// One full adder bit of the model, timed by the arcs of its cell
module ovecim_full_adder (
    input logic a, b, ci,
    input real sum_from_data_ns, sum_from_carry_ns, sum_fall_from_carry_ns,
    input real carry_from_data_ns, carry_from_pair_ns, carry_from_carry_ns,
    output logic sum, carry
);

  logic a_seen = 1'b0, b_seen = 1'b0, ci_seen = 1'b0;
  logic a_before = 1'b0, b_before = 1'b0, ci_before = 1'b0;
  logic data_moved, pair_moved, carry_moved;
  logic sum_next = 1'b0, carry_next = 1'b0;
  real sum_ns, carry_ns;
  longint now_ps, step_ps = -1;
  longint sum_due = 0, carry_due = 0, sum_floor = 0, carry_floor = 0;
  int generation = 0, sum_arrival = 0, carry_arrival = 0;

  initial {sum, carry} = 2'b00;

  // An output takes the arc of the input that moved, and the slower arc when data
  // and carry move together. Both data inputs moving at once leave the 14T cell's
  // XOR node still, so that carry takes its own faster pair arc. A sum that the
  // carry pulls low takes the falling arc.
  function automatic real arc(input logic data, input logic carry_in, input real data_ns, input real carry_in_ns);
    if (data && carry_in) return (data_ns > carry_in_ns) ? data_ns : carry_in_ns;
    return data ? data_ns : carry_in_ns;
  endfunction

  function automatic longint latest(input longint first, input longint second);
    return (first > second) ? first : second;
  endfunction

  // Times are kept in whole ps, the precision at which Icarus schedules the delays.
  function automatic longint picoseconds(input real ns);
    return longint'($rtoi(ns * 1000.0 + 0.5));
  endfunction

  // Compare the inputs with their values before this time step, so that two
  // products landing in separate delta cycles still count as a pair.
  always @(a, b, ci) begin
    now_ps = picoseconds($realtime);
    if (now_ps != step_ps) begin
      step_ps = now_ps;

      // Land a value due at this very time before the step replaces it, so that
      // the result does not hang on the simulator's event order.
      if (sum_due == now_ps) sum = sum_next;
      if (carry_due == now_ps) carry = carry_next;
      sum_floor = sum_due;
      carry_floor = carry_due;
      {a_before, b_before, ci_before} = {a_seen, b_seen, ci_seen};
    end
    {a_seen, b_seen, ci_seen} = {a, b, ci};
    data_moved = (a !== a_before) || (b !== b_before);
    pair_moved = (a !== a_before) && (b !== b_before);
    carry_moved = ci !== ci_before;
    sum_next = a ^ b ^ ci;
    carry_next = (a & b) | (ci & (a ^ b));
    if (data_moved || carry_moved) begin
      sum_ns = arc(data_moved, carry_moved, sum_from_data_ns,
                   sum_next ? sum_from_carry_ns : sum_fall_from_carry_ns);
      carry_ns = arc(data_moved, carry_moved, pair_moved ? carry_from_pair_ns : carry_from_data_ns,
                     carry_from_carry_ns);
    end else begin
      sum_ns = 0.0;
      carry_ns = 0.0;
    end

    // A new value lands no earlier than the one still in flight and replaces it,
    // because the slower arc must still settle inside the cell.
    sum_due = latest(now_ps + picoseconds(sum_ns), sum_floor);
    carry_due = latest(now_ps + picoseconds(carry_ns), carry_floor);
    generation++;
    sum_arrival <= #((sum_due - now_ps) / 1000.0) 2 * generation + sum_next;
    carry_arrival <= #((carry_due - now_ps) / 1000.0) 2 * generation + carry_next;
  end

  always @(sum_arrival)
    if (sum_arrival / 2 == generation) sum = sum_arrival % 2;

  always @(carry_arrival)
    if (carry_arrival / 2 == generation) carry = carry_arrival % 2;

endmodule
