* bias_core - reference mirrors and tail servo of PUFFIN-LADDER (IHP SG13G2)
* iref: 10 uA sunk by the macro.  Outputs:
*   vbt  gate line of the slice tails: the gate voltage at which a replica tail (1/3 of one
*        tail, w=36u l=0.2u) sinks 180 uA with its drain at the tails' drain level, so each
*        tail (w=108u l=0.2u) sinks 0.54 mA
*   vbs  gate voltage at which one sg13_lv_nmos w=2u l=0.5u ng=1 sinks 8.3 uA (output-follower
*        sinks, replica follower sink): six such units, diode connected, carry 50 uA; the
*        common-mode block adds current into this node at the fast, hot end (follower_boost
*        in cmfb.sp)
*   vbp  PMOS gate line: 20 uA per w=4u l=0.5u (the common-mode OTA's tail mirrors it)
* The tails sit at VDS = vicm - VGS(input pair), 0.15-0.34 V over the corners and the input
* common-mode range, and with L = 0.2 um their current moves 1.2-1.4% per 10 mV of it.  A
* diode-connected replica (VDS = VGS = 0.32-0.50 V) put them at -17% / +20% over the corners.
* Here the replica's drain is held by a servo (OTA xma/xmb) at vxr, the source level of a
* replica input device whose gate is at vcn; its sink is a tail copy, so xmi/xms is one slice
* side in small.  vcn stands for the input common mode at its nominal 0.80 V (2/3 of vdd): the
* bias block does not see the input common mode, so the tails still follow it (+-3% over
* 0.77..0.83 V) and the supply (vcn is 0.76..0.84 V over 1.14..1.26 V).
* Start-up: every branch is a mirror of the external reference; with iref at zero all branches
* are off and they follow iref up with the supply ramp.  The servo has one stable state: with
* vbt low the replica's drain rises and the OTA drives vbt up, with vbt high the reverse.
* Power-down (pd = vdd, pdb = vss; both from the decoder): the iref pin is opened, the
* reference gate line, vbt and vbs go to vss and vpl and vbp to vdd, so every mirror, the servo
* and the vcn divider are off; the pin then sinks only its switch's leakage.
* Bench benches/blocks/bias.sp: servo loop gain and phase margin with 2..5 slices on, start-up;
* benches/blocks/bias_drawn.sp: the tails' copy ratio on the drawn block.
* Drawn by layout/bias.py as one cell, bias_core (signoff/bias.toml): its wiring is in its
* extraction, so the file carries no wire estimates.
* bias_core: the servo loop's one break point is brought out: vbo is the servo OTA's output, vbt
* the tail gate line (replica gates, 2 pF), two nets in the drawn cell too; the parent joins them
* (spice/puffin_core.sp ties both pins to its vbt), the loop bench injects between them.
.subckt bias_core iref vbo vbt vbs vdd vss vbp pd pdb
* --- power-down switches (off while pd = vss; none on a signal node) ---
* the pin to the reference diode ird through a PMOS (gate pd): on, it passes 10 uA at VSG = the
* diode's 0.8-1.0 V, 4u/0.13u in triode drops about 10 mV, which only lifts the pin (the mirror
* sees ird); off (gate at vdd, VSG <= 0), the pin is open and rises to its source's compliance
xmpd0 ird pd iref vdd sg13_lv_pmos w=4u l=0.13u ng=1
* ird to vss: every NMOS copy of the reference off; L = 0.5 um for little leakage beside the
* 10 uA diode in operation
xmpd1 ird pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* vpl and vbp to vdd: every PMOS copy off (the 180 uA replica feed, the 50 uA vbs feed, the
* servo OTA's tail, the cmfb OTA's tail and the boost's knee); 1u/0.5u, leakage into the
* 20 uA diodes in operation well below 0.01%
xmpd2 vpl pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xmpd3 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* vbt to vss (the slices' tails, the replica tail and its sink off) and vbs to vss (the output
* followers' sinks and the replica follower's sink off); 1u/0.13u discharges the 2 pF line and
* the tails' gates in tens of ns; in operation their leakage is an input error the servo takes out
xmpd4 vbt pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpd5 vbs pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* the vcn divider's top (gate pd): 10 uA across the supply otherwise.  At the top, so that vcn
* falls to vss in power-down and the replica input device xmi is off; with the switch at the foot
* vcn sat at vdd, vxr floated up to 0.92 V behind the off xmi and xms, and the servo OTA's tail
* had no headroom at wake-up: the tail line took 0.9 us to come up (design notes).  20u/0.13u,
* on at VSG = vdd; its on-resistance is taken out of xrvt (below)
xmpd6 vct pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
* vxr to vss (xmi and xms are off then): the servo starts from vxr low, the OTA's tail with its
* headroom and its output driving vbt up at the full 10 uA
xmpd7 vxr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* --- reference and mirrors ---
* reference: a self-cascode diode, 10 uA: the lower device (W/L = 1/2, L = 4 um, strong
* inversion) sets the current, the upper one (8x its W/L) holds the lower one's drain near
* 0.2 V; the copies below are built the same way, so their lower devices see the same drain
* voltage wherever their outputs sit (the first cut's 4u/1u diode sat in weak inversion and
* its 2x copy gave 27 uA instead of 20)
xmn0 ird ird xr0 vss sg13_lv_nmos w=8u l=2u ng=2
xmn0b xr0 ird vss vss sg13_lv_nmos w=2u l=4u ng=1
* 2x: 20 uA into the vbp diode
xmn1 vbp ird xr1 vss sg13_lv_nmos w=16u l=2u ng=4
xmn1b xr1 ird vss vss sg13_lv_nmos w=4u l=4u ng=2
* vbp diode: 20 uA at 5 uA/um, L = 0.5 um (the common-mode OTA's tail copies it)
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* 2x: 20 uA into vpl, the long PMOS diode that feeds the branches below
xmn2 vpl ird xr2 vss sg13_lv_nmos w=16u l=2u ng=4
xmn2b xr2 ird vss vss sg13_lv_nmos w=4u l=4u ng=2
* vpl diode: L = 2 um so that its copies hold their ratio while their drains sit 0.6-0.9 V
* below vdd; 4 um fingers in every copy
xmp1 vpl vpl vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* 2.5x: 50 uA into the vbs diodes
xmp2 vbs vpl vdd vdd sg13_lv_pmos w=20u l=2u ng=5
* vbs diodes: six vbs units in parallel (50 uA, 8.3 uA each), the unit the followers' sinks
* copy; six, not two, so the sinks are 96 units wide at the same 0.8 mA floor and keep their
* VDsat near the output's low peaks when the boost raises their current at the fast, hot end
xmn3 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmn4 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmn5 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmn6 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmn7 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmn8 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* --- tail reference ---
* 9x: 180 uA into the replica's drain vx
xmp3 vx vpl vdd vdd sg13_lv_pmos w=72u l=2u ng=18
* tail replica: 1/3 of one tail (108u, l=0.2u, 9 um fingers) at 180 uA
xmt vx vbt vss vss sg13_lv_nmos w=36u l=0.2u ng=4
* vcn: the input common mode's nominal 0.80 V as 2/3 of vdd (40k over 80k of rppd, 10 uA):
* a ratio, so it holds over the resistor corners (10 uA into 80k moved the tails up to +19%
* with ss MOS and bcs rppd); it follows the supply: the tails move -0.7% per +10 mV of vdd
xrvt vct vcn vss rppd w=0.5u l=76.8u
xrv vcn vss vss rppd w=0.5u l=154u
* vxr = vcn - VGS(input pair): replica input device at the pair's density (90 uA in 7 um,
* as 0.54 mA in 42 um), L and finger; its drain on a PMOS diode, so that its VDS (0.41-0.44 V)
* is near the pair's (0.38-0.68 V)
xmi vdi vcn vxr vss sg13_lv_nmos w=7u l=0.13u ng=1
xmpi vdi vdi vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8
* its sink: a tail copy (gate vbt, 18u/0.2u, 90 uA) at the tails' own drain level
xms vxr vbt vss vss sg13_lv_nmos w=18u l=0.2u ng=2
* servo OTA: PMOS pair (inputs at 0.15-0.35 V), 10 uA tail (0.5x), NMOS mirror load; vx above
* vxr raises vbt.  Pair 8u/1u (8 um^2 each against offset); L = 1 um loads for gain (the
* loop gain is 44-49 dB)
xmp6 ots vpl vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xma oda vx ots vdd sg13_lv_pmos w=8u l=1u ng=2
xmb vbo vxr ots vdd sg13_lv_pmos w=8u l=1u ng=2
xmna oda oda vss vss sg13_lv_nmos w=2u l=1u ng=1
xmnb vbo oda vss vss sg13_lv_nmos w=2u l=1u ng=1
* dominant pole: 2 pF cap_cmim on vbt, so the loop does not rest on the enabled tails' gates
* alone (2..5 slices by band): PM 78..104 deg, crossover 25..31 MHz (block deck, 7 corners, with
* the wire estimates of the schematic before the block was drawn); the drawn block's extracted
* wiring takes 2.9..4.1 deg of it (tt, slow_cold, fast_hot; design notes, "The bias drawn")
xcbt vbt vss cap_cmim w=36.5u l=36.5u
.ends bias_core
