* range divider at the string's output end x: through to vout, or 10:1 from vout
* thru high joins x to vout (1 and 10 GOhm ranges); div high returns r2 to vg
* (100 GOhm range), so vout moves ten times as far as x
.subckt range_divider x vout vg thru thru_n div vdd vss

* r1 = 9 units from vout to x, r2 = ru from x to the div switch
* ru 270 kOhm at tt (200 kOhm at the best-case sheet), so the make-before-break
* cycle, with r1 shorted and div closed, draws (vout - vg)/ru, under 3.2 uA at
* 0.63 V against the 4 uA output stage; 435 um2 a unit for 0.24% matching
* each r1 unit is 293.77 um, 1.3% longer than r2's 290 um, so r1 = 9.117 ru:
* the 100 GOhm range runs at a tenth of the 10 GOhm range's loop gain, and
* with the op-amp's dc gain of 720 to 880 its slope falls 1.0 to 1.3% short
* of ten times the 10 GOhm slope without the extra 0.117 ru; spread over the
* nine units rather than drawn as a short tenth unit, whose end resistances
* stalled the slow corner's transient at each range change
xr1a vout r1_1 vss rhigh w=1.5u l=293.77u
xr1b r1_1 r1_2 vss rhigh w=1.5u l=293.77u
xr1c r1_2 r1_3 vss rhigh w=1.5u l=293.77u
xr1d r1_3 r1_4 vss rhigh w=1.5u l=293.77u
xr1e r1_4 r1_5 vss rhigh w=1.5u l=293.77u
xr1f r1_5 r1_6 vss rhigh w=1.5u l=293.77u
xr1g r1_6 r1_7 vss rhigh w=1.5u l=293.77u
xr1h r1_7 r1_8 vss rhigh w=1.5u l=293.77u
xr1i r1_8 x vss rhigh w=1.5u l=293.77u
xr2 x r2_bottom vss rhigh w=1.5u l=290u

* dummies at both ends of the row
xdummy_left vss vss vss rhigh w=1.5u l=290u
xdummy_right vss vss vss rhigh w=1.5u l=290u

* div: 109 Ohm at ss_30C_1v08, 0.03% of ru, so the ratio moves under 0.03%
xdiv r2_bottom div vg vss sg13_lv_nmos w=20u l=0.13u ng=4

* thru: 4 kOhm at most over the output swing at ss, its pole with the 3.5 pF
* of grading capacitors on x near 11 MHz, far above the op-amp's 0.6 MHz
xthru_n x thru vout vss sg13_lv_nmos w=4u l=0.13u ng=1
xthru_p x thru_n vout vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends range_divider
