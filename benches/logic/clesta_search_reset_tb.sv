//------------------------------------------------------------------
// clesta_search_reset_tb.sv  no unknown output once reset is applied
//------------------------------------------------------------------
`timescale 1ns/1ps
module clesta_search_reset_tb;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       above_hi = 1'bx;
  logic       above_lo = 1'bx;
  logic [3:0] code;
  logic       alarm;
  int         seed = 20261221;
  int         unknown = 0;
  int         samples = 0;

  clesta_search dut (.*);

  task automatic sample();
    samples++;
    if ((^{code, alarm}) === 1'bx) begin
      unknown++;
      $display("unknown output at %0t: code %b alarm %b", $time, code, alarm);
    end
  endtask

  initial begin
    // power up with every input unknown, then assert reset alone
    #20 rst_n = 1'b0;
    #1 sample();
    clk = 1'b0;
    repeat (3) begin
      #50 clk = 1'b1;
      #1 sample();
      #49 clk = 1'b0;
      #1 sample();
    end

    // inputs known, reset released
    above_hi = 1'b0;
    above_lo = 1'b1;
    #10 rst_n = 1'b1;
    repeat (40) begin
      #40 clk = 1'b1;
      #1 sample();
      above_hi = ($unsigned($random(seed)) % 4 == 0);
      above_lo = ($unsigned($random(seed)) % 2 == 0);
      #49 clk = 1'b0;
      #1 sample();
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
