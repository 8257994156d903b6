# Fulrest build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_BUILD := build/seq
SEQ_PORTS := CLK EN PD_N RST FAST READY
JOBS ?= 8
# The kit's PyCell library writes each preprocessed cell to <cell>_pre.py in
# Python's temporary folder and removes it after loading, so two KLayout runs
# that share /tmp can remove each other's copy; each checkout gives KLayout a
# temporary folder of its own.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all seq model layout layout-plot run test clean logic flow crossings wake-mismatch pileup trim-mismatch model-noise datasheet-runs plots $(SEQ_BUILD)/fulrest_seq.spice

all: seq model

# Run the whole circuit at typical: gain and decay, then wake-up
run: seq
	signoff sim signoff/fulrest.toml pulse --corner tt
	signoff sim signoff/fulrest.toml wake --corner tt

test:
	python3 -m pytest -q tests

clean:
	rm -rf build

seq: $(SEQ_BUILD)/fulrest_seq.spice

# Compile the channel model
model: build/model/fulrest.osdi

build/model/fulrest.osdi: model/fulrest.va
	mkdir -p build/model
	openvaf $< -o $@

# Run the sequencer's testbench and reset test in Icarus into build/logic
logic:
	python3 -m fulrest.logic logic

# Place and route the sequencer with the kit's stock flow into build/flow
flow:
	python3 -m fulrest.logic flow

# Draw the feedback network from the kit's PCells into build/layout
layout:
	$(KLAYOUT) -zz -r layout/fulrest_fbnet.py

# Regenerate the committed picture of the layout
layout-plot: layout
	$(KLAYOUT) -zz -r layout/plot_layout.py

# Synthesise the sequencer and write its transistor-level subcircuit
# abc hangs with a long TMPDIR, so Yosys runs with TMPDIR=/tmp.
$(SEQ_BUILD)/fulrest_seq.spice: rtl/fulrest_seq.sv synth/fulrest_seq.tcl synth/spice_netlist.py
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log -c synth/fulrest_seq.tcl
	python3 synth/spice_netlist.py $(SEQ_BUILD)/fulrest_seq.json $(STDCELL_SPICE) $@ \
		--top fulrest_seq --ports $(SEQ_PORTS)
	grep -E "Chip area|sg13g2_" $(SEQ_BUILD)/fulrest_seq.stat

# Records outside CI: crossings of the ranges, and the wake-up over mismatch
crossings: seq layout
	signoff sim records/crossings.toml stab leak pd ladder supply_step --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs,ff_cold -j $(JOBS) --out build/records/crossings

wake-mismatch: layout
	signoff sim records/wake_mismatch.toml wake_short --corner ff_hot,ff_cold --samples 8 -j $(JOBS) --out build/records/wake_mismatch

# Records on the model: pile-up, and the production trim over mismatch
pileup: model layout
	signoff sim records/model.toml pileup --corner tt --out build/records/pileup

trim-mismatch: model layout
	signoff sim records/model.toml mismatch --corner tt --out build/records/mismatch

# ENC at ss_hot from the model beside the transistors'
model-noise: model layout
	signoff sim records/model.toml noise --corner ss_hot --out build/records/noise

# Runs behind the datasheet's curves, beside the model records above
DATASHEET := build/datasheet
datasheet-runs: seq model layout
	signoff sim signoff/fulrest.toml decay --corner tt --out $(DATASHEET)/decay
	signoff sim signoff/fulrest.toml ladder --corner ss_hot --out $(DATASHEET)/ladder
	signoff sim signoff/fulrest.toml wake --corner ff_hot --out $(DATASHEET)/wake

# Regenerate the datasheet's committed plots from those runs
plots:
	python3 -m fulrest.plots response $(DATASHEET)/decay/spec/decay/tt
	python3 -m fulrest.plots noise $(DATASHEET)/ladder/spec/ladder/ss_hot build/records/noise/spec/noise/ss_hot/command.log
	python3 -m fulrest.plots wake $(DATASHEET)/wake/spec/wake/ff_hot --corner ff_hot
	python3 -m fulrest.plots codes build/records/mismatch/spec/mismatch/tt
	python3 -m fulrest.plots mismatch build/records/mismatch/spec/mismatch/tt
	python3 -m fulrest.plots pileup build/records/pileup/spec/pileup/tt
