`timescale 1us / 1ns

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       init,
    output logic       cal,
    output logic [6:0] code,
    output logic       cmp_clk,
    output logic       done
);

  localparam int WAIT_CYCLES = 3;
  localparam int BIT_CYCLES = 3;
  localparam int LAST_CYCLE = WAIT_CYCLES + 7 * BIT_CYCLES;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [4:0] cycle;
  logic [2:0] bit_index;
  logic       strobe_due;

  // a bit slot ends on the rising edge that reads cmp
  wire slot_end = (cycle + 5'd1 >= 5'(WAIT_CYCLES + BIT_CYCLES))
                  && ((cycle + 5'd1 - 5'(WAIT_CYCLES)) % 5'(BIT_CYCLES) == 5'd0);

  // rst_n is released asynchronously by the power-on reset, so its release is synchronised
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle     <= '0;
      bit_index <= 3'd6;
      init      <= 1'b1;
      cal       <= 1'b1;
      code      <= 7'd64;
      done      <= 1'b0;
    end else if (!done) begin
      cycle <= cycle + 5'd1;
      init  <= 1'b0;
      if (slot_end) begin
        // keep the bit while vout is above vcm: a higher code lowers vout
        code[bit_index] <= cmp;
        if (bit_index != 3'd0) begin
          code[bit_index-3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end
      if (cycle + 5'd1 == 5'(LAST_CYCLE)) begin
        done <= 1'b1;
        cal  <= 1'b0;
      end
    end
  end

  // strobe in the second half of each slot's third cycle
  assign strobe_due = !done && (cycle >= 5'(WAIT_CYCLES + BIT_CYCLES - 1))
                      && ((cycle - 5'(WAIT_CYCLES + BIT_CYCLES - 1)) % 5'(BIT_CYCLES) == 5'd0);

  // strobe window: opened on the falling edge, closed by the rising edge that reads cmp
  logic strobe_open, strobe_closed;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) strobe_open <= 1'b0;
    else strobe_open <= strobe_due;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) strobe_closed <= 1'b0;
    else strobe_closed <= strobe_open;
  end

  assign cmp_clk = strobe_open & ~strobe_closed & reset_n;

endmodule
