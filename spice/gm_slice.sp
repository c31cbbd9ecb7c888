* gm_slice - one source-degenerated NMOS transconductor slice of PUFFIN-LADDER (IHP SG13G2)
* Norton source into the ladder's node A: the inp device drains into an, the inn device into ap,
* so v(ap)-v(an) rises with v(inp)-v(inn).  Split tails (one sink per side, common gate tg),
* R_deg (rppd) between the sources, PMOS current-source loads with a common gate lg.
* en=vdd, enb=vss: tg follows vbt and lg follows pgate through the pass switches.
* en=vss, enb=vdd: tg is pulled to vss and lg to vdd; the slice draws no current and loads
* ap/an with its junction and overlap capacitance only.
* Five identical instances sit on node A in every band.
* Bench benches/blocks/gm_slice.sp (tt): Gm 3.68 mS, differential r_out 1.9 kOhm, drain
* capacitance 183 fF per side enabled, 165 fF disabled, 4.6 nV/rtHz input-referred at 100 MHz.
.subckt gm_slice inp inn ap an pgate vbt en enb vdd vss
* input pair: 1.5 mA per side at 12.5 uA/um (gm ~ 19 mS, gm/ID ~ 12.5); minimum L and 120 um
* (not 150) to leave the PMOS loads room in the 0.2 pF drain budget; the VGS it costs is
* still inside the tail headroom at 0.77 V input CM, slow_cold (tail VDS 0.18 V)
xm1 an inp sp vss sg13_lv_nmos w=120u l=0.13u ng=12
xm2 ap inn sn vss sg13_lv_nmos w=120u l=0.13u ng=12
* R_deg: 160 ohm between the sources: T = gm*R_deg/2 ~ 1.5, Gm = gm/(2(1+T)) ~ 3.6 mS;
* 4 um wide for matching and a small end-resistance share; tracks the rppd termination
xrdeg sp sn vss rppd w=4u l=2.2u
* split tails: 1.5 mA each (tt); L = 0.2 um and 300 um wide so VDsat (0.12 V slow_cold)
* stays below the 0.18-0.20 V left at slow_cold; mirrored from vbt (bias diode w=30u l=0.2u)
xm3 sp tg vss vss sg13_lv_nmos w=300u l=0.2u ng=30
xm4 sn tg vss vss sg13_lv_nmos w=300u l=0.2u ng=30
* PMOS loads: 1.5 mA each at 8.3 uA/um, moderate inversion; W capped by the 0.2 pF drain
* budget, L = 0.2 um for r_out (0.13 um halves it) at VSD down to 0.27 V (slow_cold)
xm5 an lg vdd vdd sg13_lv_pmos w=180u l=0.2u ng=18
xm6 ap lg vdd vdd sg13_lv_pmos w=180u l=0.2u ng=18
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
