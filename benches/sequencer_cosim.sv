`timescale 1ns / 1ps

// d_cosim puts the first name in an instance's bracket list on the highest
// bit. It also holds every output at zero through the operating point, so
// hold and short leave inverted and the deck takes them back with ~ on the
// instance. The analog operating point then sees the sleep state, with WE
// and VOUT held at VG.
module sequencer_cosim (
  input  logic [5:0] controls,
  output logic [6:0] status
);

  logic hold, short;

  sequencer core (
    .clk       (controls[5]),
    .rst_n     (controls[4]),
    .en        (controls[3]),
    .test      (controls[2]),
    .range_sel (controls[1:0]),
    .bias_en   (status[6]),
    .amp_en    (status[5]),
    .hold      (hold),
    .short     (short),
    .test_en   (status[2]),
    .wide      (status[1]),
    .ready     (status[0])
  );

  assign status[4] = !hold;
  assign status[3] = !short;

endmodule
