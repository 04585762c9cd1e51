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
  output logic bias_en,
  output logic amp_en,
  output logic hold,
  output logic short,
  output logic test_en,
  output logic thru,
  output logic div,
  output logic wide,
  output logic ready
);

  localparam int LONGEST = (SETTLE_CYCLES > BIAS_CYCLES)
                         ? ((SETTLE_CYCLES > FOLLOW_CYCLES) ? SETTLE_CYCLES : FOLLOW_CYCLES)
                         : ((BIAS_CYCLES > FOLLOW_CYCLES) ? BIAS_CYCLES : FOLLOW_CYCLES);
  localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  typedef enum logic [2:0] {
    SLEEP  = 3'd0,
    BIAS   = 3'd1,
    FOLLOW = 3'd2,
    SETTLE = 3'd3,
    READY  = 3'd4,
    STOP   = 3'd5,
    PARK   = 3'd6
  } state_t;

  state_t state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic test_next;

  // input synchronisers
  logic en_meta, en_sync;
  logic test_meta, test_sync;
  logic [1:0] range_meta, range_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta    <= 1'b0;
      en_sync    <= 1'b0;
      test_meta  <= 1'b0;
      test_sync  <= 1'b0;
      range_meta <= 2'b00;
      range_sync <= 2'b00;
    end else begin
      en_meta    <= en;
      en_sync    <= en_meta;
      test_meta  <= test;
      test_sync  <= test_meta;
      range_meta <= range_sel;
      range_sync <= range_meta;
    end
  end

  // range switches
  // Only follow, settle and ready use the requested range. THRU opens only
  // while DIV is closed and DIV opens only while THRU is closed, one edge
  // apart, so X is never left open. A request that changes during the make
  // cycle opens whichever switch its own range does not use. WIDE moves on
  // the first edge, since THRU or DIV holds X meanwhile. RST_N returns every
  // switch to 10 GOhm at once.
  logic awake_next, select_div, select_wide;
  logic thru_next, div_next, wide_next, switching;

  assign awake_next = en_sync && ((state == FOLLOW) || (state == SETTLE) || (state == READY)
                                  || ((state == BIAS) && (count == '0)));
  assign select_div  = awake_next && (range_sync == 2'b01);
  assign select_wide = awake_next && (range_sync == 2'b10);

  assign thru_next = !(select_div && div);
  assign div_next  = select_div || !thru;
  assign wide_next = select_wide;
  assign switching = (thru_next != thru) || (div_next != div) || (wide_next != wide);

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    test_next  = 1'b0;

    case (state)
      SLEEP: begin
        if (en_sync) begin
          state_next = BIAS;
          count_next = COUNT_WIDTH'(BIAS_CYCLES - 1);
        end
      end

      BIAS: begin
        if (!en_sync) begin
          state_next = PARK;
        end else if (count == '0) begin
          state_next = FOLLOW;
          count_next = COUNT_WIDTH'(FOLLOW_CYCLES - 1);
          test_next  = test_sync;
        end else begin
          count_next = count - 1'b1;
        end
      end

      FOLLOW, SETTLE, READY: begin
        test_next = test_en;
        if (!en_sync) begin
          state_next = STOP;
          test_next  = 1'b0;
        end else if (test_sync != test_en) begin
          // restart the follow phase so the test lead is charged before release
          state_next = FOLLOW;
          count_next = COUNT_WIDTH'(FOLLOW_CYCLES - 1);
          test_next  = test_sync;
        end else if (switching && (state != FOLLOW)) begin
          // the loop stays closed, so only settle restarts (a new follow
          // would discharge WE through SHORT)
          state_next = SETTLE;
          count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
        end else if (state == FOLLOW) begin
          if (count == '0) begin
            state_next = SETTLE;
            count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
          end else begin
            count_next = count - 1'b1;
          end
        end else if (state == SETTLE) begin
          if (count == '0) begin
            state_next = READY;
          end else begin
            count_next = count - 1'b1;
          end
        end
      end

      STOP: state_next = PARK;

      PARK: state_next = SLEEP;

      default: state_next = SLEEP;
    endcase
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= SLEEP;
      count   <= '0;
      bias_en <= 1'b0;
      amp_en  <= 1'b0;
      hold    <= 1'b1;
      short   <= 1'b1;
      test_en <= 1'b0;
      thru    <= 1'b1;
      div     <= 1'b0;
      wide    <= 1'b0;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      bias_en <= (state_next != SLEEP);
      amp_en  <= (state_next == FOLLOW) || (state_next == SETTLE)
              || (state_next == READY) || (state_next == STOP);
      hold    <= (state_next == SLEEP) || (state_next == BIAS) || (state_next == PARK);
      short   <= (state_next != SETTLE) && (state_next != READY);
      test_en <= test_next;
      thru    <= thru_next;
      div     <= div_next;
      wide    <= wide_next;
      ready   <= (state_next == READY);
    end
  end

endmodule
