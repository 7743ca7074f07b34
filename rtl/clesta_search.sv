//------------------------------------------------------------------
// clesta_search.sv  bank search with dead zone and alarm
//------------------------------------------------------------------
module clesta_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       above_hi,
  input  logic       above_lo,
  output logic [3:0] code,
  output logic       alarm
);

  localparam logic [3:0] FULL = 4'd15;

  logic [1:0] hi_cycles;

  // The comparators latch on the rising edge, so the code moves on the falling one.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= FULL;
      hi_cycles <= 2'd0;
      alarm     <= 1'b0;
    end else begin
      // step
      if (above_hi) begin
        if (code != FULL) code <= code + 4'd1;
      end else if (!above_lo) begin
        if (code != 4'd0) code <= code - 4'd1;
      end

      // alarm on the fourth hi cycle at full bank
      if (above_hi && code == FULL) begin
        if (hi_cycles == 2'd3) alarm <= 1'b1;
        else hi_cycles <= hi_cycles + 2'd1;
      end else begin
        hi_cycles <= 2'd0;
        alarm     <= 1'b0;
      end
    end
  end

endmodule
