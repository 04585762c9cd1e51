`timescale 1ns / 1ps

// d_cosim puts the first name in an instance's bracket list on the highest
// bit. It also holds every output at zero through the operating point, so
// hold, short and thru leave inverted and the deck takes them back with ~ on
// the instance. The analog operating point then sees the sleep state: both
// switches closed and the string through to VOUT.
module sequencer_cosim (
  input  logic [5:0] controls,
  output logic [8:0] status
);

  logic hold, short, thru;

  sequencer core (
    .clk       (controls[5]),
    .rst_n     (controls[4]),
    .en        (controls[3]),
    .test      (controls[2]),
    .range_sel (controls[1:0]),
    .bias_en   (status[8]),
    .amp_en    (status[7]),
    .hold      (hold),
    .short     (short),
    .test_en   (status[4]),
    .thru      (thru),
    .div       (status[2]),
    .wide      (status[1]),
    .ready     (status[0])
  );

  assign status[6] = !hold;
  assign status[5] = !short;
  assign status[3] = !thru;

endmodule
