.include fixture.inc
csense vsense vss 2p
.include ../cells/blenaro_core.spice
xcore vdd vss vg vg_ret we vout vout_x10 test_in vsense bias_en amp_en hold short test_en
+ blenaro_core

* ten-times output pin load
cout_x10 vout_x10 vss 2p
