`timescale 1ns / 1ps

// d_cosim puts the first name in an instance's bracket list on the highest
// bit. It also holds every output at zero through the operating point, so
// hold and short leave inverted and the deck takes them back with ~ on the
// instance. The analog operating point then sees both switches closed.
module sequencer_cosim (
  input  logic [3:0] controls,
  output logic [5:0] status
);

  logic hold, short;

  sequencer core (
    .clk     (controls[3]),
    .rst_n   (controls[2]),
    .en      (controls[1]),
    .test    (controls[0]),
    .bias_en (status[5]),
    .amp_en  (status[4]),
    .hold    (hold),
    .short   (short),
    .test_en (status[1]),
    .ready   (status[0])
  );

  assign status[3] = !hold;
  assign status[2] = !short;

endmodule
