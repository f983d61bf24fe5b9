// -----------------------------------------------------------------------------
// redac_seq.sv  Relaxation DAC sequencer and period search
// -----------------------------------------------------------------------------

module redac_seq #(
  parameter int FRAME_CLOCKS   = 25000,
  parameter int WAKE_CLOCKS    = 2000,
  parameter int PRESET_CLOCKS  = 200,
  parameter int PRER_CLOCKS    = 1000,
  parameter int TRACK_CLOCKS   = 500,
  parameter int MIN_HOLD       = 1000,
  parameter int GAP_CLOCKS     = 2,
  parameter int SHARE_CLOCKS   = 400,
  parameter int SETTLE_CLOCKS  = 300,
  parameter int COMPARE_CLOCKS = 400,
  parameter int DELAY_RESET    = 9,
  parameter int M_BASE         = 2048
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [9:0]  CODE,
  input  logic        PD,
  input  logic        CAL,
  input  logic [12:0] WORD_IN,
  input  logic        WORD_LOAD,
  input  logic [4:0]  DELAY_IN,
  input  logic        DELAY_LOAD,
  output logic [12:0] WORD_OUT,
  output logic        WORD_VALID,
  output logic        READY,
  output logic        DRVH,
  output logic        DRVL,
  output logic        PREG,
  output logic        PRER,
  output logic        TRK,
  output logic        HLD,
  output logic        CSMP,
  output logic        CMPCLK,
  output logic        PDA,
  output logic        OEN,
  output logic        XCH,
  input  logic        CMPQ
);

  // ===========================================================================
  // Comparator synchroniser
  // ===========================================================================

  logic cmpq_meta, cmpq_sync;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      cmpq_meta <= 1'b0;
      cmpq_sync <= 1'b0;
    end else begin
      cmpq_meta <= CMPQ;
      cmpq_sync <= cmpq_meta;
    end

  // ===========================================================================
  // Driver program on the half-clock grid
  // ===========================================================================
  // A program drives `prog_bits` bits of `prog_data`, LSB first, each M half
  // clocks long, then holds the driver low for 2*delay half clocks, then
  // releases it. Each clock computes the driver state for both of its halves.

  typedef enum logic [1:0] {DRIVE_Z = 2'd0, DRIVE_L = 2'd1, DRIVE_H = 2'd2} drive_t;

  logic [12:0] word;
  logic [4:0]  delay;

  logic        prog_start;
  logic [3:0]  prog_bits;
  logic [9:0]  prog_data;
  logic [12:0] prog_m;
  logic        prog_run;
  logic [16:0] prog_half;
  logic [16:0] prog_next;
  logic [3:0]  prog_seg;
  logic [9:0]  prog_shift;
  logic        prog_done;

  drive_t drive_first, drive_second;
  drive_t drive_idle;

  logic [12:0] word_for_program;
  logic [9:0]  code_latched;
  logic        searching;
  logic [3:0]  start_bits;

  // Segment state after a boundary: bits, delay, release
  function automatic drive_t seg_drive(input logic [3:0] seg, input logic [3:0] bits,
                                       input logic lsb);
    if (seg < bits)       return lsb ? DRIVE_H : DRIVE_L;
    else if (seg == bits) return DRIVE_L;
    else                  return DRIVE_Z;
  endfunction

  // Position in a program: segment, next boundary and remaining code bits
  typedef struct packed {
    logic [3:0]  seg;
    logic [16:0] next;
    logic [9:0]  shift;
  } position_t;

  // Advance over the boundaries at or before half-clock time `at`; a zero
  // delay puts two boundaries on one half clock
  function automatic position_t advance(input position_t from, input logic [16:0] at,
                                        input logic [3:0] bits, input logic [12:0] m,
                                        input logic [4:0] hold);
    position_t to = from;
    for (int pass = 0; pass < 2; pass++) begin
      if (to.seg <= bits && at >= to.next) begin
        to.seg = to.seg + 4'd1;
        if (to.seg < bits) begin
          to.shift = to.shift >> 1;
          to.next  = to.next + {4'd0, m};
        end else if (to.seg == bits) begin
          to.next  = to.next + {11'd0, hold, 1'b0};
        end
      end
    end
    return to;
  endfunction

  position_t position_a, position_b;

  assign position_a = advance('{prog_seg, prog_next, prog_shift}, prog_half, prog_bits, prog_m, delay);
  assign position_b = advance(position_a, prog_half + 17'd1, prog_bits, prog_m, delay);

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      prog_run   <= 1'b0;
      prog_half  <= '0;
      prog_next  <= '0;
      prog_seg   <= '0;
      prog_shift <= '0;
      prog_done  <= 1'b0;
      prog_m     <= '0;
      prog_bits  <= '0;
    end else if (prog_start) begin
      prog_bits  <= start_bits;
      prog_run   <= 1'b1;
      prog_half  <= 17'd2;
      prog_m     <= word_for_program;
      prog_shift <= prog_data;
      prog_seg   <= '0;
      prog_next  <= {4'd0, word_for_program};
      prog_done  <= 1'b0;
    end else if (prog_run) begin
      prog_half  <= prog_half + 17'd2;
      prog_seg   <= position_b.seg;
      prog_next  <= position_b.next;
      prog_shift <= position_b.shift;
      if (position_b.seg > prog_bits) begin
        prog_run  <= 1'b0;
        prog_done <= 1'b1;
      end
    end else begin
      prog_done <= 1'b0;
    end

  // State for the clock that starts the program, and for a running program

  always_comb begin
    if (prog_start) begin
      drive_first  = prog_data[0] ? DRIVE_H : DRIVE_L;
      drive_second = prog_data[0] ? DRIVE_H : DRIVE_L;
    end else if (prog_run) begin
      drive_first  = seg_drive(position_a.seg, prog_bits, position_a.shift[0]);
      drive_second = seg_drive(position_b.seg, prog_bits, position_b.shift[0]);
    end else begin
      drive_first  = drive_idle;
      drive_second = drive_idle;
    end
  end

  // ===========================================================================
  // Half-clock outputs
  // ===========================================================================
  // DRVH and DRVL are each the XOR of a rising-edge and a falling-edge flop, so
  // either edge can move them and only one flop changes at a time.

  logic high_rise, high_fall, low_rise, low_fall;
  logic high_second, low_second;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      high_rise   <= 1'b0;
      low_rise    <= 1'b0;
      high_second <= 1'b0;
      low_second  <= 1'b0;
    end else begin
      high_rise   <= (drive_first  == DRIVE_H) ^ high_fall;
      low_rise    <= (drive_first  == DRIVE_L) ^ low_fall;
      high_second <= (drive_second == DRIVE_H);
      low_second  <= (drive_second == DRIVE_L);
    end

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      high_fall <= 1'b0;
      low_fall  <= 1'b0;
    end else begin
      high_fall <= high_second ^ high_rise;
      low_fall  <= low_second  ^ low_rise;
    end

  assign DRVH = high_rise ^ high_fall;
  assign DRVL = low_rise  ^ low_fall;

  // ===========================================================================
  // Main state machine
  // ===========================================================================

  typedef enum logic [4:0] {
    S_DOWN,
    S_WAKE,
    S_FRAME_PRESET,
    S_FRAME_BITS,
    S_FRAME_ISOLATE,
    S_FRAME_GAP1,
    S_FRAME_TRACK,
    S_FRAME_GAP2,
    S_FRAME_HOLD,
    S_HELD_CLEAR,
    S_HELD_OPEN,
    S_HELD_PRER,
    S_HELD_BIT,
    S_HELD_SHARE_GAP,
    S_HELD_SHARE,
    S_LIVE_GAP,
    S_LIVE_PRESET,
    S_LIVE_BIT,
    S_COMPARE_GAP,
    S_COMPARE,
    S_WORD_CORRECT,
    S_WORD_STORE
  } state_t;

  state_t      state;
  logic [14:0] frame_count;
  logic [10:0] count;
  logic        ready;
  logic        cal_pending;
  logic        frame_end;

  // Search registers
  logic        order_b;
  logic [3:0]  search_bit;
  logic [11:0] search_m;
  logic [12:0] word_a;
  logic [12:0] word_b;
  logic [12:0] m_trial;

  // Trial under way: held is H in order A, L in order B
  logic        trial_high;
  logic        in_held;

  // Word arithmetic
  logic        word_start;
  logic        word_done;
  logic [12:0] word_corrected;

  assign frame_end        = (state == S_FRAME_HOLD) && (frame_count == 15'(FRAME_CLOCKS - 1)) &&
                            (count >= 11'(MIN_HOLD - 1));
  assign m_trial          = 13'(M_BASE) + {1'b0, search_m | (12'd1 << search_bit)};
  assign searching        = (state >= S_HELD_CLEAR) && (state <= S_WORD_STORE);
  assign word_for_program = (state == S_FRAME_PRESET) ? word : m_trial;

  // Held trial is H in order A and L in order B; the live trial is the other
  assign trial_high = in_held ? ~order_b : order_b;

  // Word from the two thresholds, less the second-order offset term
  redac_word word_arithmetic (
    .CLK         (CLK),
    .RST_N       (RST_N),
    .START       (word_start),
    .THRESHOLD_A (word_a),
    .THRESHOLD_B (word_b),
    .WORD        (word_corrected),
    .DONE        (word_done)
  );

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state       <= S_DOWN;
      frame_count <= '0;
      count       <= '0;
      ready       <= 1'b0;
      cal_pending <= 1'b0;
      word        <= '0;
      WORD_VALID  <= 1'b0;
      delay       <= 5'(DELAY_RESET);
      order_b     <= 1'b0;
      search_bit  <= '0;
      search_m    <= '0;
      word_a      <= '0;
      word_b      <= '0;
      in_held     <= 1'b0;
      word_start  <= 1'b0;
    end else begin
      word_start <= 1'b0;
      if (CAL)
        cal_pending <= 1'b1;
      if (DELAY_LOAD)
        delay <= DELAY_IN;

      if (PD) begin
        state <= S_DOWN;
        ready <= 1'b0;
        count <= '0;
      end else begin
        case (state)

          // Power-down and bias start
          S_DOWN: begin
            state <= S_WAKE;
            count <= '0;
          end

          S_WAKE: begin
            count <= count + 11'd1;
            if (count == 11'(WAKE_CLOCKS - 1)) begin
              count       <= '0;
              frame_count <= '0;
              if (WORD_VALID && !cal_pending && !CAL) begin
                state <= S_FRAME_PRESET;
              end else begin
                cal_pending <= 1'b0;
                order_b     <= 1'b0;
                search_bit  <= 4'd11;
                search_m    <= '0;
                in_held     <= 1'b1;
                state       <= S_HELD_CLEAR;
              end
            end
          end

          // Conversion frame
          S_FRAME_PRESET: begin
            if (frame_count == 15'(PRESET_CLOCKS - 1))
              state <= S_FRAME_BITS;
          end

          S_FRAME_BITS: begin
            if (prog_done) begin
              state <= S_FRAME_ISOLATE;
              count <= '0;
            end
          end

          // OUT is isolated before the hold switch opens
          S_FRAME_ISOLATE: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              state <= S_FRAME_GAP1;
              count <= '0;
            end
          end

          S_FRAME_GAP1: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              state <= S_FRAME_TRACK;
              count <= '0;
            end
          end

          S_FRAME_TRACK: begin
            count <= count + 11'd1;
            if (count == 11'(TRACK_CLOCKS - 1)) begin
              state <= S_FRAME_GAP2;
              count <= '0;
            end
          end

          S_FRAME_GAP2: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              state <= S_FRAME_HOLD;
              count <= '0;
            end
          end

          // OUT is reconnected once the hold output has settled. A word too
          // long for the frame stretches it, so that the hold keeps MIN_HOLD
          // clocks and the update rate falls below one frame per 25,000 clocks.
          S_FRAME_HOLD: begin
            if (count != 11'(MIN_HOLD))
              count <= count + 11'd1;
            if (count == 11'(SETTLE_CLOCKS - 1))
              ready <= 1'b1;
            if (frame_end) begin
              if (cal_pending || CAL) begin
                cal_pending <= 1'b0;
                ready       <= 1'b0;
                order_b     <= 1'b0;
                search_bit  <= 4'd11;
                search_m    <= '0;
                in_held     <= 1'b1;
                count       <= '0;
                state       <= S_HELD_CLEAR;
              end else begin
                state <= S_FRAME_PRESET;
              end
            end
          end

          // Held trial onto Ccal; Ccal is cleared with the network first
          S_HELD_CLEAR: begin
            count <= count + 11'd1;
            if (count == 11'(PRESET_CLOCKS - 1)) begin
              state <= S_HELD_OPEN;
              count <= '0;
            end
          end

          S_HELD_OPEN: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              count <= '0;
              state <= trial_high ? S_HELD_BIT : S_HELD_PRER;
            end
          end

          S_HELD_PRER: begin
            count <= count + 11'd1;
            if (count == 11'(PRER_CLOCKS - 1)) begin
              state <= S_HELD_BIT;
              count <= '0;
            end
          end

          S_HELD_BIT: begin
            if (prog_done) begin
              state <= S_HELD_SHARE_GAP;
              count <= '0;
            end
          end

          S_HELD_SHARE_GAP: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              state <= S_HELD_SHARE;
              count <= '0;
            end
          end

          S_HELD_SHARE: begin
            count <= count + 11'd1;
            if (count == 11'(SHARE_CLOCKS - 1)) begin
              state   <= S_LIVE_GAP;
              count   <= '0;
              in_held <= 1'b0;
            end
          end

          // Live trial on the network
          S_LIVE_GAP: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              state <= S_LIVE_PRESET;
              count <= '0;
            end
          end

          S_LIVE_PRESET: begin
            count <= count + 11'd1;
            if (count == (trial_high ? 11'(PRESET_CLOCKS - 1) : 11'(PRER_CLOCKS - 1))) begin
              state <= S_LIVE_BIT;
              count <= '0;
            end
          end

          S_LIVE_BIT: begin
            if (prog_done) begin
              state <= S_COMPARE_GAP;
              count <= '0;
            end
          end

          S_COMPARE_GAP: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              state <= S_COMPARE;
              count <= '0;
            end
          end

          // Decision: in order A, Q = 1 (L above H) means T is short;
          // in order B, Q = 0 (H below L) means T is short
          S_COMPARE: begin
            count <= count + 11'd1;
            if (count == 11'(COMPARE_CLOCKS - 1)) begin
              count   <= '0;
              in_held <= 1'b1;
              if (order_b ? ~cmpq_sync : cmpq_sync)
                search_m <= search_m | (12'd1 << search_bit);
              if (search_bit != 4'd0) begin
                search_bit <= search_bit - 4'd1;
                state      <= S_HELD_CLEAR;
              end else if (!order_b) begin
                word_a     <= 13'(M_BASE) + {1'b0, (order_b ? ~cmpq_sync : cmpq_sync) ?
                                              (search_m | 12'd1) : search_m};
                order_b    <= 1'b1;
                search_bit <= 4'd11;
                search_m   <= '0;
                state      <= S_HELD_CLEAR;
              end else begin
                word_b     <= 13'(M_BASE) + {1'b0, (order_b ? ~cmpq_sync : cmpq_sync) ?
                                              (search_m | 12'd1) : search_m};
                state      <= S_WORD_CORRECT;
                word_start <= 1'b1;
              end
            end
          end

          S_WORD_CORRECT: begin
            if (word_done)
              state <= S_WORD_STORE;
          end

          S_WORD_STORE: begin
            word        <= word_corrected;
            WORD_VALID  <= 1'b1;
            frame_count <= '0;
            state       <= S_FRAME_PRESET;
          end

          default: state <= S_DOWN;
        endcase

        if (state == S_FRAME_PRESET || state == S_FRAME_BITS || state == S_FRAME_ISOLATE ||
            state == S_FRAME_GAP1 ||
            state == S_FRAME_TRACK || state == S_FRAME_GAP2 || state == S_FRAME_HOLD)
          if (frame_count != 15'(FRAME_CLOCKS - 1))
            frame_count <= frame_count + 15'd1;
          else if (frame_end)
            frame_count <= '0;
      end

      // Word written from outside, except during a search
      if (WORD_LOAD && !searching) begin
        word       <= WORD_IN;
        WORD_VALID <= 1'b1;
      end
    end

  // ===========================================================================
  // Program control
  // ===========================================================================

  always_comb begin
    prog_start = 1'b0;
    start_bits = 4'd10;
    prog_data  = '0;
    if (!PD) begin
      if (state == S_FRAME_PRESET && frame_count == 15'(PRESET_CLOCKS - 1)) begin
        prog_start = 1'b1;
        prog_data  = code_latched;
      end else if (state == S_HELD_OPEN && trial_high && count == 11'(GAP_CLOCKS - 1)) begin
        prog_start = 1'b1;
      end else if (state == S_HELD_PRER && count == 11'(PRER_CLOCKS - 1)) begin
        prog_start = 1'b1;
      end else if (state == S_LIVE_PRESET &&
                   count == (trial_high ? 11'(PRESET_CLOCKS - 1) : 11'(PRER_CLOCKS - 1))) begin
        prog_start = 1'b1;
      end
      if (state != S_FRAME_PRESET) begin
        start_bits = 4'd1;
        prog_data  = {9'd0, trial_high};
      end
    end
  end

  // Code is taken at the start of a frame

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      code_latched <= '0;
    else if (state == S_FRAME_PRESET && frame_count == '0)
      code_latched <= CODE;
    else if (frame_end)
      code_latched <= CODE;

  // ===========================================================================
  // Analog controls
  // ===========================================================================

  always_comb begin
    drive_idle = DRIVE_Z;
    case (state)
      S_FRAME_PRESET, S_HELD_CLEAR, S_HELD_OPEN: drive_idle = DRIVE_L;
      S_LIVE_PRESET:                             drive_idle = trial_high ? DRIVE_L : DRIVE_H;
      S_HELD_PRER:                               drive_idle = DRIVE_H;
      default:                                   drive_idle = DRIVE_Z;
    endcase
    if (PD || state == S_DOWN || state == S_WAKE)
      drive_idle = DRIVE_Z;
  end

  logic next_preg, next_prer, next_trk, next_hld, next_csmp, next_cmpclk, next_oen, next_xch;

  // Power-down levels: network and hold path grounded, everything else open
  localparam logic [9:0] CONTROLS_DOWN = 10'b1_1_0_1_0_0_0_0_0_0;

  logic [9:0] controls;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      controls <= CONTROLS_DOWN;
    else if (PD)
      controls <= CONTROLS_DOWN;
    else
      controls <= {1'b0, next_preg, next_prer, next_trk, next_hld, next_csmp, next_cmpclk,
                   ready, next_oen, next_xch};

  assign {PDA, PREG, PRER, TRK, HLD, CSMP, CMPCLK, READY, OEN, XCH} = controls;

  // Control levels for the next clock, from the state after this edge

  always_comb begin
    next_preg   = 1'b0;
    next_prer   = 1'b0;
    next_trk    = 1'b0;
    next_hld    = 1'b1;
    next_csmp   = 1'b0;
    next_cmpclk = 1'b0;
    next_oen    = 1'b1;
    next_xch    = 1'b1;
    case (state)
      // The buffer tracks the grounded network while the bias starts, so Ch
      // leaves the wake-up at VSSA; the last two clocks open both switches
      S_DOWN, S_WAKE: begin
        next_preg = 1'b1;
        next_oen  = 1'b0;
        next_hld  = 1'b0;
        next_trk  = (state == S_DOWN) || (count < 11'(WAKE_CLOCKS - GAP_CLOCKS - 1));
        next_xch  = ~next_trk;
      end
      S_FRAME_PRESET:   next_preg = ~prog_start;
      S_FRAME_ISOLATE:  next_oen  = 1'b0;
      S_FRAME_GAP1: begin
        next_hld = 1'b0;
        next_oen = 1'b0;
        next_xch = 1'b0;
      end
      S_FRAME_TRACK: begin
        next_hld = 1'b0;
        next_trk = 1'b1;
        next_oen = 1'b0;
        next_xch = 1'b0;
      end
      S_FRAME_GAP2: begin
        next_hld = 1'b0;
        next_oen = 1'b0;
      end
      S_FRAME_HOLD:     next_oen  = (count >= 11'(SETTLE_CLOCKS - 1));
      S_HELD_CLEAR: begin
        next_preg = 1'b1;
        next_csmp = 1'b1;
      end
      S_HELD_OPEN:      next_preg = trial_high & ~prog_start;
      S_HELD_PRER:      next_prer = ~prog_start;
      S_HELD_SHARE:     next_csmp = 1'b1;
      S_LIVE_PRESET: begin
        next_preg = trial_high & ~prog_start;
        next_prer = ~trial_high & ~prog_start;
      end
      S_COMPARE:        next_cmpclk = (count != 11'(COMPARE_CLOCKS - 1));
      default: ;
    endcase
  end

  assign WORD_OUT = word;

endmodule
