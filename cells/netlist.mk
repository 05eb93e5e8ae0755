# Leaf cell netlists from the xschem schematics

NETLIST_CELLS := gm cmfb capbank_a capbank_b bias buffer
NETLIST_DIR := build/netlists
NETLIST_SIM := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)
NETLIST_LVS := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.lvs.spice)

# Batch xschem with extra Tcl in $(1). PDK is set outright because a shell may
# carry another kit's name (sky130A). Memory undo keeps parallel runs out of each
# other's ~/.xschem, which must exist even under an empty HOME. The sch_path
# comment is dropped because it holds the absolute path of the checkout.
define NETLIST_RECIPE
@mkdir -p "$$HOME/.xschem" $(@D)
PDK_ROOT="$${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2 \
	xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory; $(1)' \
	-o $(@D) -N $(@F).xschem $< > $@.log 2>&1 || { cat $@.log >&2; exit 1; }
@sed '/^\*\* sch_path:/d' $@.xschem > $@.tmp && rm $@.xschem && mv $@.tmp $@
endef

.PHONY: netlists
netlists: $(NETLIST_SIM) $(NETLIST_LVS)

$(NETLIST_SIM): $(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym cells/xschemrc
	$(call NETLIST_RECIPE,set lvs_ignore 0)

# lvs_ignore drops the instances marked lvs_ignore=open, the wire-load capacitors
$(NETLIST_LVS): $(NETLIST_DIR)/%.lvs.spice: cells/%.sch cells/%.sym cells/xschemrc
	$(call NETLIST_RECIPE,set lvs_ignore 1)

# variants of gm with another Rs or Cc (biquad B's units), typed out from gm's netlists
GM_VARIANTS := gm_b gm_g1
NETLIST_VARIANTS := $(GM_VARIANTS:%=$(NETLIST_DIR)/%.spice) $(GM_VARIANTS:%=$(NETLIST_DIR)/%.lvs.spice)
netlists: $(NETLIST_VARIANTS)

$(GM_VARIANTS:%=$(NETLIST_DIR)/%.spice): $(NETLIST_DIR)/%.spice: $(NETLIST_DIR)/gm.spice cells/gm_variant.tcl
	tclsh cells/gm_variant.tcl $* $< $@

$(GM_VARIANTS:%=$(NETLIST_DIR)/%.lvs.spice): $(NETLIST_DIR)/%.lvs.spice: $(NETLIST_DIR)/gm.lvs.spice cells/gm_variant.tcl
	tclsh cells/gm_variant.tcl $* $< $@
