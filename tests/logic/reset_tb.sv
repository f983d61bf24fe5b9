// -----------------------------------------------------------------------------
// reset_tb.sv  Sequencer outputs known from reset, unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CLOCKS = 20;
  localparam int RUN_CLOCKS   = 20000;
  localparam int OUTPUT_BITS  = 26;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        pd = 1'bx;
  logic        cal = 1'bx;
  logic        word_load = 1'bx;
  logic        delay_load = 1'bx;
  logic        cmpq = 1'bx;
  logic [9:0]  code = 'x;
  logic [12:0] word_in = 'x;
  logic [4:0]  delay_in = 'x;

  logic [12:0] word_out;
  logic        word_valid, ready, drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch;

  redac_seq dut (
    .CLK(clk), .RST_N(rst_n), .CODE(code), .PD(pd), .CAL(cal), .WORD_IN(word_in),
    .WORD_LOAD(word_load), .DELAY_IN(delay_in), .DELAY_LOAD(delay_load), .WORD_OUT(word_out),
    .WORD_VALID(word_valid), .READY(ready), .DRVH(drvh), .DRVL(drvl), .PREG(preg), .PRER(prer),
    .TRK(trk), .HLD(hld), .CSMP(csmp), .CMPCLK(cmpclk), .PDA(pda), .OEN(oen), .XCH(xch),
    .CMPQ(cmpq));

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {word_out, word_valid, ready, drvh, drvl, preg, prer, trk, hld, csmp, cmpclk,
                    pda, oen, xch};

  string names [OUTPUT_BITS];

  initial begin
    for (int bit_index = 0; bit_index < 13; bit_index++)
      names[OUTPUT_BITS - 13 + bit_index] = $sformatf("WORD_OUT[%0d]", bit_index);
    names[12] = "WORD_VALID";
    names[11] = "READY";
    names[10] = "DRVH";
    names[9]  = "DRVL";
    names[8]  = "PREG";
    names[7]  = "PRER";
    names[6]  = "TRK";
    names[5]  = "HLD";
    names[4]  = "CSMP";
    names[3]  = "CMPCLK";
    names[2]  = "PDA";
    names[1]  = "OEN";
    names[0]  = "XCH";
  end

  // Unknown output bits at every clock edge once reset is asserted
  logic checking = 1'b0;
  int   unknown = 0;
  int   edges = 0;

  task automatic check_outputs(input string at);
    edges++;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        if (unknown < 20)
          $display("reset_tb: %s is %b at %0t (%s)", names[bit_index], outputs[bit_index], $time, at);
        unknown++;
      end
  endtask

  always @(clk) if (checking) check_outputs("clock edge");

  // Comparator decisions from a fixed-seed LFSR
  logic [15:0] lfsr = 16'hACE1;
  always @(posedge cmpclk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmpq <= lfsr[0];
  end

  // Progress through the cold wake-up and the first search trials
  int share_pulses = 0;
  int decisions = 0;
  always @(posedge csmp) if (checking && rst_n === 1'b1) share_pulses++;
  always @(negedge cmpclk) if (checking && rst_n === 1'b1) decisions++;

  initial begin
    // Reset asserted with the clock and every other input unknown
    #2 rst_n = 1'b0;
    #1 checking = 1'b1;
    check_outputs("reset asserted");
    #7;
    repeat (RESET_CLOCKS) begin
      clk = 1'b0;
      #5 clk = 1'b1;
      #5;
    end

    // Legal inputs, then release on a falling edge: a cold start with no word
    clk        = 1'b0;
    pd         = 1'b1;
    cal        = 1'b0;
    code       = 10'd512;
    word_in    = '0;
    word_load  = 1'b0;
    delay_in   = '0;
    delay_load = 1'b0;
    cmpq       = 1'b0;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    rst_n = 1'b1;
    #5 clk = 1'b1;

    for (int cycle = 0; cycle < RUN_CLOCKS; cycle++) begin
      #5 clk = 1'b0;
      if (cycle == 10) pd = 1'b0;
      #5 clk = 1'b1;
    end
    #1 check_outputs("end of run");

    // The run must have reached the search after the wake-up
    if (share_pulses < 2 || decisions < 2) begin
      $display("reset_tb: the run stopped short of two search decisions (%0d shares, %0d decisions)",
               share_pulses, decisions);
      $fatal(1, "incomplete run");
    end
    $display("reset_tb: %0d output bits checked at %0d samples, %0d shares, %0d decisions",
             OUTPUT_BITS, edges, share_pulses, decisions);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
