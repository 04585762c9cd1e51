`timescale 1ns / 1ps

module sequencer #(
  parameter int BIAS_CYCLES = 2,
  parameter int FOLLOW_CYCLES = 2,
  parameter int SETTLE_CYCLES = 90
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic test,
  input  logic [1:0] range_sel,
  input  logic timer_done,
  output logic bias_en,
  output logic amp_en,
  output logic hold,
  output logic short,
  output logic test_en,
  output logic wide,
  output logic ready,
  output logic timer_run
);

  // The state is held in the output registers, with a fifth bit that tells
  // stop from follow and park from bias. The next-state terms assume that
  // only the seven codes below are ever reached, which saves about thirty
  // leaking cells against a case statement.
  typedef struct packed {
    logic bias_en;
    logic amp_en;
    logic released;
    logic ready;
    logic leaving;
  } state_t;

  localparam state_t SLEEP  = 5'b00000;
  localparam state_t BIAS   = 5'b10000;
  localparam state_t FOLLOW = 5'b11000;
  localparam state_t SETTLE = 5'b11100;
  localparam state_t READY  = 5'b11110;
  localparam state_t STOP   = 5'b11001;
  localparam state_t PARK   = 5'b10001;

  // Each timed state runs a 7-bit LFSR (x^7 + x^6 + 1, period 127) from its
  // start value up to all ones, about a dozen cells fewer than a down counter
  // with its borrow chain. Reset leaves the count at zero, which the LFSR
  // never leaves, so every timed state loads it on entry.
  localparam int LFSR_PERIOD = 127;

  if (BIAS_CYCLES < 1 || FOLLOW_CYCLES < 1
      || BIAS_CYCLES > LFSR_PERIOD || FOLLOW_CYCLES > LFSR_PERIOD
      || SETTLE_CYCLES > LFSR_PERIOD)
    $error("each state must last 1 to 127 cycles");

  // The timer drops TIMER_DONE within the cycle that TIMER_RUN is low, but
  // after a restart the synchroniser can still show the last run's high for
  // two cycles, so settle must outlast them.
  if (SETTLE_CYCLES < 3)
    $error("settle must last at least 3 cycles");

  function automatic logic [6:0] step(input logic [6:0] value);
    return {value[5:0], value[6] ^ value[5]};
  endfunction

  // the value that reaches all ones after cycles - 1 steps
  function automatic logic [6:0] start(input int cycles);
    logic [6:0] value = '1;
    for (int i = 1; i < cycles; i++)
      value = {value[0] ^ value[6], value[6:1]};
    return value;
  endfunction

  localparam logic [6:0] BIAS_START   = start(BIAS_CYCLES);
  localparam logic [6:0] FOLLOW_START = start(FOLLOW_CYCLES);
  localparam logic [6:0] SETTLE_START = start(SETTLE_CYCLES);

  state_t state, state_next;
  logic [6:0] count, count_next;
  logic timer_run_next;

  // input synchronisers
  logic en_meta, en_sync;
  logic test_meta, test_sync;
  logic [1:0] range_meta, range_sync;
  logic timer_meta, timer_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta    <= 1'b0;
      en_sync    <= 1'b0;
      test_meta  <= 1'b0;
      test_sync  <= 1'b0;
      range_meta <= 2'b00;
      range_sync <= 2'b00;
      timer_meta <= 1'b0;
      timer_sync <= 1'b0;
    end else begin
      en_meta    <= en;
      en_sync    <= en_meta;
      test_meta  <= test;
      test_sync  <= test_meta;
      range_meta <= range_sel;
      range_sync <= range_meta;
      timer_meta <= timer_done;
      timer_sync <= timer_meta;
    end
  end

  // state decodes
  logic biasing, following, settling, awake, stopping, parking;

  assign awake     = state.amp_en && !state.leaving;
  assign biasing   = state.bias_en && !state.amp_en && !state.leaving;
  assign following = awake && !state.released;
  assign settling  = state.released && !state.ready;
  assign stopping  = state.amp_en && state.leaving;
  assign parking   = !state.amp_en && state.leaving;

  // requests
  logic done, test_change, wide_request, wide_change;

  assign done         = &count;
  assign test_change  = test_sync != test_en;
  assign wide_request = range_sync == 2'b10;
  assign wide_change  = wide_request != wide;

  // next state
  // A test change in follow, settle or ready goes back to follow. A range
  // change in settle or ready restarts settle without follow, because follow
  // would discharge WE through SHORT. In follow it applies at once. Settle
  // ends when both its count and the settle timer are done.
  assign state_next.bias_en  = (en_sync || state.bias_en) && !parking;
  assign state_next.amp_en   = awake || (biasing && en_sync && done);
  assign state_next.released = awake && en_sync && !test_change
                               && (state.released || done);
  assign state_next.ready    = state.released && en_sync && !test_change && !wide_change
                               && (state.ready || (done && timer_sync));
  assign state_next.leaving  = stopping || (!en_sync && (awake || biasing));

  // settle timer, stopped for one cycle when settle restarts
  assign timer_run_next = state_next.released && !(state.released && wide_change);

  // count
  // Each state's branch tests done on its own. One test shared by the three
  // gave 75 cells at synthesis against 67.
  logic counting;

  assign counting = en_sync
                    && ((biasing && !done) || (following && !test_change && !done)
                        || (settling && !test_change && !wide_change
                            && !(done && timer_sync)));

  // While settle waits for the timer the count must stay at all ones. A step
  // from all ones clears bit 0 alone, and ORing done back in holds it there.
  assign count_next = counting              ? step(count) | 7'(done)
                    : state_next.released ? SETTLE_START
                    : state_next.amp_en   ? FOLLOW_START
                    :                       BIAS_START;

  // registers
  logic awake_next;

  assign awake_next = state_next.amp_en && !state_next.leaving;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= SLEEP;
      count     <= '0;
      test_en   <= 1'b0;
      wide      <= 1'b0;
      timer_run <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      test_en   <= awake_next && test_sync;
      wide      <= awake_next && wide_request;
      timer_run <= timer_run_next;
    end
  end

  assign bias_en = state.bias_en;
  assign amp_en  = state.amp_en;
  assign hold    = !state.amp_en;
  assign short   = !state.released;
  assign ready   = state.ready;

endmodule
