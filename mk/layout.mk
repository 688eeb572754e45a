# ============================================================================
# layout.mk  Magic layouts of the drawn blocks
# ============================================================================

PDK_ROOT ?= /opt/pdk

LAYOUT_BUILD   := build/layout
LAYOUT_CELLS   := ring_p ring_n mirror
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

# Each script runs in build/layout and writes CELL.mag, its device cells and
# CELL.gds there. Magic exits 0 after a Tcl error, so the GDS is checked.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	cd $(LAYOUT_BUILD) && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole \
	  -rcfile $(LAYOUT_MAGICRC) ../../layout/$*.tcl </dev/null > $*.log 2>&1
	@test -s $@ || { echo "no $@, see $(LAYOUT_BUILD)/$*.log"; exit 1; }

# ----------------------------------------------------------------------------
# Merged extraction of the mirror
# ----------------------------------------------------------------------------

EXTRACTED := build/extracted

.PHONY: mirror-merged

mirror-merged: $(EXTRACTED)/mirror_merged.spice

# Flat extraction, then one multiplied instance a leg
$(EXTRACTED)/mirror_merged.spice: $(LAYOUT_BUILD)/mirror.gds build/xschem/mirror.spice \
                                  signoff/mirror.toml scripts/merge_units.py
	signoff extract signoff/mirror.toml mirror
	python3 scripts/merge_units.py $(EXTRACTED)/mirror.spice $@
