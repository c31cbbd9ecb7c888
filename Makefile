# PUFFIN-LADDER: build, tests, the main job and the sign-off.
#   make install    the machine's packages (apt, pip) for everything below
#   make response   the main job: the four bands' response at tt on transistors -> build/response.png
#   make test       the project's tests (pytest: trim procedure, spectrum, model, decoder RTL)
#   make signoff    signoff run on every configuration in signoff/ (only SIGNOFF PASS is signed off)
#   make banks      regenerate spice/c1_bank.sp, c2_bank.sp, gm_core.sp from the model's value table (python3 -m model.banks)
#   make decoder    synthesise the band/trim decoder to standard-cell SPICE (build/decoder)
#   make crossings  the block decks at the corners' crossings -> doc/crossings.md (outside CI)
#   make records    the model bench at the five corners -> doc/records/ (IM3 and trim steps, all 32 codes; outside CI)
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export TMPDIR ?= /tmp

.PHONY: all install test response signoff banks clean

all: decoder

include mk/decoder.mk
include mk/layout.mk
include mk/crossings.mk
include mk/records.mk
include mk/plots.mk

install: build/.installed

build/.installed: requirements.txt
	bash tools/install.sh
	@mkdir -p build && touch $@

banks: install
	$(PYTHON) -m model.banks

test: install decoder
	$(PYTHON) -m pytest -q tests

# the response bench simulates the extracted gm_core: it needs the drawn core's GDS
# signoff sim exits 1 when a row on the bench misses (a pending shape row does): that verdict is
# the sign-off's (make signoff), not this plot's; any other exit stops here, and a simulation
# that failed leaves no response files, so the plot stops on it (every run empties its folder)
response: install decoder layout
	@$(SIGNOFF) sim signoff/puffin_ladder.toml response --corner tt; rc=$$?; \
	    if [ $$rc -gt 1 ]; then echo "response: signoff sim exited $$rc" >&2; exit $$rc; fi
	$(PYTHON) tools/plot_response.py build/signoff/puffin_ladder.sim.response/spec/response/tt build/response.png

signoff: install decoder layout
	@set -e; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c; done

clean:
	rm -rf build
