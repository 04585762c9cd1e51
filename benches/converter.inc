.include fixture.inc
csense vsense vss 2p
.include ../cells/blenaro_core.spice
xcore vdd vss vg we vout test_in vsense bias_en amp_en hold short test_en thru div
+ blenaro_core
