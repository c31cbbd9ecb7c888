# Crossings of the block decks: each block's shortest deck in benches/blocks/ once at the
# corners' crossings (architecture section 11), figures tabled in doc/crossings.md.
# Included from the top Makefile; run from the repository root.  Outside CI: it judges
# nothing, and fails only when a deck errors or prints no figure.
#   make crossings           all decks, two ngspice runs at a time (CROSSINGS_JOBS)

CROSSINGS_JOBS ?= 2

.PHONY: crossings

crossings: decoder
	$(PYTHON) tools/crossings.py -j $(CROSSINGS_JOBS)
