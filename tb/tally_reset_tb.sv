`timescale 1ns / 1ps

module tally_reset_tb;

  localparam real CLOCK_NS = 50.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pd = 1'b0;
  logic stop = 1'b0;
  logic tick = 1'b0;
  logic [17:0] count;
  logic ready;
  logic [4:0] trim, trim_b;
  logic cal, cal_b, run, run_b, hold, hold_b, sleep, sleep_b;
  logic [36:0] outputs, unknown = '0;
  int unknown_outputs = 0;

  tally_controller dut (.*);

  always #(CLOCK_NS / 2.0) clk = ~clk;

  assign outputs = {count, ready, trim, trim_b, cal, cal_b, run, run_b, hold, hold_b, sleep, sleep_b};

  // a bit is unknown when it is x or z
  task automatic sample();
    for (int i = 0; i < 37; i++)
      if ((outputs[i] ^ outputs[i]) !== 1'b0) unknown[i] = 1'b1;
  endtask

  initial begin
    #(4 * CLOCK_NS + 3.1);
    en = 1'b1;
    repeat (400) begin
      @(clk);
      #1;
      sample();
    end
    en = 1'b0;
    #0.5;
    sample();
    repeat (10) begin
      @(clk);
      #1;
      sample();
    end
    foreach (unknown[i]) unknown_outputs += int'(unknown[i]);
    if (unknown_outputs != 0) $display("unknown bits %b", unknown);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
