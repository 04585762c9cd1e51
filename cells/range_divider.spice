* feedback of x10_amp: r1 = 9 ru from its output to its inverting input, r2 = ru
* from there to vg, so the output stands ten times its input's excursion from vg
.subckt range_divider out inn vg vss

* ru is one rhigh unit, 270 kOhm at tt (200 kOhm at the best-case sheet): the
* divider loads vout_x10 with (vout_x10 - vg)/(10 ru), 0.3 uA at most, and r2
* returns (vout - vg)/ru into vg; 435 um2 a unit for 0.24% matching
xr1a out r1_1 vss rhigh w=1.5u l=290u
xr1b r1_1 r1_2 vss rhigh w=1.5u l=290u
xr1c r1_2 r1_3 vss rhigh w=1.5u l=290u
xr1d r1_3 r1_4 vss rhigh w=1.5u l=290u
xr1e r1_4 r1_5 vss rhigh w=1.5u l=290u
xr1f r1_5 r1_6 vss rhigh w=1.5u l=290u
xr1g r1_6 r1_7 vss rhigh w=1.5u l=290u
xr1h r1_7 r1_8 vss rhigh w=1.5u l=290u
xr1i r1_8 inn vss rhigh w=1.5u l=290u
xr2 inn vg vss rhigh w=1.5u l=290u

* dummies at both ends of the row
xdummy_left vss vss vss rhigh w=1.5u l=290u
xdummy_right vss vss vss rhigh w=1.5u l=290u
.ends range_divider
