* settle timer: a replica of the feedback string's units charges a capacitor
* up to the virtual ground, so its time follows the string's r cw
.subckt settle_timer vdd vss vg run_p run_n bias_p bias_n ibias done

* replica, three single fingers of the array's unit in series, each with gate
* and well on its upper node; one device alone would see the whole supply,
* and its current would move with it
xreplica1 run_p run_p mid1 run_p sg13_lv_pmos w=5.75u l=0.2u ng=1
xreplica2 mid1 mid1 mid2 mid1 sg13_lv_pmos w=5.75u l=0.2u ng=1
xreplica3 mid2 mid2 timer mid2 sg13_lv_pmos w=5.75u l=0.2u ng=1

* timer capacitor, four equal pieces, about 12.7 pF
* side of a piece: 0.84 r cw at ss, 45 C and 1.32 V with typical mim, about
* 0.066 r cw a pf; the converter there needs 0.63 to 0.66 r cw with mim at
* either end, so mismatch and mim at 0.9 still leave it early; at most 75u
* (5625 um2 a piece)
.param side=46u
xcap1 timer vss cap_cmim w={side} l={side}
xcap2 timer vss cap_cmim w={side} l={side}
xcap3 timer vss cap_cmim w={side} l={side}
xcap4 timer vss cap_cmim w={side} l={side}

* reset, thick oxide: a thin-oxide switch leaks 8% of the replica's current
* at ff_45C_1v32
xreset timer run_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* bias mirror
xdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xbias_off pbias bias_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* feed, open while the bias is off: the bias output still leaks about 0.4 nA
* at tt with its gate at vss; ibias is held at vss rather than left floating,
* and the feed is thick oxide so that it does not leak across the supply
xfeed pbias bias_p ibias vss sg13_hv_nmos w=1u l=0.45u ng=1
xfeed_off ibias bias_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* tail, half the mirror's current
xtail tail pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xtail_off tail bias_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* input pair, thick oxide: no gate current onto the timer node or vg
* 80 um2 a device for offset; weak inversion keeps the tail 0.22 V below
* the supply at ss and 1.08 V
xin_timer first_d timer tail tail sg13_hv_pmos w=20u l=4u ng=2
xin_vg first_out vg tail tail sg13_hv_pmos w=20u l=4u ng=2

* mirror and second stage, thick oxide: a thin-oxide nmos this long has a
* threshold near 0.1 V, so the mirror's diode would sit at 0.05 to 0.07 V at ff, and
* the second stage would leak nanoamperes with its gate at vss
xmirror_d first_d first_d vss vss sg13_hv_nmos w=6u l=12u ng=1
xmirror_o first_out first_d vss vss sg13_hv_nmos w=6u l=12u ng=1

* second stage, at the mirror's current density
xload second pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xamp second first_out vss vss sg13_hv_nmos w=6u l=6u ng=1

* clamps while the bias is off or the timer is reset
xfirst_off first_out bias_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xfirst_reset first_out run_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xsecond_off second bias_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsecond_reset second run_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output
xdone_p done second vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdone_n done second vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends settle_timer
