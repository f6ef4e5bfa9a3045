`timescale 1ns / 1ps

// one input vector because vlnggen reorders ports; the outputs are split in two
// because the d_cosim shim reads output bits with a 32-bit shift, and Verilator
// lists the two 32-bit ports in declaration order, so a deck sees count[17:0]
// then ready, trim, trim_b, cal, cal_b, run, run_b, hold, hold_b, sleep, sleep_b
module tally_cosim (
  input  wire [4:0]  in,
  output wire [17:0] out_count,
  output wire [18:0] out_lines
);

  tally_controller controller (
    .clk(in[4]),
    .en(in[3]),
    .pd(in[2]),
    .stop(in[1]),
    .tick(in[0]),
    .count(out_count),
    .ready(out_lines[18]),
    .trim(out_lines[17:13]),
    .trim_b(out_lines[12:8]),
    .cal(out_lines[7]),
    .cal_b(out_lines[6]),
    .run(out_lines[5]),
    .run_b(out_lines[4]),
    .hold(out_lines[3]),
    .hold_b(out_lines[2]),
    .sleep(out_lines[1]),
    .sleep_b(out_lines[0])
  );

endmodule
