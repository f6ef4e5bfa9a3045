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

  wire [17:0] count;
  wire [18:0] lines;
  wire [4:0] trim, trim_b;
  wire cal_b, run_b, hold, sleep_b;
  logic [1:0] edges = '0;

  // ngspice finds its operating point before the first evaluation, with every output at 0;
  // lines that idle high therefore cross as their complement into an inverting bridge
  assign lines[17] = ~trim[4];
  assign lines[16:13] = trim[3:0];
  assign lines[12] = trim_b[4];
  assign lines[11:8] = ~trim_b[3:0];
  assign lines[6] = ~cal_b;
  assign lines[4] = ~run_b;
  assign lines[3] = ~hold;
  assign lines[0] = ~sleep_b;

  // the registers start at 0, not in reset, until en low has reached them on the first clock
  // edges; all zeros is the idle state here, so it is held for three rising edges
  always @(posedge in[4]) if (edges != 2'd3) edges <= edges + 2'd1;
  assign out_count = edges == 2'd3 ? count : '0;
  assign out_lines = edges == 2'd3 ? lines : '0;

  tally_controller controller (
    .clk(in[4]),
    .en(in[3]),
    .pd(in[2]),
    .stop(in[1]),
    .tick(in[0]),
    .count(count),
    .ready(lines[18]),
    .trim(trim),
    .trim_b(trim_b),
    .cal(lines[7]),
    .cal_b(cal_b),
    .run(lines[5]),
    .run_b(run_b),
    .hold(hold),
    .hold_b(lines[2]),
    .sleep(lines[1]),
    .sleep_b(sleep_b)
  );

endmodule
