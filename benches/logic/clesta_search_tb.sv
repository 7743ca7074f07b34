//------------------------------------------------------------------
// clesta_search_tb.sv  self-checking bench against a search model
//------------------------------------------------------------------
`timescale 1ns/1ps
module clesta_search_tb;

  localparam int CYCLES = 20000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       above_hi = 1'b0;
  logic       above_lo = 1'b0;
  logic [3:0] code;
  logic       alarm;

  clesta_search dut (.*);

  // reference model, in whole integers
  int seed = 20261221;
  int expected_code = 15;
  int hi_run = 0;
  bit expected_alarm = 0;
  int failures = 0;
  int checked = 0;
  int alarms_seen = 0;
  int resets_seen = 0;

  always #50 clk = ~clk;

  // inputs change after the rising edge, as the comparator latches do
  always @(posedge clk) begin
    #3;
    if (checked < 3 || $unsigned($random(seed)) % 200 == 0) rst_n <= 1'b0;
    else rst_n <= 1'b1;
    case ($unsigned($random(seed)) % 10)
      0, 1, 2:    {above_hi, above_lo} <= 2'b00;
      3, 4, 5:    {above_hi, above_lo} <= 2'b01;
      6, 7, 8:    {above_hi, above_lo} <= 2'b11;
      default:    {above_hi, above_lo} <= 2'b10;
    endcase
  end

  // model step on the falling edge
  always @(negedge clk) begin
    if (!rst_n) begin
      expected_code = 15;
      hi_run = 0;
      expected_alarm = 0;
      resets_seen++;
    end else begin
      if (above_hi && expected_code == 15) begin
        hi_run++;
        expected_alarm = (hi_run >= 4);
      end else begin
        hi_run = 0;
        expected_alarm = 0;
      end
      if (above_hi) expected_code = (expected_code < 15) ? expected_code + 1 : 15;
      else if (!above_lo) expected_code = (expected_code > 0) ? expected_code - 1 : 0;
    end
    #1;
    checked++;
    if (code !== expected_code[3:0] || alarm !== expected_alarm) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t: code %0d alarm %b, expected %0d %b",
                 $time, code, alarm, expected_code, expected_alarm);
    end
    if (alarm === 1'b1) alarms_seen++;
  end

  initial begin
    #1 rst_n = 1'b0;
    repeat (CYCLES) @(negedge clk);
    #2;
    // a bench that never saw an alarm or a reset proves too little
    if (alarms_seen == 0) failures++;
    if (resets_seen == 0) failures++;
    $display("cycles = %0d", checked);
    $display("alarms = %0d", alarms_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
