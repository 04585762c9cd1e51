`timescale 1ns / 1ps

package sequencer_tb_types;
  typedef enum int {SLEEP, BIAS, FOLLOW, SETTLE, READY, STOP, PARK} phase_t;
  localparam int PHASES = 7;
  localparam int CODES = 4;

  // outputs: bias_en amp_en hold short test_en wide ready timer_run
  localparam int BIAS_EN = 7;
  localparam int SHORT = 4;
  localparam int WIDE = 2;
  localparam int READY_BIT = 1;
  localparam int TIMER_RUN = 0;
  localparam logic [7:0] SLEEP_OUTPUTS = 8'b0011_0_0_0_0;

  // how READY came against the count: the timer done well before, on the
  // count's last cycle, one cycle after it, or later
  typedef enum int {TIMER_EARLY, TIMER_TOGETHER, TIMER_ONE_LATE, TIMER_LATE} wait_t;
  localparam int WAITS = 4;

  // range changes are counted in one flat array, by phase, old code and new
  function automatic int change(input int phase, input int from, input int to);
    return (phase * CODES + from) * CODES + to;
  endfunction

  function automatic string phase_name(input int index);
    phase_t phase = phase_t'(index);
    return phase.name();
  endfunction

  function automatic string wait_text(input int index);
    case (index)
      TIMER_EARLY:    return "the timer done before the count";
      TIMER_TOGETHER: return "the timer done on the count's last cycle";
      TIMER_ONE_LATE: return "the timer done a cycle after the count";
      default:        return "the timer done later";
    endcase
  endfunction

  function automatic int latest(input int first, input int second);
    return first > second ? first : second;
  endfunction
endpackage

import sequencer_tb_types::*;

// The analog settle timer. TIMER_DONE rises a set number of cycles after
// TIMER_RUN rises and falls within a cycle of TIMER_RUN falling. Both land
// on odd sixteenths of a period, clear of the clock edges and of the
// bench's input changes, at a point that moves from run to run.
module settle_timer_model #(
  parameter int PERIOD = 1_000_000
) (
  input  logic timer_run,
  output logic timer_done
);

  // cycles to TIMER_DONE for every run, or the sweep below while negative
  int delay = -1;
  int sweep[8] = '{0, 12, 87, 2, 60, 1, 86, 30};
  int starts = 0;
  int current = 0;

  initial timer_done = 1'bx;

  function automatic int offset(input int run);
    return PERIOD / 16 * (2 * (run % 8) + 1);
  endfunction

  task automatic raise(input int run, input int cycles);
    #(cycles * PERIOD + offset(run));
    if (run == current && timer_run === 1'b1)
      timer_done = 1'b1;
  endtask

  always @(posedge timer_run) begin
    starts += 1;
    current += 1;
    fork
      raise(current, delay >= 0 ? delay : sweep[starts % 8]);
    join_none
  end

  // a fall ends the run, and a rise still pending with it
  always @(negedge timer_run) begin
    current += 1;
    #(offset(starts + 3));
    timer_done = 1'b0;
  end

endmodule

// reference model, counting cycles up where the design counts down
module sequencer_model #(
  parameter int BIAS_CYCLES = 2,
  parameter int FOLLOW_CYCLES = 2,
  parameter int SETTLE_CYCLES = 90
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       test,
  input  logic [1:0] range_sel,
  input  logic       timer_done,
  output logic [7:0] expected,
  output logic       awake_now,
  output logic [1:0] range_used
);

  phase_t phase;
  int cycles;
  logic mode;
  logic [1:0] en_stages, test_stages, timer_stages;
  logic [1:0] range_first, range_seen;
  logic wide;
  logic run;
  logic timer_last;
  bit restarted;

  // values seen at the previous edge, for the coverage of changes
  logic en_last, test_last;
  logic [1:0] range_last;

  // coverage, by phase at the moment of the event
  int en_drops[PHASES];
  int test_changes[PHASES];
  int resets[PHASES];
  int ready_entries;
  int range_changes[PHASES * CODES * CODES];
  int range_with_en[PHASES];
  int range_with_test[PHASES];
  int restarts[PHASES];
  int ready_waits[WAITS];
  int timer_after_restart;
  int stale_cycles;
  int run_low[PHASES];
  int run_high[PHASES];
  int model_errors;

  initial begin
    foreach (en_drops[i]) begin
      en_drops[i] = 0;
      test_changes[i] = 0;
      resets[i] = 0;
      range_with_en[i] = 0;
      range_with_test[i] = 0;
      restarts[i] = 0;
      run_low[i] = 0;
      run_high[i] = 0;
    end
    foreach (range_changes[i])
      range_changes[i] = 0;
    foreach (ready_waits[i])
      ready_waits[i] = 0;
    ready_entries = 0;
    timer_after_restart = 0;
    stale_cycles = 0;
    model_errors = 0;
  end

  function automatic bit awake(input phase_t which);
    return which == FOLLOW || which == SETTLE || which == READY;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    phase_t next;
    int next_cycles;
    logic next_mode, next_wide;
    bit restart;

    if (!rst_n) begin
      phase <= SLEEP;
      cycles <= 1;
      mode <= 1'b0;
      en_stages <= 2'b00;
      test_stages <= 2'b00;
      timer_stages <= 2'b00;
      timer_last <= 1'b0;
      run <= 1'b0;
      restarted <= 0;
      range_first <= 2'b00;
      range_seen <= 2'b00;
      range_used <= 2'b00;
      wide <= 1'b0;
    end else begin
      next = phase;
      next_cycles = cycles + 1;
      next_mode = mode;

      case (phase)
        SLEEP:
          if (en_stages[1]) begin
            next = BIAS;
            next_cycles = 1;
          end

        BIAS:
          if (!en_stages[1]) begin
            next = PARK;
            next_cycles = 1;
          end else if (cycles == BIAS_CYCLES) begin
            next = FOLLOW;
            next_cycles = 1;
            next_mode = test_stages[1];
          end

        FOLLOW, SETTLE, READY:
          if (!en_stages[1]) begin
            next = STOP;
            next_cycles = 1;
            next_mode = 1'b0;
          end else if (test_stages[1] !== mode) begin
            next = FOLLOW;
            next_cycles = 1;
            next_mode = test_stages[1];
          end else if (phase == FOLLOW && cycles == FOLLOW_CYCLES) begin
            next = SETTLE;
            next_cycles = 1;
          end else if (phase == SETTLE && cycles >= SETTLE_CYCLES && timer_stages[1]) begin
            next = READY;
            next_cycles = 1;
          end

        STOP: begin
          next = PARK;
          next_cycles = 1;
        end

        PARK: begin
          next = SLEEP;
          next_cycles = 1;
        end
      endcase

      // the 1 GOhm range in follow, settle and ready only; 01 and 11 read as 00
      next_wide = awake(next) && range_seen == 2'b10;

      // a range change in settle or ready restarts settle, without follow
      restart = 0;
      if ((phase == SETTLE || phase == READY) && (next == SETTLE || next == READY)
          && next_wide !== wide) begin
        restarts[phase] += 1;
        next = SETTLE;
        next_cycles = 1;
        restart = 1;
      end

      // how READY came, against the count
      if (phase == SETTLE && next == READY) begin
        if (cycles > SETTLE_CYCLES + 1)
          ready_waits[TIMER_LATE] += 1;
        else if (cycles > SETTLE_CYCLES)
          ready_waits[TIMER_ONE_LATE] += 1;
        else if (timer_last)
          ready_waits[TIMER_EARLY] += 1;
        else
          ready_waits[TIMER_TOGETHER] += 1;
        if (restarted && cycles > SETTLE_CYCLES)
          timer_after_restart += 1;
      end

      phase <= next;
      cycles <= next_cycles;
      mode <= next_mode;
      wide <= next_wide;
      // the timer runs in settle and ready, and stops for one cycle when a
      // range change restarts settle
      run <= (next == SETTLE || next == READY) && !restart;
      restarted <= restart || (restarted && (next == SETTLE || next == READY));
      range_used <= range_seen;
      en_stages <= {en_stages[0], en};
      test_stages <= {test_stages[0], test};
      timer_stages <= {timer_stages[0], timer_done};
      timer_last <= timer_stages[1];
      range_first <= range_sel;
      range_seen <= range_first;
    end
  end

  always_comb begin
    case (phase)
      SLEEP:   expected = {SLEEP_OUTPUTS[7:1], run};
      BIAS:    expected = {5'b10110, wide, 1'b0, run};
      FOLLOW:  expected = {4'b1101, mode, wide, 1'b0, run};
      SETTLE:  expected = {4'b1100, mode, wide, 1'b0, run};
      READY:   expected = {4'b1100, mode, wide, 1'b1, run};
      STOP:    expected = {5'b11010, wide, 1'b0, run};
      PARK:    expected = {5'b10110, wide, 1'b0, run};
      default: expected = 8'bx;
    endcase
  end

  assign awake_now = awake(phase);

  // sleep, bias, stop and park keep the narrow string alone, and the timer
  // runs in settle and ready only
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !awake(phase) && wide !== 1'b0) begin
      model_errors += 1;
      $display("%0t ns model: WIDE high in %s", $time, phase.name());
    end
    if (rst_n === 1'b1 && phase != SETTLE && phase != READY && run !== 1'b0) begin
      model_errors += 1;
      $display("%0t ns model: TIMER_RUN high in %s", $time, phase.name());
    end
  end

  // coverage counters
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (phase != SLEEP && phase != STOP && phase != PARK && !en_stages[1])
        en_drops[phase] += 1;
      if ((phase == FOLLOW || phase == SETTLE || phase == READY) && en_stages[1]
          && test_stages[1] !== mode)
        test_changes[phase] += 1;
      if (phase == SETTLE && cycles >= SETTLE_CYCLES && timer_stages[1] && en_stages[1]
          && test_stages[1] === mode)
        ready_entries += 1;
      if (run)
        run_high[phase] += 1;
      else
        run_low[phase] += 1;
      // the last run's TIMER_DONE still in the synchroniser after a restart
      if (phase == SETTLE && restarted && cycles <= 2 && timer_stages[1])
        stale_cycles += 1;
      if (range_seen !== range_last) begin
        range_changes[change(phase, range_last, range_seen)] += 1;
        if (en_stages[1] !== en_last)
          range_with_en[phase] += 1;
        if (test_stages[1] !== test_last)
          range_with_test[phase] += 1;
      end
    end
    en_last <= en_stages[1];
    test_last <= test_stages[1];
    range_last <= range_seen;
  end

  always @(negedge rst_n) begin
    resets[phase] += 1;
    en_last <= 1'b0;
    test_last <= 1'b0;
    range_last <= 2'b00;
  end

endmodule

// compares one design against its model in the middle of every cycle
module sequencer_checker #(
  parameter string NAME = "sequencer"
) (
  input logic       clk,
  input logic       rst_n,
  input logic [7:0] actual,
  input logic [7:0] expected,
  input logic       awake,
  input logic [1:0] range_used,
  input logic       timer_done
);

  int failures = 0;
  int checks = 0;
  int narrow_checks[CODES];
  int ready_rises = 0;
  logic [2:0] timer_seen = 3'b000;
  logic ready_last = 1'b0;
  bit armed = 0;
  time last_edge = 0;
  time last_reset = 0;

  initial
    foreach (narrow_checks[i])
      narrow_checks[i] = 0;

  task automatic fail(input string what);
    failures += 1;
    if (failures <= 20)
      $display("%0t ns %s: %s, outputs %b, expected %b", $time, NAME, what, actual, expected);
  endtask

  always @(posedge clk) last_edge = $time;

  always @(negedge rst_n) begin
    last_reset = $time;
    armed = 1;
  end

  always @(negedge clk) begin
    if (armed) begin
      checks += 1;
      if ($isunknown(actual))
        fail("unknown output");
      else if (actual !== expected)
        fail("mismatch");
    end
  end

  // every code but 10 keeps the narrow string, whatever the model says
  always @(negedge clk) begin
    if (armed && rst_n === 1'b1 && awake === 1'b1 && range_used !== 2'b10) begin
      if (actual[WIDE] !== 1'b0)
        fail($sformatf("WIDE high with RANGE %b", range_used));
      else if (!$isunknown(range_used))
        narrow_checks[range_used] += 1;
    end
  end

  // TIMER_RUN only while SHORT is open, and READY only on a TIMER_DONE that
  // has been high for the last three edges, so never on the level of a run
  // that a restart has ended
  always @(posedge clk)
    timer_seen = {timer_seen[1:0], timer_done};

  always @(negedge clk) begin
    if (armed && rst_n === 1'b1) begin
      if (actual[TIMER_RUN] === 1'b1 && actual[SHORT] !== 1'b0)
        fail("TIMER_RUN high with SHORT closed");
      if (actual[READY_BIT] === 1'b1 && ready_last !== 1'b1) begin
        ready_rises += 1;
        if (timer_seen !== 3'b111)
          fail($sformatf("READY rose with TIMER_DONE %b at the last three edges", timer_seen));
      end
    end
    ready_last = actual[READY_BIT];
  end

  // outputs may move only on a clock edge or on reset
  always @(actual)
    if (armed && $time != last_edge && $time != last_reset)
      fail("output changed between clock edges");

endmodule

module sequencer_tb;

  localparam int PERIOD = 1_000_000;
  localparam int QUARTER = PERIOD / 4;
  localparam int SETTLE_CYCLES = 90;
  localparam int RUN_EDGES = 2 + 1 + 2 + 2;
  localparam int STOP_EDGES = 2 + 1;
  localparam int STOP_CYCLES = 2 + 1 + 1 + 1;
  localparam int RESTART_EDGES = 2 + 1;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic test = 1'bx;
  logic [1:0] range_sel = 2'bxx;

  int bench_failures = 0;
  int timed_delays[9] = '{5, 60, 86, 87, 88, 89, 92, 150, 420};

  always #(PERIOD / 2) clk = !clk;

  // design at its own counts and with short counts, each with its own timer
  logic [7:0] outputs, outputs_short;
  logic [7:0] expected, expected_short;
  logic awake, awake_short;
  logic [1:0] range_used, range_used_short;
  logic timer_done, timer_done_short;

  sequencer dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .test       (test),
    .range_sel  (range_sel),
    .timer_done (timer_done),
    .bias_en    (outputs[7]),
    .amp_en     (outputs[6]),
    .hold       (outputs[5]),
    .short      (outputs[4]),
    .test_en    (outputs[3]),
    .wide       (outputs[2]),
    .ready      (outputs[1]),
    .timer_run  (outputs[0])
  );

  sequencer #(
    .BIAS_CYCLES   (3),
    .FOLLOW_CYCLES (1),
    .SETTLE_CYCLES (4)
  ) dut_short (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .test       (test),
    .range_sel  (range_sel),
    .timer_done (timer_done_short),
    .bias_en    (outputs_short[7]),
    .amp_en     (outputs_short[6]),
    .hold       (outputs_short[5]),
    .short      (outputs_short[4]),
    .test_en    (outputs_short[3]),
    .wide       (outputs_short[2]),
    .ready      (outputs_short[1]),
    .timer_run  (outputs_short[0])
  );

  settle_timer_model #(.PERIOD(PERIOD)) timer (
    .timer_run  (outputs[TIMER_RUN]),
    .timer_done (timer_done)
  );

  settle_timer_model #(.PERIOD(PERIOD)) timer_short (
    .timer_run  (outputs_short[TIMER_RUN]),
    .timer_done (timer_done_short)
  );

  sequencer_model reference (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .test       (test),
    .range_sel  (range_sel),
    .timer_done (timer_done),
    .expected   (expected),
    .awake_now  (awake),
    .range_used (range_used)
  );

  sequencer_model #(
    .BIAS_CYCLES   (3),
    .FOLLOW_CYCLES (1),
    .SETTLE_CYCLES (4)
  ) reference_short (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .test       (test),
    .range_sel  (range_sel),
    .timer_done (timer_done_short),
    .expected   (expected_short),
    .awake_now  (awake_short),
    .range_used (range_used_short)
  );

  sequencer_checker #(.NAME("sequencer")) check_full (
    .clk        (clk),
    .rst_n      (rst_n),
    .actual     (outputs),
    .expected   (expected),
    .awake      (awake),
    .range_used (range_used),
    .timer_done (timer_done)
  );

  sequencer_checker #(.NAME("sequencer, short counts")) check_short (
    .clk        (clk),
    .rst_n      (rst_n),
    .actual     (outputs_short),
    .expected   (expected_short),
    .awake      (awake_short),
    .range_used (range_used_short),
    .timer_done (timer_done_short)
  );

  // stimulus helpers
  task automatic fail(input string what);
    bench_failures += 1;
    $display("%0t ns bench: %s", $time, what);
  endtask

  // every input change lands a quarter period after a rising edge
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(QUARTER);
  endtask

  task automatic wait_phase(input phase_t target, input int limit = 300);
    int count = 0;
    while (reference.phase != target && count < limit) begin
      cycles(1);
      count += 1;
    end
    if (reference.phase != target)
      fail($sformatf("phase %s never reached", target.name()));
  endtask

  task automatic wait_cycle_in_phase(input phase_t target, input int cycle);
    wait_phase(target);
    while (reference.phase == target && reference.cycles < cycle)
      cycles(1);
    if (reference.phase != target || reference.cycles != cycle)
      fail($sformatf("cycle %0d of %s never reached", cycle, target.name()));
  endtask

  task automatic reset_pulse(input int length);
    rst_n = 1'b0;
    #1000;
    if ($isunknown(outputs) || outputs !== SLEEP_OUTPUTS)
      fail($sformatf("outputs %b 1 us after reset", outputs));
    if ($isunknown(outputs_short) || outputs_short !== SLEEP_OUTPUTS)
      fail($sformatf("short-count outputs %b 1 us after reset", outputs_short));
    #(length - 1000);
    rst_n = 1'b1;
  endtask

  task automatic shut_down();
    en = 1'b0;
    wait_phase(SLEEP);
    cycles(2);
  endtask

  // cycles to TIMER_DONE for the runs from now on, in both timers; a
  // negative delay returns them to their sweeps
  task automatic timer_delay(input int delay);
    timer.delay = delay;
    timer_short.delay = delay;
  endtask

  // An input set a quarter period after edge k reaches the logic through its
  // synchroniser at edge k + 3, so each range below is set for the phase that
  // the reference will be in three edges on.
  function automatic bit covered(input phase_t where);
    int missing = 0;
    for (int from = 0; from < CODES; from++)
      for (int to = 0; to < CODES; to++)
        if (from != to && reference.range_changes[change(where, from, to)] == 0)
          missing += 1;
    return missing == 0;
  endfunction

  // the next code, preferring a change that phase has not yet seen and then
  // a code that leads on to changes the following phase has not yet seen
  function automatic logic [1:0] next_code(input phase_t where, input phase_t then);
    logic [1:0] from = range_sel;
    logic [1:0] choice = range_sel + 2'd1;
    int best = -1;
    for (int step = 1; step < CODES; step++) begin
      logic [1:0] to = from + 2'(step);
      int score = (reference.range_changes[change(where, from, to)] == 0) ? CODES : 0;
      for (int onward = 0; onward < CODES; onward++)
        if (onward != to && reference.range_changes[change(then, to, onward)] == 0)
          score += 1;
      if (score > best) begin
        best = score;
        choice = to;
      end
    end
    return choice;
  endfunction

  task automatic change_range(input phase_t where, input phase_t then);
    range_sel = next_code(where, then);
  endtask

  function automatic int range_change_count();
    int total = 0;
    for (int i = 0; i < PHASES * CODES * CODES; i++)
      total += reference.range_changes[i];
    return total;
  endfunction

  // absolute latencies, independent of the model: TIMER_RUN rises where
  // SHORT opens, and READY comes after the later of the 90-cycle count and
  // the timer's delay with two synchroniser edges and the edge that acts
  task automatic wake_up_timed(input int delay);
    int count = 0;
    int run_at = 0;
    bit run_dropped = 0;
    int ready_at = RUN_EDGES + latest(SETTLE_CYCLES, delay + 3);
    timer_delay(delay);
    en = 1'b1;
    while (outputs[READY_BIT] !== 1'b1 && count < ready_at + 20) begin
      @(posedge clk);
      #1;
      count += 1;
      if (run_at == 0 && outputs[TIMER_RUN] === 1'b1)
        run_at = count;
      else if (run_at != 0 && outputs[TIMER_RUN] !== 1'b1)
        run_dropped = 1;
    end
    if (run_at != RUN_EDGES || run_dropped)
      fail($sformatf("timer %0d: TIMER_RUN high after %0d edges, %0d expected%s", delay,
                     run_at, RUN_EDGES, run_dropped ? ", and low again before READY" : ""));
    if (count != ready_at)
      fail($sformatf("timer %0d: ready after %0d edges, %0d expected", delay, count, ready_at));
    #(QUARTER - 1);
  endtask

  task automatic shut_down_timed();
    int count = 0;
    int run_low = 0;
    en = 1'b0;
    while (outputs[BIAS_EN] !== 1'b0 && count < 20) begin
      @(posedge clk);
      #1;
      count += 1;
      if (run_low == 0 && outputs[TIMER_RUN] !== 1'b1)
        run_low = count;
    end
    if (count != STOP_CYCLES)
      fail($sformatf("bias removed after %0d edges, %0d expected", count, STOP_CYCLES));
    if (run_low != STOP_EDGES)
      fail($sformatf("TIMER_RUN low after %0d edges, %0d expected", run_low, STOP_EDGES));
    #(QUARTER - 1);
    cycles(2);
  endtask

  // A range request in settle or ready. A change of string must restart
  // settle on the third edge, with READY low from there, TIMER_RUN low on
  // that edge alone and SHORT open throughout, and READY must come after the
  // later of a whole settle and the timer's next run. A request for the same
  // string must move nothing.
  task automatic range_change_timed(input logic [1:0] code, input bit restart, input int delay);
    int count = 0;
    int run_low = 0;
    int run_back = 0;
    int ready_low = 0;
    bit closed = 0;
    logic was_wide = outputs[WIDE];
    logic was_ready = outputs[READY_BIT];
    logic was_run = outputs[TIMER_RUN];
    int ready_at = RESTART_EDGES + latest(SETTLE_CYCLES, delay + 4);
    string where = was_ready ? "ready" : "settle";
    timer_delay(delay);
    range_sel = code;
    while (count < (restart ? ready_at + 20 : 10)
           && !(run_back != 0 && outputs[READY_BIT] === 1'b1)) begin
      @(posedge clk);
      #1;
      count += 1;
      if (outputs[SHORT] !== 1'b0)
        closed = 1;
      if (ready_low == 0 && outputs[READY_BIT] !== 1'b1)
        ready_low = count;
      if (run_low == 0 && outputs[TIMER_RUN] !== 1'b1)
        run_low = count;
      else if (run_low != 0 && run_back == 0 && outputs[TIMER_RUN] === 1'b1)
        run_back = count;
    end
    if (closed)
      fail($sformatf("RANGE %b in %s closed SHORT", code, where));
    if (restart) begin
      if (run_low != RESTART_EDGES || run_back != RESTART_EDGES + 1)
        fail($sformatf("RANGE %b in %s: TIMER_RUN low after %0d edges and high after %0d, %0d and %0d expected",
                       code, where, run_low, run_back, RESTART_EDGES, RESTART_EDGES + 1));
      if ((was_ready && ready_low != RESTART_EDGES) || count != ready_at)
        fail($sformatf("RANGE %b in %s, timer %0d: READY low after %0d edges and high after %0d, %0d and %0d expected",
                       code, where, delay, ready_low, count, RESTART_EDGES, ready_at));
      if (outputs[WIDE] !== (code == 2'b10))
        fail($sformatf("RANGE %b in %s left WIDE at %b", code, where, outputs[WIDE]));
    end else if (outputs[READY_BIT] !== was_ready || outputs[WIDE] !== was_wide
                 || outputs[TIMER_RUN] !== was_run || (was_ready && ready_low != 0)
                 || (was_run && run_low != 0)) begin
      fail($sformatf("RANGE %b in %s moved READY, WIDE or TIMER_RUN", code, where));
    end
    #(QUARTER - 1);
  endtask

  initial begin
    // reset with unknown inputs
    #10;
    rst_n = 1'b0;
    #1000;
    if ($isunknown(outputs) || $isunknown(outputs_short))
      fail($sformatf("unknown outputs during reset: %b %b", outputs, outputs_short));
    cycles(3);
    if ($isunknown(outputs) || $isunknown(outputs_short))
      fail($sformatf("unknown outputs after clocked reset: %b %b", outputs, outputs_short));
    en = 1'b0;
    test = 1'b0;
    range_sel = 2'b00;
    cycles(1);
    rst_n = 1'b1;
    cycles(5);

    // wake-up and shut-down from ready, with the timer done before the
    // count, on its last cycle (87), one cycle after (88) and long after
    wake_up_timed(0);
    cycles(10);
    shut_down_timed();
    foreach (timed_delays[i]) begin
      wake_up_timed(timed_delays[i]);
      cycles(3);
      shut_down_timed();
    end
    timer_delay(-1);

    // test request reaching follow at its first and second cycle
    en = 1'b1;
    wait_cycle_in_phase(BIAS, 1);
    test = 1'b1;
    wait_phase(READY);
    cycles(3);
    shut_down();
    en = 1'b1;
    wait_cycle_in_phase(BIAS, 2);
    test = 1'b0;
    wait_phase(READY);
    shut_down();

    // test toggled in settle, then in ready, then in settle again
    en = 1'b1;
    wait_cycle_in_phase(SETTLE, 30);
    test = 1'b1;
    wait_phase(FOLLOW);
    wait_phase(READY);
    cycles(5);
    test = 1'b0;
    wait_cycle_in_phase(SETTLE, 60);
    test = 1'b1;
    wait_phase(FOLLOW);
    wait_phase(READY);
    cycles(4);

    // shut-down with test mode held
    shut_down();
    test = 1'b0;
    cycles(3);

    // en low reaching bias, follow, settle and ready
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    wait_phase(BIAS);
    wait_phase(SLEEP);
    cycles(2);
    en = 1'b1;
    wait_cycle_in_phase(BIAS, 1);
    en = 1'b0;
    wait_phase(STOP);
    wait_phase(SLEEP);
    cycles(2);
    en = 1'b1;
    wait_cycle_in_phase(SETTLE, 44);
    en = 1'b0;
    wait_phase(SLEEP);
    cycles(2);
    en = 1'b1;
    wait_phase(READY);
    cycles(2);
    en = 1'b0;
    wait_phase(SLEEP);
    cycles(2);

    // en glitches between edges and across one edge, in sleep
    #(QUARTER);
    en = 1'b1;
    #(QUARTER);
    en = 1'b0;
    cycles(4);
    #(QUARTER * 2);
    en = 1'b1;
    #(QUARTER * 2);
    en = 1'b0;
    wait_phase(BIAS);
    wait_phase(SLEEP);
    cycles(4);

    // en low glitch across an edge, in bias
    en = 1'b1;
    wait_cycle_in_phase(BIAS, 2);
    #(QUARTER * 2);
    en = 1'b0;
    #(QUARTER * 2);
    en = 1'b1;
    wait_phase(PARK);
    wait_phase(READY, 400);
    cycles(2);

    // en low glitches in ready, between edges and across one edge
    en = 1'b0;
    #(QUARTER);
    en = 1'b1;
    cycles(4);
    #(QUARTER * 2);
    en = 1'b0;
    #(QUARTER * 2);
    en = 1'b1;
    wait_phase(STOP);
    wait_phase(READY, 400);
    cycles(2);

    // test glitch across an edge, in ready
    #(QUARTER * 2);
    test = 1'b1;
    #(QUARTER * 2);
    test = 1'b0;
    wait_phase(FOLLOW);
    wait_phase(READY);
    cycles(2);

    // range changes in settle, every cycle, then with TEST and with EN; the
    // first lands in ready and moves the string, so settle restarts
    range_sel = (range_sel == 2'b10) ? 2'b00 : 2'b10;
    wait_phase(SETTLE);
    for (int i = 0; i < 40 && !covered(SETTLE); i++) begin
      change_range(SETTLE, SETTLE);
      cycles(1);
    end
    change_range(SETTLE, SETTLE);
    test = !test;
    wait_phase(FOLLOW);
    wait_cycle_in_phase(SETTLE, 2);
    change_range(SETTLE, SETTLE);
    en = 1'b0;
    wait_phase(SLEEP);
    cycles(2);

    // range requests in ready against absolute latencies; only a change
    // to or from 10 moves the string
    en = 1'b1;
    wait_phase(READY);
    range_sel = 2'b00;
    cycles(4);
    range_change_timed(2'b10, 1, 0);
    range_change_timed(2'b01, 1, 86);
    range_change_timed(2'b11, 0, 0);
    range_change_timed(2'b10, 1, 87);
    range_change_timed(2'b00, 1, 240);
    range_change_timed(2'b01, 0, 0);
    range_change_timed(2'b11, 0, 0);
    range_change_timed(2'b00, 0, 0);

    // the count done and held while the timer runs on: a range change
    // restarts both, TEST returns to follow and EN shuts down
    timer_delay(400);
    test = !test;
    wait_phase(FOLLOW);
    wait_cycle_in_phase(SETTLE, 150);
    range_change_timed(2'b01, 0, 400);
    range_change_timed(2'b10, 1, 20);
    timer_delay(400);
    range_sel = 2'b00;
    wait_cycle_in_phase(SETTLE, 130);
    range_change_timed(2'b10, 1, 200);
    timer_delay(400);
    test = !test;
    wait_phase(FOLLOW);
    wait_cycle_in_phase(SETTLE, 120);
    timer_delay(10);
    test = !test;
    wait_phase(FOLLOW);
    wait_phase(READY);
    timer_delay(400);
    test = !test;
    wait_phase(FOLLOW);
    wait_cycle_in_phase(SETTLE, 100);
    range_sel = 2'b00;
    test = !test;
    timer_delay(30);
    wait_phase(FOLLOW);
    wait_phase(READY);
    timer_delay(400);
    range_sel = 2'b10;
    wait_phase(SETTLE);
    wait_cycle_in_phase(SETTLE, 95);
    range_sel = 2'b00;
    en = 1'b0;
    wait_phase(STOP);
    wait_phase(SLEEP);
    cycles(2);
    timer_delay(-1);
    en = 1'b1;
    wait_phase(READY);
    test = !test;
    wait_phase(FOLLOW);

    // range changes in follow, entered again by toggling TEST
    for (int i = 0; i < 20 && !covered(FOLLOW); i++) begin
      wait_cycle_in_phase(SETTLE, 4);
      test = !test;
      cycles(1);
      change_range(FOLLOW, FOLLOW);
      if (i == 0)
        test = !test;
      cycles(1);
      change_range(FOLLOW, FOLLOW);
      cycles(1);
    end
    wait_cycle_in_phase(SETTLE, 4);
    test = !test;
    cycles(1);
    change_range(FOLLOW, FOLLOW);
    en = 1'b0;
    wait_phase(SLEEP);
    cycles(2);

    // range changes in sleep, then in sleep and bias on each wake-up, with
    // EN rising in sleep and falling in bias on the same cycle as RANGE
    for (int i = 0; i < 20 && !covered(SLEEP); i++) begin
      change_range(SLEEP, SLEEP);
      if (i == 3)
        test = !test;
      cycles(1);
    end
    for (int i = 0; i < 20 && !covered(BIAS); i++) begin
      change_range(SLEEP, SLEEP);
      en = 1'b1;
      cycles(1);
      change_range(BIAS, BIAS);
      if (i == 0)
        test = !test;
      cycles(1);
      change_range(BIAS, BIAS);
      en = 1'b0;
      cycles(1);
      change_range(PARK, PARK);
      wait_phase(SLEEP);
      cycles(1);
    end

    // range changes in stop and park on each shut-down, with EN and TEST
    // changing on the same cycle in some
    for (int i = 0; i < 30 && !(covered(STOP) && covered(PARK)); i++) begin
      en = 1'b1;
      wait_cycle_in_phase(SETTLE, 2);
      en = 1'b0;
      cycles(1);
      change_range(STOP, PARK);
      if (i == 0)
        test = !test;
      if (i == 1)
        en = 1'b1;
      cycles(1);
      change_range(PARK, STOP);
      if (i == 2)
        test = !test;
      if (i == 3)
        en = 1'b1;
      wait_phase(SLEEP);
      en = 1'b0;
      cycles(3);
    end

    // range changes in ready, each followed by a whole settle when it moves
    // the string to or from 10
    en = 1'b1;
    for (int i = 0; i < 30 && !covered(READY); i++) begin
      wait_phase(READY);
      change_range(READY, READY);
      cycles(3);
    end
    wait_phase(READY);
    change_range(READY, READY);
    test = !test;
    cycles(1);
    wait_phase(READY);
    change_range(READY, READY);
    en = 1'b0;
    wait_phase(SLEEP);
    cycles(2);

    // reset in the 1 GOhm range, then wake up with each narrow code
    range_sel = 2'b10;
    en = 1'b1;
    wait_phase(READY);
    reset_pulse(PERIOD / 3);
    wait_phase(READY);
    range_sel = 2'b01;
    en = 1'b0;
    wait_phase(SLEEP);
    en = 1'b1;
    wait_phase(READY);
    range_sel = 2'b11;
    en = 1'b0;
    wait_phase(SLEEP);
    en = 1'b1;
    wait_phase(READY);
    range_sel = 2'b00;
    en = 1'b0;
    test = 1'b0;
    wait_phase(SLEEP);
    cycles(2);
    en = 1'b1;
    wait_phase(READY);
    cycles(2);

    // reset in every phase
    reset_pulse(PERIOD / 3);
    cycles(1);
    reset_pulse(PERIOD * 3 / 2);
    wait_cycle_in_phase(BIAS, 2);
    reset_pulse(PERIOD / 3);
    test = 1'b1;
    wait_phase(FOLLOW);
    reset_pulse(PERIOD / 3);
    wait_cycle_in_phase(SETTLE, 10);
    reset_pulse(PERIOD * 5 / 2);
    wait_phase(READY);
    cycles(3);
    en = 1'b0;
    wait_phase(STOP);
    reset_pulse(PERIOD / 3);
    en = 1'b1;
    wait_phase(READY);
    en = 1'b0;
    wait_phase(PARK);
    reset_pulse(PERIOD / 3);
    test = 1'b0;
    cycles(3);

    // short counts alone
    timer_delay(0);
    en = 1'b1;
    cycles(12);
    test = 1'b1;
    cycles(6);
    en = 1'b0;
    test = 1'b0;
    cycles(8);

    // coverage of the cases above
    for (int i = 0; i < PHASES; i++) begin
      if (reference.resets[i] == 0)
        fail($sformatf("no reset in %s", phase_name(i)));
      if ((i == BIAS || i == FOLLOW || i == SETTLE || i == READY) && reference.en_drops[i] == 0)
        fail($sformatf("en never dropped in %s", phase_name(i)));
      if ((i == FOLLOW || i == SETTLE || i == READY) && reference.test_changes[i] == 0)
        fail($sformatf("test never changed in %s", phase_name(i)));
    end
    if (reference.ready_entries < 8)
      fail($sformatf("ready reached %0d times", reference.ready_entries));
    for (int i = 0; i < PHASES; i++) begin
      for (int from = 0; from < CODES; from++)
        for (int to = 0; to < CODES; to++)
          if (from != to && reference.range_changes[change(i, from, to)] == 0)
            fail($sformatf("range never changed from %b to %b in %s",
                           2'(from), 2'(to), phase_name(i)));
      if (reference.range_with_en[i] == 0)
        fail($sformatf("en never changed with range in %s", phase_name(i)));
      if (reference.range_with_test[i] == 0)
        fail($sformatf("test never changed with range in %s", phase_name(i)));
    end
    if (reference.restarts[SETTLE] == 0 || reference.restarts[READY] == 0)
      fail("no range change restarted settle from settle or from ready");
    for (int code = 0; code < CODES; code++)
      if (code != 2'b10 && (check_full.narrow_checks[code] == 0 || check_short.narrow_checks[code] == 0))
        fail($sformatf("RANGE %b never checked in follow, settle or ready", 2'(code)));
    for (int i = 0; i < WAITS; i++) begin
      if (reference.ready_waits[i] == 0)
        fail($sformatf("READY never came with %s", wait_text(i)));
      if (reference_short.ready_waits[i] == 0)
        fail($sformatf("READY never came with %s, short counts", wait_text(i)));
    end
    if (reference.timer_after_restart == 0 || reference_short.timer_after_restart == 0)
      fail("READY never waited for the timer after a restart");
    if (reference.stale_cycles == 0 || reference_short.stale_cycles == 0)
      fail("the last run's TIMER_DONE never reached a restarted settle");
    for (int i = 0; i < PHASES; i++)
      if (i != READY && (reference.run_low[i] == 0 || reference_short.run_low[i] == 0))
        fail($sformatf("TIMER_RUN never checked low in %s", phase_name(i)));
    if (reference.run_high[SETTLE] == 0 || reference.run_high[READY] == 0
        || reference_short.run_high[SETTLE] == 0 || reference_short.run_high[READY] == 0)
      fail("TIMER_RUN never checked high in settle or ready");
    if (check_full.ready_rises < 8 || check_short.ready_rises < 8)
      fail("too few rises of READY checked against TIMER_DONE");
    if (reference.model_errors != 0 || reference_short.model_errors != 0)
      fail("the model left WIDE or TIMER_RUN high where they must be low");
    if (check_full.checks < 1000 || check_short.checks < 1000)
      fail("too few cycles checked");

    $display("range changes seen %0d times, settle restarted %0d times in settle and %0d in ready",
             range_change_count(), reference.restarts[SETTLE], reference.restarts[READY]);
    $display("READY with the timer before the count %0d times, on its last cycle %0d, a cycle after %0d, later %0d (%0d after a restart); stale TIMER_DONE in %0d restarted cycles",
             reference.ready_waits[TIMER_EARLY], reference.ready_waits[TIMER_TOGETHER],
             reference.ready_waits[TIMER_ONE_LATE], reference.ready_waits[TIMER_LATE],
             reference.timer_after_restart, reference.stale_cycles);
    $display("checked %0d cycles, %0d failures in the design, %0d in the bench",
             check_full.checks, check_full.failures + check_short.failures, bench_failures);
    $display("failures = %0d", check_full.failures + check_short.failures + bench_failures);
    $finish(0);
  end

  // the bench must finish within a fixed number of cycles
  initial begin
    repeat (20_000) @(posedge clk);
    $fatal(1, "bench did not finish within 20000 cycles");
  end

endmodule
