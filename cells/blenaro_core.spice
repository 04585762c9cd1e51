* converter core: feedback network, range divider, converter and readback op-amps,
* bias, switches
* junction areas: the kit's MOS subcircuits compute as, ad, ps and pd from w,
* l and the finger count when they are not given, as here; wiring on the long
* nets is estimated below until the blocks are drawn
.subckt blenaro_core vdd vss vg we vout test_in vsense bias_en amp_en hold short test_en
+ thru div

* control drivers, both polarities
xbias_n bias_n bias_en vdd vss driver
xbias_p bias_p bias_n vdd vss driver
xamp_n amp_n amp_en vdd vss driver
xamp_p amp_p amp_n vdd vss driver
xhold_n hold_n hold vdd vss driver
xhold_p hold_p hold_n vdd vss driver
xshort_n short_n short vdd vss driver
xshort_p short_p short_n vdd vss driver
xtest_n test_n test_en vdd vss driver
xtest_p test_p test_n vdd vss driver
xthru_n thru_n thru vdd vss driver
xthru_p thru_p thru_n vdd vss driver
xdiv_n div_n div vdd vss driver
xdiv_p div_p div_n vdd vss driver

* bias
xbias vdd vss bias_p bias_n ibias_tia ibias_buffer beta_bias

* converter
xtia vg we vout vdd vss ibias_tia bias_p bias_n amp_p amp_n miller_opamp
xfeedback we x vss feedback_network

* range: x through to vout, or on the 10:1 divider from vout
xrange x vout vg thru_p thru_n div_p vdd vss range_divider

* switches on the electrode node
xhold we vg vg hold_p vdd vss t_switch
xshort we vout vg short_p vdd vss t_switch
xtest we test_in vg test_p vdd vss t_switch
xsense we sense_in vg test_p vdd vss t_switch

* test input clamped to the virtual ground while the test path is open
xclamp test_in test_n vg vss sg13_hv_nmos w=1u l=0.45u ng=1

* readback buffer, powered in test mode only
xbuffer sense_in vsense vsense vdd vss ibias_buffer test_p test_n test_p test_n miller_opamp
xsense_park sense_in test_n vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* estimated wiring until drawn
cwire_we we vss 20f
cwire_vout vout vss 20f
cwire_x x vss 10f
cwire_vg vg vss 20f
cwire_sense sense_in vss 5f
.ends blenaro_core

* minimum inverter for the control lines
.subckt driver out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends driver
