# Drawn blocks from the kit's PCells: gm_core (the five slices in common centroid and the node-A
# termination) by layout/gm_core.py, which reads every size from spice/gm_core.sp, the
# capacitor banks c2_bank and c1_bank by layout/cap_bank.py, which reads each bank's instance
# lines from spice/<bank>.sp and sizes every unit by its subcircuit's formulas
# (spice/cap_unit.sp, spice/term_unit.sp), and the bias block's leaf bias_core by
# layout/bias.py, which reads every size from spice/bias.sp (with the shared helper
# layout/kit.py).
# Included from the top Makefile; run from the repository root.
#   make layout            build/layout/gm_core.gds, c2_bank.gds, c1_bank.gds, bias_core.gds
#                          (never committed)
#   make layout-png        doc/gm_core_layout.png, doc/c2_bank_layout.png, doc/c1_bank_layout.png,
#                          doc/bias_layout.png, the small pictures of them that are committed

PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= python3
LAYOUT_BUILD := build/layout
BANKS       := c2_bank c1_bank
BANK_UNITS  := spice/cap_unit.sp spice/term_unit.sp

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/gm_core.gds $(BANKS:%=$(LAYOUT_BUILD)/%.gds) $(LAYOUT_BUILD)/bias_core.gds

$(LAYOUT_BUILD)/gm_core.gds: layout/gm_core.py spice/gm_core.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/gm_core.py $@

$(LAYOUT_BUILD)/%_bank.gds: layout/cap_bank.py spice/%_bank.sp $(BANK_UNITS)
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/cap_bank.py $*_bank $@

$(LAYOUT_BUILD)/bias_core.gds: layout/bias.py layout/kit.py spice/bias.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/bias.py $@

layout-png: layout/gm_core.py spice/gm_core.sp layout/cap_bank.py $(BANKS:%=spice/%.sp) $(BANK_UNITS) \
            layout/bias.py layout/kit.py spice/bias.sp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/gm_core.py $(LAYOUT_BUILD)/gm_core_png.gds --png doc/gm_core_layout.png
	for b in $(BANKS); do \
	    PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/cap_bank.py $$b $(LAYOUT_BUILD)/$${b}_png.gds --png doc/$${b}_layout.png || exit 1; \
	done
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/bias.py $(LAYOUT_BUILD)/bias_core_png.gds --png doc/bias_layout.png

# the sign-offs of gm_core, the banks and bias (signoff/gm_core.toml, signoff/banks.toml,
# signoff/bias.toml) read the drawn blocks
signoff: layout
