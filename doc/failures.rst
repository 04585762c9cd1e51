Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Unit resistance read at half its value
--------------------------------------

The first unit bench divided the current step between -1 mV and +1 mV by
1 mV, so every unit resistance came out at half its value. The first array,
sized from it with 8 fingers of 4.7 um at L = 0.3 um, measured 25 GOhm where
10 GOhm was intended. The bench now takes the step between -0.1 mV and
+0.1 mV over 0.2 mV and also measures the array's own unit as drawn, because
current per micrometre falls with finger width as well.

Thin-oxide gates on the electrode node
--------------------------------------

The plan placed a 1 um2 thin-oxide input pair on the electrode node, expecting
tens of fA/um2 of tunnelling. The gate bench reads 12.8 pA/um2 at the fast
corner and 45 C with 0.55 V across the oxide, and a scratch sweep reads
180 fA/um2 at 50 mV. A minimum thin-oxide NMOS switch with its gate at 0 V
and both ends at 0.3 V leaks 26 fA through its overlap. The input pair and
the electrode side of every T-switch are now thick-oxide devices, which leak
under 1 fA.

No operating point at abstol = 1e-17 A
--------------------------------------

The first array run did not converge. ngspice stepped gmin and the sources,
both failed, and it fell back to a transient operating point with the string
nodes near 0 V and nanoamperes through the array, which looked like a result.
The PSP model of a 69 um unit cannot meet abstol = 1e-17 A, while narrow
units can. Decks now run at abstol = 1e-15 A with vntol = 1e-9 V, and
doc/array_sizing.rst records the check of the leakage figure against
these settings.

Linearity sweep short of the window
-----------------------------------

The linearity bench first set its sweep from the gain between zero and
-1 pA, measured from the output at zero current. The zero-input output sits
about 20 mV above the virtual ground (the wells' leakage through the string
and the op-amp's offset), and the small-signal gain near zero is about 10%
above the mean, so the sweep began below 20 mV and ended below 200 mV, and
the fit refused it. The sweep is now set from the output above the virtual
ground and runs from 10 mV to 240 mV.

Co-simulation runs once a session
---------------------------------

The first wake-up bench took its settled operating points before the
transient. d_cosim starts its Icarus image at the first analysis and cannot
start it again ("This VVP simulation has already run and can not be
reused"), so the transient ran with the sequencer outputs stuck. The
transient now runs first, and the two settled operating points follow it
with the ready state forced by series sources that are at zero during the
transient.
