# paths count from the project's root, the folder above this one

BLENARO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BLENARO_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(BLENARO_ROOT)/flow/sequencer.sdc
# yosys has read_slang built in
export SYNTH_HDL_FRONTEND = slang
# keep the RTL's binary state: the flow's one-hot recoding costs four
# flip-flops of leakage
export SYNTH_ARGS = -nofsm

# the flow repairs both corners, not only the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# no buffers on the ports: each leaks, and the registers drive the 20 fF
# loads within the SDC's limits
export DONT_BUFFER_PORTS = 1

# Liberty's fanout limit of 8 binds the clock tree too. CTS_ARGS replaces
# the flow's own arguments, so its two defaults are repeated. The tree is
# built of the smallest buffer and without the dummy loads that balance it,
# because every clock cell leaks and a 1 kHz clock needs no balance beyond
# the hold check
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size 8 -distance_between_buffers 100 -dont_use_dummy_load \
  -buf_list sg13g2_buf_1

# tracks on the cells' grid (0.48 um across, 0.42 um up) and a layer
# adjustment of 0.3
export MAKE_TRACKS   = $(BLENARO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BLENARO_ROOT)/flow/fastroute.tcl

# plain fill cells only: the decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
