* t-switch on the electrode node: a is the electrode side, on high closes a to b
* w and ng set the on-resistance: each switch is sized where it is placed
.subckt t_switch a b vg on vdd vss w=4u ng=2

* electrode side, thick oxide
* a thin-oxide gate leaks about 26 fA through its overlap at 0.3 V (fast, 45 C),
* the thick one under 1 fA
xa a on mid vss sg13_hv_nmos w={w} l=0.45u ng={ng}

* far side, thick oxide as well: an on thin-oxide gate at the supply tunnels
* picoamperes into a high-impedance far end (the readback input)
xb mid on b vss sg13_hv_nmos w={w} l=0.45u ng={ng}

* middle node parked at the virtual ground while open, so a sees no voltage
xpark mid on_n vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* driver
xdrvp on_n on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdrvn on_n on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends t_switch
