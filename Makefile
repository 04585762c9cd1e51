IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER = rtl/sequencer.sv

.PHONY: cosim logic flow clean

# sequencer image for d_cosim (simulation="ivlng")
cosim: build/cosim/sequencer.vvp

build/cosim/sequencer.vvp: $(SEQUENCER) benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# sequencer testbench, last line "failures = N"
logic: build/logic/sequencer_tb.vvp
	$(VVP) -n $<

build/logic/sequencer_tb.vvp: $(SEQUENCER) benches/sequencer_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_tb -o $@ $^

clean:
	rm -rf build

# generated netlists of the feedback array
.PHONY: netlists netlists-check test
netlists:
	python3 cells/feedback_gen.py

netlists-check:
	python3 cells/feedback_gen.py --check

# measurement package tests
test:
	python3 -m pytest -q tests

# datasheet plots and results tables from the last whole run (generated;
# doc/plots.py and doc/results_table.py); the plots are titled with the day
# of the run's report.json
.PHONY: signoff plots
signoff: cosim extracted model flow
	signoff run signoff/blenaro.toml -j 6

PLOT_RUN ?= build/signoff/blenaro
PLOT_NAME ?= whole run $(shell date -u -r $(PLOT_RUN)/report.json +%Y-%m-%d 2>/dev/null)

plots:
	PYTHONPATH=. python3 doc/plots.py --run $(PLOT_RUN) --name "$(PLOT_NAME)"
	PYTHONPATH=. python3 doc/results_table.py --run $(PLOT_RUN)

# wake-up at the slow corner with a record long enough to settle; too long
# for CI, its result is recorded in doc/array_sizing.rst
.PHONY: wakeup-long
wakeup-long: cosim extracted
	signoff sim signoff/blenaro.toml wakeup --corner ss_30C_1v08 --at wake_stop=1.6

# each block's shortest bench at the crossings of the specification's ranges;
# too long for CI, the results are recorded in doc/corners.rst
CROSSING_BENCHES = linearity loop buffer startup leakage testgain wakeup x10 range
.PHONY: crossings
crossings: cosim extracted
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/blenaro.toml $$bench --corner ss_30C_1v08 --at vdd=1.32 \
	    --out build/crossings/ss_1v32 > build/crossings/$$bench.ss_30C_1v32.log 2>&1; \
	  signoff sim signoff/blenaro.toml $$bench --corner ff_45C_1v32 --at vdd=1.08 \
	    --out build/crossings/ff_1v08 > build/crossings/$$bench.ff_45C_1v08.log 2>&1; \
	  signoff sim signoff/blenaro.toml $$bench --corner ss_30C_1v08 --at temp=45 \
	    --out build/crossings/ss_45C > build/crossings/$$bench.ss_45C_1v08.log 2>&1; \
	  signoff sim corners/crossings.toml $$bench --corner ss_30C_1v08_passives_best \
	    --out build/crossings/ss_best > build/crossings/$$bench.ss_passives_best.log 2>&1; \
	  signoff sim corners/crossings.toml $$bench --corner ff_45C_1v32_passives_worst \
	    --out build/crossings/ff_worst > build/crossings/$$bench.ff_passives_worst.log 2>&1; \
	done; \
	cat build/crossings/*.log

# wake-up of the 30 mismatch samples at tt and ff; recorded in
# doc/corners.rst
.PHONY: wakeup-samples
wakeup-samples: cosim extracted
	signoff sim corners/samples.toml wakeup --corner tt_37C_1v20,ff_45C_1v32 \
	  --samples 30 -j 4 --out build/wakeup_samples

# feedback arrays' layout, drawn by Magic from the generator's numbers: the
# 10 GOhm string (feedback_array) and the 1 GOhm string (feedback_array_wide)
.PHONY: layout
MAGIC ?= magic
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/feedback_array.gds build/layout/feedback_array_wide.gds

# magic exits 0 after a Tcl error, so the old GDS is removed first and the
# new one must exist afterwards
build/layout/feedback_array.gds: STRING = narrow
build/layout/feedback_array_wide.gds: STRING = wide
build/layout/feedback_array.gds build/layout/feedback_array_wide.gds: layout/feedback_array.tcl cells/feedback_gen.py
	@command -v $(MAGIC) >/dev/null || { echo "missing tool: $(MAGIC)" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -f $@
	FEEDBACK_STRING=$(STRING) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/feedback_array.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# the arrays' extraction for the converter's benches: Magic's netlist from
# signoff extract, with the fingers of each unit merged into one device
# (layout/merge_fingers.py); every wiring capacitor is kept
.PHONY: extracted
extracted: build/extracted/feedback_array_merged.spice build/extracted/feedback_array_wide_merged.spice

build/extracted/feedback_array_merged.spice: build/layout/feedback_array.gds layout/merge_fingers.py
	signoff extract signoff/feedback_array.toml feedback_array
	python3 layout/merge_fingers.py build/extracted/feedback_array.spice $@

build/extracted/feedback_array_wide_merged.spice: build/layout/feedback_array_wide.gds layout/merge_fingers.py
	signoff extract signoff/feedback_array_wide.toml feedback_array_wide
	python3 layout/merge_fingers.py build/extracted/feedback_array_wide.spice $@

# Verilog-A model of the converter, compiled for ngspice
.PHONY: model
OPENVAF ?= openvaf
model: build/model/blenaro_tia.osdi

build/model/blenaro_tia.osdi: model/blenaro_tia.va
	@command -v $(OPENVAF) >/dev/null || { echo "missing tool: $(OPENVAF)" >&2; exit 1; }
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# records too long for CI, on the model with its parameters from the model
# bench at each corner: VOUT's transfer curve with its linearity, VOUT_X10's
# curve over its own output window, VOUT's curve in the 1 GOhm range with its
# gain and linearity, and the slow corner's wake-up to its settled output;
# recorded in doc/model.rst, failures too. A record that fails
# does not stop the others, and the target then exits 1. The records add the
# drawn array's wiring to the bench's parameters. signoff sim exits 1 where a
# tt-only row is missed at another corner, so the bench's parameters are
# checked instead
MODEL_CORNERS = tt_37C_1v20 ss_30C_1v08 ff_45C_1v32
WIRING = build/extracted/feedback_array_merged.spice
.PHONY: model-records
model-records: model extracted
	@mkdir -p build/model_records
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/blenaro.toml model --corner $$corner --out build/model_records/$$corner \
	    > build/model_records/bench.$$corner.log 2>&1; \
	  test -s build/model_records/$$corner/spec/model/$$corner/model_parameters.json || exit 1; \
	  python3 -m blenaro.model transfer build/model_records/$$corner/spec/model/$$corner --wiring $(WIRING) \
	    > build/model_records/transfer.$$corner.log 2>&1 || status=1; \
	  python3 -m blenaro.model wide build/model_records/$$corner/spec/model/$$corner --wiring $(WIRING) \
	    > build/model_records/wide.$$corner.log 2>&1 || status=1; \
	done; \
	python3 -m blenaro.model wakeup build/model_records/ss_30C_1v08/spec/model/ss_30C_1v08 --stop 1.6 --wiring $(WIRING) \
	  > build/model_records/wakeup.ss_30C_1v08.log 2>&1 || status=1; \
	tail -n +1 build/model_records/*.log; \
	exit $$status

# the sequencer through the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk),
# from synthesis to GDS, and its routed netlist as a SPICE subcircuit of the
# kit's standard cells for the supply bench; every run starts afresh in
# build/flow and writes nothing into $(FLOW_HOME). The flow bench
# (blenaro.flow) measures what this builds.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK = $(CURDIR)/build/flow
FLOW_RESULTS = build/flow/results/ihp-sg13g2/sequencer/base
FLOW_CORES ?= 3
FLOW_INPUTS = $(SEQUENCER) flow/config.mk flow/sequencer.sdc flow/make_tracks.tcl \
  flow/fastroute.tcl

flow: $(FLOW_RESULTS)/6_final.gds build/flow/sequencer.spice

$(FLOW_RESULTS)/6_final.gds: $(FLOW_INPUTS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "no OpenROAD flow in FLOW_HOME ($(FLOW_HOME))" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	env TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log >&2; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@" >&2; exit 1; }

# ports in the order of rtl/sequencer.sv; benches/supply.sp instantiates it
SEQUENCER_PORTS = clk rst_n en test range_sel[1] range_sel[0] timer_done bias_en amp_en hold short \
  test_en wide ready timer_run

build/flow/sequencer.spice: $(FLOW_RESULTS)/6_final.gds flow/gate_spice.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	python3 flow/gate_spice.py $(FLOW_RESULTS)/6_final.v $@ --ports "$(SEQUENCER_PORTS)"
