`include "disciplines.vams"
`include "constants.vams"

// a series section of identical units, each at Vgs = Vbs = 0:
// I = I0 (exp(V/Vt) - 1) per unit, with V shared out over the units
`define section(near, far, units, current, slope, across) \
    I(far, near) <+ current * (limexp(V(far, near) / ((units) * slope)) - 1); \
    I(far, near) <+ ddt(across / (units) * V(far, near));

// the wells lumped at a node: junction charge, wiring to substrate and to the
// string's output end, and the well leakage that makes the zero-input error
// current
`define wells(node, count, far, junction, potential, grading, saturation, conductance, substrate, coupling) \
    I(node, VSS) <+ ddt((count) * (junction * potential / (1 - grading) * (pow(1 + V(node, VSS) / potential, 1 - grading) - 1) + substrate * V(node, VSS))); \
    I(node, far) <+ ddt((count) * coupling * V(node, far)); \
    I(node, VSS) <+ (count) * (saturation * (1 - limexp(-V(node, VSS) / $vt)) + conductance * V(node, VSS));

// each string with its own law and wells; the wide one ends at wfar, behind
// the WIDE gate
`define narrow_section(near, far, units) `section(near, far, units, i0, vt, cunit)
`define narrow_wells(node, count) `wells(node, count, VOUT, cj0, phi, mj, isat, gleak, cwire, cwout)
`define wide_section(near, far, units) `section(near, far, units, i0_wide, vt_wide, cunit_wide)
`define wide_wells(node, count) `wells(node, count, wfar, cj0_wide, phi_wide, mj_wide, isat_wide, gleak_wide, cwire_wide, cwout_wide)

`define closed(control) (0.5 * (1 + tanh((V(control, VSS) - vlogic) / vedge)))

// smooth limits, within vknee of the sharp ones
`define lower(a, b) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + vknee * vknee)))
`define upper(a, b) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + vknee * vknee)))

module blenaro_tia(WE, VOUT, VOUT_X10, VG, VSS, AMP_EN, HOLD, SHORT, WIDE);
  inout WE, VOUT, VOUT_X10, VG, VSS;
  input AMP_EN, HOLD, SHORT, WIDE;
  electrical WE, VOUT, VOUT_X10, VG, VSS, AMP_EN, HOLD, SHORT, WIDE;
  electrical x1, x2, tap1, x4, x5, tap2, x7, x8, tap3, x10, x11, pole;
  electrical wnear, w1, w2, wtap1, w4, w5, wtap2, w7, w8, wfar;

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

  // wide string of the 1 GOhm range: units between its ends and its two
  // taps, its own unit law, wells, wiring, Cf and grading capacitors
  parameter real units1_wide = 87 from (0:inf);
  parameter real units2_wide = 59 from (0:inf);
  parameter real units3_wide = 134 from (0:inf);
  parameter real i0_wide = 7.0e-9 from (0:inf);
  parameter real vt_wide = 0.028 from (0:inf);
  parameter real cunit_wide = 0 from [0:inf);
  parameter real cj0_wide = 80e-15 from [0:inf);
  parameter real phi_wide = 0.4 from (0:inf);
  parameter real mj_wide = 0.3 from [0:1);
  parameter real isat_wide = 19e-15 from [0:inf);
  parameter real gleak_wide = 4.4e-15 from [0:inf);
  parameter real cwire_wide = 0 from [0:inf);
  parameter real cwout_wide = 0 from [0:inf);
  parameter real cf_wide = 0.74e-12 from [0:inf);
  parameter real ct1_wide = 0.95e-12 from [0:inf);
  parameter real ct2_wide = 9.1e-12 from [0:inf);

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
  parameter real ron_wide = 20e3 from (0:inf);
  parameter real vlogic = 0.6;
  parameter real vedge = 0.02 from (0:inf);

  real s1, s2, s3, s4, r1, r2, r3;
  real vmid, vhalf, target, target10;

  analog begin
    s1 = units1 / 3;
    s2 = units2 / 3;
    s3 = units3 / 3;
    s4 = units4 / 3;
    r1 = units1_wide / 3;
    r2 = units2_wide / 3;
    r3 = units3_wide / 3;

    // string sections
    `narrow_section(WE, x1, s1)
    `narrow_section(x1, x2, s1)
    `narrow_section(x2, tap1, s1)
    `narrow_section(tap1, x4, s2)
    `narrow_section(x4, x5, s2)
    `narrow_section(x5, tap2, s2)
    `narrow_section(tap2, x7, s3)
    `narrow_section(x7, x8, s3)
    `narrow_section(x8, tap3, s3)
    `narrow_section(tap3, x10, s4)
    `narrow_section(x10, x11, s4)
    `narrow_section(x11, VOUT, s4)

    // wells, half of each neighbouring section at a node
    `narrow_wells(WE, s1 / 2)
    `narrow_wells(x1, s1)
    `narrow_wells(x2, s1)
    `narrow_wells(tap1, (s1 + s2) / 2)
    `narrow_wells(x4, s2)
    `narrow_wells(x5, s2)
    `narrow_wells(tap2, (s2 + s3) / 2)
    `narrow_wells(x7, s3)
    `narrow_wells(x8, s3)
    `narrow_wells(tap3, (s3 + s4) / 2)
    `narrow_wells(x10, s4)
    `narrow_wells(x11, s4)
    `narrow_wells(VOUT, s4 / 2)

    // feedback and grading capacitors
    I(WE, VOUT) <+ ddt(cf * V(WE, VOUT));
    I(tap1, VOUT) <+ ddt(ct1 * V(tap1, VOUT));
    I(tap2, VOUT) <+ ddt(ct2 * V(tap2, VOUT));
    I(tap3, VOUT) <+ ddt(ct3 * V(tap3, VOUT));

    // wide string sections
    `wide_section(wnear, w1, r1)
    `wide_section(w1, w2, r1)
    `wide_section(w2, wtap1, r1)
    `wide_section(wtap1, w4, r2)
    `wide_section(w4, w5, r2)
    `wide_section(w5, wtap2, r2)
    `wide_section(wtap2, w7, r3)
    `wide_section(w7, w8, r3)
    `wide_section(w8, wfar, r3)

    // wide string wells
    `wide_wells(wnear, r1 / 2)
    `wide_wells(w1, r1)
    `wide_wells(w2, r1)
    `wide_wells(wtap1, (r1 + r2) / 2)
    `wide_wells(w4, r2)
    `wide_wells(w5, r2)
    `wide_wells(wtap2, (r2 + r3) / 2)
    `wide_wells(w7, r3)
    `wide_wells(w8, r3)
    `wide_wells(wfar, r3 / 2)

    // wide string's own Cf and grading capacitors, to its output end
    I(wnear, wfar) <+ ddt(cf_wide * V(wnear, wfar));
    I(wtap1, wfar) <+ ddt(ct1_wide * V(wtap1, wfar));
    I(wtap2, wfar) <+ ddt(ct2_wide * V(wtap2, wfar));

    // T wide and the WIDE gate join the wide string while WIDE is high;
    // while they are open both of its ends are parked at VG, so that its
    // wells stay charged to VG and switching it in needs no wake-up of its own
    I(WE, wnear) <+ `closed(WIDE) * V(WE, wnear) / ron_wide;
    I(wfar, VOUT) <+ `closed(WIDE) * V(wfar, VOUT) / ron_wide;
    I(wnear, VG) <+ (1 - `closed(WIDE)) * V(wnear, VG) / ron_wide;
    I(wfar, VG) <+ (1 - `closed(WIDE)) * V(wfar, VG) / ron_wide;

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
