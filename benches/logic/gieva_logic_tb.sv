// Logic bench: gieva_search around the channel model and the RF front end

`timescale 1ns / 1ps

module gieva_logic_tb;

  localparam real CLOCK_NS  = 62.5;
  localparam real WINDOW_NS = 1000.0;
  localparam real LOCK_NS   = 16000.0;
  localparam real NO_SIGNAL = -300.0;
  localparam int  CODE_MAX  = 35;

  // window levels, in the order of the move table
  localparam int OVERLOAD = 0;
  localparam int HIGH     = 1;
  localparam int HOLD     = 2;
  localparam int LOW      = 3;
  localparam int LOWER    = 4;
  localparam int LOWEST   = 5;

  // monitor phases
  localparam int OFF    = 0;
  localparam int WAKE   = 1;
  localparam int REZERO = 2;
  localparam int WINDOW = 3;

  // cases that the run must reach
  localparam int OVERLOAD_RF        = 0;
  localparam int OVERLOAD_COARSE    = 1;
  localparam int OVERLOAD_COARSE_R0 = 2;
  localparam int OVERLOAD_FINE      = 3;
  localparam int ONE_DOWN           = 4;
  localparam int HELD               = 5;
  localparam int LOCKED_AFTER_TWO   = 6;
  localparam int ONE_UP             = 7;
  localparam int THREE_UP           = 8;
  localparam int LOWEST_RF          = 9;
  localparam int LOWEST_COARSE      = 10;
  localparam int REVERSAL_TAKEN     = 11;
  localparam int REVERSAL_HELD      = 12;
  localparam int LOCKED_WAIT        = 13;
  localparam int LOCKED_MOVE        = 14;
  localparam int REREAD             = 15;
  localparam int CASES              = 16;

  real  inp, inn, outp, outn;
  real  vref = 0.7, vdd = 1.2, vss = 0.0;
  logic clk = 1'b0;
  logic pd;
  logic [5:1] channel_cmp;
  logic [5:1] cmp;
  logic [4:1] s;
  logic [2:0] t;
  logic [1:0] r;
  logic pkrst, fast, lock, wide;

  gieva_model channel (
    .inp(inp), .inn(inn), .outp(outp), .outn(outn), .vref(vref),
    .pd(pd), .fast(fast), .pkrst(pkrst),
    .s1(s[1]), .s2(s[2]), .s3(s[3]), .s4(s[4]), .t0(t[0]), .t1(t[1]), .t2(t[2]), .wide(wide),
    .cmp1(channel_cmp[1]), .cmp2(channel_cmp[2]), .cmp3(channel_cmp[3]), .cmp4(channel_cmp[4]),
    .cmp5(channel_cmp[5]),
    .vdd(vdd), .vss(vss)
  );

  gieva_search search (
    .clk(clk), .pd(pd), .cmp(cmp), .s(s), .t(t), .r(r), .pkrst(pkrst), .fast(fast), .lock(lock),
    .wide(wide)
  );

  always #31.25 clk = ~clk;

  // RF front end
  real pin = NO_SIGNAL;
  gieva_rf_front_end front_end (.pin_dbm(pin), .r(r), .inp(inp), .inn(inn));

  // codes
  function automatic int code_of(input logic [4:1] coarse, input logic [2:0] fine);
    return 7 * (coarse[4] + coarse[3] + coarse[2] + coarse[1]) + fine;
  endfunction

  function automatic int stages_of(input int code);
    return code >= 28 ? 4 : code / 7;
  endfunction

  function automatic logic [4:1] coarse_of(input int code);
    return {code >= 7, code >= 14, code >= 21, code >= 28};
  endfunction

  function automatic int fine_of(input int code);
    return code - 7 * stages_of(code);
  endfunction

  function automatic int level_of(input logic [5:1] word);
    if (word[5]) return OVERLOAD;
    if (word[4]) return HIGH;
    if (word[3]) return HOLD;
    if (word[2]) return LOW;
    if (word[1]) return LOWER;
    return LOWEST;
  endfunction

  function automatic string level_name(input int level);
    case (level)
      OVERLOAD: return "overload";
      HIGH:     return "high";
      HOLD:     return "hold";
      LOW:      return "low";
      LOWER:    return "lower";
      default:  return "lowest";
    endcase
  endfunction

  function automatic string case_name(input int index);
    case (index)
      OVERLOAD_RF:        return "overload at n <= 2 with R > 0";
      OVERLOAD_COARSE:    return "overload at n > 2";
      OVERLOAD_COARSE_R0: return "overload at 0 < n <= 2 with R 0";
      OVERLOAD_FINE:      return "overload at n 0, R 0 and T >= 3";
      ONE_DOWN:           return "high";
      HELD:               return "hold";
      LOCKED_AFTER_TWO:   return "LOCK after two hold windows";
      ONE_UP:             return "low";
      THREE_UP:           return "lower";
      LOWEST_RF:          return "lowest with R < 2";
      LOWEST_COARSE:      return "lowest with R 2";
      REVERSAL_TAKEN:     return "reversal taken";
      REVERSAL_HELD:      return "reversal held";
      LOCKED_WAIT:        return "first window outside the band after lock";
      LOCKED_MOVE:        return "second window outside the band after lock";
      default:            return "high first window after a re-zero, read again";
    endcase
  endfunction

  function automatic string state_text(input logic [4:1] coarse, input logic [2:0] fine,
                                       input logic [1:0] rf, input logic fast_bit,
                                       input logic lock_bit);
    return $sformatf("S %b T %0d R %0d FAST %b LOCK %b", coarse, fine, rf, fast_bit, lock_bit);
  endfunction

  function automatic string outputs_text();
    return $sformatf("S %b T %0d R %0d FAST %b PKRST %b LOCK %b WIDE %b", s, t, r, fast, pkrst, lock,
                     wide);
  endfunction

  // checks
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what, input string expected, input string saw);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("failed at %0.3f us: %s: expected %s, saw %s", $realtime / 1000.0, what, expected,
               saw);
    end
  endtask

  task automatic check_reset(input string what);
    check({s, t, r, fast, pkrst, lock, wide} === {4'b1111, 3'd7, 2'd2, 1'b1, 1'b0, 1'b0, 1'b0},
          what, "S 1111 T 7 R 2 FAST 1 PKRST 0 LOCK 0 WIDE 0", outputs_text());
  endtask

  // Comparator override: a window reads at least high, or two codes at one R read high and low.
  // With in_band_reads set, the first windows at the high code after it is entered read in the
  // band, as windows read while the output settles can.
  logic force_high    = 1'b0;
  int   high_code     = -1;
  int   low_code      = -1;
  int   forced_rf     = -1;
  int   in_band_reads = 0;
  bit   low_dithers   = 1'b0;
  int   windows_here  = 0;   // windows decided since the last move or enable
  int   code;

  always @* code = code_of(s, t);
  assign cmp = force_high                              ? channel_cmp | 5'b01111
             : r == forced_rf && code == high_code
               && windows_here < in_band_reads        ? 5'b00111
             : r == forced_rf && code == high_code    ? channel_cmp | 5'b01111
             : r == forced_rf && code == low_code
               && low_dithers && windows_here % 2 == 1 ? 5'b00111
             : r == forced_rf && code == low_code     ? 5'b00011
             :                                          channel_cmp;

  // Monitor. Every window's move is checked against the move table, the reversal rule and the
  // post-lock rule, together with its PKRST pulse, FAST and LOCK. The level is the one the logic
  // decided on, taken through the same two-flop delay as its synchroniser.
  logic [5:1] seen_meta = '0;
  logic [5:1] seen_sync = '0;
  logic [4:1] s_before;
  logic [2:0] t_before;
  logic [1:0] r_before;
  logic       fast_before, lock_before, wide_before, pkrst_before;
  int   read;
  int   phase = OFF;
  int   edges, pulses, pulse_edge, pulse_clocks, fast_pulses;
  bit   moved, steady;
  bit   fresh_window;    // the first window after a re-zero that a gain rise started
  bit   last_move_up;
  int   armed;           // post-lock move armed: 0 no, 1 yes, 2 either after a held reversal
  bit   last_one_down, last_quiet;
  int   decisions = 0, code_changes = 0, outside_reads = 0, locked_outside = 0;
  int   lock_rises = 0, lock_falls = 0;
  int   last_read = HOLD;
  real  enabled_at = 0.0;
  int   reached [0:CASES-1];
  event decided;

  initial foreach (reached[index]) reached[index] = 0;

  task automatic start_window();
    edges        = 0;
    pulses       = 0;
    pulse_edge   = -1;
    pulse_clocks = 0;
    steady       = 1'b1;
    fast_pulses  = 0;
  endtask

  // the move table: the code and R that a window's level asks for
  task automatic table_move(input int level, input int here, input int rf, output int next_code,
                            output int next_rf);
    next_code = here;
    next_rf   = rf;
    case (level)
      OVERLOAD:
        if (rf > 0 && stages_of(here) <= 2) next_rf = rf - 1;
        else if (stages_of(here) > 0)       next_code = here - 7;
        else                                next_code = here > 3 ? here - 3 : 0;
      HIGH:
        // at code 0 the RF step down and a coarse step up make the 2 dB
        if (here > 0) next_code = here - 1;
        else if (rf > 0) begin
          next_rf   = rf - 1;
          next_code = 7;
        end
      LOW:
        if (here < CODE_MAX) next_code = here + 1;
        else if (rf < 2)     next_rf = rf + 1;
      LOWER:
        if (here < CODE_MAX) next_code = here + 3 > CODE_MAX ? CODE_MAX : here + 3;
        else if (rf < 2)     next_rf = rf + 1;
      LOWEST:
        // the RF gain rises first while it can
        if (rf < 2) next_rf = rf + 1;
        else        next_code = here + 7 > CODE_MAX ? CODE_MAX : here + 7;
      default: ;
    endcase
  endtask

  function automatic int table_case(input int level, input int here, input int rf);
    case (level)
      OVERLOAD:
        if (rf > 0 && stages_of(here) <= 2) return OVERLOAD_RF;
        else if (stages_of(here) > 2)       return OVERLOAD_COARSE;
        else if (stages_of(here) > 0)       return OVERLOAD_COARSE_R0;
        else                                return here >= 3 ? OVERLOAD_FINE : -1;
      HIGH:    return ONE_DOWN;
      LOW:     return ONE_UP;
      LOWER:   return THREE_UP;
      LOWEST:  return rf < 2 ? LOWEST_RF : LOWEST_COARSE;
      default: return -1;
    endcase
  endfunction

  task automatic judge();
    int  here, rf, want_code, want_rf, reach, next_armed;
    bit  want_lock, want_wide, want_fast, quiet;
    here       = code_of(s_before, t_before);
    rf         = r_before;
    want_code  = here;
    want_rf    = rf;
    want_lock  = lock_before;
    quiet      = 1'b0;
    next_armed = 0;
    reach      = -1;

    check(pulses == 1 && pulse_edge == 2 && pulse_clocks == 1,
          "PKRST in the window", "one pulse of one clock, two clocks into the window",
          $sformatf("%0d pulses, first at clock %0d, %0d clocks high", pulses, pulse_edge,
                    pulse_clocks));
    if (edges < 16)
      check(read == OVERLOAD, $sformatf("decision at clock %0d of the window", edges),
            "an overload reading", level_name(read));

    if (fresh_window && read == HIGH) begin
      // a high first window after a re-zero moves nothing; the next window decides
      reach = REREAD;
    end else if (read == LOW && last_one_down) begin
      // reversal: the rise may be taken to read the higher code again, or the lower code held
      if (moved) begin
        want_code = here + 1;
        want_lock = 1'b0;
        reach     = REVERSAL_TAKEN;
      end else begin
        quiet      = 1'b1;
        want_lock  = lock_before || last_quiet;
        next_armed = lock_before ? 2 : 0;
        reach      = REVERSAL_HELD;
      end
    end else if (lock_before && read != HOLD && read != OVERLOAD && armed != 1
                 && !(armed == 2 && moved)) begin
      next_armed = 1;
      reach      = LOCKED_WAIT;
    end else if (read == HOLD) begin
      quiet     = 1'b1;
      want_lock = lock_before || last_quiet;
      reach     = want_lock && !lock_before ? LOCKED_AFTER_TWO : HELD;
    end else begin
      table_move(read, here, rf, want_code, want_rf);
      if (want_code != here || want_rf != rf) want_lock = 1'b0;
      reach = lock_before && armed != 0 && read != OVERLOAD ? LOCKED_MOVE
                                                            : table_case(read, here, rf);
    end
    want_fast = coarse_of(want_code) != coarse_of(here) || want_rf != rf;

    // the hold taps widen on a window in the band after the first two since a move
    want_wide = wide_before;
    if (want_code != here || want_rf != rf) want_wide = 1'b0;
    else if (read == HOLD && windows_here >= 2) want_wide = 1'b1;
    check(wide === want_wide, $sformatf("WIDE after window %0d at S %b T %0d reading %s",
                                        windows_here + 1,
                                        s_before, t_before, level_name(read)),
          $sformatf("WIDE %b", want_wide), $sformatf("WIDE %b", wide));

    check({s, t, r, fast, lock} === {coarse_of(want_code), 3'(fine_of(want_code)), 2'(want_rf),
                                      want_fast, want_lock},
          $sformatf("window at S %b T %0d R %0d LOCK %b reading %s", s_before, t_before, r_before,
                    lock_before, level_name(read)),
          state_text(coarse_of(want_code), 3'(fine_of(want_code)), 2'(want_rf), want_fast,
                     want_lock),
          state_text(s, t, r, fast, lock));

    if (moved) begin
      code_changes  = code_changes + 1;
      last_move_up  = r > rf || (r == rf && code > here);
      last_one_down = read == HIGH && code == here - 1 && r == rf;
      windows_here  = 0;
    end else begin
      windows_here = windows_here + 1;
    end
    last_quiet   = quiet;
    armed        = next_armed;
    fresh_window = 1'b0;
    decisions  = decisions + 1;
    last_read  = read;
    if (read != HOLD) outside_reads = outside_reads + 1;
    if (lock === 1'b1 && read != HOLD) locked_outside = locked_outside + 1;
    if (!lock_before && lock === 1'b1) lock_rises = lock_rises + 1;
    if (lock_before && lock !== 1'b1) lock_falls = lock_falls + 1;
    if (reach >= 0) reached[reach] = reached[reach] + 1;
    phase = fast === 1'b1 ? REZERO : WINDOW;
    start_window();
    -> decided;
  endtask

  task automatic end_fast();
    if (phase == WAKE) begin
      check($realtime - enabled_at > 1500.0 && $realtime - enabled_at < 1500.0 + 3.0 * CLOCK_NS,
            "FAST after enable", "1.5 us to 1.69 us",
            $sformatf("%0.3f us", ($realtime - enabled_at) / 1000.0));
      check({s, t, r, lock, wide} === {4'b1111, 3'd7, 2'd2, 1'b0, 1'b0}, "start after FAST",
            "S 1111 T 7 R 2 LOCK 0 WIDE 0", outputs_text());
    end else begin
      check(edges >= 8, "re-zero after a change of S or R", "8 clocks or more",
            $sformatf("%0d clocks", edges));
      fresh_window = last_move_up;
    end
    check(steady && fast_pulses == 0, "outputs while FAST is high",
          "no move, no LOCK change, no PKRST",
          $sformatf("%0s, %0d PKRST clocks", steady ? "steady" : "changed", fast_pulses));
    phase = WINDOW;
    start_window();
  endtask

  always @(posedge clk) begin : monitor
    read      = level_of(seen_sync);
    seen_sync = seen_meta;
    seen_meta = cmp;
    s_before     = s;
    t_before     = t;
    r_before     = r;
    fast_before  = fast;
    lock_before  = lock;
    wide_before  = wide;
    pkrst_before = pkrst;
    #1;
    if (pd !== 1'b0) begin
      phase     = OFF;
      seen_meta = '0;
      seen_sync = '0;
    end else begin
      if (phase == OFF) begin
        phase         = WAKE;
        armed         = 0;
        fresh_window  = 1'b0;
        last_one_down = 1'b0;
        last_quiet    = 1'b0;
        windows_here  = 0;
        start_window();
      end
      edges = edges + 1;
      moved = {s, t, r} !== {s_before, t_before, r_before};
      if (phase != WINDOW) begin
        if (moved || lock !== lock_before || wide !== wide_before) steady = 1'b0;
        if (pkrst !== 1'b0) fast_pulses = fast_pulses + 1;
        if (fast === 1'b0) end_fast();
        else if (fast !== 1'b1) steady = 1'b0;
      end else begin
        if (pkrst === 1'b1) begin
          if (pkrst_before !== 1'b1) begin
            pulses = pulses + 1;
            if (pulse_edge < 0) pulse_edge = edges;
          end
          pulse_clocks = pulse_clocks + 1;
        end
        if (edges == 16 || moved || lock !== lock_before || wide !== wide_before
            || fast !== fast_before) judge();
      end
    end
  end

  // scenario helpers
  task automatic enable(input real first_dbm);
    pd  = 1'b1;
    pin = first_dbm;
    #500;
    pd         = 1'b0;
    enabled_at = $realtime;
  endtask

  task automatic wait_until(input real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // the end of the next window, or two window times without one
  task automatic next_window();
    fork
      @(decided);
      #(2.0 * WINDOW_NS);
    join_any
    disable fork;
  endtask

  // LOCK 16 us after the start, then 12 windows without a move, all in the hold band
  task automatic settle(input string what, input real start);
    int changes, outside, falls;
    wait_until(start + LOCK_NS);
    check(lock === 1'b1, {what, ": LOCK 16 us after the start"}, "LOCK 1",
          $sformatf("LOCK %b at code %0d R %0d", lock, code, r));
    changes = code_changes;
    outside = outside_reads;
    falls   = lock_falls;
    #(12.0 * WINDOW_NS);
    check(code_changes == changes && lock_falls == falls, {what, ": the next 12 windows"},
          "no move and LOCK held",
          $sformatf("%0d moves, %0d LOCK falls", code_changes - changes, lock_falls - falls));
    check(outside_reads == outside, {what, ": readings in those windows"}, "all in the hold band",
          $sformatf("%0d outside, the last %s at code %0d R %0d", outside_reads - outside,
                    level_name(last_read), code, r));
  endtask

  // From enable at -60 dBm with the band made between codes 13 and 14: code 13 held at 16 us and
  // for 12 windows more, with LOCK too where asked
  task automatic held_between(input string what, input bit with_lock);
    int changes, falls;
    enable(-60.0);
    wait_until(enabled_at + LOCK_NS);
    check(code == 13 && r == 2 && (lock === 1'b1 || !with_lock), what,
          with_lock ? "code 13 R 2 LOCK 1" : "code 13 R 2",
          $sformatf("code %0d R %0d LOCK %b", code, r, lock));
    changes = code_changes;
    falls   = lock_falls;
    #(12.0 * WINDOW_NS);
    check(code_changes == changes && (lock_falls == falls || !with_lock),
          {what, ": the next 12 windows"}, with_lock ? "no move and LOCK held" : "no move",
          $sformatf("%0d moves, %0d LOCK falls", code_changes - changes, lock_falls - falls));
  endtask

  // waits up to a limit for the code, R and FAST given
  bit found;

  task await_state(input int want_code, input int want_rf, input logic want_fast,
                   input real limit);
    found = 1'b0;
    fork
      begin
        wait (pd === 1'b0 && code == want_code && r == want_rf && fast === want_fast);
        found = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  real start;
  real input_dbm;
  int  held_code, held_rf, want_code, want_rf, rises, changes, outside, falls;
  real acquisitions [8] = '{-100.0, -95.0, -90.0, -80.0, -60.0, -40.0, -20.0, -3.0};
  real steps [4] = '{1.85, -1.85, 2.15, -2.15};

  initial begin
    // power-down: every output at its reset value without a clock edge
    pd = 1'b1;
    #5;
    check_reset("outputs in PD");

    // no signal from enable: maximum gain held, LOCK never rises
    enable(NO_SIGNAL);
    rises   = lock_rises;
    changes = code_changes;
    wait_until(enabled_at + 8000.0);
    check(code_changes == changes && lock_rises == rises && lock === 1'b0 && code == CODE_MAX
          && r == 2, "no signal for 8 us after enable", "code 35 R 2, no move, LOCK low",
          $sformatf("code %0d R %0d, %0d moves, %0d LOCK rises", code, r, code_changes - changes,
                    lock_rises - rises));

    // a packet 8 us after enable
    pin   = -70.0;
    start = $realtime;
    settle("packet at -70 dBm 8 us after enable", start);

    // acquisitions from enable across the range
    foreach (acquisitions[index]) begin
      enable(acquisitions[index]);
      settle($sformatf("acquisition at %0.1f dBm", acquisitions[index]), enabled_at);
    end

    // overload at n 0 and R 0: locked with T 3 or more, the input rises by 10 dB
    enable(-12.0);
    settle("acquisition at -12.0 dBm", enabled_at);
    held_code = code;
    check(held_code >= 3 && held_code < 7 && r == 0, "lock at -12 dBm",
          "n 0, T 3 or more, R 0", $sformatf("code %0d R %0d", code, r));
    next_window();
    pin = -2.0;
    next_window();
    want_code = held_code > 3 ? held_code - 3 : 0;
    check({s, t, r, fast, lock} === {4'b0000, 3'(want_code), 2'd0, 1'b0, 1'b0},
          "rise of 10 dB while locked at n 0, R 0",
          state_text(4'b0000, 3'(want_code), 2'd0, 1'b0, 1'b0), state_text(s, t, r, fast, lock));
    settle("rise from -12 to -2 dBm", $realtime);

    // Reversal rule. The model's hold band is wider than its steps, so no input puts the band
    // between two codes; we make one at R 2 with code 14 reading high and code 13 low.
    high_code = 14;
    low_code  = 13;
    forced_rf = 2;
    held_between("band between codes 13 and 14", 1'b1);

    // The same band, with the first two windows at code 14 after each entry read in the band
    // while the output settles: they raise LOCK but must not end the reversal history.
    in_band_reads = 2;
    held_between("band between codes, settling windows in the band", 1'b1);
    in_band_reads = 0;

    // The same band, with code 13 on the -1.25 dB trip, reading low and in the band by turns:
    // a blocked low window and an in-band one must not end the history.
    low_dithers = 1'b1;
    held_between("band between codes, lower code on its trip", 1'b0);
    low_dithers = 1'b0;
    high_code     = -1;
    low_code      = -1;
    forced_rf     = -1;

    // A window that reads high while the output settles. At -62.5 dBm code 14 is entered by an
    // S step down and reads the lower part of the band, so code 13 reads low.
    enable(-62.5);
    await_state(14, 2, 1'b1, LOCK_NS);
    check(found, "settling window at -62.5 dBm", "code 14 R 2 entered by a step of S or R",
          $sformatf("code %0d R %0d", code, r));
    wait (fast === 1'b0);
    force_high = 1'b1;
    outside    = locked_outside;
    next_window();
    force_high = 1'b0;
    check(code == 13 && lock === 1'b0, "settling window read high at code 14",
          "code 13, LOCK 0", $sformatf("code %0d, LOCK %b", code, lock));
    next_window();
    check(last_read == LOW, "settling window: the window at code 13", "a low reading",
          $sformatf("a %s reading", level_name(last_read)));
    settle("after the settling window", enabled_at);
    check(locked_outside == outside, "after the settling window: windows with LOCK high",
          "all in the hold band", $sformatf("%0d outside", locked_outside - outside));

    // Post-lock rule: one window outside the band moves nothing, the second moves, and an
    // overload moves at once.
    enable(-60.0);
    settle("acquisition at -60.0 dBm", enabled_at);
    held_code = code;
    held_rf   = r;
    next_window();
    force_high = 1'b1;
    next_window();
    force_high = 1'b0;
    check(code == held_code && r == held_rf && lock === 1'b1 && fast === 1'b0,
          "locked, one window read high", $sformatf("code %0d R %0d LOCK 1 FAST 0", held_code,
                                                     held_rf),
          $sformatf("code %0d R %0d LOCK %b FAST %b", code, r, lock, fast));
    changes = code_changes;
    #(12.0 * WINDOW_NS);
    check(code_changes == changes && lock === 1'b1, "locked, 12 windows after one read high",
          "no move, LOCK 1", $sformatf("%0d moves, LOCK %b", code_changes - changes, lock));

    next_window();
    pin = -56.5;
    next_window();
    check(code == held_code && lock === 1'b1, "locked, first window 3.5 dB high",
          $sformatf("code %0d LOCK 1", held_code), $sformatf("code %0d LOCK %b", code, lock));
    next_window();
    check(code == held_code - 1 && r == held_rf && lock === 1'b0,
          "locked, second window 3.5 dB high", $sformatf("code %0d LOCK 0", held_code - 1),
          $sformatf("code %0d LOCK %b", code, lock));
    settle("step from -60 to -56.5 dBm", $realtime);

    held_code = code;
    held_rf   = r;
    table_move(OVERLOAD, held_code, held_rf, want_code, want_rf);
    next_window();
    pin = -46.5;
    next_window();
    check(code == want_code && r == want_rf && lock === 1'b0 && fast === 1'b1,
          "locked, first window 10 dB high",
          $sformatf("code %0d R %0d LOCK 0 FAST 1", want_code, want_rf),
          $sformatf("code %0d R %0d LOCK %b FAST %b", code, r, lock, fast));
    settle("step from -56.5 to -46.5 dBm", $realtime);

    // steps of 1.85 and 2.15 dB while locked: at most one code, the other way
    enable(-60.0);
    settle("acquisition at -60.0 dBm", enabled_at);
    input_dbm = -60.0;
    foreach (steps[index]) begin
      held_code = code;
      held_rf   = r;
      want_code = held_code + (steps[index] > 0.0 ? -1 : 1);
      #300;
      input_dbm = input_dbm + steps[index];
      pin       = input_dbm;
      settle($sformatf("step of %0.2f dB to %0.2f dBm", steps[index], input_dbm), $realtime);
      check(r == held_rf && (code == held_code || code == want_code),
            $sformatf("step of %0.2f dB to %0.2f dBm: code", steps[index], input_dbm),
            $sformatf("code %0d or %0d, R %0d", held_code, want_code, held_rf),
            $sformatf("code %0d, R %0d", code, r));
    end

    // one 2 dB period in 0.1 dB steps, each from enable
    for (int step = 0; step <= 20; step = step + 1) begin
      input_dbm = -61.0 + 0.1 * step;
      enable(input_dbm);
      settle($sformatf("sweep at %0.1f dBm", input_dbm), enabled_at);
    end

    // 40 dB down and up while locked
    enable(-35.0);
    settle("acquisition at -35.0 dBm", enabled_at);
    #300;
    pin = -75.0;
    settle("drop from -35 to -75 dBm", $realtime);
    #300;
    pin = -35.0;
    settle("rise from -75 to -35 dBm", $realtime);

    // a strong packet, then a weak one without power-down
    enable(-5.0);
    settle("acquisition at -5.0 dBm", enabled_at);
    #300;
    pin = -95.0;
    settle("weak packet at -95 dBm after -5 dBm", $realtime);

    // the packet ends: maximum gain, held without LOCK
    enable(-30.0);
    settle("acquisition at -30.0 dBm", enabled_at);
    #300;
    pin   = NO_SIGNAL;
    start = $realtime;
    wait_until(start + LOCK_NS);
    check(code == CODE_MAX && r == 2, "no signal after a packet, 16 us on", "code 35 R 2",
          $sformatf("code %0d R %0d", code, r));
    changes = code_changes;
    rises   = lock_rises;
    #(12.0 * WINDOW_NS);
    check(code_changes == changes && lock_rises == rises && lock === 1'b0,
          "no signal after a packet: the next 12 windows", "no move, LOCK low",
          $sformatf("%0d moves, %0d LOCK rises, LOCK %b", code_changes - changes,
                    lock_rises - rises, lock));

    // PD in the middle of a search, during a PKRST pulse, and again while locked
    enable(-3.0);
    await_state(14, 1, 1'b0, LOCK_NS);
    check(found, "search at -3 dBm", "code 14 R 1 on the way",
          $sformatf("code %0d R %0d", code, r));
    @(posedge pkrst);
    #10;
    check(lock === 1'b0 && fast === 1'b0 && pkrst === 1'b1, "search at -3 dBm before PD",
          "FAST 0 PKRST 1 LOCK 0", outputs_text());
    pd = 1'b1;
    #1;
    check_reset("PD raised mid-search");
    #1000;
    check_reset("PD held");
    pd         = 1'b0;
    enabled_at = $realtime;
    settle("acquisition at -3.0 dBm after PD", enabled_at);
    pd = 1'b1;
    #1;
    check_reset("PD raised while locked");
    #500;

    // every case of the move table and both rules reached
    for (int index = 0; index < CASES; index = index + 1)
      check(reached[index] > 0, {"windows of the case ", case_name(index)}, "one or more",
            $sformatf("%0d", reached[index]));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // a run that hangs prints no figures
  initial begin
    #5.0e6;
    $fatal(1, "logic bench: no end after 5 ms");
  end

endmodule
