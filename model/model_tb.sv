// -----------------------------------------------------------------------------
// model_tb.sv  Conversion runs of the sequencer on the model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

  // Bounds in clocks: a search of 24 trials at the longest word, and a frame
  // stretched by the longest word
  localparam int SEARCH_LIMIT = 400000;
  localparam int FRAME_LIMIT  = 40000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        cal = 1'b0;
  logic [9:0]  code = '0;
  logic [12:0] word_in = '0;
  logic        word_load = 1'b0;
  logic [4:0]  delay_in = '0;
  logic        delay_load = 1'b0;

  logic [12:0] word_out;
  logic        word_valid, ready;
  logic        drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch, cmpq;

  always #5 clk = ~clk;

  redac_seq sequencer (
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
  // Watchdog
  // ===========================================================================

  longint clocks   = 0;
  longint deadline = SEARCH_LIMIT;
  string  awaited  = "the first frame";

  always @(posedge clk) begin
    clocks <= clocks + 1;
    if (clocks > deadline)
      $fatal(1, "model_tb: %s did not come within its bound of clocks", awaited);
  end

  task automatic expect_within(input int bound, input string what);
    deadline = clocks + bound;
    awaited  = what;
  endtask

  // Inputs change on falling edges, away from the sequencer's sampling edge
  task automatic clocks_pass(input int count);
    repeat (count) @(negedge clk);
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  int codes [$];
  int frames = 2;
  int out_file;

  task automatic read_codes(input string path);
    string line, words [$];
    int    file, number;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      model.split_words(line, words);
      if (words.size() == 0)
        continue;
      if (words.size() != 1 || !is_code(words[0]))
        $fatal(1, "model_tb: %s line %0d is not a code from 0 to 1023", path, number);
      codes.push_back(words[0].atoi());
    end
    $fclose(file);
    if (codes.size() == 0)
      $fatal(1, "model_tb: %s holds no code", path);
  endtask

  function automatic bit is_code(input string word);
    if (word.len() == 0 || word.len() > 4)
      return 1'b0;
    for (int i = 0; i < word.len(); i++)
      if (word.getc(i) < "0" || word.getc(i) > "9")
        return 1'b0;
    return word.atoi() <= 1023;
  endfunction

  initial begin
    string codes_path, out_path;
    int    word, delay;
    bit    warm;

    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_tb: give +codes=FILE");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "model_tb: give +out=FILE");
    void'($value$plusargs("frames=%d", frames));
    if (frames < 1)
      $fatal(1, "model_tb: +frames must be at least 1");
    read_codes(codes_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "model_tb: cannot write %s", out_path);

    clocks_pass(10);
    rst_n = 1'b1;
    clocks_pass(10);

    if ($value$plusargs("delay=%d", delay)) begin
      if (delay < 0 || delay > 31)
        $fatal(1, "model_tb: +delay must be 0 to 31 clocks");
      delay_in   = 5'(delay);
      delay_load = 1'b1;
      clocks_pass(1);
      delay_load = 1'b0;
    end

    warm = $value$plusargs("word=%d", word);
    if (warm) begin
      if (word < 1 || word > 8191)
        $fatal(1, "model_tb: +word must fit 13 bits");
      word_in   = 13'(word);
      word_load = 1'b1;
      clocks_pass(1);
      word_load = 1'b0;
    end

    // Wake-up, with a search unless a word was loaded
    code = 10'(codes[0]);
    pd   = 1'b0;
    if (warm) begin
      $display("word_loaded = %0d", word_out);
    end else begin
      expect_within(SEARCH_LIMIT, "WORD_VALID");
      wait (word_valid);
      $display("word_found = %0d", word_out);
      $display("word_order_a = %0d", sequencer.word_a);
      $display("word_order_b = %0d", sequencer.word_b);
    end

    // Conversions from here on are read by the frame reader below
    expect_within(FRAME_LIMIT, "the end of a frame");
    converting = 1'b1;
  end

  // ===========================================================================
  // Frame reader
  // ===========================================================================
  // OUT is read on the last clock of each hold. The reader is a plain clocked
  // block rather than a waiting process, which keeps long runs fast.

  bit converting = 1'b0;
  int code_index = 0;
  int frame_index = 0;

  always @(negedge clk)
    if (converting && sequencer.frame_end) begin
      model.sync();
      $fdisplay(out_file, "%0d %0d %0d %.9f %.9f", codes[code_index], frame_index, word_out,
                model.out, model.nrc_release);
      expect_within(FRAME_LIMIT, "the end of a frame");
      frame_index++;
      if (frame_index == frames) begin
        frame_index = 0;
        code_index++;
        if (code_index == codes.size()) begin
          $fclose(out_file);
          $finish;
        end
        code = 10'(codes[code_index]);
      end
    end

endmodule
