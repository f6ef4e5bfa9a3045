`timescale 1ns / 1fs

module held_bench;

  localparam real ELECTRON = 1.602176634e-19;

  real detector = 10.0e-9;
  real reference = 0.0;
  logic [4:0] trim;
  logic hold = 1'b1;
  logic tick;
  int code = 16, packets = 200, skipped = 5, seen = 0;
  realtime first, last;

  tally_analog analog (
    .detector, .reference, .trim, .hold, .cal(1'b0), .run(1'b1), .sleep(1'b0), .tick
  );

  always @(posedge tick) begin
    if (seen == skipped) first = $realtime;
    last = $realtime;
    seen++;
  end

  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("current=%f", detector));
    void'($value$plusargs("packets=%d", packets));
    trim = 5'(code);
    #100 hold = 1'b0;
    wait (seen == skipped + packets + 1);
    $display("code = %0d", code);
    $display("threshold_v = %0.6f", analog.threshold(code));
    $display("trip_v = %0.6f", analog.trip(code));
    $display("charge_e = %0.2f", analog.packet_charge(code) / ELECTRON);
    $display("capacitance_ff = %0.4f", analog.capacitance(code) * 1.0e15);
    $display("lag_ns = %0.4f", analog.comparator_lag(analog.node_current(), code) * 1.0e9);
    $display("period_ns = %0.4f", (last - first) / packets);
    $finish;
  end

endmodule
