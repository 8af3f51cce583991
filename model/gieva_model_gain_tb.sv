// Gain of gieva_model at 2 MHz for every setting of n and T, one line "n t gain_db" each in
// model_gain.txt

`timescale 1ns / 1ps

module gieva_model_gain_tb;

  localparam real PI        = 3.141592653589793;
  localparam real FREQUENCY = 2.0e6;
  localparam real AMPLITUDE = 1.0e-6;

  real  inp = 0.6, inn = 0.6, outp, outn;
  real  vref = 0.7, vdd = 1.2, vss = 0.0;
  logic pd = 1'b1, fast = 1'b0, pkrst = 1'b1;
  logic s1, s2, s3, s4, t0, t1, t2;
  logic cmp1, cmp2, cmp3, cmp4, cmp5;

  gieva_model `ifdef GIEVA_MODEL_PARAMETERS #(`GIEVA_MODEL_PARAMETERS) `endif dut (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vref(vref),
    .pd(pd), .fast(fast), .pkrst(pkrst),
    .s1(s1), .s2(s2), .s3(s3), .s4(s4), .t0(t0), .t1(t1), .t2(t2), .wide(1'b0),
    .cmp1(cmp1), .cmp2(cmp2), .cmp3(cmp3), .cmp4(cmp4), .cmp5(cmp5),
    .vdd(vdd), .vss(vss)
  );

  // tone from its peak when FAST falls, as in the thd bench
  real start = 0.0;
  logic tone_on = 1'b0;
  always #1 begin
    inp = 0.6 + (tone_on ? AMPLITUDE / 2.0 * $cos(2.0 * PI * FREQUENCY * ($realtime - start) * 1.0e-9) : 0.0);
    inn = 1.2 - inp;
  end

  // fundamental over two periods by correlation
  real re, im, value;
  integer n, t, i, file;
  initial begin
    file = $fopen("model_gain.txt", "w");
    #10 pd = 1'b0;
    for (n = 0; n <= 4; n = n + 1) begin
      for (t = 0; t <= 7; t = t + 1) begin
        {s4, s3, s2, s1} = (4'b1111 << (4 - n)) & 4'b1111;
        {t2, t1, t0} = t[2:0];
        fast = 1'b1;
        tone_on = 1'b0;
        #300;
        start = $realtime;
        tone_on = 1'b1;
        fast = 1'b0;
        #1500;
        re = 0.0;
        im = 0.0;
        for (i = 0; i < 1000; i = i + 1) begin
          #1;
          value = outp - outn;
          re = re + value * $cos(2.0 * PI * FREQUENCY * ($realtime - start) * 1.0e-9);
          im = im + value * $sin(2.0 * PI * FREQUENCY * ($realtime - start) * 1.0e-9);
        end
        $fdisplay(file, "%0d %0d %.4f", n, t, 20.0 * $log10(2.0 * $sqrt(re * re + im * im) / 1000.0 / AMPLITUDE));
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
