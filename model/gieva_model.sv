// Real-number model of the gieva channel for the chip's simulations. Four coarse stages and the
// fine stage are each a coupling high-pass, a gain, a low-pass and a soft limit; FAST re-zeroes
// every coupling network to its input; the detector tracks each side's peak through its
// own coupling network and charges its hold toward the crest, and the comparators trip on the
// mean of the two holds against the ladder's taps, whose hold taps WIDE moves outward.
// The model steps every DT_NS. Its figures come from block runs at one corner (scripts/model.tcl);
// the defaults are those of tt.

`timescale 1ns / 1ps

module gieva_model #(
  parameter real DT_NS          = 1.0,

  // coarse stage: gain with S low and S high, band edges, differential limit
  parameter real COARSE_LOW_DB  = 0.118,
  parameter real COARSE_HIGH_DB = 13.928,
  parameter real COARSE_FL_HZ   = 7.474e4,
  parameter real COARSE_FH_HZ   = 3.404e7,
  parameter real COARSE_SAT_V   = 0.89,

  // fine stage: gain at each T, band edges, differential limit, output common mode
  parameter real FINE0_DB       = -0.372,
  parameter real FINE1_DB       = 1.634,
  parameter real FINE2_DB       = 3.639,
  parameter real FINE3_DB       = 5.645,
  parameter real FINE4_DB       = 7.653,
  parameter real FINE5_DB       = 9.661,
  parameter real FINE6_DB       = 11.671,
  parameter real FINE7_DB       = 13.684,
  parameter real FINE_FL_HZ     = 7.034e4,
  parameter real FINE0_FH_HZ    = 5.698e7,
  parameter real FINE1_FH_HZ    = 5.021e7,
  parameter real FINE2_FH_HZ    = 4.361e7,
  parameter real FINE3_FH_HZ    = 3.628e7,
  parameter real FINE4_FH_HZ    = 3.024e7,
  parameter real FINE5_FH_HZ    = 2.404e7,
  parameter real FINE6_FH_HZ    = 1.915e7,
  parameter real FINE7_FH_HZ    = 1.509e7,
  parameter real FINE_SAT_V     = 1.116,
  parameter real OUT_CM_V       = 0.7136,

  // detector: coupling corner, reading of a side's peak, attack and droop, reset level VM
  parameter real PEAK_FL_HZ     = 1.402e5,
  parameter real PEAK_GAIN      = 1.011,
  parameter real PEAK_OFFSET_V  = 0.002449,
  parameter real PEAK_ATTACK_NS = 85.65,
  parameter real PEAK_DROOP_US  = 289.3,
  parameter real VM_V           = 0.2505,

  // comparator taps above VM at VREF_V; the ladder scales them with VREF
  parameter real VREF_V         = 0.7,
  parameter real TAP1_V         = 0.01466,
  parameter real TAP2_V         = 0.04307,
  parameter real TAP3_V         = 0.07736,
  parameter real TAP4_V         = 0.1046,
  parameter real TAP5_V         = 0.1836,

  // hold taps while WIDE is high, 0.2 dB outside the band
  parameter real TAP3_WIDE_V    = 0.07560,
  parameter real TAP4_WIDE_V    = 0.1070
) (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  real  vref,
  input  logic pd,
  input  logic fast,
  input  logic pkrst,
  input  logic s1,
  input  logic s2,
  input  logic s3,
  input  logic s4,
  input  logic t0,
  input  logic t1,
  input  logic t2,
  input  logic wide,
  output logic cmp1,
  output logic cmp2,
  output logic cmp3,
  output logic cmp4,
  output logic cmp5,
  input  real  vdd,
  input  real  vss
);

  localparam real PI = 3.141592653589793;

  function automatic real from_db(input real db);
    return 10.0 ** (db / 20.0);
  endfunction

  // one-pole steps for DT_NS
  function automatic real highpass_step(input real corner_hz);
    return 2.0 * PI * corner_hz * DT_NS * 1.0e-9;
  endfunction

  function automatic real lowpass_step(input real corner_hz);
    return 1.0 - $exp(-2.0 * PI * corner_hz * DT_NS * 1.0e-9);
  endfunction

  function automatic real limit(input real value, input real saturation);
    real x;
    x = value / saturation;
    // tanh from exp, which every simulator has
    if (x > 20.0) return saturation;
    if (x < -20.0) return -saturation;
    return saturation * ($exp(2.0 * x) - 1.0) / ($exp(2.0 * x) + 1.0);
  endfunction

  real fine_gain [0:7];
  real fine_step [0:7];
  initial begin
    fine_step[0] = lowpass_step(FINE0_FH_HZ);
    fine_step[1] = lowpass_step(FINE1_FH_HZ);
    fine_step[2] = lowpass_step(FINE2_FH_HZ);
    fine_step[3] = lowpass_step(FINE3_FH_HZ);
    fine_step[4] = lowpass_step(FINE4_FH_HZ);
    fine_step[5] = lowpass_step(FINE5_FH_HZ);
    fine_step[6] = lowpass_step(FINE6_FH_HZ);
    fine_step[7] = lowpass_step(FINE7_FH_HZ);
    fine_gain[0] = from_db(FINE0_DB);
    fine_gain[1] = from_db(FINE1_DB);
    fine_gain[2] = from_db(FINE2_DB);
    fine_gain[3] = from_db(FINE3_DB);
    fine_gain[4] = from_db(FINE4_DB);
    fine_gain[5] = from_db(FINE5_DB);
    fine_gain[6] = from_db(FINE6_DB);
    fine_gain[7] = from_db(FINE7_DB);
  end

  // stage states: coupling capacitor voltage, low-pass output
  real coupling [0:4];
  real stage_out [0:4];
  real peak_coupling_p, peak_coupling_n;
  real peak_p, peak_n;
  real crest_p, crest_n;
  real out_diff = 0.0;
  real x, y;
  integer i;
  logic [3:0] s_word;
  logic [2:0] t_word;
  logic       powered;

  // every state at rest, at time 0 and in power-down
  task automatic clear_states;
    for (i = 0; i <= 4; i = i + 1) begin
      coupling[i]  = 0.0;
      stage_out[i] = 0.0;
    end
    peak_coupling_p = 0.0;
    peak_coupling_n = 0.0;
    peak_p = 0.0;
    peak_n = 0.0;
    crest_p = 0.0;
    crest_n = 0.0;
  endtask

  initial clear_states();

  assign s_word  = {s4, s3, s2, s1};
  assign t_word  = {t2, t1, t0};
  assign powered = (pd === 1'b0) && (vdd - vss > 0.9);

  always #(DT_NS) begin
    if (!powered) begin
      clear_states();
    end else begin
      // input
      x = inp - inn;

      // coarse stages
      for (i = 0; i <= 3; i = i + 1) begin
        if (fast === 1'b1) begin
          coupling[i] = x;
          y = 0.0;
        end else begin
          y = x - coupling[i];
          coupling[i] = coupling[i] + highpass_step(COARSE_FL_HZ) * y;
        end
        y = y * from_db(s_word[i] ? COARSE_HIGH_DB : COARSE_LOW_DB);
        stage_out[i] = stage_out[i] + lowpass_step(COARSE_FH_HZ) * (y - stage_out[i]);
        x = limit(stage_out[i], COARSE_SAT_V);
      end

      // fine stage
      if (fast === 1'b1) begin
        coupling[4] = x;
        y = 0.0;
      end else begin
        y = x - coupling[4];
        coupling[4] = coupling[4] + highpass_step(FINE_FL_HZ) * y;
      end
      y = y * fine_gain[t_word];
      stage_out[4] = stage_out[4] + fine_step[t_word] * (y - stage_out[4]);
      out_diff = limit(stage_out[4], FINE_SAT_V);

      // detector: each side through its coupling network, held at VM by FAST
      if (fast === 1'b1) begin
        peak_coupling_p = out_diff / 2.0;
        peak_coupling_n = -out_diff / 2.0;
      end
      y = out_diff / 2.0 - peak_coupling_p;
      peak_coupling_p = peak_coupling_p + highpass_step(PEAK_FL_HZ) * y;
      x = PEAK_GAIN * y - PEAK_OFFSET_V;
      y = -out_diff / 2.0 - peak_coupling_n;
      peak_coupling_n = peak_coupling_n + highpass_step(PEAK_FL_HZ) * y;
      y = PEAK_GAIN * y - PEAK_OFFSET_V;

      // each side: the crest seen since reset, drooping, and the hold charging toward it
      if (pkrst === 1'b1) begin
        crest_p = 0.0;
        crest_n = 0.0;
        peak_p = 0.0;
        peak_n = 0.0;
      end else begin
        crest_p = crest_p * $exp(-DT_NS / (PEAK_DROOP_US * 1.0e3));
        crest_n = crest_n * $exp(-DT_NS / (PEAK_DROOP_US * 1.0e3));
        if (x > crest_p) crest_p = x;
        if (y > crest_n) crest_n = y;
        peak_p = peak_p + (1.0 - $exp(-DT_NS / PEAK_ATTACK_NS)) * (crest_p - peak_p);
        peak_n = peak_n + (1.0 - $exp(-DT_NS / PEAK_ATTACK_NS)) * (crest_n - peak_n);
      end
    end
  end

  // outputs
  always @* begin
    outp = powered ? OUT_CM_V + out_diff / 2.0 : vss;
    outn = powered ? OUT_CM_V - out_diff / 2.0 : vss;
  end

  // comparators on the mean of the two holds
  real held;
  always @* begin
    held = vref > 0.1 ? (peak_p + peak_n) / 2.0 * VREF_V / vref : 0.0;
    cmp1 = powered && held > TAP1_V;
    cmp2 = powered && held > TAP2_V;
    cmp3 = powered && held > (wide === 1'b1 ? TAP3_WIDE_V : TAP3_V);
    cmp4 = powered && held > (wide === 1'b1 ? TAP4_WIDE_V : TAP4_V);
    cmp5 = powered && held > TAP5_V;
  end

endmodule
