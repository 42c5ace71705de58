# ============================================================================
# Makefile -- views, own checks, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

CELLS    := pair_n1_u2 pair_n2_u2 pair_n10_u2 pair_n1_u4 pair_n10_u4 ring_ptap ring_ntap
CONFIGS  := $(wildcard signoff/prims.toml signoff/tia.toml signoff/fuse.toml)
PICTURES := $(CELLS:%=doc/images/%.png)

.PHONY: all gds netlists check test signoff pictures sweep clean

all: gds netlists

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

gds:
	$(PYTHON) -m indgrid gds $(BUILD)/gds $(CELLS)

netlists:
	bash benches/netlist.sh $(CELLS)

sweep: netlists
	$(PYTHON) benches/pair_sweep.py --out doc/pair_sweep.md

pictures: gds
	for cell in $(CELLS); do $(PYTHON) -m indgrid picture $(BUILD)/gds/$$cell.gds doc/images/$$cell.png || exit 1; done

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

check: gds
	for cell in $(CELLS); do $(PYTHON) -m indgrid.checks guard $(BUILD)/gds/$$cell.gds || exit 1; done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all check
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
