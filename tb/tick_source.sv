`timescale 1ns / 1ps

module tick_source (
  input  logic       hold,
  input  logic       cal,
  input  logic       run,
  input  logic       sleep,
  input  logic [4:0] trim,
  output logic       tick
);

  // packet period of the reference at code centre; each code shortens it by slope
  real packet_ns = 1001.375;
  real centre = 16.0;
  real slope = 0.0097;
  real reference = 1.0;
  real detector = 0.0;
  real pulse_ns = 5.0;

  real level = 0.0;
  real rate;
  real start;
  int ticks = 0;
  bit fired;

  initial tick = 1'b0;

  function automatic real period_at(input int code);
    return packet_ns * (1.0 - slope * (real'(code) - centre));
  endfunction

  function automatic real packet_rate();
    real current;
    current = (cal ? reference : 0.0) + (run ? detector : 0.0);
    if (hold || sleep || current <= 0.0) return 0.0;
    return current / period_at(int'(trim));
  endfunction

  // node charge as a fraction of one packet, reset by hold and by each tick
  always begin
    if (hold) level = 0.0;
    rate = packet_rate();
    start = $realtime;
    fired = 1'b0;
    if (rate > 0.0) begin
      fork
        begin
          #((1.0 - level) / rate);
          fired = 1'b1;
        end
        @(hold or cal or run or sleep or trim or reference or detector or packet_ns or centre or slope);
      join_any
      disable fork;
      if (fired) begin
        level = 0.0;
        ticks = ticks + 1;
        tick <= 1'b1;
        tick <= #(pulse_ns) 1'b0;
      end else begin
        level = level + rate * ($realtime - start);
      end
    end else begin
      @(hold or cal or run or sleep or trim or reference or detector or packet_ns or centre or slope);
    end
  end

endmodule
