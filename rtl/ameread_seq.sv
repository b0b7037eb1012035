module ameread_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rd,
  input  logic [3:0] row,
  input  logic       col,
  input  logic       mode,
  output logic       a,
  output logic       b,
  output logic       c,
  output logic [3:0] pa,
  output logic [3:0] pb,
  output logic       cs,
  output logic       ms
);

  localparam int FAST_STAGES = 6;
  localparam int SLOW_STAGES = 4;
  localparam int SETTLE_STAGES = 2;
  localparam int HOLD_STAGES = 4;

  logic [1:0] ready;
  logic read_q;
  logic read_rst_n;
  logic mode_same;
  logic changed;
  logic clk_n;
  logic req;
  logic req_d;
  logic ms_n;
  logic clk_settled_n;
  logic load_clk;
  logic rd_hold;
  logic hold_rst_n;
  logic [3:0] row_q;
  logic col_q;
  logic mode_q;

  // read request
  // A read starts only at a rising edge that follows two falling edges with rd
  // high. The trip reference's pbias settles from below on a few nA at the
  // cold corners, so it gets about two clock periods after rd rises, and as
  // long after a mode change. The edge that takes a new mode drops its read
  // and restarts the count, so the first read in the new mode starts two
  // rising edges later.
  assign read_rst_n = rst_n & rd;
  assign mode_same  = (mode == mode_q);

  always_ff @(negedge clk or negedge read_rst_n)
    if (!read_rst_n) ready <= '0;
    else             ready <= {ready[0] & !changed, 1'b1};

  always_ff @(posedge clk or negedge read_rst_n)
    if (!read_rst_n) read_q <= 1'b0;
    else             read_q <= ready[1] & mode_same;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) changed <= 1'b0;
    else        changed <= !mode_same;

  // address capture
  // The mode pin is taken at every edge, so that ms follows it in standby while
  // the clock runs.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) mode_q <= 1'b0;
    else        mode_q <= mode;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      row_q  <= '0;
      col_q  <= 1'b0;
    end else if (rd) begin
      row_q  <= row;
      col_q  <= col;
    end

  // phase generation
  // read_q rises on the same clock edge that lowers clk_n. It is slower by the
  // flop's clock-to-output delay, so req cannot glitch high at the first read.
  (* keep *) sg13g2_inv_1  clk_inv  (.Y(clk_n), .A(clk));
  (* keep *) sg13g2_and2_1 req_gate (.X(req), .A(read_q), .B(clk_n));

  logic [FAST_STAGES:0] fast_line;
  logic [SLOW_STAGES:0] slow_line;

  assign fast_line[0] = req;

  // the slow line runs only in low-power mode, to spare its edges in fast mode
  // Four stages widen the low-power gaps by about 1.3 ns. Each stage ripples at
  // every clock edge, so the line is kept short.
  (* keep *) sg13g2_inv_1  ms_inv    (.Y(ms_n), .A(ms));
  (* keep *) sg13g2_and2_1 slow_gate (.X(slow_line[0]), .A(fast_line[FAST_STAGES]), .B(ms_n));

  for (genvar i = 0; i < FAST_STAGES; i++) begin : g_fast
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(fast_line[i+1]), .A(fast_line[i]));
  end

  for (genvar i = 0; i < SLOW_STAGES; i++) begin : g_slow
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(slow_line[i+1]), .A(slow_line[i]));
  end

  (* keep *) sg13g2_mux2_1 req_mux (
    .X(req_d), .A0(slow_line[SLOW_STAGES]), .A1(fast_line[FAST_STAGES]), .S(ms)
  );

  (* keep *) sg13g2_nand2_2 a_gate (.Y(a), .A(req), .B(req_d));
  (* keep *) sg13g2_nor2_2  b_gate (.Y(b), .A(req), .B(req_d));
  (* keep *) sg13g2_nor2_2  c_gate (.Y(c), .A(req), .B(req_d));

  // output register clock
  // The outputs load once both lines have drained after A rises, so a change of
  // ms cannot pass a stale level through req_mux. The short settle line holds
  // the load back past the capture flops when no read preceded this edge.
  logic [SETTLE_STAGES:0] settle_line;

  assign settle_line[0] = clk;

  for (genvar i = 0; i < SETTLE_STAGES; i++) begin : g_settle
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(settle_line[i+1]), .A(settle_line[i]));
  end

  (* keep *) sg13g2_inv_1  settle_inv (.Y(clk_settled_n), .A(settle_line[SETTLE_STAGES]));
  (* keep *) sg13g2_nor3_1 load_gate  (
    .Y(load_clk), .A(clk_settled_n), .B(fast_line[FAST_STAGES]), .C(slow_line[SLOW_STAGES])
  );

  // rd fall clears pa and pb only after A has risen
  logic [HOLD_STAGES:0] hold_line;

  assign hold_line[0] = rd;

  for (genvar i = 0; i < HOLD_STAGES; i++) begin : g_hold
    (* keep *) sg13g2_dlygate4sd3_1 stage (.X(hold_line[i+1]), .A(hold_line[i]));
  end

  assign rd_hold    = rd | hold_line[HOLD_STAGES];
  assign hold_rst_n = rst_n & rd_hold;

  // predecode and outputs
  always_ff @(posedge load_clk or negedge hold_rst_n)
    if (!hold_rst_n) begin
      pa <= '0;
      pb <= '0;
    end else begin
      pa <= {4{read_q}} & (4'b0001 << row_q[1:0]);
      pb <= {4{read_q}} & (4'b0001 << row_q[3:2]);
    end

  always_ff @(posedge load_clk or negedge rst_n)
    if (!rst_n) begin
      cs <= 1'b0;
      ms <= 1'b0;
    end else begin
      cs <= col_q;
      ms <= mode_q;
    end

endmodule
