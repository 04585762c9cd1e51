* two-stage amplifier for the ten-times output, thin-oxide pmos input pair
.subckt x10_amp inp inn out vdd vss vg ibias bias_en bias_en_n

* bias mirror, 0.25 uA sunk by beta_bias
xdiode pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xfeed pbias bias_en ibias vss sg13_lv_nmos w=1u l=0.13u ng=1
xbias_off pbias bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* tail, 0.5 uA
xtail tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* input pair, thin oxide: its inputs are vout and the divider, never we
xinn first_d inn tail tail sg13_lv_pmos w=20u l=2u ng=4
xinp first_out inp tail tail sg13_lv_pmos w=20u l=2u ng=4

* mirror
xmirror_d first_d first_d vss vss sg13_lv_nmos w=4u l=4u ng=1
xmirror_o first_out first_d vss vss sg13_lv_nmos w=4u l=4u ng=1

* second stage, 0.75 uA, three times the mirror density
xsink out first_out vss vss sg13_lv_nmos w=12u l=4u ng=2
xload out pbias vdd vdd sg13_lv_pmos w=3u l=2u ng=1

* miller capacitor and nulling resistor
xcc first_out comp cap_cmim w=14.1u l=14.1u
xrz comp out vss rppd w=0.5u l=140u

* held off with the bias, output parked at vg
xfirst_off first_out bias_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpark out bias_en_n vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends x10_amp
