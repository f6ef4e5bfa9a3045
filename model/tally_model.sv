`timescale 1ns / 1fs

module tally_model (
  input  logic        clk,
  input  logic        en,
  input  logic        pd,
  input  logic        stop,
  input  real         detector,
  input  real         reference,
  output logic [17:0] count,
  output logic        ready,
  output logic [4:0]  trim
);

  logic tick;
  logic [4:0] trim_b;
  logic cal, cal_b, run, run_b, hold, hold_b, sleep, sleep_b;

  tally_controller controller (
    .clk, .en, .pd, .stop, .tick, .count, .ready, .trim, .trim_b,
    .cal, .cal_b, .run, .run_b, .hold, .hold_b, .sleep, .sleep_b
  );

  tally_analog analog (
    .detector, .reference, .trim, .hold, .cal, .run, .sleep, .tick
  );

endmodule
