* out_follower: output buffer of PUFFIN-LADDER, one NMOS source follower per side
* inp/inn: ladder node C (gate, common mode V_L = vocm + VGS, about 0.73..0.87 V)
* outp/outn: to the ADC, 0.5 pF per side, common mode 0.35 V (held by the CM loop
*            through a one-unit replica of this follower); at vocm in power-down
* vbs: sink gate bias; one sg13_lv_nmos w=2u l=0.5u sinks 8.3 uA at vbs (bias.sp), more at the
*      fast, hot end where follower_boost (cmfb.sp) adds current into the vbs diodes
* Body of both NMOS at vss (the lv NMOS has no separate well): gain is set by the
* body effect, gm/(gm+gmb+gds), 0.85..0.88 into 0.5 pF at 10 MHz.
* Block deck benches/blocks/out_follower.sp (with the real vbs, schematic, make crossings, with
* the estimated wire loads the drawn block has since replaced): 0.74 / 0.79 / 4.41 mA per side,
* VGS 0.52 / 0.43 / 0.44 V, pole 3.9 / 3.8 / 10.8 GHz into 0.5 pF, HD3 at 800 MHz -59.1 / -59.4
* / -61.3 dBc at slow_cold / tt / fast_hot (at fast_hot without the boost VGS is 0.33 V, with
* the earlier 3.4x boost 0.38 V).
* Drawn by layout/out_follower.py (signoff/out_follower.toml): its wire is in the extracted
* netlist, none is estimated here.
* Power-down (pd = vdd): each output is tied to vocm, the ADC's own common-mode reference, by
* an NMOS switch (the followers' gates are at vss then, cmfb.sp, and their sinks off, bias.sp).
.subckt out_follower inp inn outp outn vbs vdd vss vocm pd
* output clamps to vocm (gate pd): 1u/0.13u, about 1.5 kohm at VGS = vdd - 0.35 V, 0.8 ns with
* the 0.5 pF load; off (gate at vss, both ends near 0.35 V) each adds about 0.7 fF to its
* output (0.36 fF of drain junction at the tt operating point, and its gate overlap), 0.13% of
* the output's 0.52 pF (the ADC's 0.5 pF, the core's 20 fF of pin wire), and nothing to node C
xmpdp outp pd vocm vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpdn outn pd vocm vss sg13_lv_nmos w=1u l=0.13u ng=1
* follower: 0.8 mA floor in 400 um = 2 uA/um (low VGS keeps the ladder CM down for the
* slices' PMOS loads at slow_cold); 64 fingers of 6.25 um; L minimum for the least gate
* capacitance at node C. The CM replica (w=12.5u ng=2) has the same density and L.
xmfp vdd inp outp vss sg13_lv_nmos w=400u l=0.13u ng=64
xmfn vdd inn outn vss sg13_lv_nmos w=400u l=0.13u ng=64
* sink: 96 bias units (2 um / 0.5 um at 8.3 uA each) = 0.8 mA floor; L = 0.5 um for output
* resistance and mirror accuracy.  96 units, not 32: the boost runs 4.4 mA per side at
* fast_hot, where 32 units' VDsat lies above the output's low peaks (0.27 V) and the gain falls
* (at 3.0 mA: VDsat 0.39 V, IM3 -44.1 dBc in the 850 MHz band against -44.6 without the larger
* boost); 96 units hold VDsat at 0.29 V there, 0.15 V on the floor at tt (block deck)
xmsp outp vbs vss vss sg13_lv_nmos w=192u l=0.5u ng=96
xmsn outn vbs vss vss sg13_lv_nmos w=192u l=0.5u ng=96
.ends out_follower
