# netlists of the xschem leaf cells, and the logic's simulation model

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PDK_ROOT ?= /opt/pdk
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3

.PHONY: all netlists layout pex layout_png logic stimuli ramp test clean
all: netlists layout pex logic gates stimuli

netlists: $(NETLISTS)

# xschem leaves the top cell's .subckt line, its continuation lines and .ends commented out, and adds .end
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $<
	awk '/^\*\*\.subckt/ { sub(/^\*\*/, ""); print; open = 1; next } \
	     open && /^\*\+/ { sub(/^\*/, ""); print; next } \
	     { open = 0 } /^\*\*\.ends/ { sub(/^\*\*/, "") } /^\.end$$/ { next } { print }' $@ > $@.tmp
	mv $@.tmp $@
	@grep -q '^\.subckt $*\b' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# drawn cells: each script draws its cell from the kit's generators and writes build/layout/CELL.gds
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "error: $< wrote no $@"; exit 1; }

# simulation netlists of the drawn cells: Magic's flat extraction with every coupling capacitance,
# its parallel fingers merged by siacor.pex (signoff/*.toml name them as each cell's `extracted`)
PEX := $(patsubst layout/%.tcl,build/pex/%.spice,$(wildcard layout/*.tcl))

pex: $(PEX)

define extract_cell
	@mkdir -p build/pex
	rm -f $@ build/pex/$(notdir $(basename $@)).magic.spice
	CELL=$(notdir $(basename $@)) magic -dnull -noconsole -rcfile $(MAGICRC) pex/extract.tcl </dev/null > build/pex/$(notdir $(basename $@)).log 2>&1 || { cat build/pex/$(notdir $(basename $@)).log; exit 1; }
	@test -s build/pex/$(notdir $(basename $@)).magic.spice || { cat build/pex/$(notdir $(basename $@)).log; echo "error: pex/extract.tcl wrote no build/pex/$(notdir $(basename $@)).magic.spice"; exit 1; }
	$(PYTHON) -m siacor.pex build/pex/$(notdir $(basename $@)).magic.spice $(word 2,$^) $@
endef

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice pex/extract.tcl siacor/pex.py
	$(extract_cell)

# the core's schematic is hand-written SPICE over its leaves
build/pex/stage1.spice: build/layout/stage1.gds spice/stage1.spice pex/extract.tcl siacor/pex.py
	$(extract_cell)

# the core reads its leaves' GDS
build/layout/stage1.gds: build/layout/comp.gds build/layout/cap_s1.gds build/layout/ota_s1.gds build/layout/sw_s1.gds

# pictures of the drawn cells for the README, from their built GDS
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout_png: layout
	for cell in $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)); do \
		$(LAYOUT_PYTHON) -m siacor.layout_png build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

logic: build/logic/siacor_logic.vvp

build/logic/siacor_logic.vvp: rtl/siacor_logic.sv rtl/siacor_logic_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s siacor_logic_cosim -o $@ $^

stimuli:
	$(PYTHON) -m siacor.stimulus

# the main job: the whole converter's 32-step ramp at tt, each code against the ideal one
ramp: all
	signoff sim signoff/siacor.toml ramp --corner tt --out build/ramp
	@cat build/ramp/spec/ramp/tt/post.log

# every configuration in signoff/ is run, the drawn cells' first; any that fails fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@failed=""; \
	for config in $(filter-out signoff/siacor.toml,$(CONFIGS)) signoff/siacor.toml; do \
		echo "== signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "error: signoff failed on$$failed"; exit 1; fi

include flow/gates.mk

# records too long for CI, and the datasheet's plots
include $(wildcard records/*.mk)

clean:
	rm -rf build
