* t-switch on the electrode node: a is the electrode side, on high closes a to b
.subckt t_switch a b vg on vdd vss

* electrode side, thick oxide
* a thin-oxide gate leaks about 26 fA through its overlap at 0.3 V (fast, 45 C),
* the thick one under 1 fA; 4 um keeps it near 25 kOhm at the slow corner
xa a on mid vss sg13_hv_nmos w=4u l=0.45u ng=2

* far side
xb mid on b vss sg13_lv_nmos w=1u l=0.13u ng=1

* middle node parked at the virtual ground while open, so a sees no voltage
xpark mid on_n vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* driver
xdrvp on_n on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdrvn on_n on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends t_switch
