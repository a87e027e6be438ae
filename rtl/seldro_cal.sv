`timescale 1ns/1ps

// SELDRO ring calibration

module seldro_cal #(
  parameter int START = 4,
  parameter int SETTLE = 2,
  parameter int WINDOW = 16,
  parameter int DRAIN = 2,
  parameter int TARGET = 80,
  parameter int LOCK_MIN = 76,
  parameter int LOCK_MAX = 83
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       load,
  input  logic [4:0] trim,
  input  logic       div4,
  output logic [4:0] code,
  output logic       lock
);

  localparam int TIMER_BITS = $clog2(WINDOW);

  localparam logic [TIMER_BITS-1:0] START_LAST = TIMER_BITS'(START - 1);
  localparam logic [TIMER_BITS-1:0] CLEAR_LAST = TIMER_BITS'(SETTLE - 2);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW - 1);
  localparam logic [TIMER_BITS-1:0] DRAIN_LAST = TIMER_BITS'(DRAIN - 1);
  localparam logic [7:0] TARGET_COUNT = 8'(TARGET);
  localparam logic [7:0] LOCK_LOW = 8'(LOCK_MIN);
  localparam logic [7:0] LOCK_HIGH = 8'(LOCK_MAX);

  typedef enum logic [2:0] {
    WAIT_START,
    WAIT_SETTLE,
    COUNT,
    WAIT_DRAIN,
    DECIDE,
    HOLD
  } state_t;

  logic                  reset_async_n;
  logic                  reset_meta_n;
  logic                  reset_sync_n;
  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [4:0]            trial;
  logic                  recount;
  logic                  kept;
  logic                  kept_in_band;
  logic                  clear;
  logic                  window;
  logic [1:0]            enable_sync;
  logic [7:0]            count;
  logic                  too_fast;
  logic                  in_band;

  // Synchronise reset release
  // pd joins the asynchronous reset so that lock drops at once, and its
  // release is synchronised like that of rst_n.
  assign reset_async_n = rst_n & ~pd;

  always_ff @(posedge ref_clk or negedge reset_async_n)
    if (!reset_async_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end

  // Compare the count
  // These paths cross from the div4 domain without a synchroniser. They are
  // sampled only at DECIDE, after DRAIN, when the count has stopped.
  assign too_fast = count >= TARGET_COUNT;
  assign in_band  = count >= LOCK_LOW && count <= LOCK_HIGH;

  // Step through the search
  always_ff @(posedge ref_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state        <= WAIT_START;
      timer        <= '0;
      code         <= '0;
      trial        <= '0;
      recount      <= 1'b0;
      kept         <= 1'b0;
      kept_in_band <= 1'b0;
      lock         <= 1'b0;
      clear        <= 1'b1;
      window       <= 1'b0;
    end else begin
      timer <= timer + 1'b1;
      case (state)
        WAIT_START:
          if (timer == START_LAST) begin
            timer <= '0;
            state <= WAIT_SETTLE;
            if (load) begin
              code  <= {trim[4:1], 1'b1};
              trial <= 5'b00001;
            end else begin
              code  <= 5'b10000;
              trial <= 5'b10000;
            end
          end

        // Release the counter clear one cycle before the window opens, while
        // the synchronised enable is still low.
        WAIT_SETTLE: begin
          if (timer == CLEAR_LAST)
            clear <= 1'b0;
          if (timer == SETTLE_LAST) begin
            timer  <= '0;
            state  <= COUNT;
            window <= 1'b1;
          end
        end

        COUNT:
          if (timer == WINDOW_LAST) begin
            timer  <= '0;
            state  <= WAIT_DRAIN;
            window <= 1'b0;
          end

        WAIT_DRAIN:
          if (timer == DRAIN_LAST) begin
            timer <= '0;
            state <= DECIDE;
          end

        // Clearing bit 0 returns to the last kept trial code, so lock takes
        // the band check recorded for it. A code that no window has counted
        // (code 0, or the load path) gets one more window instead. Note that
        // lock can rise while the ring is still settling back from the trial.
        DECIDE: begin
          timer <= '0;
          clear <= 1'b1;
          if (recount) begin
            lock  <= in_band;
            state <= HOLD;
          end else if (!too_fast) begin
            kept         <= 1'b1;
            kept_in_band <= in_band;
            if (trial[0]) begin
              lock  <= in_band;
              state <= HOLD;
            end else begin
              code  <= code | (trial >> 1);
              trial <= trial >> 1;
              state <= WAIT_SETTLE;
            end
          end else if (!trial[0]) begin
            code  <= (code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            state <= WAIT_SETTLE;
          end else begin
            code[0] <= 1'b0;
            if (kept) begin
              lock  <= kept_in_band;
              state <= HOLD;
            end else begin
              recount <= 1'b1;
              state   <= WAIT_SETTLE;
            end
          end
        end

        HOLD:
          timer <= '0;

        default:
          state <= HOLD;
      endcase
    end

  // Count div4 edges in the window
  // The counter stops at 128 so that a fast ring never wraps to a low count.
  always_ff @(posedge div4 or posedge clear)
    if (clear) begin
      enable_sync <= '0;
      count       <= '0;
    end else begin
      enable_sync <= {enable_sync[0], window};
      if (enable_sync[1] && !count[7])
        count <= count + 8'd1;
    end

endmodule
