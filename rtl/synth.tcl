# Yosys synthesis of the PUFFIN-LADDER band and trim decoder to the
# IHP SG13G2 standard cells.  Run as `yosys -c rtl/synth.tcl` from the
# repository root; the environment gives the paths:
#   PDK_ROOT     kit root (liberty under ihp-sg13g2/libs.ref/sg13g2_stdcell/lib)
#   DECODER_OUT  output folder (default build/decoder)
# Writes decoder.v (gate-level Verilog, read by tools/verilog_to_spice.py)
# and decoder.stat (cell count and area).
#
# Structure of the netlist:
#   - the logic is mapped by ABC for area with the typical 1.2 V liberty;
#   - sl/slb (the gates of one Gm slice's enable switches, a few pF each) get
#     a dedicated sg13g2_buf_4 each, inserted before mapping;
#   - outputs that are logically equal to another output or to an input pin
#     (tc[2:0] = trim, sgb[1] = band[1]) get a dedicated buffer,
#     so that every output is a net of its own (sl = sg is covered by the
#     sl buffers);
#   - the cells driving sg and tc (NMOS switch gates of up to three banks,
#     about 1 pF) are the _2 variants of what ABC chose.
# ABC may use an output net inside the logic as well (e.g. tcb[0] = ~trim[0]
# may feed other gates); every output still has a driver of its own.
yosys -import

set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  build/decoder
if {[info exists ::env(DECODER_OUT)]} { set out $::env(DECODER_OUT) }
file mkdir $out

read_liberty -lib $lib
read_slang rtl/decoder.sv
hierarchy -check -top decoder
synth -top decoder -flatten

# Strong dedicated drivers for the slice enables.
iopadmap -bits -outpad sg13g2_buf_4 A:X w:sl w:slb

# Logic, area-oriented; only the plain 1x gates are offered to ABC.
abc -liberty $lib -dont_use {sg13g2_*_[2-9]} -dont_use {sg13g2_*_16} \
    -dont_use {sg13g2_dly*} -dont_use {sg13g2_*ebufn*} -dont_use {sg13g2_*einvn*} \
    -dont_use {sg13g2_mux*} -dont_use {sg13g2_xor*} -dont_use {sg13g2_xnor*}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# One net per output: buffer port-to-port and pin-to-port connections.
insbuf -buf sg13g2_buf_1 A X

# Upsize the drivers of sg and tc (about 1 pF of NMOS switch gate each).
select -set sgtc_drv w:sg w:tc %u %ci1:+\[X,Y\] w:* %d
foreach cell {and2 buf inv nand2 nand2b nor2 nor2b or2} {
    chtype -map sg13g2_${cell}_1 sg13g2_${cell}_2 @sgtc_drv
}
opt_clean -purge
check -assert

tee -q -o $out/decoder.stat stat -liberty $lib
write_verilog -noattr -noexpr $out/decoder.v

