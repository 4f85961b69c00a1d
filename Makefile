PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sequencer layout convert test pytest signoff plots datasheet crossings mismatch ledger ledger-mismatch offset-terms model-records clean

all: sequencer layout

# BUILD
# The sequencer instantiates the kit's clock gate, so its cell models come along.
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/rtl/putax_seq.vvp: rtl/putax_seq.sv rtl/putax_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/putax_seq_cosim.sv rtl/putax_seq.sv $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v

sequencer: build/rtl/putax_seq.vvp

build/layout/ta_rampcore.gds: layout/ta_rampcore.tcl cells/ta_sinks.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ta_rampcore.tcl < /dev/null

layout: build/layout/ta_rampcore.gds

# MAIN JOB
# The request is read before anything is built, so a bad PUTAX_INPUT_PS or
# PUTAX_CORNER is answered at once.
PUTAX_CORNER ?= tt
export PUTAX_CORNER

convert:
	@$(PYTHON) benches/convert.py --check
	@$(MAKE) --no-print-directory sequencer layout
	signoff sim signoff/putax.toml convert --corner $(PUTAX_CORNER)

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

# Each gain run holds two simulations, so three samples at a time fill six cores.
mismatch: layout
	signoff sim studies/crossings.toml gain --corner tt,ss_cold --samples $(SAMPLES) -j 3 --out build/studies/mismatch

# Each ledger run holds three simulations, so the conditions and samples run one at a time.
ledger: layout
	signoff sim studies/ledger.toml ledger --corner tt,ss_cold,ss_cold_high,ff_hot_low,tt_hot_high,ss_hot_high --samples 0 -j 1 --out build/studies/ledger

ledger-mismatch: layout
	signoff sim studies/ledger.toml ledger --corner tt --samples $(SAMPLES) -j 1 --out build/studies/ledger_mismatch

offset-terms:
	signoff run studies/offset_terms.toml -j 2

# Each records run holds two simulations, so the corners and samples run one at a time.
model-records: layout
	signoff sim studies/model.toml records --corner tt --samples 0 -j 1 --out build/studies/model/tt
	signoff sim studies/model.toml records --corner ss_cold --samples 0 -j 1 --out build/studies/model/ss_cold
	signoff sim studies/model.toml records --corner ff_hot --samples 0 -j 1 --out build/studies/model/ff_hot
	signoff sim studies/model.toml records --corner tt --samples $(SAMPLES) -j 1 --out build/studies/model/samples
	$(PYTHON) studies/model_records.py --collect build/studies/model/samples build/studies/model/offset_spread.csv

# PLOTS AND DATASHEET, from a named sign-off run and the model records
BUILD ?= build/signoff
MODEL ?= build/studies/model

plots: layout
	$(if $(RUN),,$(error set RUN to the name of the sign-off run in $(BUILD)))
	$(PYTHON) doc/plot_datasheet.py $(BUILD) "$(RUN)" --signoff-only
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/ta_rampcore.gds -rd out=doc/layout.png

datasheet: plots
	$(if $(MODEL_RUN),,$(error set MODEL_RUN to the name of the model records' run in $(MODEL)))
	$(PYTHON) doc/tables.py $(BUILD) "$(RUN)"
	$(PYTHON) doc/plot_datasheet.py $(BUILD) "$(RUN)" --model $(MODEL) --model-run "$(MODEL_RUN)"

clean:
	rm -rf build
