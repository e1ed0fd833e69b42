# pulsebias

SIGNOFF ?= signoff
CONFIG  := signoff/pulsebias.toml
PYTHON  ?= python3
TEMP    ?= 27
CORNER  ?= typ

COSIM := build/cosim/cal_seq.so
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/core.gds
CORE_NETLIST := build/layout/core.spice

.PHONY: all cosim tables typ cal drift startup supply match loops logic reset comparator crossings comparator-mismatch flow test unit layout model datasheet clean

all: cosim

# Build the sequencer for d_cosim
$(COSIM): rtl/cal_seq.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/cal_seq.sv build/cosim/cal_seq.v
	cd build/cosim && ngspice vlnggen cal_seq.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -s $(COSIM)

cosim: $(COSIM)

tables:
	$(PYTHON) sizing/make_tables.py build/tables

# Whole circuit at typical
typ: cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner typ

# One calibration at any process corner and temperature
cal: cosim
	@case "$(CORNER)" in \
	  typ|tt) base=typ ;; \
	  slow|ss) if [ "$(TEMP)" -lt 27 ]; then base=slow_cold; else base=slow_hot; fi ;; \
	  fast|ff) base=fast_cold ;; \
	  *) echo "CORNER is typ, slow or fast"; exit 1 ;; \
	esac; \
	echo "calibrating at corner $$base, $(TEMP) C"; \
	$(SIGNOFF) sim $(CONFIG) cal --corner $$base --at temp=$(TEMP)

drift: cosim
	$(SIGNOFF) sim $(CONFIG) drift --corner typ

startup supply match loops: cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Sequencer RTL: the Verilator testbench and the Icarus reset test
logic reset:
	$(SIGNOFF) sim $(CONFIG) $@

unit:
	$(PYTHON) -m pytest -q tests

# Comparator noise and offset at every corner, which no row judges
comparator: cosim
	$(SIGNOFF) sim $(CONFIG) comparator
	grep -H "offset_uv =\|noise_uv =" build/signoff/$(notdir $(basename $(CONFIG))).sim.comparator/spec/comparator/*/run.log

# Records outside CI: every bench at the crossing corners (its CPU table printed however the run ends), and the
# comparator's offset over 30 mismatch samples
crossings: cosim layout
	: > build/crossings_cpu.log
	PATH=$(CURDIR)/.ci:$$PATH CPU_LOG=$(CURDIR)/build/crossings_cpu.log \
	  $(SIGNOFF) sim records/crossings.toml cal ramp startup supply loops match model -j $(or $(JOBS),4); \
	  status=$$?; $(PYTHON) .ci/cputime.py build/crossings_cpu.log; exit $$status

comparator-mismatch:
	$(SIGNOFF) sim records/comparator_mismatch.toml comparator_mismatch

# Sequencer through the stock OpenROAD flow, in build/flow (NUM_CORES defaults to nproc)
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# Drawn core: GDS, Magic's extraction, fingers joined for the benches
$(CORE_GDS): layout/core.py
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/core.py $(CORE_GDS) build/layout/core.png

$(CORE_NETLIST): $(CORE_GDS) cells/core.spice layout/merge_fingers.py layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $(CORE_NETLIST)

layout: $(CORE_NETLIST)

# Short tests, then the whole sign-off of the core and the circuit
test: cosim layout unit
	@echo "open items (signoff/pending):"; cat signoff/pending
	$(SIGNOFF) run signoff/core.toml; core=$$?; $(SIGNOFF) run $(CONFIG) && exit $$core

# Error model against the transistors at typical
model: cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner typ


# Datasheet plots from the last sign-off run (RUN), with matplotlib in the project's venv
RUN ?= build/signoff/pulsebias
build/venv/bin/python:
	python3 -m venv --system-site-packages build/venv

datasheet: build/venv/bin/python
	build/venv/bin/python -c "import matplotlib" 2>/dev/null || build/venv/bin/pip install -q matplotlib
	build/venv/bin/python doc/plots.py $(RUN)

clean:
	rm -rf build
