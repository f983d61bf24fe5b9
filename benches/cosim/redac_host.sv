// -----------------------------------------------------------------------------
// redac_host.sv  Bench host around the sequencer for co-simulation
// -----------------------------------------------------------------------------
// One input vector and one output vector, because vlnggen reorders ports.
//   din  = {SEL[2:0], CMPQ}
//   dout = {WAKE, DONE, MARK, READY, XCH, OEN, PDA, CMPCLK, CSMP, HLD, TRK, PRER, PREG, DRVL, DRVH}

`timescale 1ns/1ps

module redac_host (
  input  logic [3:0]  din,
  output logic [14:0] dout
);

  localparam int FRAME_CLOCKS = 25000;
  localparam int MARK_CLOCKS  = 100;
  localparam int TYPICAL_WORD = 3466;

  // Scenarios
  localparam logic [2:0] RUN_CONV   = 3'd1;
  localparam logic [2:0] RUN_WAKEUP = 3'd2;
  localparam logic [2:0] RUN_PDOWN  = 3'd3;
  localparam logic [2:0] RUN_SUPPLY = 3'd4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
  logic        cal = 1'b0;
  logic [9:0]  code = 10'd16;
  logic [12:0] word_in = 13'(TYPICAL_WORD);
  logic        word_load = 1'b0;
  logic [4:0]  delay_in = 5'd0;
  logic        delay_load = 1'b0;
  logic        done = 1'b0;

  logic [12:0] word_out;
  logic        word_valid, ready;
  logic        drvh, drvl, preg, prer, trk, hld, csmp, cmpclk, pda, oen, xch;

  // 100 MHz clock, inside the digital domain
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
    .CMPQ       (din[0])
  );

  // Frame end marker, the last microsecond of every hold
  logic mark;
  assign mark = (sequencer.state == sequencer.S_FRAME_HOLD) &&
                (sequencer.frame_count >= 15'(FRAME_CLOCKS - MARK_CLOCKS));

  assign dout = {~pd, done, mark, ready, xch, oen, pda, cmpclk, csmp, hld, trk, prer, preg, drvl, drvh};

  // Codes per frame for the conversion bench
  localparam int CONV_FRAMES = 12;
  logic [9:0] conv_codes [CONV_FRAMES] = '{10'd16, 10'd16, 10'd1008, 10'd1008,
                                           10'd511, 10'd511, 10'd512, 10'd512,
                                           10'd511, 10'd511, 10'd512, 10'd512};
  localparam int NODELAY_FROM = 8;

  // Inputs change on falling edges, away from the sequencer's sampling edge
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_frames(input int count);
    repeat (count) begin
      @(posedge mark);
    end
    clocks(1);
  endtask

  initial begin
    clocks(10);
    rst_n = 1'b1;
    clocks(200);

    case (din[3:1])
      RUN_CONV: begin
        code = conv_codes[0];
        pd   = 1'b0;
        @(posedge word_valid);
        $display("word_found = %0d", word_out);
        $display("word_order_a = %0d", sequencer.word_a);
        $display("word_order_b = %0d", sequencer.word_b);
        for (int frame = 0; frame < CONV_FRAMES; frame++) begin
          @(posedge mark);
          clocks(1);
          if (frame + 1 < CONV_FRAMES) begin
            code = conv_codes[frame + 1];
            if (frame + 1 == NODELAY_FROM) begin
              delay_in   = 5'd0;
              delay_load = 1'b1;
              clocks(1);
              delay_load = 1'b0;
            end
          end
        end
        clocks(MARK_CLOCKS + 10);
        done = 1'b1;
      end

      RUN_WAKEUP: begin
        code = 10'd1008;
        pd   = 1'b0;
        @(posedge word_valid);
        $display("word_found = %0d", word_out);
        wait_frames(1);
        clocks(MARK_CLOCKS + 10);
        pd = 1'b1;
        clocks(5000);
        pd = 1'b0;
        wait_frames(2);
        clocks(MARK_CLOCKS + 10);
        done = 1'b1;
      end

      // Power-down entered after two conversions of code 1008
      RUN_PDOWN: begin
        code      = 10'd1008;
        word_load = 1'b1;
        clocks(1);
        word_load = 1'b0;
        pd        = 1'b0;
        wait_frames(2);
        pd = 1'b1;
        clocks(8000);
        done = 1'b1;
      end

      RUN_SUPPLY: begin
        code      = 10'd512;
        word_load = 1'b1;
        clocks(1);
        word_load = 1'b0;
        pd        = 1'b0;
        wait_frames(5);
        clocks(MARK_CLOCKS + 10);
        done = 1'b1;
      end

      default: begin
        $display("redac_host: unknown scenario %0d", din[3:1]);
        done = 1'b1;
      end
    endcase
  end

endmodule
