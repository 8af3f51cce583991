// Lock time of gieva_search over the input range, around an ideal channel

`timescale 1ns / 1ps

module search_sweep_tb;

  localparam real PIN_FIRST = -105.0;
  localparam real PIN_LAST  = -1.0;
  localparam real PIN_STEP  = 0.25;
  localparam real LOCK_MAX  = 16000.0;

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
  real    level;
  real    released;
  real    lock_time;
  real    worst_time = 0.0;
  real    worst_pin  = 0.0;
  integer k;
  integer runs   = 0;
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

  // ideal channel: level against the target in dB
  always @* begin
    k     = 7 * (s[4] + s[3] + s[2] + s[1]) + t;
    level = pin + 2.0 * k + 16.0 * r - 2.0 + 4.0;
    cmp   = {level > 6.0, level > (wide ? 1.45 : 1.25), level > (wide ? -1.45 : -1.25), level > -6.0,
             level > -14.0};
  end

  initial begin
    pd  = 1'b1;
    pin = PIN_FIRST;
    while (pin <= PIN_LAST) begin
      pd = 1'b1;
      #500 pd = 1'b0;
      released = $realtime;
      lock_time = -1.0;
      fork
        begin
          @(posedge lock) lock_time = $realtime - released;
        end
        #(LOCK_MAX + 4000.0);
      join_any
      disable fork;
      #4000;
      runs = runs + 1;
      if (lock_time < 0.0 || lock_time > LOCK_MAX || !lock || level > 1.25 || level < -1.25) begin
        failed = failed + 1;
        $display("pin %0.2f dBm: lock %0.0f ns, level %0.2f dB, k %0d, r %0d",
                 pin, lock_time, level, k, r);
      end
      if (lock_time > worst_time) begin
        worst_time = lock_time;
        worst_pin  = pin;
      end
      pin = pin + PIN_STEP;
    end
    $display("worst_lock_us = %0.3f", worst_time / 1000.0);
    $display("worst_pin_dbm = %0.2f", worst_pin);
    $display("search_sweep: %0d passed, %0d failed", runs - failed, failed);
    if (failed != 0) $fatal(1, "search_sweep failed");
    $finish;
  end

endmodule
