// Start-up search for the divider's tuning code. Each measurement counts pclk over a window
// of WINDOW refclk cycles and compares the count with TARGET, and a bisection over the 16 codes
// finds one within tolerance. A walk up and then down finds both ends of the run of such codes,
// and the middle of the run, rounded towards the slow end, is held. While the code is held,
// locked follows the count, and two windows out of tolerance start the search again from it.
module restria_search #(
  parameter int WINDOW = 32,
  parameter int TARGET = 385,
  parameter int TOLERANCE = 2,
  // Five cycles (305 ns at 16.368 MHz) cover pgate's 200 ns and the ring's 65 ns lock after a
  // code step. The first window after en waits START cycles (489 ns), because the ring itself
  // starts within the start-up bench's 400 ns.
  parameter int SETTLE = 5,
  parameter int START = 8,
  // The count returns through the handshake within a few cycles; this bound only catches a
  // stopped ring, which then reads as too slow.
  parameter int DRAIN = 15,
  parameter int COUNT_BITS = 10
) (
  input  logic       refclk,
  input  logic       en,
  input  logic       auto,
  input  logic [3:0] code_pins,
  input  logic       pclk,
  output logic [3:0] code,
  output logic       locked
);

  localparam int TIMER_BITS = $clog2(WINDOW + START + SETTLE + DRAIN);
  localparam logic [COUNT_BITS-1:0] LOWEST = COUNT_BITS'(TARGET - TOLERANCE);
  localparam logic [COUNT_BITS-1:0] HIGHEST = COUNT_BITS'(TARGET + TOLERANCE);

  // Clock gate at the pin
  // Flops held in reset still draw clock power, so refclk stops whenever en is low. A rise of en
  // while refclk is high gives a short first pulse, which only the reset synchroniser sees.
  logic clock;
  assign clock = refclk & en;

  // Reset release, refclk side
  logic [1:0] ready_sync;
  logic ready;

  always_ff @(posedge clock or negedge en)
    if (!en) ready_sync <= 2'b00;
    else     ready_sync <= {ready_sync[0], 1'b1};

  assign ready = ready_sync[1];

  // Reset release, pclk side
  logic [1:0] pclk_ready_sync;
  logic pclk_ready;

  always_ff @(posedge pclk or negedge en)
    if (!en) pclk_ready_sync <= 2'b00;
    else     pclk_ready_sync <= {pclk_ready_sync[0], 1'b1};

  assign pclk_ready = pclk_ready_sync[1];

  // Window counter, pclk side
  // The count starts again at the gate's first synchronised edge, and it holds once the gate
  // has fallen, so the refclk side reads it only after the gate's echo has fallen too.
  logic gate;
  logic [1:0] gate_sync;
  logic gate_last;
  logic [COUNT_BITS-1:0] pclk_count;

  always_ff @(posedge pclk or negedge pclk_ready)
    if (!pclk_ready) begin
      gate_sync  <= 2'b00;
      gate_last  <= 1'b0;
      pclk_count <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      gate_last <= gate_sync[1];
      if (gate_sync[1]) begin
        if (!gate_last)         pclk_count <= COUNT_BITS'(1);
        else if (~&pclk_count)  pclk_count <= pclk_count + 1'b1;
      end
    end

  // Input synchronisers, refclk side
  logic [1:0] echo_sync;
  logic [1:0] auto_sync;

  always_ff @(posedge clock or negedge ready)
    if (!ready) begin
      echo_sync <= 2'b00;
      auto_sync <= 2'b00;
    end else begin
      echo_sync <= {echo_sync[0], gate_last};
      auto_sync <= {auto_sync[0], auto};
    end

  // Measurement and search
  typedef enum logic [1:0] {SETTLING, COUNTING, DRAINING, DECIDING} step_t;
  typedef enum logic [2:0] {BISECT, UP, DOWN, HOLD, MANUAL} mode_t;

  step_t step;
  mode_t mode;
  logic [TIMER_BITS-1:0] timer;
  logic echo_seen;
  logic [3:0] probe, lowest, highest, fast;
  logic [4:0] run;
  logic last_within, last_out;

  logic too_low, too_high, in_tolerance;
  assign in_tolerance = !too_low && !too_high;

  // Bisection step
  // A search that starts again from the held code takes that code as its first probe, with
  // the whole range still open.
  logic [3:0] bound_low, bound_high, next_low, next_high, next_probe;
  logic bisect_empty;
  logic [4:0] middle_sum;

  assign bound_low  = (mode == BISECT) ? lowest  : 4'd0;
  assign bound_high = (mode == BISECT) ? highest : 4'd15;

  always_comb begin
    next_low     = bound_low;
    next_high    = bound_high;
    bisect_empty = 1'b0;
    if (too_low) begin
      if (probe == bound_high) bisect_empty = 1'b1;
      else next_low = probe + 1'b1;
    end else begin
      if (probe == bound_low) bisect_empty = 1'b1;
      else next_high = probe - 1'b1;
    end
  end

  assign middle_sum = {1'b0, next_low} + {1'b0, next_high} + 5'd1;
  assign next_probe = middle_sum[4:1];

  // Walk bookkeeping
  // fast is the highest code found within tolerance and run the number of codes within
  // tolerance from it downwards, after this window.
  logic [3:0] end_fast;
  logic [4:0] end_run;
  logic [3:0] middle;

  always_comb begin
    end_fast = fast;
    end_run  = run;
    case (mode)
      BISECT: begin
        end_fast = probe;
        end_run  = 5'd1;
      end
      UP:
        if (in_tolerance) begin
          end_fast = probe;
          end_run  = run + 1'b1;
        end
      DOWN:
        if (in_tolerance) end_run = run + 1'b1;
      default: ;
    endcase
  end

  // The run's middle lies run / 2 below its fast end, rounded towards the slow end.
  assign middle = end_fast - end_run[4:1];

  always_ff @(posedge clock or negedge ready)
    if (!ready) begin
      step        <= SETTLING;
      mode        <= BISECT;
      timer       <= TIMER_BITS'(START - 1);
      gate        <= 1'b0;
      echo_seen   <= 1'b0;
      too_low     <= 1'b0;
      too_high    <= 1'b0;
      probe       <= 4'd8;
      lowest      <= 4'd0;
      highest     <= 4'd15;
      fast        <= 4'd0;
      run         <= 5'd0;
      last_within <= 1'b0;
      last_out    <= 1'b0;
      locked      <= 1'b0;
    end else begin
      case (step)
        SETTLING:
          if (timer == '0) begin
            gate      <= 1'b1;
            echo_seen <= 1'b0;
            timer     <= TIMER_BITS'(WINDOW - 1);
            step      <= COUNTING;
          end else begin
            timer <= timer - 1'b1;
          end

        COUNTING: begin
          if (echo_sync[1]) echo_seen <= 1'b1;
          if (timer == '0) begin
            gate  <= 1'b0;
            timer <= TIMER_BITS'(DRAIN - 1);
            step  <= DRAINING;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // The pclk side has stopped once its echo of the gate has fallen, so its count is
        // compared here without a synchroniser.
        DRAINING: begin
          if (echo_sync[1]) echo_seen <= 1'b1;
          if (echo_seen && !echo_sync[1]) begin
            too_low  <= pclk_count < LOWEST;
            too_high <= pclk_count > HIGHEST;
            step     <= DECIDING;
          end else if (timer == '0) begin
            too_low  <= 1'b1;
            too_high <= 1'b0;
            step     <= DECIDING;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        DECIDING: begin
          // Next window on the same code unless a branch below moves it
          step  <= SETTLING;
          timer <= '0;

          if (!auto_sync[1]) begin
            mode        <= MANUAL;
            locked      <= in_tolerance && last_within;
            last_within <= in_tolerance;
            last_out    <= !in_tolerance;
          end else begin
            case (mode)
              BISECT, UP, DOWN: begin
                timer <= TIMER_BITS'(SETTLE - 1);
                if (mode == BISECT && !in_tolerance) begin
                  if (bisect_empty) begin
                    // Nothing within tolerance: hold the nearest code and try again later
                    mode        <= HOLD;
                    last_within <= 1'b0;
                    last_out    <= 1'b0;
                  end else begin
                    lowest  <= next_low;
                    highest <= next_high;
                    probe   <= next_probe;
                  end
                end else if (mode != DOWN && in_tolerance && probe != 4'd15) begin
                  fast  <= end_fast;
                  run   <= end_run;
                  probe <= probe + 1'b1;
                  mode  <= UP;
                end else if ((mode == DOWN && !in_tolerance) || {1'b0, end_fast} < end_run) begin
                  // Both ends found, or the run reaches code 0
                  probe       <= middle;
                  mode        <= HOLD;
                  last_within <= 1'b0;
                  last_out    <= 1'b0;
                end else begin
                  fast  <= end_fast;
                  run   <= end_run;
                  probe <= end_fast - end_run[3:0];
                  mode  <= DOWN;
                end
              end

              HOLD, MANUAL: begin
                locked      <= in_tolerance && last_within;
                last_within <= in_tolerance;
                last_out    <= !in_tolerance;
                if (mode == MANUAL) begin
                  // auto has risen: search from the code last held
                  mode    <= BISECT;
                  lowest  <= 4'd0;
                  highest <= 4'd15;
                  locked  <= 1'b0;
                  timer   <= TIMER_BITS'(SETTLE - 1);
                end else if (!in_tolerance && last_out) begin
                  locked <= 1'b0;
                  if (bisect_empty) begin
                    last_out <= 1'b0;
                  end else begin
                    mode    <= BISECT;
                    lowest  <= next_low;
                    highest <= next_high;
                    probe   <= next_probe;
                    timer   <= TIMER_BITS'(SETTLE - 1);
                  end
                end
              end

              default: mode <= BISECT;
            endcase
          end
        end

        default: step <= SETTLING;
      endcase
    end

  // Code output
  assign code = !ready ? 4'd0 : (auto_sync[1] ? probe : code_pins);

endmodule
