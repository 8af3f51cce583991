// Relock of gieva_search when a second packet follows the first without power-down

`timescale 1ns / 1ps

module search_relock_tb;

  localparam real FIRST_US  = 16000.0;
  localparam real LOCK_MAX  = 16000.0;
  localparam real B_FIRST   = -102.0;
  localparam real B_LAST    = -2.0;
  localparam real B_STEP    = 0.5;

  logic       clk = 1'b0;
  logic       pd;
  logic [5:1] cmp;
  logic [4:1] s;
  logic [2:0] t;
  logic [1:0] r;
  logic       pkrst;
  logic       fast;
  logic       lock;
  logic       wide;

  real    pin;
  real    front;
  real    level;
  real    changed;
  real    relock;
  real    worst_time = 0.0;
  integer k;
  integer runs = 0;
  integer failed = 0;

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

  // ideal channel behind a front end that compresses at 1.2 Vpp (+9.54 dB)
  always @* begin
    k     = 7 * (s[4] + s[3] + s[2] + s[1]) + t;
    front = pin + 16.0 * r - 2.0 + 4.0;
    if (front > 9.54) front = 9.54;
    level = front + 2.0 * k;
    cmp   = {level > 6.0, level > (wide ? 1.45 : 1.25), level > (wide ? -1.45 : -1.25), level > -6.0,
             level > -14.0};
  end

  // code moves in the last 8 us of the second packet, and whether lock fell at all
  integer late_moves;
  logic   dropped;
  always @({s, t, r})
    if (changed > 0.0 && $realtime - changed > LOCK_MAX + 4000.0) late_moves = late_moves + 1;
  always @(negedge lock)
    if (changed > 0.0) dropped = 1'b1;

  task automatic relock_case(input real pin_a, input real pin_b);
    pd = 1'b1;
    changed = -1.0;
    pin = pin_a;
    #500 pd = 1'b0;
    #(FIRST_US);
    pin = pin_b;
    changed = $realtime;
    relock = -1.0;
    late_moves = 0;
    dropped = 1'b0;
    fork
      begin
        @(negedge lock);
        @(posedge lock) relock = $realtime - changed;
      end
      #(LOCK_MAX + 4000.0);
    join_any
    disable fork;
    #(LOCK_MAX + 12000.0 - ($realtime - changed));
    runs = runs + 1;
    // a second packet inside the hold band keeps the first lock
    if (!dropped && lock) relock = 0.0;
    if (relock < 0.0 || relock > LOCK_MAX || !lock || level > 1.25 || level < -1.25 || late_moves != 0) begin
      failed = failed + 1;
      $display("%0.2f then %0.2f dBm: relock %0.0f ns, level %0.2f dB, k %0d, r %0d, late moves %0d",
               pin_a, pin_b, relock, level, k, r, late_moves);
    end
    if (relock > worst_time) worst_time = relock;
  endtask

  real first_packets [3] = '{-2.0, -30.0, -60.0};
  real pin_b;

  initial begin
    // -2 dBm leaves k = 0 and R = 0, the others R = 2 with a middle code
    foreach (first_packets[i]) begin
      pin_b = B_FIRST;
      while (pin_b <= B_LAST) begin
        relock_case(first_packets[i], pin_b);
        pin_b = pin_b + B_STEP;
      end
    end
    $display("worst_relock_us = %0.3f", worst_time / 1000.0);
    $display("search_relock: %0d passed, %0d failed", runs - failed, failed);
    if (failed != 0) $fatal(1, "search_relock failed");
    $finish;
  end

endmodule
