# PUFFIN-LADDER design notes

Each design failure met while building the first cut: what failed, its cause, its fix. Every
figure here is from the schematic (hand-written blocks, estimated wire loads, no layout) and
names the run that gave it. "Block deck" runs were hand runs of the committed decks in
`benches/blocks/` with the corner's model lines added; "signoff sim" runs are
`signoff sim signoff/puffin_ladder.toml BENCH --corner CORNER`.

## Failures and fixes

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

## Node A and the headroom stack (architecture section 6)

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

## Attempts on rows not met

None: every built row is met at the three corners (see the README's table). The stretch row
im3_1000_stretch (-45 dBc) is missed at fast_hot (-43.1 dBc); it gates nothing.

## Not yet run

The crossings of the specification's ranges (slow and cold; fast and hot at low supply;
resistors against capacitors) on each block's shortest bench; mismatch beyond the cm bench's
16 samples; the tail-current spread over corners (1.26 / 1.50 / 1.79 mA per side at slow_cold /
tt / fast_hot, gm_slice block deck), which moves Gm by -5% / +6% and is not mended yet.
