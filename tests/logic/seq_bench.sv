// -----------------------------------------------------------------------------
// seq_bench.sv  Self-checking sequencer bench on the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_bench;

  // ===========================================================================
  // Figures of the sequencer
  // ===========================================================================

  localparam int  FRAME_CLOCKS  = 25000;
  localparam int  WAKE_CLOCKS   = 2000;
  localparam int  GAP_CLOCKS    = 2;
  localparam int  SETTLE_CLOCKS = 300;
  localparam int  MIN_HOLD      = 1000;
  localparam int  DELAY_RESET   = 9;
  localparam int  M_LOW         = 2048;
  localparam int  M_HIGH        = 6143;
  localparam int  STEPS         = 12;
  localparam real CLOCK_NS      = 10.0;
  localparam real HALF_NS       = 5.0;

  // The code is taken on the clock edge that raises PREG for the frame's
  // preset, which is this many clocks before the first bit
  localparam int  CODE_TO_BITS  = 199;

  // A word within this of a rounding boundary may round either way
  localparam real BOUNDARY      = 1.0 / 512.0;

  // Bench limits, in clocks
  localparam longint BENCH_LIMIT  = 12000000;
  localparam int     SEARCH_BOUND = 400000;
  localparam int     FRAME_BOUND  = 40000;

  // Controls that change within one time step are read together, 1 ps later
  localparam realtime SETTLE = 0.001;

  // ===========================================================================
  // Sequencer and model
  // ===========================================================================

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        cal = 1'b0;
  logic [9:0]  code = 10'd16;
  logic [12:0] word_in = '0;
  logic        word_load = 1'b0;
  logic [4:0]  delay_in = '0;
  logic        delay_load = 1'b0;

  logic [12:0] word_out;
  logic        word_valid, ready;
  logic        drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch, cmpq;

  always #5 clk = ~clk;

  redac_seq dut (
    .CLK        (clk),
    .RST_N      (rst_n),
    .CODE       (code),
    .PD         (pd),
    .CAL        (cal),
    .WORD_IN    (word_in),
    .WORD_LOAD  (word_load),
    .DELAY_IN   (delay_in),
    .DELAY_LOAD (delay_load),
    .WORD_OUT   (word_out),
    .WORD_VALID (word_valid),
    .READY      (ready),
    .DRVH       (drvh),
    .DRVL       (drvl),
    .PREG       (preg),
    .PRER       (prer),
    .TRK        (trk),
    .HLD        (hld),
    .CSMP       (csmp),
    .CMPCLK     (cmpclk),
    .PDA        (pda),
    .OEN        (oen),
    .XCH        (xch),
    .CMPQ       (cmpq)
  );

  redac_model model (
    .DRVH   (drvh),
    .DRVL   (drvl),
    .PREG   (preg),
    .PRER   (prer),
    .TRK    (trk),
    .HLD    (hld),
    .CSMP   (csmp),
    .CMPCLK (cmpclk),
    .PDA    (pda),
    .OEN    (oen),
    .XCH    (xch),
    .CMPQ   (cmpq)
  );

  // ===========================================================================
  // Results
  // ===========================================================================

  int checks   = 0;
  int failures = 0;

  // Each named check fails once, however often it is missed
  int occurrences [string];

  function automatic void fail(input string name, input string detail);
    if (occurrences.exists(name)) begin
      occurrences[name]++;
      return;
    end
    occurrences[name] = 1;
    failures++;
    $display("FAIL %s: %s (%0.3f us)", name, detail, $realtime / 1000.0);
  endfunction

  function automatic void check(input bit condition, input string name, input string detail);
    checks++;
    if (!condition)
      fail(name, detail);
  endfunction

  function automatic real lsb();
    return model.vref / 1024.0;
  endfunction

  function automatic real clocks_of(input realtime interval);
    return interval / CLOCK_NS;
  endfunction

  // round((A + B + 1) / 2 - (A - B)^2 ln2 / (4 (A + B + 1))), either way at a boundary
  function automatic bit word_matches(input int a, input int b, input int word);
    real exact, fraction;
    int  nearest;
    exact    = (a + b + 1) / 2.0 - real'((a - b) * (a - b)) * $ln(2.0) / (4.0 * (a + b + 1));
    nearest  = int'($floor(exact + 0.5));
    fraction = exact + 0.5 - $floor(exact + 0.5);
    if (fraction < BOUNDARY || fraction > 1.0 - BOUNDARY)
      return word == nearest || word == nearest - 1 || word == nearest + 1;
    return word == nearest;
  endfunction

  // Word of an exact bit period tau0 ln2 on the model
  function automatic real ideal_word();
    return model.tau0_h * $ln(2.0) / (HALF_NS * 1.0e-9);
  endfunction

  // Held output of one frame on the model's own equations: ten bits, Tdel,
  // then the release, with the resistor body settled toward the last target
  function automatic real expected_out(input int value, input int m, input int delay);
    real v, u, tau0, body, tdel;
    v = 0.0;
    for (int i = 0; i < 10; i++) begin
      u    = value[i] ? model.vref : 0.0;
      tau0 = value[i] ? model.tau0_h : model.tau0_l;
      v    = u + (v - u) * $exp(-m * HALF_NS * 1.0e-9 / tau0);
    end
    tdel = delay * CLOCK_NS * 1.0e-9;
    v    = v * $exp(-tdel / model.tau0_l);
    u    = value[9] ? model.vref : 0.0;
    body = v / 2.0 + u / 2.0 * $exp(-tdel / model.tau1);
    v    = v + model.par_ratio * (body - v);
    return v + model.vos_track + model.vos_hold;
  endfunction

  // ===========================================================================
  // Clocked records
  // ===========================================================================
  // CODE and the delay register are kept for every clock, so that a frame can
  // be checked against the code of its own start.

  longint     clock_count = 0;
  logic [9:0] code_history [256];
  int         delay_register = DELAY_RESET;
  bit         load_seen = 1'b0;
  realtime    load_time;
  int         load_value;

  always @(posedge clk) begin
    code_history[clock_count[7:0]] <= code;
    clock_count <= clock_count + 1;
    if (clock_count > BENCH_LIMIT) begin
      fail("bench run length", $sformatf("not finished within %0d clocks", BENCH_LIMIT));
      finish_bench();
    end
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      delay_register <= DELAY_RESET;
    end else begin
      if (delay_load)
        delay_register <= int'(delay_in);
      if (word_load && !dut.searching) begin
        load_seen  <= 1'b1;
        load_time  <= $realtime;
        load_value <= int'(word_in);
      end
      if (dut.prog_start)
        start_program($realtime, int'(word_out), delay_register);
    end

  // ===========================================================================
  // Program monitor
  // ===========================================================================
  // Every driver program, frame or search trial, is recorded from its first
  // bit to the release as runs of one driver state, and compared with the runs
  // that its code, word and delay call for. Frames and search trials are told
  // apart by the sequencer's own searching flag.

  typedef enum int {RELEASED = 0, LOW = 1, HIGH = 2} drive_t;

  typedef struct {
    drive_t state;
    real    half_clocks;
  } run_t;

  drive_t  drive_now = RELEASED;
  bit      program_on = 1'b0;
  bit      program_frame;
  string   program_name;
  realtime program_start_time;
  drive_t  run_state;
  realtime run_start;
  run_t    expected_runs [$];
  run_t    observed_runs [$];

  // Frame bookkeeping
  bit      frame_done = 1'b0;      // last frame released, its output not yet checked
  bit      frame_tracked = 1'b0;
  int      frame_code, frame_word, frame_delay;
  realtime hold_start = 0.0;
  real     last_hold_clocks;
  bit      chain = 1'b0;           // consecutive frames, nothing in between
  realtime chain_start;
  bit      frame_since_wake = 1'b0;
  bit      track_since_wake = 1'b0;
  int      frames_checked = 0;
  realtime wake_time = 0.0;
  bit      first_after_wake = 1'b0;

  // Search mirror, run on the documented decision rule
  bit      mirror_on = 1'b0;
  bit      mirror_done = 1'b0;
  bit      mirror_order_b;
  int      mirror_bit, mirror_m, mirror_trials, mirror_decisions;
  int      mirror_a, mirror_b;
  bit      search_cold;
  real     out_at_search;
  int      searches_done = 0;
  int      searched_word, searched_a, searched_b;

  function automatic drive_t drive_of(input logic high, input logic low);
    if (high && !low) return HIGH;
    if (low && !high) return LOW;
    return RELEASED;
  endfunction

  function automatic string drive_name(input drive_t state);
    case (state)
      HIGH:    return "H";
      LOW:     return "L";
      default: return "Z";
    endcase
  endfunction

  function automatic void expect_run(input drive_t state, input int half_clocks);
    run_t run;
    int   last;
    if (half_clocks == 0)
      return;
    last = expected_runs.size() - 1;
    if (last >= 0 && expected_runs[last].state == state) begin
      expected_runs[last].half_clocks += half_clocks;
    end else begin
      run.state       = state;
      run.half_clocks = half_clocks;
      expected_runs.push_back(run);
    end
  endfunction

  function automatic string runs_text(input run_t runs [$]);
    string text;
    text = "";
    foreach (runs[i])
      text = {text, $sformatf(" %s%0.1f", drive_name(runs[i].state), runs[i].half_clocks)};
    return text;
  endfunction

  function automatic void start_program(input realtime now, input int word, input int delay);
    int  value, m;
    bit  high;

    if (program_on)
      fail("driver released after every program",
           $sformatf("%s still drove at the next program", program_name));

    expected_runs.delete();
    observed_runs.delete();
    program_on         = 1'b1;
    program_start_time = now;
    run_state          = drive_now;
    run_start          = now;
    program_frame      = !dut.searching;

    if (program_frame) begin
      // Frame: ten bits of the code taken at the frame start
      value = int'(code_history[8'(clock_count - CODE_TO_BITS)]);
      program_name = $sformatf("frame of code %0d, word %0d, delay %0d", value, word, delay);
      for (int i = 0; i < 10; i++)
        expect_run(value[i] ? HIGH : LOW, word);
      expect_run(LOW, 2 * delay);
      frame_code  = value;
      frame_word  = word;
      frame_delay = delay;

      // Period of consecutive frames
      if (chain) begin
        checks++;
        if (clocks_of(now - chain_start) != FRAME_CLOCKS &&
            !(clocks_of(now - chain_start) > FRAME_CLOCKS && last_hold_clocks == MIN_HOLD))
          fail("frame period", $sformatf("%0.1f clocks with a hold of %0.1f clocks at word %0d",
                                         clocks_of(now - chain_start), last_hold_clocks, word));
      end
      chain       = 1'b1;
      chain_start = now;

      // A search ends at the next frame: thresholds and word
      if (mirror_on && !mirror_done)
        fail("search complete before the next frame",
             $sformatf("frame after %0d of %0d decisions", mirror_decisions, 2 * STEPS));
      if (mirror_done)
        close_search(word);
      mirror_on = 1'b0;

      // Wake-up: a frame only with a valid word and no CAL, after the bias allowance
      if (first_after_wake) begin
        check(valid_at_wake && !cal_requested, "wake-up converts only with a valid word and no CAL",
              $sformatf("frame with WORD_VALID %b and CAL %b", valid_at_wake, cal_requested));
        check(clocks_of(now - wake_time) >= WAKE_CLOCKS + CODE_TO_BITS, "bias allowance",
              $sformatf("first bit %0.1f clocks after PD fell", clocks_of(now - wake_time)));
      end
      first_after_wake = 1'b0;
      frame_since_wake = 1'b1;
      frame_programs++;
    end else begin
      // Wake-up: a search without a valid word or with CAL
      if (first_after_wake) begin
        check(!valid_at_wake || cal_requested, "wake-up searches without a valid word or with CAL",
              "search with a valid word and no CAL");
        check(clocks_of(now - wake_time) >= WAKE_CLOCKS + CODE_TO_BITS, "bias allowance",
              $sformatf("first trial %0.1f clocks after PD fell", clocks_of(now - wake_time)));
      end
      first_after_wake = 1'b0;

      // Search trial: held trial first, H in order A and L in order B
      if (!mirror_on)
        open_search();
      if (mirror_trials >= 2)
        fail("two trials per search step",
             $sformatf("third trial in step %0d", STEPS - 1 - mirror_bit));
      high = (mirror_trials == 0) ? !mirror_order_b : mirror_order_b;
      m    = M_LOW + (mirror_m | (1 << mirror_bit));
      program_name = $sformatf("%s trial %s of order %s, step %0d, word %0d, delay %0d",
                               (mirror_trials == 0) ? "held" : "live", high ? "H" : "L",
                               mirror_order_b ? "B" : "A", STEPS - 1 - mirror_bit, m, delay);
      expect_run(high ? HIGH : LOW, m);
      expect_run(LOW, 2 * delay);
      mirror_trials++;
    end
    chain = chain && program_frame;
  endfunction

  function automatic void finish_program();
    int  count;
    bit  same;
    program_on = 1'b0;
    checks++;
    same  = observed_runs.size() == expected_runs.size();
    count = same ? observed_runs.size() : 0;
    for (int i = 0; i < count; i++)
      if (observed_runs[i].state != expected_runs[i].state ||
          observed_runs[i].half_clocks < expected_runs[i].half_clocks - 0.01 ||
          observed_runs[i].half_clocks > expected_runs[i].half_clocks + 0.01)
        same = 1'b0;
    if (!same)
      fail(program_frame ? "bits of every frame against code, word and Tdel" :
                           "bits of every trial against the search",
           $sformatf("%s drove%s half clocks, expected%s", program_name,
                     runs_text(observed_runs), runs_text(expected_runs)));
    if (program_frame) begin
      frame_done    = 1'b1;
      frame_tracked = 1'b0;
    end
  endfunction

  // Driver state change at `now`
  function automatic void driver_moved(input realtime now, input drive_t state);
    run_t run;
    if (program_on) begin
      if (now > run_start) begin
        run.state       = run_state;
        run.half_clocks = (now - run_start) / HALF_NS;
        observed_runs.push_back(run);
      end
      run_state = state;
      run_start = now;
      if (state == RELEASED)
        finish_program();
    end
    drive_now = state;
  endfunction

  // ===========================================================================
  // Search mirror
  // ===========================================================================

  function automatic void open_search();
    mirror_on        = 1'b1;
    mirror_done      = 1'b0;
    mirror_order_b   = 1'b0;
    mirror_bit       = STEPS - 1;
    mirror_m         = 0;
    mirror_trials    = 0;
    mirror_decisions = 0;
    search_cold      = !frame_since_wake;
    cal_requested    = 1'b0;
    model.sync();
    out_at_search    = model.out;
    chain            = 1'b0;
    track_since_wake = 1'b0;
    frame_done       = frame_done && frame_tracked;
  endfunction

  // In order A, Q = 1 (L above H) means the period is short; in order B, Q = 0
  function automatic void decide(input logic q);
    bit longer;
    if (!mirror_on || mirror_done) begin
      fail("comparator clocked only in a search", "CMPCLK outside a search");
      return;
    end
    if (mirror_trials != 2)
      fail("two trials per search step",
           $sformatf("decision of step %0d after %0d trials", STEPS - 1 - mirror_bit,
                     mirror_trials));
    mirror_trials = 0;
    mirror_decisions++;
    longer = mirror_order_b ? !q : q;
    if (longer)
      mirror_m = mirror_m | (1 << mirror_bit);

    // OUT during the search: VSSA after a cold wake-up, the last code after CAL
    model.sync();
    if (search_cold)
      check(model.out < 0.5 * lsb() && model.out > -0.5 * lsb(), "OUT at VSSA during a cold search",
            $sformatf("OUT at %0.3f mV", model.out * 1.0e3));
    else
      check(model.out < out_at_search + 0.25 * lsb() && model.out > out_at_search - 0.25 * lsb(),
            "OUT held during a requested search",
            $sformatf("OUT moved from %0.3f to %0.3f mV", out_at_search * 1.0e3,
                      model.out * 1.0e3));
    check(!ready, "READY low during a search", "READY high");

    if (mirror_bit > 0) begin
      mirror_bit--;
    end else if (!mirror_order_b) begin
      mirror_a       = M_LOW + mirror_m;
      mirror_order_b = 1'b1;
      mirror_bit     = STEPS - 1;
      mirror_m       = 0;
    end else begin
      mirror_b    = M_LOW + mirror_m;
      mirror_done = 1'b1;
    end
  endfunction

  // Thresholds against the mirror, and the word against the sequencer's own thresholds
  function automatic void close_search(input int word);
    searched_word = word;
    searched_a    = int'(dut.word_a);
    searched_b    = int'(dut.word_b);
    searches_done++;
    mirror_done   = 1'b0;
    check(searched_a == mirror_a && searched_b == mirror_b,
          "search thresholds against the comparator decisions",
          $sformatf("thresholds %0d and %0d, the decisions give %0d and %0d", searched_a,
                    searched_b, mirror_a, mirror_b));
    check(word_matches(searched_a, searched_b, word), "corrected word against the exact formula",
          $sformatf("word %0d from thresholds %0d and %0d", word, searched_a, searched_b));
    check(word_valid, "WORD_VALID after a search", "WORD_VALID low");
  endfunction

  // ===========================================================================
  // Control monitor
  // ===========================================================================

  typedef struct packed {
    logic rst_n, pd, cal, drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch, ready,
          word_valid, cmpq;
  } watched_t;

  watched_t    watched, was;
  logic [12:0] word_was = '0;

  assign watched = '{rst_n, pd, cal, drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch,
                     ready, word_valid, cmpq};

  realtime hld_fell = -1.0e9, hld_rose = -1.0e9, trk_fell = -1.0e9, oen_fell = -1.0e9;
  realtime drive_released = -1.0e9;
  bit      down_reported = 1'b0;
  bit      cal_requested = 1'b0;
  bit      valid_at_wake = 1'b0;
  int      frame_programs = 0;
  bit      oen_since_wake = 1'b0;
  int      oen_closings = 0;

  // Power-down levels: PDA, PREG and TRK on, everything else off
  function automatic bit power_down_levels();
    return pda && preg && trk && !prer && !hld && !csmp && !cmpclk && !oen && !xch && !ready &&
           !drvh && !drvl;
  endfunction

  // Start of the current span with HLD closed and TRK open
  function automatic realtime hold_quiet_since();
    return (hld_rose > trk_fell) ? hld_rose : trk_fell;
  endfunction

  function automatic string levels_text();
    return {$sformatf("PDA %b PREG %b TRK %b PRER %b HLD %b CSMP %b ", pda, preg, trk, prer, hld,
                      csmp),
            $sformatf("CMPCLK %b OEN %b XCH %b READY %b DRVH %b DRVL %b", cmpclk, oen, xch, ready,
                      drvh, drvl)};
  endfunction

  function automatic void clear_records();
    program_on       = 1'b0;
    mirror_on        = 1'b0;
    mirror_done      = 1'b0;
    frame_done       = 1'b0;
    frame_tracked    = 1'b0;
    chain            = 1'b0;
    frame_since_wake = 1'b0;
    track_since_wake = 1'b0;
  endfunction

  function automatic void observe(input realtime now);
    drive_t state;

    // Reset: every output at once
    if (was.rst_n && !rst_n) begin
      clear_records();
      first_after_wake = 1'b0;
      down_reported    = 1'b0;
      check(power_down_levels() && !word_valid && word_out == '0, "outputs at reset",
            $sformatf("%s WORD_VALID %b WORD_OUT %0d", levels_text(), word_valid, word_out));
    end
    if (!rst_n) begin
      drive_now = drive_of(drvh, drvl);
      return;
    end

    // Wake-up
    if (was.pd && !pd) begin
      wake_time        = now;
      valid_at_wake    = word_valid;
      first_after_wake = 1'b1;
      oen_since_wake   = 1'b0;
    end
    if (cal && !was.cal)
      cal_requested = 1'b1;

    // Power-down: every level on the same edge as PDA, and nothing moves until PD falls
    if (pda && !was.pda) begin
      clear_records();
      check(power_down_levels(), "levels on entering power-down", levels_text());
      down_reported = !power_down_levels();
    end else if (pda && !down_reported && !power_down_levels()) begin
      fail("levels held in power-down", levels_text());
      down_reported = 1'b1;
    end

    // Driver
    if (drvh && drvl && !(was.drvh && was.drvl))
      fail("DRVH and DRVL never both high", "both high");
    if (preg && drvh && !(was.preg && was.drvh))
      fail("PREG never with DRVH", levels_text());
    if (prer && drvl && !(was.prer && was.drvl))
      fail("PRER never with DRVL", levels_text());
    state = drive_of(drvh, drvl);
    if (state != drive_now) begin
      if (state == RELEASED)
        drive_released = now;
      driver_moved(now, state);
    end

    if (pda)
      return;

    // Track and hold never together, with two clocks open at both transitions
    if (trk && hld && !(was.trk && was.hld))
      fail("TRK and HLD never both closed", "both closed");
    if (trk && !was.trk) begin
      checks++;
      if (clocks_of(now - hld_fell) < GAP_CLOCKS)
        fail("two clocks from HLD opening to TRK closing",
             $sformatf("%0.1f clocks", clocks_of(now - hld_fell)));
      if (drvh || drvl || !(drive_released < now))
        fail("driver released before TRK closes", levels_text());
      if (oen)
        fail("OEN open when TRK closes", "OEN closed");
    end
    if (!trk && was.trk) begin
      trk_fell = now;
      if (frame_done && !dut.searching) begin
        frame_tracked    = 1'b1;
        track_since_wake = 1'b1;
      end
    end
    if (hld && !was.hld) begin
      hld_rose = now;
      if (trk_fell > hld_fell) begin
        checks++;
        if (clocks_of(now - trk_fell) < GAP_CLOCKS)
          fail("two clocks from TRK opening to HLD closing",
               $sformatf("%0.1f clocks", clocks_of(now - trk_fell)));
      end
      if (frame_tracked)
        hold_start = now;
    end
    if (!hld && was.hld) begin
      hld_fell = now;
      checks++;
      if (oen || clocks_of(now - oen_fell) < GAP_CLOCKS)
        fail("OEN open two clocks before HLD opens",
             $sformatf("HLD opened %0.1f clocks after OEN", clocks_of(now - oen_fell)));
    end

    // OUT stays isolated through the track and until the hold has settled
    if (!oen && was.oen)
      oen_fell = now;
    if (oen && !was.oen) begin
      if (trk)
        fail("OEN open during the track", "OEN closed");
      if (frame_tracked) begin
        checks++;
        if (!hld || clocks_of(now - hld_rose) < SETTLE_CLOCKS)
          fail("OEN closes after the hold has settled",
               $sformatf("OEN closed %0.1f clocks after HLD, %0d required",
                         clocks_of(now - hld_rose), SETTLE_CLOCKS));
      end

      // Every closing, in a frame or a search and after a wake-up
      checks++;
      oen_closings++;
      oen_since_wake = 1'b1;
      if (!hld || trk || clocks_of(now - hold_quiet_since()) < SETTLE_CLOCKS)
        fail("OEN closes only after SETTLE_CLOCKS of HLD with TRK open",
             $sformatf("HLD %b, TRK %b, %0.1f clocks of hold, %0d required",
                       hld, trk, clocks_of(now - hold_quiet_since()), SETTLE_CLOCKS));
    end

    // The input exchange moves only with TRK and HLD open
    if (xch != was.xch && (trk || hld))
      fail("XCH moves only with TRK and HLD open", $sformatf("TRK %b HLD %b", trk, hld));

    // End of a frame's hold, where the next frame's preset starts
    if (preg && !was.preg && !dut.searching && frame_done && frame_tracked) begin
      last_hold_clocks = clocks_of(now - hold_start);
      check_output();
    end

    // READY rises once OUT carries a tracked frame, and falls only for a search
    if (ready && !was.ready) begin
      checks++;
      if (!track_since_wake || !oen || !hld)
        fail("READY rises after a tracked frame",
             $sformatf("OEN %b, HLD %b, tracked %b", oen, hld, track_since_wake));
    end
    if (!ready && was.ready) begin
      checks++;
      if (!(csmp && dut.searching))
        fail("READY falls only for power-down or a search", levels_text());
    end

    // Words move only at the end of a search, or on WORD_LOAD outside a search
    if (!word_valid && was.word_valid) begin
      fail("WORD_VALID falls only at reset", "fell");
    end else if (word_out != word_was || (word_valid && !was.word_valid)) begin
      if (load_seen && load_time == now)
        check(word_valid && int'(word_out) == load_value, "WORD_LOAD sets WORD_OUT and WORD_VALID",
              $sformatf("load of %0d gave %0d, valid %b", load_value, word_out, word_valid));
      else if (!(mirror_done && word_valid))
        fail("WORD_OUT moves only at a search end or a load",
             $sformatf("moved from %0d to %0d", word_was, word_out));
    end

    // Comparator decision, read as CMPCLK falls
    if (!cmpclk && was.cmpclk)
      decide(cmpq);
  endfunction

  // Held output and READY at the end of the hold
  function automatic void check_output();
    real expected;
    model.sync();
    expected = expected_out(frame_code, frame_word, frame_delay);
    checks++;
    if (model.out > expected + 0.5 * lsb() || model.out < expected - 0.5 * lsb())
      fail("OUT at the end of the hold against the code",
           $sformatf("%0.4f mV for code %0d at word %0d and delay %0d, expected %0.4f mV",
                     model.out * 1.0e3, frame_code, frame_word, frame_delay, expected * 1.0e3));
    if (chain) begin
      checks += 2;
      if (!ready)
        fail("READY high at the end of every hold", $sformatf("low after code %0d", frame_code));
      if (last_hold_clocks < MIN_HOLD)
        fail("hold of at least MIN_HOLD clocks", $sformatf("%0.1f clocks", last_hold_clocks));
    end
    check(oen_since_wake, "OEN closing checked after every wake-up",
          $sformatf("no OEN closing since PD fell, code %0d", frame_code));
    frame_done    = 1'b0;
    frame_tracked = 1'b0;
    frames_checked++;
  endfunction

  initial begin
    was = watched;
    forever begin
      @(watched or word_out);
      #(SETTLE);
      observe($realtime - SETTLE);
      was      = watched;
      word_was = word_out;
      load_seen = load_seen && load_time > $realtime - SETTLE;
    end
  end

  // ===========================================================================
  // Stimulus helpers
  // ===========================================================================
  // Inputs change on falling edges, away from the sequencer's sampling edge.

  task automatic clocks_pass(input int count);
    if (count > 0)
      #(count * CLOCK_NS);
  endtask

  task automatic pulse_word_load(input int value);
    word_in   = 13'(value);
    word_load = 1'b1;
    clocks_pass(1);
    word_load = 1'b0;
  endtask

  task automatic pulse_delay_load(input int value);
    delay_in   = 5'(value);
    delay_load = 1'b1;
    clocks_pass(1);
    delay_load = 1'b0;
  endtask

  task automatic pulse_cal();
    cal = 1'b1;
    clocks_pass(1);
    cal = 1'b0;
  endtask

  task automatic reset_macro();
    rst_n = 1'b0;
    pd    = 1'b1;
    clocks_pass(5);
    rst_n = 1'b1;
    clocks_pass(5);
  endtask

  typedef enum int {
    UNTIL_SEARCH_DONE, UNTIL_FRAMES, UNTIL_NEW_FRAME, UNTIL_FRAME_END, UNTIL_STATE,
    UNTIL_SEARCHING, UNTIL_DECISIONS, UNTIL_TRIAL
  } until_t;

  bit last_reached;

  // Waits on falling edges until the condition holds; a bound that runs out is
  // a failed check
  task automatic wait_until(input until_t kind, input int value, input int bound,
                            input string what);
    int  start_searches, start_frames, start_programs;
    bit  reached;
    start_searches = searches_done;
    start_frames   = frames_checked;
    start_programs = frame_programs;
    reached        = 1'b0;
    for (int i = 0; i < bound && !reached; i++) begin
      @(negedge clk);
      case (kind)
        UNTIL_SEARCH_DONE: reached = searches_done > start_searches;
        UNTIL_FRAMES:      reached = frames_checked >= start_frames + value;
        UNTIL_NEW_FRAME:   reached = frame_programs > start_programs;
        UNTIL_FRAME_END:   reached = dut.frame_end;
        UNTIL_STATE:       reached = int'(dut.state) == value;
        UNTIL_SEARCHING:   reached = mirror_on;
        UNTIL_DECISIONS:   reached = mirror_on && mirror_decisions >= value;
        UNTIL_TRIAL:       reached = program_on && !program_frame;
        default:           reached = 1'b1;
      endcase
    end
    checks++;
    if (!reached)
      fail(what, $sformatf("not within %0d clocks", bound));
    last_reached = reached;
  endtask

  task automatic frames_pass(input int count, input string what);
    wait_until(UNTIL_FRAMES, count, count * FRAME_BOUND, what);
  endtask

  task automatic search_completes(input string what);
    wait_until(UNTIL_SEARCH_DONE, 0, SEARCH_BOUND, what);
  endtask

  task automatic hold_reached();
    wait_until(UNTIL_NEW_FRAME, 0, FRAME_BOUND, "start of a frame");
    wait_until(UNTIL_STATE, int'(dut.S_FRAME_HOLD), FRAME_BOUND, "hold of a frame");
    clocks_pass(SETTLE_CLOCKS + 10);
  endtask

  task automatic finish_bench();
    foreach (occurrences[name])
      if (occurrences[name] > 1)
        $display("repeated: %s, %0d times", name, occurrences[name]);
    $display("check evaluations: %0d, frames checked: %0d, searches checked: %0d, OEN closings: %0d",
             checks, frames_checked, searches_done, oen_closings);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // ===========================================================================
  // Scenarios
  // ===========================================================================

  task automatic cold_wake_up();
    reset_macro();
    code = 10'd341;
    pd   = 1'b0;
    search_completes("search after a cold wake-up");
    check(searched_word > ideal_word() - 2.0 && searched_word < ideal_word() + 2.0,
          "cold wake-up word against the model's period",
          $sformatf("word %0d, period %0.2f half clocks", searched_word, ideal_word()));
    $display("cold wake-up: word %0d from thresholds %0d and %0d, model period %0.2f half clocks",
             searched_word, searched_a, searched_b, ideal_word());
    frames_pass(2, "frames after a cold wake-up");
  endtask

  task automatic warm_wake_up();
    clocks_pass(10);
    pd = 1'b1;
    clocks_pass(300);
    pd = 1'b0;
    frames_pass(2, "frames after a warm wake-up");
  endtask

  // The code moves in one phase of a frame; the frame under way keeps its own
  task automatic code_change(input int phase, input int value);
    realtime first_bit;
    wait_until(UNTIL_NEW_FRAME, 0, FRAME_BOUND, "start of a frame");
    first_bit = program_start_time;
    case (phase)
      0:  wait_until(UNTIL_FRAME_END, 0, FRAME_BOUND, "last clock of a hold");
      1: begin
        wait_until(UNTIL_FRAME_END, 0, FRAME_BOUND, "last clock of a hold");
        clocks_pass(1);
      end
      2: begin
        wait_until(UNTIL_FRAME_END, 0, FRAME_BOUND, "last clock of a hold");
        clocks_pass(2);
      end
      3: begin
        wait_until(UNTIL_FRAME_END, 0, FRAME_BOUND, "last clock of a hold");
        clocks_pass(100);
      end
      4:  clocks_pass(1000);
      5: begin
        #(first_bit + 9.5 * frame_word * HALF_NS - $realtime);
        @(negedge clk);
      end
      6: begin
        #(first_bit + 10 * frame_word * HALF_NS + 2 * CLOCK_NS - $realtime);
        @(negedge clk);
      end
      7:  wait_until(UNTIL_STATE, int'(dut.S_FRAME_ISOLATE), FRAME_BOUND, "OUT isolation");
      8:  wait_until(UNTIL_STATE, int'(dut.S_FRAME_GAP1), FRAME_BOUND, "gap before the track");
      9: begin
        wait_until(UNTIL_STATE, int'(dut.S_FRAME_TRACK), FRAME_BOUND, "track");
        clocks_pass(250);
      end
      10: wait_until(UNTIL_STATE, int'(dut.S_FRAME_GAP2), FRAME_BOUND, "gap after the track");
      11: begin
        wait_until(UNTIL_STATE, int'(dut.S_FRAME_HOLD), FRAME_BOUND, "hold");
        clocks_pass(100);
      end
      default: begin
        wait_until(UNTIL_STATE, int'(dut.S_FRAME_HOLD), FRAME_BOUND, "hold");
        clocks_pass(1000);
      end
    endcase
    code = 10'(value);
    frames_pass(2, $sformatf("frames after a code change in phase %0d", phase));
  endtask

  task automatic power_down(input string what);
    pd = 1'b1;
    clocks_pass(1);
    check(pda, "PDA one clock after PD", $sformatf("PDA low %s", what));
    clocks_pass(150);
    pd = 1'b0;
  endtask

  task automatic offset_search(input real offset, output int difference);
    model.comp_offset = offset;
    clocks_pass(10);
    pulse_cal();
    search_completes($sformatf("search with a comparator offset of %0.1f mV", offset * 1.0e3));
    check(searched_word > ideal_word() - 2.0 && searched_word < ideal_word() + 2.0,
          "word with a comparator offset against the model's period",
          $sformatf("offset %0.1f mV gave word %0d, period %0.2f half clocks", offset * 1.0e3,
                    searched_word, ideal_word()));
    difference = searched_a - searched_b;
    $display("offset %0.1f mV: word %0d from thresholds %0d and %0d", offset * 1.0e3,
             searched_word, searched_a, searched_b);
    frames_pass(2, "frames after an offset search");
  endtask

  task automatic end_search(input real tau0, input int threshold, input string what);
    model.tau0_h = tau0;
    model.tau0_l = tau0;
    clocks_pass(10);
    pulse_cal();
    search_completes(what);
    check(searched_a == threshold && searched_b == threshold,
          "thresholds at the ends of the search range",
          $sformatf("%s: thresholds %0d and %0d, expected %0d", what, searched_a, searched_b,
                    threshold));
    $display("%s: word %0d from thresholds %0d and %0d", what, searched_word, searched_a,
             searched_b);
    frames_pass(3, $sformatf("frames at the %s", what));
  endtask

  int states_reset = 0;

  task automatic reset_in_state(input int state);
    string name;
    reset_macro();
    code = 10'd700;
    pd   = 1'b0;
    wait_until(UNTIL_STATE, state, SEARCH_BOUND,
               $sformatf("reaching state %0d of the sequencer", state));
    if (!last_reached)
      return;
    name = dut.state.name();
    #(2.5);
    rst_n = 1'b0;
    #(0.01);
    checks++;
    if (!power_down_levels() || word_valid || word_out != '0 || int'(dut.state) != 0)
      fail({"outputs at reset in ", name},
           $sformatf("%s WORD_VALID %b WORD_OUT %0d state %s", levels_text(), word_valid, word_out,
                     dut.state.name()));
    #(7.49);
    pd = 1'b1;
    clocks_pass(3);
    rst_n = 1'b1;
    clocks_pass(5);
    checks++;
    if (!power_down_levels() || word_valid)
      fail({"levels after reset in ", name},
           $sformatf("%s WORD_VALID %b", levels_text(), word_valid));
    states_reset++;
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    int plus, zero, minus;
    int loads [4];

    wait (model.loaded);
    @(negedge clk);

    // Cold and warm wake-up
    cold_wake_up();
    warm_wake_up();

    // Code changes in every phase of the frame
    for (int phase = 0; phase <= 12; phase++)
      code_change(phase, (phase % 2 == 0) ? 682 - phase : 341 + phase);
    code = 10'd512;
    frames_pass(1, "frame of code 512");
    code = 10'd511;
    frames_pass(1, "frame of code 511");
    code = 10'd1008;
    frames_pass(1, "frame of code 1008");
    code = 10'd16;
    frames_pass(2, "frames of code 16");

    // Tdel from the delay register
    hold_reached();
    pulse_delay_load(0);
    code = 10'd511;
    frames_pass(2, "frames with Tdel of 0");
    hold_reached();
    pulse_delay_load(31);
    code = 10'd512;
    frames_pass(2, "frames with Tdel of 31 clocks");
    hold_reached();
    pulse_delay_load(DELAY_RESET);
    frames_pass(2, "frames with Tdel of 9 clocks");

    // Words loaded from outside, at both ends of the search range
    loads = '{M_LOW, M_HIGH, 4450, searched_word};
    foreach (loads[i]) begin
      hold_reached();
      pulse_word_load(loads[i]);
      check(int'(word_out) == loads[i] && word_valid, "WORD_LOAD read back",
            $sformatf("load of %0d read back as %0d", loads[i], word_out));
      code = 10'd682;
      frames_pass(3, $sformatf("frames at loaded word %0d", loads[i]));
    end

    // CAL during operation, with a WORD_LOAD in the search that must be ignored
    wait_until(UNTIL_NEW_FRAME, 0, FRAME_BOUND, "start of a frame");
    clocks_pass(500);
    pulse_cal();
    wait_until(UNTIL_SEARCHING, 0, FRAME_BOUND + 2000, "search after CAL");
    wait_until(UNTIL_DECISIONS, 6, SEARCH_BOUND, "half of the requested search");
    pulse_word_load(1234);
    search_completes("search after CAL");
    check(int'(word_out) != 1234, "WORD_LOAD ignored during a search", "the load was taken");
    frames_pass(2, "frames after a requested search");

    // Power-down during the bits, the track, a requested search and a cold search
    wait_until(UNTIL_NEW_FRAME, 0, FRAME_BOUND, "start of a frame");
    clocks_pass(1000);
    power_down("during the bits");
    frames_pass(2, "frames after power-down during the bits");
    wait_until(UNTIL_STATE, int'(dut.S_FRAME_TRACK), FRAME_BOUND, "track");
    clocks_pass(200);
    power_down("during the track");
    frames_pass(2, "frames after power-down during the track");
    clocks_pass(10);
    pulse_cal();
    wait_until(UNTIL_DECISIONS, 5, SEARCH_BOUND, "five decisions of a requested search");
    wait_until(UNTIL_TRIAL, 0, SEARCH_BOUND, "trial of a requested search");
    clocks_pass(500);
    power_down("during a trial bit of a requested search");
    frames_pass(2, "frames after power-down during a requested search");
    reset_macro();
    pd = 1'b0;
    wait_until(UNTIL_DECISIONS, 9, SEARCH_BOUND, "nine decisions of a cold search");
    wait_until(UNTIL_STATE, int'(dut.S_COMPARE), SEARCH_BOUND, "decision of a cold search");
    clocks_pass(100);
    power_down("during a decision of a cold search");
    search_completes("search after power-down during a cold search");
    frames_pass(2, "frames after power-down during a cold search");

    // CAL during a warm wake-up searches instead of converting
    pd = 1'b1;
    clocks_pass(100);
    pd = 1'b0;
    clocks_pass(500);
    pulse_cal();
    search_completes("search requested during a warm wake-up");
    frames_pass(1, "frame after a search requested during a warm wake-up");

    // Comparator offsets of both signs
    offset_search(0.0, zero);
    offset_search(0.027, plus);
    offset_search(-0.027, minus);
    check(plus > zero && zero > minus, "threshold difference follows the offset sign",
          $sformatf("threshold differences %0d, %0d and %0d for offsets of +27, 0 and -27 mV",
                    plus, zero, minus));
    model.comp_offset = 0.0;

    // Both ends of the search, and the widest threshold difference
    end_search(10.0e-6, M_LOW, "smallest word");
    end_search(60.0e-6, M_HIGH, "largest word");
    model.tau0_h = 25.0e-6;
    model.tau0_l = 25.0e-6;
    model.comp_offset = 1.0;
    clocks_pass(10);
    pulse_cal();
    search_completes("search with a full-scale offset");
    check(searched_a == M_HIGH && searched_b == M_LOW, "thresholds at a full-scale offset",
          $sformatf("full-scale offset gave thresholds %0d and %0d", searched_a, searched_b));
    $display("full-scale offset: word %0d from thresholds %0d and %0d", searched_word, searched_a,
             searched_b);
    frames_pass(2, "frames after a full-scale offset");
    model.comp_offset = 0.0;

    // Reset in every state of the state machine
    for (int state = 0; state < dut.state.num(); state++)
      reset_in_state(state);
    check(frames_checked > 0 && searches_done > 0, "frames and searches checked",
          $sformatf("%0d frames, %0d searches", frames_checked, searches_done));
    check(states_reset == dut.state.num(), "reset applied in every state",
          $sformatf("reset applied in %0d of %0d states", states_reset, dut.state.num()));

    finish_bench();
  end

endmodule
