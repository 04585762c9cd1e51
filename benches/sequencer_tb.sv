`timescale 1ns / 1ps

package sequencer_tb_types;
  typedef enum int {SLEEP, BIAS, FOLLOW, SETTLE, READY, STOP, PARK} phase_t;
  localparam int PHASES = 7;
  localparam int CODES = 4;

  // outputs: bias_en amp_en hold short test_en thru div wide ready
  localparam int THRU = 3;
  localparam int DIV = 2;
  localparam int WIDE = 1;
  localparam logic [8:0] SLEEP_OUTPUTS = 9'b00110_100_0;

  // range changes are counted in one flat array, by phase, old code and new
  function automatic int change(input int phase, input int from, input int to);
    return (phase * CODES + from) * CODES + to;
  endfunction

  function automatic string phase_name(input int index);
    phase_t phase = phase_t'(index);
    return phase.name();
  endfunction
endpackage

import sequencer_tb_types::*;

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
  output logic [8:0] expected
);

  phase_t phase;
  int cycles;
  logic mode;
  logic [1:0] en_stages, test_stages;
  logic [1:0] range_first, range_seen;
  logic thru, div, wide;
  logic heading_div;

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
  int thru_openings, div_openings, make_turns[2];
  int model_errors;

  initial begin
    foreach (en_drops[i]) begin
      en_drops[i] = 0;
      test_changes[i] = 0;
      resets[i] = 0;
      range_with_en[i] = 0;
      range_with_test[i] = 0;
    end
    foreach (range_changes[i])
      range_changes[i] = 0;
    ready_entries = 0;
    thru_openings = 0;
    div_openings = 0;
    make_turns[0] = 0;
    make_turns[1] = 0;
    model_errors = 0;
  end

  function automatic bit awake(input phase_t which);
    return which == FOLLOW || which == SETTLE || which == READY;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    phase_t next;
    int next_cycles;
    logic next_mode, next_thru, next_div, to_div, moved;

    if (!rst_n) begin
      phase <= SLEEP;
      cycles <= 1;
      mode <= 1'b0;
      en_stages <= 2'b00;
      test_stages <= 2'b00;
      range_first <= 2'b00;
      range_seen <= 2'b00;
      thru <= 1'b1;
      div <= 1'b0;
      wide <= 1'b0;
      heading_div <= 1'b0;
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
          end else if (phase == SETTLE && cycles == SETTLE_CYCLES) begin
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

      // one step of the switches towards the range of the next phase
      to_div = awake(next) && range_seen == 2'b01;
      next_thru = thru;
      next_div = div;
      if (to_div) begin
        if (!div)
          next_div = 1'b1;
        else
          next_thru = 1'b0;
      end else begin
        if (!thru)
          next_thru = 1'b1;
        else
          next_div = 1'b0;
      end
      moved = {next_thru, next_div, awake(next) && range_seen == 2'b10} !== {thru, div, wide};

      // a switch moving in settle or ready restarts settle
      if ((phase == SETTLE || phase == READY) && (next == SETTLE || next == READY) && moved) begin
        next = SETTLE;
        next_cycles = 1;
      end

      if (thru && div && to_div !== heading_div)
        make_turns[heading_div] += 1;
      if (thru && !next_thru)
        thru_openings += 1;
      if (div && !next_div)
        div_openings += 1;
      if (!div && next_div)
        heading_div <= 1'b1;
      if (!thru && next_thru)
        heading_div <= 1'b0;

      phase <= next;
      cycles <= next_cycles;
      mode <= next_mode;
      thru <= next_thru;
      div <= next_div;
      wide <= awake(next) && range_seen == 2'b10;
      en_stages <= {en_stages[0], en};
      test_stages <= {test_stages[0], test};
      range_first <= range_sel;
      range_seen <= range_first;
    end
  end

  always_comb begin
    case (phase)
      SLEEP:   expected = SLEEP_OUTPUTS;
      BIAS:    expected = {5'b10110, thru, div, wide, 1'b0};
      FOLLOW:  expected = {4'b1101, mode, thru, div, wide, 1'b0};
      SETTLE:  expected = {4'b1100, mode, thru, div, wide, 1'b0};
      READY:   expected = {4'b1100, mode, thru, div, wide, 1'b1};
      STOP:    expected = {5'b11010, thru, div, wide, 1'b0};
      PARK:    expected = {5'b10110, thru, div, wide, 1'b0};
      default: expected = 9'bx;
    endcase
  end

  // outside follow, settle and ready the string stays at 10 GOhm; the
  // switches themselves move in stop, after a range in use
  always @(negedge clk)
    if (rst_n === 1'b1 && (phase == SLEEP || phase == BIAS || phase == PARK)
        && {thru, div, wide} !== 3'b100) begin
      model_errors += 1;
      $display("%0t ns model: switches %b in %s", $time, {thru, div, wide}, phase.name());
    end

  // coverage counters
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (phase != SLEEP && phase != STOP && phase != PARK && !en_stages[1])
        en_drops[phase] += 1;
      if ((phase == FOLLOW || phase == SETTLE || phase == READY) && en_stages[1]
          && test_stages[1] !== mode)
        test_changes[phase] += 1;
      if (phase == SETTLE && cycles == SETTLE_CYCLES && en_stages[1] && test_stages[1] === mode)
        ready_entries += 1;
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
  input logic [8:0] actual,
  input logic [8:0] expected
);

  int failures = 0;
  int checks = 0;
  bit armed = 0;
  bit settled = 0;
  time last_edge = 0;
  time last_reset = 0;
  logic [8:0] previous;

  task automatic fail(input string what);
    failures += 1;
    if (failures <= 20)
      $display("%0t ns %s: %s, outputs %b, expected %b", $time, NAME, what, actual, expected);
  endtask

  always @(posedge clk) last_edge = $time;

  always @(negedge rst_n) begin
    last_reset = $time;
    armed = 1;
    settled = 0;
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

  // make-before-break, whatever the model says; a reset moves every switch
  // at once and starts the comparison afresh
  always @(negedge clk) begin
    if (armed && !$isunknown(actual)) begin
      if (!actual[THRU] && !actual[DIV])
        fail("THRU and DIV both open");
      if (settled && previous[THRU] && !actual[THRU] && !previous[DIV])
        fail("THRU opened before DIV closed");
      if (settled && previous[DIV] && !actual[DIV] && !previous[THRU])
        fail("DIV opened before THRU closed");
      if (settled && previous[THRU] && !actual[THRU] && previous[DIV] && !actual[DIV])
        fail("THRU and DIV opened together");
      previous = actual;
      settled = 1;
    end
  end

  // outputs may move only on a clock edge or on reset
  always @(actual)
    if (armed && $time != last_edge && $time != last_reset)
      fail("output changed between clock edges");

endmodule

module sequencer_tb;

  localparam int PERIOD = 1_000_000;
  localparam int QUARTER = PERIOD / 4;
  localparam int WAKE_CYCLES = 2 + 1 + 2 + 2 + 90;
  localparam int STOP_CYCLES = 2 + 1 + 1 + 1;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic test = 1'bx;
  logic [1:0] range_sel = 2'bxx;

  int bench_failures = 0;

  always #(PERIOD / 2) clk = !clk;

  // design at its own counts and with short counts
  logic [8:0] outputs, outputs_short;
  logic [8:0] expected, expected_short;

  sequencer dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .test      (test),
    .range_sel (range_sel),
    .bias_en   (outputs[8]),
    .amp_en    (outputs[7]),
    .hold      (outputs[6]),
    .short     (outputs[5]),
    .test_en   (outputs[4]),
    .thru      (outputs[3]),
    .div       (outputs[2]),
    .wide      (outputs[1]),
    .ready     (outputs[0])
  );

  sequencer #(
    .BIAS_CYCLES   (3),
    .FOLLOW_CYCLES (1),
    .SETTLE_CYCLES (4)
  ) dut_short (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .test      (test),
    .range_sel (range_sel),
    .bias_en   (outputs_short[8]),
    .amp_en    (outputs_short[7]),
    .hold      (outputs_short[6]),
    .short     (outputs_short[5]),
    .test_en   (outputs_short[4]),
    .thru      (outputs_short[3]),
    .div       (outputs_short[2]),
    .wide      (outputs_short[1]),
    .ready     (outputs_short[0])
  );

  sequencer_model reference (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .test      (test),
    .range_sel (range_sel),
    .expected  (expected)
  );

  sequencer_model #(
    .BIAS_CYCLES   (3),
    .FOLLOW_CYCLES (1),
    .SETTLE_CYCLES (4)
  ) reference_short (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .test      (test),
    .range_sel (range_sel),
    .expected  (expected_short)
  );

  sequencer_checker #(.NAME("sequencer")) check_full (
    .clk      (clk),
    .rst_n    (rst_n),
    .actual   (outputs),
    .expected (expected)
  );

  sequencer_checker #(.NAME("sequencer, short counts")) check_short (
    .clk      (clk),
    .rst_n    (rst_n),
    .actual   (outputs_short),
    .expected (expected_short)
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

  task automatic hold_range(input logic [1:0] code, input int count);
    range_sel = code;
    cycles(count);
  endtask

  // absolute latencies, independent of the model
  task automatic wake_up_timed();
    int count = 0;
    en = 1'b1;
    while (outputs[0] !== 1'b1 && count < 200) begin
      @(posedge clk);
      #1;
      count += 1;
    end
    if (count != WAKE_CYCLES)
      fail($sformatf("ready after %0d edges, %0d expected", count, WAKE_CYCLES));
    #(QUARTER - 1);
  endtask

  task automatic shut_down_timed();
    int count = 0;
    en = 1'b0;
    while (outputs[8] !== 1'b0 && count < 20) begin
      @(posedge clk);
      #1;
      count += 1;
    end
    if (count != STOP_CYCLES)
      fail($sformatf("bias removed after %0d edges, %0d expected", count, STOP_CYCLES));
    #(QUARTER - 1);
    cycles(2);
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

    // wake-up and shut-down from ready
    wake_up_timed();
    cycles(10);
    shut_down_timed();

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
    // first lands in ready and restarts settle
    change_range(READY, READY);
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

    // a change during the make cycle, on the way to 100 GOhm and back
    en = 1'b1;
    wait_cycle_in_phase(SETTLE, 2);
    hold_range(2'b01, 4);
    hold_range(2'b00, 1);
    hold_range(2'b01, 4);
    hold_range(2'b10, 1);
    hold_range(2'b01, 4);
    hold_range(2'b00, 4);
    hold_range(2'b01, 1);
    hold_range(2'b11, 4);
    hold_range(2'b01, 1);
    hold_range(2'b10, 4);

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

    // range changes in ready, each followed by a whole settle unless the
    // range stays the same (00 and 11)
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

    // reset in the 100 GOhm range, then wake up in each range
    range_sel = 2'b01;
    en = 1'b1;
    wait_phase(READY);
    reset_pulse(PERIOD / 3);
    wait_phase(READY);
    range_sel = 2'b10;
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
    if (reference.thru_openings == 0 || reference.div_openings == 0)
      fail("no make-before-break in one direction or both");
    if (reference.make_turns[0] == 0 || reference.make_turns[1] == 0)
      fail("no change during a make cycle in one direction or both");
    if (reference.model_errors != 0 || reference_short.model_errors != 0)
      fail("the model left 10 GOhm outside follow, settle and ready");
    if (check_full.checks < 1000 || check_short.checks < 1000)
      fail("too few cycles checked");

    $display("range changes seen %0d times, THRU opened %0d times, DIV %0d, make cycles turned %0d and %0d",
             range_change_count(), reference.thru_openings, reference.div_openings,
             reference.make_turns[0], reference.make_turns[1]);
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
