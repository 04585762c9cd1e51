* converter core: feedback networks, converter and readback op-amps, ten-times
* output, bias, switches
* junction areas: the kit's MOS subcircuits compute as, ad, ps and pd from w,
* l and the finger count when they are not given, as here; wiring on the long
* nets is estimated below until the blocks are drawn
.subckt blenaro_core vdd vss vg vg_ret we vout vout_x10 test_in vsense bias_en amp_en hold
+ short test_en wide timer_run timer_done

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
xwide_n wide_n wide vdd vss driver
xwide_p wide_p wide_n vdd vss driver
xrun_n run_n timer_run vdd vss driver
xrun_p run_p run_n vdd vss driver

* bias
xbias vdd vss bias_p bias_n ibias_tia ibias_buffer ibias_x10 ibias_timer beta_bias

* converter
xtia vg we vout vdd vss ibias_tia bias_p bias_n amp_p amp_n miller_opamp
xfeedback we vout vss feedback_network

* wide string of the 1 GOhm range, beside the first while wide is high
xfeedback_wide we vout vg wide_p wide_n vdd vss feedback_network_wide

* ten-times output, outside the loop
* the divider returns to its own pin, vg_ret: its current, (vout - vg)/ru,
* on the vg pin's source impedance moved the converter's reference, and in
* test mode the converter's noise gain (1 + the lead over cf) closed a
* positive loop through it
xx10 vout x10_feedback vout_x10 vdd vss vg ibias_x10 bias_p bias_n x10_amp
xdivider vout_x10 x10_feedback vg_ret vss range_divider

* settle timer: READY waits for it where the string is slow
xtimer vdd vss vg run_p run_n bias_p bias_n ibias_timer timer_done settle_timer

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
cwire_vout vout vss 30f
cwire_x10 vout_x10 vss 20f
cwire_x10_feedback x10_feedback vss 5f
cwire_vg vg vss 20f
cwire_vg_ret vg_ret vss 10f
cwire_sense sense_in vss 5f
.ends blenaro_core

* minimum inverter for the control lines
.subckt driver out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends driver
