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

# g1 of each biquad: gm with a shorter Rs, typed out from gm's netlists
NETLIST_VARIANTS := $(NETLIST_DIR)/gm_g1.spice $(NETLIST_DIR)/gm_g1.lvs.spice
netlists: $(NETLIST_VARIANTS)

$(NETLIST_DIR)/gm_g1.spice: $(NETLIST_DIR)/gm.spice cells/gm_g1.tcl
	tclsh cells/gm_g1.tcl $< $@

$(NETLIST_DIR)/gm_g1.lvs.spice: $(NETLIST_DIR)/gm.lvs.spice cells/gm_g1.tcl
	tclsh cells/gm_g1.tcl $< $@
