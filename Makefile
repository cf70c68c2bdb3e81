SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := scripts/magic_batch
TCLSH ?= tclsh
PYTHON_EXE ?= /opt/eda/bin/python3

CENTRAL_CELLS := inv_1 tap_1
TALL_CELLS := $(CENTRAL_CELLS)
DENSE_CELLS := $(CENTRAL_CELLS)
TALL := build/fr272
DENSE := build/fr238
FASHRINK := $(wildcard fashrink/*.tcl) magic/retarget.tcl templates/fr272.tcl templates/fr238.tcl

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

tall_views = $(foreach cell,$(1),$(TALL)/gds/fr272__$(cell).gds $(TALL)/lef/fr272__$(cell).lef \
    $(TALL)/cdl/fr272__$(cell).cdl $(TALL)/verilog/fr272__$(cell).v)
dense_views = $(foreach cell,$(1),$(DENSE)/dense/$(cell).tcl $(DENSE)/gds/fr238__$(cell).gds \
    $(DENSE)/lef/fr238__$(cell).lef $(DENSE)/cdl/fr238__$(cell).cdl $(DENSE)/verilog/fr238__$(cell).v)

.PHONY: all central tall dense extract check-hvtp check-implants area views unit test signoff clean

all: tall dense extract build/doc/area.md

central: $(call tall_views,$(CENTRAL_CELLS)) $(call dense_views,$(CENTRAL_CELLS))
	signoff extract signoff/fr272.toml $(addprefix fr272__,$(CENTRAL_CELLS))
	signoff extract signoff/fr238.toml $(addprefix fr238__,$(CENTRAL_CELLS))

tall: $(call tall_views,$(TALL_CELLS))

# everything that sign-off reads from the retargeter; the fault builds run it
dense: $(call dense_views,$(DENSE_CELLS))

# the netlists that the characteriser and every sign-off simulation read
extract: tall dense
	signoff extract signoff/fr272.toml $(addprefix fr272__,$(TALL_CELLS))
	signoff extract signoff/fr238.toml $(addprefix fr238__,$(DENSE_CELLS))

# hvtp.4 against the tall hvtp strip, which no deck checks
check-hvtp: tall
	$(PYTHON_EXE) scripts/hvtp_check.py $(foreach cell,$(TALL_CELLS),$(TALL)/gds/fr272__$(cell).gds)

# licon.9, nsd.7 and psd.7 against the dense mask-hint implants, which no deck checks
check-implants: dense
	$(PYTHON_EXE) scripts/implant_check.py $(foreach cell,$(DENSE_CELLS),$(DENSE)/gds/fr238__$(cell).gds)

# the area report, from the committed LEF; make area copies it over doc/area.md
build/doc/area.md: scripts/area.tcl $(wildcard lef/fr272/*.lef lef/fr238/*.lef)
	@mkdir -p $(@D)
	$(TCLSH) scripts/area.tcl lef/fr272 lef/fr238 $@

area: build/doc/area.md
	cp build/doc/area.md doc/area.md

# copy the built LEF and dense scripts over the committed ones after a layout change
views: tall dense
	cp $(TALL)/lef/*.lef lef/fr272/
	cp $(DENSE)/lef/*.lef lef/fr238/
	cp $(DENSE)/dense/*.tcl dense/

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/fr272.toml
	signoff run signoff/fr238.toml

# CI runs this; each stage prints its time and the core count
test:
	scripts/stage unit $(MAKE) unit
	scripts/stage build $(MAKE) -j$$(nproc) all
	scripts/stage check-hvtp $(MAKE) check-hvtp
	scripts/stage check-implants $(MAKE) check-implants
	scripts/stage signoff-fr272 signoff run signoff/fr272.toml
	scripts/stage signoff-fr238 signoff run signoff/fr238.toml

clean:
	rm -rf build
