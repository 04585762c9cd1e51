#!/bin/sh
# Writes the wake-up deck's settled-loop circuit: the same netlist with the
# sequencer's co-simulation and bridges removed and the cell outputs held at
# the ready state (BIAS_EN and AMP_EN high, HOLD, SHORT and TEST_EN low, WIDE
# as the deck's range asks). The settle timer is held in reset: running, its
# node stands where only gmin holds it, and at ss_30C_1v08 the cold
# operating point at -5 pA was then not found; the timer moves no node of
# the converter.
# d_cosim runs its Icarus image once a session, so the operating points that
# follow the transient are taken on this second circuit.
# usage: settled_deck.sh DECK OUT
set -eu
deck=$1
out=$2
[ -r "$deck" ] || { echo "settled_deck.sh: cannot read $deck" >&2; exit 1; }
grep -q '^aseq ' "$deck" || { echo "settled_deck.sh: no sequencer instance in $deck" >&2; exit 1; }
sed -e '/^aseq/d' -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' "$deck" > "$out"
cat >> "$out" <<'CELLS'
vready_bias bias_cell vss {vdd}
vready_amp amp_cell vss {vdd}
vready_hold hold_cell vss 0
vready_short short_cell vss 0
vready_test test_cell vss 0
vready_wide wide vss {wide_on*vdd}
vready_timer timer_run_cell vss 0
vready_flag ready vss {vdd}
.end
CELLS
