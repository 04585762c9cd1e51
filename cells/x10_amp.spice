* two-stage amplifier for the ten-times output, thin-oxide pmos input pair,
* cascoded nmos mirror
.subckt x10_amp inp inn out vdd vss vg ibias bias_en bias_en_n

* bias mirror, the current sunk by beta_bias (0.16 uA at tt, 0.10 at ss,
* 0.28 at ff), and the unit of the ratios below
xdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xfeed pbias bias_en ibias vss sg13_lv_nmos w=1u l=0.13u ng=1
xbias_off pbias bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* tail, one unit
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* input pair, thin oxide: at 1.08 V the thick-oxide pair has no headroom, and
* its inputs are vout and the divider, never we; 400 um2 a device for offset,
* and long, because with the cascoded mirror the pair's own drain resistance
* sets the first stage's gain
xinn first_d inn tail tail sg13_lv_pmos w=20u l=20u ng=2
xinp first_out inp tail tail sg13_lv_pmos w=20u l=20u ng=2

* mirror, cascoded because a thin-oxide nmos has an early voltage of only 1.5
* to 3.5 V at any length; 108 um2 a device, the larger share of the offset, in
* weak inversion so that 0.15 V holds it in saturation
xmirror_d mirror_d mirror_d vss vss sg13_lv_nmos w=6u l=18u ng=1
xcasc_d first_d first_d mirror_d vss sg13_lv_nmos w=4u l=4u ng=1
xmirror_o mirror_o mirror_d vss vss sg13_lv_nmos w=6u l=18u ng=1
xcasc_o first_out first_d mirror_o vss sg13_lv_nmos w=4u l=4u ng=1

* second stage, six units (1 uA at tt), enough to source the divider's 0.3 uA
* at the top of the span; the sink is kept narrow so that its gate, the first
* stage's output, stands 0.11 to 0.17 V above mirror_o at every corner: a
* wider sink pulls that node down and drops xcasc_o out of saturation
xsink out first_out sink_s vss sg13_lv_nmos w=3u l=8u ng=1
xsink_en sink_s bias_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xload out pbias vdd vdd sg13_lv_pmos w=24u l=4u ng=2

* miller capacitor, 0.6 pF, and nulling resistor, about 73 kOhm
* the mirror's pole lies near 0.5 MHz at ff, so the capacitor holds the
* crossover at 79 kHz there (64 deg); 0.2 pF gave 204 kHz and 17 deg
xcc first_out comp cap_cmim w=20u l=20u
xrz comp out vss rppd w=0.5u l=140u

* held off with the bias, output parked at vg; the sink's source switch stops
* the park feeding vg into vss through the sink (0.5 nA at tt without it)
xfirst_off first_out bias_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpark out bias_en_n vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends x10_amp
