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
* weak inversion keeps the source 0.57 V above the inputs at the slow corner;
* 160 um2 a device for flicker noise, which the 20 pF electrode turns into
* input current noise (0.81 pA at 40 um2 with the smaller mirror, 0.35 pA now)
xinn first_d inn tail tail sg13_hv_pmos w=160u l=1u ng=16
xinp first_out inp tail tail sg13_hv_pmos w=160u l=1u ng=16

* mirror, 128 um2 a device: its flicker noise reaches the input at about the
* pair's own level, and the area also serves matching; with its pole near
* 2 MHz the follow loop keeps 61 deg at the slow corner
xmirror_d first_d first_d vss vss sg13_lv_nmos w=32u l=4u ng=4
xmirror_o first_out first_d vss vss sg13_lv_nmos w=32u l=4u ng=4

* second stage, 4 uA, four times the mirror density so the first stage sees no systematic offset
xsink out first_out sink_s vss sg13_lv_nmos w=64u l=2u ng=8
xsink_en sink_s amp_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xload out pbias load_s vdd sg13_lv_pmos w=16u l=1u ng=4
xload_en load_s amp_en_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* miller capacitor, 5.5 pF (1.5 fF/um2)
* the follow loop sets the lower bound: its second pole gm(sink)/22 pF sits
* near 0.8 MHz at the slow corner, and 2.5 pF left it 31 deg. 7.5 pF put the
* converter's crossover at ff with MIM and rhigh at their worst case at the
* bottom of the loop's phase dip near 1.3 kHz (44.2 deg); 5.5 pF moves it to
* 1.46 kHz (53.3 deg)
xcc first_out comp cap_cmim w=60.6u l=60.6u
* nulling resistor, about 73 kOhm, well above 1/gm of the sink: its zero gives
* back the lag of the loaded second pole (follow 52.0 deg at ss with the
* passives best); no longer, because the 2 pF readback follower at ff then
* crosses over on the gain plateau above the zero (58.8 deg at 140 um, 55.1 deg
* at 145 um)
xrz comp out vss rppd w=0.5u l=140u

* first stage held off with the bias
xfirst_off first_out bias_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends miller_opamp
