// Trim code selection, rounding successive-approximation search and code shift-out for Stavra.

module stavra_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic [4:0] trim,      // fuse code, used in normal mode
  input  logic       comp,      // high when VFORCE is above VREF
  input  logic       en,        // power-down when low
  output logic [4:0] code,
  output logic       half,      // selects the half tap below the trial code
  output logic       comp_en,
  output logic       sdo,
  output logic       done
);

  typedef enum logic [1:0] {IDLE, SEARCH, SHIFT, HOLD} state_t;

  // RESET SYNCHRONISER
  // EN low resets the logic as RST_N does: at once, and released on a clock edge.
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       reset_in_n;

  assign reset_in_n = rst_n && en;

  always_ff @(posedge clk or negedge reset_in_n)
    if (!reset_in_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST SYNCHRONISER
  // TEST low clears the synchroniser at once, like a reset. A low that falls between two
  // clock edges would otherwise go unseen, and the old result would return with TEST.
  logic [1:0] test_sync;
  logic       test_s;
  logic       test_clear_n;

  assign test_clear_n = reset_n && test;

  always_ff @(posedge clk or negedge test_clear_n)
    if (!test_clear_n) test_sync <= 2'b00;
    else               test_sync <= {test_sync[0], 1'b1};

  assign test_s = test_sync[1];

  // SEARCH AND SHIFT
  state_t     state;
  logic [4:0] code_reg;
  logic [2:0] bit_index;        // trial bit, then the bit on SDO
  logic       second_period;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      code_reg      <= 5'b00000;
      bit_index     <= 3'd4;
      second_period <= 1'b0;
      sdo           <= 1'b0;
    end else if (!test_s) begin
      state         <= IDLE;
      code_reg      <= 5'b00000;
      bit_index     <= 3'd4;
      second_period <= 1'b0;
      sdo           <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state         <= SEARCH;
          code_reg      <= 5'b10000;
          bit_index     <= 3'd4;
          second_period <= 1'b0;
        end

        SEARCH: begin
          second_period <= !second_period;
          if (second_period) begin
            // The comparator decided on the falling edge of this period.
            code_reg[bit_index] <= comp;
            if (bit_index == 3'd0) begin
              state     <= SHIFT;
              bit_index <= 3'd4;
            end else begin
              code_reg[bit_index - 3'd1] <= 1'b1;
              bit_index                  <= bit_index - 3'd1;
            end
          end
        end

        SHIFT: begin
          sdo <= code_reg[bit_index];
          if (bit_index == 3'd0) state <= HOLD;
          else                   bit_index <= bit_index - 3'd1;
        end

        HOLD: sdo <= 1'b0;

        default: state <= IDLE;
      endcase
    end

  // OUTPUTS
  // The raw TEST gates the outputs so that dropping it returns CODE to TRIM
  // and removes COMP_EN at once, with or without a clock.
  logic active;

  assign active  = test && test_s && state != IDLE;
  assign code    = active ? code_reg : trim;
  assign half    = active && state == SEARCH;
  assign comp_en = active && state == SEARCH;
  assign done    = active && (state == SHIFT || state == HOLD);

endmodule
