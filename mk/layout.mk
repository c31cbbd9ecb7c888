# Drawn blocks from the kit's PCells, each by one script in layout/ (on the shared helper
# layout/kit.py) that reads every size from the block's SPICE file: gm_core (the five slices in
# common centroid and the node-A termination, layout/gm_core.py from spice/gm_core.sp), the
# capacitor banks c2_bank and c1_bank (layout/cap_bank.py: each bank's instance lines from
# spice/<bank>.sp, every unit sized by its subcircuit's formulas in spice/cap_unit.sp,
# spice/term_unit.sp), the common-mode loop with its follower boost (layout/cmfb.py,
# spice/cmfb.sp), the output followers (layout/out_follower.py, spice/out_follower.sp) and the
# bias block's leaf bias_core (layout/bias.py, spice/bias.sp; its picture doc/bias_layout.png).
# Included from the top Makefile; run from the repository root.
#   make layout            build/layout/<block>.gds for every drawn block (never committed)
#   make layout-png        doc/<block>_layout.png, the small pictures of them that are committed

PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= python3
LAYOUT_BUILD := build/layout
BANKS       := c2_bank c1_bank
BANK_UNITS  := spice/cap_unit.sp spice/term_unit.sp
KIT_BLOCKS  := cmfb out_follower

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/gm_core.gds $(BANKS:%=$(LAYOUT_BUILD)/%.gds) $(KIT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds) \
        $(LAYOUT_BUILD)/bias_core.gds

$(LAYOUT_BUILD)/gm_core.gds: layout/gm_core.py layout/kit.py spice/gm_core.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/gm_core.py $@

$(LAYOUT_BUILD)/%_bank.gds: layout/cap_bank.py layout/kit.py spice/%_bank.sp $(BANK_UNITS)
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/cap_bank.py $*_bank $@

$(LAYOUT_BUILD)/cmfb.gds: layout/cmfb.py layout/kit.py spice/cmfb.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/cmfb.py $@

$(LAYOUT_BUILD)/out_follower.gds: layout/out_follower.py layout/kit.py spice/out_follower.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/out_follower.py $@

$(LAYOUT_BUILD)/bias_core.gds: layout/bias.py layout/kit.py spice/bias.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/bias.py $@

layout-png: layout/gm_core.py spice/gm_core.sp layout/cap_bank.py $(BANKS:%=spice/%.sp) $(BANK_UNITS) \
            layout/kit.py $(KIT_BLOCKS:%=layout/%.py) $(KIT_BLOCKS:%=spice/%.sp) layout/bias.py spice/bias.sp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/gm_core.py $(LAYOUT_BUILD)/gm_core_png.gds --png doc/gm_core_layout.png
	for b in $(BANKS); do \
	    PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/cap_bank.py $$b $(LAYOUT_BUILD)/$${b}_png.gds --png doc/$${b}_layout.png || exit 1; \
	done
	for b in $(KIT_BLOCKS); do \
	    PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/$$b.py $(LAYOUT_BUILD)/$${b}_png.gds --png doc/$${b}_layout.png || exit 1; \
	done
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/bias.py $(LAYOUT_BUILD)/bias_core_png.gds --png doc/bias_layout.png

# the sign-offs of the drawn blocks (signoff/gm_core.toml, banks.toml, cmfb.toml,
# out_follower.toml, bias.toml) read their layouts
signoff: layout
