`timescale 1ns / 1ps

// d_cosim puts the first name in an instance's bracket list on the highest
// bit. It also holds every output at zero through the operating point, so
// hold and short leave inverted and the deck takes them back with ~ on the
// instance. The analog operating point then sees the sleep state, with WE
// and VOUT held at VG.
module sequencer_cosim (
  input  logic [6:0] controls,
  output logic [7:0] status
);

  logic hold, short;

  sequencer core (
    .clk        (controls[6]),
    .rst_n      (controls[5]),
    .en         (controls[4]),
    .test       (controls[3]),
    .range_sel  (controls[2:1]),
    .timer_done (controls[0]),
    .bias_en    (status[7]),
    .amp_en     (status[6]),
    .hold       (hold),
    .short      (short),
    .test_en    (status[3]),
    .wide       (status[2]),
    .ready      (status[1]),
    .timer_run  (status[0])
  );

  assign status[5] = !hold;
  assign status[4] = !short;

endmodule
