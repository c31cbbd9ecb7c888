# Band and trim decoder: RTL -> Yosys (IHP SG13G2 standard cells) -> SPICE.
# Included from the top Makefile; run from the repository root.
#   make decoder           build/decoder/decoder.sp (and decoder.v, decoder.stat)
#   make decoder-rtl-test  Icarus check of the RTL and of the gate-level netlist, 32 codes
#   make logic             the decoder's bench and reset test in Icarus on a fresh gate-level
#                          netlist (benches/logic_bench.py -> build/logic): failures, unknown_outputs
#   make flow              the stock OpenROAD flow on rtl/decoder.sv (flow/run.sh -> build/flow):
#                          drc_violations and the setup and hold slacks at the slow and fast corners

PDK_ROOT          ?= /opt/pdk
YOSYS             ?= yosys
PYTHON            ?= python3
DECODER_BUILD     := build/decoder
DECODER_CELLS     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
DECODER_PORTS     := band0 band1 trim0 trim1 trim2 pd sl0 sl1 sl2 slb0 slb1 slb2 \
                     sg0 sg1 sg2 sgb0 sgb1 sgb2 \
                     $(foreach p,tc tcb,$(foreach i,0 1 2 3 4 5 6 7 8 9 10 11,$(p)$(i))) \
                     pdo pdb

FLOW_HOME         ?= /opt/orfs/flow

.PHONY: decoder decoder-rtl-test decoder-clean logic flow

decoder: $(DECODER_BUILD)/decoder.sp

$(DECODER_BUILD)/decoder.v: rtl/decoder.sv rtl/synth.tcl
	@mkdir -p $(DECODER_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) DECODER_OUT=$(DECODER_BUILD) \
	    $(YOSYS) -q -l $(DECODER_BUILD)/yosys.log -c rtl/synth.tcl

$(DECODER_BUILD)/decoder.sp: $(DECODER_BUILD)/decoder.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py $< $(DECODER_CELLS) $@ --top decoder \
	    --ports "$(strip $(DECODER_PORTS))"

decoder-rtl-test: $(DECODER_BUILD)/decoder.v
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tests/rtl/test_decoder_rtl.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tests/rtl/test_decoder_rtl.py --gates $(DECODER_BUILD)/decoder.v

logic:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/logic_bench.py --work build/logic --check

flow:
	FLOW_HOME=$(FLOW_HOME) NUM_CORES=3 flow/run.sh

decoder-clean:
	rm -rf $(DECODER_BUILD) build/logic build/flow
