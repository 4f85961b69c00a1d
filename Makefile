PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer convert test pytest signoff plots clean

all: sequencer

# BUILD
build/rtl/putax_seq.vvp: rtl/putax_seq.sv rtl/putax_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/putax_seq_cosim.sv rtl/putax_seq.sv

sequencer: build/rtl/putax_seq.vvp

# MAIN JOB
convert: sequencer
	signoff sim signoff/putax.toml convert --corner tt

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# PLOTS, from the last signoff run
plots:
	$(PYTHON) doc/plot_transfer.py build/signoff/putax/spec/gain doc/transfer.png

clean:
	rm -rf build
