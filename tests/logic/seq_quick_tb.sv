// -----------------------------------------------------------------------------
// seq_quick_tb.sv  Quick sequencer check on an ideal RC network
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_quick_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        cal = 1'b0;
  logic        word_load = 1'b0;
  logic        delay_load = 1'b0;
  logic [9:0]  code = 10'd512;
  logic [12:0] word_in = '0;
  logic [12:0] word_out;
  logic [4:0]  delay_in = '0;
  logic        word_valid, ready, drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch;
  logic        cmpq = 1'b0;

  // Network: 25 us, 0.8 V reference, 32 pF network and 4 pF Ccal, comparator offset 10 mV
  real tau_ns = 25000.0;
  real vref   = 0.8;
  real offset = 0.010;
  real v      = 0.0;
  real vcal   = 0.0;
  int  errors = 0;

  always #5 clk = ~clk;

  redac_seq dut (
    .CLK(clk), .RST_N(rst_n), .CODE(code), .PD(pd), .CAL(cal), .WORD_IN(word_in),
    .WORD_LOAD(word_load), .DELAY_IN(delay_in), .DELAY_LOAD(delay_load), .WORD_OUT(word_out),
    .WORD_VALID(word_valid), .READY(ready), .DRVH(drvh), .DRVL(drvl), .PREG(preg), .PRER(prer),
    .TRK(trk), .HLD(hld), .CSMP(csmp), .CMPCLK(cmpclk), .PDA(pda), .OEN(oen), .XCH(xch),
    .CMPQ(cmpq));

  // Network, one half clock at a time
  always @(clk) begin
    real decay;
    decay = $exp(-5.0 / tau_ns);
    if (preg)              v = 0.0;
    else if (prer)         v = vref;
    else if (drvh && !drvl) v = vref + (v - vref) * decay;
    else if (drvl && !drvh) v = v * decay;
    if (csmp) begin
      v    = (v * 32.0 + vcal * 4.0) / 36.0;
      vcal = v;
    end
  end

  always @(posedge cmpclk) cmpq = (v > vcal + offset);

  // Overlap checks
  always @(clk) begin
    if (drvh && drvl) begin
      $display("FAIL DRVH and DRVL overlap at %0t", $time);
      errors++;
    end
    if (trk && hld) begin
      $display("FAIL TRK and HLD overlap at %0t", $time);
      errors++;
    end
    if (preg && prer) begin
      $display("FAIL PREG and PRER overlap at %0t", $time);
      errors++;
    end
  end

  // Both track transitions leave two clocks with TRK and HLD open
  realtime hold_fell, track_fell;
  always @(negedge hld) hold_fell = $realtime;
  always @(negedge trk) track_fell = $realtime;
  always @(posedge trk) if (!pd && $realtime - hold_fell < 20.0) begin
    $display("FAIL track closed %0.1f ns after hold opened", $realtime - hold_fell);
    errors++;
  end
  always @(posedge hld) if ($realtime - track_fell < 20.0) begin
    $display("FAIL hold closed %0.1f ns after track opened", $realtime - track_fell);
    errors++;
  end

  // OUT is isolated through track, and the inputs are exchanged only while BIN floats
  realtime output_opened;
  always @(negedge oen) output_opened = $realtime;
  always @(negedge hld) if (!pd && $realtime - output_opened < 20.0) begin
    $display("FAIL hold opened %0.1f ns after OUT was isolated", $realtime - output_opened);
    errors++;
  end
  always @(clk) if (!pd && trk && oen) begin
    $display("FAIL OUT connected during track at %0t", $time);
    errors++;
  end
  always @(xch) if (!pd && (trk || hld)) begin
    $display("FAIL XCH changed with TRK or HLD closed at %0t", $time);
    errors++;
  end

  // Network at the end of each conversion, read as the track opens
  real held;
  always @(negedge trk) held = v;

  task automatic expect_code(input int value, input real expected);
    code = 10'(value);
    repeat (2) @(posedge hld);
    if (held / vref * 1024.0 < expected - 0.5 || held / vref * 1024.0 > expected + 0.5) begin
      $display("FAIL code %0d gave %f LSB, expected %f", value, held / vref * 1024.0, expected);
      errors++;
    end
  endtask

  // Bit lengths, hold and frame period at a loaded word. A word too long for
  // the 25,000-clock frame must stretch it and keep MIN_HOLD clocks of hold.
  localparam int MIN_HOLD = 1000;

  realtime high_rose, track_rose, track_opened;
  int      short_bits, long_bits;
  always @(posedge drvh) high_rose = $realtime;
  always @(negedge drvh) if (!pd && !preg && !prer) begin
    if ($realtime - high_rose == word_out * 5.0) long_bits++;
    else                                         short_bits++;
  end

  task automatic check_frame(input logic [12:0] value, input logic stretched);
    realtime period, hold, longest;
    @(negedge clk);
    word_in   = value;
    word_load = 1'b1;
    @(negedge clk);
    word_load = 1'b0;
    code = 10'h155;
    repeat (2) @(posedge trk);
    short_bits = 0;
    long_bits  = 0;
    track_rose = $realtime;
    @(negedge trk);
    track_opened = $realtime;
    @(posedge preg);
    hold = $realtime - track_opened;
    @(posedge trk);
    period = $realtime - track_rose;
    if (short_bits != 0 || long_bits != 5) begin
      $display("FAIL word %0d: %0d high bits of %0d clocks, %0d of another length",
               value, long_bits, value / 2.0, short_bits);
      errors++;
    end
    if (hold < MIN_HOLD * 10.0) begin
      $display("FAIL word %0d: hold of %0.0f ns", value, hold);
      errors++;
    end
    // Preset, bits, Tdel, gaps and track, then the least hold
    longest = (200 + value * 5.0 + 8 + 506 + MIN_HOLD + 10) * 10.0;
    if (stretched ? (period <= 250000.0 || period > longest) : period != 250000.0) begin
      $display("FAIL word %0d: frame of %0.0f ns", value, period);
      errors++;
    end
  endtask

  initial begin
    real ideal, gain;
    int  searched;
    if ($value$plusargs("tau=%f", tau_ns))
      $display("network tau %0.1f ns", tau_ns);
    ideal = tau_ns * $ln(2.0) / 5.0;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    repeat (100) @(negedge clk);
    pd = 1'b0;
    wait (word_valid);
    if (word_out < ideal - 1.0 || word_out > ideal + 1.0) begin
      $display("FAIL word %0d, ideal %f", word_out, ideal);
      errors++;
    end

    // Tdel of 9 clocks loses 90 ns of 25 us
    gain = $exp(-90.0 / tau_ns);
    expect_code(511, 511.0 * gain);
    expect_code(1008, 1008.0 * gain);

    @(negedge clk);
    delay_in   = 5'd0;
    delay_load = 1'b1;
    @(negedge clk);
    delay_load = 1'b0;
    expect_code(16, 16.0);

    // A search requested in operation keeps OUT on the held code
    @(negedge clk);
    cal = 1'b1;
    @(negedge clk);
    cal = 1'b0;
    wait (dut.searching);
    repeat (2) @(negedge clk);
    if (ready) begin
      $display("FAIL READY stayed high during a requested search");
      errors++;
    end
    while (dut.searching) begin
      @(negedge clk);
      if (!hld || !oen || trk) begin
        $display("FAIL OUT not held during a requested search at %0t", $time);
        errors++;
        break;
      end
    end
    @(posedge ready);
    searched = word_out;
    if (word_out < ideal - 1.0 || word_out > ideal + 1.0) begin
      $display("FAIL word %0d after a requested search, ideal %f", word_out, ideal);
      errors++;
    end

    // Words at both ends of the search range
    check_frame(13'd2048, 1'b0);
    check_frame(13'd6143, 1'b1);

    if (errors == 0) $display("PASS word %0d ideal %f", searched, ideal);
    else             $display("FAIL %0d errors", errors);
    $finish;
  end

endmodule
