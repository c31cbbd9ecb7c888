# gm_core layout: the drawn core (five slices in common centroid and the node-A termination)
# from the kit's PCells by layout/gm_core.py, which reads every size from spice/gm_core.sp.
# Included from the top Makefile; run from the repository root.
#   make layout            build/layout/gm_core.gds (never committed)
#   make layout-png        doc/gm_core_layout.png, the small picture of it that is committed

PDK_ROOT    ?= /opt/pdk
PYTHON_EXE  ?= python3
LAYOUT_BUILD := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/gm_core.gds

$(LAYOUT_BUILD)/gm_core.gds: layout/gm_core.py spice/gm_core.sp
	@mkdir -p $(LAYOUT_BUILD)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/gm_core.py $@

layout-png: layout/gm_core.py spice/gm_core.sp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/gm_core.py $(LAYOUT_BUILD)/gm_core_png.gds --png doc/gm_core_layout.png

# the sign-off of gm_core (signoff/gm_core.toml) reads the drawn core
signoff: layout
