* ngspice's node 0 is the virtual ground, and vss sits {vg} below it.
* The solver holds each node to reltol times its voltage: with node 0 at vss
* the string nodes near 0.3 V were solved to 30 uV only, which put 0.3% of
* scatter on each DC output step and 1.3% on the test-mode slope. Near node 0
* they are solved to vntol.
vvss vss 0 {-vg}

* supply and virtual ground through their source impedance
vdd vdd_source vss {vdd}
rdd vdd_source vdd 1
vvg vg_source 0 0
rvg vg_source vg 1k
cvg vg vss 100p

* the divider's return to the same reference on a trace of its own
rvg_ret vg_source vg_ret 1k
cvg_ret vg_ret vss 100p

* electrode
cel we vg 20p
rel we vg 1t

* output pin load
cout vout vss 2p

.include ../cells/feedback_network.spice
.include ../cells/feedback_network_wide.spice
