* supply and virtual ground through their source impedance
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vvg vg_source 0 {vg}
rvg vg_source vg 1k
cvg vg 0 100p

* electrode
cel we vg 20p
rel we vg 1t

* output pin load
cout vout 0 2p

.include ../cells/feedback_network.spice
