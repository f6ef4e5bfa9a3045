`timescale 1ns / 1fs

module tally_analog (
  input  real        detector,
  input  real        reference,
  input  logic [4:0] trim,
  input  logic       hold,
  input  logic       cal,
  input  logic       run,
  input  logic       sleep,
  output logic       tick
);

  localparam int LEVELS = 64;

  // parameters of the corner, read from the file that the model bench writes
  real vref;
  real tap [0:31];
  int taps = 0;

  // tables of one quantity over another: offset over threshold, charge over trip point, lag over
  // slope, and pin level over the log of the current
  typedef enum int {OFFSET, CHARGE, LAG, PIN} table_name;
  real table_x [0:3][0:LEVELS-1];
  real table_y [0:3][0:LEVELS-1];
  int table_size [0:3] = '{0, 0, 0, 0};
  real pulse, blanking, rshunt, rline, leakage, noise;
  int seed;

  // node state: the charge given up since the last reset ended, and the current since the last update
  real given = 0.0;
  real updated = 0.0;
  real flowing = 0.0;
  real scatter = 0.0;
  real last_rise = -1.0e9;
  bit pulsing = 1'b0;

  task automatic fail(input string message);
    $display("model: %s", message);
    $fatal(1);
  endtask

  function automatic real lookup(input table_name name, input real x);
    int last = table_size[name] - 1;
    int k = 0;
    if (x <= table_x[name][0]) return table_y[name][0];
    if (x >= table_x[name][last]) return table_y[name][last];
    while (table_x[name][k + 1] < x) k++;
    return table_y[name][k] + (table_y[name][k + 1] - table_y[name][k]) * (x - table_x[name][k])
           / (table_x[name][k + 1] - table_x[name][k]);
  endfunction

  task automatic add(input table_name name, input real x, input real y, input string line);
    int size = table_size[name];
    if (size == LEVELS) fail({"table full at: ", line});
    if (size > 0 && x <= table_x[name][size - 1]) fail({"table not rising at: ", line});
    table_x[name][size] = x;
    table_y[name][size] = y;
    table_size[name] = size + 1;
  endtask

  task automatic read_parameters();
    string path, line, name;
    int file;
    real first, second;
    if (!$value$plusargs("parameters=%s", path)) fail("no +parameters=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    vref = -1.0; pulse = -1.0; blanking = -1.0;
    rshunt = -1.0; rline = -1.0; leakage = 1.0; noise = -1.0;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      void'($sscanf(line, "%s", name));
      if (name == "tap_v" || name == "offset_v" || name == "charge_c" || name == "lag_s" || name == "pin_v") begin
        if ($sscanf(line, "%s %f %f", name, first, second) != 3) fail({"bad line: ", line});
        if (name == "offset_v") add(OFFSET, first, second, line);
        else if (name == "charge_c") add(CHARGE, first, second, line);
        else if (name == "lag_s") add(LAG, first, second, line);
        else if (name == "pin_v" && first > 0.0) add(PIN, $ln(first), second, line);
        else if (name == "tap_v" && first >= 0 && first <= 31 && first == $floor(first)) begin
          tap[int'(first)] = second;
          taps++;
        end else fail({"bad line: ", line});
      end else begin
        if ($sscanf(line, "%s %f", name, first) != 2) fail({"bad line: ", line});
        if (name == "vref_v") vref = first;
        else if (name == "pulse_s") pulse = first;
        else if (name == "blanking_s") blanking = first;
        else if (name == "rshunt_ohm") rshunt = first;
        else if (name == "rline_ohm") rline = first;
        else if (name == "leakage_a") leakage = first;
        else if (name == "noise_c") noise = first;
        else fail({"unknown line: ", line});
      end
    end
    $fclose(file);
    if (taps != 32) fail("the taps are missing");
    foreach (table_size[name]) if (table_size[name] < 2) fail("a table is missing or short");
    if (vref < 0 || pulse <= 0 || blanking <= 0 || rshunt <= 0 || rline <= 0 || noise < 0
        || leakage == 1.0)
      fail("a quantity is missing");
  endtask

  initial begin
    tick = 1'b0;
    read_parameters();
  end

  // threshold of a code and the charge of one ramp
  function automatic real threshold(input int code);
    return vref + tap[code];
  endfunction

  function automatic real trip(input int code);
    return threshold(code) + lookup(OFFSET, threshold(code));
  endfunction

  function automatic real packet_charge(input int code);
    return lookup(CHARGE, trip(code));
  endfunction

  // node capacitance at the trip point, from the charge table
  function automatic real capacitance(input int code);
    real step = 1.0e-3;
    return (lookup(CHARGE, trip(code) - step) - lookup(CHARGE, trip(code) + step)) / (2.0 * step);
  endfunction

  // pin level, linear in the log of the current between the points where it was simulated
  function automatic real pin(input real current);
    if (current <= 0.0) return table_y[PIN][0];
    return lookup(PIN, $ln(current));
  endfunction

  function automatic real node_current();
    real current = leakage;
    if (run) current += detector + pin(detector) / rshunt;
    if (cal) current += reference + pin(reference) / rline;
    return current;
  endfunction

  // comparator lag at the slope I/C, from the table over slope
  function automatic real comparator_lag(input real current, input int code);
    return lookup(LAG, current / capacitance(code));
  endfunction

  function automatic real gaussian();
    return real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  task automatic settle();
    real now = $realtime * 1.0e-9;
    given += flowing * (now - updated);
    updated = now;
    if (hold || sleep) given = 0.0;
    flowing = (hold || sleep) ? 0.0 : node_current();
  endtask

  // each ramp ends when the node has given up Q(k) plus this ramp's noise charge
  always begin
    real remaining, wait_s, fire, current;
    bit crossed;
    settle();
    if (flowing <= 0.0) begin
      @(hold or cal or run or sleep or trim or detector or reference);
    end else begin
      current = flowing;
      remaining = packet_charge(int'(trim)) + scatter * noise - given;
      wait_s = remaining > 0.0 ? remaining / current : 0.0;
      crossed = 1'b0;
      fork
        begin
          #(wait_s * 1.0e9);
          crossed = 1'b1;
        end
        @(hold or cal or run or sleep or trim or detector or reference);
      join_any
      disable fork;
      if (crossed) begin
        settle();
        fire = $realtime * 1.0e-9 + comparator_lag(current, int'(trim));
        if (fire < last_rise + blanking) fire = last_rise + blanking;
        fork
          #((fire - $realtime * 1.0e-9) * 1.0e9) pulsing = 1'b1;
          @(posedge hold or posedge sleep);
        join_any
        disable fork;
        if (pulsing) begin
          last_rise = $realtime * 1.0e-9;
          tick = 1'b1;
          #(pulse * 1.0e9);
          tick = 1'b0;
          pulsing = 1'b0;
          given = 0.0;
          updated = $realtime * 1.0e-9;
          flowing = 0.0;
          scatter = gaussian();
        end
      end
    end
  end

endmodule
