Feedback array alone: string resistance through the drawn array

* electrode end on node 0 as the virtual ground, substrate {vg} below it
vvss vss 0 {-vg}
vout vout 0 0
xstring 0 vout vss feedback_network

* points at -10 and +10 mV, so the wells' leakage cancels in the difference
* tighter reltol finds no operating point at ss_30C_1v08 on the extracted array
.options gmin=1e-15 abstol=1e-15 reltol=1e-3 vntol=1e-6
.control
dc vout -10m 10m 20m
let r_gohm = -20e-3/(i(vout)[1] - i(vout)[0])/1e9
echo r_gohm = $&r_gohm
.endc

.include ../cells/feedback_network.spice
.end
