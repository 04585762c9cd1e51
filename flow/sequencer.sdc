current_design sequencer

# the platform's settings read the first "set clk_period" as the target of
# synthesis
set clk_period 1000000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# every input, the clock among them, driven by a kit buffer of drive 4
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# each output drives the gates of a switch driver or an enable in the
# converter and about 200 um of wire: 20 fF
set_load 0.02 [all_outputs]

# the kit's Liberty limit of 8 loads, on the clock too, and edges of 1 ns at
# most
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs. RST_N may rise at any moment: while it is low every
# register holds its reset value, and the first edge after release loads
# every register but the synchronisers' first stages and the count with that
# same value (the state stays SLEEP while the synchronised EN is low). The
# first stages take EN, TEST, RANGE_SEL and TIMER_DONE, which they are built
# to take at any moment. The count is loaded with the bias start value on
# every edge in sleep and read only in bias, follow and settle, so a bit that
# misses the first edge is loaded again on the next. A release close to an
# edge therefore changes nothing, and the recovery and removal checks do not
# apply. EN, TEST, RANGE_SEL and TIMER_DONE reach only their synchronisers'
# first stages.
# Their timing against the clock is irrelevant, but their wiring keeps a
# bound: 10 ns from the pin to each register, clock latency aside. The
# input delay of 0 only gives them a clock for that bound.
set async_inputs [get_ports {rst_n en test range_sel[*] timer_done}]
set_input_delay 0 -clock clk $async_inputs
# exception: a bound in place of the clock's period, for the asynchronous
# inputs above
set_max_delay 10 -ignore_clock_latency -from $async_inputs
# exception: no hold check on an asynchronous input, whose arrival can fall
# anywhere in the cycle
set_false_path -hold -from $async_inputs

# Outputs are register outputs, HOLD and SHORT through one inverter each.
# Each must settle within 100 ns of the clock edge, a ten-thousandth of the
# period, and none may move before the edge.
set_output_delay -max [expr {$clk_period - 100.0}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
