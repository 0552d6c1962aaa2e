# KEMPAS build targets

NGSPICE       ?= ngspice
NGSPICE_SHARE ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice)
VERILATOR_JOBS ?= 2

COSIM_DIR   := build/cosim
COSIM_LIB   := $(COSIM_DIR)/kempas_seq_cosim.so
COSIM_MODEL := $(COSIM_DIR)/kempas_seq_model.sp
COSIM_DELAY := 1p
SHIM_DIR    := $(COSIM_DIR)/shim
SHIM        := $(SHIM_DIR)/src/verilator_shim.cpp
SEQ_SOURCES := rtl/kempas_seq.sv rtl/kempas_seq_cosim.sv

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup signoff test cosim crossings oxide sine plots clean FORCE

all: setup signoff

# Python packages of the benches, the model and the tests
setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# Sign-off of every configuration, then the open items
signoff: cosim layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: setup cosim
	$(PYTHON) -m pytest -q tests

# Each block's shortest bench at the crossings, outside CI; writes doc/crossings.md
crossings: cosim
	$(PYTHON) crossings/run.py

# Oxide voltages through a wake at ff, 1.32 V and -40 C, outside CI
oxide: cosim layout
	signoff sim crossings/passives.toml oxide --corner fast_hot --at temp=-40 --samples 0 --out build/oxide

# Transistor sine record of the whole converter at every corner, nominal and
# two mismatch samples, held to its own row in records/sine.toml, outside CI
# (each of its nine runs takes about 4.5 hours of one ngspice thread)
sine: cosim layout
	records/run.sh

# Datasheet plots from the typ runs that signoff run signoff/kempas.toml leaves, outside CI
plots: setup
	$(PYTHON) doc/plots.py --model build/signoff/kempas/spec/model/typ \
		--dcstep build/signoff/kempas/spec/dcstep/typ --wake build/signoff/kempas/spec/wake/typ

cosim: $(COSIM_LIB) $(COSIM_MODEL)

# Patched shim
# The stock shim tests output bits with (1 << i), which is undefined from
# bit 31 on, and our output vector has 33 bits. We build against a copy that
# uses 64-bit masks and stop if any 32-bit mask is left.
$(SHIM): $(NGSPICE_SHARE)/scripts/src/verilator_shim.cpp
	rm -rf $(SHIM_DIR)
	mkdir -p $(SHIM_DIR)
	cp -r $(NGSPICE_SHARE)/scripts/src $(SHIM_DIR)/src
	sed -i 's/(1 << /(1ULL << /g' $@
	! grep -n '(1 << ' $@

# Verilated library
# vlnggen names its output after the first *.v argument and ignores *.sv,
# so the wrapper goes in through a .v link. The local .spiceinit puts the
# patched shim ahead of the installed one on vlnggen's search path.
$(COSIM_LIB): $(SEQ_SOURCES) $(SHIM)
	rm -rf $@ $(COSIM_DIR)/kempas_seq_cosim_obj_dir
	ln -sfn $$(realpath -m --relative-to=$(COSIM_DIR) rtl/kempas_seq_cosim.sv) $(COSIM_DIR)/kempas_seq_cosim.v
	printf "setcs sourcepath = ( '%s' \$$sourcepath )\n" $(abspath $(SHIM_DIR)) > $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && SPICE_USERINIT_DIR=. $(NGSPICE) -b $(NGSPICE_SHARE)/scripts/vlnggen -- \
		-j $(VERILATOR_JOBS) -Wall --top-module kempas_seq_cosim \
		kempas_seq_cosim.v $(abspath rtl/kempas_seq.sv) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# Model line
# d_cosim opens its library relative to the folder ngspice runs in, so the
# path is written here, absolute, for the checkout that built it. It is
# rewritten whenever the checkout moves.
$(COSIM_MODEL): FORCE
	@mkdir -p $(@D)
	@printf '%s\n' '* d_cosim model of the sequencer, written by make cosim' \
		'.model kempas_seq_logic d_cosim (simulation="$(abspath $(COSIM_LIB))" delay=$(COSIM_DELAY))' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

clean:
	rm -rf $(COSIM_DIR)

# Comparator core layout, drawn in batch Magic from the kit's generators. LVS
# compares it with the schematic less its estimated wire loads, since signoff
# refuses those as ideal elements.
PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic
MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout
layout:
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/kempas_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/kempas_core.tcl > $(LAYOUT_DIR)/magic.log 2>&1 \
		|| { cat $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $(LAYOUT_DIR)/kempas_core.gds || { cat $(LAYOUT_DIR)/magic.log; echo "Magic wrote no GDS"; exit 1; }
	grep -v -i -E '^\s*x\S*(\s+\S+){2}\s+cparasitic(\s|$$)' circuits/kempas_core.sp > $(LAYOUT_DIR)/kempas_core_lvs.sp
