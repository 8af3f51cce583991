// Gain search of the gieva AGC. Every 16-clock window resets the peak detector, lets it track
// and then reads the five comparators, and the level found moves the gain code k = 7n + T and the
// RF step R toward the hold band. Any change of S or R first re-zeroes every coupled node (fast),
// an overload acts as soon as it is seen, and lock is asserted after two windows in the hold
// band. The first two windows after a move may read a settling output, so they never end the
// history of reversals or widen the hold taps (wide), and a high first window after a re-zero
// that raised the gain is read again.

`timescale 1ns / 1ps

module gieva_search (
  input  logic       clk,
  input  logic       pd,
  input  logic [5:1] cmp,
  output logic [4:1] s,
  output logic [2:0] t,
  output logic [1:0] r,
  output logic       pkrst,
  output logic       fast,
  output logic       lock,
  output logic       wide
);

  localparam logic [4:0] STARTUP_CLOCKS = 5'd24;
  localparam logic [4:0] REZERO_CLOCKS  = 5'd8;
  localparam logic [4:0] WINDOW_CLOCKS  = 5'd16;
  localparam logic [4:0] PKRST_COUNT    = 5'd14;
  localparam logic [4:0] EARLY_COUNT    = 5'd9;
  localparam logic [5:0] K_MAX          = 6'd35;
  localparam logic [1:0] R_MAX          = 2'd2;

  localparam logic [2:0] OVERLOAD = 3'd0;
  localparam logic [2:0] HIGH     = 3'd1;
  localparam logic [2:0] HOLD     = 3'd2;
  localparam logic [2:0] LOW      = 3'd3;
  localparam logic [2:0] LOWER    = 3'd4;
  localparam logic [2:0] LOWEST   = 3'd5;

  // reset release
  logic [1:0] release_sync;
  logic       reset_n;

  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // comparator synchroniser
  logic [5:1] cmp_meta;
  logic [5:1] cmp_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_meta <= '0;
      cmp_sync <= '0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end

  // level by the highest comparator set
  logic [2:0] level;

  assign level = cmp_sync[5] ? OVERLOAD
               : cmp_sync[4] ? HIGH
               : cmp_sync[3] ? HOLD
               : cmp_sync[2] ? LOW
               : cmp_sync[1] ? LOWER
               :               LOWEST;

  // present code
  logic [2:0] n;
  logic [5:0] k;

  assign n = {2'b00, s[4]} + {2'b00, s[3]} + {2'b00, s[2]} + {2'b00, s[1]};
  assign k = {n, 3'b000} - {3'b000, n} + {3'b000, t};

  // move for this window
  logic       fell;
  logic       retried;
  logic       guard;
  logic [5:0] k_next;
  logic [1:0] r_next;
  logic       one_down;
  logic       one_up;
  logic       blocked;

  always_comb begin
    k_next   = k;
    r_next   = r;
    one_down = 1'b0;
    one_up   = 1'b0;
    blocked  = 1'b0;
    case (level)
      OVERLOAD:
        if (r != 2'd0 && n <= 3'd2) r_next = r - 2'd1;
        else if (n != 3'd0)         k_next = k - 6'd7;
        else                        k_next = (k > 6'd3) ? k - 6'd3 : 6'd0;
      HIGH:
        if (k != 6'd0) begin
          k_next   = k - 6'd1;
          one_down = 1'b1;
        end else if (r != 2'd0) begin
          // 16 dB down and 14 dB up, so the move is 2 dB as at any other code. R down alone
          // would read below -14 dB and raise R again, for ever.
          r_next = r - 2'd1;
          k_next = 6'd7;
        end
      HOLD: ;
      default:
        // Below -14 dB the RF gain rises first: its 16 dB step lands below +2 dB, so it cannot
        // overload, and a weak packet after a strong one is reached in fewer moves.
        if (level == LOWEST && r < R_MAX) begin
          r_next = r + 2'd1;
        end else if (k == K_MAX) begin
          if (r < R_MAX) r_next = r + 2'd1;
        end else if (level == LOW) begin
          // A rise of one code that undoes a fall of one is taken once, to read that code again,
          // unless the fall was read in a settled window. If it reads high a second time the band
          // falls between two codes, and the lower one is then held, so the search cannot dither
          // across the gap.
          if (fell && guard) begin
            blocked = 1'b1;
          end else begin
            k_next = k + 6'd1;
            one_up = fell;
          end
        end else if (level == LOWER) begin
          k_next = (k > K_MAX - 6'd3) ? K_MAX : k + 6'd3;
        end else begin
          k_next = (k > K_MAX - 6'd7) ? K_MAX : k + 6'd7;
        end
    endcase
  end

  // code of k_next
  logic [4:1] s_next;
  logic [2:0] n_next;
  logic [2:0] t_next;

  assign s_next[4] = k_next >= 6'd7;
  assign s_next[3] = k_next >= 6'd14;
  assign s_next[2] = k_next >= 6'd21;
  assign s_next[1] = k_next >= 6'd28;
  assign n_next = {2'b00, s_next[4]} + {2'b00, s_next[3]} + {2'b00, s_next[2]}
                + {2'b00, s_next[1]};

  // T = k - 7n lies in 0..7, so modulo 8 it is k + n on three bits.
  assign t_next = k_next[2:0] + n_next;

  // window decision
  logic quiet;
  logic change;
  logic rezero;
  logic decide;
  logic held_once;
  logic pending;
  logic fresh;
  logic reread;
  logic in_band_once;
  logic [1:0] age;
  logic [4:0] count;

  assign quiet  = (level == HOLD) || blocked;
  assign change = (k_next != k) || (r_next != r);
  assign rezero = (s_next != s) || (r_next != r);

  // Each re-zero leaves the couplings at the tone's value as FAST falls, and the first window
  // after it can read a decaying step as 2 dB or more of extra level. After a step up, where a
  // high reading is least likely to be true, it moves nothing and the next window decides.
  assign reread = fresh && (level == HIGH);

  // An overload is acted on once the synchroniser holds a reading taken after the reset.
  assign decide = (count == 5'd0) || (count <= EARLY_COUNT && level == OVERLOAD);

  // Sequencing: fast counts down its own clocks, a window counts 15 down to 0 and decides at 0.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      s         <= 4'b1111;
      t         <= 3'd7;
      r         <= R_MAX;
      fast      <= 1'b1;
      pkrst     <= 1'b0;
      lock      <= 1'b0;
      wide      <= 1'b0;
      count     <= STARTUP_CLOCKS - 5'd1;
      fell      <= 1'b0;
      retried   <= 1'b0;
      guard     <= 1'b0;
      held_once <= 1'b0;
      pending   <= 1'b0;
      fresh     <= 1'b0;
      in_band_once <= 1'b0;
      age       <= 2'd0;
    end else begin
      pkrst <= 1'b0;
      if (fast) begin
        if (count == 5'd0) begin
          fast  <= 1'b0;
          count <= WINDOW_CLOCKS - 5'd1;
        end else begin
          count <= count - 5'd1;
        end
      end else if (!decide) begin
        count <= count - 5'd1;
        pkrst <= count == PKRST_COUNT;
      end else begin
        count     <= WINDOW_CLOCKS - 5'd1;
        held_once <= quiet;
        in_band_once <= level == HOLD;
        fresh     <= 1'b0;
        if (age != 2'd3) age <= age + 2'd1;
        if (quiet) begin
          pending <= 1'b0;
          if (held_once) lock <= 1'b1;
          // The hold taps move 0.2 dB out (wide) on the first settled window in the band, so a
          // code that reads on a trip is held, while one locked on settling windows is still
          // judged on the narrow band once it has settled.
          if (level == HOLD && age[1]) wide <= 1'b1;
          // Two windows in a row in the band end any history of reversals: the guard serves only a
          // band that falls between two codes, where no settled window reads in the band. The
          // first two windows after a move can read in the band while the output settles, so
          // both windows must come after them, and a blocked low window does not count, since a
          // held code on the -1.25 dB trip reads low and in the band by turns. fell stays set,
          // so the next rise counts as a retry.
          if (level == HOLD && in_band_once && age == 2'd3) begin
            fell    <= 1'b1;
            retried <= 1'b0;
            guard   <= 1'b0;
          end
        end else if (reread) begin
          pending <= 1'b0;
        end else if (lock && level != OVERLOAD && !pending) begin
          // locked: a single window outside the band only arms the move
          pending <= 1'b1;
        end else begin
          pending <= 1'b0;
          if (change) begin
            age   <= 2'd0;
            s     <= s_next;
            t     <= t_next;
            r     <= r_next;
            lock    <= 1'b0;
            wide    <= 1'b0;
            fell    <= one_down;
            retried <= one_up;
            // A fall read in a settled window, or a second fall after a retry, means the band
            // lies between the two codes.
            guard   <= one_down && (retried || age[1]);
            // A coarse step moves the stage offsets and an RF step can leave the stages out of
            // compression, so the coupled nodes are re-zeroed before the next window.
            if (rezero) begin
              fresh <= (r_next > r) || (r_next == r && k_next > k);
              fast  <= 1'b1;
              count <= REZERO_CLOCKS - 5'd1;
            end
          end
        end
      end
    end

endmodule
