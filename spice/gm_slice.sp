* gm_slice - one source-degenerated NMOS transconductor slice of PUFFIN-LADDER (IHP SG13G2)
* Norton source into the ladder's node A: the inp devices drain into an, the inn devices into
* ap, so v(ap)-v(an) rises with v(inp)-v(inn).  Split tails (one sink per side, common gate
* tg), R_deg (rppd) between the sources, PMOS current-source loads with a common gate lg.
* The slice is drawn as two identical halves (a, b) placed symmetrically about the centre of
* the common-centroid row of gm_core; each half has its own degeneration resistor between its
* own sources, so the halves share only their gates (inp, inn, tg, lg) and drains (ap, an).
* en=vdd, enb=vss: tg follows vbt and lg follows pgate through the pass switches.
* en=vss, enb=vdd: tg is pulled to vss and lg to vdd; the slice draws no current and loads
* ap/an with its junction and overlap capacitance only.
* Two kinds sit on node A (gm_core): gm_slice, always on (slices 0 and 1), and gm_slice_sw
* (slices 2..4, switched by band), the same slice with NMOS cascodes between the input drains
* and node A, gated by en, and PMOS bleeds that feed the cascodes' sources so that the
* cascodes carry 5/9 of the pair's current, with the loads narrowed to match.  An off
* gm_slice_sw leaves on node A only the cascodes' drain strips and its loads (81 fF per side
* against 120 for an off gm_slice, block deck, tt, schematic),
* and none of the input pair's gate-drain overlap, which otherwise feeds the inputs forward
* into node A; the always-on slices keep the input pair's full headroom, which the 1000 MHz
* band's IM3 at fast_hot needs (architecture section 12, node A at the root).
* Sizes are 0.73 of the first cut's (120/300/180 um at 1.5 mA per side): the gain row (-6 dB)
* left 4.25 dB, and node A's own loading is the binding budget (architecture section 11,
* lever a); 0.8 was tried first and the drawn core's parasitics took back what it saved.
* Bench benches/blocks/gm_slice.sp (tt): see doc/design-notes.md.
.subckt gm_slice inp inn ap an pgate vbt en enb vdd vss
* input pair, per half: 0.55 mA per side at 13 uA/um (gm/ID ~ 12.5); minimum L, 7 um fingers
xm1a an inp spa vss sg13_lv_nmos w=42u l=0.13u ng=6
xm2a ap inn sna vss sg13_lv_nmos w=42u l=0.13u ng=6
xm1b an inp spb vss sg13_lv_nmos w=42u l=0.13u ng=6
xm2b ap inn snb vss sg13_lv_nmos w=42u l=0.13u ng=6
* R_deg per half: 436 ohm (218 ohm for the slice): T = gm*R_deg/2 ~ 1.5 as before, so
* Gm = gm/(2(1+T)) scales with the current; 4 um wide for matching, tracks the rppd termination
xrdega spa sna vss rppd w=4u l=6.46u
xrdegb spb snb vss rppd w=4u l=6.46u
* split tails, per half: 0.54 mA each (tt), 5 uA/um as the bias diode; L = 0.2 um so VDsat
* stays below the 0.18-0.20 V left at slow_cold; 9 um fingers, near the diode's 10 um (7 um fingers
* copied it 13% low)
xm3a spa tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
xm4a sna tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
xm3b spb tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
xm4b snb tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
* PMOS loads, per half: 0.55 mA each at 8.3 uA/um, moderate inversion; L = 0.2 um for r_out
* at VSD down to 0.27 V (slow_cold); 7 um fingers
xm5a an lg vdd vdd sg13_lv_pmos w=63u l=0.2u ng=9
xm6a ap lg vdd vdd sg13_lv_pmos w=63u l=0.2u ng=9
xm5b an lg vdd vdd sg13_lv_pmos w=63u l=0.2u ng=9
xm6b ap lg vdd vdd sg13_lv_pmos w=63u l=0.2u ng=9
* tail-gate switches: pass vbt (~0.45 V) with en = vdd; pull tg to vss with enb = vdd
xm7 tg en vbt vss sg13_lv_nmos w=2u l=0.13u ng=1
xm8 tg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* load-gate transmission gate from pgate (0.48-0.72 V over the corners): wide enough that
* the lg pole (R_on with the load gates) sits far above the common-mode loop crossover;
* common to both loads, so its noise and the Cgd coupling through it are common mode
xm9 lg en pgate vss sg13_lv_nmos w=10u l=0.13u ng=1
xm10 lg enb pgate vdd sg13_lv_pmos w=10u l=0.13u ng=1
* load-gate pull-up to vdd when disabled (en = vss)
xm11 lg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends gm_slice

.subckt gm_slice_sw inp inn ap an pgate vbt en enb vdd vss
* as gm_slice, with the input drains on dna..dpb behind the cascodes
* input pair, per half: 0.55 mA per side at 13 uA/um (gm/ID ~ 12.5); minimum L, 7 um fingers
xm1a dna inp spa vss sg13_lv_nmos w=42u l=0.13u ng=6
xm2a dpa inn sna vss sg13_lv_nmos w=42u l=0.13u ng=6
xm1b dnb inp spb vss sg13_lv_nmos w=42u l=0.13u ng=6
xm2b dpb inn snb vss sg13_lv_nmos w=42u l=0.13u ng=6
* cascodes, per half: gate en (vdd on, vss off).  They carry the pair's current less the
* bleed's (0.28 of 0.54 mA, tt), so the gate at vdd leaves them in triode at the fast, low-supply
* end with a small drop: 35 um (five 7 um fingers, three drain strips on node A) puts 0.08 V
* across them at ff, 1.14 V, 85 C against 0.20 V for 14 um at the full current, and the input
* pair keeps 0.28 V against its 0.19 V VDsat (block deck, schematic).  Off, they and the
* narrowed loads leave 81 fF per side on node A, 5 fF less than 14 um with the full loads.
* Gm 2.522 mS against gm_slice's 2.672, r_out 6.9 kohm (block deck, tt, schematic).
xm12a an en dna vss sg13_lv_nmos w=35u l=0.13u ng=5
xm13a ap en dpa vss sg13_lv_nmos w=35u l=0.13u ng=5
xm12b an en dnb vss sg13_lv_nmos w=35u l=0.13u ng=5
xm13b ap en dpb vss sg13_lv_nmos w=35u l=0.13u ng=5
* R_deg per half: 436 ohm (218 ohm for the slice): T = gm*R_deg/2 ~ 1.5 as before, so
* Gm = gm/(2(1+T)) scales with the current; 4 um wide for matching, tracks the rppd termination
xrdega spa sna vss rppd w=4u l=6.46u
xrdegb spb snb vss rppd w=4u l=6.46u
* split tails, per half: 0.54 mA each (tt), 5 uA/um as the bias diode; L = 0.2 um so VDsat
* stays below the 0.18-0.20 V left at slow_cold; 9 um fingers, near the diode's 10 um (7 um fingers
* copied it 13% low)
xm3a spa tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
xm4a sna tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
xm3b spb tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
xm4b snb tg vss vss sg13_lv_nmos w=108u l=0.2u ng=12
* PMOS loads, per half: 5/9 of gm_slice's 63 um (0.28 mA each at about the same density), the
* current the cascode brings to node A; the same density as gm_slice's loads, so the CM loop
* balances node A at the same pgate; 7 um fingers
xm5a an lg vdd vdd sg13_lv_pmos w=35u l=0.2u ng=5
xm6a ap lg vdd vdd sg13_lv_pmos w=35u l=0.2u ng=5
xm5b an lg vdd vdd sg13_lv_pmos w=35u l=0.2u ng=5
xm6b ap lg vdd vdd sg13_lv_pmos w=35u l=0.2u ng=5
* bleeds, per half: the other 4/9 of the 63 um (0.26 mA at tt) from vdd into the cascode's
* source, so the cascode carries 0.28 mA, not 0.54; gate on lg, so they follow the CM loop and
* turn off with the slice; their drains sit behind the cascode, never on node A.  Drawn as the
* four left fingers of the load's row (one PCell of nine 7 um fingers, the boundary strip vdd);
* their noise replaces the 4/9 of the load's that they take over (block deck: 5.53 against
* 5.59 nV/rtHz at 100 MHz, tt)
xm14a dna lg vdd vdd sg13_lv_pmos w=28u l=0.2u ng=4
xm15a dpa lg vdd vdd sg13_lv_pmos w=28u l=0.2u ng=4
xm14b dnb lg vdd vdd sg13_lv_pmos w=28u l=0.2u ng=4
xm15b dpb lg vdd vdd sg13_lv_pmos w=28u l=0.2u ng=4
* tail-gate switches: pass vbt (~0.45 V) with en = vdd; pull tg to vss with enb = vdd
xm7 tg en vbt vss sg13_lv_nmos w=2u l=0.13u ng=1
xm8 tg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* load-gate transmission gate from pgate (0.48-0.72 V over the corners): wide enough that
* the lg pole (R_on with the load gates) sits far above the common-mode loop crossover;
* common to both loads, so its noise and the Cgd coupling through it are common mode
xm9 lg en pgate vss sg13_lv_nmos w=10u l=0.13u ng=1
xm10 lg enb pgate vdd sg13_lv_pmos w=10u l=0.13u ng=1
* load-gate pull-up to vdd when disabled (en = vss)
xm11 lg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends gm_slice_sw
