* two-stage miller op-amp, thick-oxide pmos input pair, nmos mirror and output stage
.subckt miller_opamp inp inn out vdd vss ibias bias_en bias_en_n amp_en amp_en_n

* bias mirror, 0.5 uA sunk by beta_bias
xdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xfeed pbias bias_en ibias vss sg13_lv_nmos w=1u l=0.13u ng=1
xbias_off pbias bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* tail, 2 uA; wide so that it saturates within the 0.2 V left at 1.08 V
xtail tail pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* input pair, thick oxide
* thin oxide would tunnel picoamperes into the electrode node at the fast corner;
* weak inversion keeps the source 0.57 V above the inputs at the slow corner
xinn first_d inn tail tail sg13_hv_pmos w=80u l=0.5u ng=8
xinp first_out inp tail tail sg13_hv_pmos w=80u l=0.5u ng=8

* mirror, 8 um2 a device for matching
xmirror_d first_d first_d vss vss sg13_lv_nmos w=4u l=2u ng=1
xmirror_o first_out first_d vss vss sg13_lv_nmos w=4u l=2u ng=1

* second stage, 4 uA, four times the mirror density so the first stage sees no systematic offset
xsink out first_out sink_s vss sg13_lv_nmos w=16u l=2u ng=4
xsink_en sink_s amp_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xload out pbias load_s vdd sg13_lv_pmos w=16u l=1u ng=4
xload_en load_s amp_en_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* miller capacitor, 2.5 pF, and nulling resistor above 1/gm of the sink
xcc first_out comp cap_cmim w=40.8u l=40.8u
xrz comp out vss rppd w=0.5u l=40u

* first stage held off with the bias
xfirst_off first_out bias_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends miller_opamp
