# yampa-cells build

PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
RUN := $(MAGIC) tiler/run.tcl
TILER := tiler/tiler.tcl tiler/run.tcl $(wildcard tiler/*.tcl)

LEAVES := $(basename $(notdir $(wildcard leaves/*.tcl)))
CELLS := $(basename $(notdir $(wildcard cells/*.tcl)))
BLOCKS := $(notdir $(patsubst %/build.tcl,%,$(wildcard blocks/*/build.tcl)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(CONFIGS))

.PHONY: all leaves cells blocks views check test clean kit
.DELETE_ON_ERROR:

all: leaves cells blocks

leaves: $(LEAVES:%=build/leaves/%.mag)

cells: $(CELLS:%=build/mag/%.mag)

blocks: $(BLOCKS:%=build/mag/%.mag)

# Stop before any build when the kit has no Magic set-up
kit:
	@test -f "$(MAGICRC)" || { echo "error: kit $(PDK) has no Magic set-up under PDK_ROOT ($(MAGICRC) is missing)"; exit 1; }

# Draw one leaf from its script
build/leaves/%.mag: leaves/%.tcl $(TILER) | kit
	@mkdir -p build/log
	@echo "leaf $*"
	@$(RUN) $< </dev/null >build/log/leaf_$*.txt 2>&1 || { tail -n 20 build/log/leaf_$*.txt; exit 1; }

# Tile one test cell from its script
build/mag/%.mag: cells/%.tcl $(LEAVES:%=build/leaves/%.mag) $(TILER) | kit
	@mkdir -p build/log
	@echo "cell $*"
	@$(RUN) $< </dev/null >build/log/cell_$*.txt 2>&1 || { tail -n 20 build/log/cell_$*.txt; exit 1; }

# Tile one block from its floorplan script
build/mag/%.mag: blocks/%/build.tcl $(LEAVES:%=build/leaves/%.mag) $(TILER) | kit
	@mkdir -p build/log
	@echo "block $*"
	@$(RUN) $< </dev/null >build/log/block_$*.txt 2>&1 || { tail -n 20 build/log/block_$*.txt; exit 1; }

# Copy the freshly drawn leaves over the committed views
views: leaves
	cp $(LEAVES:%=build/leaves/%.mag) leaves/

check: all
	tclsh tests/all.tcl

# Run the tests and every sign-off configuration, and fail at the end if any of them failed
test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
