* The levels of PUFFIN-LADDER above its leaf blocks, for the benches to include.  The leaf
* blocks (gm_core, bias_core, cmfb, out_follower, c2_bank, c1_bank, coil) are supplied by the
* sign-off tool from [library] cells (the drawn ones extracted, the banks' units inside them);
* the decoder is built from rtl/ by `make decoder`; its cells are the kit's standard cells.
.include $ROOT/build/decoder/decoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/puffin_core.sp
.include $ROOT/spice/puffin_ladder.sp
