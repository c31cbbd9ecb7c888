* The levels of PUFFIN-LADDER above its leaf blocks, for the benches to include.  The leaf
* blocks (gm_core, bias, cmfb, out_follower, cap_unit, cap_fixed, term_unit, term_fixed, coil)
* are supplied by the sign-off tool from [library] cells; the decoder is built from rtl/ by
* `make decoder`; its cells are the kit's standard cells.
.include $ROOT/spice/c1_bank.sp
.include $ROOT/spice/c2_bank.sp
.include $ROOT/build/decoder/decoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/puffin_core.sp
.include $ROOT/spice/puffin_ladder.sp
