* bias - reference mirrors of PUFFIN-LADDER (IHP SG13G2)
* iref: 10 uA sunk by the macro.  Outputs:
*   vbt  gate line of the ten slice tails (diode of the tail's L, 1/10 of one tail's width)
*   vbs  gate voltage at which one sg13_lv_nmos w=2u l=0.5u ng=1 sinks 25 uA (output-follower
*        sinks, replica follower sink): two such units, diode connected, carry 50 uA
*   vbp  PMOS gate line: 20 uA per w=4u l=0.5u (the common-mode OTA tail mirrors it)
* No start-up circuit: every branch is a mirror of the external reference; with iref at zero
* all branches are off, and they follow iref up with the supply ramp.
.subckt bias iref vbt vbs vdd vss vbp
* reference diode: 10 uA at 2.5 uA/um, L = 1 um for matching and output resistance
xmn0 iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1
* 2x mirror: 20 uA out of the PMOS reference diode
xmn1 vbp iref vss vss sg13_lv_nmos w=8u l=1u ng=1
* PMOS reference diode: 20 uA at 5 uA/um, L = 0.5 um
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* 2.5x PMOS mirror: 50 uA into the vbs diode
xmp1 vbs vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
* vbs diode: two vbs units in parallel (50 uA), the unit the followers' sinks copy
xmn2 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmn3 vbs vbs vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 6.75x PMOS mirror: ~150 uA into the vbt diode
xmp2 vbt vbp vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3
* vbt diode: w = 1/10 of one tail (300u, l=0.2u) at 150 uA, so each tail sinks ~1.5 mA
xmn4 vbt vbt vss vss sg13_lv_nmos w=30u l=0.2u ng=3
.ends bias
