* cmfb - common-mode feedback of PUFFIN-LADDER (IHP SG13G2)
* mid: midpoint of the termination halves (ladder common mode, ~0.73-0.87 V).
* A replica NMOS follower from mid (the output follower's density, L, drain and body) gives
* the output common mode; a symmetrical PMOS-input OTA compares it with vocm (0.35 V, a gate)
* and drives pgate, the gates of the enabled slices' PMOS loads.  Replica above vocm raises
* pgate (less load current).  The crossover is set by the OTA's output current (3/8 of its
* input branches) into pgate, where a fixed 10 pF cap_cmim sits beside the enabled loads' gate
* capacitance (that part grows with the slices on, so the margin is least at N = 2, 1 GHz band).
* Bench benches/blocks/cmfb_loop.sp, N = 2..5 slices at the five sign-off corners, with the
* mirror in 1 um units (below): PM 64.8..79.8 deg (least at N = 2, fast_hot), loop gain
* 46.5..55.2 dB, crossover 5.3..9.5 MHz at N = 2 (before the units: 66.3..80.6 deg,
* 4.3..8.5 MHz; `signoff sim` on the schematic, design notes "The cmfb drawn").
* Drawn by layout/cmfb.py as one cell with follower_boost (signoff/cmfb.toml); its wire is in
* the extracted netlist, so no wire estimate is written here.
* Power-down (pd = vdd, pdb = vss, from the decoder): the OTA is off with its tail (vbp at vdd in
* the bias block); pgate goes to vdd, so every slice's PMOS loads are off, and mid to vss, which
* holds node A (through the termination halves) and nodes B and C (through the coils) at vss:
* the output followers' gates are at vss and they are off.
.subckt cmfb mid vocm pgate vbs vdd vss vbp pd pdb
* power-down switches (off while pd = vss).  pgate to vdd: 2u/0.13u; off, its leakage into the
* OTA's output is a few nA against the 7.5 uA output branches; about 1.2 fF on pgate's 10 pF
xmpd1 pgate pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* mid to vss: it sinks the off loads' leakage, which lifts node A by that leakage times
* R_T/2 (about 100 ohm) only; on mid, the termination's common-mode null, it adds about 1.2 fF
* (0.64 fF of drain junction at the tt operating point, and its gate overlap; mid's wire is 5 fF)
* and nothing to node A's differential loading
xmpd2 mid pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* replica follower: 1/32 of the output follower (w=400u l=0.13u ng=64 at 0.8 mA), drain at vdd
xmr vdd mid vr vss sg13_lv_nmos w=12.5u l=0.13u ng=2
* replica sink: three vbs units, 25 uA plus the boost's share (the output sinks are 96 such
* units: 1/32, as the replica follower)
xms vr vbs vss vss sg13_lv_nmos w=6u l=0.5u ng=3
* OTA tail: 2x the vbp reference (4u/0.5u at 20 uA), 40 uA
xmt ts vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
* input pair at 20 uA each; 32 um^2 each: offset (8 um^2 gave 8.2 mV sigma at the output).
* ng=4: four 4 um fingers each, drawn interdigitated A A B B B B A A with ts at both ends and a
* dummy finger (tied to ts) beyond each end (layout/cmfb.py)
xm1 d1 vr ts vdd sg13_lv_pmos w=16u l=2u ng=4
xm2 d2 vocm ts vdd sg13_lv_pmos w=16u l=2u ng=4
* NMOS diodes (20 uA): the pair's drains sit at one VGS, so the pair keeps its VSD at every
* pgate level; L = 2 um for matching and little channel-length modulation between diode and
* output VDS (systematic offset).  ng=8: 1 um fingers, the unit that xm5/xm6 share, so the 3/8
* is a count of units: a 3 um finger against an 8 um one copied 0.324 at tt (the narrow-width
* shift of VT, at this low overdrive), the units copy 0.398 (xm5 at 0.6 V VDS against the
* diode's VGS; cmfb_drawn bench, pgate held at 0.6 V); drawn A A B B B B A A in two rows, one
* on each side of the xm5/xm6 row
xm3 d1 d1 vss vss sg13_lv_nmos w=8u l=2u ng=8
xm4 d2 d2 vss vss sg13_lv_nmos w=8u l=2u ng=8
* output sink: 3/8 of the d1 branch (7.5 uA); the ratio sets the OTA's output gm and with it
* the crossover, 8.9 MHz at N = 2 (tt), 0.26 of the node-A common-mode pole (34 MHz), below
* the half that the architecture asks; 1/2 gave 59 deg at N = 2, fast_hot (block deck, before
* the units).  ng=3: three 1 um units, drawn A B B A A B with xm6 between the xm3/xm4 rows
xm5 pgate d1 vss vss sg13_lv_nmos w=3u l=2u ng=3
* 3/8 of the d2 branch into the PMOS diode
xm6 d3 d2 vss vss sg13_lv_nmos w=3u l=2u ng=3
* PMOS diode and output source, 7.5 uA each; ng=4: 2 um fingers interdigitated, vdd at the ends
xm7 d3 d3 vdd vdd sg13_lv_pmos w=8u l=2u ng=4
xm8 pgate d3 vdd vdd sg13_lv_pmos w=8u l=2u ng=4
* compensation: 4 x ~2.5 pF cap_cmim (1660 um^2 each at 1.5 fF/um^2) from pgate (top plate)
* to vdd (bottom plate on the stiff node; the load gates are referred to vdd)
xc1 pgate vdd cap_cmim w=40u l=41.5u
xc2 pgate vdd cap_cmim w=40u l=41.5u
xc3 pgate vdd cap_cmim w=40u l=41.5u
xc4 pgate vdd cap_cmim w=40u l=41.5u
* follower current boost at the fast, hot end, into the vbs line (below)
xboost vocm vbs vdd vss vbp pd pdb follower_boost
.ends cmfb
* follower_boost: adds current into the vbs diodes (bias.sp) only where the output followers'
* VGS falls (fast process, hot), so the ladder common mode vocm + VGS does not fall as far.
* xmx has vocm (0.35 V, the ADC's reference) on its gate and its source at vss: at that VGS it
* conducts 0.02 / 0.6 / 4.5 uA/um at slow_cold / tt / fast_hot, the spread of the followers'
* own VT.  What it draws above the knee (10 uA from vbp) is copied into vbs; below the knee
* nothing is, so the followers keep the 0.8 mA floor of bias.sp (pole >= 3.5 GHz at
* slow_cold).  Open loop: vocm is an external reference and nothing here depends on vbs.
* Power-down: vocm (the ADC's reference) stays up, so the sense gate is taken off it and to vss;
* the knee (vbp at vdd) is off with the bias block.
.subckt follower_boost vocm vbs vdd vss vbp pd pdb
* sense gate vx: from vocm through an NMOS pass (gate pdb, 0.8 V of drive at vocm = 0.35 V; a
* gate, so no DC current and no error), to vss in power-down (gate pd); 1u/0.13u each
xmpd1 vocm pdb vx vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpd2 vx pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* nb to vdd (gate pdb): without it the diode xmd carries xmx's leakage and xmo copies it 10.2x
* into the grounded vbs line, 0.25 uA of the 2.06 uA at fast_hot (powerdown bench, design notes);
* 1u/0.5u, on the knee node only
xmpd3 nb pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* vocm sense: L = 0.13 um as the followers (same VT roll-off), 8 um: 5 uA at tt, 36 uA at
* fast_hot
xmx nb vx vss vss sg13_lv_nmos w=8u l=0.13u ng=1
* knee: 10 uA, half the vbp reference (4u/0.5u at 20 uA)
xmk nb vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* the excess over the knee flows in this diode and is copied 10.2x into vbs (each 25 uA
* of boost adds 0.4 mA per output follower): at fast_hot 4.4 mA per side, V_L 0.793 V against
* 0.731 with 3.4x (block deck), 62 mV more headroom for the switched slices' cascodes, which
* are in triode there; below the knee (tt, slow_cold) nothing is copied, whatever the ratio
xmd nb nb vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xmo vbs nb vdd vdd sg13_lv_pmos w=51u l=1u ng=9
.ends follower_boost
