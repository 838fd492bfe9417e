# ----------------------------------------------------------------------
# Makefile   Build, simulate and sign off Pentaband
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI    := build/model/pb_vco.osdi

export TMPDIR := /tmp

.PHONY: all sim unit test cpu pending crossings clean

all: $(OSDI)

# Behavioural oscillator
$(OSDI): model/pb_vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Closed transistor loop at the typical corner
sim: all
	$(SIGNOFF) sim signoff/pentaband.toml loop --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration, then the open items
test: all unit
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory cpu || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# CPU of every bench run in the last sign-off
cpu:
	@echo "CPU by bench:"
	@$(PYTHON) -m pentaband.cpu build/signoff/pentaband/spec

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Ring bench at the crossing corners, outside CI
crossings: all
	$(SIGNOFF) sim -j 1 --out build/crossings/ss_cold signoff/pentaband.toml ring --corner ss --at temp=-40
	$(SIGNOFF) sim -j 1 --out build/crossings/ff_hot signoff/pentaband.toml ring --corner ff --at temp=125 --at vdd=1.71

clean:
	rm -rf build
