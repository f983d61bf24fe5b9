// -----------------------------------------------------------------------------
// redac_seq.sv  Relaxation DAC sequencer and period search
// -----------------------------------------------------------------------------

module redac_seq #(
  parameter int FRAME_CLOCKS        = 25000,
  parameter int WAKE_CLOCKS         = 2000,
  parameter int PRESET_CLOCKS       = 200,
  parameter int TRIAL_PRESET_CLOCKS = 1000,
  parameter int TRACK_CLOCKS        = 500,
  parameter int MIN_HOLD            = 1000,
  parameter int GAP_CLOCKS          = 2,
  parameter int SHARE_CLOCKS        = 400,
  parameter int SETTLE_CLOCKS       = 300,
  parameter int COMPARE_CLOCKS      = 400,
  parameter int DELAY_RESET         = 9,
  parameter int M_BASE              = 2048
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
  // A program drives `start_bits` bits of `prog_data`, LSB first, each M half
  // clocks long, then holds the driver low for 2*delay half clocks, then
  // releases it. Each clock computes the driver state for both of its halves.

  typedef enum logic [1:0] {DRIVE_Z = 2'd0, DRIVE_L = 2'd1, DRIVE_H = 2'd2} drive_t;

  logic [12:0] word;
  logic [4:0]  delay;

  logic             prog_start;
  logic [9:0]       prog_data;
  logic [4:1][17:0] prog_bit_sums;
  logic             prog_run;
  logic [3:0]       prog_left;
  logic [17:0]      prog_distance;
  logic [9:0]       prog_shift;
  logic [4:1][17:0] prog_span;
  logic [17:0]      prog_span_plus_one;
  logic             prog_done;
  logic [4:0]       delay_next;

  drive_t drive_first, drive_second;
  drive_t drive_idle;

  logic [12:0] word_for_program;
  logic [9:0]  code_latched;
  logic        searching;
  logic [3:0]  start_bits;

  // Segment state from the boundaries left: bits, delay, release
  function automatic drive_t seg_drive(input logic [3:0] left, input logic lsb);
    if (left >= 4'd2)      return drive_t'(lsb ? DRIVE_H : DRIVE_L);
    else if (left == 4'd1) return DRIVE_L;
    else                   return DRIVE_Z;
  endfunction

  // A program of n bits has n + 1 boundaries: one after each bit, the last of
  // which starts the delay, and the release. Up to two are passed at or before
  // each half clock, and a zero delay or a word below 2 puts several on one
  // half clock. Distances are in half clocks, in two's complement.

  // Segment lengths summed, less 2: zero to four bits of m, or zero to three
  // bits and the delay of 2*hold. The release adds none.
  typedef struct packed {
    logic [4:0][17:0] bits;
    logic [3:0][17:0] with_delay;
    logic [17:0]      bit_plus_one;
    logic [17:0]      delay_plus_one;
  } sums_t;

  // One to four bits of m, less 2. They hold for a whole program. The
  // products share m - 1, so that synthesis keeps each sum a single adder.
  function automatic logic [4:1][17:0] bit_sums(input logic [12:0] m);
    logic [4:1][17:0] sum;
    logic [16:0]      less_one;
    less_one = {4'd0, m} - 17'd1;
    sum[1]   = {5'd0, m} - 18'd2;
    sum[2]   = {less_one, 1'b0};
    sum[3]   = {less_one, 1'b0} + {5'd0, m};
    sum[4]   = {less_one[15:0], 2'b10};
    return sum;
  endfunction

  // The delay alone, less 2 and less 1
  function automatic logic [1:0][17:0] delay_alone(input logic [4:0] hold);
    logic [5:0] hold_less_one;
    hold_less_one = {1'b0, hold} - 6'd1;
    return {{{11{hold_less_one[5]}}, hold_less_one, 1'b1}, {{11{hold_less_one[5]}}, hold_less_one, 1'b0}};
  endfunction

  function automatic sums_t sums(input logic [4:1][17:0] bit_sum, input logic [4:0] hold);
    sums_t            to;
    logic [1:0][17:0] alone;
    alone             = delay_alone(hold);
    to.bits           = {bit_sum, -18'sd2};
    to.with_delay[0]  = alone[0];
    to.with_delay[1]  = bit_sum[1] + {12'd0, hold, 1'b0};
    to.with_delay[2]  = bit_sum[2] + {12'd0, hold, 1'b0};
    to.with_delay[3]  = bit_sum[3] + {12'd0, hold, 1'b0};
    to.bit_plus_one   = bit_sum[1] + 18'd1;
    to.delay_plus_one = alone[1];
    return to;
  endfunction

  // Boundaries left, as the segments ahead: at least `count` bits
  // (count + 2 or more left), a number of bits and then the delay (that
  // number + 2 left), or the release alone (one or none left)
  typedef struct packed {
    logic [4:1] bits_ahead;
    logic [3:0] delay_after;
    logic       ending;
  } ahead_t;

  function automatic ahead_t ahead(input logic [3:0] left);
    logic [4:1] bits_ahead;
    logic [3:0] delay_after;
    for (int count = 1; count <= 4; count++)
      bits_ahead[count] = left >= 4'(count + 2);
    for (int count = 0; count < 4; count++)
      delay_after[count] = left == 4'(count + 2);
    return '{bits_ahead, delay_after, left <= 4'd1};
  endfunction

  // Half clocks that the next one to four segments add, less 2, and the first
  // of them plus one
  typedef struct packed {
    logic [4:1][17:0] span;
    logic [17:0]      span_plus_one;
  } spans_t;

  function automatic spans_t spans(input ahead_t next, input sums_t sum);
    logic [4:1][17:0] span;
    logic [4:0][17:0] bits;
    logic [3:0][17:0] with_delay;
    logic [4:1]       bits_ahead;
    logic [3:0]       delay_after;
    bits        = sum.bits;
    with_delay  = sum.with_delay;
    bits_ahead  = next.bits_ahead;
    delay_after = next.delay_after;
    for (int count = 1; count <= 4; count++) begin
      span[count] = ({18{bits_ahead[count]}} & bits[count]) | ({18{next.ending}} & bits[0]);
      for (int bits_first = 0; bits_first < count; bits_first++)
        span[count] = span[count] | ({18{delay_after[bits_first]}} & with_delay[bits_first]);
    end
    return '{span, ({18{bits_ahead[1]}} & sum.bit_plus_one) |
                   ({18{delay_after[0]}} & sum.delay_plus_one) | ({18{next.ending}} & -18'sd1)};
  endfunction

  // Position in a program: boundaries left, distance from the clock's first
  // half to the next boundary, remaining code bits, and spans at this delay
  typedef struct packed {
    logic [3:0]  left;
    logic [17:0] distance;
    logic [9:0]  shift;
    spans_t      spans;
  } position_t;

  typedef struct packed {
    drive_t      first;
    drive_t      second;
    logic [3:0]  left;
    logic        done;
    ahead_t      ahead;
    logic [17:0] distance;
    logic [9:0]  shift;
  } step_t;

  // Boundaries passed in one clock. Every count of boundaries is worked out
  // side by side, and the count is chosen last, so that one adder stands
  // between the distance and its next value. The distance returned counts
  // from the first half of the next clock.
  function automatic step_t advance(input position_t from);
    step_t            to;
    logic [4:1][17:0] span;
    logic [4:0][17:0] after;
    logic             first_negative;
    logic [4:0][3:0]  left;
    logic [4:0][9:0]  shift;
    logic [4:0][1:0]  drive;
    ahead_t [4:0]     next;
    logic [1:0]       early;
    logic [3:0]       late;
    logic [2:0]       bit_count;
    logic [9:0]       shifted;
    logic [4:0]       taken;
    logic [1:0]       first, second;

    span        = from.spans.span;
    after[0]    = from.distance - 18'd2;
    after[1]    = from.distance + span[1];
    after[2]    = from.distance + span[2];
    after[3]    = from.distance + span[3];
    after[4]    = from.distance + span[4];

    // Sign only: the distance after one boundary, plus one
    first_negative = 1'((from.distance + from.spans.span_plus_one) >> 17);

    for (int count = 0; count < 5; count++) begin
      if (from.left >= 4'(count + 2)) bit_count = 3'(count);
      else if (from.left >= 4'd2)     bit_count = 3'(from.left - 4'd2);
      else                            bit_count = 3'd0;
      shifted      = from.shift >> bit_count;
      left[count]  = from.left - 4'(count);
      shift[count] = shifted;
      drive[count] = seg_drive(from.left - 4'(count), shifted[0]);
      next[count]  = ahead(from.left - 4'(count));
    end

    // A further boundary at or before the first half, or the second. The
    // sums grow with the count, so both flags are thermometer codes.
    early[0] = from.left > 4'd0 && (from.distance[17] || from.distance == '0);
    early[1] = from.left > 4'd1 && first_negative;
    late[0]  = from.left > 4'd0 && (from.distance[17] || from.distance[17:1] == '0);
    late[1]  = from.left > 4'd1 && after[1][17];
    late[2]  = from.left > 4'd2 && after[2][17];
    late[3]  = from.left > 4'd3 && after[3][17];

    // Boundaries taken, one-hot: all late ones, up to two beyond the early ones
    taken[0] = ~late[0];
    taken[1] = late[0] & ~late[1];
    taken[2] = late[1] & (~late[2] | ~early[0]);
    taken[3] = late[2] & early[0] & (~late[3] | ~early[1]);
    taken[4] = late[3] & early[1];

    // Selected by AND-OR, since one count is taken
    first  = early[1] ? drive[2] : early[0] ? drive[1] : drive[0];
    second = '0;
    to     = '0;
    for (int count = 0; count < 5; count++) begin
      second      |= {2{taken[count]}} & drive[count];
      to.left     |= {4{taken[count]}} & left[count];
      to.done     |= taken[count] & from.left == 4'(count);
      to.ahead    |= {$bits(ahead_t){taken[count]}} & next[count];
      to.distance |= {18{taken[count]}} & after[count];
      to.shift    |= {10{taken[count]}} & shift[count];
    end
    to.first  = drive_t'(first);
    to.second = drive_t'(second);
    return to;
  endfunction

  // A program starts with ten bits (a frame) or one (a search trial), so its
  // first spans are bits alone, or the delay alone. Taking them apart from the
  // running spans keeps the start free of the delay sums.
  step_t            step;
  logic [4:1][17:0] start_sums;
  logic [1:0][17:0] start_delay;
  spans_t           start_spans;
  spans_t           spans_next;

  assign delay_next  = DELAY_LOAD ? DELAY_IN : delay;
  assign step        = advance('{prog_left, prog_distance, prog_shift,
                                 '{prog_span, prog_span_plus_one}});
  assign start_sums  = bit_sums(word_for_program);
  assign start_delay = delay_alone(delay_next);
  assign spans_next  = prog_start ? start_spans : spans(step.ahead, sums(prog_bit_sums, delay_next));

  always_comb
    if (start_bits == 4'd1) begin
      start_spans.span          = {start_delay[0], start_delay[0], start_delay[0], start_delay[0]};
      start_spans.span_plus_one = start_delay[1];
    end else begin
      start_spans.span          = start_sums;
      start_spans.span_plus_one = start_sums[1] + 18'd1;
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      prog_run           <= 1'b0;
      prog_left          <= '0;
      prog_distance      <= '0;
      prog_shift         <= '0;
      prog_span          <= '0;
      prog_span_plus_one <= '0;
      prog_done          <= 1'b0;
      prog_bit_sums      <= '0;
    end else if (PD) begin
      // Power-down ends a program at once, so that the driver is released
      // and never drives against PREG at the wake-up that follows
      prog_run           <= 1'b0;
      prog_done          <= 1'b0;
    end else if (prog_start) begin
      prog_run           <= 1'b1;
      prog_left          <= start_bits + 4'd1;
      prog_distance      <= start_sums[1];
      prog_span          <= spans_next.span;
      prog_span_plus_one <= spans_next.span_plus_one;
      prog_bit_sums      <= start_sums;
      prog_shift         <= prog_data;
      prog_done          <= 1'b0;
    end else if (prog_run) begin
      prog_left          <= step.left;
      prog_distance      <= step.distance;
      prog_span          <= spans_next.span;
      prog_span_plus_one <= spans_next.span_plus_one;
      prog_shift         <= step.shift;
      if (step.done) begin
        prog_run  <= 1'b0;
        prog_done <= 1'b1;
      end
    end else begin
      prog_done <= 1'b0;
    end

  // State for the clock that starts the program, and for a running program

  always_comb begin
    if (PD) begin
      drive_first  = DRIVE_Z;
      drive_second = DRIVE_Z;
    end else if (prog_start) begin
      drive_first  = drive_t'(prog_data[0] ? DRIVE_H : DRIVE_L);
      drive_second = drive_t'(prog_data[0] ? DRIVE_H : DRIVE_L);
    end else if (prog_run) begin
      drive_first  = step.first;
      drive_second = step.second;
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

          // Held trial onto Ccal; Ccal is cleared with the network first.
          // Trial H keeps PREG for the whole trial preset, because a residue
          // on trial H does not cancel between the orders.
          S_HELD_CLEAR: begin
            count <= count + 11'd1;
            if (count == (trial_high ? 11'(TRIAL_PRESET_CLOCKS - 1) : 11'(PRESET_CLOCKS - 1))) begin
              state <= S_HELD_OPEN;
              count <= '0;
            end
          end

          S_HELD_OPEN: begin
            count <= count + 11'd1;
            if (count == 11'(GAP_CLOCKS - 1)) begin
              count <= '0;
              state <= state_t'(trial_high ? S_HELD_BIT : S_HELD_PRER);
            end
          end

          S_HELD_PRER: begin
            count <= count + 11'd1;
            if (count == 11'(TRIAL_PRESET_CLOCKS - 1)) begin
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
            if (count == 11'(TRIAL_PRESET_CLOCKS - 1)) begin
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
      end else if (state == S_HELD_PRER && count == 11'(TRIAL_PRESET_CLOCKS - 1)) begin
        prog_start = 1'b1;
      end else if (state == S_LIVE_PRESET && count == 11'(TRIAL_PRESET_CLOCKS - 1)) begin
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
      S_LIVE_PRESET:                             drive_idle = drive_t'(trial_high ? DRIVE_L : DRIVE_H);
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

  // Clocks with HLD closed and TRK open, up to SETTLE_CLOCKS

  logic [10:0] hold_clocks;
  logic        hold_settled;

  assign hold_settled = (hold_clocks >= 11'(SETTLE_CLOCKS));

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      hold_clocks <= '0;
    else if (PD || !next_hld || next_trk)
      hold_clocks <= '0;
    else if (!hold_settled)
      hold_clocks <= hold_clocks + 11'd1;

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
      S_FRAME_HOLD:     next_oen  = (count >= 11'(SETTLE_CLOCKS));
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

    // A wake-up closes HLD on the first clock of the preset or the search, so OEN
    // also waits for SETTLE_CLOCKS of hold and OUT stays on its load at VSSA until
    // then. In a frame this changes nothing, because OEN is due only later.
    next_oen = next_oen & hold_settled;
  end

  assign WORD_OUT = word;

endmodule
