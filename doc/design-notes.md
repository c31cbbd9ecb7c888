# PUFFIN-LADDER design notes

Each design failure met while building PUFFIN-LADDER: what failed, its cause, its fix; the node-A
table, the comparison with Butterworth, the headroom, crossing and mismatch figures. Every figure
names the run that gave it and says whether it is from the schematic, the extracted core or the
model. "Block deck" runs are hand runs of the committed decks in `benches/blocks/` with the
corner's model lines added (`make crossings` runs them at every crossing); "signoff sim" runs are
`signoff sim signoff/CONFIG.toml BENCH --corner CORNER`; "the run" is the whole
`signoff run` of both configurations on the commit that last changed the README's table.

Part one is the first cut (schematic only, three corners); part two is the work that drew the
core and closed the corners (gm_core extracted, five corners); part three the model against the
transistors and the decoder's bench and flow; part six draws the capacitor banks (gm_core and
both banks extracted).

# Part one: the first cut

## First cut: failures and fixes

### Whole circuit

1. **The first banks were narrow: the 1000 MHz band could not be trimmed.** The first trim run
   (signoff sim trim, tt) gave mid-code bandwidths of 589 / 674 / 785 / 866 MHz, and in the
   1000 MHz band even code 0 read -3.21 dB at 1000 MHz, so the trim procedure rejected the part.
   Cause: the value table took each node's loading from the plan's budgets. The nodes bench
   (benches/nodes.sp, tt) then measured 0.37 pF (differential) more at node B and 0.16 pF more
   at node C than the table assumed, mostly switched-off units (about 8% of their capacitance
   stays when off; units block deck), and a node-A conductance 25% over its target, because a
   slice's differential output resistance is 1.9 kohm (gm_slice block deck, tt), not the 20
   kohm placeholder. Fix: the value table now takes each node's own loading per band from the
   nodes bench (`LOADING` in model/design.py, updated by `python3 -m model.design --nodes LOG`);
   two iterations settle it.
2. **With the loading measured, node A needed more conductance in the 1000 MHz band than in
   the 850 MHz band,** so the termination was not a thermometer and the bank generator stopped.
   Fix: a band unit may be a "down" unit, on while its segment is off (gate from the segment's
   active-high enable); the same serves the shunt loss of nodes B and C, which is largest in the
   1000 MHz band.
3. **Still 5.3% and 6.9% low at mid code in the 850 and 1000 MHz bands after the loading fix**
   (827 and 931 MHz, signoff sim trim, tt). Cause: the fit did not hold the -3 dB point, the 10%
   termination margin moved it, and the input (50 ohm into the slices' gates) and the followers
   into 0.5 pF add poles near 3.9 and 6.0 GHz (nodes bench, tt). Fix: the model carries both
   poles, the fit holds the -3 dB point, and the fit's target is scaled until the ladder as
   built lands on nominal at mid code. Result: 595 / 690 / 827 / 985 MHz at mid code
   (signoff run, tt).
4. **A generated capacitor of 7e-28 F broke the response.** After one regeneration the C3
   bank's base segment came out as a floating-point remainder, and the bank generator wrote it
   as a cap_fixed whose shunt rppd was astronomically long; node A then read 20 mS in every band
   and the 1000 MHz band peaked 5.2 dB (signoff sim trim, tt). Fix: segments under 4 fF are left
   out and listed in the bank file's header.
5. **The common-mode loop bench first showed a loop gain that flattened at 0 dB with +186 deg
   of phase.** Cause: the current-injection ratio was taken as -i_y/i_x with i_y measured
   flowing into the OTA side; with that direction the ratio is +i_y/i_x. With no loop gain the
   wrong sign gives T = -1 instead of 0. Fix in benches/cmloop.sp; the phase margin then agrees
   with the block deck (67.8 against 68.1 deg at two slices, tt). The wrong sign had printed
   "margins" of 230 to 252 deg, which a bound of at least 45 deg passes; the bench now prints
   -999 deg when the loop gain at its lowest frequency is not positive or the phase at
   crossover lies above 0 deg (checked by rerunning the deck with the old sign: -999 in all
   four bands).
6. **Peaking of the 1000 MHz band sits close to its 1 dB limit** (0.94 dB at fast_hot, worst
   over the supply, temperature and input common-mode extremes with the frozen code; first full
   sign-off run). Cause: node A carries 0.74 pF (differential) of its own loading against an
   ideal C3 of 0.29 pF (design review finding 1): five slices' drains, the termination's
   switched-off PMOS switches and wire. Attempt 1: the termination 20% (not 10%) above the fit
   in that band: tt improved to 0.83 dB but fast_hot went to 0.97 dB, because the trim then
   picks a lower code there; reverted. The row is met; the margin is thin and is the first
   thing the drawn core must not erode.

7a. **Two bench slips, caught because a failed measure voids the run.** The power bench's
    first transient version saved no supply current (`save` without `vdd#branch`), so its
    measures found no vector; the cm bench probed `xdut.xcore.pgate`, but inside the top that
    net takes the top's name, `xdut.pgate`. Both fixed; neither gave a figure while wrong.

### Transconductor core (gm_slice, bias, cmfb; block decks)

7. **A slice's drain capacitance read 685 fF.** Driving only ap moved the shared load-gate node
   through the transmission gate and multiplied Cgd by the load's gm. In differential drive that
   gate stays still; the deck measures differentially (183 fF on, 165 fF off per side, tt).
8. **Output common-mode offset sigma was 8.2 mV** with an 8 um^2 OTA pair and small mirrors.
   Four times the area brought it to 4.9 mV (32 samples, tt, hand run), at the cost of phase
   margin at two slices and fast_hot, 75.4 to 61.9 deg.
9. **The output common mode sat 5.6 mV low** with L = 0.5 um mirrors in the OTA, the diode and
   output devices at different VDS; L = 2 um brought it to -0.4 mV.
10. **The slice deck's operating point did not converge** (the bench's own servo loops, not
    the circuit); tanh-limited servo loops with nodesets fixed it.

### Bank units (cap_unit, term_unit; units block deck)

11. **Inner plates held by a large rppd (as planned) kept 47% of a 50 fF unit's capacitance
    when off**, because the rppd's own substrate capacitance makes a lossy RC line. Weak NMOS
    pull-downs gated by en (0.15 / 5 um) replace it: 8% remains off.
12. **The PMOS switch share of a branch reached 9.3% at fast_hot** (0.68 V source) with switches
    sized on 7000 ohm um; sized on 8000 ohm um it is 7.4% (fast_hot) and 6.0% (tt).

### Decoder (rtl/, tools/verilog_to_spice.py)

13. **ABC merged equal outputs** (sl = sg) and wired tc0..2, trb0..2, sgb1 and slb1 straight to
    input pins; buffers are now inserted on every alias (iopadmap, insbuf).
14. **The sg drivers were not upsized**: a Yosys selection operator acted on the top of its
    stack only; the selections are joined first.
15. **The transient check missed a tc0/tc1 swap** (trim bits 0 and 1 were equal in every step);
    the operating-point sweep of all 32 codes catches it and is the full check.

## First cut: node A and the headroom stack (architecture section 6)

Node A in the 1000 MHz band, total effective capacitance (nodes bench at 600 MHz; this band
has no explicit C3, so all of it is the node's own loading): 0.738 pF differential, 1.48 pF per
side at tt; 0.683 pF (1.37 per side) at slow_cold; 0.789 pF (1.58 per side) at fast_hot
(`signoff sim ... nodes --corner CORNER`). The plan's budget was 1.2 pF per side: it is
exceeded by 0.17..0.38 pF per side. The slices give about 0.86 pF per side (two on at 183 fF,
three off at 165 fF, gm_slice block deck); the rest is the termination's switched-off PMOS
switches, seen through their half-branches, the C3 bank's off units and wire.

Headroom stack of slice 0, 1000 MHz band, at rest, from the operating point of the whole
circuit (cm bench, `signoff sim ... cm --corner CORNER --samples 0 --at vicm=V`), against the
saturation voltages of the gm_slice block deck at the same corner (in brackets), mV:

| corner | input CM (V) | ladder CM | PMOS load VSD | input pair VDS | tail VDS |
|---|---|---|---|---|---|
| tt | 0.80 | 792 | 410 (217) | 533 (164) | 256 (143) |
| slow_cold | 0.77 | 878 | 262 (190) | 701 (135) | 177 (122) |
| slow_cold | 0.80 | 877 | 263 (190) | 676 (137) | 201 (122) |
| slow_cold | 0.83 | 877 | 263 (190) | 652 (137) | 225 (122) |
| fast_hot | 0.77 | 694 | 566 (249) | 408 (192) | 286 (166) |
| fast_hot | 0.80 | 694 | 566 (249) | 385 (192) | 309 (166) |
| fast_hot | 0.83 | 693 | 567 (250) | 361 (194) | 333 (166) |

The loads bind at slow_cold: 72 mV above saturation at rest, less than the 0.11 V node-A swing
at full scale, so at the peaks they leave saturation. The input pair binds at fast_hot with
0.83 V: 167 mV above saturation at rest. What those corners gave (first full sign-off run):
peaking of the 1000 MHz band 0.68 dB at slow_cold and 0.94 dB at fast_hot; IM3 -50.7 dBc at
slow_cold and -43.1 dBc at fast_hot, -50.0 dBc at slow_cold with 0.77 V and -42.1 dBc at
fast_hot with 0.83 V (project row im3_1000_input_cm). IM3 is worst at fast_hot, where the input
pair's VDS is smallest; it meets -40 dBc with 2.1 dB to spare and misses the -45 dBc stretch.
The crossing "ff at 1.14 V, 85 C" has not been run on the whole circuit yet.


# Part two: the drawn core and the corners closed

Design changes, each with its reason beside the device in `spice/`:
- gm_core: the five slices and the termination as one drawn cell (`layout/gm_core.py`, from
  the generated `spice/gm_core.sp`); the slice as two halves (A B C D E E D C B A on one axis,
  dummies at both ends), each half with its own degeneration; slices at 0.73 of the first cut.
- No C3 bank; capacitor-unit switches sized at their own band edge.
- Bias: the tails copy the reference through a replica tail whose drain a servo holds at the
  tails' drain level (`bias_core`); a self-cascode reference chain; a follower current boost
  that only acts at the fast, hot end (`follower_boost` in `spice/cmfb.sp`); inner wire loads
  in bias, cmfb and the follower; the CM loop OTA's output ratio 3/8 (was 1/2).
- Five corners in the configuration (the passive crossings fast_rbcs_cwcs and slow_rwcs_cbcs),
  mismatch and offset rows, the bias servo's stability and start-up rows.

## Node A

Node A (ap/an) carries the termination and, in the 850 and 1000 MHz bands, a capacitance of its
own far above the ideal C3 (0.29 pF differential, 0.58 pF per side, in the 1000 MHz band). The
plan's budget is 1.2 pF per side at every corner with the drawn wire, the aim 1.0 pF in the
1000 MHz band at tt.

How it is measured. Capacitance per side is 2 Im(Y_diff)/omega at 600 MHz with the inputs quiet
at 0.8 V through the 50 ohm source (a known capacitor reads back exactly): gm_core alone in
its block bench (`signoff sim signoff/gm_core.toml rt --corner C`, figures `ca_B_ff`, extracted
unless marked schematic), and the whole circuit with the gm_core parts probed apart (a scratch
copy of the nodes bench's deck with 0 V probes between node A and the slices, the termination
and the wire; hand run, not committed). The nodes bench's own figure (`ca_B_ff` of
`benches/nodes.sp`, the effective loading the value table fits) is larger: it takes the
slices' drive as N Gm v_in with the block deck's Gm, so it also holds what the slices do in
the circuit beyond a capacitance; it is listed last for comparison with the first cut's
1.37-1.58 pF per side, which was that figure.

Node A by contributor, fF per side, tt, mid code (schematic contributors from the probed
whole-circuit run; drawn metal = extracted gm_core less schematic gm_core):

| contributor | 600 MHz | 700 MHz | 850 MHz | 1000 MHz |
|---|---|---|---|---|
| slices on (gm_slice block deck: 132 fF each) | 661 (5) | 529 (4) | 397 (3) | 264 (2) |
| slices off (120 fF each) | 0 | 120 | 240 | 360 |
| slices in the circuit beyond the block deck (Cgd feedback through the 50 ohm source) | 254 | 201 | 149 | 99 |
| termination: on branches' rppd, off switches seen through their halves | 63 | 149 | 208 | 200 |
| drawn core's own metal (extracted less schematic gm_core) | 161 | 197 | 221 | 222 |
| wire from gm_core to the coil pad (estimate, `cparasitic`) | 20 | 20 | 20 | 20 |
| C3 bank off units | - | - | - | - |
| **total** | **1159** | **1216** | **1235** | **1164** |
| nodes-bench effective figure, per side | 896 | 1054 | 1190 | 1372 |

Over the corners, gm_core alone extracted (row `node_a_1000`, limit 1180 fF = the budget less
the 20 fF outside the core), plus the 20 fF outside:

| corner | 600 | 700 | 850 | 1000 |
|---|---|---|---|---|
| tt | 1159 | 1216 | 1235 | 1164 |
| slow_cold | 1150 | 1216 | 1241 | 1174 |
| fast_hot | 1181 | 1228 | 1238 | 1161 |

(the passive crossings read as their MOS corners: gm_core holds no cmim, and the extracted wire
does not follow the cap corner.)

So the 1000 MHz band meets the 1.2 pF budget at every corner with 26-39 fF to spare and
misses the 1.0 pF aim; the 700 and 850 MHz bands stand 16-41 fF (1.3-3.4%) over it, loaded
by the termination's switched-off 600 and 700 MHz branches (their switches are 139 and 59 um
wide by the R_on <= 10% rule).

Attempts, in order (each run named):
1. Slices to 0.8 of the first cut's widths and current, each drawn as two halves (lever a):
   Gm 2.935 mS, drain 151 / 137 fF on / off against 183 / 165 (gm_slice block deck, tt). In
   the probed run (1000 MHz band, tt, schematic) node A then held 1162 fF per side: slices
   840 in the circuit, termination 167, C3 bank off units 95, wire 60 (20 plus a 40 fF
   allowance for the core not yet drawn).
2. Capacitor-unit switches sized for Q >= 50 at the edge of the highest band each unit is on in
   (not at 1 GHz for all): the C3 bank's off units fell from 112 to 90-95 fF per side.
3. The drawn core: extracted, gm_core put 180-220 fF per side of its own metal on node A,
   not 40: about 130 fF of it is Metal1 inside the multi-finger devices (load drain strips
   beside their vdd source strips and over the n-well, input drains beside their sources),
   the rest the node-A tracks. Node A rose to about 1.30 pF per side in the 1000 MHz band.
4. Slices to 0.73 of the first cut (Gm 2.67 mS at 1.10 mA per side with the new bias, tt), and no C3 bank: its off
   units loaded node A by 95 fF per side in three bands to give the 600 MHz band an explicit
   C3 it can do without (fit: largest deviation from Butterworth 0.3 dB to 1.5 f3, signoff
   sim response, tt). Result: the table above.
Not taken: unequal slices (lever b; off slices load almost as much as on ones); NMOS or
series termination switches (a series switch needs 1200 um for the same R_on share); a
lower gain (the worst DC gain is about -4.4 dB against -6, at fast_rbcs_cwcs).

Why the shape stays off in the upper bands: the slices' total width is set by the 600 MHz
band's Gm (all five on), and in the 1000 MHz band two are on while all five load node A; the
ideal C3 there (0.58 pF per side) is below what the off slices and the termination alone put
on the node. Only a lower gain or a slice whose off state leaves node A would move it.

## Response against Butterworth

`make response` (signoff sim response, tt, extracted gm_core, mid code; `doc/response.png`,
second panel): each band against the ideal fifth-order Butterworth magnitude of its own -3 dB
frequency, from 0.05 to 1.5 f3 (`model.ladder.butterworth_deviation`):

| band | f3 (MHz) | DC gain (dB) | peaking (dB) | largest deviation (dB, at f/f3) | at 1.5 f3: measured / ideal (dB) |
|---|---|---|---|---|---|
| 600 | 594.2 | -2.81 | 0.00 | -0.31 at 0.68 | -17.53 / -17.68 |
| 700 | 689.1 | -1.81 | 0.00 | +0.66 at 1.50 | -17.03 / -17.68 |
| 850 | 828.6 | -1.46 | 0.00 | +2.05 at 1.43 | -15.72 / -17.68 |
| 1000 | 986.8 | -3.69 | 0.36 | +3.56 at 1.38 | -14.55 / -17.68 |

(`make response` on the tree of the commit that adds the bias servo and KLU, fa89cb2.) The 600
and 700 MHz bands are Butterworth within 0.7 dB; the 850 and 1000 MHz bands keep their -3 dB
point and peaking but lose 2 and 3 dB of selectivity near the band edge (the first cut: 14.1
dB against 17.7 at 1.5 f3 in the 1000 MHz band, review finding 7; now 14.6). The cause and
what would move it are in the node-A section: it stays open.

## Headroom and IM3

The ladder common mode V_L = vocm + VGS(follower). The follower boost (`follower_boost`,
open loop: a device with vocm on its gate conducts above a 10 uA knee only where the NMOS
threshold is low, and that excess is copied 3.4x into the followers' sinks) raises the
followers' current at the fast, hot end and leaves the 0.8 mA floor elsewhere, so V_L no
longer falls as far where the input pair binds (out_follower block deck, `make crossings`):

| crossing | follower current per side (mA) | VGS (V) | V_L (V) | pole into 0.5 pF (GHz) | HD3 (dBc) |
|---|---|---|---|---|---|
| tt | 0.76 | 0.430 | 0.780 | 4.0 | -62.2 |
| slow_cold | 0.73 | 0.520 | 0.870 | 4.2 | -61.9 |
| fast_hot | 1.95 | 0.381 | 0.731 | 7.3 | -61.3 |
| ff, 1.14 V, 85 C | 1.79 | 0.382 | 0.732 | 6.8 | -62.1 |

(without the boost, VGS at fast_hot is 0.33 V and V_L 0.68 V.) The pole stays at 4.0 GHz or
more at slow_cold (finding 12's floor is 3.5 GHz): the boost is one-sided.

Headroom stack of one slice at rest against its saturation voltages (gm_slice block deck,
`doc/crossings.md`), mV:

| crossing | input CM (V) | load VSD (VDsat) | input VDS (VDsat) | tail VDS (VDsat) |
|---|---|---|---|---|
| slow_cold | 0.77 | 266 (205) | 723 (145) | 151 (128) |
| slow_cold | 0.83 | 266 (210) | 675 (148) | 199 (128) |
| fast_hot | 0.77 | 579 (234) | 391 (185) | 290 (162) |
| fast_hot | 0.83 | 579 (238) | 344 (188) | 337 (162) |

(The deck holds the drains at its own V_L from a copy of the follower without the boost:
0.874 V at slow_cold, 0.681 V at fast_hot; in the circuit fast_hot's V_L is 0.73 V, 50 mV
more for the input pair.) The thinnest are the tails at slow_cold with 0.77 V (23 mV above
VDsat) and the loads at slow_cold (61 mV).

IM3 (im3 bench, 1 GHz band, whole circuit with gm_core extracted; the run of commit 6f7aa42):
tt -49.2 dBc, slow_cold -53.4, slow_rwcs_cbcs -53.0, fast_rbcs_cwcs -45.0, fast_hot -44.85 /
-45.03 / -44.40 dBc at 0.80 / 0.77 / 0.83 V input CM. The stretch stands in `signoff/pending`.
The aim of -43 dBc (3 dB margin) is met at every corner; the -45 dBc stretch is missed at the
fast corners by up to 0.6 dB. Attempts: (1) the boost: -42.68 -> -44.36 dBc at fast_hot with
0.83 V (schematic core); (2) a boost twice as strong: +0.08 dB, and the followers' sinks enter
triode at the low peaks; (3) the tails corrected to the reference take the fast_hot tail
current from 1.27 to 1.08 mA per side, which costs about 0.4 dB there.

## Tail current

Tail current per side of one slice, mA (gm_slice block deck; bias and tails of this cut):

| crossing | 0.77 V | 0.80 V | 0.83 V |
|---|---|---|---|
| tt | 1.064 | 1.096 | 1.127 |
| slow_cold | 1.113 | 1.153 | 1.190 |
| fast_hot | 1.027 | 1.054 | 1.080 |
| ss, 1.26 V | 1.018 | 1.054 | 1.088 |
| ff, 1.14 V | 1.099 | 1.127 | 1.155 |

Spread -7.1% / +8.6% about tt at 0.80 V over all 21 points (the first cut's mirror:
-19.6% / +23% on these slices). The rest is the input common mode (the tails' VDS follows it,
+-3% over 0.77..0.83 V) and the supply (the servo's reference level vcn is 2/3 of vdd, -0.7%
per +10 mV): the bias block does not see the input common mode. A bias that takes vcn from
the inputs through two 40 kohm rppd held the tails within +-0.5% in a scratch run (earlier
slices, schematic core); it changes the bias block's ports and is not in this cut.
The servo (`bias_core`, block deck `benches/blocks/bias.sp`, rows `bias_servo_pm` and
`bias_servo_startup`): phase margin 78..103 deg with 2..5 slices on, loop gain 43..49 dB,
crossover 14..31 MHz; after a 1 us ramp of supply and reference, vbt is within 0.1 mV of its
operating point 1 us later, at every corner and crossing.

## Crossings

`make crossings` (tools/crossings.py) ran every block deck once at the crossings of the
specification's ranges; the tables are `doc/crossings.md` (schematic, generated, named run).
What the crossings showed, and what was done:
- Nothing stopped working; no deck failed at any crossing.
- gm_slice: the tail headroom at slow_cold with 0.77 V input CM is the least (23 mV above
  VDsat at rest); Gm is least at ff with res/cap wcs (2.39 mS, -11% from tt: hot and high
  rppd) and noise highest there (6.25 nV/rtHz for the slice alone). Both are covered by the
  five-corner rows (the passive corners run the whole circuit).
- cmfb_loop: phase margin 65.6..83.2 deg over 2..5 slices; the first run of this cut gave
  59 deg at fast_hot with two slices, mended by the OTA's 3/8 output ratio.
- out_follower, bias: above. units: the deck takes the ladder common mode from the supply
  alone, so at ss 1.26 V and ff 1.14 V it tests the switches at the other corner's level (a
  15.8% switch share at ss 1.26 V is that, not the circuit: at the real level of that
  crossing, 0.87 V, the PMOS switches conduct better than at slow_cold's). Kept as a known
  limit of the deck.
- decoder_dc: all 32 codes right at every crossing, settled within 6.1 ns.
The passive crossings became corners of the configuration (fast_rbcs_cwcs, slow_rwcs_cbcs),
so every row holds there too; ff at 1.14 V, 85 C was run on the blocks only (the whole
circuit's rows run at the five corners).

## Mismatch

16 fixed-seed samples (the README's run, gm_core extracted): the output common mode in every
band at all five corners (locked rows at tt, project rows `ocm_*_corners` at the other four),
337.1..356.9 mV against 310..390; the differential output offset at every corner (`offset_*`,
+-12 mV: 3% of the 0.4 Vppd full scale, about 0.5 dB of the ADC's range), -5.0..+5.2 mV; the
CM loop's phase margin at tt (`cm_pm_*_mismatch`), 67.5..77.1 deg. The offset limit was not
tried against a planted gross mismatch; it rests on the sigma (about 2 to 3 mV per corner).

## Layout (gm_core)

`layout/gm_core.py` draws 133 devices in 257 x 80 um (20,650 um^2) from the kit's PCells:
the ten half-slices in a common-centroid row with a dummy half at each end, each half a column
(R_deg across the differential axis, tail, input device, PMOS load in the n-well), the p side
above the axis and the n side its mirror, the five slices' switches at the left end, the
termination bank at the right. `signoff run signoff/gm_core.toml`: DRC clean, LVS match,
extraction (capacitance); rows `gmrt_*` (the core's DC gain, +-12% about tt schematic) and
`node_a_1000`. Failures met while drawing it:
1. Vias snapped edge by edge came out 0.185 / 0.195 um wide: snapped at their centre.
2. Via2/Via3 end-cap errors at lane ends, Metal1 spacing at gate-bar vias, Metal2 minimum
   area on one-strip bars: full pads, vias on the gate bar as drawn, a 0.5 um minimum bar.
3. A PCell-bent rppd extracts as its drawn centre line (L = 104.4 for a 4 x 24 um body) and
   fails LVS: long bodies are straight segments of at most the row's height in series (LVS
   merges series resistors). The rppd PCell also crashes for b >= 2 with ps between 0.36 and
   0.67 um.
4. Segment lengths l/n off the 5 nm grid failed DRC (offgrid rppd and EXTBlock) once the row
   got shorter: the segments are now on the 10 nm grid with the last taking the remainder.
5. With the slices resized, the always-on slices' xm11 gates lost their vdd connection (the
   vdd track came to lie below the switch column's top device): the enable lane now reaches
   the higher of the two.
6. 7 um tail fingers copied the 10 um-finger bias diode 13% low; the tails keep 9 um fingers
   (and the bias's replica the same).
7. The first planted layout fault (a termination body drawn 1.5x long) is caught by LVS too:
   signoff's LVS compares rppd lengths. The fault now planted is one LVS passes: the dummy
   half-slices' devices tied to node A, dropped by LVS as shorted dummies, +580..650 fF per
   side on node A, caught by `node_a_1000`.
Not checked: current density, antennas (`signoff` does not run them), the trb/sg gate labels
are on Metal1 only.

## Other failures and fixes of part two

1. Two `signoff sim` runs of the same bench at once emptied each other's run folder (every
   run empties it first): parallel runs now use separate copies of the tree.
2. The nodes bench's node-A figure took the slices' drive with the block deck's Gm; after each
   change of the slices or the bias, Gm in `benches/nodes.sp` and `model/design.py` is taken
   again from the gm_slice block deck (2.672 mS now), or the loading fit absorbs the error.
3. The bias block (first cut): the 4u/1u reference diode sat in weak inversion and its 2x copy
   gave 26.7 uA, not 20; unequal finger widths cost another 5%; a plain L = 4 um mirror moved
   2.3% per 0.2 V of drain. A strong-inversion self-cascode chain with equal fingers holds
   +-1.3% over the corners.
4. A wide-swing cascode diode for the tails cannot reach fast_hot, where the tails' VDS
   (0.31..0.33 V) is about their VGS: a servo OTA holds the replica's drain instead.
5. The servo's reference level from a current into rppd followed the resistor corner (+19%
   tail current with ss MOS and bcs rppd): a vdd divider took its place.
6. The replica input device at low VDS (L = 0.13 um, DIBL) read 26 mV low, and an NMOS diode
   for the replica's sink lost 12..16% at VDS 0.2 V: a wider PMOS diode load and a tail copy
   on vbt mended them.
7. The CM loop margin fell to 59 deg (two slices, fast_hot) with the first cut's OTA output
   ratio: 3/8 restores 65.6 deg or more.
8. The compensation slips first tried for the planted fault (one cmim of four, or all four
   at 1/100) left 49..65 deg: the load gates' Miller capacitance on pgate holds the loop near
   50 deg by itself. The fault planted wires the four cmim to the replica's output instead,
   which drops the 1000 MHz band's margin to 12..23 deg at the five corners.

## Not run, or left open

- The shape of the 850 and 1000 MHz bands (above) and node A in the 700 and 850 MHz bands
  (1.3-3.4% over 1.2 pF per side).
- The tail current's remaining input-CM and supply dependence (+-8%); the IM3 stretch at the
  fast corners.
- Mismatch of the bias servo's OTA and of the follower boost is inside the cm and offset
  rows' samples, not run on its own.

# Part three: the model against the transistors, the decoder's bench and flow

## The model bench

`benches/model_bench.py` runs three block decks at the corner, through the sign-off's header and
netlist (gm_core extracted): the output follower with its sink and load (gain, input admittance,
input-referred noise, its DC transfer), every unit of both banks on and off with the core's wire
loads and the two coils (at the ladder common mode the follower deck finds), and the drawn core
with its bias and common-mode loop at all 32 codes (Norton Gm, node A's admittance, the input
admittance, node A's noise current at the mid code, two DC sweeps). Each block is reduced to a
few element values (`model/blocks.py`); `model/circuit.py` solves the three-node ladder with
them. Against the whole circuit at the mid code (the run, commit 6f7aa42), the -3 dB bandwidth
agrees within 0.14% in every band at every corner, and the peaking within 0.025 dB (1000 MHz
band: model 0.913 dB, circuit 0.909 at fast_hot; 0.337 against 0.359 at tt).

Failures on the way:

1. The core's Gm fitted as a pole (a0 / (1 + s/wp)) failed outright: its phase leads at 5 slices
   (the degeneration's zero) and lags at 2 with a rising magnitude (the off slices' feed-forward
   through their gate-drain capacitance). A zero, a pole and an excess delay describe both
   within 0.4% rms (ZeroPole).
2. Admittances fitted as g + s c left 8-26% rms: the core's input and node A have a real part
   rising as w^2 (gate and plate series resistance, and the Miller capacitance reaching the gate
   through node A's own pole); the follower's input has a negative real part (its load
   bootstraps the gate-source capacitance). The form g + s c / (1 + s c r_s) with r_s of either
   sign, plus a direct part for the inputs, brought node A and the inputs to 1-3%.
3. A per-element residual gate could not be set: the off units of 8 fF (a distributed RC through
   their 5 um pull-downs) keep 6-26% rms whatever the form, and matter nothing at nodes of 1 pF.
   The bench instead builds the model twice, once on the fitted forms and once on the sampled
   block figures themselves, and fails when the two bandwidths differ by more than 1% (0.28% at
   worst in the run, fast_hot, after 6 below).
4. `.noise` leaves two plots, and the spectrum is not the current one after it: `setplot previous`
   before reading it (a first run failed on a missing vector).
5. IM3 from the core's open DC transfer was 11 dB pessimistic at the slow corners (-42.6 dBc
   against -53.4 at slow_cold): node A swings at DC by Gm R_T times the input, far more than at
   760-800 MHz in the ladder, and the loads near triode dominate a3. A second sweep with node A
   held by 20 ohm gives the slices' input nonlinearity alone (a3/a1 -0.37 against -0.97 open at
   slow_cold); the output part (g_o3) follows from the open sweep and is driven by node A's
   own swing in the ladder. The model's IM3 is then within 0.6 dB of the transistors at tt and
   the fast corners and 5-6 dB pessimistic at the slow ones (the products are added in
   magnitude; in the circuit they partly cancel there).

6. With a direct capacitance beside the series-RC one, the inputs' fit ran off at two corners to
   values of opposite sign that cancel (the follower's input as +9.9 pF and -9.8 pF at
   slow_cold): the response was right, the element values nonsense. The direct part is now
   held between 0 and twice the linear fit's capacitance (107 fF and 0 at every corner), and
   the fitted forms then stay within 0.28% of the sampled figures in bandwidth.

7. The noise-curve deck for the datasheet's plot first read a plot by a fixed name (`ac3`);
   ngspice's plot numbering skips names, so the run failed and one band read another's
   gain. The deck now takes each plot's name from `$curplot` after the analysis and goes
   back with `setplot previous`.

The model's noise at 100 MHz in the 1000 MHz band is 4.84 / 4.46 / 5.09 / 5.09 / 4.46 nV/rtHz
at the five corners against the noise bench's 4.85 / 4.47 / 5.10 / 5.10 / 4.47 (the run): the
core's measured density, 4kT Re(Y) of every passive node, the coils' 4kT r and the follower's
input-referred density account for all of it.

The planted fault (`tests/faults/model_banks_swapped.patch`): the C1 and C2 banks exchanged in
`spice/puffin_core.sp`. The block benches see the banks on their own and do not move; the whole
circuit at tt falls to 381 / 489 / 662 / 828 MHz against the model's 594 / 690 / 830 / 988
(signoff sim on a patched copy of the tree committed as eee31b4): err +56 / +41 / +25 / +19%,
caught by model_700; the run catches it at every corner.

## The decoder's bench, reset test and flow

- The bench synthesises `rtl/decoder.sv` itself into its run folder, so that a patch to the RTL
  is seen, and checks the gate-level netlist against `benches/logic/decoder_ref.sv` (the band
  and trim rules written as a table per band, not from the RTL's expressions) at every code and
  after every single-pin change: 0 failures in the run. The trim-bit-order fault gives 1760
  (signoff sim on a patched copy), and the run catches it.
- The reset test: 0 unknown outputs. A test case with one enable held in a latch
  (`tests/cases/decoder_latched_enable.sv`) passes the bench and gives 96 unknown outputs: the
  reset test sees what the functional bench cannot.
- The flow: ORFS on `flow/config.mk`, 150 um die, slow and fast Liberty, virtual clock 10 ns
  with 2 ns input and output delays, 5% derate, 50 ps setup and hold margins. The run (commit
  6f7aa42): 0 DRC violations; setup slack 3.83 ns (slow) and 5.08 ns (fast); hold slack
  0.56 ns (slow) and 0.24 ns (fast), each with one corner's Liberty loaded; about a minute on
  three cores.
- Left as it is: the flow routes its own synthesis of the RTL, not the netlist that the
  whole-circuit benches simulate (`build/decoder`, from `rtl/synth.tcl`); the routed netlist was
  checked once by hand with the bench (0 failures, 0 unknown outputs), not in CI.


# Part four: node A at the root, the ladder fitted as built, CI in 30 minutes

Architecture section 12, design review findings 20 to 24. "The run" here is `.ci/run` on a clean
clone of commit daf45a0 (empty HOME, 8 cores): `signoff run` of both configurations, gm_core
extracted in every whole-circuit bench and the other blocks schematic. A first clean-clone run on
b0267bb (the same circuits and benches; the commit after it lists the shape rows in
`signoff/pending` and changes a plot script's file reader) gave every figure the same to the
last digit and failed only on those rows, not yet listed. Part four's earlier sections (node A, the fit) name their
own runs, made while the parts were built; the last section gives the merged design's figures
from the run.

## CI within 30 minutes (design review finding 23)

The clean-clone CI run of 6f7aa42 took 58 minutes and 343 CPU-minutes on 8 cores: it is bound
by total CPU. What set the time, measured on hand runs of the whole-circuit deck (1000 MHz
band, tt, extracted core): every `alterparam` + `reset` re-parsed the netlist (about 4 s); every
operating point failed direct Newton (the matrix is singular at the PSP103 internal noise nodes
of the off transistors, in the decoder's cells and the off switches) and ran dynamic gmin
stepping, about 1700 Newton iterations (9.5 s on the default solver, 6.6 s on KLU); an AC sweep
of 370 points added 4.1 s on the default solver and 0.9 s on KLU. So KLU alone barely moved a
bench whose time is operating points (the response bench took 48.7 s with KLU against 39.9 s
without, in one comparison with the parse).

What was changed, each figure checked against the bench as it was:
- One deck per supply and temperature: band, trim code and input common mode change by `alter`
  of the static pin and source values, so the netlist is parsed once a deck (trim, model,
  response, nodes, cm, cmloop).
- `.options gminfactor=100`: gmin stepped down by 100 a step, not 10: 380-600 Newton iterations
  (about 2.2 s) instead of 1700, to the same solution within 2e-4 dB.
- KLU wherever no `.noise` runs; the model bench's node-A noise at the mid code is a deck of its
  own on the default solver.
- The trim bench's sweeps are linear, 5 MHz apart up to 1.6 times nominal, so that 50 MHz and
  the nominal frequency are simulated points (the production reading) and the -3 dB
  interpolation error is below 0.002% (the old 100 points a decade read up to 0.03% low).
- The model bench in the sign-off takes the core at the mid code alone, which is all its rows
  compare (`--codes mid`); the model for all 32 codes is the `model_codes` bench of
  `benches/records.toml` (`make records`). Its planted fault reruns the short form at five
  corners.
- The datasheet's noise-density curve (`noise_curve`, no row) left the sign-off for
  `benches/records.toml` (`make plot-noise`).
- power: steps of at most 1 ns (the figures are settled DC averages: the same to seven digits as
  with 200 ps at tt, 60 s against 116 s); main: read after 10 ns, not 20 (the same 42.01 dB at
  tt, 118 s against 168 s); im3: steps of at most 10 ps (the same -49.17 dBc at tt and -44.85
  dBc at fast_hot as with 5 ps, in half the time).

Equivalence at tt (signoff sim of the trim and model benches, old tree 19833c0 against the new
benches on the same circuit): the same codes 4 / 4 / 3 / 4; trimmed bandwidths +0.003..+0.032%
(the old sweep's interpolation error), gain and peaking within 0.001 dB; the model bench's
figures identical, err_B_pct within 0.03 points.

Time per run, CPU seconds of `signoff sim` on this machine (old: tree 19833c0; new: the benches
as changed, same circuit), and CPU-minutes over the runs a whole sign-off makes:

| bench | runs in a sign-off | old s/run | new s/run | old CPU-min | new CPU-min |
|---|---|---|---|---|---|
| trim | 5 | 1814 (tt) | 351 (tt), 395 (fast_hot) | 151 | 31 |
| model (and its fault) | 10 | 309 | 201 with all 32 codes; 80-91 with the mid code (the run) | 52 | 33, then about 14 |
| cm (16 samples at 5 corners) | 80 | 50 | 26 (tt), 16 a sample (fast_hot) | 67 | 35 |
| cmloop (5 nominal, 16 samples at tt, its fault at 5) | 26 | 141 | 38 | 61 | 16 |
| response | 5 | 55 | 24 | 4.6 | 2.0 |
| nodes | 5 | 48 | 23 | 4.0 | 1.9 |
| im3 (3 input common modes) | 15 | 192..220 | 101 | 52 | 25 |
| im3_600 / im3_700 / im3_850 and the 1.14 V rows (part five: each corner once, at its binding input CM) | 19 | (new) | 72..101 | (new) | 27 |
| noise (3 input common modes) | 15 | 29 | 29 | 7.2 | 7.2 |
| noise_curve | 5 | 81 | (out of the sign-off) | 6.8 | 0 |
| main / power / startup / bias_loop | 5 each | 169 / 117 / 42 / 12 | 118 / 60 / 42 / 12 | 28 | 19 |
| logic (and its fault) / flow | 2 / 1 | 3 / 74 | same | 1.3 | 1.3 |
| gm_core rt (and the layout fault) | 10 | 50 | same | 8.2 | 8.2 |

Failures on the way:
1. Source stepping alone (gmin stepping off) failed at -20 C (700 MHz band at 0.83 V; 850 MHz
   band, code 3, at 0.83 V), and ngspice then fell back to a transient operating point that ran
   for minutes. A gmin factor of 1000 failed as well (gmin, true gmin and source stepping all
   failed). Kept: dynamic gmin stepping with a factor of 100.
2. A 1e12 ohm shunt at every node (`rshunt`) let direct Newton converge in 4 of 6 operating
   points, but gmin stepping then failed every time it was needed. Rejected. A `.nodeset` on
   the thirteen main nodes made direct Newton converge on the default solver with the plain
   slices (0.23 s an operating point), but not on KLU (singular at the noise nodes), and not at
   all once slices 2..4 were cascoded (their off cascodes leave a floating node): the cm bench
   took 33 s against 21 s. Rejected. `noopiter` (straight to gmin stepping) saved 20% on the
   core deck of the model bench, nothing on the cm bench (27.5 s against 24.2 s).
3. The noise-curve deck with `alter` and the gmin factor was slower (98 s against 81 s): on the
   default solver its op is not what costs. Left as it was, then taken out of the sign-off.
4. main with 10 ps steps read 0.34 dB optimistic (the step damps the 2.5 GHz tone): kept 5 ps.
5. im3 read from 15 ns instead of 20 ns moved by +0.11 dB: kept 20 ns.
6. The cm bench's bands by a DC sweep of the band pin from the last solution: only 13% faster,
   since the decoder's switching point forces a full operating point mid-sweep. Not taken.
7. `make response` in CI stopped on the first run once the shape rows were on the response bench:
   `signoff sim` exits 1 when a row on the bench misses (the pending shape_1000). The target now
   stops only on another exit code or on missing response files; the row's verdict is the
   sign-off's.

## The ladder fitted as built (design review finding 20)

`fit_band` minimised the RMS dB error from 0.05 to 2.5 f0 and the termination was built 10%
above the fit, so the fit gave up the band edge (the table's own ideal ladder +3.84 dB at 1.35 f3
in the 1000 MHz band). Now (`model/design.py`, `fit_built`; `model/ladder.py`, `fit_minimax`):
the largest deviation from Butterworth over 0.05-1.5 f3 is minimised (minimax, multi-start) on
the network as built (`row_network`: each node's measured loading, node A's conductance with the
slices' output conductance, the input and output poles per band from the nodes bench), with f3
held at nominal and no termination margin. In its place a peaking bound after the production
trim, emulated on the model at the five corners (the code nearest -3 dB at f_nom against 50 MHz,
with the kit's rppd sheet 234 / 260 / 286 ohm/sq and tc, cmim 0.9 / 1.0 / 1.1, and the slices'
and follower's corner figures from `doc/crossings.md`): at most 0.65 dB at fast_hot and
fast_rbcs_cwcs (the locked 1 dB less 0.35 dB for what the model does not hold), the end codes at
least 0.3 dB from -3 dB at every corner, and the DC gain at least -4.0 dB at mid code, tt.
`python3 -m model.banks` refuses to write banks that miss these bounds. `python3 -m model.design`
prints the fit's and the built network's shape per band.

The value table computes and the generator writes: `model/design.py` no longer imports
`model.banks`; `python3 -m model.banks` (`make banks`) writes the three netlists.

Failures on the way (the fit):
1. With no margin, the free fit gave the 850 MHz band more termination than the 1000 MHz band,
   and gm_core's pins (sg0, no sgb0 or trb3..5) could build that step only as a 'down' unit:
   the generator stopped. First fix: the 850 MHz band's bank held 50 uS below the 1000 MHz
   band's, which cost that band's shape (model 0.26 -> 0.71 dB; circuit 1.02 dB at tt). With the
   cascoded slices the held fit missed its own rule outright (850 MHz band 0.62 dB against the
   1000 MHz band's 0.31). Fix: gm_core takes sgb0 and trb3..5, and the termination is a
   thermometer of 'up' units (each trimmed, on with its segment): the 850 MHz band's model shape
   is 0.11 dB.
2. Node A over budget: the low bands' termination, off in the upper bands, loads node A by about
   60 fF per side per mS through its switches' junctions (gm_core rt bench, extracted); the first
   free refit put the core's node A at 1208 fF (tt). Fix: the lower bands' banks at most
   `term_off_max` above the 1000 MHz band's (all up units are off there): 3.0 mS above the
   850 MHz band's first, then, with up units, 4.5 mS above the 1000 MHz band's, which read
   1043..1080 fF over the corners (core alone, against the row's 1080), and finally 3.5 mS, at
   0.1 dB of the 600 MHz band's shape (model 0.12 -> 0.23 dB).
3. The 1000 MHz band's R_T was ill-determined: its shape is nearly flat in R_T (0.81..0.93 dB
   over 170..235 ohm on the plain slices), and the fitted R_T wandered 5% between loading
   iterations, which moved the other bands' units. Fix: its R_T is set by its DC gain, -3.7 dB
   at mid code, tt (model).
4. Two joint rules were tried and dropped: the 1000 MHz band pinned to the gain floor (model
   gain -4.03 dB, below its own floor) and a 0.5 dB shape bound on the 850 MHz band found by
   bisection (peaking 0.67 dB after trim, above its bound).
5. The input and output poles in the plan (3.9 and 6.0 GHz) were stale: the nodes bench on the
   extracted core reads 5.4-5.9 GHz (per band) and 4.9 GHz.
6. The model and the circuit still disagree on the 1000 MHz band's shape: the model puts the
   built network 0.37 dB from Butterworth, the circuit reads 0.74 dB at tt, with a deeper
   in-band dip at 0.36 f3 (-0.46 against -0.28 dB) and a higher bump at 1.25 f3 (+0.75 against
   +0.40): the loading is taken at 600 MHz as a capacitance and a conductance, and the slices'
   Gm as flat, while both move over the band. The mid-code f3 is 1.3-3.0% below the model's.
7. The operating point on the extracted core warns of a singular matrix at the joints between
   the long rppd segments of the small trim units; gmin stepping converges and the runs
   complete.

The merged design: the value table on the cascoded slices (two slice kinds: 2 x 2.672 mS plus
(3 - band) x 2.525 mS, in `model/design.py` and the nodes bench's drive), the loading taken
again with the nodes bench at tt and the banks regenerated until it settled (three runs: the
last moved it by at most 1 fF and 4 uS).


## Node A at the root (design review finding 21)

Target: node A at most 1.10 pF per side effective in the 1000 MHz band at every corner (the
nodes bench's figure, which the value fit takes as node A's loading); 0.84 pF per side is what
a later 1200 MHz band would need (not built). Baseline: the tree of commit 19833c0.

How each figure was made. "Effective" is `ca_B_ff` of `benches/nodes.sp` times two (the bench
prints the differential figure; a capacitance to ground per side reads twice that), from
`signoff sim signoff/puffin_ladder.toml nodes --corner C` with gm_core extracted. "Core" is
`ca_B_ff` of gm_core's rt bench (`signoff run signoff/gm_core.toml`, extracted), node A's own
capacitance per side with the inputs quiet through 50 ohm. Slice figures are the gm_slice block
deck run as `tools/crossings.py` runs it. Decompositions (Y21 of the core at 600 MHz, probes at
the core's node-A pins, ideal test capacitors) were hand runs of scratch copies of those decks
and are marked "scratch"; they are not committed.

### Where the 207 fF came from

The nodes bench takes node A's admittance as Y_eff = (N Gm0 v_in - i_L2) / v_A with Gm0 the
gm_slice block deck's DC Gm. With the core's own admittance Y22 and its transadmittance Y21,
Y_eff = Y22 + (N Gm0 - Y21(jw)) v_in/v_A: any part of the slices' output current that is not
N Gm0 v_in is read through v_in/v_A, and in the 1000 MHz band at 600 MHz |v_in/v_A| is 2.5
(v_A/v_in = 0.39 + 0.10j, scratch, tt). Two consequences:
- The input pair's gate-drain overlap (18.5 fF per 42 um half device, the PSP operating point's
  cgdol; 185 fF per side over five slices, on or off) carries the input into node A against the
  slices' own current: seen at 2.5 times its size, it is most of the 207 fF. An ideal
  neutralising capacitor inp-ap / inn-an (scratch, schematic core, tt) took the effective figure
  down by 83 fF per 60 fF, but raised the core's own figure by 28 fF per 60 fF.
- The bench's Gm0 is one constant (2.672 mS, tt): a slice of another Gm is read as capacitance.
  With v_in/v_A = 2.45 - 0.79j, a Gm 0.147 mS lower than the constant reads as +124 fF per side
  in the 1000 MHz band (calc). The bench's figures are exact only for slices of that Gm.

### Levers, measured (fF per side)

Effective, nodes bench, extracted core; 600 / 700 / 850 / 1000 MHz bands:

| attempt | tt | slow_cold | fast_hot | fast_rbcs_cwcs | slow_rwcs_cbcs |
|---|---|---|---|---|---|
| baseline (19833c0) | 883 / 1044 / 1178 / 1355 | 911 / 1031 / 1186 / 1343 | 911 / 1070 / 1207 / 1423 | 907 / 1085 / 1203 / 1384 | 879 / 1038 / 1195 / 1364 |
| d1: all five slices cascoded (5b1ec5d)* | 888 / 987 / 975 / 984 | 885 / 1000 / 999 / 988 | 1047 / 1087 / 1059 / 1079 | 993 / 1136 / 1068 / 1024 | 905 / 966 / 995 / 1023 |
| d2: slices 2..4 cascoded (d692660) | 888 / 972 / 984 / 931 | 897 / 972 / 1005 / 962 | 993 / 1030 / 1015 / 947 | 959 / 1060 / 1021 / 942 | 896 / 961 / 1005 / 944 |
| d2 with each slice's own Gm as drive (scratch)** | 970 / 999 / 1015 / 931 | 999 / 994 / 1032 / 962 | 1058 / 1062 / 1047 / 947 | - | - |

\* read with the bench's 2.672 mS for slices of 2.525 mS: about 124 fF per side optimistic in the
1000 MHz band (calc above; 959 against 835 in a scratch schematic run with 2.525). ** The bench's
constant is right for the 1000 MHz band of d2 (slices 0 and 1 are unchanged); in the other bands
one to three gm_slice_sw of 2.525 mS are on, read here with their own Gm.

Core alone (gm_core rt bench, extracted, 600 / 700 / 850 / 1000):

| attempt | tt | slow_cold | fast_hot |
|---|---|---|---|
| baseline | 1145 / 1201 / 1219 / 1147 | 1165 / 1223 / 1241 / 1168 | 1140 / 1192 / 1208 / 1135 |
| d1 | 699 / 797 / 858 / 832 | 694 / 801 / 869 / 846 | 877 / 924 / 942 / 878 |
| d2 (final) | 878 / 956 / 998 / 951 | 883 / 969 / 1017 / 973 | 983 / 1016 / 1018 / 938 |

(The passive crossings read as their MOS corners here: the core holds no cmim.)

Per lever:
- (a) Drains and node-A tracks away from source strips. Extracted wiring on ap (`signoff extract`):
  165 fF at the baseline, of which 72 to vdd (the loads' drain strips beside their vdd strips,
  inside the PMOS PCell), 51 to the input devices' sources (their drain strips beside the
  source strips) and 26 to vss. Attempt a1 came with d1: node A meets a cascode's single middle
  drain strip instead of the input device's three, 165 -> 133 fF (all cascoded), 151 fF as built
  (d2: slices 0 and 1 keep their input drains on node A). The load's 72 fF is Metal1 lateral
  coupling inside the PCell (proportional to the device width whatever the finger count; the
  PCell has no option for its strips): not reducible without a hand-drawn device. Frozen.
- (b) The termination's low-band branches. Measured: the s2 and s3 segments with their trim
  sub-units put 179 fF per side on node A in the 1000 and 850 MHz bands (scratch, schematic core
  without those branches, tt: 670 -> 491 fF). No arrangement moves it (calc): a switch sized by
  the R_on <= 10% rule has C_off proportional to its branch's conductance, so w R_half C_off is
  about 0.1 at 600 MHz for every branch, wherever it sits; a tap partway along the base body
  scales the branch's conductance and its capacitance alike; a switch at each end doubles the
  width at node A. The rule's basis, 8000 ohm um, is 45% above the switch measured in place
  (4980 ohm um at fast_hot with the source at 0.731 V, 5530 at tt with 0.780 V, scratch), but
  R_on climbs steeply as the ladder CM falls (6730 at tt with 0.74 V): sizing on the measured
  value would spend the rule's margin, so it was not taken. No attempt built; frozen.
- (c) Off slice biased for least capacitance. Attempt c1: each half's sources pulled to vdd by a
  1 um PMOS when off (scratch): off drain capacitance 120.04 -> 120.04 fF per side (block deck,
  tt). The off input device already sits in subthreshold (source at 0.62 V with tails off): only
  junction and overlap remain. Frozen.
- (d) Off slice that leaves node A. A switched cascode (NMOS, gate = the slice's enable) between
  the input drains and node A, the loads staying on node A (they carry the DC current, and the
  common-mode loop drives them). The load behind the cascode was not tried: the cascode would
  then carry no DC current, and an NMOS pass device with its gate at vdd does not conduct at
  slow_cold (VGS 1.14 - 0.87 V); a series switch also shows the on slices' drain capacitance
  through its R_on and costs more on the on slices than it saves on the off ones (calc).
  Attempt d1, all five slices (schematic width sweep first: 14 / 21 / 42 um per half side gave
  835 / 904 / 1068 fF effective, 1000 MHz band, tt, bench constant): failed on IM3, below.
  Attempt d2 (built): slices 2..4 only (gm_slice_sw); slices 0 and 1, always on, stay as they
  were. In the 1000 MHz band the on slices are then unchanged and the three off ones leave node A
  (off drain capacitance 86 against 120 fF per side, on 104 against 132; block deck, tt).
- (e) Excess phase. Y21 of the core at 600 MHz against DC (scratch, tt, extracted): baseline
  -0.68 deg in the 1000 MHz band (the overlap feed-forward), d1 -2.1 deg (the cascodes' source
  node, 14 um: tau about 10 ps, plus the on slices' overlap, which the cascode passes on), d2
  +0.44 deg (schematic). The part of the effective figure that the core's own capacitance does
  not explain (effective - core - 20 fF wire, 1000 MHz band, tt): baseline +188, d2 -40 fF.
  Attempts: e1 ideal neutralising capacitors inp-ap (above; not built: the core's own figure
  rises and the row could not be held); e2 MOS neutralisation at the cascodes' source nodes on
  the d1 core, 14 / 21 um per half side: -33 / -49 fF effective (scratch, tt), for about 125 /
  190 fF per side more input capacitance; not built once d2 removed the cascode from the
  1000 MHz band's on slices. e3, on d2, drawn and run, then taken out: a 7 x 7 um cmim (74.6
  fF, the always-on slices' 4 x 18.5 fF of overlap) from each input to its own side of node A,
  over the middle of the row (DRC clean, LVS match). Effective, 1000 MHz band: 837 / 880 / 846 /
  842 fF per side at tt / slow_cold / fast_hot / fast_rbcs_cwcs (600..850: 871 / 964 / 969 at
  tt); but the core's own figure rose to 992 / 1015 / 976 fF (tt / slow_cold / fast_hot), 5 fF
  under the row's 1020, and the input pole fell from 5.42 to 5.20 GHz (850 MHz band, tt). Kept
  out: the row would have to be set above the value it was tightened to, and its margin gone.
  Frozen at d2.

Result: 1000 MHz band 931 / 962 / 947 / 942 / 944 fF per side at tt / slow_cold / fast_hot /
fast_rbcs_cwcs / slow_rwcs_cbcs: 1.10 pF per side is met at every corner, with 138 fF to spare
at the worst (slow_cold). 0.84 pF per side is not reached (short by 91..122 fF): of what is
left, the off termination branches' 179 fF is the largest and lever (b) shows no way to move it
under the R_on rule; a 1200 MHz band's own off segment would add about 80. With e3's
neutralisation it would be reached at tt only (837 fF) and missed by 2..40 fF at the other
corners.

### The cascoded slice (gm_slice_sw)

Block deck (schematic), gm_slice / gm_slice_sw: Gm 2.672 / 2.525 mS, r_out 2.63 / 4.37 kohm,
drain capacitance on 132.5 / 104.3 and off 120.0 / 86.0 fF per side, input noise 5.38 /
5.59 nV/rtHz (tt). Headroom of gm_slice_sw at rest, mV (VDsat in brackets); gm_slice is as in
part two:

| crossing | input CM (V) | load VSD | cascode VDS | input VDS | tail VDS | Gm (mS) |
|---|---|---|---|---|---|---|
| tt | 0.80 | 418 (218) | 291 (231) | 266 (173) | 225 (144) | 2.525 |
| slow_cold | 0.77 | 266 (205) | 487 (207) | 256 (155) | 131 (128) | 2.631 |
| slow_cold | 0.83 | 266 (210) | 494 (212) | 203 (161) | 176 (128) | 2.550 |
| fast_hot | 0.77 | 579 (234) | 112 (triode) | 286 (188) | 282 (162) | 2.489 |
| fast_hot | 0.83 | 579 (238) | 117 (triode) | 237 (192) | 328 (162) | 2.483 |

The cascode takes its VDS from the input pair: at fast_hot with 0.83 V the pair keeps 45 mV
above VDsat (gm_slice: 156), and at slow_cold with 0.77 V the tail keeps 3 mV (gm_slice: 23),
because the pair's VGS rises as its VDS falls. The loads do not move (node A's CM is the
ladder's). These apply only where gm_slice_sw is on: the 600, 700 and 850 MHz bands.

### Checks on the core of d2 (before the refit)

- `signoff run signoff/gm_core.toml` (tree of 78304e1): DRC clean, LVS match, SIGNOFF PASS;
  gmrt 1.314..1.442 / 1.379..1.509 / 1.310..1.429 / 0.908..1.024 V/V over the five corners;
  node A (core) 938..973 fF against the row's new 1020; the planted fault reads 1445..1539 fF
  (+507..566) and is caught at every corner, 425 fF beyond the limit at least.
- IM3, 1000 MHz band, fast_hot with 0.83 V input CM (`signoff sim ... im3 --corner fast_hot
  --at vicm=0.83`, extracted): -45.46 dBc (-44.40 in the run of 6f7aa42, part two); d1 gave
  -40.46.
- Noise, 1000 MHz band, tt: 4.85 nV/rtHz (4.84..4.86 over 0.77..0.83 V); common-mode loop phase
  margin at tt: 77.2 / 75.3 / 72.6 / 68.5 deg (600..1000), against 76.4 / 74.8 / 72.3 / 68.2
  in the datasheet's run (signoff sim noise / cmloop --corner tt --samples 0, extracted); at
  fast_hot 74.2 / 71.8 / 68.4 / 63.0 deg (datasheet 73.6 / 71.4 / 68.2 / 62.5) and noise
  5.14 nV/rtHz (5.10), at slow_cold 83.0 / 82.2 / 81.1 / 79.4 deg (82.4 / 81.7 / 80.7 / 79.3).
- DC gain (the trim bench's rows were not run): the 1000 MHz band runs on the unchanged slices
  (gmrt 0.991 against 0.992, tt; 0.908 against 0.915 at fast_hot); the other bands' core
  transresistance rose 0.9..1.7% at tt (the cascoded slices' r_out).

### Failures on the way (node A)

1. All five slices cascoded (d1): IM3 -40.46 dBc at fast_hot with 0.83 V, 0.46 dB from the
   limit. Cause: in the 1000 MHz band the two on slices' cascodes run near triode at fast_hot
   (VDS about 0.11 V, gate at 1.26 V) and take that from the input pair (344 -> 237 mV against
   192 mV VDsat). Fix: cascode only the band-switched slices; the 1000 MHz band's on slices keep
   their headroom (-45.46 dBc).
2. d1's effective figures looked better than they were: the nodes bench drives node A with
   N x 2.672 mS, and the cascoded slice gives 2.525 mS, which the bench reads as about +124 fF
   per side of capacitance it did not show (calc, 1000 MHz band). Found by a scratch run with the
   right Gm (959 against 835 fF, schematic). Fix: d2, where the 1000 MHz band's slices are the
   bench's; the lower bands are given both ways in the table.
3. The layout script selected the slices by the subcircuit name gm_slice and stopped ("the row
   is drawn for five slices") once slices 2..4 became gm_slice_sw; a stale GDS was then extracted
   and failed the match (75 NMOS against 67). Fix: select both names; rebuild before extracting.
4. The block deck edited for d1 read the cascode node x1.dpa, which gm_slice no longer has in d2
   (commit d692660 left it so); fixed in the next commit, where the deck measures both kinds.

## The merged design, from the run

Node A effective (nodes bench at the five corners, `signoff sim signoff/puffin_ladder.toml nodes`
on the tree of daf45a0, extracted core; the bench has no row, so the sign-off does not run it; fF per side, 600 / 700 / 850 / 1000 MHz bands; the bench's
drive takes each slice kind's Gm at tt, so the lower bands at the other corners carry the
cascoded slices' Gm spread as capacitance):

| corner | 600 | 700 | 850 | 1000 |
|---|---|---|---|---|
| tt | 991 | 970 | 1012 | 995 |
| slow_cold | 1017 | 956 | 1026 | 1031 |
| fast_hot | 1081 | 1041 | 1046 | 1005 |
| fast_rbcs_cwcs | 1083 | 1062 | 1049 | 1002 |
| slow_rwcs_cbcs | 976 | 956 | 1034 | 1020 |

The 1000 MHz band meets 1.10 pF per side at every corner (995..1031 fF), 60..75 fF above d2's
figures: the termination's s1 step, now an up unit (on in the 850 MHz band and below), is off in
the 1000 MHz band and loads node A there. 0.84 pF per side is not reached. The drawn core alone
(row `node_a_1000`, the run): 1015 / 1036 / 1003 / 1003 / 1036 fF at tt / slow_cold / fast_hot /
fast_rbcs_cwcs / slow_rwcs_cbcs against 1080 (the budget less 20 fF of wire outside the core);
the planted layout fault reads 1511..1603 fF and is caught at every corner. gm_core: 266.4 x
102.0 um (the layout script's figure; 27,161 um^2 in the run), DRC clean, LVS match; its DC
gain Gm x R_T 1.291..1.416 / 1.172..1.286 / 1.185..1.301 / 0.982..1.100 V/V over the five
corners, in windows of +-12% about the tt schematic values.

Shape (response bench, mid code, the run): largest deviation from the ideal Butterworth of each
band's own -3 dB frequency over 0.05..1.5 f3 (dB), and the attenuation at 1.5 f3 (ideal 17.66 dB):

| corner | 600 | 700 | 850 | 1000 | at 1.5 f3, 600 / 700 / 850 / 1000 |
|---|---|---|---|---|---|
| tt | 0.43 | 0.33 | 0.39 | 0.74 | 17.35 / 17.58 / 17.50 / 17.65 |
| slow_cold | 0.66 | 0.53 | 0.52 | 0.73 | 17.36 / 17.56 / 17.48 / 17.51 |
| fast_hot | 0.23 | 0.45 | 0.30 | 0.54 | 17.50 / 17.81 / 17.87 / 18.19 |
| fast_rbcs_cwcs | 0.66 | 0.34 | 0.38 | 0.49 | 17.00 / 17.32 / 17.41 / 17.81 |
| slow_rwcs_cbcs | 0.34 | 0.47 | 0.31 | 0.82 | 17.96 / 18.13 / 17.98 / 17.87 |

Before (the response bench on 19833c0, tt): 0.31 / 0.63 / 2.06 / 3.57 dB, and 14.5 dB at 1.5 f3
in the 1000 MHz band. The 1000 MHz band's attenuation at 1.5 f3 is now the ideal's at every
corner; what is left of its shape is an in-band dip at 0.36 f3 and a bump at 1.25 f3.

The shape target at tt (0.5 dB) is met in the 600, 700 and 850 MHz bands and missed in the
1000 MHz band. Attempts on it, each a whole design change with its run:
1. The minimax fit as built on the plain slices (the value table of ba99a76, response bench,
   tt): 0.57 / 0.27 / 1.02 / 0.84 dB.
2. The switched slices cascoded and the termination a thermometer of up units, the loading taken
   again (the run): 0.43 / 0.33 / 0.39 / 0.74 dB.
3. The loading taken at each band's own nominal frequency instead of 600 MHz (a scratch copy of
   the nodes bench, two loading iterations, response bench, tt): 0.30 / 0.32 / 0.35 / 0.91 dB:
   worse in the 1000 MHz band; not kept.
The model's own figure for the built 1000 MHz band is 0.37 dB; the gap is the model's (fit
failure 6 above). The shape rows (`shape_B`, at most 0.5 dB at every corner) are in the
configuration; `signoff/pending` lists the 1000 MHz band's (best 0.74 dB at tt) and the corner
misses of the other three: the mid code, untrimmed, at the slow corners and at fast_rbcs_cwcs,
where cmim and rppd move and the off-core coils do not. No attempt has been aimed at those yet.

The rest, from the run (every row met at every corner but the shape rows above):
- After trim: bandwidth 589..612 / 686..714 / 837..867 / 1007..1024 MHz (within the 5% stretch
  at every corner); DC gain -4.58 dB at worst (1000 MHz band, fast_hot); peaking 0.49 dB at
  worst (700 MHz band, fast_rbcs_cwcs; 1000 MHz band 0.34). Codes chosen 4/4/3/3 (tt), 2/2/2/1
  (slow_cold), 5/5/5/5 (fast_hot), 2/2/2/2 (fast_rbcs_cwcs), 5/5/5/4 (slow_rwcs_cbcs).
- Untrimmed mid-code bandwidth at tt: 590.2 / 687.6 / 830.6 / 970.8 MHz (-1.6 to -2.9%).
- Trim range: each end code at least 0.70 dB from -3 dB (code 0 of the 1000 MHz band at
  slow_cold); code 7 of that band 0.83 dB at fast_hot (0.21 dB before the refit: the new trim
  bench on the circuit of 19833c0).
- IM3 (1000 MHz band): -49.6 / -54.3 / -45.9 / -46.0 / -53.9 dBc at the five corners, -45.75 dBc at
  worst over 0.77..0.83 V input CM (fast_hot, 0.83 V): the -45 dBc stretch is met everywhere
  (-44.40 dBc in the run of 6f7aa42).
- Noise 4.45..5.11 nV/rtHz; common-mode loop 62.9 deg at worst (1000 MHz band, fast_hot);
  rejection 42.3 dB at worst; power 15.4 mW (600 MHz band, tt); the model within 0.25% of the
  circuit's mid-code bandwidth (1000 MHz band, fast_hot and fast_rbcs_cwcs).
- The four planted faults are caught at every corner.
- `.ci/run`: 20 min 11 s wall, 7583 s user and 92 s system: 128 CPU-minutes on 8 cores (the
  run; on b0267bb 20 min 36 s and 130 CPU-minutes; before: 58 min and 343 CPU-minutes). Per
  bench, from the folders of the run on b0267bb (each run's first
  to last file; the parse before the first file is not in it): trim 31 CPU-minutes, im3 24, cm
  23, cmloop 11, main 8, model 7, noise 4, startup 2, response 1.4, power 1, flow 1; the faults
  stage 4 minutes wall.

## The trim range guarded (design review finding 22)

The trim bench prints each band's production reading (gain at f_nom against 50 MHz, 27 C, 1.2 V,
the corner's process and passives) at codes 0 and 7 as margins from -3 dB on the side the trim
needs (`trim_margin_lo_B_db`: code 0 above -3 dB; `trim_margin_hi_B_db`: code 7 below), and the
rows `trim_range_lo_B` and `trim_range_hi_B` hold at least 0.3 dB at every corner. On 19833c0's
circuit the 1000 MHz band's code 7 read -3.21 dB at fast_hot (0.21 dB, a miss); the refit puts
it at 0.83 dB (the run, above).

## The README's main job on a fresh clone (design review finding 24)

`make response` stopped on a new clone without the drawn core's GDS. The target now depends on
`layout`, and `.ci/run` runs it on its clean clone after `make test`. A row missed on the response
bench (the pending shape rows) makes `signoff sim` exit 1: the target takes that as the sign-off's
verdict and stops on any other exit or on missing response files (CI failure 7 above).

## Crossings (part four)

`make crossings` ran every block deck once more at the crossings, on the final circuits
(`doc/crossings.md`, schematic, generated; the bias servo's and the CM loop's decks now place the
cascoded slices as gm_core does). No deck failed at any crossing. What moved:
- gm_slice_sw: its cascode runs in triode at the hot, fast end (VDS 0.11 V against 0.28 V
  VDsat at fast_hot and ff_rc_wcs, 0.20 V at ff_1v14), where its on drain capacitance rises
  from 104 to 138 fF per side; its input pair keeps 0.20..0.33 V of VDS against 0.15..0.20 V
  VDsat, least at ff_1v14, where it sits at VDsat (0.195 V), and at slow_cold with 0.83 V
  (0.203 against 0.161 V); its Gm spans 2.26 (ff_rc_wcs) to 2.85 mS (ss_rc_bcs), as the plain slice's does
  (2.39..3.03 mS). These hold in the 600..850 MHz bands only.
- cmfb_loop: phase margin 64.0..83.6 deg over 2..5 slices at every crossing (69.0 deg at tt with
  two slices, 64.0 at fast_hot).
- bias: the servo's phase margin 78.3..103.1 deg, start-up error below 0.1 mV.

## Left open (part four)

- The shape rows above (`signoff/pending`).
- IM3 in the 600, 700 and 850 MHz bands, where the cascoded slices run with less headroom
  (45 mV above VDsat for the input pair at fast_hot with 0.83 V, none at the crossing ff,
  1.14 V, 85 C; block deck), has no row and was not run on the transistors; the model's records
  give -46.3 / -46.7 / -47.3 dBc at tt (model). A row there, or a cascode bias that follows the
  ladder's common mode instead of vdd, is the next step.
- The nodes bench drives node A with each slice kind's Gm at tt: at the other corners the lower
  bands' figures carry the cascoded slices' Gm spread as capacitance (the 1000 MHz band's slices
  are the plain ones the constant is right for at tt).
- The value table's corner figures for the cascoded slice take its r_out to move as the plain
  slice's does (the block deck was run at tt only for it).
- The 0.84 pF per side that a 1200 MHz band needs is not reached; that band is not built.

# Part five: every band as linear as the 1 GHz band

Architecture section 13. Runs here are `signoff sim signoff/puffin_ladder.toml BENCH --corner C
--at ...` on the tree of b810318 (the benches and rows of this part), gm_core extracted (its
drawn cell, capacitance extracted) and every other block schematic, mid trim code.

## IM3 in every band (design review findings 26, 31, 34)

**Benches.** `benches/im3_600.sp`, `im3_700.sp` and `im3_850.sp` are the im3 bench with the band
pin at 0 / 1 / 2 and the tones at 0.76 and 0.80 of nominal: 456 / 480, 532 / 560 and 646 / 680
MHz, 0.1 V differential peak each (0.4 Vppd combined), same fixture, pins, KLU and one thread.
`model.spectrum im3` reads one period of the 0.04 f spacing, 41.67 / 35.71 / 29.41 ns, after
the 1 GHz bench's 20 ns; its base period of the two tones and the two products is that window
(on it every tone falls on a bin), and the tests now read a synthetic two-tone record with
known products at 646 / 680 MHz (both orders of the worse side, a 3 GHz tone that leaks unless
the window holds whole periods) and at 456 / 480 MHz, and refuse a record that stops short of
the 41.67 ns window. Steps of at most 16.7 / 14.3 / 11.8 ps: 125 a period of the upper tone, as
the im3 bench's 10 ps at 800 MHz; only outp and outn are saved.

**Step check** (tt, 0.80 V, the signoff sim's deck run again by hand with half the step):

| band | step (ps) | IM3 (dBc) | half step (ps) | IM3 (dBc) | tone 1 (mV) |
|---|---|---|---|---|---|
| 600 | 16.7 | -47.62 | 8.35 | -47.62 | 65.29 / 65.32 |
| 700 | 14.3 | -47.98 | 7.15 | -47.99 | 65.91 / 65.94 |
| 850 | 11.8 | -47.94 | 5.9 | -47.95 | 70.90 / 70.93 |

The same IM3 within 0.01 dB, the tones 0.04% apart: the steps stand.

**Rows** (`signoff/puffin_ladder.toml`, at most -45 dBc each, the 1 GHz band's stretch level),
each corner once at the end of the driver's 0.77..0.83 V input CM that binds there:
`im3_B_tt` at tt with 0.80 V; `im3_B_fast` at fast_hot and fast_rbcs_cwcs with 0.83 V, since the
input pair keeps vdd - vicm - (VGS_cas - VGS_in), least at the high input CM; `im3_B_slow` at
slow_cold and slow_rwcs_cbcs with 0.77 V, since the tail keeps vicm - VGS_in less the
degeneration drop, least at the low input CM (part four's gm_slice_sw table: 45 mV above VDsat
for the pair at fast_hot, 0.83 V; 3 mV for the tail at slow_cold, 0.77 V); and `im3_B_1v14` in
all four bands (the 1000 MHz band's on the im3 bench) at fast_hot with vdd 1.14 V and 0.83 V,
the crossing ff, 1.14 V, 85 C that no corner makes. 19 runs in a sign-off.

IM3, dBc (signoff sim of b810318, extracted gm_core, mid code; each column the row's condition):

| band | tt 0.80 V | slow_cold 0.77 V | fast_hot 0.83 V | fast_rbcs_cwcs 0.83 V | slow_rwcs_cbcs 0.77 V | fast_hot, 1.14 V, 0.83 V |
|---|---|---|---|---|---|---|
| 600 | -47.62 | -48.13 | -42.66 | -42.51 | -48.26 | -39.16 |
| 700 | -47.98 | -49.26 | -42.99 | -42.93 | -49.14 | -40.10 |
| 850 | -47.94 | -50.07 | -43.36 | -43.36 | -49.77 | -41.60 |
| 1000 | (im3_1000 rows, the run of daf45a0: -49.6 / -54.3 / -45.9 / -46.0 / -53.9; -45.75 at fast_hot 0.83 V) | | | | | -46.63 |

Met: every tt and slow row and `im3_1000_1v14`. Missed: `im3_B_fast` by 1.6..2.5 dB and
`im3_B_1v14` by 3.4..5.8 dB in the 600, 700 and 850 MHz bands, listed in `signoff/pending`.
The same runs also gave, at tt: 0.83 V -45.74 / -46.39 / -46.97, 0.77 V -48.84 / -48.97 /
-48.46, 1.14 V with 0.83 V -41.72 / -42.87 / -44.69; at fast_rbcs_cwcs with 1.14 V and 0.83 V
-39.01 / -40.00 / -41.56 dBc (600 / 700 / 850). The high input CM and the low supply bind in
every band, the slow end does not: the misses are the input pair's VDS under the cascode
(finding 32), worst in the 600 MHz band, where three of the five on slices are switched
(700: two of four; 850: one of three). The fix under way is
the switched slices' headroom (section 13's levers, this part); these rows judge it.

**CPU.** CPU seconds per run (`/usr/bin/time` of each `signoff sim`, divided by its runs; the
gm_core extraction, about 4 s an invocation, included): 600 MHz band 81..90, 700 72..98,
850 74..101 (the slow corners the longest), im3 at 1.14 V 84. Over the 19 runs of a
sign-off: 512 + 504 + 512 + 84 s, about 27 CPU-minutes (calc from these runs).

Failures on the way:
1. `signoff sim ... --corner tt` ran every `at` of every row on the bench at tt (four runs
   an invocation), and `--at vicm=0.83` at fast_hot also ran the 1.14 V row's combination
   (two runs): what `--at` sets replaces only that parameter. The extra runs' figures are the
   ones above; the CPU per run is the invocation's time over its runs.
2. The step check's first hand runs stopped on "unknown model type psp103va": the run folder's
   deck needs the kit's `.spiceinit` (the OSDI models) beside it and PDK=ihp-sg13g2. Fixed by
   copying it into the scratch folder.

## The switched slices' headroom (design review finding 32)

Slices 2..4 (`gm_slice_sw`, on in the 600..850 MHz bands) put an NMOS cascode with its gate at
en (vdd when on) between the input pair and node A. At the fast end node A's common mode (0.68 V
at fast_hot, 0.69 V at ff, 1.14 V, 85 C) lies below vdd less the cascode's threshold, so the
cascode runs in triode whatever its current: its drop is its current times its on-resistance,
and the input pair loses it (pair VDS 171 mV against 198 mV VDsat at ff, 1.14 V, 85 C, 0.83 V).
The levers were measured in one table, at the four conditions where the stack binds: the stack
from the block deck `benches/blocks/gm_slice.sp` (schematic, a copy per attempt run with
`tools/crossings.py`'s runner at tt with 0.80 V, slow_cold with 0.77 V, fast_hot with 0.83 V and
ff, 1.14 V, 85 C with 0.83 V); the off slice's capacitance on node A from the same deck (three
switched slices are off in the 1000 MHz band, so the change per side there is three times the
slice's); IM3 in the 600 / 700 / 850 MHz bands from scratch copies of `benches/im3.sp` (tones
at 0.76 and 0.80 of nominal, 456/480, 532/560, 646/680 MHz, 0.4 Vppd combined, mid code, read
over one period of the 0.04 f spacing after 20 ns, steps of 1/(125 x upper tone)) through
`signoff sim --schematic` at fast_hot with 0.83 V and at fast_hot with vdd 1.14 V and 0.83 V
(= ff, 1.14 V, 85 C). Stack cells are VDS / VDsat in mV (the load's VSD); IM3 in brackets is
the extracted core (the as-built row from design review finding 26; the built row from
`signoff sim` with the core drawn, after the refit below).

| lever (attempt) | corner, input CM (V) | load VSD/VDsat | cascode VDS/VDsat | pair VDS/VDsat | tail VDS/VDsat | Gm (mS) | off, node A (fF/side/slice) | node A, 1000 band (fF/side, change) | noise 100 MHz (nV/rtHz) / Gm phase 1 GHz (deg) | IM3 600/700/850 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| as built: 14 um cascode, full loads | tt 0.80 | 418/219 | 291/231 | 266/173 | 225/144 | 2.525 | 86.0 | +0 | 5.59 / -4.0 |  |
|  | slow_cold 0.77 | 266/205 | 487/207 | 256/155 | 131/128 | 2.631 | 89.1 | +0 | 5.17 / -3.4 |  |
|  | fast_hot 0.83 | 579/238 | 117/281 | 237/192 | 328/162 | 2.483 | 83.0 | +0 | 5.94 / -4.1 | -42.7 / -43.0 / -43.5 [-44.1 / -44.2 / -44.2] |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 201/261 | 171/198 | 315/163 | 2.353 | 85.3 | +0 | 6.36 / -4.9 | -39.2 / -40.1 / -41.7 [-39.2 / n/r / -41.6] |
| bleed 2/9 (14 um), loads 49 um | tt 0.80 | 418/219 | 264/214 | 291/172 | 227/144 | 2.502 | 71.6 | -43 | 5.59 / -5.1 |  |
|  | slow_cold 0.77 | 266/205 | 457/188 | 285/155 | 132/128 | 2.604 | 74.0 | -45 | 5.21 / -4.6 |  |
|  | fast_hot 0.83 | 579/238 | 95/268 | 256/191 | 329/162 | 2.479 | 69.3 | -41 | 5.90 / -4.8 | -43.2 / -43.5 / -43.7 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 174/245 | 195/196 | 318/163 | 2.393 | 71.0 | -43 | 6.18 / -5.7 | -40.0 / -40.8 / -42.2 |
| bleed 3/9 (21 um), loads 42 um | tt 0.80 | 418/219 | 249/205 | 305/172 | 228/144 | 2.483 | 62.3 | -71 | 5.60 / -5.9 |  |
|  | slow_cold 0.77 | 266/205 | 440/177 | 301/154 | 133/128 | 2.581 | 64.2 | -75 | 5.23 / -5.5 |  |
|  | fast_hot 0.83 | 579/238 | 84/260 | 266/191 | 330/162 | 2.474 | 60.5 | -67 | 5.88 / -5.2 | -43.4 / -43.6 / -43.8 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 159/236 | 208/196 | 319/163 | 2.400 | 62.0 | -70 | 6.11 / -6.3 | -40.4 / -41.2 / -42.4 |
| bleed 4/9 (28 um), loads 35 um | tt 0.80 | 418/219 | 231/195 | 321/171 | 229/144 | 2.456 | 57.1 | -87 | 5.60 / -6.8 |  |
|  | slow_cold 0.77 | 266/205 | 420/165 | 320/153 | 134/128 | 2.547 | 58.9 | -91 | 5.25 / -6.6 |  |
|  | fast_hot 0.83 | 579/238 | 72/253 | 277/190 | 331/162 | 2.466 | 55.5 | -83 | 5.86 / -5.6 | -43.2 / -43.5 / -43.6 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 142/226 | 223/195 | 321/163 | 2.396 | 56.7 | -86 | 6.05 / -7.0 | -40.5 / -41.2 / -42.4 |
| cascode 21 um | tt 0.80 | 418/219 | 253/207 | 301/172 | 228/144 | 2.558 | 95.4 | +28 | 5.54 / -3.8 |  |
|  | slow_cold 0.77 | 266/205 | 450/184 | 292/154 | 133/128 | 2.659 | 98.4 | +28 | 5.14 / -3.2 |  |
|  | fast_hot 0.83 | 579/238 | 85/261 | 265/191 | 330/162 | 2.536 | 92.4 | +28 | 5.85 / -3.7 | -44.4 / -44.4 / -44.4 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 161/237 | 206/196 | 319/163 | 2.489 | 94.7 | +28 | 6.07 / -4.4 | -41.8 / -42.4 / -43.3 |
| cascode 28 um | tt 0.80 | 418/219 | 229/193 | 324/171 | 229/144 | 2.574 | 100.8 | +44 | 5.51 / -3.8 |  |
|  | slow_cold 0.77 | 266/205 | 426/169 | 314/154 | 134/128 | 2.672 | 103.7 | +44 | 5.12 / -3.3 |  |
|  | fast_hot 0.83 | 579/238 | 67/250 | 282/190 | 332/162 | 2.562 | 98.0 | +45 | 5.81 / -3.5 | -45.0 / -45.0 / -44.7 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 137/223 | 228/195 | 321/163 | 2.542 | 100.3 | +45 | 5.96 / -4.3 | -43.4 / -43.8 / -44.2 |
| bleed 4/9 + cascode 28 um | tt 0.80 | 418/219 | 183/169 | 367/170 | 232/144 | 2.509 | 71.9 | -42 | 5.54 / -6.4 |  |
|  | slow_cold 0.77 | 266/205 | 375/140 | 363/152 | 136/128 | 2.594 | 73.5 | -47 | 5.21 / -6.2 |  |
|  | fast_hot 0.83 | 579/238 | 40/234 | 307/189 | 334/162 | 2.545 | 70.4 | -38 | 5.77 / -4.4 | -44.9 / -44.8 / -44.5 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 95/200 | 267/193 | 325/163 | 2.511 | 71.7 | -41 | 5.89 / -6.2 | -43.4 / -43.7 / -44.0 |
| bleed 4/9 + cascode 35 um (built) | tt 0.80 | 418/219 | 170/162 | 379/169 | 233/144 | 2.522 | 81.2 | -14 | 5.53 / -6.3 |  |
|  | slow_cold 0.77 | 266/205 | 362/133 | 375/152 | 137/128 | 2.606 | 82.8 | -19 | 5.20 / -6.1 |  |
|  | fast_hot 0.83 | 579/238 | 33/230 | 313/189 | 334/162 | 2.563 | 79.8 | -10 | 5.75 / -4.0 | -45.2 / -45.1 / -44.7 [-45.2 / -45.1 / -44.6] |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 82/194 | 278/193 | 326/163 | 2.536 | 81.1 | -13 | 5.86 / -6.0 | -43.8 / -44.0 / -44.2 [-43.8 / -44.0 / -44.1] |
| bleed 4/9 + cascode 42 um | tt 0.80 | 418/219 | 160/158 | 389/169 | 234/144 | 2.531 | 86.6 | +2 | 5.52 / -6.4 |  |
|  | slow_cold 0.77 | 266/205 | 353/128 | 384/152 | 137/128 | 2.614 | 88.1 | -3 | 5.19 / -6.2 |  |
|  | fast_hot 0.83 | 579/238 | 28/227 | 318/189 | 335/162 | 2.576 | 85.4 | +7 | 5.74 / -3.9 | -45.4 / -45.2 / -44.8 |
|  | ff 1.14 V 85 C 0.83 | 453/244 | 73/190 | 287/192 | 327/163 | 2.555 | 86.7 | +4 | 5.83 / -6.0 | -44.0 / -44.2 / -44.3 |
| tail 144 um, replica 48 um | tt 0.80 | 418/209 | 276/221 | 269/167 | 237/135 | 2.406 | 86.0 | +0 | 5.57 / -3.7 |  |
|  | slow_cold 0.77 | 266/193 | 470/197 | 261/149 | 143/118 | 2.448 | 89.1 | +0 | 5.24 / -3.1 |  |
|  | fast_hot 0.83 | 579/229 | 106/274 | 237/187 | 338/154 | 2.387 | 83.0 | +0 | 5.91 / -3.8 | n/r / n/r / n/r |
|  | ff 1.14 V 85 C 0.83 | 453/235 | 188/253 | 174/193 | 325/155 | 2.290 | 85.3 | +0 | 6.26 / -4.6 | n/r / n/r / n/r |

What the table says:
- The bleed alone (PMOS from vdd into the cascode's source, gate on the slice's lg, loads
  narrowed by the same fraction) lowers the cascode's current but barely its drop: in triode
  the drop is I x R_on and R_on rises as the cascode's VGS falls (VDS 201 -> 142 mV at ff,
  1.14 V, 85 C for 4/9). It buys 0.1..1.3 dB of IM3 and frees node A: the narrowed loads take
  29 fF per slice off node A in the 1000 MHz band (block deck).
- A wider cascode alone cuts R_on directly: 28 um gives 1.2..4.2 dB, and costs 44 fF per side
  on node A in the 1000 MHz band (block deck), two thirds of the 69 fF left at slow_cold.
- Both together: the bleed's freed capacitance pays for the wider cascode. With 4/9 bleed and
  35 um the cascode drops 33 mV at fast_hot and 82 mV at ff, 1.14 V, 85 C; the pair keeps
  124 / 85 mV above VDsat there (45 / -27 as built), and node A loses 14 fF per side in the
  1000 MHz band (block deck); 42 um gains another 0.1..0.2 dB for 16 fF more. Built: 4/9 and 35 um.
- The tail at the slow end (slow_cold, 0.77 V: 3 mV above VDsat as built, 9 mV with the built
  lever, as the pair's VGS falls slightly) is not moved by any cascode lever. The one tail
  attempt failed (below); IM3 there has margin (600 MHz band -46.6 dBc at slow_cold, extracted,
  finding 26).
- Noise: the bleed's drain noise replaces the part of the load's that it takes over (block
  deck, 100 MHz: 5.59 -> 5.53 nV/rtHz at tt). A scratch copy of `benches/noise.sp` in the 600
  MHz band (`.param band=0`, tt, extracted core) reads 3.44 nV/rtHz before and 3.40 after; the
  1000 MHz band's noise bench, where the switched slices are off, 4.82 nV/rtHz (tt).
- Excess phase: the cascode's lower current and the bleed's drain on node X move the pole at the
  cascode's source down; the switched slice's Gm lags 6.3 deg at 1 GHz against 4.0 (block deck,
  tt). The nodes bench reads it as node A capacitance: 563 / 530 / 529 fF (differential, tt,
  extracted) in the 600 / 700 / 850 MHz bands against 496 / 485 / 506 on the as-built core; the
  1000 MHz band is unchanged (497 against 497). The loading table was refitted on it (below).
- On-state drain capacitance: with the cascode in deep triode at the fast end node A sees node X
  through its channel: 225 fF per side per switched slice at fast_hot against 138 as built (block
  deck; tt 108 against 104). It loads node A only in the bands where the slice is on (nodes
  bench at fast_hot, 600 MHz band: 675 fF differential).
- Common-mode loop: the bleeds' gates are on lg, so the pole at the cascodes' source enters the
  CM path: the block deck's margin with five slices on falls from 78.4 to 74.4 deg at tt (73.8
  at fast_hot); in the circuit 72.7 / 71.2 / 69.6 deg in the 600 / 700 / 850 MHz bands at tt
  against 76.4 / 74.8 / 72.3 in the datasheet's run (part four), the 1000 MHz band unchanged and
  still the least (62.9 deg at fast_hot).

### The built lever

`spice/gm_slice.sp` (`gm_slice_sw`): bleeds xm14a/b, xm15a/b (28 um, four 7 um fingers, L 0.2
um, gate lg) into dna..dpb; loads 35 um (five fingers); cascodes 35 um (five fingers). Block deck
(tt, schematic): Gm 2.522 mS (2.525 as built), r_out 6.9 kohm (4.4), off capacitance 81.2 fF per
side (86.0), cascode 0.28 mA and bleed 0.26 mA per half side. `model/design.py` takes the new Gm
and r_out; `python3 -m model.banks` regenerated gm_core (the banks did not move), and, after the
nodes bench on that core, the loading table (`python3 -m model.design --nodes LOG`, nodes bench at
tt, extracted) and with it the banks and the termination. `layout/gm_core.py` draws each bleed as
the four left fingers of its load's row (one PCell of nine fingers, the boundary strip on vdd),
its drains joined on Metal2 and taken to node X on Metal3 in the column's sn lane.

Checks (extracted core unless said):
- `signoff run signoff/gm_core.toml`: SIGNOFF PASS (DRC clean, LVS match, the planted layout
  fault caught). gmrt 1.292..1.497 / 1.156..1.335 / 1.178..1.337 / 0.982..1.100 V/V over the five
  corners, tt 1.456 / 1.293 / 1.304 / 1.072 against the windows' centres 1.416 / 1.285 / 1.296 /
  1.072: the 600 MHz band's tt figure moved +2.8% (the switched slices' higher r_out), inside its
  +-12% window; the windows were not moved. node_a_1000 1004..1032 fF per side (1003..1036 as
  built), core 273.6 x 102.0 um (266.4: the refitted termination's longer rppd).
- Whole circuit, `signoff sim signoff/puffin_ladder.toml BENCH` on the refitted core (tree of
  2f0f9d2; the core before the refit read the same to 0.1 except the shape, failure 4, and where
  both are given): node A effective in the 1000 MHz band 995 fF per side at tt, 1007 at fast_hot
  (nodes, ca_1000_ff x 2); noise 4.82 nV/rtHz at tt (4.81..4.83 over 0.77..0.83 V); CM loop
  phase margin 72.7 / 71.2 / 69.6 / 68.5 deg at tt and 71.9 / 69.7 / 66.9 / 62.9 at fast_hot
  (600..1000, `--samples 0`); IM3 in the 1000 MHz band -45.75 dBc at fast_hot with 0.83 V
  (-45.68 before the refit; -45.75 in the run of daf45a0); shape at tt 0.493 / 0.343 / 0.364 /
  0.735 dB and at fast_hot 0.243 / 0.497 / 0.346 / 0.541 dB (the run of daf45a0: 0.429 / 0.332 /
  0.386 / 0.744 and 0.231 / 0.446 / 0.300 / 0.541).
- IM3 in the lower bands, extracted, on the refitted core (scratch copies of `benches/im3.sp`
  as above, `signoff sim` with the core drawn): 600 / 700 / 850 MHz bands -45.21 / -45.09 /
  -44.58 dBc at fast_hot with 0.83 V (as built -44.1 / -44.2 / -44.2, finding 26) and
  -43.83 / -44.03 / -44.10 dBc at ff, 1.14 V, 85 C with 0.83 V (as built -39.2 / - / -41.6).
  The 600 and 700 MHz bands meet -45 dBc at fast_hot; the 850 MHz band and the crossing do not.
- Shape at the other corners (response bench, mid code): slow_cold 0.828 / 0.611 / 0.634 /
  0.714 dB (the run of daf45a0: 0.655 / 0.526 / 0.523 / 0.727), fast_rbcs_cwcs 0.637 / 0.275 /
  0.379 / 0.482, slow_rwcs_cbcs 0.298 / 0.346 / 0.263 / 0.795. The rows missed are the ones
  missed before, on `signoff/pending` with these figures; slow_cold moved 0.09..0.17 dB the
  wrong way in the 600..850 MHz bands, where the switched slice's excess phase grows most
  (6.1 deg at 1 GHz against 3.4 as built, block deck) and the loading table, taken at tt,
  does not follow it.

### Failures on the way (headroom)

1. The bleed alone (three attempts, 2/9, 3/9, 4/9) gave at most 1.3 dB at ff, 1.14 V, 85 C.
   Cause: the cascode is in triode there for any current (node A below vdd less its threshold),
   and its on-resistance rises as less current lowers its VGS. Fix: spend the capacitance the
   narrowed loads free on a wider cascode (built: 4/9 and 35 um).
2. The tail lever (tails 144 um, the bias block's replica 48 um, so the same 1/3 ratio at
   3.75 uA/um): tail VDsat fell 10 mV at slow_cold, but the tails' current fell 14% (0.92
   against 1.07 mA, tt) and Gm with it. Cause, likely and not checked further: the servo's slice
   side in small (xmi/xms in `spice/bias.sp`) was not scaled with it (xms stays 18 um, 1/8 of
   the new tail instead of 1/6), so the level the replica is held at moved. Not pursued: the
   slow end's IM3 has margin.
3. The first drawn bleed failed LVS (node A with the cascodes' sources on it). Cause: the
   layout picked the bleed's drain strips as those left of strip 2 nb instead of nb, so its
   Metal2 bar also took two of the load's drains. Fix: the boundary strip is nb (an even, vdd
   strip, so nb must be even; asserted).
4. The excess phase moved the lower bands' shape: shape_600 at tt 0.429 -> 0.493 dB and
   shape_700 at fast_hot 0.446 -> 0.461 on the core before the refit. Fix attempted: the loading
   table refitted on the new core; shape_850 came back (0.438 -> 0.364 dB at tt), the 600 MHz
   band did not (0.493 dB; the model reads 0.25 dB there, design review finding 28), and
   shape_700 at fast_hot rose to 0.497 dB.
5. The refit's termination asked for a 0.98 um branch switch (s3's smallest trim unit), and the
   layout stops below a 1 um finger. Fix: the generator's floor is 1 um
   (`model/banks.py` pmos_switch; test in tests/test_model.py).

### Left open (headroom)

- IM3 at ff, 1.14 V, 85 C with 0.83 V (-43.8..-44.1 dBc) and in the 850 MHz band at fast_hot
  (-44.6 dBc) against -45 dBc. With the gate at vdd the cascode stays in triode there for any
  size, since node A's common mode (0.69 V) lies below vdd less its threshold, so the pair still
  sees node A's swing; and in the 850 MHz band two of the three slices on are the plain ones,
  whose own figure at the larger node-A swing of that band is the floor (the 1000 MHz band
  reads -45.7 dBc with them alone, at a lower Gm x R_T). The next lever is on node A's side:
  its common mode through the output follower's VGS (architecture section 13); a cascode gate
  bias below vdd only deepens the triode. Not tried here.
- The slow_cold shape (above): the loading table per corner, or the core's Y21 over frequency in
  the model (design review findings 28 and 35), so that the fit sees the excess phase where it
  is largest.
- The gmrt windows of `signoff/gm_core.toml` are centred on tt figures taken before the bleeds
  (schematic, 1.416 / 1.285 / 1.296 / 1.072); the drawn core's 600 MHz band reads 1.456 at tt
  (+2.8%), still inside; the windows were left as they are.
- The tail's 9 mV at slow_cold with 0.77 V: a tail lever needs the bias servo's small slice
  side scaled with the replica (failure 2).
- The datasheet was not regenerated on this core (`doc/crossings.md` was, `make crossings`).

Figures are from `signoff sim` at one corner at a time (gm_core extracted, every other block
schematic) on the trees named; "model" is the value table (`python3 -m model.design`) or the
model bench's block model, as said.

## The model's loading over frequency (design review findings 28, 35)

The value table took each node's loading at 600 MHz as one capacitance and one conductance (node
A's the nodes bench's effective figure), the slices' Gm flat, and the input and the follower as
single poles from their phase at 600 MHz. On the banks of 33c28b5 the circuit read 0.429 / 0.332
/ 0.386 / 0.744 dB (response bench, tt; the run of daf45a0 read the same) where the table's model
put the built network at 0.226 / 0.143 / 0.106 / 0.372 dB, and its mid-code f3 1.6-2.9% above the
circuit's (590.2 / 687.6 / 830.7 / 970.8 MHz).

Where the gap was (the model bench's block model on the same banks, the value table's figures
replaced one at a time by the block model's, 1000 MHz band, shape in dB): the table as it was
+0.37; the switches' series resistance at nodes B and C +0.55 (node B's conductance rises from
900 to 1163 uS between 100 MHz and 1.5 GHz: the bank capacitors reach the node through their
switches); node A, the core's Gm and its input together +0.46 (Gm rises 3% to 1.5 GHz, the
degeneration's zero, with 8 ps of excess delay); the follower's gain +0.42 (0.26 dB more droop at
1.5 GHz than its single pole); all of them +0.70 (circuit +0.74). Node A alone does not close it:
every node's loading moves over the band.

What changed:
- The model bench's core deck reads gm_core as a two-port driven through its 50 ohm source
  (`benches/model_bench.py`, `read_core_ac`): Y22 of node A with the inputs quiet, Y21 and the
  input admittance with node A held by 1 mohm through a 0 V ammeter, and v_g/v_A with the inputs
  quiet (the gates' feedback, for the check). The open-node Gm run went (it carried node A's own
  Miller swing into the input). The block model takes Gm = Y21 and H_in with node A held.
- The model bench prints each band's shape by the response bench's measure on its own
  whole-circuit sweep and on its model (`model_shape_B_db`, `circuit_shape_B_db`,
  `shape_err_B_db` = |model's| - |circuit's|, `shape_curve_B_db`), and the rows
  `model_shape_B` hold |shape_err| <= 0.15 dB at tt.
- The value table's network (`model/ladder.py`, `Network`) takes Y = G + sC/(1 + sCr) at every
  node, Gm(s) = gm (1 + s/wz)/(1 + s/wp) exp(-s tau), H_in = 1/(1 + 100 Y_in(s)) and the
  follower's zero-pole-delay form. `model/design.py` holds them as BLOCK_FORMS and
  FOLLOWER_FORM, fitted 50 MHz..1.5 f_nom by `python3 benches/model_bench.py --forms RUN_DIR`
  from a model-bench run at tt (node A less the termination built, read from spice/gm_core.sp);
  nodes B and C keep the nodes bench's C and their conductance at 600 MHz, with each node's series
  time constant. The nodes bench's effective figure is printed as a check:
  Y_eff = Y_A + (N Gm0 - Gm) H_in v_src/v_A + N Gm0 k12.

Model against circuit, shape in dB (600 / 700 / 850 / 1000 MHz, mid code, tt):

| banks | circuit (response bench) | value table, before | value table, forms | model bench |
|---|---|---|---|---|
| 33c28b5 | 0.429 / 0.332 / 0.386 / 0.744 | 0.226 / 0.143 / 0.106 / 0.372 | 0.424 / 0.325 / 0.375 / 0.726 | 0.428 / 0.327 / 0.350 / 0.675 |
| first refit (not kept) | 0.339 / 0.309 / 0.380 / 0.698 | | 0.332 / 0.298 / 0.366 / 0.673 | 0.335 / 0.296 / 0.331 / 0.611 |
| e1450ae (attempt 4, not kept) | 0.373 / 0.311 / 0.375 / 0.750 | | 0.37 / 0.30 / 0.37 / 0.73 | 0.370 / 0.300 / 0.347 / 0.667 |

The value table's model is now within 0.03 dB of the circuit in every band (before: up to 0.37),
its f3 within 0.2% (circuit 599.2 / 698.7 / 849.1 / 999.0 MHz at mid code on e1450ae, from
-1.6..-2.9% before). The model bench's shape_err on e1450ae: -0.003 / -0.011 / -0.028 / -0.084 dB
(rows met at tt); its bandwidth rows +0.00 / +0.09 / +0.17 / +0.36%. Node A's effective figure
on e1450ae, model against the nodes bench at 600 MHz: 502 / 489 / 522 / 494 fF against 499 / 486
/ 519 / 498 fF, 9350 / 8360 / 5946 / 5166 uS against 9328 / 8346 / 5940 / 5178 uS. The forms and
the loading read again on e1450ae's banks moved by at most 6 fF (node A, 850 MHz band), 2 ohm and
8 uS: not typed in (the table stays the one that wrote the attempt's banks).

## The fit over trimmed codes (design review finding 33)

`fit_built` takes (corner, code) pairs; `design_bands` fits at the mid code, emulates the trim
at the five corners, refits over the mid code at tt and every code the trim picked (each against
the Butterworth of its own -3 dB frequency, `own_f3`), and repeats until the codes stop moving
(two refits here; codes 4 / 3 / 6 / 3 / 6 at tt / slow_cold / fast_hot / fast_rbcs_cwcs /
slow_rwcs_cbcs in every band, the 1000 MHz band's moving to 4 at fast_rbcs_cwcs after the first).
`python3 -m model.design` prints the mid-code shape and the worst over the trimmed codes;
`--mid` the mid-code fit for comparison. Model, on the committed table (dB, 600 / 700 / 850 /
1000 MHz):

| fit | mid code, tt | worst over the trimmed codes |
|---|---|---|
| mid code alone (`--mid`) | 0.36 / 0.25 / 0.24 / 0.58 | 0.71 / 0.64 / 0.67 / 1.29 |
| over the trimmed codes | 0.37 / 0.30 / 0.37 / 0.73 | 0.56 / 0.43 / 0.43 / 0.78 |

The bounds hold (peaking after trim 0.37 dB at worst, the 700 MHz band at fast_rbcs_cwcs; end
codes at least 0.32 dB from -3 dB, the 1000 MHz band's code 7 at fast_hot; DC gain -3.50 dB at
worst at mid code, tt). The table now takes about 25 s (was 1 s).

## The attempt on the shape, with the fit aimed at the circuit (attempt 4, not kept)

The table above regenerated the banks (`python3 -m model.banks`, `make layout`: the tree of
e1450ae). At tt: response bench 0.373 / 0.311 / 0.375 / 0.750 dB (before 0.43 / 0.33 / 0.39 /
0.74: no band worse by more than 0.006 dB), attenuation at 1.5 f3 17.72 / 17.67 / 17.58 / 17.90
dB; trim bench: every row met (codes 4 / 4 / 4 / 4; bandwidth after trim 602.1 / 703.1 / 855.1 /
1004.7 MHz; DC gain -3.95 dB at worst; peaking 0.27 dB at worst; trim range 2.51 / 2.44, 2.15 /
2.25, 1.93 / 1.91, 1.55 / 1.54 dB); `signoff run signoff/gm_core.toml`: SIGNOFF PASS (Gm x R_T
1.279 / 1.147 / 1.354 / 0.966 V/V at the worst corner against 1.246 / 1.131 / 1.140 / 0.943; node
A 1038 fF per side at worst against 1080; 277.1 x 102.0 um, 28,257 um^2). That met the rule for
keeping them; the other corners, run by hand, did not:

| corner | mid code, response bench (600 / 700 / 850 / 1000) | before (the run of daf45a0) | trimmed code, trim bench (code: dB) |
|---|---|---|---|
| tt | 0.373 / 0.311 / 0.375 / 0.750 | 0.43 / 0.33 / 0.39 / 0.74 | 4: 0.373 / 0.311 / 0.375 / 0.750 |
| slow_cold | 0.605 / 0.477 / 0.577 / 0.730 | 0.66 / 0.53 / 0.52 / 0.73 | 3, 3, 2, 2: 0.707 / 0.501 / 0.588 / 0.846 |
| fast_hot | 0.261 / 0.565 / 0.313 / 0.835 | 0.23 / 0.45 / 0.30 / 0.54 | 6, 6, 6, 7: 0.507 / 0.406 / 0.437 / 0.668 |
| fast_rbcs_cwcs | 0.342 / 0.315 / 0.350 / 0.465 | 0.66 / 0.34 / 0.38 / 0.49 | not run |
| slow_rwcs_cbcs | 0.671 / 0.557 / 0.429 / 0.833 | 0.34 / 0.47 / 0.31 / 0.82 | not run |

The trimmed shape is read by model.shape on the trim bench's production sweep at the chosen
code (27 C, 1.2 V, the corner's process and passives). At fast_hot the trim bench missed
`trim_range_hi_1000`: code 7 read 0.196 dB below -3 dB (row 0.3; 0.83 dB on the banks of
33c28b5), and the 600 / 700 / 850 MHz bands kept only 0.71 / 0.62 / 0.36 dB. The mid-code rows
would have missed at nine corners against eight. The banks of 33c28b5 stay; the value table as
committed writes the attempt's banks (see Left open). The model's shape rows on the model bench
hold on the kept banks too (shape_err 0.000 / -0.006 / -0.037 / -0.070 dB at tt).

On the attempt's banks the model bench's shape_err at the other corners: slow_cold -0.005 /
-0.013 / -0.028 / -0.108, fast_rbcs_cwcs -0.005 / -0.017 / -0.073 / +0.111, slow_rwcs_cbcs
+0.003 / +0.013 / +0.026 / -0.108 dB (model bench, each corner by hand; fast_hot stopped, failure
9). The rows hold it at tt only.

Failures on the way:
1. The first refit held the 1000 MHz band's gain at -3.7 dB in the new model, which reads the
   built band 0.2 dB higher than the old one: R_T fell 3% and the 700 MHz band's termination rose
   3.7%; response bench 0.339 / 0.309 / 0.380 / 0.698 dB at tt, trim bench met, but gm_core's
   gmrt_700 and gmrt_1000 fell 0.3% out of their windows at fast_hot (1.127 and 0.936 V/V). Fix:
   the gain rule at -3.5 dB (R_T 212 ohm, as built before) and every band's termination at most
   2.5% above the table the windows are centred on (`gt_window`). Its corners were also mixed
   (fast_hot 0.300 / 0.607 / 0.334 / 0.996 dB).
2. A second loading round on the first refit's banks moved the elements by less than 0.9% and the
   circuit's 1000 MHz band from 0.698 to 0.769 dB at tt (the value table predicted 0.67 -> 0.74):
   the minimax over the trimmed codes leaves the mid code's largest deviation free to move
   between the dip and the bump. Not kept.
3. The fit also over the mid code at every corner (ten networks a band) put the 1000 MHz band at
   0.92 dB at mid code, tt (model) and missed the end-code bound at fast_hot (0.30 dB): dropped.
4. The model's trim emulation overstates the end-code margins at fast_hot: code 7 read 0.99 /
   0.86 / 0.58 / 0.32 dB in the model against 0.71 / 0.62 / 0.36 / 0.20 dB on the trim bench (the
   attempt's banks), and it picked code 3 where the circuit picked 2 (slow_cold, 850 and 1000 MHz)
   and 6 where it picked 7 (fast_hot, 1000 MHz). Cause, in part: the emulation takes each corner's
   own temperature for rppd and the slices (-20 / 85 C), while production trims at 27 C and
   1.2 V; the corners' block figures are schematic. So the fit's trimmed codes are not the
   circuit's, and its trimmed shape (model 0.56 / 0.43 / 0.43 / 0.78 dB) is not what the circuit
   gave (0.71 / 0.50 / 0.59 / 0.85 dB at slow_cold).
5. The end-code margins as a constraint of the fit (0.6 dB at every corner, the row's 0.3 plus
   the model's 0.3 at fast_hot): SLSQP put the 1000 MHz band at 2.96 dB (model), from the
   mid-code fit's start as well; not pursued in the time.
6. The drawn termination: a 7 uS trim sub-unit asked for a 0.57 um switch, shorter than the
   1.0 um finger its two via stacks need (`make layout` stopped). Fix: branch switches at least
   1.0 um (`model/banks.py`, SWITCH_MIN_W).
7. The effective figure's first check read 17-63 fF above the nodes bench: the gates follow node
   A through the slices' gate-drain capacitance (v_g/v_A = s tau12, tau12 -4.2..-4.9 ps), which
   the nodes bench's v_in holds. Fix: the term N Gm0 k12.
8. `--forms` first took the termination built from the value table: after a refit the table no
   longer describes the banks simulated. Fix: it reads the termination from spice/gm_core.sp.
9. The model bench's whole-circuit sweep (the trim bench's, to 1.6 x nominal) stopped 0.3 MHz
   below 1.5 f3 at fast_hot (700 MHz band untrimmed at 746 MHz), and the shape measure stopped
   the bench: every model row unmeasured there. Fix: its sweep to 1.9 x nominal (CKT_SPAN).

## The pipeline, after a change to the core

    signoff sim signoff/puffin_ladder.toml model --corner tt
    signoff sim signoff/puffin_ladder.toml nodes --corner tt
    python3 benches/model_bench.py --forms build/signoff/puffin_ladder.sim.model/spec/model/tt
    python3 -m model.design --nodes build/signoff/puffin_ladder.sim.nodes/spec/nodes/tt/run.log
    # type BLOCK_FORMS, FOLLOWER_FORM and LOADING into model/design.py with the run's name
    python3 -m model.design          # the table, the trimmed and mid-code shapes, the bounds
    make banks layout
    signoff sim signoff/puffin_ladder.toml response --corner tt
    signoff sim signoff/puffin_ladder.toml model --corner tt
    signoff sim signoff/puffin_ladder.toml trim --corner tt
    signoff run signoff/gm_core.toml

Both readings must be taken on the banks the table being edited wrote (`--nodes` subtracts that
table's banks). Repeat once if the forms or the loading move by more than a few fF.

## Node A's common mode at the fast end (the follower boost)

Node A's common mode is the ladder's, V_L = vocm + VGS(output follower). The switched slices'
cascodes (gate at vdd) are in triode at the fast, hot end, so V_L there is the pair's headroom.
The lever is one-sided: follower_boost (`spice/cmfb.sp`) copies into vbs only what xmx draws
above its 10 uA knee, nothing at tt or slow_cold. Three attempts: A1 the copy ratio xmo 3.4x ->
6.8x; A2 6.8x with sinks 64 units (vbs unit 12.5 uA, four vbs diodes); A3 10.2x with sinks 96
units (8.3 uA unit, six vbs diodes, replica sink three units). Follower current, V_L, sink
VDsat, the output's low peak less VDsat ("sink head") and HD3 (800 MHz) from scratch copies of
`benches/blocks/out_follower.sp` (schematic); cascode and pair VDS from scratch copies of
`benches/blocks/gm_slice.sp` with its follower copy at the attempt's current (schematic,
0.83 V); IM3 from `signoff sim signoff/puffin_ladder.toml im3_B --corner C --at vicm=0.83`
(extracted gm_core, mid code; the row's vdd 1.14 V condition runs in the same invocation).
ff 1.14 V 85 C is fast_hot with vdd 1.14 V.

| attempt | condition | follower mA/side | V_L (V) | cascode VDS (mV) | pair VDS/VDsat (mV) | sink VDsat (mV), head (mV) | HD3 (dBc) | IM3 600/700/850/1000 (dBc) |
|---|---|---|---|---|---|---|---|---|
| as built (3.4x, 32 units) | tt | 0.759 | 0.780 | | | 200 | -62.2 | |
|  | slow_cold | 0.728 | 0.870 | | | 175 | -61.9 | |
|  | fast_hot 0.83 | 1.945 | 0.731 | 47 | 347/188 | 320, ~-52 | -61.3 | -45.21 / -45.09 / -44.60 / -45.75 |
|  | ff 1.14 V 85 C 0.83 | 1.789 | 0.732 | 114 | 291/192 | 310 | -62.1 | -43.83 / -44.03 / -44.12 / - |
| A1 6.8x, 32 units | tt, slow_cold | unchanged | unchanged | | | | | |
|  | fast_hot 0.83 | 3.005 | 0.761 | | | 385, -117 | -59.8 | - / - / -44.09 / - |
|  | ff 1.14 V 85 C 0.83 | 2.724 | 0.761 | | | 369, -100 | -59.6 | - / - / -44.04 / - |
| A2 6.8x, 64 units | tt | 0.775 | 0.781 | | | 165 | -60.5 | |
|  | slow_cold | 0.735 | 0.870 | | | 143 | -60.3 | |
|  | fast_hot 0.83 | 3.18 | 0.766 | | | 296, -30 | -61.4 | -45.32 / -45.29 / -45.01 / -46.46 |
|  | ff 1.14 V 85 C 0.83 | 2.87 | 0.765 | | | 285, -18 | -62.6 | -44.75 / -44.96 / -45.05 / -47.56 |
|  | fast_rbcs_cwcs 0.83 | | | | | | | - / - / -45.04 / - |
| A3 10.2x, 96 units (built) | tt | 0.787 | 0.782 | | | 150 | -59.4 | |
|  | fast_hot 0.83 | 4.41 | 0.793 | 77 | 377/187 | 288, -21 | -61.3 | -45.22 / -45.23 / -45.08 / -46.81 |
|  | ff 1.14 V 85 C 0.83 | 3.95 | 0.790 | 160 | 302/192 | 276, -9 | -62.7 | -45.42 / -45.60 / -45.62 / -48.11 |
|  | fast_rbcs_cwcs 0.83 | | | | | | | -45.10 / -45.23 / -45.12 / - |

The as-built IM3 in the 600/700 MHz bands is the run quoted under "The built lever" above;
its 850 MHz figures are a rerun on this tree. "-" is not run.

Costs of A3 (`signoff sim ... --samples 0`, extracted gm_core): CM loop phase margin at
fast_hot 72.3 / 70.4 / 68.1 / 65.4 deg (600..1000; 71.9 / 69.7 / 66.9 / 62.9 before), at
fast_rbcs_cwcs 73.2 / 71.6 / 69.7 / 67.7 deg: the
larger follower current speeds the replica, so the margin rises. Output CM at fast_hot
347.0..348.0 mV, V_L 789 mV, the loads' VSD 471 mV (cm bench). Startup at fast_hot settles to
347.0 mV. Rejection (main) at fast_hot 41.95 dB. Noise at fast_hot 5.04 nV/rtHz input-referred
at 100 MHz. Power at tt 15.51 / 12.91 / 10.31 / 7.71 mW: at tt the followers run 0.787 mA
against 0.759 (block deck: the six vbs diodes sit at a lower VGS than two, so the mirror's
VDS error moves), about +0.07 mW; tt is not free of it. Trim at fast_hot: shape_trim_600
0.531 dB and shape_trim_1000 0.592 dB, both above 0.5 dB; no as-built trim run was made on
this tree, so whether the change or the tree's refit state moved them is not known.
Fast_hot power rises by the boost: 2 x (4.41 - 1.95) mA at 1.26 V, about 6.2 mW.

Failures:
1. A1 (copy ratio alone) made IM3 worse: -44.09 dBc in the 850 MHz band at fast_hot against
   -44.60. Cause: the 32-unit sinks' VDsat (385 mV at 3.0 mA) lies above the output's low peak
   (268 mV): the sinks enter triode, the follower's gain falls (tones 65.0 against 66.7 mV)
   and its HD3 rises to -59.8 dBc. Fix: wider sinks at the same floor (A2, A3).
2. A2 met the 850 MHz band and the 1000 MHz band but missed the 600 and 700 MHz bands at 1.14 V
   (-44.75 / -44.96 dBc). Cause: V_L rose 35 mV, too little for the pair at the low supply.
   Fix: A3, 10.2x, 62 mV.
3. The wider sinks move tt: follower current +2% (A2) and +3.7% (A3), HD3 at tt -60.5 and
   -59.4 dBc against -62.2 (block deck), the larger sink drain junction on the output. Not fixed.

Left open: the trim rows at fast_hot above (an as-built trim run on this tree decides); the
follower form in the value table (the output's sink capacitance grew, 96 units); the out_follower
and cmfb_loop block decks and `tools/crossings.py` were not rerun over all crossings;
IM3 in the 1000 MHz band at fast_rbcs_cwcs was not run; the datasheet was not regenerated.

## The fit re-read on the core with bleeds (not kept)

What changed in the value table (`model/design.py`):
- The trim emulation trims as the trim bench does: every code at the production condition
  (27 C, 1.2 V, the corner's process, rppd and cmim; `condition`, PRODUCTION_BLOCKS from the
  gm_slice and out_follower block decks at crossings ss_prod / ff_prod, schematic, added to
  `tools/crossings.py`: ff at 27 C 2.800 mS per slice against 2.636 at 85 C), the code nearest
  -3 dB frozen, then its peaking, f3, gain and shape at the corner's own temperature and supply.
- The end-code margins at the production condition are inequality constraints of the fit
  (`fit_built`, every corner): at least the row's 0.3 dB plus `trim_margin_allowance_db`, 0.1
  dB; `check_bounds` holds the same bound.
- BLOCK_FORMS and LOADING re-read on the tree of a766357 (extracted gm_core with the bleeds,
  banks of 828931e, tt): node A's G 252 / 170 / 90 / 10 uS lower, Gm's excess delay 1.4-1.7 ps
  shorter. LOADING is read by the table that wrote the banks simulated (828931e's): the merged
  table's `--nodes` subtracts banks it would write, not the ones built, and read node B 50-130 fF
  off; the re-read moved LOADING by at most 2 fF and 3 uS.

The banks it wrote (commit 9084a19; `signoff run signoff/gm_core.toml` SIGNOFF PASS: gmrt
1.282 / 1.148 / 1.431 / 0.969 V/V at the worst corner, gmrt_850 at slow_cold 1.4% under its top;
node A 1034 fF at worst; 28,988 um^2). Circuit: `signoff sim` at each corner on 9084a19, gm_core
extracted; before: the banks of 828931e (signoff/pending's figures, tree of 2f0f9d2).

| corner | mid code, response bench (600 / 700 / 850 / 1000 dB) | before | trim bench: codes; shape at the trimmed code (dB) |
|---|---|---|---|
| tt | 0.439 / 0.310 / 0.515 / 0.666 | 0.493 / ... / ... / 0.735 | 4 4 4 4; 0.439 / 0.310 / 0.515 / 0.667 |
| slow_cold | 0.781 / 0.554 / 0.799 / 0.606 | 0.828 / 0.611 / 0.634 / 0.714 | 3 3 2 2; 0.614 / 0.417 / 0.446 / 1.198 |
| fast_hot | 0.284 / 0.575 / 0.363 / 1.217 | 0.243 / 0.497 / ... / 0.541 | 6 6 6 7; 0.476 / 0.334 / 0.595 / 0.426 |
| fast_rbcs_cwcs | 0.283 / 0.255 / 0.462 / 0.780 | 0.637 / ... / ... / 0.482 | 3 3 3 3; 0.297 / 0.395 / 0.258 / 1.236 |
| slow_rwcs_cbcs | 0.493 / 0.488 / 0.355 / 0.935 | 0.298 / ... / ... / 0.795 | 6 6 6 5; 0.486 / 0.337 / 0.598 / 0.724 |

Mean of the mid-code shape over the five corners: 0.456 / 0.436 / 0.499 / 0.841 dB against
0.500 / - / - / 0.653 before (700 and 850 MHz before: 0.611 and 0.634 at slow_cold, 0.275..0.497
and 0.263..0.379 at the other four). Trim margins, code 0 / code 7 (dB): tt 2.48 /
2.42, 2.17 / 2.26, 1.90 / 1.90, 1.66 / 1.59; fast_hot 3.00 / 0.67, 2.68 / 0.59, 2.43 / 0.34,
2.19 / 0.19; slow_cold and fast_rbcs_cwcs at least 1.16 either side. The model's codes match the
trim bench's at tt, slow_cold (3 3 2 2) and fast_rbcs_cwcs; at fast_hot the 1000 MHz band picked
7 where the model said 6, at slow_rwcs_cbcs 6 6 6 5 where it said 5 (both: the model's step too
large, failure 1). slow_rwcs_cbcs margins 2.80 / 0.92, 2.50 / 0.91, 2.19 / 0.79, 1.87 / 0.73 dB.
Every bw_trimmed, dc_gain and peaking row met at the five corners, main_bw_tt at tt (599.5 /
699.6 / 849.1 / 1001.6 MHz). Value table's model at mid code, tt: 0.43 / 0.30 / 0.48 / 0.71 dB against the
circuit's 0.439 / 0.310 / 0.515 / 0.666. Model bench at tt (9084a19): shape_err -0.005 / -0.013 / -0.032 /
+0.063 dB, bandwidth +0.01 / +0.11 / +0.20 / +0.33%: rows met.

Not kept: `trim_range_hi_1000` missed at fast_hot (0.188 dB against 0.3; 0.83 dB on the banks of
828931e), `shape_700` at fast_hot (0.575) and `shape_850` at tt (0.515) missed where the banks
of 828931e met them, and the mean shape is worse in the 850 and 1000 MHz bands. The value
table of this attempt is commit 9084a19 (not merged into the built tree).

Failures:
1. The end-code margin at fast_hot is still overstated (1000 MHz band, code 7: model 0.40 dB,
   trim bench 0.188). Cause: not the temperature (at the production condition the model moved
   by 0.02-0.04 dB only): the model's trim step is too large in every band and corner. At tt
   the model read code 7 0.32 / 0.31 / 0.29 / 0.25 dB below the circuit and code 0 0.13 / 0.11
   / 0.10 / 0.01 dB above it: the range from code 0 to 7 is 5.35 dB in the model against 4.90
   in the circuit (600 MHz band), about 8% more. The model scales each explicit capacitor by
   (0.72 + 0.07 code) and holds the off units' residual capacitance at its mid-code value; in
   the circuit a sub-unit switched on replaces its off-state capacitance, so each step adds
   less. Fix (next): the step as built, (1 - k_off) of the sub-unit, k_off from the nodes
   bench at codes 0 and 7, before the allowance is set again.
2. The 1000 MHz band has no freedom left: R_T is set by its gain rule, the -3 dB point is held,
   and the margin constraint binds at fast_hot, so three constraints fix its three parameters;
   its shape is what the margin leaves (model 0.71 dB at mid code, 1.40 trimmed at
   fast_rbcs_cwcs; circuit 1.217 at fast_hot mid code, 1.236 trimmed at fast_rbcs_cwcs).
3. Second attempt, in the model only: the allowance at 0.25 dB (what failure 1 measured, 0.21)
   put the 1000 MHz band at 1.92 dB at mid code and 2.63 dB trimmed (model): not simulated.
   With no allowance the fit stopped: the gain rule asked for a termination above its window.
   The trim range, not the fit, holds the 1000 MHz band's end code at fast_hot.

## The value table as built

Neither table that took the core's forms and the trimmed codes (attempt 4 of the shape, on the
core before the bleeds; the re-read above, on the core with them) wrote banks that hold every
row the built banks meet. The value table (`model/design.py`) is therefore the one that wrote
the built banks (commit 828931e: the mid-code minimax fit on the flat loading LOADING, read by
the nodes bench at tt on the core with bleeds), so that `python3 -m model.banks` writes exactly
the committed `spice/c1_bank.sp`, `c2_bank.sp` and `gm_core.sp`. What stays of the frequency
work is the model bench's: the core read as a two-port over frequency, the model on Gm(jw) and
Y22(jw) apart, and its shape against the circuit's (rows `model_shape_B`, within 0.15 dB at
tt); `benches/model_bench.py --forms` still prints the forms for the next fit over frequency.
The fit over the trimmed codes (design review finding 33) is open: it waits on the model's trim
step as built (failure 1 above) and, in the 1000 MHz band, on a wider trim step. The follower
boost (the section above) came after LOADING was read: at tt it moves the followers' current by
+3.7% and their sinks' drain capacitance, not node C's own loading, which LOADING holds (the
value table's figure of the follower's input was not read again).

## The termination trimmed with the capacitors (third attempt on the trimmed shape)

Why: the two fits over the trimmed codes (above) were not kept, and the shape after trim still
moved with the code: the slow_cold and fast_rbcs_cwcs parts (codes 1 and 2) read 0.52..0.88 dB
in every band. The coils do not trim. A ladder whose coils are fixed keeps its shape when its
frequency scale moves only if its capacitors go as k and its termination conductance as sqrt(k)
(L = l R0 / w0 and C = c / (R0 w0) with L held: R0 goes as w0, C as 1 / w0^2): about +3.5% of
G_T per code, where the architecture's termination fell 1.75% per code (finding 4: it held
peaking at the fast corner when rppd and cmim fall together, which the trim cannot see).

The model first (`model.design` with only `g_step` changed, at the codes the trim bench had
picked on the banks of 828931e; the mid-code fit is untouched, since the termination at code 4
is the same): worst trimmed shape 0.64 / 0.88 / 0.98 / 1.49 dB at -1.75% a code, 0.55 / 0.75 /
0.79 / 1.18 at 0, 0.46 / 0.60 / 0.60 / 0.93 at +1.75%, 0.47 / 0.51 / 0.48 / 1.03 at +3.5%, which
misses the end-code bound at fast_hot (1000 MHz band, 0.25 dB against 0.3). The model reads the
trimmed shape high (its trim step is 8% too large, above), so its trend was taken, not its figures.

Built: the termination conductance rises 1.75% per code, G = G_band x (1 + 0.0175 (code - 4)):
every segment is 93% fixed plus its sub-units of 1.75, 3.5 and 7% (the same sizes as before) on
the trim bits themselves. Their PMOS gates take tcb, the complement of the capacitor enables
(on with the segment and the bit); the decoder's trb outputs are gone (36 outputs, was 48), and
gm_core's pins are tcb0..tcb11 in place of trb0..trb11 (`model/banks.py`, PLAN["g_step"] =
-0.0175; `make banks` regenerated spice/gm_core.sp; the banks of C1 and C2 are unchanged).

Circuit: `signoff sim signoff/puffin_ladder.toml trim --corner tt,slow_cold,fast_hot,fast_rbcs_cwcs,slow_rwcs_cbcs`
and `... response ...` at the five corners on this tree, gm_core extracted, other blocks
schematic; before: the run of b1ff7ef.

| corner | codes (600 / 700 / 850 / 1000) | trimmed shape (dB) | before: codes; trimmed shape |
|---|---|---|---|
| tt | 4 3 3 3 | 0.505 / 0.305 / 0.253 / 0.760 | 4 3 3 3; 0.496 / 0.442 / 0.341 / 0.663 |
| slow_cold | 2 2 1 1 | 0.670 / 0.465 / 0.406 / 0.934 | 2 2 2 1; 0.524 / 0.634 / 0.478 / 0.881 |
| fast_hot | 5 6 6 6 | 0.431 / 0.378 / 0.322 / 0.448 | 5 5 5 5; 0.531 / 0.350 / 0.347 / 0.592 |
| fast_rbcs_cwcs | 2 2 2 2 | 0.228 / 0.266 / 0.260 / 0.571 | 2 2 2 2; 0.233 / 0.549 / 0.561 / 0.828 |
| slow_rwcs_cbcs | 5 5 5 4 | 0.350 / 0.232 / 0.228 / 0.800 | 5 5 5 4; 0.413 / 0.277 / 0.326 / 0.811 |

- Met: shape_trim_700 and shape_trim_850 at every corner (0.465 and 0.406 dB at worst). The
  mean over the five corners falls in every band: 0.439 -> 0.437, 0.450 -> 0.329, 0.411 ->
  0.294, 0.755 -> 0.703 dB.
- Not met: the 600 MHz band at slow_cold, worse than before (0.670 against 0.524): that band's
  slow_cold part wants more termination at its low code, not less, unlike the 700 and 850 MHz
  bands; its own segment s3 carries only 9% of its termination, too little to give it a slope
  of its own. The 1000 MHz band: better at the fast corners (0.448 and 0.571 against 0.592 and
  0.828), worse at tt and slow_cold (0.760 and 0.934 against 0.663 and 0.881); its mid-code
  shape is 0.74 dB at tt, which no slope of the trim mends.
- Mid code (response bench): 0.506 / 0.357 / 0.381 / 0.737 dB at tt, worst 0.838 / 0.622 /
  0.645 / 0.800 (before 0.496 / 0.349 / 0.369 / 0.746 and 0.830 / 0.616 / 0.637 / 0.811): the
  code-4 termination is the 7% sub-unit where it was the 1.75% and 3.5% ones, and the 600 MHz
  band's tt figure crosses the row by 0.006 dB (shape_600 now misses at tt as well); the 1000
  MHz band now meets it at fast_rbcs_cwcs (0.499).
- Held (same runs): trimmed bandwidth 587.6..611.2 / 687.8..716.2 / 836.9..872.5 /
  984.6..1009.4 MHz; DC gain -5.16 dB at worst (1000 MHz band, fast_hot; was -4.74); peaking
  0.426 dB at worst (was 0.48); gm_core `signoff run`: SIGNOFF PASS (gmrt 1.300 / 1.160 / 1.181
  / 0.981 V/V at the lowest, fast_hot; node A 1027 fF per side at worst, slow_cold); model
  bench at tt: bandwidth within 0.31%, shape_err -0.012 / -0.014 / -0.049 / -0.062 dB; logic
  bench and reset test 0 failures, 0 unknown; flow: no DRC violation, setup slack 3.95 / 5.15
  ns, hold 0.50 / 0.21 ns (slow / fast).
- Cost: the trim range narrows. The end code nearest -3 dB: trim_range_lo_1000 at slow_cold
  0.317 dB (row 0.3; before, 0.67 dB was the least margin of any end code), trim_range_hi_1000
  at fast_hot 0.536 dB. At tt the eight codes span +15.0..-10.8% (600 MHz band) and
  +6.5..-8.7% (1000 MHz band) of nominal bandwidth, against +16.7..-11.2% and +9.3..-9.8%.

The run (`.ci/run` on a clean clone of 8ea1457, the decoder resynthesised without trb) read the
same codes at every corner and the trimmed shapes within 0.008 dB of the table above
(shape_trim_600 at slow_cold 0.678, shape_trim_700 at slow_rwcs_cbcs 0.239); the trimmed
bandwidth of the 850 MHz band 836.9..877.2 MHz; every other figure as listed.

Failures on the way:
1. The flow's report stopped the flow bench ("36 outputs timed, 48 expected"): it counts the
   decoder's outputs. Fix: 36 in `flow/report.tcl`.
2. The planted decoder fault's patch (`tests/faults/decoder_trim_bit_order.patch`) had the trb
   line in its context and said the termination kept the right order; rewritten for the
   decoder without trb (tcb follows tc, and the termination with it).

### CI time on this machine (the run of 8ea1457)

`.ci/run` on a clean clone of 8ea1457 (empty HOME, 8 cores, nothing else running): exit 0 in
31 min 17 s, 12158 s user and 119 s system, 205 CPU-minutes; the run of a1d9a9d (the circuits of
b1ff7ef) took 32 min and 210 CPU-minutes on the same kind of machine, the runs of b1ff7ef and
990bcbd 24 min and 155..161. Per bench (each run folder's first to last file, summed; one
ngspice thread a run, so about its CPU time):

| bench | runs | CPU-minutes | s a run | s a run, part four's table |
|---|---|---|---|---|
| trim | 5 | 39.5 | 474 | 351..395 |
| im3 | 16 | 31.3 | 118 | 101 |
| cm | 80 | 28.6 | 21 | 16..26 |
| im3_600 / 700 / 850 | 18 | 35.5 | 112..125 | 72..101 |
| cmloop | 21 | 13.5 | 39 | 38 |
| model | 5 | 11.3 | 135 | 80..91 |
| main | 5 | 9.4 | 113 | 118 |
| noise / startup / response / power / flow / bias_loop / logic | 33 | 12.7 | | |

The spec stage is 182 CPU-minutes of it; the faults stage 272 s wall. The trim bench's time is
its operating points: a hand run of three of its production sweeps took 13.9 s with 192 points
a sweep and 13.5 s with 3, 1929 Newton iterations in all (643 an operating point) and 10.4 s of
device loading (about 5.4 ms a load, PSP through OSDI). KLU finds the matrix singular at the
first iteration (a PSP noise node of a decoder cell), and dynamic gmin stepping then takes the
operating point. Tried on that deck, none cutting the iterations: gminfactor 30 (1900
iterations), 1000 (7771), noopiter (1917), itl1 = 300 (1929), rshunt 1e9 / 1e10 / 1e12 (2099 /
1959 / 2220); gmin 1e-10 / 1e-9 (1920 / 1914); the operating point by transient instead (`optran 0 0 0 50n 5u 0`: 6449 iterations, and a response 0.014 dB off at the nominal frequency, since the off units' floating inner nodes settle elsewhere; `optran 1 0 0 20n 2u 0` failed). Not found: why the same benches take 15..35% longer a run than part four's table
(the trim bench's extreme decks and shape are as before). Open: CI over 30 minutes and over the
180 CPU-minutes aimed at.

### The trim bench's operating points

Measured on hand decks cut from the trim bench's production deck at tt (tree of 0bee9ca, gm_core
extracted, other blocks schematic; `rusage` after each analysis):

- An operating point from nothing: KLU finds the matrix singular at the first iteration (the
  reported node is `xc1.gpar_mid`, between two rppd ends; with that node given a 1e12 ohm path
  to vss the report moves to a node inside the extracted core's rppd chains), and dynamic gmin
  stepping then takes 720..990 Newton iterations, 5 to 7 s, 90% of it device loading (8.6 ms a
  load: 1,131 PSP instances, 780 of them the extracted core's fingers, and 146 rppd).  The
  Sparse solver is singular at the same point.  With gmin and source stepping and optran off,
  direct Newton gives NaN.
- From the same band's solution given as `.nodeset` on every circuit node: 9 iterations at the
  same code, 44 after a trim-code change, 6 / 67 / 71 at -20 C after input common-mode and code
  changes from that header's own solution; 13 at 85 C from the 27 C solution, but 985 at -20 C
  from it.  A band change from another band's solution: 921 (as from nothing).  Only the 60
  top-level nodes (the decoder's outputs with the bias and ladder nodes) as nodeset: 60
  iterations; the analog nodes alone or the decoder's outputs alone: 875..880.  Rounded to
  0.1 V: 65 at tt, 986 at -20 C even with the decoder levels at 1.14 V, so a typed nodeset in
  a plain deck does not serve every corner (not used).
- With KLU a nodeset needs the node's own matrix entry: a node that only rppd ends or only
  voltage sources touch (`gpar_mid`, the fixture's `cm`) has none, and ngspice stops ("the
  needed element doesn't exist" / "out of memory").  The bench reads the flattened netlist once
  (`listing expand` to a file, 28 MB at tt) and leaves those nodes out.

Built and not kept (commits af74208 and c8526df; the bench is back to the operating point from
nothing, as on 0bee9ca): the trim bench ran one seed deck a header (the four bands' operating
points from nothing, at the mid code in production and at the frozen codes after it, 0.80 V)
and one deck a header and band starting from that band's seed.  At tt, `signoff sim
signoff/puffin_ladder.toml trim --corner tt` took 5 min 2 s against 6 min 59 s from nothing on
the same tree and machine, every printed figure the same and every sweep within 1e-5 dB; an
intermediate version that seeded the extreme headers at the mid code took 6 min 47 s, and one
of its sweeps at -20 C (700 MHz band, 0.83 V) came out 0.016 dB off at 5 MHz (bandwidth 0.02%
off): the bank switches' inner nodes, floating in DC while a unit is on, take their level from
where Newton starts (design review R5).  Why not kept: at the slow corners the seeded start is
worse than none.  In the sign-off run of d7f1ff9 a slow_cold deck failed from its seed in every
fallback (dynamic and true gmin, source stepping, the transient operating point; NaN); with a
rerun from nothing on failure (c8526df), `signoff sim ... trim` at the five corners had spent
743 s at slow_cold and 742 s at slow_rwcs_cbcs on 12 and 11 of their 26 decks when it was
stopped (prod decks at 27 C on the ss models: 48..156 s for eight sweeps, against 9..41 s at
fast_hot, many of them through source stepping or the transient operating point), against 474 s
a corner for the whole bench from nothing (the run of 8ea1457).  A seed that only the fast and
typical corners take would be a rule chosen from these runs, not from the circuit; the cause is
the same floating inner nodes (R5), and that is where the next attempt belongs.

## The merged design, from the run (part five)

"The run" here is `.ci/run` on a clean clone of b1ff7ef (empty HOME, 8 cores, shared/ beside
it): the switched slices with bleeds and 35 um cascodes, the follower boost at 10.2x with
96-unit sinks, the banks of 828931e, gm_core extracted and every other block schematic. 24 min
40 s wall, 9552 s user and 101 s system: 161 CPU-minutes (128 in the run of daf45a0; the 19 IM3
runs of this part about 27, the model bench's two-port decks about 1 s more a run). gm_core:
SIGNOFF PASS. puffin_ladder: 84 of 92 spec items met, faults 3 of 3 caught; the eight failed
items the shape rows, of which shape_trim_700 and shape_trim_850 were not yet on
`signoff/pending` (a verdict of FAIL; they are listed since). `.ci/run` on a clean clone of 990bcbd (the same
circuits, those two rows listed): exit 0 in 24 min 4 s, 9224 s user and 97 s system (155
CPU-minutes), gm_core SIGNOFF PASS, puffin_ladder SIGNOFF OPEN, every figure as in the run of
b1ff7ef.

- IM3, every row met (dBc; the datasheet's table "Linearity in every band"): fast corners with
  0.83 V -45.22 / -45.10, -45.23 / -45.23, -45.08 / -45.12 (600 / 700 / 850 MHz bands, fast_hot /
  fast_rbcs_cwcs); ff, 1.14 V, 85 C with 0.83 V -45.42 / -45.60 / -45.62 / -48.11; tt -48.33 /
  -47.88 / -46.92 / -48.91; the slow corners with 0.77 V -47.48 or lower. The 1000 MHz band's
  row over both input CM ends: -46.66 dBc at worst (its stretch met).
- Shape (dB): mid code 0.496 / 0.349 / 0.369 / 0.746 at tt, worst 0.830 / 0.616 / 0.637 / 0.811;
  at the trimmed code 0.496 / 0.442 / 0.341 / 0.663 at tt, worst 0.531 / 0.634 / 0.561 / 0.881
  (per corner in the datasheet); listed in `signoff/pending`.
- Held: trimmed bandwidth 588..611 / 704..718 / 835..864 / 1007..1022 MHz; DC gain -4.74 dB at
  worst; peaking 0.48 dB at worst; trim range 0.67 dB at worst; noise 4.43..5.04 nV/rtHz;
  output CM 333.0..360.8 mV and offset -3.5..4.9 mV over mismatch; CM loop 65.4 deg at worst (62.9
  before: the boost's larger follower current at fast_hot); rejection 41.95 dB at worst; power
  15.5 / 12.9 / 10.3 / 7.7 mW at tt (15.4 / - / - / - before); the model within 0.38% on
  bandwidth and, at tt, 0.000 / -0.006 / -0.031 / -0.060 dB on shape.
- Notes of the run: the operating points of some im3_600, im3_700 and cm runs converged only by
  ngspice's transient fallback (signoff's note "a node may float or be unsettled"); their figures
  are met, and the cause (the off bank switches' floating joints, part four, fit failure 7) was
  not looked into further.
- Crossings (`make crossings` on b1ff7ef, doc/crossings.md, schematic): no deck failed. The
  switched slice's input pair keeps 0.30 V against 0.19 V VDsat at ff_1v14 and its cascode
  0.03 V VDS at fast_hot (in triode, on drain capacitance 225 fF per side against 108 at tt, on
  node A only in the 600..850 MHz bands); the followers run 4.41 mA per side at fast_hot and
  ff_rc_wcs, 0.74..0.79 mA elsewhere, HD3 -59.0..-62.7 dBc; the CM loop's phase margin 66.3..80.6
  deg over 2..5 slices; the bias servo's 78.3..103 deg, its start-up error below 0.1 mV.

## Left open (part five)

- The shape rows (`signoff/pending`, the run of 8ea1457): at the trimmed code the 600 MHz band
  at tt and slow_cold and the 1000 MHz band at four corners, after three recorded attempts (the
  third, the termination's trim slope, kept); at the mid code the 1000 MHz band at four corners,
  the others at the slow and passive-crossing corners and the 600 MHz band at tt (0.506 dB).
- The fit over the trimmed codes (finding 33): its banks were not kept twice; what it waits on
  is the model's trim step as built (an off sub-unit's residual capacitance), then the end-code
  allowance; in the 1000 MHz band a wider trim step.
- The trim range: the 1000 MHz band's code 0 at slow_cold reads 0.317 dB above -3 dB (row 0.3)
  since the termination trims with the capacitors.
- CI: 31 min 17 s and 205 CPU-minutes on this machine (the section above), over the 30 minutes
  and 180 CPU-minutes aimed at; the operating points of the AC benches are most of it.
- The value table's LOADING was read before the follower boost; the boost moves the followers'
  tt current by +3.7% (their input capacitance with it, not read again).
- IM3 in the 600..850 MHz bands holds -45 dBc with 0.08..0.23 dB at the fast corners and
  0.4..0.6 dB at the 1.14 V crossing: little margin for a later change.
- The gmrt windows of gm_core.toml stay centred on the tt values of the core before the bleeds
  (the 600 MHz band's tt figure moved +2.8%, inside its +-12%).
- Power-down, band- and trim-change settling (findings 25, 29), the bank units, follower, loop
  and bias drawn: not built here.

# Band- and trim-change settling (design review findings 25, 29)

The settling bench (`benches/settling.sp`, rows `settling_*` in `signoff/puffin_ladder.toml`)
runs the whole macro, gm_core extracted and every other block schematic, in one transient from
its operating point in the 600 MHz band at the mid code: band 600 -> 700 -> 850 -> 1000 -> 600
MHz at code 4, then trim 4 -> 0 -> 7 -> 0 in the 600 MHz band (all four segments trimming), each
pin a 100 ps edge through 1 kohm, each step held 150..400 ns. `model/settling.py` reads the
record (the output common mode and the five pins) and prints each step's largest excursion of
v_cm from its final value (the mean of the hold's last 20 ns, which must lie within 0.2 mV of it)
and the time from the pin edge until v_cm stays within 5 mV of it. Figures below: `signoff sim
signoff/puffin_ladder.toml settling --corner C` on the tree of 0a2a120 (gm_core extracted, other
blocks schematic); excursion (mV) / settling time (ns).

| step | tt | slow_cold | fast_hot | fast_rbcs_cwcs | slow_rwcs_cbcs |
|---|---|---|---|---|---|
| band 600 -> 700 | 80.8 / 49.7 | 83.2 / 76.1 | 68.8 / 47.2 | 66.7 / 51.1 | 83.8 / 69.8 |
| band 700 -> 850 | 98.4 / 58.2 | 68.0 / 90.4 | 106.0 / 55.6 | 103.6 / 61.5 | 67.1 / 81.2 |
| band 850 -> 1000 | 111.7 / 49.0 | 109.2 / 85.9 | 99.1 / 43.8 | 97.4 / 48.2 | 109.8 / 76.5 |
| band 1000 -> 600 | 357.5 / 220.5 | 345.4 / 213.4 | 326.2 / 160.7 | 324.3 / 164.9 | 345.2 / 258.7 |
| trim 4 -> 0 | 47.2 / 2.7 | 30.9 / 2.7 | 62.3 / 2.6 | 62.7 / 3.4 | 30.8 / 2.6 |
| trim 0 -> 7 | 59.6 / 14.9 | 38.6 / 8.7 | 83.3 / 12.7 | 84.9 / 14.3 | 37.4 / 7.9 |
| trim 7 -> 0 | 105.3 / 3.7 | 78.2 / 2.8 | 126.5 / 3.6 | 127.9 / 3.6 | 77.7 / 2.7 |
| CPU s (user + sys, `/usr/bin/time`) | 77.7 | 70.4 | 61.8 | 63.6 | 68.4 |

What moves the common mode, from a run of the first deck with pgate, vbt, the termination
midpoint and node A saved (tt, 1 ns steps, 250 ns holds; its band-step figures are those of the
table within 0.1 mV):

- **To a wider band (slices off).** The switched slice's tail and cascode are cut within the
  decoder's edge while its PMOS loads keep driving node A until the 1 um pull-up has raised
  their gate line: node A's common mode rises 49..113 mV within 1..3 ns at tt (the output
  67..112 mV over the corners), then the output dips 27..56 mV below its final value, and the
  loop brings it back with its own time constant (17..37 ns). pgate moves 5 mV at most. Finding 29's figures (103..176 mV,
  43..91 ns, an earlier tree) read these three steps; here 67..112 mV and 44..90 ns.
- **To a narrower band (slices on), 1000 -> 600 MHz.** Three slices switch on at once. Their
  tail-gate lines, held at vss while off, share charge with vbt (its 2 pF and the two tails on):
  vbt falls from 0.416 to 0.299 V within 2 ns. Their load-gate lines, held at vdd while off,
  share charge with pgate (10 pF and the two slices' loads): pgate rises from 0.594 to 0.695 V,
  which puts each load-gate line at C = 0.77 pF (3 C (1.2 - 0.695 V) = (10 pF + 2 C) (0.695 -
  0.594 V)). With the tails nearly off node A rises to 1.18 V and the output common mode to
  0.70 V; the bias servo brings vbt back within about 100 ns, while pgate comes back only at the
  common-mode OTA's largest output current (3/8 of its 40 uA tail, 15 uA: 1 mV/ns on its 14 pF),
  so node A then falls to 0.17 V and the output sits at vss from about 70 to 140 ns after the
  edge; pgate is back at about 180 ns, and the output within 5 mV at 160..259 ns over the
  corners.
- **Trim steps.** Kicks within 3 ns: the sub-units' switch gates couple through the floating
  capacitors onto nodes B and C, positive when units switch on (0 -> 7) and negative when they
  switch off (4 -> 0, 7 -> 0: 31..128 mV); node A's common mode takes them back in a few ns,
  and every trim step is within 5 mV after 15 ns at most.

The rows and their bounds (the reasons are written beside each row): band steps to a wider
band 150 mV (the switched slice's load charge, about 0.2 pC per side on 1.3 pF of common-mode
capacitance, 0.13 V at the output) and 135 ns (6.1 ns of decoder, then 37 ns x ln(150/5) at the
slowest crossover, 4.3 MHz); every band step held to the same 150 mV and 135 ns, since a band
change should disturb the output no more than the ladder's own step, whichever way it goes (not
met by the step to a narrower band, `signoff/pending`; what it does take: 93 ns of slew of the
three load-gate lines' 1.4 pC at 15 uA, then 4.25 loop time constants from the clamp, 157 ns,
and the decoder's 6.1 ns: 256 ns, against 160..259 ns simulated);
trim steps 150 mV (held to the band step's own kick) and 45 ns (what the kick leaves for the
loop within e x 5 mV: one time constant, 37 ns, after the decoder). Worst over the corners:
112 mV / 90 ns, 357 mV / 259 ns, 128 mV / 15 ns.

Failures on the way:

1. **The hold's tail read the next edge.** The first tt run stopped in the post: "band_700_850:
   v_cm still moves 0.23 mV over the last 20 ns of its hold". Cause: each hold ended at the next
   step's crossing of half the supply, and v_cm moves 0.26 mV with that pin's edge before it
   gets there (the pin's coupling through the decoder). Fix: a hold ends at the last point at
   which the next step's pin still lies within 2% of the supply of its level.
2. **The slices-on step did not settle in its 250 ns hold** (1.08 mV over the hold's last 20 ns
   at tt). Cause: the 1000 -> 600 MHz step takes 213..259 ns (above). Fix: that step is held
   400 ns, the band steps to a wider band 200 ns and the trim steps 150 ns (the first deck held
   all seven 250 ns).
3. **The trim 0 -> 7 figure read the operating point's fallback.** At slow_cold it read 30.7 mV
   / 24.5 ns with the deck as first written and 38.6 mV / 8.7 ns with the operating point by
   gmin steps of 100, which 2, 1 and 0.2 ns steps all read alike. Cause:
   with gmin steps of 10 dynamic gmin, true gmin and source stepping all failed and ngspice's
   transient fallback solved the point, leaving the off capacitor units' inner plates at the
   ladder's common mode (0.77..0.81 V) instead of at vss, where the leakage of their switch and
   pull-downs holds them (a few pV with the gmin steps of 100); the units that 0 -> 7 switches
   on then discharged that into the common mode. Fix: `gminfactor=100`, as the cm and cmloop
   benches; every run of the deck now reaches its point by dynamic gmin stepping (run logs), and
   it saves 39 CPU-s at slow_cold (88 s against 127 s with 1 ns steps).
4. **Over the CPU budget.** The first deck (1 ns steps, 1780 ns) took 95 s at tt; with the holds
   above (1480 ns, 1 ns steps) the slow corners took 127 s, against about 90 s. Fix: the gmin
   steps of 100 and steps of at most 2 ns; at slow_cold 2, 1 and 0.2 ns steps give the same
   figures within 0.15 mV and 0.15 ns (75, 88 and 165 CPU-s; at tt, 1 and 0.2 ns steps on a
   deck with longer holds agreed within 0.06 mV and 0.06 ns). 62..78 CPU-s a corner now.

Left open:

- **The slices-on band step drives the output common mode to its clamps** (0.70 V, then vss for
  about 70 ns at tt) and takes up to 259 ns to settle: rows `settling_band_exc` and
  `settling_band_time` miss (150 mV and 135 ns) and stand in `signoff/pending`. Attempt 1,
  charge cancellation through capacitors from the decoder's slice enables into vbt and pgate,
  and attempt 2, the switched slices' lines left on the bias lines (tails on vbt, a load-gate
  precharge, the cascodes delayed), are recorded below; neither was kept (attempt 2 met both
  rows at four corners and the time row at all five). Levers not yet built: hold an off slice's tail-gate and
  load-gate lines near vbt and pgate instead of the rails (attempt 1's notes measure the tail
  side of it); a larger vbt reservoir with a faster servo and a class-AB OTA output on pgate;
  or switching the slices on one at a time (attempt 1's reverse kick, 40 mV on vbt from one
  slice's charge, suggests that one slice alone already exceeds 150 mV). Each moves node A's
  loading, the loop's margin or the decoder, and would be checked against the cmloop, cm, im3
  and shape rows.
- The steps covered are the bench's seven; single-slice-on steps (1000 -> 850, 850 -> 700) and
  trim steps in the other bands are not run (a single slice switching on shares a third of the
  charge of the step that is run).
- The power-down pin of finding 25 is other work: the merge adds `pd` to the bench's instance,
  tied low.

## Attempt 1 on the step to a narrower band (charge cancellation; not kept)

**What was built** (commit 1de55d4). Six cap_cmim in `spice/puffin_core.sp`, a schematic element
at the core level outside every drawn block (no layout holds them): from each slice enable sl_k
into vbt, C_tk = 150 fF (9.96 um square), and from each complement slb_k to pgate, C_pk = 206 fF
(11.67 um square), bottom plates on the decoder's buf_4 outputs. The decoder turns slice k+2 on
while k < 5 - band (`rtl/decoder.sv`): at 1000 -> 600 MHz sl0..sl2 all rise and slb0..slb2 fall,
so the caps give vbt the charge the tail-gate lines take and take from pgate the charge the
load-gate lines bring; each step to a wider band turns one slice off (600 -> 700 sl2, 700 -> 850
sl1, 850 -> 1000 sl0), and the caps then move their charge the other way.

**Sizing, from the charge the lines take.** The block deck `benches/blocks/slice_charge.sp`
(new; run by `signoff sim benches/blocks/slice_charge.toml charge --corner C`, a row-free
configuration with gm_core, bias_core and cmfb extracted) starts from the 1000 MHz band's
operating point, holds vbt and pgate with 1 uF each, switches the three slices on at once and
then off one at a time, and integrates the current at the core's vbt and pgate pins. Per slice
(on: taken from vbt, given to pgate, as the slices switch on; off: same signs, one slice off):

| corner | vbt / pgate / vdd (V) | tail line on / off (fC) | load line on / off (fC) | C_tk / C_pk asked (fF) |
|---|---|---|---|---|
| tt | 0.416 / 0.594 / 1.20 | 180.4 / 9.4 | 247.5 / 15.0 | 150.3 / 206.2 |
| slow_cold | 0.504 / 0.455 / 1.14 | 248.3 / 10.7 | 266.4 / 17.0 | 217.8 / 233.7 |
| fast_hot | 0.319 / 0.740 / 1.26 | 113.2 / 8.1 | 225.3 / 15.2 | 89.8 / 178.8 |

At tt the lines read 433 fF (tail, charge over vbt) and 410 fF (load, charge over vdd - pgate);
the 0.77 pF of the charge balance above overstates the load line (the pgate level it used
already held the loop's own rise after the clamp). When a slice switches off its lines' charge goes to the rails through
xm8 and xm11; only 8..17 fC of switch coupling reaches the bias lines. Sized at tt, the caps
return, with the cap corner (x1.1 at wcs, x0.9 at bcs) and the supply, 100 / 76 / 151% of the
tail line's charge and 100 / 97 / 104% of the load line's at tt / slow_cold / fast_hot: the tail
line's charge grows faster than vbt (its gate capacitance rises through moderate inversion),
which a kick in proportion to vdd cannot follow; the load side follows within 4%.

**Figures** (mV / ns), settling bench, `signoff sim signoff/puffin_ladder.toml settling --corner C
--out build/st_C`, gm_core, bias_core, cmfb and out_follower extracted, the banks schematic.
"Before" is the same command on d7f1ff9 (the table above is of 0a2a120, before cmfb, the
followers and bias_core were drawn); "attempt 1" on 1de55d4 (tt run twice, the same figures).
The two passive-crossing corners were not run.

| step | tt before | tt attempt 1 | slow_cold before | slow_cold attempt 1 | fast_hot before | fast_hot attempt 1 |
|---|---|---|---|---|---|---|
| band 600 -> 700 | 92.6 / 44.5 | 243.3 / 98.4 | 85.1 / 66.2 | 183.2 / 103.9 | 84.6 / 41.7 | 207.3 / 99.3 |
| band 700 -> 850 | 87.7 / 43.1 | 286.8 / 100.7 | 69.6 / 67.5 | 208.9 / 97.4 | 91.3 / 40.8 | 249.7 / 99.9 |
| band 850 -> 1000 | 80.4 / 43.3 | 323.6 / 103.1 | 76.4 / 73.0 | 233.3 / 95.4 | 65.4 / 40.0 | 290.1 / 99.5 |
| band 1000 -> 600 | 359.6 / 214.9 | 301.7 / 82.7 | 346.3 / 263.4 | 207.5 / 132.2 | 323.1 / 157.1 | 208.1 / 47.9 |
| trim 4 -> 0 | 45.9 / 2.8 | 46.0 / 2.8 | 30.3 / 2.7 | 30.5 / 2.8 | 60.7 / 2.7 | 60.6 / 2.7 |
| trim 0 -> 7 | 58.2 / 14.9 | 63.0 / 3.0 | 37.7 / 8.4 | 43.3 / 2.8 | 81.6 / 12.6 | 83.6 / 2.8 |
| trim 7 -> 0 | 100.6 / 3.7 | 100.6 / 3.8 | 75.2 / 2.8 | 75.2 / 2.8 | 123.3 / 3.6 | 123.3 / 3.7 |

Against the rows at the three corners: `settling_band_time` (135 ns) is met, 103.1 / 132.2 /
99.9 ns, and `settling_band_exc` (150 mV) is missed, 323.6 / 233.3 / 290.1 mV, now on the steps
to a wider band; `settling_band_off_exc`, met before (92.6 / 85.1 / 91.3 mV), is missed by the
same figures; `settling_band_off_time` is met (103.9 ns at most, 73.0 before); the trim rows
are met as before. The trim 0 -> 7 step settles within 3 ns at every corner run (8..15 ns
before): not traced.

**Why it failed.** From hand-run copies of the tt deck that `signoff sim` wrote, with vbt, pgate
and node A saved (their settling figures equal the table's):

1. *The reverse kick.* At a slice-off step the lines' own charge goes to the rails, but the caps
   move theirs onto the shared lines: at 700 -> 850 vbt falls 40 mV within 0.5 ns and pgate
   rises 22..29 mV; node A rises to 1.03 V and then, vbt back within 20 ns but pgate only after
   50 ns, falls to 0.43 V: the output reads 0.56 V, then 0.06 V. Copies with one set of caps
   left out (tt): pgate's caps alone give 217 / 235 / 249 mV on the three steps to a wider band
   (360 mV / 185 ns on the narrowing step), vbt's alone 261 / 268 / 272 mV (341 mV / 141 ns).
   Either side alone breaks the wider-band steps: a capacitor from the enables onto a shared
   line does this whatever its size, since the lines' exchange is one-sided and the caps' is not.
2. *The kick leads the lines.* The edge reaches vbt through C_tk about 0.5 ns before xm7 has
   charged the tail lines: at 1000 -> 600 vbt jumps to 0.526 V (+110 mV) and pgate dips to
   0.571 V; once the lines have charged vbt sits at 0.380 V, 36 mV low (about 170 fC short on
   its 4.7 pF; not traced, the servo's answer to the spike is the likely sink), and pgate at
   0.595..0.604 V (without the caps 0.290 V and 0.672 V). The 36 mV still takes node A to 1.13 V
   for 10 ns: 302 mV at the output, within 5 mV after 83 ns.
3. *The corners.* The tail side cancels 76% at slow_cold and 151% at fast_hot (above).

What the runs say a cure must reach: the output moves about 6..7 mV for each mV that vbt is
held off for the servo's 20 ns, and about 10..12 mV for each mV of pgate held for the loop's
50 ns; for 150 mV the lines must stay within about 20 mV (vbt) and 12 mV (pgate), that is the
three slices' charge cancelled to within about 100 fC on vbt and 130 fC on pgate, at every
corner and in both directions. (A larger vbt reservoir alone would need 27..37 pF for 20 mV.)

**The loops with the added load** (block decks `benches/blocks/bias.sp` and `cmfb_loop.sp` at tt
through a row-free copy with bias_core and cmfb extracted, slices schematic, 3 x C_tk added on
vbt and 3 x C_pk on pgate): bias servo phase margin 79.07 deg against 78.99 (worst, two slices
on), crossover 24.0 against 26.5 MHz, start-up error 3e-5 mV both; common-mode loop 66.75 deg
against 66.91 (worst, two slices on), crossover 8.48 against 8.81 MHz. Neither loop is at risk.

**Not kept.** The commit of this note removes the six capacitors from `spice/puffin_core.sp`
(it is d7f1ff9's again); `benches/blocks/slice_charge.sp` stays. The rows stay on
`signoff/pending`.

**What a second attempt would change.**

- *Tail side: leave the tail-gate line on vbt.* In gm_slice_sw the cascodes (gate en) and the
  bleeds (gate lg, at vdd while off) already cut an off slice's current, so its tail-gate line
  can stay on vbt in both states (xm7 on, xm8 off). A probe (`slice_charge.sp` on the schematic
  core with xm7's gate at vdd and xm8's at vss, through a copy of the row-free configuration):
  the line then gives 43 / 57 / 72 fC to vbt (slow_cold / tt / fast_hot) when the slice switches
  on and takes the same when it switches off (the tails' channel between triode at no current
  and saturation), against 162 fC on and 2 fC off for the schematic core as it is at tt. The
  remainder is symmetric, so a capacitor from slb_k into vbt (about 47 fF) cancels it in both
  directions, to within 16..19 fC a slice over the three corners. To check: the pair's inner
  nodes, at vss while off, charge from node A through the cascodes at turn-on; the off slices'
  input capacitance with the pair's channel formed; node A's row; gm_core's layout.
- *Load side: no return at turn-off.* The load-gate line must go to vdd while off (the loads
  sit on node A), so its exchange stays one-sided. C_pk at the core level follows the corners
  within 4%; its plate should fall with the turn-on edge and rise slowly at turn-off: a skewed
  inverter per slice (a strong NMOS pull-down from sl_k, a long-channel PMOS pull-up giving a
  rise of a few hundred ns), so that the 247 fC comes back as about 1 uA, which the OTA's 15 uA
  absorbs.
- *Timing.* Each kick should follow its line's charging (the switch's on-resistance with the
  line, about 0.5 ns), e.g. its plate driven through a resistor of that time constant;
  otherwise the spike of item 2 returns.

## Attempt 2 on the step to a narrower band (lines left on the bias; not kept)

**What was built** (commit 33d76cf; gm_slice_sw and gm_core's layout, one capacitor per slice at
the core level). In each switched slice (gm_slice_sw):

- *Tails on vbt in both states.* The tail-gate switches xm7/xm8 are gone and the tails' gates sit
  on vbt: an off slice's current is cut by its cascodes (gate en at vss) and its bleeds (gate lg
  at vdd). What the line still moves is the tails' channel between triode at no current and
  saturation; a 52 fF cap_cmim (5.85 um square) from each slb_k into vbt in `spice/puffin_core.sp`
  (the core level, no layout) cancels it in both directions.
- *Load-gate precharge.* A 435 fF cap_cmim (xcx, 12.2 x 23.6 um) from the load-gate line lg to a
  node kp, the output of a skewed inverter on en (xm16 4/0.13 um NMOS, kp falls in about 0.4 ns;
  xm17 1/0.13 um PMOS, kp rises in about 1.5 ns). At turn-on kp falls while the transmission gate
  is still off (its NMOS conducts once en is above pgate + VT, its PMOS once enb is below pgate -
  VT), so the line comes down towards pgate on its own capacitor's charge before it joins pgate;
  at turn-off the gate opens before kp rises, so xcx's charge goes onto the isolated line, which
  xm11 holds at vdd, and none comes back to pgate (attempt 1's reverse kick). The size is the
  line's charge at tt over pgate, 247.5 fC / 0.594 V.
- *Cascode gates through 2 kohm* (xrcg, rppd 1 x 7.51 um): added after the first runs (below);
  the cascodes turn on about 0.5 ns after the loads and bleeds.

`layout/gm_core.py` drew them: the three cmim over the switch columns' lower half (only Metal3
lanes and Metal4 lines there, under the plates), each top plate strapped on TopMetal1 down to its
lg line, each bottom plate tabbed down to its inverter below it (with its own ptap, n-well and
ntap); the resistor in the slot the tail-gate switches left, the cascode-gate lines on the
column's free lane; en run on Metal2 to the inverter. `signoff run signoff/gm_core.toml --only
drc,lvs` on that tree: DRC clean, LVS match; the cell 273.5 x 102.8 um (0.8 um taller, the straps
reaching the lowest lg line). The gm_core row bench at tt (`signoff sim signoff/gm_core.toml rt
--corner tt`, extracted): Gm x R_T 1.4549 / 1.2915 / 1.3038 / 1.0715 V/V and node A 1010.1 fF per
side in the 1000 MHz band, the same as on 7e3138e to the last digit. The gm_core sign-off with its
planted fault was not run; its patch still applied.

**The charge left, per slice** (`signoff sim benches/blocks/slice_charge.toml charge --corner C`
on 33d76cf, gm_core, bias_core and cmfb extracted; the core-level 52 fF is outside this deck, so
the tail column is what it cancels: 52 fF x vdd with the cap corner is 62 / 65 / 59 / 72 / 53 fC):

| corner | vbt / pgate (V) | tail line on / off (fC) | load line on / off (fC) |
|---|---|---|---|
| tt | 0.416 / 0.594 | -62.4 / 62.4 | -1.7 / 14.9 |
| slow_cold | 0.504 / 0.455 | -46.1 / 46.4 | +58.6 / 17.2 |
| fast_hot | 0.319 / 0.740 | -80.9 / 81.1 | -55.5 / 15.1 |
| fast_rbcs_cwcs | 0.319 / 0.740 | -81.5 / 81.5 | -119.8 / 15.3 |
| slow_rwcs_cbcs | 0.504 / 0.455 | -46.1 / 46.2 | +97.6 / 17.2 |

The tail side is symmetric at every corner (negative on: the line gives vbt charge as the slice
turns on) and the cancel leaves 0..22 fC a slice (attempt 1: 113..248 fC taken at turn-on, 8..11
returned). The load side no longer returns anything (15..17 fC at turn-off, the gate's own
coupling, as before) and at tt it cancels to 1.7 fC; over the corners it does not follow: xcx's
charge is C_x x pgate, the line's about 0.41 pF x (vdd - pgate), and the cmim's corner adds
+-10%, so the residual runs from 120 fC too much (fast MOS, caps wcs) to 98 fC too little (slow
MOS, caps bcs).

**Figures** (mV / ns), settling bench, `signoff sim signoff/puffin_ladder.toml settling --corner C
--out build/st_C`, gm_core, bias_core and cmfb extracted, output followers and banks schematic.
"Before" is the same command at tt on 7e3138e (main); 2a is the tree without the cascode-gate
resistor and with a 47.7 fF (5.6 um) tail cancel; 2 is 33d76cf.

| step | tt before | tt 2a | slow_cold 2a | tt 2 | slow_cold 2 | fast_hot 2 | fast_rbcs_cwcs 2 | slow_rwcs_cbcs 2 |
|---|---|---|---|---|---|---|---|---|
| band 600 -> 700 | 94.1 / 44.4 | 96.6 / 39.3 | 88.3 / 32.9 | 60.2 / 35.1 | 64.6 / 30.6 | 51.6 / 52.8 | 51.4 / 51.3 | 66.4 / 33.6 |
| band 700 -> 850 | 89.5 / 43.1 | 66.7 / 38.4 | 58.1 / 35.3 | 33.5 / 29.3 | 56.6 / 32.0 | 43.7 / 49.8 | 49.9 / 42.6 | 41.2 / 35.0 |
| band 850 -> 1000 | 82.1 / 43.2 | 68.9 / 38.4 | 76.4 / 41.6 | 42.4 / 29.4 | 61.4 / 37.7 | 63.1 / 48.1 | 68.9 / 40.5 | 48.3 / 39.7 |
| band 1000 -> 600 | 359.8 / 214.8 | 229.7 / 53.1 | 263.1 / 80.8 | 108.7 / 38.4 | 46.6 / 86.8 | 109.0 / 70.1 | **251.5** / 81.8 | 149.7 / 72.6 |
| trim 4 -> 0 | 46.8 / 2.7 | 46.7 / 2.7 | - | 46.8 / 2.8 | 30.9 / 2.8 | 61.4 / 2.6 | 61.7 / 3.5 | 30.6 / 2.7 |
| trim 0 -> 7 | 59.5 / 14.8 | 65.9 / 3.4 | - | 66.0 / 3.5 | 44.2 / 2.8 | 88.5 / 2.8 | 89.5 / 3.6 | 43.5 / 2.7 |
| trim 7 -> 0 | 103.3 / 3.7 | 103.3 / 3.6 | - | 103.2 / 3.7 | 77.0 / 2.8 | 125.8 / 3.6 | 127.1 / 3.7 | 76.6 / 2.8 |

Against the rows: `settling_band_time` (135 ns) is met at all five corners, 38.4..86.8 ns;
`settling_band_exc` (150 mV) is met at four, 46.6..149.7 mV, and missed at fast_rbcs_cwcs, 251.5
mV; the steps to a wider band fall to 33.5..68.9 mV and 29.3..52.8 ns (rows met, as before); the
trim rows are met as before (the trim 0 -> 7 step again settles within 4 ns, 8..15 ns before, as
in attempt 1: not traced). 2a at slow_cold: the trim steps at most 76.9 mV and 2.8 ns. 2a at tt
took 99 CPU-s (`/usr/bin/time`); the others were not timed.

**Why 2a missed at tt, and the cascode-gate resistor.** A copy of the tt deck that `signoff sim`
wrote, with pgate, vbt, node A and one slice's lg and kp saved: at 1000 -> 600 pgate stayed within
2.5 mV of its level and vbt within 7 mV, so the bias lines were held, but node A's common mode
fell from 0.778 to 0.605 V within 0.5 ns of the edge and rang for 2 ns (the output 0.127 V at 1
ns, -220 mV), then rose 60 mV as the loop took up pgate's last 5 mV over 50 ns. With the tails on
vbt an off slice's inner nodes (the pair's drains and sources) sit at vss, and the cascodes,
turning on with en before the loads and bleeds, charged them from node A (an estimate:
about 0.7 pF per side over 0.45 V for three slices). The same deck with an ideal 2 kohm from each en into its slice's
cascode gates (the extracted netlist edited): 83.3 / 53.0 on the narrowing step and 70.1, 33.2,
32.2 mV on the others. So xrcg was drawn (rppd, its body in the freed tail-switch slot), and the
tail cancel resized from the charge measured (62.4 fC at tt: 52 fF).

**Why 2 missed.** At the fast corners the precharge cancels more than the line brings (pgate is
high, the loads' overdrive small) and at the slow ones less; the cap corner moves C_x the other
way from what each crossing needs. The excursion grows about 2 mV for each fC a slice of residual
(fast_hot -55.5 fC: 109 mV; fast_rbcs_cwcs -119.8 fC: 251.5 mV; slow_cold +58.6 fC: 46.6 mV;
slow_rwcs_cbcs +97.6 fC: 149.7 mV), on a floor of about 100 mV at tt where the residual is 2 fC
(the turn-on transient itself). A C_x scaled by k leaves 345k - 225 fC at fast_rbcs_cwcs and
266 - 169k fC at slow_rwcs_cbcs (the line's charge from attempt 1's table); holding them to the
residuals that met beside them (55.5 fC at fast_hot, 97.6 fC at slow_rwcs_cbcs) needs k <= 0.81
and k >= 1.0, so no single size meets both crossings.

**Other checks, on 33d76cf.** Off slices draw no current with their tails on: a copy of the
slice_charge deck (operating point in each band, an ammeter in each switched slice's vss, gm_core
schematic, bias_core and cmfb extracted; not committed) reads 0.0072 / 0.00018 / 0.41 uA per off
slice at tt / slow_cold / fast_hot, against 0.0058 / 0.00009 / 0.33 uA on 7e3138e (the off
cascodes' leakage into the inner nodes, now held at vss); on slices 2164 / 2252 / 2110 uA, the
same. At slow_cold the deck's second step found a point with vbt at 0.6 mV (the bias off, reached
from the previous band's point; not traced, the other steps and corners were normal). Power-down
was not run: vbt goes to vss in power-down (bias_core's xmpd4), and the off slices' tails with
it. Not run either, since the row was not met at every corner: main, powerdown, startup, cm,
cmloop, the loops' block decks, and the gm_core sign-off with its fault. Not measured: the input
capacitance an off slice adds in the 700..1000 MHz bands with its pair's channel formed (the
tails hold its sources at vss; an estimate from the pair's gate area: about 0.16 pF per side a
slice, against the 50 ohm source).

**Not kept.** The commit of this note returns gm_slice.sp, gm_core.sp, puffin_core.sp and
layout/gm_core.py to 7e3138e; the rows stay on `signoff/pending`.

**What a third attempt would change.**

- *Keep 2's tail side and cascode delay*: both held at every corner (the tail residual 0..22 fC a
  slice, the inner nodes charged from vdd).
- *A load-line precharge that follows vdd - pgate.* The line should arrive where the loads
  conduct, not at C_x x pgate: e.g. precharge it for a fraction of a nanosecond from a replica
  (a diode-connected PMOS at the loads' density fed from a tail copy on vbt, with a reservoir)
  before the gate joins it to pgate; its mismatch to pgate (tens of mV on 0.4 pF) is 10..20 fC. A
  fixed capacitor from a rail-to-rail edge gives C x vdd (attempt 1, follows within 4% but
  returns its charge at turn-off) or C x pgate (attempt 2, one-sided but off by -120..+98 fC).
- *The floor at tt* (about 100 mV with the load line cancelled): the cascode delay was sized by
  one ideal-resistor run; 4 kohm or a delay on the loads' side was not tried.

# Part six: the capacitor banks drawn

## The leaf drawn, and why

The units (`cap_unit`, `cap_fixed`, `term_unit`, `term_fixed`) are parametrised subcircuits:
each instance of c2_bank and c1_bank carries its own c (and fe) or g, and its sizes follow from
the unit's `.param` formulas. A GDS is one size, and `signoff help drawn` holds a drawn cell to
its own schematic by LVS (sizes within 1%) and simulates its extraction in place of the cell;
a unit drawn once could not stand for its 19 or 20 sizes. So the leaf is each bank whole:
`layout/cap_bank.py` reads the bank's instance lines from `spice/<bank>.sp` (as written by
`python3 -m model.banks`) and evaluates each unit's formulas of `spice/cap_unit.sp` and
`spice/term_unit.sp` at that instance's parameters, every device snapped to the 10 nm grid (within
0.2% of the schematic). The models configuration lists c2_bank and c1_bank as leaves; their
schematics are the bank file and the two unit files (LVS flattens the units with their
parameters). The generator writes the banks without their wire estimates (15 fF per side each),
so that the drawn bank and its schematic match; while the whole circuit simulates the banks as
schematics (below), those 15 fF per side sit in `spice/puffin_core.sp`'s wire loads at nodes B
and C.

Floorplan: one column per unit; the p half above the differential axis and the n half its
mirror image (the PCells placed mirrored), so each side sees the same plate, switch and wire;
the NMOS series switch and the shunt's PMOS switch sit on the axis (their odd finger counts give
both terminals the same strips); each cmim's top plate (TopMetal1) faces p or n through a short
strap to its TopMetal1 rail, its bottom plate (Metal5) is the inner node x or y, reached on a
Metal3 lane from the switch; the loss unit switched by a segment net stands beside that segment's
cap unit and shares its gate net on Metal4 across the axis. Long rppd bodies are odd numbers of
straight segments in series. The script is 476 lines.

## Failures and fixes

1. LVS: 13 of the 16 top plates per side were open. Cause: the cmim PCell centres its via
   array and insets its own TopMetal1 by up to 0.6 um for sizes off the via pitch; a strap drawn
   to 0.1 um from the MIM's edge missed it. Fix: the strap starts at the plate's middle and takes
   the PCell's own TopMetal1 box (read from the cell).
2. DRC: NW.b and NBL.b where a loss unit's n-well followed its cap unit's (0.5 um apart), and
   Pin.f_M3 where a gate lane began at the label's centre. Fix: 2 um more before a loss unit;
   the lanes reach 0.3 um past their label.
3. The first extraction loaded each rail side with 146 fF (c2_bank), about 60% more than the
   plates' own fringe. Cause: the plates stood on a common bottom line and the tall TopMetal1
   straps of the small plates ran over bare substrate. Fix: every plate ends next to its rail
   (short straps); with a 2 um rail, 17 fF less at node B.
4. The model bench simulated each unit on and off through the units as leaves; they are no
   leaves now. Fix: the bench reads each drawn bank whole, as it reads the core, at every band
   and code (one deck, pins by `alter`), fitted as one switched admittance per code (a plain
   shunt form left the 1000 MHz band's fitted bandwidth 0.996% from the sampled one, against
   the bench's 1% limit; the switched form 0.32%).
5. Not fixed: the drawn banks load nodes B and C far above the value table's estimate (below).

## Figures (extracted, tt)

`signoff run signoff/banks.toml` on c8a58ec: DRC clean, LVS match, c2_bank 432.7 x 102.6 um
(44,412 um^2), c1_bank 403.7 x 73.8 um (29,808 um^2); extracted wiring 993 / 890 fF in all.
Per side (build/extracted, `signoff extract`): c2_bank p 142.3 fF, n 142.4 fF (98.2 fF of it
to vss); c1_bank p and n 110.8 fF (78.8 fF to vss); p to n 9.7 / 7.4 fF. The mirror holds the two
sides within 0.1 fF. Of the 98 fF to vss at p, about 40 fF is the top plates' edge to the
substrate, which Magic takes as unshielded by the Metal5 bottom plate under it (an isolated
30 x 30 um cmim extracts 4.1 fF from its top plate to the substrate); the rest is the rails, the
straps and the rppd ends.

Each bank alone, differential, mid code, 600 MHz (benches/blocks/banks.sp; `signoff sim
signoff/banks.toml banks --corner tt`, extracted, and with `--schematic`), against the value
table's node total less what else is at the node (the wire from the coil pads; at node C also
the follower's input, 107 fF):

| band (MHz) | c2_bank extracted / schematic / table (fF) | c1_bank extracted / schematic / table (fF) |
|---|---|---|
| 600 | 4354 / 4239 / 4247 (+2.5%) | 2253 / 2165 / 2171 (+3.8%) |
| 700 | 2973 / 2817 / 2824 (+5.3%) | 1826 / 1725 / 1731 (+5.5%) |
| 850 | 1996 / 1808 / 1815 (+10.0%) | 1300 / 1183 / 1188 (+9.5%) |
| 1000 | 1484 / 1278 / 1285 (+15.5%) | 960 / 831 / 837 (+14.8%) |

The rows `c2_bank_c_B`, `c1_bank_c_B` hold each figure to the table +-5% at tt: 600 met, 700,
850 and 1000 MHz unmet (`signoff/pending`; SIGNOFF OPEN). Where the excess comes from (c2_bank,
1000 MHz band, the extracted netlist simulated with groups of its capacitors removed, hand-run
decks of the same bench): 203 fF in all, 60 fF on the p and n nets themselves, 106 fF on the
units' inner nodes x and y (the open switches' drain and source strips side by side, 14.5 fF
across the s3 unit's 132 um switch, and the bottom plates to the substrate, seen through 2c),
the rest on the loss branches' inner nodes (the open PMOS's strips). It grows as segments turn
off: the 600 MHz band (all on) has 118 fF. The trim's reach (code 7 less code 0) is 12-16% short
of 49% of the explicit capacitance extracted (8-10% on the schematic, the off sub-units'
residual).

Nodes B and C in the whole circuit (nodes bench, tt, mid code; `signoff sim
signoff/puffin_ladder.toml nodes --corner tt`): before (the tree of 8ea1457, banks schematic with
15 fF per side of estimated wire) cb 4251 / 2829 / 1821 / 1290 fF and cc 2286 / 1846 / 1304 /
952 fF for 600 / 700 / 850 / 1000 MHz; after (c8a58ec, banks extracted) cb 4359 / 2978 / 2000 /
1489 fF and cc 2367 / 1939 / 1413 / 1074 fF: +108..+199 fF at B and +81..+122 fF at C, where the
estimates they replace were 7.5 fF (differential).

## The whole circuit with the banks extracted (tt)

`signoff sim signoff/puffin_ladder.toml BENCH --corner tt`, before on 8ea1457 (gm_core extracted,
banks schematic) and after on c8a58ec (gm_core and both banks extracted); CPU seconds (user) of
the whole `signoff sim` command:

| bench | figure | before | after |
|---|---|---|---|
| response (24 / 34 s) | f3, mid code (MHz) | 586.9 / 685.1 / 827.5 / 968.6 | 574.1 / 661.9 / 784.0 / 897.2 |
| | shape (dB, row 0.5) | 0.506 / 0.357 / 0.381 / 0.737 | 0.627 / 0.498 / 0.640 / 0.864 |
| nodes (21 / 30 s) | cb, cc | above | above |
| trim (337 / 349 s) | main_bw_tt (MHz, 570/665/807.5/950 at least) | 587.5 / 685.3 / 827.9 / 969.4 | 574.6 / 662.6 / 784.1 / 897.5 |
| | trim_range_lo (dB, 0.3 at least) | 2.08 / 1.85 / 1.45 / 0.98 | 1.65 / 1.26 / 0.46 / -0.53 |
| | bw_trimmed (MHz) | 587.6 / 716.2 / 862.0 / 1002.9 | 602.7 / 711.5 / 858.0 / rejected |
| model (-, 107 s) | model against circuit, f3 (%) | - | +0.17 / +0.18 / +0.18 / +0.15 |
| | shape_err (dB) | - | -0.050 / -0.026 / -0.029 / +0.004 |

After: main_bw_tt_700, _850 and _1000 and trim_range_lo_1000 miss at tt, and production trim
rejects the 1000 MHz band (code 0 stays 0.53 dB below -3 dB), so bw_trimmed_1000, dc_gain_1000,
peaking_1000 and shape_trim_1000 print no figure; they are on `signoff/pending`. The other
benches and corners were not run on c8a58ec. The extraction costs each whole-circuit run about
40% more CPU in the AC benches (response 24 to 34 s, nodes 21 to 30 s) and 4% in the trim bench
(337 to 349 s), from the banks' 1,833 extracted capacitors (724 in c2_bank, 1,109 in c1_bank).

What it would take: the value table's loading read again on the extracted banks (`python3 -m
model.design --nodes` on the after run gives cb 219 / 342 / 437 / 497 fF and cc 287 / 326 / 379 /
419 fF) refits tt, but its explicit capacitance in the 1000 MHz band falls to 0.792 pF (C2) and
0.533 pF (C1), and the trim acts on that part alone: the table misses its own bound (code 7 at
fast_hot, 1000 MHz band, 0.16 dB from -3 dB against 0.3), so `make banks` does not write it, and
it was not kept. Either the banks' own parasitics come down (the open switches' strips scale with
the Q >= 50 widths) or the trim reaches further (a larger step, or sub-units sized for the
off residual); neither is done here.

## The whole circuit keeps the banks schematic

With the banks extracted the whole circuit misses rows it meets with them schematic (above), and
the refit that would take the extra loading in is blocked. So `signoff/puffin_ladder.toml` lists
c2_bank and c1_bank as leaves without a layout key: every whole-circuit row simulates them as
their schematics, with the 15 fF per side of wire estimate each moved into
`spice/puffin_core.sp` (xwbp/xwbn 10 -> 25 fF, xwcp/xwcn 15 -> 30 fF, the same nodes and
totals as before). The drawn banks are signed off on their own (`signoff/banks.toml`, SIGNOFF
OPEN on the capacitance rows). Only gm_core is extracted in the whole-circuit runs.

## Left open (part six)

- The rows above (`signoff/pending`): the banks' capacitance in the 700..1000 MHz bands; the
  whole circuit on the extracted banks (untrimmed bandwidth, the 1000 MHz band's trim at tt,
  every other corner and bench not run), which waits on the banks' own parasitics coming down or
  a trim that reaches further, and then a refit.
- The value table refitted on the extracted banks (blocked by its trim bound at fast_hot).
- A planted layout fault for the banks (like gm_core's dummies on node A) is not built.
- A small module shared by layout/gm_core.py and layout/cap_bank.py (placing a PCell, a via stack, a
  label): the two scripts keep their own copies of these few functions, so gm_core's drawn cell
  stays byte for byte as signed off. (Closed later: both draw on `layout/kit.py` with their cells
  unchanged; "The layout scripts on kit.py" below.)
- Magic's top-plate fringe (about 20 fF differential at node B) is in the figures above; the
  kit's extraction rules are taken as they are.

# Part seven: power-down (the pd pin)

Architecture section 12, "Later in phase three"; design review finding 25. Runs here are
`signoff sim signoff/puffin_ladder.toml powerdown --corner C` (gm_core extracted, every other
block schematic, 600 MHz band, mid code): "the bench's first cut" on the working tree before
a8b9e2c (the circuits below as they then stood, the bench with pd high 1 us), the figures of the
built design on the tree of 9abced1 (a8b9e2c with the entry figures added to the bench).

## What was built

- **The pin and the decoder.** pd (CMOS static, high: power-down) goes into the decoder, which
  passes it on as pdo (buffered) and pdb and holds the switched slices' enables off. The bank
  enables keep band and trim: with every ladder node at vss the banks draw nothing, and the ladder
  is set for its band the moment pd falls. gm_core is unchanged: slices 0 and 1 have no enable
  of their own and turn off through their bias lines.
- **Bias block.** A PMOS switch opens the iref pin (on, 10 uA at VSG = the diode's 0.8..1.0 V,
  about 10 mV across it, outside the mirror); the reference gate line, vbt, vbs and the servo's
  vxr go to vss; vpl and vbp to vdd; the vcn divider (10 uA across the supply) opens at its top,
  its switch's 103 ohm at tt (1.03 mV, first bench cut) taken out of the upper rppd (77 -> 76.8 um).
- **Common-mode loop.** pgate to vdd, mid to vss (node A through the termination halves, nodes
  B and C through the coils: the followers' gates at vss); the follower boost's sense gate off
  vocm and to vss, its diode node to vdd.
- **Outputs.** Each tied to vocm by an NMOS switch (1u/0.13u): zero differential at the ADC's own
  common mode. Outputs at vss were the other choice: the followers would then sit at VGS = 0 with
  the whole supply across them (800 um at L = 0.13 um, the leakiest devices of the macro); at vocm
  they are cut off by 0.35 V, and only the sinks (L = 0.5 um, 0.35 V across) leak, from vocm.
- **Loading.** No switch on node A, B or C. Outputs about 0.7 fF each (0.36 fF drain junction at
  the tt operating point, schematic, and overlap); mid about 1.2 fF; pgate 1.2 fF on 10 pF. pd low
  changes nothing measurable (`signoff sim ... response main --corner tt` on a8b9e2c against its
  parent 8ea1457): -3 dB frequencies within 0.004%, shapes within 0.001 dB, rejection 45.15 dB
  both, the 200 MHz tone 32.097 against 32.101 mV; the model bench at tt reads the same on both
  (model_B 0.08 / 0.13 / 0.23 / 0.31%, shape_err_B -0.012 / -0.014 / -0.049 / -0.062 dB); bias
  servo 82.0 deg and startup 346.7 mV at tt as in doc/crossings.md and the run.

## Figures (9abced1)

| corner | supply, pd high (uA) | vocm pin (nA) | output CM peak as pd rises (mV) / settled after (ns) | wake-up (us) | gain change (dB) |
|---|---|---|---|---|---|
| tt | 0.085 | 60 | 719 / 20 | 0.684 | -0.002 |
| slow_cold | 0.0081 | 0.6 | 646 / 30 | 0.897 | +0.002 |
| fast_hot | 1.82 | 2781 | 678 / 16 | 0.538 | +0.007 |
| fast_rbcs_cwcs | 1.82 | 2781 | 713 / 17 | 0.624 | +0.006 |
| slow_rwcs_cbcs | 0.0081 | 0.6 | 637 / 27 | 0.786 | +0.003 |

What leaks with pd high (schematic operating point with pd high, a hand-made deck on the same
tree): tt 73 nA (slices' PMOS loads 13, decoder 6), slow_cold 7.1 nA (0.6, 0.4), fast_hot
1.83 uA (0.70, 0.33); the drawn core adds 12 / 1 nA at tt / slow_cold. The rows hold 10 uA at tt
and three times that leakage elsewhere (0.025 uA slow, 5.5 uA fast); wake-up 1.2 us (the sum of
the reference's start, the load-gate line's slew and four loop time constants, 0.83 us at
slow_cold, with 40% for the slew current and the capacitance estimate); gain within 0.1 dB.
As pd rises the outputs first rise with node A (the tails turn off within nanoseconds, the
loads only as pgate's 10 pF charges to vdd) and then sit at vocm: the ADC sees a common-mode
bump of 0.29..0.37 V for 16..30 ns, with no differential.

## Failures on the way (power-down)

1. **The tail servo woke into a dead state.** First bench cut, tt: after pd fell the tail line
   vbt stayed at vss for 0.3 us and came up only 0.9 us later; meanwhile the loads came on before
   the tails, node A rose to 0.9 V and fell to 0.1 V, the output common mode fell to 0, rose to
   0.46 V and was within 10 mV only 1.4 us after the edge. Cause: the vcn divider was switched at
   its foot, so vcn sat at vdd in power-down and vxr floated up to 0.92 V behind the off replica
   input and its off sink; at wake-up vxr stayed there (xmi off with vcn back at 0.8 V, the sink
   off with vbt low), and the servo OTA, whose PMOS inputs need vxr well below vdd, had no tail
   headroom (its tail node at 1.20 V). Fix: the divider's switch at its top (vcn falls to vss and
   xmi is off) and vxr held at vss in power-down: vbt rises from the edge at the OTA's full
   current, wake-up 0.67 us (same bench).
2. **The boost's copy leaked into the grounded vbs line.** Bench at fast_hot: 2.06 uA with pd
   high, 0.25 uA of it through the vbs pull-down (by device, schematic operating point). Cause:
   with the sense gate at vss the boost's diode node floated, its diode carried the sense
   device's 24 nA of leakage and the 10.2x copy put 0.25 uA into vbs. Fix: its diode node to vdd
   (1u/0.5u PMOS, gate pdb): 1.82 uA.
3. **The supply current was read while the ladder was still discharging.** First bench cut, tt:
   averaged 0.8..1.04 us after pd rose, 76 nA, and 100 ns windows moved from +2.4 uA (into the
   supply) through 0 to -79 nA. Cause: the bank units' inner plates discharge through their
   100 kohm pull-downs (0.2 us time constant). Fix: pd high 3 us, the average over 2.5..3 us,
   where the residue is below a picoampere (85 nA at tt, as the leakage by device says).
4. **The offset's reference held the tone.** The differential level before power-down, taken as
   the mean over the tone's one period, read 0.18 / 0.36 mV at tt / slow_cold (the tone's start
   transient), against a settled offset of 1e-11 V (no mismatch in this bench). Fix: the
   differential output is held to its own settled value (4.4..4.5 us); the common mode keeps its
   value before power-down as its reference.
5. **The bench took 4 minutes.** First cut: 6 us at 0.5 ns steps, 12,900 points, 4 min of CPU
   at tt. Fix: the tone gated off at zero crossings outside its two one-period windows, steps of
   at most 10 ns (the wake-up and the tones take their own), pd high 3 us: 1,430 points, 65 to 75
   s a corner (10 s of it the operating point).
6. **The fixture's reference cannot be opened.** The fixture's ideal 10 uA source with 10 Mohm
   would lift an open iref pin by 100 V (into the PMOS switch's junction and vdd). The power-down
   bench's reference is a 10 uA source from vdd that runs out of headroom at the pin (a PMOS
   mirror's behaviour): the pin then rises to vdd and takes the switch's leakage, 0.15 nA at tt.

The planted fault (`tests/faults/pd_boost_on_vocm.patch`, the boost left out of the power-down
wiring, its sense gate on the vocm pin): 55.8 uA at tt, 2.07 uA at both slow corners, 170 uA at
both fast ones (the bench on a patched copy of the tree), against 10 / 0.025 / 5.5 uA.

## Left open (power-down)

- The vocm pin supplies the output sinks' leakage with pd high (2.8 uA at the fast corners); a
  reference that cannot source it moves the outputs' level in power-down with it.
- Wake-up is simulated in the 600 MHz band (the most gate capacitance on pgate and vbt) with the
  reference, vocm and the inputs present throughout; pd with the reference absent, and wake-up
  from a long power-down (hours: the floating plates' leakage) are not.
- The output bump as pd rises (0.64..0.72 V for 16..30 ns) could be removed by turning the
  loads off before the tails; it carries no differential signal and was left.

# The merged design, from the run (parts five to seven)

"The run" here is `.ci/run` on a clean clone of 18ea216 (empty HOME, 8 cores, shared/ beside it,
nothing else running): the termination trimmed with the capacitors, the settling bench, the
drawn banks signed off alone (the whole circuit keeps them schematic) and the pd pin. Exit 0 in
34 min 19 s, 12444 s user and 126 s system: 210 CPU-minutes (205 in the run of 8ea1457; the
settling and power-down benches add about 12 CPU-minutes over the five corners, and the faults
stage, now six items with the three pd fault entries, 502 s wall against 272). gm_core: SIGNOFF
PASS. banks: SIGNOFF OPEN (the six capacitance rows of the 700..1000 MHz bands). puffin_ladder:
SIGNOFF OPEN, 95 of 103 spec items met, faults 6 of 6 caught; the eight failed items are on
`signoff/pending`: shape_600, shape_700, shape_850, shape_1000, shape_trim_600,
shape_trim_1000, settling_band_exc and settling_band_time. Every other row is met at every
corner, the power-down rows among them (0.085 uA at tt, 1.82 uA at the fast corners, wake-up
0.896 us at worst, gain change within 0.007 dB). Against the run of 8ea1457 the shapes move by
at most 0.001 dB except shape_trim_1000 at slow_rwcs_cbcs (0.861 against 0.800 dB, code 4 both
times) and the 1000 MHz band's trimmed bandwidth there (1019.1 against 1009.4 MHz): the bias
block's power-down switches (the vcn divider switched at its top) are the only change on that
path; not looked into further. Open: CI over the 30 minutes and 180 CPU-minutes aimed at.

Crossings rerun at the end (`make crossings` on 036628b, doc/crossings.md, schematic): every deck
ran at every crossing; the block decks now carry the pd pins tied low, and their figures moved
from the run of ba9d8c2 by what the power-down switches and the bias block's divider switch
change (doc/crossings.md against its previous version).

# The cmfb drawn

## What was drawn, and how

`layout/cmfb.py` (373 lines, with `layout/kit.py`) draws the common-mode loop as one cell from
the kit's PCells: the replica follower and its sink, the OTA (tail, input pair, NMOS diodes and
their 3/8 copies, PMOS mirror), the four compensation cap_cmim on pgate, the two power-down
switches and the follower boost. follower_boost is a subcircuit of `spice/cmfb.sp` and not a
leaf of `signoff/puffin_ladder.toml` (its cells list names cmfb), so it is drawn inside the cell.
Every w, l and ng is read from `spice/cmfb.sp`; the script refuses an instance it does not draw
(a cparasitic wire estimate among them) and checks that every device is placed once.
`make layout` writes `build/layout/cmfb.gds`; `signoff/cmfb.toml` (kind analog, the five
corners of gm_core's configuration) signs it off with one row and the block deck
`benches/blocks/cmfb_drawn.sp`.

Floorplan (85.4 x 119.4 um, 10,192 um^2): the four cmim in 2 x 2 on top (83.2 x 86.2 um of
it), their top plates joined by a TopMetal1 cross in the 3.2 um gaps that comes down the middle
to pgate's track, their Metal5 bottom plates joined to vdd by a band over the vdd line and a
strap up each side; under them the PMOS row in one n-well (boost, pd switch and tail, then the
matched column), the channel (one Metal4 track per net, ten tracks, two of them shared by nets
whose spans are apart), the NMOS row and the vss line over the substrate tap row. Gates and
source/drain bars reach the tracks on Metal3 lanes on a 0.8 um grid.

Matching: the input pair (4 um fingers) and the PMOS mirror (2 um) are each one row A A B B B B A
A with their sources at both ends and a dummy finger beyond each end (gate and strips on the end
strip's net, which LVS drops as shorted); the NMOS mirror is three rows on the same axis, xm3/xm4
A A B B B B A A above and below (the lower row mirrored) and the copies xm5/xm6 A B B A A B
between them (drains at the ends, so the dummies there sit on d3 and pgate), every finger a 1 um
unit. The pair's column and the NMOS mirror's share one axis: d1, d2 and d3 run straight between
them on Metal3, with the tail's lane between d1 and d2. The caps are one 2 x 2 array, symmetric
about the strap.

## Changes to the schematic

- The seven `xw*` estimates (vr 5, ts 5, d1 4, d2 4, d3 4, pgate 25, nb 3 fF) are deleted: the
  extraction carries the wire now.
- The matched devices take the drawn finger counts (xm1/xm2 ng=4, xm7/xm8 ng=4, xm3/xm4 ng=8,
  xm5/xm6 ng=3), since the kit's model uses w/ng, and an extracted finger simulates as its own
  width.
- A design fault found on the way: the 3/8 copy was a single 3 um finger against a single 8 um
  diode finger. At these overdrives the narrow-width shift of VT made xm5 carry 0.324 of xm3's
  current at tt, not 0.375 (the OTA's output current, and with it the loop's crossover, 14%
  low). In 1 um units the copy is a count of units and reads 0.398 (the rest is xm5's 0.6 V
  VDS against the diode's VGS). A first try with 2 um diode fingers and 1.5 um copies read
  1.3 dB more at the crossover than the single fingers: the ratio follows the finger widths
  unless the fingers are one unit. Ratio from `benches/blocks/cmfb_drawn.sp` with
  the two devices' currents printed (a scratch copy of the deck), `signoff sim ... --schematic`,
  tt.

The loop block deck (`benches/blocks/cmfb_loop.sp`, schematic, `signoff sim` at the five
corners of signoff/cmfb.toml, N = 2..5 slices) before and after the units:

| | before (3d166ef) | after (the units, d9b9a2d) |
|---|---|---|
| phase margin (deg) | 66.3..80.6 (least N = 2, fast_hot) | 64.8..79.8 (least N = 2, fast_hot) |
| crossover at N = 2 (MHz) | 4.34 (slow_cold)..8.51 (fast_hot); tt 7.63 | 5.30..9.55; tt 8.88 |
| node-A CM pole at N = 2, tt (MHz) | 34.1 | 34.2 |
| loop gain at N = 2 (dB) | 46.0..52.8 | 46.5..53.3 |

The margin stays above the architecture's 60 deg target and its 45 deg limit; the crossover is
0.26 of the node-A pole at tt (the architecture asks at most half; the old comment's "below a
quarter" no longer holds, by 4%). The slowest crossover rises from 4.3 to 5.3 MHz, so the
settling rows' bounds, derived with 4.3 MHz, stay on the safe side. The whole-circuit benches
were not run on this change.

## The row and its window

`cmfb_cpg`: pgate's capacitance, Im(Y)/w at 7.4 MHz with a current driven into pgate, the OTA
held at its balance by a servo on mid that acts only at DC (pgate at 0.6 V, as the loop
settles it). It is what the layout adds to (wire, the cross, the plates' fringe) or takes from
(a plate left off), and what sets the whole circuit's loop crossover. The window was drawn from
the loop block deck with the four caps scaled in a copy of `spice/cmfb.sp`, not from the
extraction: at 0.6x (6.01 pF) the worst margin, N = 2 at fast_hot, is 60.7 deg (0.85x 63.9,
0.7x 61.7, 0.5x 58.3), so min 6.0 pF; the settling rows assume a loop time constant of at most
37.9 ns (135 ns = 6.1 ns + tau x ln 30), a crossover of 4.20 MHz, against 5.30 MHz now at
slow_cold, so max 9.998 x 5.30 / 4.20 = 12.6 pF (taking the crossover as 1/C; at 1.26x the deck
still crosses at 4.45 MHz, the slices' gates on pgate not growing with the caps). The row is at
tt; the cap corners' own spread is in the whole circuit's rows.

## Failures on the way

1. Lanes of the NMOS and PMOS columns at one x overlapped where an NMOS net's track lies above
   the PMOS net's (the script's own check, mid against vbp). Fix: one lane grid for the cell;
   a PMOS lane that runs down skips the grid places the NMOS lanes hold.
2. DRC: Act.c, Gat.f, Cnt.j, CntB.* at x = 38..40 um: the matched column was placed over the
   tail and the replica sink, its half-width computed from ng + 2 fingers instead of the
   2 ng / rows + 2 of a row. Fixed; DRC clean from then on, LVS matched on the first run.
3. d1 and d2 lanes side by side coupled 5.3 fF; with the tail's lane between them 3.8 fF, and
   the block's lag at the crossover fell from 0.58 to 0.54 deg more than the schematic's.
4. The planted fault `tests/faults/cm_compensation.patch` no longer applied (its context quoted
   the deleted estimates). Rebuilt with the same slip (the caps on vr); the loop block deck on
   the faulted schematic reads 11..24 deg at N = 2 over the five corners. The script draws the
   plates on whatever net their instance lines name, so the fault also builds as a layout
   (checked: DRC clean and LVS match on a patched copy).
5. The mirror's finger widths (above, "Changes to the schematic").

## Figures (tt, commit d9b9a2d)

`signoff run signoff/cmfb.toml`: SIGNOFF PASS; DRC no violation, LVS "24 devices and 9 ports
match", 254.5 fF of extracted wiring, 85.4 x 119.4 um (10,192 um^2). The block deck,
`signoff sim signoff/cmfb.toml cmfb --corner tt` (extracted) and `--schematic`:

| figure | schematic | extracted |
|---|---|---|
| cpg_pf, pgate at 7.4 MHz (pF; row 6.0..12.6) | 9.998 | 10.066 (+68 fF) |
| gpg_us, pgate's conductance (uS) | 2.159 | 2.189 |
| pgate/mid at 7.4 MHz (dB / deg) | -20.16 / -99.39 | -20.25 / -99.92 |
| pgate/mid at 1 kHz (dB) | 26.70 | 26.70 |
| vr - vocm at balance (mV, no mismatch) | -2.28 | -2.28 |

(The schematic before this work, with the 25 fF estimate on pgate and single fingers, read
10.026 pF, -21.58 dB / -100.45 deg and -2.98 mV.) Extracted wire capacitance per net, all of it
(to the supplies and to other nets), against the deleted estimates (fF): pgate 60.2 (25), vr
20.2 (5), d1 19.4 (4), d3 17.1 (4), d2 15.5 (4), ts 13.6 (5), nb 20.3 (3), vx 5.4; the ports
vocm 22.1, vbs 18.0, vbp 14.2, pdb 12.8, mid 10.4, pd 6.3. The largest couplings: pgate-vdd
32.7 (the TopMetal1 cross and strap over the Metal5 plates and band), pgate-vss 16.9, d3-pgate 3.9, d1-d2 3.8, vr-pgate 2.7. Every inner
node carries three to five times its estimate; the loop reads it as 0.5 deg more lag at the
crossover, the OTA's DC point not at all (capacitance only is extracted).

Not run: the row at the other corners, mismatch, `make crossings`, and every whole-circuit bench
(the cmloop bench reads this block's margin; the whole circuit still simulates the cmfb
schematic until its configuration gives the cell a layout).

# The out_follower drawn

`layout/out_follower.py` draws the two output followers (`spice/out_follower.sp`) from the kit's
PCells with `layout/kit.py`, every size read from the netlist: per side the 400 um follower
(64 fingers of 6.25 um), its sink (96 units of 2/0.5 um) and the power-down clamp. The
follower's estimated wire loads (xwsp/xwsn 10 fF, xwgp/xwgn 6 fF, xwbs 8 fF) are deleted from the
netlist: its extraction carries them. `signoff/out_follower.toml` signs the block off alone (the
whole circuit still simulates its schematic).

## Floorplan and matching

The differential axis is y = 0; the p side is drawn above it and the n side is its mirror image
(the same PCells at mirrored places, every wire drawn at -y), so inp/inn, outp/outn and each
side's wire are mirror images. From the axis outwards: the vbs line (the innermost sink rows'
gate bars joined on Metal1 across the axis, the outer rows' by Metal3 straps at both ends of the
array: one line for both sides); the sink's 96 units as one array of three rows of 32 under
the follower (the fewest rows that fit its width), gates toward the axis; the outp pin bar
(Metal4); the follower in one row with its gate bar on the outer edge, away from every other
net; one via stack at the bar's middle to a 1.6 um Metal5 stub, the inp pin. The outer strips
of each device are on its quiet rail (vdd for the follower, vss for the sinks). The clamps
stand beside the right tap, centred on the pin bars, with the vocm and pd lanes crossing the
axis on Metal3. Substrate taps (ptap1) run the full height at both ends (every NMOS within
17.5 um, LU.b 20 um). The mirror cancels gradients along the row, not across the axis (no common
centroid between p and n, each side a mirror image of the other); the output offset with the drawn block was
not simulated.

Current: the DC path (vdd, follower, outp, sink, vss) runs vertically. Allowed: half the
kit's maxima (process specification, current density table: 1 mA/um on Metal1 wider than
0.36 um and 0.36 mA in a narrower one, 2 mA/um on Metal2..5, 0.4 mA a via), so 0.18 mA in a
0.16 um Metal1 strip, 1 mA/um on Metal2..5, 0.2 mA a via. At 4.41 mA per side (fast_hot): an
inner follower source strip 0.14 mA; a sink drain strip 0.09 mA; each of the eight 0.8 um
Metal3 outp straps 0.55 mA (0.69 mA/um); each crossing of a strap and a bar has two vias (at
most 0.14 mA a via); the 5.6 um vdd rail over each follower carries its side's 4.4 mA from
either end (0.79 mA/um); one vss plate (Metal4, 19 um) over both sinks; the two 2.4 um Metal5
joins of the vdd rails (15 vias on each rail) take the other side's 4.4 mA if the level above
feeds one rail only (0.92 mA/um, 0.15 mA a via).

The script is 202 lines. Size 42.4 x 39.8 um (1,687 um^2).

## Figures (tt, `benches/blocks/out_follower_drawn.sp`)

`signoff run signoff/out_follower.toml` on 22badf7: DRC clean, LVS match, the row missed at
every corner (SIGNOFF FAIL; with the row on `signoff/pending`, SIGNOFF OPEN). Schematic:
`signoff sim signoff/out_follower.toml sf --schematic`; the schematic with the estimates is the
same bench on the netlist of 3d166ef; the last two columns are hand runs of the sign-off's tt deck
with capacitors of the extracted netlist removed.

| figure | schematic with estimates | schematic | extracted | extracted, no capacitors | extracted, none on inp/inn |
|---|---|---|---|---|---|
| input capacitance, differential, 700 MHz (fF; row 101.6..112.4) | 106.69 | 103.62 | 126.75 | 117.41 | 118.18 |
| gain into 0.5 pF, 700 MHz / 10 MHz (V/V) | 0.8460 / 0.8616 | 0.8463 / 0.8616 | 0.8412 / 0.8616 | - | - |
| -3 dB of the differential gain (GHz, hand run) | - | 3.80 | 3.26 | - | - |
| current per side (mA) | 0.786 | 0.786 | 0.786 | - | - |

Over the five corners the extracted input reads 125.57..127.83 fF (schematic 102.36..106.76),
the side current 0.739..4.409 mA.

Extracted capacitance per net (`signoff extract`, per side) against the deleted estimates: inp
20.9 fF (estimate 6: 11.0 to vss, 5.3 to vdd, 4.5 to outp); outp 112.2 fF (estimate 10: 60.1 to
vdd, 38.1 to vss, 9.1 to vbs, 4.5 to inp); vbs 86.5 fF for both sides (estimate 8: 67.8 to vss,
9.1 to each output); pd 4.3 fF and vocm 3.7 fF (no estimate).

## Failures on the way

1. **The bench's first cut gave no figure.** ngspice: "indexing a scalar" on `g10[0]` after a
   one-point AC. Fix: the one-point vectors are echoed whole.
2. **Not fixed: the input-capacitance row misses at every corner** (`signoff/pending`). The
   extracted follower reads 23 fF (differential) over the schematic at tt: 13.8 fF before any
   wire, 8.6 fF from the gate's wire, 0.8 fF from the outputs' wire (the load moves the
   bootstrapping). The first part is not the layout's: Magic extracts the follower as 64
   one-finger devices at pre_layout=0, and the kit's model (sg13g2_moslv_parm.lib) gives every
   instance the outer fringe cfrw = 2e-16/ng whole, while pre_layout=0 shortens the overlap
   (lov 9 nm less). The gate capacitance of the device alone (drain and source at AC ground,
   700 MHz, tt): one 64-finger instance 373 fF at pre_layout=1 and 258 fF at pre_layout=0; 64
   one-finger instances 531 fF at pre_layout=1 and 415 fF at pre_layout=0 (the extracted form).
   So with no wire at all the block reads 117.4 fF against the window's 112.4: no layout meets
   the row while the devices are extracted finger by finger (the trap `signoff help drawn`
   names). The second part, 8.6 fF against the 3 fF the strap estimate gave, is the gate bar and
   the fingers' ends over the field (11 fF per side to vss) and the PCell's strips beside the
   fingers (5.3 fF to vdd, 4.5 fF to outp, the last bootstrapped); the strap itself (one stack
   and 1.6 um of Metal5) is a small part. A lever not taken: two rows of 32 fingers sharing one
   gate bar would halve the bar (about 2 fF per side, from Magic's poly coefficients; not drawn),
   far short of the 14 fF over the window.
3. **The estimates were low.** The output's 10 fF is 112 fF extracted per side, 60 fF of it the
   follower's interleaved source and drain strips (64 gaps of 0.35 um along 6.25 um) and 38 fF the
   sink's strips and the outp straps under the vss plate: 22% more load than the ADC's 0.5 pF,
   the follower's -3 dB from 3.80 to 3.26 GHz at tt. vbs's 8 fF is 86 fF (the sinks' gate bars
   and fingers' ends, under the vss plate), harmless on a bias line held by the bias block's
   diodes and about 3 pF of sink gates.

## Left open

- The row above, until the value table takes the drawn follower's input (node C's total less
  about 127 fF instead of 107: C1 about 20 fF less, differential, in every band) and the banks
  are regenerated; in the 1000 MHz band 20 fF is 2% of node C, about 1% of bandwidth.
- The whole circuit on the extracted follower (`[[cell]]` out_follower with its layout in
  `signoff/puffin_ladder.toml`) was not run here: node C gains about 20 fF (differential) and
  each output about 110 fF; the trim range of the 1000 MHz band's code 0 at slow_cold (0.316 dB
  against 0.3) has the least room.
- Mismatch on the drawn block (the output offset row) was not simulated.

# The bias drawn

`layout/bias.py` draws the bias block's leaf `bias_core` (spice/bias.sp) in one cell of that name
from the kit's PCells with the shared helper `layout/kit.py`. Its nine ports are labelled pins;
vbo (the servo OTA's output) and vbt (the tail gate line with the 2 pF and the replica gates) are
two nets, joined only outside the cell: `spice/puffin_core.sp` instantiates
`xbias iref vbt vbt vbs ... bias_core`, and the block decks do the same, while the servo's loop
bench (benches/blocks/bias.sp) injects between them. Every size is read from the netlist, and a
device resized there redraws with no edit to the script (the unit patterns below are computed
from the finger counts). The block's wire estimates (the eleven `xw*` cparasitic lines, 53 fF in all) are gone from
`spice/bias.sp`: its wiring is in its extraction. `signoff/bias.toml` signs it off alone.

## Floorplan and matching

```
  vdd rail (Metal4) over the n-well tap row
  PMOS band:  vpl mirror, 2 rows | OTA pair, vpl/vbp pull-ups | vdi and vbp diodes | pd switches
  channel:    one Metal4 track per signal net
  NMOS band:  reference mirror, 2 rows | vbs diodes, OTA load | tail replica | pd switches | xmi   rppd divider | 2 pF cmim
  vss rail (Metal4) over the substrate tap row
```

Each device is drawn as unit PCells of one finger (two in the reference's upper row), all with
the source strip on the left, at one pitch in a row; a Metal2 bar per net crosses the row inside
the actives, the gates of a net are joined on Metal1 beyond them, and one Metal3 lane per net at
each group's right runs up (NMOS) or down (PMOS) to the net's Metal4 track. Every matched row
has a dummy at each end with gate, source and drain on the row's supply.

- Reference mirror (the three self-cascode pairs of 1 : 2 : 2): lower row xmn1b xmn2b xmn0b
  xmn2b xmn1b, common centroid; each column's upper unit (2 fingers of the upper device)
  stands on the lower unit whose drain is its source, joined on Metal1 between the rows, and a
  Metal2 bar joins the columns of one device's xr node.
- vpl mirror (xmp1 : xmp2 : xmp3 : xmp6 = 2 : 5 : 18 : 1 fingers): two rows of 13,
  point-symmetric (unit (0, i) paired with (1, 12 - i)); every device's centroid is the array's
  in x; in y xmp2 is 0.1 and xmp6 (the OTA's 10 uA tail, one finger) 0.5 of a row pitch off,
  their odd fingers sharing the middle pair.
- Tail replica and its sink: xmt xms xmt xmt xms xmt (4 : 2), common centroid. The OTA pair:
  xma xmb xmb xma, xma's gates joined above the row and xmb's below. The OTA load (1 : 1) and
  the six vbs diodes: one row each, dummies at the ends. The vbp diode has its dummies too.
- The vcn divider: xrvt and xrv as 2 and 4 straight segments of 38.4 and 38.5 um, xrv xrvt
  xrv xrv xrvt xrv with a dummy segment at each end, the chains' links on Metal2 above and
  below.
- The 2 pF cmim: top plate (vbt, first in the netlist) on a TopMetal1 strap to the vbt track,
  bottom plate (Metal5) strapped to the vss rail.

## Failures on the way

1. LVS: 20 NMOS in the layout against 16 in the schematic, nets ird and vpl unmatched. Cause:
   each column's xr node joined only its own lower and upper units, so xmn1 and xmn2 (two
   columns each) had two xr nodes where the schematic has one. Fix: a Metal2 bar in the upper
   row joins the columns of each xr net.
2. DRC pSD.b (33): the PMOS units 0.6 um apart left their pSD 0.24 um apart (0.31). Fix: 0.7 um
   between unit actives.
3. DRC V1.c1 (8): the divider's link stubs ended at their Via1's centre. Fix: stubs 0.2 um past it.
4. DRC V3.b (1): a via stack of the n-well tap row beside a vdd lane's Via3. Fix: the tap rows'
   vias skip the lanes' positions.
5. The bench's probes of inner nets (then v(xb.xcore.vx)) had no value while LVS failed: the
   extracted netlist carries the schematic's names only once it matches.
6. The whole circuit's servo rows (bias_servo_pm, bias_servo_startup) could not see the drawn
   block. Cause: the first drawn cell was `bias`, the wrapper that joined vbo to vbt, while the
   rows' bench instantiates `bias_core` with the loop broken between them, so with `bias` listed
   as drawn it still read bias_core's schematic (82.4 deg at tt on a scratch copy of the
   configuration). Fix: the drawn leaf is `bias_core` with vbo and vbt as two pins; the wrapper
   is gone, and the core's netlist makes the join with its wire.

## Figures (a08b354; bias_core on 70da95c)

`signoff run signoff/bias.toml` on a08b354 (the cell `bias`, vbo and vbt one net): SIGNOFF PASS;
DRC clean; LVS "36 devices and 8 ports match" (the shorted dummies dropped); 158.1 x 43.3 um
(6,846 um^2); 367 fF of extracted wiring. On 70da95c (the cell `bias_core`, vbo and vbt two pins):
SIGNOFF PASS; DRC clean; LVS "36 devices and 9 ports match"; the same 158.1 x 43.3 um (6,846
um^2); 368.9 fF of extracted wiring.

The row, `tail_ratio` (one slice tail sink's current over the iref pin's current, 10 uA reference,
inputs at 0.80 V; 54 by design, window +-5% from the slices' Gm budget, signoff/bias.toml), from
`signoff sim signoff/bias.toml bias_drawn --corner C` (extracted) and with `--schematic`, on
a08b354 (on 70da95c the tt run reads the same 54.484, vcn 0.80000 V):

| corner | tail_ratio extracted / schematic | vcn (V) extracted / schematic | vx - vxr (mV) extracted |
|---|---|---|---|
| tt | 54.484 / 54.509 | 0.80001 / 0.79953 | 2.7 |
| slow_cold, slow_rwcs_cbcs | 57.072 / 57.108 | 0.75995 / 0.75952 | 4.1 |
| fast_hot, fast_rbcs_cwcs | 52.703 / 52.725 | 0.84009 / 0.83957 | 1.3 |

The row holds at tt (the only corner it is judged at). The drawn block reads 0.05% below its
schematic at every corner: the divider's six segments carry six pairs of end contacts where the
schematic has two resistors (vcn +0.5 mV), and the extracted junction areas differ. (The passive
crossings differ from the plain corners only in the cap corner, which this DC figure does not
see.)

Extracted capacitance on the block's nets (build/signoff/bias/netlists/bias_core.spice of the
run on 70da95c: every capacitor on the net, and its part to vss) against the estimates it
replaces (to vss):

| net | estimate (fF) | extracted, total / to vss (fF) |
|---|---|---|
| vpl | 12 | 86.9 / 4.4 (43.4 to vdd) |
| ird | 5 | 53.3 / 29.5 |
| vx | 6 | 50.7 / 7.2 (18.8 to vdd) |
| vbs | 3 | 40.6 / 8.8 |
| vbt | 8 (vbt and vbo) | 25.1 / 16.1 |
| vbo | | 13.3 / 1.4 (6.4 to oda, 3.5 to vx; 0.006 to vbt) |
| vbp | 3 | 35.3 / 2.7 |
| vxr | 5 | 19.5 / 5.8 |
| oda | 2 | 18.7 / 6.3 |
| ots | 2 | 13.4 / 1.2 |
| vdi | 2 | 13.4 / 1.0 |
| vcn | 5 | 8.1 / 3.5 |
| xr1, xr2, xr0; pd, pdb; vct; iref | - | 21.4, 13.0, 2.3; 13.3, 11.4; 6.6; 2.1 |

(On a08b354, with vbo and vbt one net, that net had 36.7 fF; the others moved by at most 0.8 fF.)

Up to 14 times the estimates (vcn 1.6 times), most of it coupling: each net's Metal2 bar crosses
its whole interleaved row over the other nets' strips and beside their bars, and each Metal4
track runs from the net's first lane to its last. The bias lines carry far more gate than wire
(the vpl mirror 208 um^2 of gate, the reference chain 120 um^2 on ird; vbt has its 2 pF). Magic also extracts each rppd body as a floating
node of its own, about 5 fF to vss each (eight nets `net_*_2_2`).

Where it matters is the servo: vx, vxr, oda and vbo are its inner nodes. With bias_core the
drawn leaf, the whole circuit's servo bench reads the layout: `signoff sim
signoff/puffin_ladder.toml bias_loop --corner tt` on 70da95c (bias_core extracted; the bench
breaks the loop between the drawn cell's vbo and vbt pins), against the same command with
`--schematic` (bias_core's schematic, no wire estimates) and the datasheet's figure (run of
18ea216, the schematic with its wire estimates):

| tt, worst of 2..5 slices (two) | extracted (70da95c) | schematic (70da95c) | datasheet (18ea216) |
|---|---|---|---|
| bias_servo_pm (deg, >= 45) | 78.99 | 82.41 | 82.0 |
| crossover (MHz) | 26.5 | 27.4 | - |
| loop gain at 1 kHz (dB) | 47.6 | 47.6 | - |
| bias_servo_startup (mV, +-5) | 3.1e-5 | 3.7e-5 | 3.7e-5 |

The drawn wiring takes 3.4 deg of the margin at tt (with 3..5 slices, 2.5..3.0 deg). The other
corners were not run with bias_core extracted in the whole circuit's bench; a hand-run deck on
a08b354 (bias_core replaced by its extraction, the OTA's output drains moved to vbo by hand, not
a sign-off figure) read 78.8 / 93.0 / 74.6 deg at tt / slow_cold / fast_hot, 2.9 to 4.1 deg below
the schematic; the datasheet's schematic figures at the five corners are 82.0 / 95.52 / 78.24 /
78.97 / 97.09 deg, so the least margin to expect extracted is about 75 deg, at the fast
corners, against the 45 asked.

## Left open (the bias drawn)

- signoff/puffin_ladder.toml lists bias_core with its layout, so every whole-circuit bench now
  simulates its extraction; of them only bias_loop was run, at tt (above). The whole-circuit
  sign-off with bias_core extracted, and the servo rows at the other four corners, are the next
  full run's.
- doc/crossings.md's bias figures are from the schematic with the wire estimates (not rerun).
- No planted layout fault for bias_core.

# The layout scripts on kit.py

`layout/gm_core.py` and `layout/cap_bank.py` were written before `layout/kit.py` and kept their
own copies of its helpers (the netlist reader, the grid, rectangles and wires, via stacks,
labels, the PCell cache and placement, the multi-finger MOS, the straight rppd, the GDS and PNG
writer). Both now import kit and keep only their floorplans. gm_core draws with `kit.Mos` and
`kit.rppd` as they are. cap_bank keeps `AxisMos`, a small subclass of `kit.Mos` for its switches
centred on the axis: the finger width on the 10 nm grid, the active from -h/2 to h/2, the gate
bar's Metal1 carried on to the gate lane, each Metal2 bar at least 0.5 um long from its left end,
and the two terminals' bar lines at +-yb. kit.py gains one method, `Canvas.width` (the active
width of a MOS PCell), which gm_core uses; cmfb.py and out_follower.py still work the same
width out for themselves. Line counts: gm_core.py 679 -> 497, cap_bank.py 476 -> 322, kit.py
244 -> 251. The planted fault `tests/faults/layout_dummies_on_node_a.patch` is rewritten for the
new gm_core.py. It makes the same edit.

## The cells unchanged

Before the change (09768a7) and after it (the commit that adds this section), `make layout`
was run and each pair of builds compared with `tools/gds_xor.py`. For gm_core, c2_bank and
c1_bank (and cmfb and out_follower, which were rebuilt because kit.py changed), the XOR of the
flattened top cells is empty on every layer, and the labels and cell sizes are the same: 273.47 x
101.96, 432.74 x 102.63 and 403.68 x 73.84 um. gm_core's GDS is identical byte for byte except
for the GDS dates. The banks' files differ only in one place: the gate bar's Metal1 reach to
the lane is now a second rectangle over the bar (33 of them in c1_bank), and the region is the
same. The planted fault built on both trees: XOR empty. `make layout-png` gives the same bytes
as the committed pictures. `signoff run signoff/gm_core.toml` reads SIGNOFF PASS before and
after, with every figure the same (gmrt 1.29917 / 1.15914 / 1.18023 / 0.980719 V/V in the four
bands at fast_hot, node_a_1000 1027.51 fF at slow_cold, wiring 1838.65 fF), and the fault
check passes. `signoff run signoff/banks.toml` reads SIGNOFF OPEN before and after, on the same
six pending capacitance rows, and every figure is the same (c2_bank 4354.23 / 2973.13 /
1995.71 / 1484.33 fF, c1_bank 2253.36 / 1825.64 / 1299.92 / 960.437 fF at tt in the four
bands). The extracted netlists of the three cells are the same byte for byte.

## Failure on the way

1. **gm_core moved by 5 nm in the termination.** The first rewrite read lengths through
   `kit.um` (`'3.91u'` -> 3.91e-6 * 1e6), which can land one ulp off the decimal written in the
   netlist. Some of the termination's points fall exactly on half of the 5 nm grid (switch
   xms3t2's bar lines: a 3.91 um finger, hp/4 = 0.9775 um), so they rounded the other way. The
   XOR showed Via1 and Via2 stacks and Metal1 and Metal2 bars 5 nm off, at two switches (x = 136
   and 222 um) on both sides. Fix: gm_core takes `round(kit.um(v), 6)`, the micrometres as
   written. `kit.um` is unchanged, because cmfb.py and out_follower.py read through it.

# Part eight: the rest of the core in the whole circuit

## What the whole circuit reads

`signoff/puffin_ladder.toml` lists gm_core, bias_core and cmfb with their layouts: every
whole-circuit bench simulates their extracted netlists (Magic, capacitance only). The output
followers are drawn and signed off alone (`signoff/out_follower.toml`) but simulated in the
whole circuit as their schematic with their extracted wiring lumped (below); the banks stay
schematic as in part six. Each drawn block's own configuration (kind analog) holds its DRC, LVS,
extraction and one row: `gm_core.toml` (Gm x R_T and node A), `bias.toml` (the tails' copy
ratio), `cmfb.toml` (the compensation capacitance on pgate), `out_follower.toml` (the input
capacitance at node C, pending), `banks.toml` (the capacitance rows, pending).

## The out_follower in the whole circuit

The sign-off run of d7f1ff9 (`signoff run signoff/puffin_ladder.toml`, gm_core, bias_core, cmfb
and out_follower extracted) took 39 min and 249 CPU-minutes (user and system) on 8 cores with
two helpers' benches beside it, against 182 CPU-minutes for the same stage in the run of
8ea1457. Magic extracts every finger as its own device (`signoff help drawn`): the followers are
322 PSP instances against 6 in their schematic (two followers of 64 fingers and two sinks of 96
units, one device a finger), bias_core 100 against 36 and cmfb 71 against 24, beside gm_core's
780. Device loading is about 90% of every Newton iteration (design notes, "The trim bench's
operating points"), so the followers alone add about a quarter to every bench, and a two-core
machine would no longer finish CI within its 120 minutes. The rows of that run that came out
(every one but the trim and model benches', which failed on their own faults, fixed since):
IM3 -45.01..-51.45 dBc (worst 850 MHz band, fast_hot, 0.83 V), CM loop phase margin 63.2 deg
(1000 MHz band, fast_hot), bias servo 74.7 deg (fast_hot), output CM, offset, noise, power,
power-down and the settling rows as before within a few percent, main_bw_tt_1000 955 MHz (969
before; the row's window starts at 950), shape_1000 0.93 dB at tt (0.74 before).

So the whole circuit keeps the followers' schematic (6 devices) and takes their drawn wiring as
lumped kit parasitic capacitors in `spice/puffin_core.sp`, from the drawn cell's extraction
(`signoff run signoff/out_follower.toml` on 0023999, per side): the gate strap 16.3 fF to ground
and 4.5 fF to the output, the output 98.2 fF to ground and 9.1 fF to vbs, vbs 67.8 fF. What this
leaves out is the finger-by-finger extraction's own device capacitance (13.8 fF differential at
node C, the model's fringe charged once a finger; part "The out_follower drawn", failure 2),
which the kit's multi-finger device does not have. The bias block and the common-mode loop stay
extracted: their loops' margins are the rows that their wiring moves (the servo 82.4 -> 79.0 deg
at tt), and they add 111 instances (about 10%).

Levers for the followers' extraction, none built: wider fingers (32 of 12.5 um) and sink units
of four fingers' width would halve and quarter the instance count but move the sink's copy
ratio (narrow-width VT: cmfb's 3 um and 8 um fingers copied 0.324 against 0.375) and the gate's
RC; the project's own reduced extraction (`extracted = path`: parallel fingers merged into one
multi-finger device) would replace the sign-off's extraction with the project's and is not
taken.

## Failures on the way (part eight)

1. **The model bench's follower deck lost follower_boost.** With cmfb extracted the cell is flat
   and its subcircuit follower_boost no longer exists ("unknown subckt"). Fix: the deck takes the
   whole cmfb, its replica on the gate level, its OTA output driving nothing (its boost's current
   into vbs is all the deck needs of it). The model rows then held at every corner (`signoff sim
   signoff/puffin_ladder.toml model` at the five corners on c8526df: model_B 0.07..0.38%,
   model_shape_B -0.085..+0.025 dB).
2. **Parallel layout builds removed each other's files.** The faults stage builds the patched
   cmfb (`build = "make layout"`) for four faults at once; the kit's PCell library writes and
   removes preprocessed modules under fixed names in the temporary folder while it loads, and
   one build's removal broke another's import (FileNotFoundError). Fix: `layout/kit.py` loads the
   library in a temporary folder of its own; four scripts started at once all build.
3. **A planted fault removed devices that the cmfb script places.** pd_boost_on_vocm deletes the
   follower boost's three power-down switches; `layout/cmfb.py` asserted every planned slot.
   Fix: a slot whose device the netlist does not hold stays empty, and a track whose net no
   device uses is not drawn; the patched cell draws and matches (`signoff extract
   signoff/cmfb.toml cmfb` with each of the two cmfb faults applied).
4. **The trim bench's seeds** (above, "The trim bench's operating points"): built, failed at the
   slow corners, not kept.
5. **A sweep's operating point failed inside its deck.** In the CI run of ba357cc the trim bench
   stopped at tt: in the extreme deck at -20 C and 1.26 V, after ten alters, the 850 MHz band at
   0.83 V failed through dynamic and true gmin stepping, source stepping and the transient
   operating point (NaN); the same run from a fresh deck converged in 705 Newton iterations to
   the same output common mode, and gminfactor 30 or 10 there converged too. The bench from
   nothing had not met it before bias_core and cmfb were extracted (the run of d7f1ff9 ran the
   seeded bench). Fix: a run whose sweep its deck did not write runs again in a fresh
   deck of its own (trim and model benches, `simulate_runs`, with tests); a run that fails there
   too, or a deck failure with every sweep written, still fails the bench. At tt on 82c37c5 the
   rerun took that one sweep and the bench's figures came out.
6. **The model read the followers' lumped wiring as node C's whole wire.** `wire_loads` took the
   last kit parasitic capacitor whose first pin is the net, so with the followers' wiring in
   `spice/puffin_core.sp` node C read 4.5 fF (the gate strap's coupling to the output) instead of
   30 + 16.3 fF, and the output 98.2 fF instead of 20 + 98.2: model_shape_1000 read -0.228 dB at tt
   (row +-0.15) in the CI run of ba357cc. Fix: every capacitor between the net and a rail or the
   held vbs line is summed, a coupling to another signal net left out (the bootstrapped 4.5 fF);
   at tt on 82c37c5 the model rows read 0.06..0.24% and -0.016..+0.011 dB.

The sign-off prints a note on four benches of that run (im3_600, im3_700, powerdown, cm): "an
operating point converged only by ngspice's transient fallback, so a node may float or be
unsettled". The floating nodes are the bank units' switch plates (design review R5) and, since
bias_core is extracted, the reference diode's node in the power-down switch (the singular-matrix
reports name `xbias.ird` and nets of the extracted bias): where the transient fallback solves
the point, those nodes settle where the 2 us of the fallback leaves them. Their rows are met at
every corner; what a settled node would change there is not measured (R5 stays open).

## CI time (part eight)

Per bench in the CI run of 82c37c5 (the same circuits as the final run; each run folder's first
to last file, summed; one ngspice thread a run, so about its CPU time), against the run of
8ea1457 (gm_core alone extracted):

| bench | runs | CPU-minutes | s a run | s a run, 8ea1457 |
|---|---|---|---|---|
| trim | 5 | 43.0 | 516 | 474 |
| cm | 80 | 33.9 | 25 | 21 |
| im3 | 16 | 33.7 | 127 | 118 |
| im3_600 / 700 / 850 | 18 | 36.9 | 116..128 | 112..125 |
| cmloop | 21 | 16.9 | 48 | 39 |
| model | 5 | 9.2 | 110 | 135 |
| main | 5 | 8.5 | 102 | 113 |
| noise | 15 | 8.0 | 32 | |
| settling | 5 | 7.9 | 94 | |
| powerdown | 5 | 6.7 | 80 | |
| startup / response / bias_loop / power / flow / logic | 18 | 8.5 | | |
| spec stage | | 213 | | 182 |

The whole run (`.ci/run` on a clean clone of 022d457, empty HOME, 8 cores): exit 0 in 39 min
50 s, 14153 s user and 134 s system, 238 CPU-minutes; its spec stage 1549 s, faults 616 s. bias_core's and cmfb's extraction
added 111 PSP instances to gm_core's 780 and the 351 others, and every operating point's gmin
steps and every transient step load them all; the model bench is faster since its follower
deck reads the schematic follower. What would bring CI within 30 minutes and 150..180
CPU-minutes is fewer device instances a Newton iteration (wider fingers in the drawn blocks, so
that the extraction holds fewer devices) or fewer operating points from nothing (the bank
units' floating plates, R5, make a seeded start unreliable at the slow corners); neither is
built.

## Crossings (part eight)

`make crossings` on 3f1d1d0 (doc/crossings.md, schematic, every deck at every crossing, no
errors). Against the previous table (036628b) the blocks' figures moved by what the drawing
changed in their schematics: the followers, cmfb and bias lost their estimated wire loads (now
in their extractions, or for the followers lumped at the core level), so the follower deck's
input reads 200..218 fF (it was 207..223) and its pole 3.8..10.9 GHz; cmfb's mirror took the
drawn 1 um finger units (its sink copies 0.398 of the diode instead of 0.324), which moves the
loop's crossover and margin (the whole circuit's cm_pm rows: 63.3..78.2 deg in the CI run of
022d457).
