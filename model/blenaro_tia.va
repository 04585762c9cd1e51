`include "disciplines.vams"
`include "constants.vams"

// a series section of identical units, each at Vgs = Vbs = 0:
// I = I0 (exp(V/Vt) - 1) per unit, with V shared out over the units
`define section(near, far, units) \
    I(far, near) <+ i0 * (limexp(V(far, near) / ((units) * vt)) - 1); \
    I(far, near) <+ ddt(cunit / (units) * V(far, near));

// the wells lumped at a node: junction charge, wiring to substrate and to
// VOUT, and the well leakage that makes the zero-input error current
`define wells(node, count) \
    I(node, VSS) <+ ddt((count) * (cj0 * phi / (1 - mj) * (pow(1 + V(node, VSS) / phi, 1 - mj) - 1) + cwire * V(node, VSS))); \
    I(node, VOUT) <+ ddt((count) * cwout * V(node, VOUT)); \
    I(node, VSS) <+ (count) * (isat * (1 - limexp(-V(node, VSS) / $vt)) + gleak * V(node, VSS));

`define closed(control) (0.5 * (1 + tanh((V(control, VSS) - vlogic) / vedge)))

// smooth limits, within vknee of the sharp ones
`define lower(a, b) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + vknee * vknee)))
`define upper(a, b) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + vknee * vknee)))

module blenaro_tia(WE, VOUT, VOUT_X10, VG, VSS, AMP_EN, HOLD, SHORT);
  inout WE, VOUT, VOUT_X10, VG, VSS;
  input AMP_EN, HOLD, SHORT;
  electrical WE, VOUT, VOUT_X10, VG, VSS, AMP_EN, HOLD, SHORT;
  electrical x1, x2, tap1, x4, x5, tap2, x7, x8, tap3, x10, x11, pole;

  // string: units between WE, the three taps and VOUT
  parameter real units1 = 81 from (0:inf);
  parameter real units2 = 56 from (0:inf);
  parameter real units3 = 95 from (0:inf);
  parameter real units4 = 48 from (0:inf);

  // unit law and capacitance across a unit
  parameter real i0 = 7.9e-10 from (0:inf);
  parameter real vt = 0.028 from (0:inf);
  parameter real cunit = 0 from [0:inf);

  // one well: junction, leakage, wiring
  parameter real cj0 = 25e-15 from [0:inf);
  parameter real phi = 0.7 from (0:inf);
  parameter real mj = 0.4 from [0:1);
  parameter real isat = 6e-15 from [0:inf);
  parameter real gleak = 4.4e-15 from [0:inf);
  parameter real cwire = 2.4e-15 from [0:inf);
  parameter real cwout = 0 from [0:inf);

  // feedback and grading capacitors
  parameter real cf = 84e-15 from [0:inf);
  parameter real ct1 = 0.74e-12 from [0:inf);
  parameter real ct2 = 1.68e-12 from [0:inf);
  parameter real ct3 = 0.66e-12 from [0:inf);

  // op-amp: dc gain, one pole, input offset, output swing
  parameter real a0 = 1e4 from (0:inf);
  parameter real fp = 50 from (0:inf);
  parameter real vos = 0;
  parameter real vout_min = 0.05;
  parameter real vout_max = 1.1;
  parameter real rout = 1e3 from (0:inf);

  // ten-times output: closed-loop gain, offset at VOUT = VG, swing, and
  // range_divider from VOUT_X10 to VG
  parameter real a10 = 10 from (0:inf);
  parameter real voff10 = 0;
  parameter real vx10_min = 0.05;
  parameter real vx10_max = 1.1;
  parameter real rout10 = 1 from (0:inf);
  parameter real rdivider = 2.7e6 from (0:inf);
  parameter real vknee = 0.01 from (0:inf);

  // switches
  parameter real ron_hold = 20e3 from (0:inf);
  parameter real ron_short = 20e3 from (0:inf);
  parameter real vlogic = 0.6;
  parameter real vedge = 0.02 from (0:inf);

  real s1, s2, s3, s4;
  real vmid, vhalf, target, target10;

  analog begin
    s1 = units1 / 3;
    s2 = units2 / 3;
    s3 = units3 / 3;
    s4 = units4 / 3;

    // string sections
    `section(WE, x1, s1)
    `section(x1, x2, s1)
    `section(x2, tap1, s1)
    `section(tap1, x4, s2)
    `section(x4, x5, s2)
    `section(x5, tap2, s2)
    `section(tap2, x7, s3)
    `section(x7, x8, s3)
    `section(x8, tap3, s3)
    `section(tap3, x10, s4)
    `section(x10, x11, s4)
    `section(x11, VOUT, s4)

    // wells, half of each neighbouring section at a node
    `wells(WE, s1 / 2)
    `wells(x1, s1)
    `wells(x2, s1)
    `wells(tap1, (s1 + s2) / 2)
    `wells(x4, s2)
    `wells(x5, s2)
    `wells(tap2, (s2 + s3) / 2)
    `wells(x7, s3)
    `wells(x8, s3)
    `wells(tap3, (s3 + s4) / 2)
    `wells(x10, s4)
    `wells(x11, s4)
    `wells(VOUT, s4 / 2)

    // feedback and grading capacitors
    I(WE, VOUT) <+ ddt(cf * V(WE, VOUT));
    I(tap1, VOUT) <+ ddt(ct1 * V(tap1, VOUT));
    I(tap2, VOUT) <+ ddt(ct2 * V(tap2, VOUT));
    I(tap3, VOUT) <+ ddt(ct3 * V(tap3, VOUT));

    // op-amp, VG on the non-inverting input and WE on the inverting one
    I(pole, VG) <+ V(pole, VG) - a0 * (V(VG, WE) + vos);
    I(pole, VG) <+ ddt(V(pole, VG)) / (2 * `M_PI * fp);
    vmid = (vout_max + vout_min) / 2;
    vhalf = (vout_max - vout_min) / 2;
    target = vmid + vhalf * tanh((V(VG, VSS) + V(pole, VG) - vmid) / vhalf);
    I(VOUT, VSS) <+ `closed(AMP_EN) * (V(VOUT, VSS) - target) / rout;

    // HOLD ties WE to VG, SHORT ties VOUT to WE
    I(WE, VG) <+ `closed(HOLD) * V(WE, VG) / ron_hold;
    I(VOUT, WE) <+ `closed(SHORT) * V(VOUT, WE) / ron_short;

    // ten-times output, without dynamics, and its divider into VG
    target10 = V(VG, VSS) + a10 * V(VOUT, VG) + voff10;
    target10 = `upper(`lower(target10, vx10_max), vx10_min);
    I(VOUT_X10, VSS) <+ (V(VOUT_X10, VSS) - target10) / rout10;
    I(VOUT_X10, VG) <+ V(VOUT_X10, VG) / rdivider;
  end
endmodule
