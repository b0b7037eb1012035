`timescale 1ns / 1ps

// Timed stand-ins for the kit cells placed in the RTL. The kit's own models
// have zero delay, which would hide the phase gaps.
module sg13g2_inv_1 (output Y, input A);
  assign #0.05 Y = !A;
endmodule

module sg13g2_and2_1 (output X, input A, B);
  assign #0.1 X = A & B;
endmodule

module sg13g2_dlygate4sd3_1 (output X, input A);
  assign #0.35 X = A;
endmodule

module sg13g2_mux2_1 (output X, input A0, A1, S);
  assign #0.1 X = S ? A1 : A0;
endmodule

module sg13g2_nand2_2 (output Y, input A, B);
  assign #0.08 Y = !(A & B);
endmodule

module sg13g2_nor2_2 (output Y, input A, B);
  assign #0.08 Y = !(A | B);
endmodule

module sg13g2_nor3_1 (output Y, input A, B, C);
  assign #0.1 Y = !(A | B | C);
endmodule

module seq_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic rd;
  logic [3:0] row = '0;
  logic col = 1'b0;
  logic mode = 1'b1;
  logic a, b, c, cs, ms;
  logic [3:0] pa, pb;

  realtime half = 36.875;
  realtime fall_bc = 0;
  realtime rise_a = 0;
  realtime gap_fall = 0;
  realtime gap_rise = 0;
  realtime rise_rd = 0;
  realtime change_ms = 0;
  int errors = 0;

  ameread_seq dut (.*);

  always #(half) clk = !clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("%.2f ns: FAIL %s", $realtime, what);
    end
  endtask

  // phase order
  always @(negedge b) fall_bc = $realtime;

  always @(negedge a) begin
    gap_fall = $realtime - fall_bc;
    check(!b && !c && gap_fall >= 1.0, "B and C low 1 ns before A falls");
  end

  always @(posedge a) rise_a = $realtime;

  // settling time of the trip reference
  always @(posedge rd) rise_rd = $realtime;
  always @(ms) change_ms = $realtime;

  always @(negedge b) begin
    check($realtime - rise_rd >= 3.8 * half, "B falls two periods after RD rises");
    check($realtime - change_ms >= 3.8 * half, "B falls two periods after MS changes");
  end

  always @(posedge b) begin
    gap_rise = $realtime - rise_a;
    check(a && gap_rise >= 1.0, "A high 1 ns before B rises");
  end

  always @(pa, pb, cs, ms)
    if (rst_n) check(a && $realtime - rise_a >= 0.5, "outputs change only while A is high");

  // one read, address applied while A is high
  // a mode change drops the read of its edge and waits two more edges
  task automatic read(input logic [3:0] address, input logic column, input logic fast);
    @(posedge clk);
    #5 row = address;
    col = column;
    mode = fast;
    @(posedge clk);
    if (ms != fast) begin
      #(half) check(a && b && c, "no read at the edge that changes MS");
      repeat (2) @(posedge clk);
    end
    #5 row = ~address;
    col = !column;
    @(negedge a);
    check(pa == 4'b0001 << address[1:0] && pb == 4'b0001 << address[3:2],
          $sformatf("row %0d predecode", address));
    check(cs == column && ms == fast, "column and mode");
  endtask

  initial begin
    #1 rst_n = 1'b0;
    rd = 1'b0;
    #20;
    check(a && b && c && pa == '0 && pb == '0 && !ms, "reset state");
    rst_n = 1'b1;

    // rd rises just after a clock edge, so no read starts there
    @(posedge clk);
    #1 rd = 1'b1;
    #20 check(pa == '0 && pb == '0, "no predecode before a read starts");

    for (int i = 0; i < 8; i++) read(4'(i * 5 + 3), i[0], 1'b1);
    $display("fast: B/C fall to A fall %.2f ns, A rise to B/C rise %.2f ns",
             gap_fall, gap_rise);

    half = 147.5;
    read(4'd9, 1'b1, 1'b0);
    for (int i = 0; i < 3; i++) read(4'(i * 7 + 2), i[0], 1'b0);
    $display("low power: B/C fall to A fall %.2f ns, A rise to B/C rise %.2f ns",
             gap_fall, gap_rise);

    // rd falls while sensing
    #40 rd = 1'b0;
    #0.3 check(a, "A rises at once when RD falls");
    #20 check(b && c && pa == '0 && pb == '0, "idle after RD falls");
    repeat (2) @(posedge clk);
    check(a && b && c && pa == '0 && pb == '0, "idle without RD");

    // rd rises less than half a period before a rising edge
    @(negedge clk);
    #1 rd = 1'b1;
    @(posedge clk);
    #(half + 5) check(a && b && c, "no read before rd has been high at a falling edge");
    @(posedge clk);
    #(half + 5) check(a && b && c, "no read before rd has been high at two falling edges");
    @(posedge clk);
    #(half + 10) check(!a && !b && !c, "read at the next rising edge");
    rd = 1'b0;
    #20 check(a && b && c, "idle after RD falls");

    rst_n = 1'b0;
    #1 check(a && pa == '0 && !cs && !ms, "reset");

    if (errors == 0) $display("PASS");
    else $fatal(1, "%0d errors", errors);
    $finish;
  end

endmodule
