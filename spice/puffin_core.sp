* puffin_core: PUFFIN-LADDER with the common-mode loop's one break point brought out.
* pgo is the common-mode OTA's output, pgate the slices' load-gate line; the top level
* (puffin_ladder) joins them, the common-mode loop bench injects between them.
*
*  inp/inn -> 5 Gm slices -> node A (ap/an: termination; its own loading is C3) -> L2
*          -> node B (bp/bn: C2)
*          -> L1 -> node C (cp/cn: C1) -> output followers -> outp/outn (to the ADC)
*  mid (termination midpoint) -> cmfb (replica follower + OTA against vocm) -> pgo
*  band0..1, trim0..2 -> decoder (kit standard cells) -> slice, segment and trim enables
*  pd -> decoder -> pdo (buffered) and pdb: power-down switches in bias, cmfb, out_follower
.subckt puffin_core inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 pd pgo pgate vdd vss
* band/trim decoder, synthesised to sg13g2 standard cells (build/decoder/decoder.sp); pd also
* holds the switched slices' enables off
xdec band0 band1 trim0 trim1 trim2 pd sl0 sl1 sl2 slb0 slb1 slb2 sg0 sg1 sg2 sgb0 sgb1 sgb2
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11
+ tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 pdo pdb vdd vss decoder
* bias from the 10 uA reference; vbt on both vbo and vbt: the servo loop's join is this wire
xbias iref vbt vbt vbs vdd vss vbp pdo pdb bias_core
* gm_core: five identical slices on node A (0 and 1 always on, 2..4 by band: 5 - band on) and
* the termination (with the common-mode sense midpoint), drawn together
xgm inp inn ap an mid pgate vbt sl0 sl1 sl2 slb0 slb1 slb2 sgb0 sgb1 sgb2 tcb0 tcb1 tcb2 tcb3
+ tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 vdd vss gm_core
* coils L2 (node A to B) and L1 (node B to C), off-core series-R models, Q 6 at 700 MHz
xl2p ap bp coil l=17.4n
xl2n an bn coil l=17.4n
xc2 bp bn sg0 sg1 sg2 sgb0 sgb1 sgb2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 vdd vss c2_bank
xl1p bp cp coil l=28.9n
xl1n bn cn coil l=28.9n
xc1 cp cn sg0 sg1 sg2 sgb0 sgb1 sgb2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 vdd vss c1_bank
* output followers to the ADC
xof cp cn outp outn vbs vdd vss vocm pdo out_follower
* common-mode loop: holds the output common mode at vocm through the slices' PMOS loads
xcm mid vocm pgo vbs vdd vss vbp pdo pdb cmfb
* estimated wire loads between blocks (kit parasitic capacitor, follows the cap corner)
xwap ap vss cparasitic c=20f   $ node A: gm_core to the coil pad, ~200 um (the core's
xwan an vss cparasitic c=20f   $ own wire is in its extracted netlist)
xwbp bp vss cparasitic c=25f   $ node B: coil pads to C2 (10 fF), and C2's own wiring (15 fF,
xwbn bn vss cparasitic c=25f   $ the estimate for the schematic bank; drawn: 142 fF extracted)
xwcp cp vss cparasitic c=30f   $ node C: coil pad, C1, follower gates (15 fF), and C1's own
xwcn cn vss cparasitic c=30f   $ wiring (15 fF estimate; drawn: 111 fF extracted)
xwop outp vss cparasitic c=20f $ output pins
xwon outn vss cparasitic c=20f
xwmid mid vss cparasitic c=5f
xwpg pgate vss cparasitic c=30f $ load-gate line to five slices
xwvbt vbt vss cparasitic c=30f  $ tail-gate line to five slices
xwvbs vbs vss cparasitic c=10f
xwin1 inp vss cparasitic c=20f  $ input line to five slices
xwin2 inn vss cparasitic c=20f
xwpdo pdo vss cparasitic c=20f  $ power-down lines from the decoder to bias, cmfb and the
xwpdb pdb vss cparasitic c=20f  $ followers, ~130 um each
* the output followers' own wiring, from their drawn cell's extraction (signoff run
* signoff/out_follower.toml on 0023999, per side; the drawn cell is signed off alone and this
* level simulates its schematic: doc/design-notes.md, "The out_follower in the whole circuit"):
* gate strap 11.0 fF to vss and 5.3 to vdd, 4.5 to the output; output 60.1 fF to vdd and 38.1 to
* vss, 9.1 to vbs; vbs 67.8 fF to vss
xwfgp cp vss cparasitic c=16.3f
xwfgn cn vss cparasitic c=16.3f
xwfcp cp outp cparasitic c=4.5f
xwfcn cn outn cparasitic c=4.5f
xwfop outp vss cparasitic c=98.2f
xwfon outn vss cparasitic c=98.2f
xwfbp outp vbs cparasitic c=9.1f
xwfbn outn vbs cparasitic c=9.1f
xwfbs vbs vss cparasitic c=67.8f
.ends puffin_core
