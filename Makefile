IVERILOG ?= iverilog
VVP ?= vvp

SEQUENCER = rtl/sequencer.sv

.PHONY: cosim logic clean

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
