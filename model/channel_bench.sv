`timescale 1ns / 1fs

module channel_bench;

  localparam real ELECTRON = 1.602176634e-19;
  localparam real CLOCK_NS = 50.0;
  localparam real REFERENCE = 10.0e-9;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pd = 1'b0;
  logic stop = 1'b0;
  real detector = 10.0e-9;
  real reference;
  logic [17:0] count;
  logic ready;
  logic [4:0] trim;
  real dwell_ms = 0.0;
  int packets = 50, skipped = 5, seen = 0;
  realtime enabled, first, last;

  tally_model channel (.clk, .en, .pd, .stop, .detector, .reference, .count, .ready, .trim);

  // first rising edge at 25 ns
  always #(CLOCK_NS / 2.0) clk = ~clk;

  // the bench switches the reference in while en is high and ready is low
  assign reference = (en && !ready) ? REFERENCE : 0.0;

  always @(posedge channel.tick) if (ready) begin
    if (seen == skipped) first = $realtime;
    last = $realtime;
    seen++;
  end

  task automatic frame_stop();
    stop = 1'b1;
    #100 stop = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("current=%f", detector));
    void'($value$plusargs("dwell_ms=%f", dwell_ms));
    #1000 en = 1'b1;
    enabled = $realtime;
    fork
      wait (ready);
      #200_000;
    join_any
    disable fork;
    if (!ready) begin
      $display("model: no ready within 200 us");
      $fatal(1);
    end
    $display("trim = %0d", trim);
    $display("enable_to_ready_us = %0.3f", ($realtime - enabled) / 1000.0);
    // what the count-to-current law needs: the packet of the code found and the dead time at 10 nA
    $display("charge_e = %0.3f", channel.analog.packet_charge(trim) / ELECTRON);
    $display("dead_time_ns = %0.4f", (channel.analog.comparator_lag(REFERENCE, trim) + channel.analog.pulse) * 1.0e9);
    $display("pin_v = %0.6f", channel.analog.pin(detector));
    if (dwell_ms > 0.0) begin
      #1000 frame_stop();
      #(dwell_ms * 1.0e6 - 100.0) frame_stop();
      #(6 * CLOCK_NS);
      $display("count = %0d", count);
    end else begin
      wait (seen == skipped + packets + 1);
      $display("period_ns = %0.4f", (last - first) / packets);
      $display("packet_e = %0.2f", detector * (last - first) * 1.0e-9 / packets / ELECTRON);
    end
    $finish;
  end

endmodule
