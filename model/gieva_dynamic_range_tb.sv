// Receiver dynamic-range sweep: the RF front end at R = 2, 1 and 0, gieva_model and the search
// logic, one line a level in dynamic_range.txt: input dBm, code, R, lock, locked level against
// 400 mVpp (dB) and the time from enable to the last rise of LOCK (us)

`timescale 1ns / 1ps

module gieva_dynamic_range_tb #(
  parameter real PIN_FIRST = -105.0,
  parameter real PIN_LAST  = 5.0,
  parameter real PIN_STEP  = 0.25
);

  localparam real RUN_NS     = 24000.0;
  localparam real TARGET_VPP = 0.4;

  real  inp, inn, outp, outn;
  real  vref = 0.7, vdd = 1.2, vss = 0.0;
  logic clk = 1'b0, pd = 1'b1;
  logic [5:1] cmp;
  logic [4:1] s;
  logic [2:0] t;
  logic [1:0] r;
  logic pkrst, fast, lock;

  gieva_model `ifdef GIEVA_MODEL_PARAMETERS #(`GIEVA_MODEL_PARAMETERS) `endif channel (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vref(vref),
    .pd(pd), .fast(fast), .pkrst(pkrst),
    .s1(s[1]), .s2(s[2]), .s3(s[3]), .s4(s[4]), .t0(t[0]), .t1(t[1]), .t2(t[2]), .wide(wide),
    .cmp1(cmp[1]), .cmp2(cmp[2]), .cmp3(cmp[3]), .cmp4(cmp[4]), .cmp5(cmp[5]),
    .vdd(vdd), .vss(vss)
  );

  gieva_search search (
    .clk(clk), .pd(pd), .cmp(cmp), .s(s), .t(t), .r(r), .pkrst(pkrst), .fast(fast), .lock(lock)
  );

  always #31.25 clk = ~clk;

  // RF front end
  real pin = PIN_FIRST;
  gieva_rf_front_end front_end (.pin_dbm(pin), .r(r), .inp(inp), .inn(inn));

  // last rise of LOCK after enable
  real enabled, locked_at;
  always @(posedge lock) if (!pd) locked_at = $realtime;

  // output swing over the last 2 us
  real swing_max, swing_min, value;
  integer file, code;
  initial begin
    file = $fopen("dynamic_range.txt", "w");
    while (pin <= PIN_LAST + 1e-9) begin
      pd = 1'b1;
      #500;
      pd = 1'b0;
      enabled = $realtime;
      locked_at = enabled;
      #(RUN_NS - 2000.0);
      swing_max = -10.0;
      swing_min = 10.0;
      repeat (2000) begin
        #1;
        value = outp - outn;
        if (value > swing_max) swing_max = value;
        if (value < swing_min) swing_min = value;
      end
      code = 7 * (s[4] + s[3] + s[2] + s[1]) + t;
      $fdisplay(file, "%.2f %0d %0d %0d %.3f %.3f", pin, code, r, lock,
                20.0 * $log10((swing_max - swing_min) / TARGET_VPP), (locked_at - enabled) / 1000.0);
      pin = pin + PIN_STEP;
    end
    $fclose(file);
    $finish;
  end

endmodule
