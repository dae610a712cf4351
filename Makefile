# Wardix library build and checks

export PDK := ihp-sg13g2

ifneq ($(wildcard .venv/bin/python),)
PYTHON ?= .venv/bin/python
else
PYTHON ?= python3
endif

CELLS := wdx_dicelat_1 wdx_duplat_1 wdx_dupdff_1
TYPICAL := lib/wardix_typ_1p20V_25C.lib
LAYOUT_SOURCES := $(wildcard wardix/*.py wardix/cells/*.py wardix/pcells/*.py)
CHARACTERISER := $(wildcard wardix/characterise/*.py) signoff/wardix.toml signoff/wardix.limits.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := build/lib/wardix_typ_1p20V_25C.lib build/lib/wardix_slow_1p08V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)

# cells/, lef/, lib/ and signoff/ are also folders, so these targets must be phony
.PHONY: all cells lef extract lib verilog block views report unit signoff conditions budget pending test clean

# test runs its parts in order, even under -j
.NOTPARALLEL: test

all: cells lef extract lib verilog block

cells: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIBERTY)
verilog: $(VERILOG)

$(GDS) &: $(LAYOUT_SOURCES)
	$(PYTHON) -m wardix.build gds --out build/gds

$(LEF) &: $(GDS)
	$(PYTHON) -m wardix.build lef --gds build/gds --out build/lef

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/wardix.toml
	signoff extract signoff/wardix.toml $*

$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m wardix.characterise --out build/lib $(CELLS)

# demonstration block, routed by OpenROAD-flow-scripts
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/wardix_block/base
BLOCK_SOURCES := $(wildcard block/*.v block/*.sdc block/*.mk block/*.tcl)

block: $(BLOCK_RESULTS)/6_final.gds

# ORFS does not track every input of every stage, so the block is always rebuilt from scratch.
# It runs inside build/block, because the final report writes a scratch file into its working
# folder, and yosys keeps a history file under XDG_STATE_HOME.
$(BLOCK_RESULTS)/6_final.gds: $(BLOCK_SOURCES) $(GDS) $(LEF) $(LIBERTY) $(wildcard lef/*.lef) $(TYPICAL)
	@test -n "$(FLOW_HOME)" || { echo "error: FLOW_HOME names no OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)/scratch
	TMPDIR=$(CURDIR)/$(BLOCK_WORK)/scratch XDG_STATE_HOME=$(CURDIR)/$(BLOCK_WORK)/scratch \
		$(MAKE) -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK)

# specify blocks from the committed typical Liberty, for the rebuilt check against cells/
build/verilog/%.v: cells/%.v $(TYPICAL) wardix/verilog.py
	mkdir -p build/verilog
	cp cells/$*.v $@
	$(PYTHON) -m wardix.verilog --lib $(TYPICAL) $@

# after a layout or circuit change only, then commit lef/, lib/ and cells/*.v
views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PYTHON) -m wardix.verilog --lib $(TYPICAL) $(CELLS:%=cells/%.v)

# the latches beside the kit's sg13g2_dlhq_1 and the flip-flop beside its sg13g2_dfrbp_1, characterised the
# same way, and the kit's own Liberty
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
FLIP_FLOPS := wdx_dupdff_1

# and the critical charge of every net of the latch and two kit cells, under the report's short pulse
REFERENCE_CELLS := sg13g2_dlhq_1 sg13g2_dfrbp_1

report: lib $(REFERENCE_CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m wardix.characterise --out build/lib-reference --work build/characterise-reference \
		--lef $(KIT_LEF) $(REFERENCE_CELLS)
	$(PYTHON) -m wardix.characterise.compare > doc/latch_comparison.rst
	$(PYTHON) -m wardix.characterise.compare $(FLIP_FLOPS) > doc/flipflop_comparison.rst
	$(PYTHON) -m wardix.seu report --rise 5 --fall 50 --out doc/hardening_tables.rst \
		--chart doc/critical_charge.png $(CELLS) $(REFERENCE_CELLS)
	$(PYTHON) -m wardix.seu pairs --rise 5 --fall 50 --out doc/hardening_pairs.rst $(CELLS)

build/extracted/sg13g2_%.spice:
	signoff extract signoff/wardix.toml sg13g2_$*

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wardix.toml

# the stated conditions of use against the strike records of the sign-off run and the block's SDC
conditions:
	$(PYTHON) -m wardix.conditions --measured build/seu $(filter wdx_dup%,$(CELLS))

# each cell's own runs: characterisation here, strikes under signoff
budget:
	$(PYTHON) -m wardix.budget $(CELLS)

pending:
	@echo "Open items in signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi

test: all unit signoff conditions budget pending

clean:
	rm -rf build
