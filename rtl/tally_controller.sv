`timescale 1ns / 1ps

module tally_controller #(
  // eight packets less half a trim step (159.44 cycles) plus the tick latency
  // of 2.5 cycles from the release, rounded
  parameter int THRESHOLD = 162,
  // the reference pin settles to 0.05 mV in about 11 us on a 0.2 pF line
  parameter int SETTLE_CYCLES = 240,
  parameter int TRIAL_HOLD_CYCLES = 4,
  parameter int WAKE_CYCLES = 20,
  parameter int FINISH_CYCLES = 4,
  parameter int RUN_LEAD = 2
) (
  input  logic        clk,
  input  logic        en,
  input  logic        pd,
  input  logic        stop,
  input  logic        tick,
  output logic [17:0] count,
  output logic        ready,
  output logic [4:0]  trim,
  output logic [4:0]  trim_b,
  output logic        cal,
  output logic        cal_b,
  output logic        run,
  output logic        run_b,
  output logic        hold,
  output logic        hold_b,
  output logic        sleep,
  output logic        sleep_b
);

  localparam logic [17:0] FULL_SCALE = 18'h3ffff;
  localparam logic [4:0] MID_CODE = 5'b10000;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    TRIAL_HOLD,
    TRIAL_TIME,
    RELEASE,
    COUNTING,
    POWER_DOWN
  } state_type;

  state_type state;
  logic reset_capture, reset_n;
  logic pd_capture, pd_synchronised;
  logic stop_capture, stop_synchronised, stop_last;
  logic toggle, toggle_capture, toggle_synchronised, toggle_last;
  logic increment, stop_edge;
  logic [17:0] counter;
  logic [7:0] delay;
  logic [4:0] trial_bit;
  logic [2:0] ticks;
  logic finished, resume;
  logic ready_request, cal_request, run_request, hold_request, sleep_request;
  logic [4:0] searched;

  // reset: asserted by en low at once, released on a clock edge
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      reset_capture <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_capture <= 1'b1;
      reset_n <= reset_capture;
    end
  end

  // power-down synchroniser, never reset so that sleep follows pd in idle;
  // one more flop lets sleep move on the same edge as hold
  always_ff @(posedge clk) begin
    pd_capture <= pd;
    pd_synchronised <= pd_capture;
    sleep_request <= pd_synchronised;
  end

  // tick toggle
  always_ff @(posedge tick or negedge reset_n) begin
    if (!reset_n) toggle <= 1'b0;
    else toggle <= ~toggle;
  end

  // tick and stop synchronisers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      toggle_capture <= 1'b0;
      toggle_synchronised <= 1'b0;
      toggle_last <= 1'b0;
      stop_capture <= 1'b0;
      stop_synchronised <= 1'b0;
      stop_last <= 1'b0;
    end else begin
      toggle_capture <= toggle;
      toggle_synchronised <= toggle_capture;
      toggle_last <= toggle_synchronised;
      stop_capture <= stop;
      stop_synchronised <= stop_capture;
      stop_last <= stop_synchronised;
    end
  end

  assign increment = toggle_synchronised ^ toggle_last;
  assign stop_edge = stop_synchronised & ~stop_last;

  assign searched = (counter >= 18'(THRESHOLD)) ? trim : trim & ~trial_bit;

  function automatic logic [17:0] accumulate(input logic [17:0] value, input logic step);
    accumulate = (step && value != FULL_SCALE) ? value + 18'd1 : value;
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      counter <= '0;
      count <= '0;
      delay <= '0;
      trial_bit <= MID_CODE;
      ticks <= '0;
      trim <= MID_CODE;
      finished <= 1'b0;
      resume <= 1'b0;
      ready_request <= 1'b0;
      cal_request <= 1'b0;
      run_request <= 1'b0;
      hold_request <= 1'b1;
    end else if (pd_synchronised) begin
      // power-down has priority; an unfinished search falls back to the mid code
      state <= POWER_DOWN;
      ready_request <= 1'b0;
      cal_request <= 1'b0;
      run_request <= 1'b0;
      hold_request <= 1'b1;
      if (finished) counter <= accumulate(counter, increment);
      else trim <= MID_CODE;
    end else begin
      case (state)
        IDLE: begin
          state <= SETTLE;
          cal_request <= 1'b1;
          delay <= 8'(SETTLE_CYCLES - 1);
        end

        SETTLE: begin
          if (delay == '0) begin
            state <= TRIAL_HOLD;
            trial_bit <= MID_CODE;
            trim <= MID_CODE;
            delay <= 8'(TRIAL_HOLD_CYCLES - 1);
          end else begin
            delay <= delay - 8'd1;
          end
        end

        TRIAL_HOLD: begin
          if (delay == '0) begin
            state <= TRIAL_TIME;
            hold_request <= 1'b0;
            counter <= '0;
            ticks <= '0;
          end else begin
            delay <= delay - 8'd1;
          end
        end

        TRIAL_TIME: begin
          if (counter >= 18'(THRESHOLD) || (increment && ticks == 3'd7)) begin
            // keep the bit only when eight packets took longer than the threshold
            hold_request <= 1'b1;
            counter <= '0;
            if (trial_bit[0]) begin
              state <= RELEASE;
              trim <= searched;
              cal_request <= 1'b0;
              finished <= 1'b1;
              resume <= 1'b0;
              delay <= 8'(FINISH_CYCLES - 1);
            end else begin
              state <= TRIAL_HOLD;
              trim <= searched | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
              delay <= 8'(TRIAL_HOLD_CYCLES - 1);
            end
          end else begin
            counter <= counter + 18'd1;
            ticks <= ticks + 3'(increment);
          end
        end

        RELEASE: begin
          counter <= accumulate(counter, increment);
          if (delay == '0) begin
            state <= COUNTING;
            hold_request <= 1'b0;
            ready_request <= 1'b1;
            if (!resume) counter <= '0;
          end else begin
            delay <= delay - 8'd1;
            if (delay == 8'(RUN_LEAD)) run_request <= 1'b1;
          end
        end

        COUNTING: begin
          if (stop_edge) begin
            count <= counter;
            counter <= {17'd0, increment};
          end else begin
            counter <= accumulate(counter, increment);
          end
        end

        POWER_DOWN: begin
          if (finished) begin
            state <= RELEASE;
            resume <= 1'b1;
            delay <= 8'(WAKE_CYCLES - 1);
          end else begin
            state <= SETTLE;
            cal_request <= 1'b1;
            delay <= 8'(SETTLE_CYCLES - 1);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // analog lines move on the falling edge, which puts the release half a cycle
  // after the timer start and the decision boundary at 159.5 cycles
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ready <= 1'b0;
      cal <= 1'b0;
      run <= 1'b0;
      hold <= 1'b1;
    end else begin
      ready <= ready_request;
      cal <= cal_request;
      run <= run_request;
      hold <= hold_request;
    end
  end

  always_ff @(negedge clk) sleep <= sleep_request;

  assign trim_b = ~trim;
  assign cal_b = ~cal;
  assign run_b = ~run;
  assign hold_b = ~hold;
  assign sleep_b = ~sleep;

endmodule
