.include fixture.inc
csense vsense vss 2p
.include ../cells/blenaro_core.spice
xcore vdd vss vg vg_ret we vout vout_x10 test_in vsense bias_en amp_en hold short test_en
+ wide timer_run timer_done blenaro_core

* ten-times output pin load
cout_x10 vout_x10 vss 2p

* sleep's operating point: x10_amp is off and its output parked, so its
* divider sits at VG; without this start ngspice found no operating point of
* the sleeping core at ss_30C_1v08
.nodeset v(vout_x10)=0 v(xcore.x10_feedback)=0
* the settle timer in reset: its replica stack and node at vss, with no
* voltage across the stack; from a cold start at ss_30C_1v08 the solver found
* no operating point of the converter at -5 pA without this start
.nodeset v(xcore.xtimer.timer)={-vg} v(xcore.xtimer.mid1)={-vg} v(xcore.xtimer.mid2)={-vg}
