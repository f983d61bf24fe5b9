// -----------------------------------------------------------------------------
// word_tb.sv  Corrected period word against the exact formula
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module word_tb;

  localparam int M_LOW  = 2048;
  localparam int M_HIGH = 6143;

  // A word within this of a rounding boundary may round either way
  localparam real BOUNDARY = 1.0 / 512.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [12:0] threshold_a = '0;
  logic [12:0] threshold_b = '0;
  logic [12:0] word;
  logic        done;

  int differences [14] = '{0, 1, 2, 3, 5, 8, 13, 27, 64, 150, 346, 700, 1500, 4095};
  int checked = 0;
  int boundary = 0;
  int errors = 0;

  always #5 clk = ~clk;

  redac_word dut (
    .CLK(clk), .RST_N(rst_n), .START(start), .THRESHOLD_A(threshold_a),
    .THRESHOLD_B(threshold_b), .WORD(word), .DONE(done));

  task automatic check(input int a, input int b);
    real exact, fraction;
    int  expected;
    @(negedge clk);
    threshold_a = 13'(a);
    threshold_b = 13'(b);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge done);
    @(negedge clk);
    exact    = (a + b + 1) / 2.0 - real'((a - b) * (a - b)) * $ln(2.0) / (4.0 * (a + b + 1));
    expected = int'($floor(exact + 0.5));
    fraction = exact + 0.5 - $floor(exact + 0.5);
    checked++;
    if ((fraction > 0.0 && fraction < BOUNDARY) || fraction > 1.0 - BOUNDARY) begin
      boundary++;
      if (int'(word) != expected && int'(word) != expected - 1 && int'(word) != expected + 1) begin
        $display("FAIL A %0d B %0d gave %0d, exact %f", a, b, word, exact);
        errors++;
      end
    end else if (int'(word) != expected) begin
      if (errors < 20)
        $display("FAIL A %0d B %0d gave %0d, exact %f", a, b, word, exact);
      errors++;
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Every threshold of the search range, with differences of both signs
    for (int a = M_LOW; a <= M_HIGH; a++)
      foreach (differences[k]) begin
        if (a + differences[k] <= M_HIGH) check(a, a + differences[k]);
        if (differences[k] != 0 && a - differences[k] >= M_LOW) check(a, a - differences[k]);
      end

    if (errors == 0) $display("PASS %0d words, %0d within %f of a rounding boundary", checked, boundary, BOUNDARY);
    else             $display("FAIL %0d of %0d words", errors, checked);
    $finish;
  end

endmodule
