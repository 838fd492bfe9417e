# ----------------------------------------------------------------------
# Makefile   Build, simulate and sign off Pentaband
# ----------------------------------------------------------------------

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF        ?= signoff
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI           := build/model/pb_vco.osdi
COSIM          := build/cosim/pentaband_cosim.so
RING_GDS       := build/gds/pb_ring.gds
RING_NETLIST   := build/parallel/pb_ring.spice
FLOW_REPORT    := build/flow/timing/power.rpt

export TMPDIR := /tmp

.PHONY: all requirements sim unit test cpu pending plots crossings clean logic reset cosim layout-png area

all: requirements $(OSDI) $(COSIM) $(RING_GDS) $(RING_NETLIST) bringup

# Python packages of requirements.txt, into whichever environment runs $(PYTHON)
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Behavioural oscillator
$(OSDI): model/pb_vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Logic for d_cosim, built by Verilator through vlnggen
cosim: $(COSIM)

$(COSIM): $(wildcard rtl/*.sv)
	rm -rf build/cosim && mkdir -p build/cosim
	for name in pkg sync reset gray search ctrl regs logic cosim; do \
	  echo "\`include \"pentaband_$$name.sv\""; done > build/cosim/pentaband_cosim.v
	cd build/cosim && ngspice vlnggen -- -Wno-fatal --default-language 1800-2017 -I../../rtl \
	  --top-module pentaband_cosim pentaband_cosim.v > vlnggen.log 2>&1
	test -f $@

# Register master with the C bring-up for d_cosim. vlnggen builds the model,
# then the library is linked again with the C objects, exporting only
# Cosim_setup so that it keeps its own copy of Verilator beside the logic's.
MASTER         := build/bringup/pentaband_master.so
MASTER_C       := sw/pentaband_bringup.c benches/bringup/master.c
MASTER_OBJ     := build/bringup/pentaband_master_obj_dir
C_FLAGS        := -std=c99 -O2 -Wall -Wextra -pedantic -Werror -fpic -Isw

.PHONY: bringup
bringup: $(MASTER)

$(MASTER): benches/bringup/pentaband_master.sv $(MASTER_C) $(wildcard sw/*.h)
	rm -rf build/bringup && mkdir -p build/bringup
	for source in $(MASTER_C); do cc $(C_FLAGS) -c $$source -o build/bringup/$$(basename $$source .c).o || exit 1; done
	cp benches/bringup/pentaband_master.sv build/bringup/pentaband_master.v
	cd build/bringup && ngspice vlnggen -- -Wno-fatal --default-language 1800-2017 \
	  --top-module pentaband_master pentaband_master.v > vlnggen.log 2>&1
	test -f $(MASTER_OBJ)/Vlng__ALL.a
	printf '{ global: Cosim_setup; local: *; };\n' > build/bringup/exports.map
	g++ --shared $(addprefix $(MASTER_OBJ)/,verilator_shim.o verilated.o verilated_dpi.o verilated_threads.o) \
	  $(MASTER_OBJ)/Vlng__ALL.a build/bringup/pentaband_bringup.o build/bringup/master.o -pthread \
	  -Wl,--version-script=build/bringup/exports.map -Wl,--no-undefined -o $@

# Drawn ring core and its picture
$(RING_GDS): layout/pb_ring.py | requirements
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) $< $@

# Magic's extraction with its parallel fingers written once each, which every bench simulates.
# The empty entry lets signoff extract before the merged netlist exists.
$(RING_NETLIST): $(RING_GDS) spice/pb_ring.spice pentaband/parallel.py
	$(SIGNOFF) extract -D parallel= --out build/signoff/pb_ring_extract signoff/pb_ring.toml pb_ring
	mkdir -p $(dir $@)
	$(PYTHON) -m pentaband.parallel build/extracted/pb_ring.spice $@

# Area of each schematic cell, estimated from its devices for the datasheet
area:
	$(PYTHON) -m pentaband.area $(filter-out spice/pb_core.spice,$(wildcard spice/pb_*.spice))

# Logic through the stock OpenROAD flow, then its timing at slow and fast and its power at typical
.PHONY: flow
flow: $(FLOW_REPORT)

$(FLOW_REPORT): flow/flow.sh flow/config.mk flow/pentaband_logic.sdc $(filter-out %cosim.sv,$(wildcard rtl/*.sv))
	flow/flow.sh

layout-png: $(RING_GDS)
	$(KLAYOUT_PYTHON) layout/png.py $< doc/pb_ring_layout.png 700

# Figures of the model bench from the last sign-off
plots: requirements
	$(PYTHON) -m pentaband.plots build/signoff/pentaband/spec/model doc
	$(PYTHON) -m pentaband.noise build/signoff/pentaband/spec/model doc

# Closed transistor loop at the typical corner
sim: all
	$(SIGNOFF) sim signoff/pentaband.toml loop --corner tt

unit: requirements
	$(PYTHON) -m pytest -q tests

# Logic bench and its reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

reset:
	$(PYTHON) benches/logic.py reset

# Every configuration at once, each into its own log, then the open items
test: all unit
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  ( $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1; \
	    echo $$? > build/logs/$$(basename $$config .toml).status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	$(MAKE) --no-print-directory cpu || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# CPU of every bench run in the last sign-off
cpu:
	@echo "CPU by bench:"
	@$(PYTHON) -m pentaband.cpu build/signoff/pentaband/spec build/signoff/pb_ring/spec

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Crossing corners and the searched band's drift, outside CI
CROSSING      := signoff/crossings/pentaband.toml
CROSSING_JOBS ?= 2
DRIFT         := build/crossings/model/spec/model

crossings: all
	@status=0; \
	$(SIGNOFF) sim -j $(CROSSING_JOBS) --samples 0 --out build/crossings/model $(CROSSING) model loopgain \
	  --corner ss,ss_cold,ff_hot,ff_cold_low || status=1; \
	$(PYTHON) benches/drift.py $(DRIFT)/ss_cold/model.json $(DRIFT)/ss/model.json || status=1; \
	$(PYTHON) benches/drift.py $(DRIFT)/ff_cold_low/model.json $(DRIFT)/ff_hot/model.json || status=1; \
	$(SIGNOFF) sim -j $(CROSSING_JOBS) --samples 0 --out build/crossings/blocks $(CROSSING) ring detector pfdcp clkout \
	  --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high || status=1; \
	exit $$status

clean:
	rm -rf build
