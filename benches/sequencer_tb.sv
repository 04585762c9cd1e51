`timescale 1ns / 1ps

package sequencer_tb_types;
  typedef enum int {SLEEP, BIAS, FOLLOW, SETTLE, READY, STOP, PARK} phase_t;
  localparam int PHASES = 7;
  localparam logic [5:0] SLEEP_OUTPUTS = 6'b001100;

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
  output logic [5:0] expected
);

  phase_t phase;
  int cycles;
  logic mode;
  logic [1:0] en_stages, test_stages;

  // coverage, by phase at the moment of the event
  int en_drops[PHASES];
  int test_changes[PHASES];
  int resets[PHASES];
  int ready_entries;

  initial begin
    foreach (en_drops[i]) begin
      en_drops[i] = 0;
      test_changes[i] = 0;
      resets[i] = 0;
    end
    ready_entries = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= SLEEP;
      cycles <= 1;
      mode <= 1'b0;
      en_stages <= 2'b00;
      test_stages <= 2'b00;
    end else begin
      en_stages <= {en_stages[0], en};
      test_stages <= {test_stages[0], test};
      cycles <= cycles + 1;

      case (phase)
        SLEEP:
          if (en_stages[1]) begin
            phase <= BIAS;
            cycles <= 1;
          end

        BIAS:
          if (!en_stages[1]) begin
            phase <= PARK;
            cycles <= 1;
          end else if (cycles == BIAS_CYCLES) begin
            phase <= FOLLOW;
            cycles <= 1;
            mode <= test_stages[1];
          end

        FOLLOW, SETTLE, READY:
          if (!en_stages[1]) begin
            phase <= STOP;
            cycles <= 1;
            mode <= 1'b0;
          end else if (test_stages[1] !== mode) begin
            phase <= FOLLOW;
            cycles <= 1;
            mode <= test_stages[1];
          end else if (phase == FOLLOW && cycles == FOLLOW_CYCLES) begin
            phase <= SETTLE;
            cycles <= 1;
          end else if (phase == SETTLE && cycles == SETTLE_CYCLES) begin
            phase <= READY;
            cycles <= 1;
          end

        STOP: begin
          phase <= PARK;
          cycles <= 1;
        end

        PARK: begin
          phase <= SLEEP;
          cycles <= 1;
        end
      endcase
    end
  end

  always_comb begin
    case (phase)
      SLEEP:   expected = SLEEP_OUTPUTS;
      BIAS:    expected = 6'b101100;
      FOLLOW:  expected = {4'b1101, mode, 1'b0};
      SETTLE:  expected = {4'b1100, mode, 1'b0};
      READY:   expected = {4'b1100, mode, 1'b1};
      STOP:    expected = 6'b110100;
      PARK:    expected = 6'b101100;
      default: expected = 6'bxxxxxx;
    endcase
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
    end
  end

  always @(negedge rst_n)
    resets[phase] += 1;

endmodule

// compares one design against its model in the middle of every cycle
module sequencer_checker #(
  parameter string NAME = "sequencer"
) (
  input logic       clk,
  input logic       rst_n,
  input logic [5:0] actual,
  input logic [5:0] expected
);

  int failures = 0;
  int checks = 0;
  bit armed = 0;
  time last_edge = 0;
  time last_reset = 0;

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

  int bench_failures = 0;

  always #(PERIOD / 2) clk = !clk;

  // design at its own counts and with short counts
  logic [5:0] outputs, outputs_short;
  logic [5:0] expected, expected_short;

  sequencer dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .test    (test),
    .bias_en (outputs[5]),
    .amp_en  (outputs[4]),
    .hold    (outputs[3]),
    .short   (outputs[2]),
    .test_en (outputs[1]),
    .ready   (outputs[0])
  );

  sequencer #(
    .BIAS_CYCLES   (3),
    .FOLLOW_CYCLES (1),
    .SETTLE_CYCLES (4)
  ) dut_short (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .test    (test),
    .bias_en (outputs_short[5]),
    .amp_en  (outputs_short[4]),
    .hold    (outputs_short[3]),
    .short   (outputs_short[2]),
    .test_en (outputs_short[1]),
    .ready   (outputs_short[0])
  );

  sequencer_model reference (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .test     (test),
    .expected (expected)
  );

  sequencer_model #(
    .BIAS_CYCLES   (3),
    .FOLLOW_CYCLES (1),
    .SETTLE_CYCLES (4)
  ) reference_short (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .test     (test),
    .expected (expected_short)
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
    while (outputs[5] !== 1'b0 && count < 20) begin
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
    if (check_full.checks < 1000 || check_short.checks < 1000)
      fail("too few cycles checked");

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
