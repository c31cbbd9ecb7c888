# Long records on the model: IM3 against amplitude and bandwidth for all 32 codes, and the
# trim steps of every band, at the five corners of the sign-off configuration.
# Included from the top Makefile; run from the repository root (outside CI: about ten
# minutes on five cores).
#   make records    the model bench with the core at all eight codes (model_codes in
#                   benches/records.toml) at every corner (signoff sim, build/records), then
#                   benches/model_records.py -> doc/records/ (im3_codes.csv, trim_steps.csv,
#                   README.md; committed, generated)

RECORD_CORNERS := tt slow_cold fast_hot fast_rbcs_cwcs slow_rwcs_cbcs
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: records

records: install decoder layout
	$(SIGNOFF) sim benches/records.toml model_codes -j 5 --out build/records \
	    --corner $(subst $(space),$(comma),$(RECORD_CORNERS))
	$(PYTHON) benches/model_records.py doc/records \
	    $(foreach c,$(RECORD_CORNERS),build/records/spec/model_codes/$(c))
