`timescale 1ns / 1ps

module tally_controller_tb;

  localparam real CLOCK_NS = 50.0;
  localparam real TARGET_CYCLES = 160.22;
  localparam real TARGET_PACKET_NS = TARGET_CYCLES * CLOCK_NS / 8.0;
  localparam real STEP = 0.0097;
  localparam real BUDGET_PCT = 0.9;
  // tick latency from the release on the falling edge to the timer decision
  localparam real LATENCY_CYCLES = 2.5;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic pd = 1'b0;
  logic stop = 1'b0;
  logic tick;
  logic [17:0] count;
  logic ready;
  logic [4:0] trim, trim_b;
  logic cal, cal_b, run, run_b, hold, hold_b, sleep, sleep_b;

  int failures = 0;
  real boundary_cycles;

  tally_controller dut (.*);

  tick_source source (.hold(hold), .cal(cal), .run(run), .sleep(sleep), .trim(trim), .tick(tick));

  always #(CLOCK_NS / 2.0) clk = ~clk;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // mode table and complements on every clock
  int run_age = 0;
  logic hold_last = 1'b1;
  always @(posedge clk) begin
    #1;
    if ($realtime > 4 * CLOCK_NS) begin
      check(trim_b === ~trim && cal_b === ~cal && run_b === ~run && hold_b === ~hold && sleep_b === ~sleep,
            "complement differs from its line");
      check((^{count, ready, trim, cal, run, hold, sleep}) !== 1'bx, "unknown output");
      if (ready) check(!hold && run && !cal, "counting lines not hold=0 run=1 cal=0");
      if (cal) check(!run && !ready, "calibration with run or ready");
      if (sleep) check(hold && !run && !cal && !ready, "power-down lines not hold=1 run=0 cal=0 ready=0");
      if (!en) check(hold && !run && !cal && !ready, "idle lines not hold=1 run=0 cal=0 ready=0");
      run_age = run ? run_age + 1 : 0;
      if (hold_last && !hold && run)
        check(run_age == 3, $sformatf("run led the release by %0d cycles, not 2", run_age - 1));
      hold_last = hold;
    end
  end

  // en low resets at once
  always @(negedge en) begin
    #0.5;
    check(!ready && hold && !run && !cal && trim == 5'd16 && count == '0 && !dut.finished,
          "en low did not reset at once");
  end

  // expected search result for the model, with the pinned decision boundary
  function automatic real eight_packets_cycles(input int code);
    if (source.reference <= 0.0) return 1.0e9;
    return 8.0 * source.period_at(code) / source.reference / CLOCK_NS;
  endfunction

  function automatic int expected_code();
    int code = 0;
    for (int b = 4; b >= 0; b--)
      if (eight_packets_cycles(code | (1 << b)) > boundary_cycles) code = code | (1 << b);
    return code;
  endfunction

  function automatic bit ambiguous();
    for (int code = 0; code < 32; code++) begin
      real margin = eight_packets_cycles(code) - boundary_cycles;
      if (margin < 0.02 && margin > -0.02) return 1'b1;
    end
    return 1'b0;
  endfunction

  task automatic idle();
    en = 1'b0;
    pd = 1'b0;
    stop = 1'b0;
    source.detector = 0.0;
    #(5 * CLOCK_NS + 3.7);
  endtask

  task automatic calibrate(output int code, output real enable_us);
    realtime start;
    en = 1'b1;
    start = $realtime;
    fork
      wait (ready);
      #100_000;
    join_any
    disable fork;
    enable_us = ($realtime - start) / 1000.0;
    code = int'(trim);
    check(ready === 1'b1, "no ready within 100 us");
    check(enable_us <= 60.0, $sformatf("enable to ready %0.2f us above 60 us", enable_us));
  endtask

  task automatic source_reset();
    source.packet_ns = TARGET_PACKET_NS;
    source.centre = 16.0;
    source.slope = STEP;
    source.reference = 1.0;
    source.detector = 0.0;
  endtask

  // tick period in counting, set through the detector current at the present code
  task automatic detector_period(input real period_ns);
    source.detector = source.period_at(int'(trim)) / period_ns;
  endtask

  // a tick is counted in the frame whose stop falls in a later clock interval
  int pending[$];
  int frame_ticks;
  function automatic int next_edge(input realtime moment);
    return int'($floor((moment - CLOCK_NS / 2.0) / CLOCK_NS)) + 1;
  endfunction

  always @(posedge tick) if (ready) pending.push_back(next_edge($realtime));

  task automatic frame(input real length_ns, output int latched, output int expected);
    int stop_interval;
    real phase;
    #(length_ns);
    // a stop exactly on a clock edge would race the clock process
    phase = $realtime - CLOCK_NS / 2.0 - CLOCK_NS * $floor(($realtime - CLOCK_NS / 2.0) / CLOCK_NS);
    if (phase < 0.05 || phase > CLOCK_NS - 0.05) #0.1;
    stop = 1'b1;
    stop_interval = next_edge($realtime);
    expected = 0;
    while (pending.size() > 0 && pending[0] < stop_interval) begin
      void'(pending.pop_front());
      expected++;
    end
    #(4 * CLOCK_NS);
    latched = int'(count);
    #(2 * CLOCK_NS + 1.3);
    stop = 1'b0;
  endtask

  task automatic test_latency();
    int code;
    real enable_us;
    real eight;
    real boundary = -1.0;
    real measured;
    source_reset();
    source.slope = 0.0;
    for (int step = 0; step <= 80; step++) begin
      eight = 157.025 + 0.05 * step;
      source.packet_ns = eight * CLOCK_NS / 8.0;
      idle();
      calibrate(code, enable_us);
      check(code == 0 || code == 31, $sformatf("flat packet gave code %0d", code));
      if (code == 31 && boundary < 0.0) boundary = eight;
      if (code == 0 && boundary >= 0.0) check(0, "decision not monotonic in the packet period");
    end
    // the boundary lies between the last code 0 and the first code 31
    boundary = boundary - 0.025;
    measured = real'(dut.THRESHOLD) - boundary;
    $display("decision boundary = %0.3f cycles of eight packets, threshold %0d", boundary, dut.THRESHOLD);
    $display("latency = %0.3f cycles", measured);
    check(measured > LATENCY_CYCLES - 0.03 && measured < LATENCY_CYCLES + 0.03,
          $sformatf("latency %0.3f cycles differs from %0.1f", measured, LATENCY_CYCLES));
    check(boundary > TARGET_CYCLES - 0.78 - 0.25 && boundary < TARGET_CYCLES - 0.78 + 0.25,
          "decision boundary not within a quarter cycle of 159.44");
  endtask

  task automatic test_trim_sweep();
    int code, want, near_ideal = 0, points = 0;
    real enable_us, error_pct, worst_pct = 0.0, worst_us = 0.0, offset, low = 1.0e3, high = -1.0e3;
    source_reset();
    for (int step = 0; step <= 148; step++) begin
      source.centre = -3.0 + 0.25 * step;
      idle();
      calibrate(code, enable_us);
      want = expected_code();
      if (!ambiguous()) check(code == want, $sformatf("centre %0.2f: code %0d, model %0d", source.centre, code, want));
      if (enable_us > worst_us) worst_us = enable_us;
      if (source.centre >= 0.5 && source.centre <= 30.5) begin
        offset = real'(code) - source.centre;
        error_pct = 100.0 * (eight_packets_cycles(code) - TARGET_CYCLES) / TARGET_CYCLES;
        points++;
        if (offset >= -0.5 && offset <= 0.5) near_ideal++;
        if (offset < low) low = offset;
        if (offset > high) high = offset;
        if (error_pct > worst_pct || -error_pct > worst_pct) worst_pct = error_pct < 0.0 ? -error_pct : error_pct;
        check(error_pct <= BUDGET_PCT && error_pct >= -BUDGET_PCT,
              $sformatf("centre %0.2f: packet error %0.2f %%", source.centre, error_pct));
      end else if (source.centre < 0.0) begin
        check(code == 0, $sformatf("centre %0.2f below range gave %0d", source.centre, code));
      end else if (source.centre > 31.0) begin
        check(code == 31, $sformatf("centre %0.2f above range gave %0d", source.centre, code));
      end
    end
    $display("trim sweep: code minus ideal from %0.2f to %0.2f steps, %0d of %0d within half a step, worst packet error %0.2f %%, slowest enable to ready %0.2f us",
             low, high, near_ideal, points, worst_pct, worst_us);
  endtask

  // reset release, settling wait, five trials that each end at the threshold, finish
  function automatic real search_bound_us();
    return (3 + dut.SETTLE_CYCLES + 5 * (dut.TRIAL_HOLD_CYCLES + dut.THRESHOLD + 1) + dut.FINISH_CYCLES) * CLOCK_NS / 1000.0;
  endfunction

  task automatic test_reference(input real value, input string name);
    int code;
    real enable_us;
    source_reset();
    source.reference = value;
    idle();
    calibrate(code, enable_us);
    $display("reference %s: code %0d, enable to ready %0.2f us", name, code, enable_us);
    check(code == 31, $sformatf("reference %s gave code %0d", name, code));
    check(enable_us <= search_bound_us(), $sformatf("reference %s took %0.2f us", name, enable_us));
  endtask

  task automatic test_stop_phase(input real period_ns, input int frames, input real base_ns, input real slide_ns);
    int code, latched, expected, total_latched = 0, total_ticks, bad = 0;
    real enable_us;
    source_reset();
    idle();
    calibrate(code, enable_us);
    pending.delete();
    total_ticks = source.ticks;
    detector_period(period_ns);
    for (int k = 0; k < frames; k++) begin
      frame(base_ns + slide_ns * k, latched, expected);
      total_latched += latched;
      if (latched != expected) bad++;
      check(latched == expected, $sformatf("frame %0d of %0.2f ns ticks: latched %0d, ticks %0d", k, period_ns, latched, expected));
    end
    source.detector = 0.0;
    #(10 * CLOCK_NS);
    frame(10 * CLOCK_NS, latched, expected);
    total_latched += latched;
    total_ticks = source.ticks - total_ticks;
    check(total_latched == total_ticks, $sformatf("%0d latched against %0d ticks", total_latched, total_ticks));
    $display("stop phase sweep at %0.2f ns ticks: %0d frames, %0d ticks, %0d latched, %0d frames wrong", period_ns, frames + 1,
             total_ticks, total_latched, bad);
  endtask

  task automatic test_saturation();
    int code, latched, expected;
    real enable_us;
    source_reset();
    idle();
    calibrate(code, enable_us);
    pending.delete();
    @(negedge clk);
    dut.counter = 18'd262130;
    detector_period(120.37);
    #(40 * 120.37);
    source.detector = 0.0;
    #(10 * CLOCK_NS);
    frame(CLOCK_NS, latched, expected);
    check(latched == 262143, $sformatf("counter did not saturate: %0d", latched));
    frame(20 * CLOCK_NS, latched, expected);
    check(latched == 0, "counter not reloaded after a saturated frame");
  endtask

  task automatic test_stop_during_search();
    int code;
    real enable_us;
    source_reset();
    idle();
    fork
      calibrate(code, enable_us);
      begin
        #1_234;
        while (!ready) begin
          stop = 1'b1;
          #(3 * CLOCK_NS + 7.1);
          stop = 1'b0;
          #2_987;
        end
      end
    join
    check(code == expected_code(), $sformatf("stop during the search gave code %0d, model %0d", code, expected_code()));
    check(count == '0, "stop outside counting latched a count");
  endtask

  task automatic test_power_down_during_search(input real delay_ns);
    int code;
    real enable_us;
    realtime released;
    source_reset();
    idle();
    en = 1'b1;
    #(delay_ns);
    pd = 1'b1;
    #(4 * CLOCK_NS);
    check(sleep && hold && !cal && !run && !ready, "power-down lines during a search");
    if (!dut.finished) check(trim == 5'd16, $sformatf("power-down left unsearched code %0d", trim));
    #2_000;
    pd = 1'b0;
    released = $realtime;
    fork
      wait (ready);
      #100_000;
    join_any
    disable fork;
    code = int'(trim);
    check(ready === 1'b1, "no ready after power-down during a search");
    check(code == expected_code(), $sformatf("power-down %0.0f ns into the search gave code %0d, model %0d",
                                             delay_ns, code, expected_code()));
    check(($realtime - released) <= 60_000.0, "search after power-down took above 60 us");
  endtask

  task automatic test_power_down_with_enable_low();
    int code;
    real enable_us;
    source_reset();
    idle();
    pd = 1'b1;
    #(6 * CLOCK_NS);
    check(sleep && hold && !cal && !run && !ready, "power-down with en low");
    pd = 1'b0;
    #(6 * CLOCK_NS);
    check(!sleep && hold && !cal && !run && !ready, "en low after power-down");
    calibrate(code, enable_us);
    check(code == expected_code(), "search after power-down with en low");
  endtask

  task automatic test_enable_during_power_down(input bit searched_before);
    int code;
    real enable_us;
    realtime released;
    bit searched = 1'b0;
    source_reset();
    idle();
    if (searched_before) begin
      calibrate(code, enable_us);
      pd = 1'b1;
      #(5 * CLOCK_NS);
      en = 1'b0;
      #(5 * CLOCK_NS);
    end else begin
      pd = 1'b1;
      #(5 * CLOCK_NS);
    end
    en = 1'b1;
    #3_000;
    check(sleep && hold && !cal && !run && !ready && !dut.finished, "en rising during power-down left power-down");
    pd = 1'b0;
    released = $realtime;
    fork
      wait (ready);
      begin
        wait (cal);
        searched = 1'b1;
        wait (ready);
      end
      #100_000;
    join_any
    disable fork;
    check(ready === 1'b1, "no ready after en rose during power-down");
    check(searched, "wake without a finished search skipped the search");
    check(trim == expected_code(), "search after en rose during power-down");
  endtask

  task automatic test_wake(input real period_ns);
    int code, latched, expected;
    real enable_us, wake_us;
    realtime released;
    bit recalibrated = 1'b0;
    logic [4:0] kept;
    source_reset();
    idle();
    calibrate(code, enable_us);
    kept = trim;
    pending.delete();
    detector_period(period_ns);
    frame(3_000, latched, expected);
    #1_111;
    pd = 1'b1;
    #(4 * CLOCK_NS);
    check(sleep && hold && !cal && !run && !ready && trim == kept, "power-down after counting");
    #5_000;
    pd = 1'b0;
    released = $realtime;
    fork
      wait (ready);
      begin
        wait (cal);
        recalibrated = 1'b1;
      end
      #5_000;
    join_any
    disable fork;
    wake_us = ($realtime - released) / 1000.0;
    $display("wake: ready %0.2f us after pd falls", wake_us);
    check(ready === 1'b1 && wake_us <= 2.0, $sformatf("wake took %0.2f us", wake_us));
    check(!recalibrated && trim == kept, "wake with a finished search searched again");
    // ticks in flight before power-down belong to the next frame
    frame(2_000, latched, expected);
    check(latched == expected, $sformatf("frame across power-down latched %0d, ticks %0d", latched, expected));
    source.detector = 0.0;
  endtask

  real power_down_delays[] = '{130.0, 1_180.0, 7_777.0, 15_050.0, 25_000.0, 41_500.0, 42_800.0};

  initial begin
    source_reset();
    boundary_cycles = real'(dut.THRESHOLD) - LATENCY_CYCLES;
    idle();
    test_latency();
    test_trim_sweep();
    test_reference(0.0, "absent");
    test_reference(0.5, "at half value");
    test_stop_phase(120.37, 150, 997.0, 1.1);
    test_stop_phase(1001.73, 60, 20_000.0, 17.3);
    test_saturation();
    test_stop_during_search();
    foreach (power_down_delays[i]) test_power_down_during_search(power_down_delays[i]);
    test_power_down_with_enable_low();
    test_enable_during_power_down(1'b0);
    test_enable_during_power_down(1'b1);
    test_wake(120.37);
    test_wake(1001.73);
    idle();
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200_000_000;
    $display("simulation did not finish");
    $fatal(1);
  end

endmodule
