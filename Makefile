# lazgmc build: gm/ID tables, sizing check, netlists, benches and sign-off

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
L ?= 0.13 0.5 1 2 3 5
CORNER ?= tt
VDS ?= 0.6
VSB ?= 0
NF ?= 1
BENCH ?= main

TABLES := build/gmid
TABLE_STAMP := $(TABLES)/.done

.PHONY: all netlists gmid lookup size layout layout-png main test check clean crossings range-change model-records datasheet node-shares

all: netlists $(TABLE_STAMP) size main

include cells/netlist.mk

# biquad_a is a listed cell, so its netlist carries the gm_unit it is built from and
# the LVS views of its leaves, without their wire-load estimates
BIQUAD_A_PARTS := spice/gm_unit.spice spice/biquad_a.spice \
	$(NETLIST_DIR)/gm_b.lvs.spice $(NETLIST_DIR)/gm_g1.lvs.spice \
	$(NETLIST_DIR)/gm.lvs.spice $(NETLIST_DIR)/cmfb.lvs.spice $(NETLIST_DIR)/capbank_a.lvs.spice
build/netlists/biquad_a.lvs.spice: $(BIQUAD_A_PARTS)
	@mkdir -p $(@D)
	cat $^ > $@

netlists: build/netlists/biquad_a.lvs.spice

# gm/ID tables
gmid:
	tclsh gmid/characterize.tcl -L "$(L)" -jobs $(JOBS) -out $(TABLES)
	@touch $(TABLE_STAMP)

$(TABLE_STAMP): gmid/characterize.tcl gmid/table.tcl
	$(MAKE) gmid

lookup: $(TABLE_STAMP)
	@test -n "$(DEV)" -a -n "$(GMID)" -a -n "$(ID)" || { echo "usage: make lookup DEV=sg13_lv_nmos L=0.5 GMID=12 ID=20u [CORNER= VDS= VSB= NF=]" >&2; exit 2; }
	tclsh gmid/lookup.tcl -dev $(DEV) -L $(L) -gmid $(GMID) -id $(ID) -corner $(CORNER) -vds $(VDS) -vsb $(VSB) -nf $(NF) -tables $(TABLES)

size: $(TABLE_STAMP)
	tclsh gmid/size.tcl -rows sizing/devices.tcl -cells cells -tables $(TABLES)

# layout: each cell's Magic script writes build/layout/CELL.mag and CELL.gds,
# then EXTBlock is added over the resistors, which Magic's generator leaves out
PYTHON_EXE ?= /opt/eda/bin/python
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
LAYOUT_LEAVES := gm cmfb capbank_a

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl build/netlists/%.lvs.spice
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log >&2; echo "layout: $* wrote no GDS" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

$(LAYOUT_DIR)/biquad_a.gds: $(LAYOUT_LEAVES:%=$(LAYOUT_DIR)/%.gds)

layout: $(LAYOUT_DIR)/biquad_a.gds $(LAYOUT_DIR)/bias.gds

# the datasheet's pictures of the drawn core and the bias
layout-png: $(LAYOUT_DIR)/biquad_a.gds $(LAYOUT_DIR)/bias.gds
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_DIR)/biquad_a.gds doc/biquad_a_layout.png 900
	$(PYTHON_EXE) doc/layout_png.py $(LAYOUT_DIR)/bias.gds doc/bias_layout.png 900

# one bench at typical, ending in its results table
main: netlists layout
	signoff sim signoff/lazgmc.toml $(BENCH) --corner tt

# each block's shortest benches at crossings of process, supply, temperature and passives
crossings: netlists layout
	tclsh records/crossings.tcl

# the range changed soon after power-up and again once the plate keepers have settled
RANGE_CHANGES ?= 30e-6,1.5e-3
range-change: netlists layout
	@mkdir -p build
	set -o pipefail; signoff sim records/range_change.toml range_change --corner ss_cold \
		--at tchange=$(RANGE_CHANGES) 2>&1 | tee build/range_change.log

# each node's capacitance at trim codes 0, default and 127 and its parasitic share, at tt
node-shares: netlists layout
	signoff sim records/nodes.toml nodes --corner tt

# long records on the model at tt, tables in build/records/model/records.rst
model-records: netlists layout
	tclsh records/model_records.tcl

# the datasheet's plots, from the last sign-off run and the model records (gnuplot)
datasheet:
	tclsh doc/plots.tcl

test: netlists
	tclsh tests/run.tcl

# every sign-off runs, the drawn blocks' first; any one failing fails the check
check: test size layout
	signoff run signoff/bias.toml; bias=$$?; \
	signoff run signoff/biquad_a.toml; core=$$?; \
	signoff run signoff/lazgmc.toml; filter=$$?; \
	test $$bias -eq 0 -a $$core -eq 0 -a $$filter -eq 0

clean:
	rm -rf build
