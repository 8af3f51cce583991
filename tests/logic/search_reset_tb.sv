// Reset and sanity test of gieva_search in Icarus

`timescale 1ns / 1ps

module search_reset_tb;

  logic       clk = 1'b0;
  logic       pd;
  logic [5:1] cmp = 5'b00000;
  logic [4:1] s;
  logic [2:0] t;
  logic [1:0] r;
  logic       pkrst;
  logic       fast;
  logic       lock;
  logic       wide;
  logic       unknown;

  integer seed      = 7;
  integer unknowns  = 0;
  integer illegal   = 0;
  integer failed    = 0;
  integer pulses    = 0;
  integer level;

  gieva_search dut (
    .clk   (clk),
    .pd    (pd),
    .cmp   (cmp),
    .s     (s),
    .t     (t),
    .r     (r),
    .pkrst (pkrst),
    .fast  (fast),
    .lock  (lock),
    .wide  (wide)
  );

  always #31.25 clk = ~clk;

  // Icarus 13 misreads $isunknown of a concatenation of these nets, so reduce them instead.
  assign unknown = (^{s, t, r, pkrst, fast, lock, wide}) === 1'bx;

  // outputs on every falling edge out of PD
  always @(negedge clk)
    if (!pd) begin
      if (unknown) unknowns = unknowns + 1;
      if (r == 2'd3) illegal = illegal + 1;
      if (s != 4'b0000 && s != 4'b1000 && s != 4'b1100 && s != 4'b1110 && s != 4'b1111)
        illegal = illegal + 1;
      if (t == 3'd7 && s != 4'b1111) illegal = illegal + 1;
    end

  always @(posedge pkrst) pulses = pulses + 1;

  task automatic check(input logic ok, input [8*40-1:0] what);
    if (!ok) begin
      failed = failed + 1;
      $display("check failed: %0s at %0t", what, $realtime);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // PD asserts the reset on its own, without a clock edge
    pd = 1'b1;
    #5;
    check(!unknown, "known outputs in PD");
    check(s == 4'b1111 && t == 3'd7 && r == 2'd2, "maximum gain in PD");
    check(fast && !pkrst && !lock && !wide, "fast high in PD");

    // hold band from release: lock after start-up and two windows
    cmp = 5'b00111;
    #1000 pd = 1'b0;
    repeat (2 + 24 + 2 * 16 + 1) @(posedge clk);
    #1;
    check(lock, "lock in the hold band");
    check(s == 4'b1111 && t == 3'd7 && r == 2'd2, "code held");
    check(pulses == 2, "one pkrst pulse a window");

    // overload at maximum gain takes one coarse step through T, without waiting for the
    // window's end
    cmp = 5'b11111;
    repeat (12) @(posedge clk);
    #1;
    check(s == 4'b1111 && t == 3'd0 && r == 2'd2 && !lock, "early overload move");

    // comparators change at random times; outputs must stay known and legal
    repeat (3000) begin
      #(($random(seed) & 32'h3ff) + 1);
      level = ($random(seed) & 32'h7fffffff) % 6;
      cmp   = 5'b11111 >> (5 - level);
      if (($random(seed) & 32'hff) == 0) begin
        pd = 1'b1;
        #200 pd = 1'b0;
      end
    end

    $display("unknowns = %0d", unknowns);
    $display("illegal = %0d", illegal);
    if (unknowns != 0 || illegal != 0) failed = failed + 1;
    $display("search_reset: %0d passed, %0d failed", failed == 0 ? 1 : 0, failed == 0 ? 0 : 1);
    if (failed != 0) $fatal(1, "search_reset failed");
    $finish;
  end

endmodule
