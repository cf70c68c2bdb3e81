SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := scripts/magic_batch
TCLSH ?= tclsh
PYTHON_EXE ?= /opt/eda/bin/python3

CENTRAL_CELLS := inv_1 tap_1 mux2_1
LIB_CELLS := $(CENTRAL_CELLS) tie_1 fill_1
TALL_CELLS := $(LIB_CELLS)
DENSE_CELLS := $(LIB_CELLS)
TALL := build/fr272
DENSE := build/fr238
FASHRINK := $(wildcard fashrink/*.tcl) magic/retarget.tcl templates/fr272.tcl templates/fr238.tcl
CHAR := $(wildcard char/*.tcl)
# what a characterisation run reads; the writers of Liberty and Verilog rerun no simulation
CHAR_RUN := $(filter-out char/liberty.tcl char/verilog.tcl,$(CHAR))
LIBRARIES := fr272 fr238
KIT := sky130_fd_sc_hd
KIT_CELLS := inv_1 mux2_1 maj3_1 fa_1
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/$(KIT)/lef/$(KIT).lef
# A cell whose median error against the kit's tables is over 10% at a corner is left out of
# that corner's Liberty, and its row kit_reference:liberty:CELL/CORNER/present in
# signoff/pending, with its median, is what leaves it out.
KIT_LEFT_OUT := $(shell sed -nE 's|^kit_reference:liberty:$(KIT)__([a-z0-9_]+)/([A-Za-z0-9_]+)/present .*|\2/\1|p' signoff/pending)
kit_cells = $(foreach cell,$(KIT_CELLS),$(if $(filter $(1)/$(cell),$(KIT_LEFT_OUT)),,$(cell)))
LOW_CORNERS := tt_025C_0v40 ss_n40C_0v40
HIGH_CORNERS := tt_025C_1v80 ss_100C_1v60
CORNERS := $(LOW_CORNERS) $(HIGH_CORNERS)

# TALL LIBRARY
define tall_cell
$(TALL)/gds/fr272__$(1).gds $(TALL)/lef/fr272__$(1).lef $(TALL)/mag/fr272__$(1).mag &: cells/$(1)/$(1).tcl templates/fr272.tcl magic/build_cell.tcl fashrink/draw.tcl $(MAGIC)
	@mkdir -p $(TALL)/log
	FR_TEMPLATE=templates/fr272.tcl FR_SCRIPT=cells/$(1)/$(1).tcl FR_CELL=fr272__$(1) FR_OUT=$(TALL) \
	    $(MAGIC) magic/build_cell.tcl $(TALL)/log/fr272__$(1).build.log

$(TALL)/cdl/fr272__$(1).cdl: cells/$(1)/$(1).cdl scripts/prefix.tcl
	@mkdir -p $$(@D)
	$(TCLSH) scripts/prefix.tcl fr272 $(1) $$< $$@

$(TALL)/verilog/fr272__$(1).v: cells/$(1)/$(1).v scripts/prefix.tcl
	@mkdir -p $$(@D)
	$(TCLSH) scripts/prefix.tcl fr272 $(1) $$< $$@
endef
$(foreach cell,$(TALL_CELLS),$(eval $(call tall_cell,$(cell))))

# DENSE LIBRARY
# The retarget log holds the time that fashrink prints, and the build shows it.
define dense_cell
$(DENSE)/dense/$(1).tcl: cells/$(1)/$(1).tcl $(FASHRINK) $(MAGIC)
	@mkdir -p $(DENSE)/log $$(@D)
	FR_SOURCE=cells/$(1)/$(1).tcl FR_TEMPLATE_NAME=fr238 FR_DENSE=$$@ FR_CELL=fr238__$(1) \
	    $(MAGIC) magic/retarget.tcl $(DENSE)/log/fr238__$(1).retarget.log
	@grep '^fashrink: ' $(DENSE)/log/fr238__$(1).retarget.log

$(DENSE)/gds/fr238__$(1).gds $(DENSE)/lef/fr238__$(1).lef $(DENSE)/mag/fr238__$(1).mag &: $(DENSE)/dense/$(1).tcl templates/fr238.tcl magic/build_cell.tcl fashrink/draw.tcl $(MAGIC)
	FR_TEMPLATE=templates/fr238.tcl FR_SCRIPT=$$< FR_CELL=fr238__$(1) FR_OUT=$(DENSE) \
	    $(MAGIC) magic/build_cell.tcl $(DENSE)/log/fr238__$(1).build.log

$(DENSE)/cdl/fr238__$(1).cdl: cells/$(1)/$(1).cdl scripts/prefix.tcl
	@mkdir -p $$(@D)
	$(TCLSH) scripts/prefix.tcl fr238 $(1) $$< $$@

$(DENSE)/verilog/fr238__$(1).v: cells/$(1)/$(1).v scripts/prefix.tcl
	@mkdir -p $$(@D)
	$(TCLSH) scripts/prefix.tcl fr238 $(1) $$< $$@
endef
$(foreach cell,$(DENSE_CELLS),$(eval $(call dense_cell,$(cell))))

# CHARACTERISATION
# One ngspice run per cell and corner, each in its own folder, so make -j runs them side by side.
build/extracted/fr272__%.spice: $(TALL)/gds/fr272__%.gds $(TALL)/cdl/fr272__%.cdl
	signoff extract signoff/fr272.toml fr272__$*

build/extracted/fr238__%.spice: $(DENSE)/gds/fr238__%.gds $(DENSE)/cdl/fr238__%.cdl
	signoff extract signoff/fr238.toml fr238__$*

define char_cell
build/char/$(1)/$(2)/$(3)/result.tcl: build/extracted/$(1)__$(3).spice cells/$(3)/$(3).char.tcl $(CHAR_RUN)
	$(TCLSH) char/run.tcl $(1)__$(3) $(2) cells/$(3)/$(3).char.tcl $$< $$(@D)
endef
$(foreach lib,$(LIBRARIES),$(foreach corner,$(CORNERS),$(foreach cell,$(LIB_CELLS),\
    $(eval $(call char_cell,$(lib),$(corner),$(cell))))))

char_results = $(foreach cell,$(LIB_CELLS),build/char/$(1)/$(2)/$(cell)/result.tcl)
char_cells = $(foreach cell,$(LIB_CELLS),$(1)__$(cell):cells/$(cell)/$(cell).char.tcl:lef/$(1)/$(1)__$(cell).lef:build/char/$(1)/$(2)/$(cell)/result.tcl)

define liberty
build/lib/$(1)__$(2).lib: $(call char_results,$(1),$(2)) $(foreach cell,$(LIB_CELLS),lef/$(1)/$(1)__$(cell).lef) $(CHAR)
	@mkdir -p $$(@D)
	$(TCLSH) char/liberty.tcl $(1) $(2) $$@ $(call char_cells,$(1),$(2))
endef
$(foreach lib,$(LIBRARIES),$(foreach corner,$(CORNERS),$(eval $(call liberty,$(lib),$(corner)))))

# timed Verilog, one set for each supply pair: typical and slow delays of the middle table entry
define timed_verilog
build/verilog/$(1)/$(1)__$(2).v: build/$(1)/verilog/$(1)__$(2).v build/lib/$(1)__tt_025C_0v40.lib build/lib/$(1)__ss_n40C_0v40.lib char/verilog.tcl
	@mkdir -p $$(@D)
	$(TCLSH) char/verilog.tcl $$(wordlist 1,3,$$^) $$@

build/verilog/$(1)_1v80/$(1)__$(2).v: build/$(1)/verilog/$(1)__$(2).v build/lib/$(1)__tt_025C_1v80.lib build/lib/$(1)__ss_100C_1v60.lib char/verilog.tcl
	@mkdir -p $$(@D)
	$(TCLSH) char/verilog.tcl $$(wordlist 1,3,$$^) $$@
endef
$(foreach lib,$(LIBRARIES),$(foreach cell,$(LIB_CELLS),$(eval $(call timed_verilog,$(lib),$(cell)))))

# KIT REFERENCE
# Our characteriser on four kit cells, extracted with signoff, which judges the Liberty
# against the kit's own tables.
build/extracted/$(KIT)__%.spice:
	signoff extract signoff/kit_reference.toml $(KIT)__$*

define kit_char
build/char/kit_reference/$(1)/$(2)/result.tcl: build/extracted/$(KIT)__$(2).spice kit/$(2).char.tcl $(CHAR_RUN)
	$(TCLSH) char/run.tcl $(KIT)__$(2) $(1) kit/$(2).char.tcl $$< $$(@D)
endef
$(foreach corner,$(HIGH_CORNERS),$(foreach cell,$(call kit_cells,$(corner)),$(eval $(call kit_char,$(corner),$(cell)))))

define kit_liberty
build/lib/kit_reference__$(1).lib: $(foreach cell,$(call kit_cells,$(1)),build/char/kit_reference/$(1)/$(cell)/result.tcl) $(CHAR) signoff/pending
	@mkdir -p $$(@D)
	$(TCLSH) char/liberty.tcl kit_reference $(1) $$@ $(foreach cell,$(call kit_cells,$(1)),\
	    $(KIT)__$(cell):kit/$(cell).char.tcl:$(KIT_LEF):build/char/kit_reference/$(1)/$(cell)/result.tcl)
endef
$(foreach corner,$(HIGH_CORNERS),$(eval $(call kit_liberty,$(corner))))

KIT_LIBERTY := $(foreach corner,$(HIGH_CORNERS),build/lib/kit_reference__$(corner).lib)

LIBERTY := $(foreach lib,$(LIBRARIES),$(foreach corner,$(CORNERS),build/lib/$(lib)__$(corner).lib))
TIMED := $(foreach lib,$(LIBRARIES),$(foreach cell,$(LIB_CELLS),\
    build/verilog/$(lib)/$(lib)__$(cell).v build/verilog/$(lib)_1v80/$(lib)__$(cell).v))

tall_views = $(foreach cell,$(1),$(TALL)/gds/fr272__$(cell).gds $(TALL)/lef/fr272__$(cell).lef \
    $(TALL)/cdl/fr272__$(cell).cdl $(TALL)/verilog/fr272__$(cell).v)
dense_views = $(foreach cell,$(1),$(DENSE)/dense/$(cell).tcl $(DENSE)/gds/fr238__$(cell).gds \
    $(DENSE)/lef/fr238__$(cell).lef $(DENSE)/cdl/fr238__$(cell).cdl $(DENSE)/verilog/fr238__$(cell).v)

.PHONY: all central tall dense extract char kit-reference blocks block-fr272 block-fr238 check-hvtp check-implants area views unit test signoff release clean

all: tall dense extract char kit-reference blocks build/doc/area.md

central: $(call tall_views,$(CENTRAL_CELLS)) $(call dense_views,$(CENTRAL_CELLS)) $(LIBERTY) $(TIMED)

tall: $(call tall_views,$(TALL_CELLS))

# everything that sign-off reads from the retargeter; the fault builds run it
dense: $(call dense_views,$(DENSE_CELLS))

# the netlists that the characteriser and every sign-off simulation read
extract: $(foreach cell,$(TALL_CELLS),build/extracted/fr272__$(cell).spice) \
    $(foreach cell,$(DENSE_CELLS),build/extracted/fr238__$(cell).spice)

# Liberty of both libraries at every corner, and the timed Verilog
char: $(LIBERTY) $(TIMED)

# Liberty of the four kit cells at the 1.8 V pair
kit-reference: $(KIT_LIBERTY)

# hvtp.3 to hvtp.5 on every tall cell, which no deck checks, and on the routed tall block; sign-off
# runs the same check on each cell as a bench
check-hvtp: tall block-fr272
	$(PYTHON_EXE) scripts/hvtp_check.py $(foreach cell,$(TALL_CELLS),$(TALL)/gds/fr272__$(cell).gds)
	$(PYTHON_EXE) scripts/hvtp_check.py --block build/orfs/results/fr272/ripple/base/6_final.gds

# licon.9, nsd.7 and psd.7 against the dense mask-hint implants, which no deck checks
check-implants: dense
	$(PYTHON_EXE) scripts/implant_check.py $(foreach cell,$(DENSE_CELLS),$(DENSE)/gds/fr238__$(cell).gds)

# ROUTED BLOCKS
# the ripple adder of each library, placed and routed by OpenROAD-flow-scripts on a platform
# that scripts/platform.sh derives from the kit's at build time
BLOCK_FILES := scripts/platform.sh scripts/block.sh $(wildcard blocks/ripple/*.v blocks/ripple/*.sdc)
define block
build/orfs/results/$(1)/ripple/base/6_final.gds build/orfs/results/$(1)/ripple/base/6_final.odb &: \
        $(2) $(foreach cell,$(LIB_CELLS),lef/$(1)/$(1)__$(cell).lef) lib/$(1)__tt_025C_0v40.lib \
        $(BLOCK_FILES) blocks/ripple/$(1)/config.mk templates/$(1).tcl
	scripts/block.sh $(1)

block-$(1): build/orfs/results/$(1)/ripple/base/6_final.gds
endef
$(eval $(call block,fr272,$(call tall_views,$(LIB_CELLS))))
$(eval $(call block,fr238,$(call dense_views,$(LIB_CELLS))))

blocks: block-fr272 block-fr238

# the area report, from the committed LEF and the kit's; make area copies it over doc/area.md
build/doc/area.md: scripts/area.tcl $(wildcard lef/fr272/*.lef lef/fr238/*.lef) $(KIT_LEF)
	@mkdir -p $(@D)
	$(TCLSH) scripts/area.tcl lef/fr272 lef/fr238 $(KIT_LEF) $@

area: build/doc/area.md
	cp build/doc/area.md doc/area.md

# copy the built LEF and dense scripts over the committed ones after a layout change, and
# then the Liberty and timed Verilog made from them
views: tall dense
	cp $(TALL)/lef/*.lef lef/fr272/
	cp $(DENSE)/lef/*.lef lef/fr238/
	cp $(DENSE)/dense/*.tcl dense/
	$(MAKE) char kit-reference
	mkdir -p lib $(foreach lib,$(LIBRARIES),verilog/$(lib) verilog/$(lib)_1v80)
	cp build/lib/*.lib lib/
	$(foreach lib,$(LIBRARIES),cp build/verilog/$(lib)/*.v verilog/$(lib)/ && \
	    cp build/verilog/$(lib)_1v80/*.v verilog/$(lib)_1v80/ &&) true

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/fr272.toml
	signoff run signoff/fr238.toml
	signoff run signoff/fr272_1v80.toml
	signoff run signoff/fr238_1v80.toml
	signoff run signoff/kit_reference.toml

# signoff reads only the pending rows named after a configuration, so the release refuses first
# while the list holds any row at all; the gate line runs under make -n too
PENDING := signoff/pending
release:
	+$(TCLSH) scripts/release_gate.tcl $(PENDING)
	$(MAKE) -j$$(nproc) all
	$(MAKE) check-implants
	signoff run signoff/fr272.toml --release
	signoff run signoff/fr238.toml --release
	signoff run signoff/fr272_1v80.toml --release
	signoff run signoff/fr238_1v80.toml --release
	signoff run signoff/kit_reference.toml --release

# CI runs this; each stage prints its time and the core count
test:
	scripts/stage unit $(MAKE) unit
	scripts/stage central $(MAKE) -j$$(nproc) central
	scripts/stage block-fr272 $(MAKE) block-fr272
	scripts/stage block-fr238 $(MAKE) block-fr238
	scripts/stage build $(MAKE) -j$$(nproc) all
	scripts/stage check-implants $(MAKE) check-implants
	scripts/stage check-hvtp $(MAKE) check-hvtp
	scripts/stage signoff-fr272 signoff run signoff/fr272.toml
	scripts/stage signoff-fr238 signoff run signoff/fr238.toml
	scripts/stage signoff-fr272_1v80 signoff run signoff/fr272_1v80.toml
	scripts/stage signoff-fr238_1v80 signoff run signoff/fr238_1v80.toml
	scripts/stage signoff-kit_reference signoff run signoff/kit_reference.toml

clean:
	rm -rf build
