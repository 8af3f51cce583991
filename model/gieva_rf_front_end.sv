// Bench model of the RF front end: an antenna tone at pin_dbm, gain set by R (-2, 14, 30 dB),
// compressed to 1.2 Vpp differential, as the IF at 0.6 V common mode

`timescale 1ns / 1ps

module gieva_rf_front_end #(
  parameter real IF_HZ = 2.0e6
) (
  input  real        pin_dbm,
  input  logic [1:0] r,
  output real        inp,
  output real        inn
);

  localparam real PI = 3.141592653589793;

  function automatic real tanh_of(input real x);
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    return ($exp(2.0 * x) - 1.0) / ($exp(2.0 * x) + 1.0);
  endfunction

  real rf_gain_db, peak, vif;
  initial begin
    inp = 0.6;
    inn = 0.6;
  end
  always #1 begin
    rf_gain_db = -2.0 + 16.0 * r;
    peak = $sqrt(2.0 * 50.0 * 10.0 ** ((pin_dbm - 30.0) / 10.0)) * 10.0 ** (rf_gain_db / 20.0);
    vif = 0.6 * tanh_of(peak * $cos(2.0 * PI * IF_HZ * $realtime * 1.0e-9) / 0.6);
    inp = 0.6 + vif / 2.0;
    inn = 0.6 - vif / 2.0;
  end

endmodule
