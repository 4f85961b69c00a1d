PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer layout convert test pytest signoff plots crossings mismatch offset-terms clean

all: sequencer layout

# BUILD
build/rtl/putax_seq.vvp: rtl/putax_seq.sv rtl/putax_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/putax_seq_cosim.sv rtl/putax_seq.sv

sequencer: build/rtl/putax_seq.vvp

build/layout/ta_rampcore.gds: layout/ta_rampcore.tcl cells/ta_sinks.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ta_rampcore.tcl < /dev/null

layout: build/layout/ta_rampcore.gds

# MAIN JOB
convert: sequencer layout
	signoff sim signoff/putax.toml convert --corner tt

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# STUDIES, outside CI
SAMPLES ?= 30

crossings: sequencer layout
	sh studies/crossings.sh

mismatch: layout
	signoff sim studies/crossings.toml gain --corner tt --samples $(SAMPLES) -j 1 --out build/studies/mismatch

offset-terms:
	signoff run studies/offset_terms.toml -j 2

# PLOTS, from the last signoff run and the drawn core
plots: layout
	$(PYTHON) doc/plot_transfer.py build/signoff/putax/spec/gain doc/transfer.png
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/ta_rampcore.gds -rd out=doc/layout.png

clean:
	rm -rf build
