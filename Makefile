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
TALL := build/fr272

# TALL LIBRARY
define tall_cell
$(TALL)/gds/fr272__$(1).gds $(TALL)/lef/fr272__$(1).lef $(TALL)/mag/fr272__$(1).mag &: cells/$(1)/$(1).tcl templates/fr272.tcl magic/build_cell.tcl $(MAGIC)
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

tall_views = $(foreach cell,$(1),$(TALL)/gds/fr272__$(cell).gds $(TALL)/lef/fr272__$(cell).lef \
    $(TALL)/cdl/fr272__$(cell).cdl $(TALL)/verilog/fr272__$(cell).v)

.PHONY: all central tall extract check-hvtp lef unit test signoff clean

all: tall extract

central: $(call tall_views,$(CENTRAL_CELLS))
	signoff extract signoff/fr272.toml $(addprefix fr272__,$(CENTRAL_CELLS))

tall: $(call tall_views,$(TALL_CELLS))

# the netlists that the characteriser and every sign-off simulation read
extract: tall
	signoff extract signoff/fr272.toml $(addprefix fr272__,$(TALL_CELLS))

# hvtp.4 against the tall hvtp strip, which no deck checks
check-hvtp: tall
	$(PYTHON_EXE) scripts/hvtp_check.py $(foreach cell,$(TALL_CELLS),$(TALL)/gds/fr272__$(cell).gds)

# copy the built LEF over the committed one after a layout change
lef: tall
	cp $(TALL)/lef/*.lef lef/fr272/

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/fr272.toml

# CI runs this; each stage prints its time and the core count
test:
	scripts/stage unit $(MAKE) unit
	scripts/stage build $(MAKE) -j$$(nproc) all
	scripts/stage check-hvtp $(MAKE) check-hvtp
	scripts/stage signoff-fr272 signoff run signoff/fr272.toml

clean:
	rm -rf build
