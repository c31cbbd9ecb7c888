* cmfb - common-mode feedback of PUFFIN-LADDER (IHP SG13G2)
* mid: midpoint of the termination halves (ladder common mode, ~0.69-0.87 V).
* A replica NMOS follower from mid (the output follower's density, L, drain and body) gives
* the output common mode; a symmetrical PMOS-input OTA compares it with vocm (0.35 V, a gate)
* and drives pgate, the gates of the enabled slices' PMOS loads.  Replica above vocm raises
* pgate (less load current).  The dominant pole is a fixed 10 pF cap_cmim on pgate, so the
* pgate capacitance does not depend on how many slices are enabled.
* Bench benches/blocks/cmfb_loop.sp: PM >= 61.9 deg, loop gain >= 46.9 dB for N = 2..5 at
* tt, slow_cold, fast_hot; offset sigma 4.9 mV (32 mismatch samples, tt).
.subckt cmfb mid vocm pgate vbs vdd vss vbp
* replica follower: 1/32 of the output follower (w=400u l=0.13u ng=64 at 0.8 mA), drain at vdd
xmr vdd mid vr vss sg13_lv_nmos w=12.5u l=0.13u ng=2
* replica sink: one vbs unit, 25 uA (the output sinks are 32 such units)
xms vr vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* OTA tail: 2x the vbp reference (4u/0.5u at 20 uA), 40 uA
xmt ts vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1
* input pair at 20 uA each; 32 um^2 each: offset (8 um^2 gave 8.2 mV sigma at the output)
xm1 d1 vr ts vdd sg13_lv_pmos w=16u l=2u ng=1
xm2 d2 vocm ts vdd sg13_lv_pmos w=16u l=2u ng=1
* NMOS diodes (20 uA): the pair's drains sit at one VGS, so the pair keeps its VSD at every
* pgate level; L = 2 um for matching and little channel-length modulation between diode and
* output VDS (systematic offset)
xm3 d1 d1 vss vss sg13_lv_nmos w=8u l=2u ng=1
xm4 d2 d2 vss vss sg13_lv_nmos w=8u l=2u ng=1
* output sink: 1/2 of the d1 branch (10 uA); the 1/2 ratio halves the OTA gm, which with the
* 10 pF sets the crossover (~10 MHz at N = 2) below half the node-A common-mode pole (~40 MHz)
xm5 pgate d1 vss vss sg13_lv_nmos w=4u l=2u ng=1
* 1/2 of the d2 branch into the PMOS diode
xm6 d3 d2 vss vss sg13_lv_nmos w=4u l=2u ng=1
* PMOS diode and output source, 10 uA each
xm7 d3 d3 vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xm8 pgate d3 vdd vdd sg13_lv_pmos w=8u l=2u ng=1
* compensation: 4 x ~2.5 pF cap_cmim (1660 um^2 each at 1.5 fF/um^2) from pgate (top plate)
* to vdd (bottom plate on the stiff node; the load gates are referred to vdd)
xc1 pgate vdd cap_cmim w=40u l=41.5u
xc2 pgate vdd cap_cmim w=40u l=41.5u
xc3 pgate vdd cap_cmim w=40u l=41.5u
xc4 pgate vdd cap_cmim w=40u l=41.5u
.ends cmfb
