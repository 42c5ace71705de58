# ============================================================================
# Makefile -- views, own checks, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

PAIRS    := pair_n1_u2 pair_n2_u2 pair_n10_u2 pair_n1_u4 pair_n10_u4
RINGS    := ring_ptap ring_ntap
RARRAYS  := rarray_r11 rarray_r12 rarray_q4
MIMS     := mim_u4 mim_u4u4 mim_u2u6
FUSES    := fuse_link
CELLS    := $(PAIRS) $(RINGS) $(RARRAYS) $(MIMS) $(FUSES)
BLOCKS   := rgc_tia
SCHEMATICS := fuse_read
BENCHES  := tia_ac_tb tia_op_tb tia_step_tb tia_codes_tb tia_trim_tb fuse_read_tb
CONFIGS  := $(wildcard signoff/prims.toml signoff/tia.toml signoff/fuse.toml)
PICTURES := $(CELLS:%=doc/images/%.png) $(BLOCKS:%=doc/images/%.png)

.PHONY: all gds cells-gds blocks-gds netlists check check-cells check-blocks test signoff pictures sweep dc-table feed-study margin-study photo-study wire-res crossings range-study fuse-plots clean

all: gds netlists

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

gds: cells-gds blocks-gds

cells-gds:
	$(PYTHON) -m indgrid gds $(BUILD)/gds $(CELLS)

blocks-gds:
	$(PYTHON) -m indgrid gds $(BUILD)/gds $(BLOCKS)

netlists:
	bash benches/netlist.sh $(CELLS) $(BLOCKS) $(SCHEMATICS) $(BENCHES)

sweep: netlists
	$(PYTHON) studies/pair_sweep.py --out doc/pair_sweep.md
	$(PYTHON) studies/prims_sweep.py --out doc/prims_sweep.md

dc-table: netlists
	$(SIGNOFF) sim signoff/tia.toml op --schematic --samples 0
	$(PYTHON) studies/tia_table.py --out doc/tia_dc.rst

feed-study: netlists
	$(PYTHON) studies/tia_feed.py --out doc/tia_feed.md

margin-study: netlists
	$(PYTHON) studies/tia_margin.py --out doc/tia_margin.md

photo-study: netlists blocks-gds
	$(PYTHON) studies/tia_photo.py --out doc/tia_photo.md

wire-res: netlists blocks-gds
	$(SIGNOFF) run signoff/tia.toml --only pex --out $(BUILD)/tia_wire_res/pex
	$(PYTHON) studies/tia_wire_res.py --netlist $(BUILD)/tia_wire_res/pex/netlists/rgc_tia.spice --out doc/tia_wire_res.md

crossings: netlists blocks-gds
	$(PYTHON) studies/tia_crossings.py --out doc/tia_crossings.md

range-study: netlists blocks-gds
	$(PYTHON) studies/tia_range.py --out doc/tia_range.md

fuse-plots: netlists
	$(SIGNOFF) sim signoff/fuse.toml read --schematic --samples 0 --corner tt --at pattern=1 --at tramp=1u,1m --at rblown=2k
	$(PYTHON) studies/fuse_plot.py --runs $(BUILD)/signoff/fuse.sim.read/spec/read --out doc/images

pictures: gds
	for cell in $(CELLS) $(BLOCKS); do $(PYTHON) -m indgrid picture $(BUILD)/gds/$$cell.gds doc/images/$$cell.png || exit 1; done

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

# Each check runs on the cells that hold what it judges. A ring or a fuse
# link has no matched devices.
# The test cells and the blocks are checked apart, so that a fault planted in
# a primitive is judged on its test cells even where a block refuses it.
check: check-cells check-blocks

check-blocks: blocks-gds
	for cell in $(BLOCKS); do $(PYTHON) -m indgrid.checks guard $(BUILD)/gds/$$cell.gds || exit 1; done
	$(PYTHON) -m indgrid.checks devices $(BLOCKS:%=$(BUILD)/gds/%.gds)

check-cells: cells-gds
	for cell in $(PAIRS) $(RINGS); do $(PYTHON) -m indgrid.checks guard $(BUILD)/gds/$$cell.gds || exit 1; done
	for cell in $(PAIRS); do $(PYTHON) -m indgrid.checks centroid $(BUILD)/gds/$$cell.gds --device npn13G2 --match E_A,E_B || exit 1; done
	for cell in rarray_r11 rarray_r12; do $(PYTHON) -m indgrid.checks centroid $(BUILD)/gds/$$cell.gds --device rppd --match R1A,R2A || exit 1; done
	$(PYTHON) -m indgrid.checks centroid $(BUILD)/gds/rarray_q4.gds --device rppd --match R1A,R2A,R3A,R4A
	for cell in mim_u4u4 mim_u2u6; do $(PYTHON) -m indgrid.checks centroid $(BUILD)/gds/$$cell.gds --device cmim --match T1,T2 || exit 1; done
	for cell in $(RARRAYS); do $(PYTHON) -m indgrid.checks dummies $(BUILD)/gds/$$cell.gds --ground VSS || exit 1; done
	for cell in $(MIMS); do $(PYTHON) -m indgrid.checks dummies $(BUILD)/gds/$$cell.gds --device cmim --ground BOT || exit 1; done
	$(PYTHON) -m indgrid.checks devices $(patsubst %,$(BUILD)/gds/%.gds,$(PAIRS) $(RINGS) $(RARRAYS) $(MIMS))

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
