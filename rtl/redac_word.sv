// -----------------------------------------------------------------------------
// redac_word.sv  Period word from the two search thresholds
// -----------------------------------------------------------------------------

// word = round((A + B + 1) / 2 - (A - B)^2 ln2 / (4 (A + B + 1)))
//
// A and B are the thresholds of orders A and B, so the mean of A + 1/2 and
// B + 1/2 is (A + B + 1) / 2, and 8 M in the second-order term is 4 (A + B + 1).
// The term is formed one bit a clock: the square, the product with ln2 and a
// restoring division that rounds to the nearest 2^-10 half clock.

module redac_word #(
  parameter int FRACTION_BITS = 10
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        START,
  input  logic [12:0] THRESHOLD_A,
  input  logic [12:0] THRESHOLD_B,
  output logic [12:0] WORD,
  output logic        DONE
);

  // ln2 to 16 bits, 45426 / 65536 = 0.6931458
  localparam logic [15:0] LN2 = 16'd45426;

  localparam int QUOTIENT_BITS = 20;
  localparam int DIVISOR_SHIFT = 18 - FRACTION_BITS;

  typedef enum logic [2:0] {W_IDLE, W_SQUARE, W_SCALE, W_BIAS, W_DIVIDE, W_ROUND} word_state_t;

  word_state_t state;
  logic [4:0]  step;

  logic [13:0] sum;
  logic [12:0] difference;
  logic [25:0] square;
  logic [41:0] remainder;
  logic [21:0] divisor;
  logic [19:0] quotient;
  logic [24:0] rounded;

  assign rounded = ({11'd0, sum} + 25'd1) << (FRACTION_BITS - 1);

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state      <= W_IDLE;
      step       <= '0;
      sum        <= '0;
      difference <= '0;
      square     <= '0;
      remainder  <= '0;
      divisor    <= '0;
      quotient   <= '0;
      WORD       <= '0;
      DONE       <= 1'b0;
    end else begin
      DONE <= 1'b0;
      case (state)

        W_IDLE: if (START) begin
          sum        <= {1'b0, THRESHOLD_A} + {1'b0, THRESHOLD_B} + 14'd1;
          difference <= (THRESHOLD_A > THRESHOLD_B) ? THRESHOLD_A - THRESHOLD_B
                                                    : THRESHOLD_B - THRESHOLD_A;
          square     <= '0;
          step       <= 5'd12;
          state      <= W_SQUARE;
        end

        // Square, shift and add from the top bit
        W_SQUARE: begin
          square <= (square << 1) + (difference[step[3:0]] ? {13'd0, difference} : 26'd0);
          if (step == 5'd0) begin
            remainder <= '0;
            step      <= 5'd15;
            state     <= W_SCALE;
          end else
            step <= step - 5'd1;
        end

        // Times ln2
        W_SCALE: begin
          remainder <= (remainder << 1) + (LN2[step[3:0]] ? {16'd0, square} : 42'd0);
          if (step == 5'd0) begin
            divisor <= {8'd0, sum} << DIVISOR_SHIFT;
            state   <= W_BIAS;
          end else
            step <= step - 5'd1;
        end

        // Half the divisor added, so that the quotient rounds to nearest
        W_BIAS: begin
          remainder <= remainder + {21'd0, divisor[21:1]};
          quotient  <= '0;
          step      <= 5'(QUOTIENT_BITS - 1);
          state     <= W_DIVIDE;
        end

        W_DIVIDE: begin
          if (remainder >= ({20'd0, divisor} << step)) begin
            remainder <= remainder - ({20'd0, divisor} << step);
            quotient  <= (quotient << 1) | 20'd1;
          end else
            quotient  <= quotient << 1;
          if (step == 5'd0)
            state <= W_ROUND;
          else
            step <= step - 5'd1;
        end

        W_ROUND: begin
          WORD  <= 13'((rounded - {5'd0, quotient}) >> FRACTION_BITS);
          DONE  <= 1'b1;
          state <= W_IDLE;
        end

        default: state <= W_IDLE;
      endcase
    end

endmodule
