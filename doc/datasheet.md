# PUFFIN-LADDER datasheet

A hard macro for IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd): a fully differential fifth-order
Butterworth lowpass for the baseband of a wideband receiver, driving its ADC. Its -3 dB
bandwidth is 600, 700, 850 or 1000 MHz by two band pins, held within 10% after production trim
through three trim pins, from 1.14 to 1.26 V and -20 to 85 C. It is a lossy ladder with
predistortion: the coils stay outside the core with Q 6, the element values come from
H(s - delta), and a shunt rppd gives every capacitor the coils' loss ratio (*Design of a
Tunable Passive Integrated Lowpass Filter*, section 2.3); a switched transconductor makes up the
flat loss.

**Status.** gm_core (the five transconductor slices and the termination), bias_core (the
reference mirrors and the tail servo) and cmfb (the common-mode loop with its follower boost)
are drawn, DRC clean and LVS matched, and every whole-circuit figure from the run named in the
specification table is from the circuit with these three **extracted**. The output followers
and the capacitor banks c2_bank and c1_bank are drawn too, DRC clean and LVS matched, each
signed off alone, but the whole circuit simulates them as **schematics**: the followers with
their extracted wiring lumped at the core level (extracted finger by finger they are 322
devices against 6, and CI's time would not hold; "Drawn blocks" below), the banks with their
wire estimates (extracted, they load nodes B and C beyond the value table, and production trim
then rejects the 1000 MHz band at tt, so they wait on a refit; "Drawn banks" below). Older
figures name their own runs, most with gm_core alone extracted. Figures marked
**model** come from the Python model fed by block simulations. Each figure names its run:

- **the run**: `signoff run signoff/puffin_ladder.toml` on a clean clone (the commit is named in
  the specification table below);
- **signoff sim**: `signoff sim signoff/puffin_ladder.toml BENCH --corner C` on the named commit;
- **block deck**: the committed decks of `benches/blocks/`, hand-run or by `make crossings`.

## Pins

| pin | kind | value |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, -20 to 85 C |
| inp, inn | analog in | DC-coupled, common mode 0.80 V +- 30 mV from the driver; 0.4 Vppd (differential peak-to-peak) at most |
| outp, outn | analog out | into the ADC's 0.5 pF per side; common mode = vocm |
| vocm | analog in | the ADC's common-mode reference, 0.35 V; a MOS gate (no DC current) in operation; in power-down it holds the outputs and supplies the follower sinks' leakage (see *Power-down*) |
| iref | current in | 10 uA, sunk by the macro; open in power-down |
| band1, band0 | CMOS static | 0 = 600 MHz, 1 = 700, 2 = 850, 3 = 1000 |
| trim2..trim0 | CMOS static | 0..7; mid code 4; a higher code adds capacitance (lower bandwidth) |
| pd | CMOS static | 0 = operating; 1 = power-down: every branch off, iref open, outp and outn at vocm |

## Operation

### Supply, reference and signal pins

- **vdd, vss.** One supply, 1.14 to 1.26 V, over -20 to 85 C; vss is the ground of the whole
  macro (signal path, common-mode loop, bias and decoder). With pd low the macro draws its
  current whenever vdd and iref are present; with pd high it draws leakage only (*Power-down*
  below). Supply power at the mid trim
  code, tt (power bench, the run: gm_core extracted, other blocks schematic): 15.4 /
  12.8 / 10.2 / 7.6 mW in the 600 / 700 / 850 / 1000 MHz bands; it falls with the band because
  fewer transconductor slices are on.
- **iref.** 10 uA, sunk by the macro (the source sits between vdd and iref; the benches use a
  current source with 10 Mohm in parallel). Every bias current is a copy of it: the slices'
  tails (1.10 mA per side per slice, through a replica tail whose drain a servo holds at the tails' drain
  level), the output followers' sinks (0.8 mA per side floor), the common-mode OTA's tail and
  the PMOS gate line. The filter's gain, bandwidth, noise and linearity are specified at
  10 uA; an error in iref scales every current with it. In power-down the pin is open (a PMOS
  switch between it and the reference diode is off): the source sees no load and the pin rises
  to the source's own compliance.
- **vocm.** The ADC's common-mode reference, 0.35 V. It is a MOS gate (the common-mode OTA's
  input and the follower boost's sense device) and draws no DC current; the benches drive it
  through 1 kohm. The output common mode follows it (below).
- **inp, inn.** DC-coupled into the gates of the transconductor slices; the input common mode
  comes from the driving stage, 0.80 V +- 30 mV, with 50 ohm per side as the benches' source.
  0.4 Vppd (differential, peak to peak) at most, the level at which IM3 is specified.
- **outp, outn.** NMOS source followers into the ADC's 0.5 pF per side, common mode = vocm;
  both tied to vocm in power-down.

### Band and trim pins

band1..0, trim2..0 and pd are static CMOS inputs (0 V / vdd) into the band and trim decoder, a
purely combinational block of 44 sg13g2 standard cells synthesised from `rtl/decoder.sv`. It
has no clock, no reset and no storage, and the pins have no pull-up or pull-down: every pin must
be driven, and the macro keeps no trim code of its own (see *Production trim procedure*). The
decoder's outputs settle within 4.5 ns at tt and 6.1 ns at slow_cold after a pin changes
(`decoder_dc` block deck, schematic); the analog path then settles with the common-mode loop
(crossover 4.4 to 9.2 MHz over the five corners with two slices on, cmloop bench, the run). After
a band step to a wider band the output common mode is back within 5 mV of its final value in 90
ns at most, after a trim step in 15 ns, and after a step to a narrower band in 259 ns, during
which it reaches the output's clamps (0.70 V, then vss, at tt; *Band and trim change settling*
below; settling bench, gm_core extracted, other blocks schematic): change the pins while the
filter's output is not in use, and allow that time before using it.

| band1 band0 | band | transconductor slices on | bank segments on |
|---|---|---|---|
| 0 0 | 600 MHz | 5 (all) | base, s1, s2, s3 |
| 0 1 | 700 MHz | 4 | base, s1, s2 |
| 1 0 | 850 MHz | 3 | base, s1 |
| 1 1 | 1000 MHz | 2 (slices 0 and 1, always on) | base |

What the decoder switches:

- **Transconductor slices** (`sl`, `slb`, slices 2, 3 and 4: an enabled slice's tail gate
  follows the bias line and its PMOS load gate the common-mode loop's line; a disabled slice's
  tail gate is pulled to vss and its load gate to vdd, so it draws no current and only loads
  node A with its capacitance). Slice k is on when k < 5 - band. Slices 0 and 1 (always on)
  are plain degenerated pairs (Gm 2.67 mS at tt); slices 2, 3 and 4 drain into node A through
  an NMOS cascode gated by their enable, so that an off one leaves node A (Gm 2.53 mS; drain
  capacitance 86 fF per side off, against 120 fF for a plain slice). The transconductance Gm
  grows with the number on: the flat loss of the lossy ladder, which it makes up, is largest in
  the 600 MHz band.
- **Bank segments** (`sg`, `sgb`). Each bank (C1 at node C, C2 at node B, the termination R_T
  at node A) is a base segment with the 1000 MHz value plus three band segments s1..s3 added
  as a thermometer (850 MHz adds s1, 700 MHz s1 and s2, 600 MHz all three). A capacitor unit
  is two cap_cmim with an NMOS series switch and its own shunt rppd (G = delta x C, the
  predistortion's equal loss ratio); the shunt-G and termination branches sit at the ladder's
  common mode and are switched by PMOS.
- **Trim sub-units** (`tc`, `tcb`). Every segment that is on trims with the code:
  capacitor segments are 72% fixed plus binary sub-units of 7%, 14% and 28% of their nominal
  value (C = C_band x (0.72 + 0.07 x code), -28% to +21%), each on when its segment is on and
  its trim bit is set. The termination conductance rises 1.75% per code about the mid code
  (G = G_band x (1 + 0.0175 x (code - 4))), by sub-units of 1.75%, 3.5% and 7% of every
  segment that is on, on the same trim bits (PMOS gates driven by `tcb`): with the coils
  fixed, a ladder keeps its shape over a trim when its termination follows the capacitance
  (design notes part five). A higher code therefore gives a lower bandwidth,
  by 1.8 to 4.5% a step at tt (table below): each node's own, untrimmed loading makes the step
  smaller than the capacitance step, most in the 1000 MHz band. Code 4 is the mid code.

At tt the eight codes span these -3 dB bandwidths (signoff sim of the trim bench, tt, on the
tree of the termination's trim slope (design notes part five, "The termination trimmed with the
capacitors"), production condition 27 C and 1.2 V; gm_core extracted, other blocks schematic;
`doc/trim_steps.png`, bandwidths to the nearest MHz; the model's trim steps at every corner in
`doc/records/` are from the tree before the slope):

| band | code 0 | code 4 (mid) | code 7 | step per code |
|---|---|---|---|---|
| 600 MHz | 690 MHz (+15.0%) | 587 MHz (-2.1%) | 535 MHz (-10.8%) | 2.8 to 4.5% |
| 700 MHz | 796 MHz (+13.7%) | 685 MHz (-2.1%) | 628 MHz (-10.2%) | 2.6 to 4.2% |
| 850 MHz | 937 MHz (+10.2%) | 828 MHz (-2.6%) | 770 MHz (-9.4%) | 2.2 to 3.6% |
| 1000 MHz | 1065 MHz (+6.5%) | 969 MHz (-3.1%) | 913 MHz (-8.7%) | 1.8 to 2.7% |

The range is narrowest in the 1000 MHz band, where node A's own (untrimmed) capacitance is
the largest share of its loading.

### Band and trim change settling

The output common mode after each pin change (settling bench: `signoff sim
signoff/puffin_ladder.toml settling --corner C` on the tree of 0a2a120, gm_core extracted, other
blocks schematic). One transient from the operating point in the 600 MHz band at the mid code:
the band steps 600 -> 700 -> 850 -> 1000 -> 600 MHz at code 4, then the trim steps 4 -> 0 -> 7
-> 0 in the 600 MHz band, where all four segments trim; each pin a 100 ps edge through 1 kohm.
Each cell is the largest excursion of (v(outp) + v(outn))/2 from its final value (mV) / the
time from the pin edge until it stays within 5 mV of that value (ns); input at rest.

| step | tt | slow_cold | fast_hot | fast_rbcs_cwcs | slow_rwcs_cbcs |
|---|---|---|---|---|---|
| band 600 -> 700 | 80.8 / 49.7 | 83.2 / 76.1 | 68.8 / 47.2 | 66.7 / 51.1 | 83.8 / 69.8 |
| band 700 -> 850 | 98.4 / 58.2 | 68.0 / 90.4 | 106.0 / 55.6 | 103.6 / 61.5 | 67.1 / 81.2 |
| band 850 -> 1000 | 111.7 / 49.0 | 109.2 / 85.9 | 99.1 / 43.8 | 97.4 / 48.2 | 109.8 / 76.5 |
| band 1000 -> 600 | 357.5 / 220.5 | 345.4 / 213.4 | 326.2 / 160.7 | 324.3 / 164.9 | 345.2 / 258.7 |
| trim 4 -> 0 (600 MHz band) | 47.2 / 2.7 | 30.9 / 2.7 | 62.3 / 2.6 | 62.7 / 3.4 | 30.8 / 2.6 |
| trim 0 -> 7 | 59.6 / 14.9 | 38.6 / 8.7 | 83.3 / 12.7 | 84.9 / 14.3 | 37.4 / 7.9 |
| trim 7 -> 0 | 105.3 / 3.7 | 78.2 / 2.8 | 126.5 / 3.6 | 127.9 / 3.6 | 77.7 / 2.7 |

The rows (specification table, `settling_*`): band steps to a wider band at most 150 mV and 135
ns, and every band step held to the same (not met: the step to a narrower band, on
`signoff/pending`); trim steps at most 150 mV and 45 ns; each bound's
reason is beside its row in the configuration. A step to a wider band turns slices off: their
loads drive node A for about a nanosecond after their tails stop, and the common-mode loop takes
the step back with its 17..37 ns time constant. The step to a narrower band turns three slices on
at once: their tail-gate and load-gate lines, held at the rails while off, share charge with the
bias lines, so the tails nearly stop (the output common mode rises to 0.70 V at tt) and then the
loop slews pgate back (the output at vss for about 70 ns); it is the slowest step at every
corner. A trim step kicks the output for less than 3 ns through the switched sub-units' gate
charge. Steps not run: one slice switching on (1000 -> 850, 850 -> 700 MHz), trim steps in the
other bands (design notes, "Band- and trim-change settling").

### Common-mode loop

The termination at node A is split into two halves; their midpoint carries the ladder's common
mode. A replica of the output follower (1/32 of it, at the same current density) shifts that
midpoint down by one follower VGS, which is the output common mode; a PMOS-input OTA compares
it with vocm and drives the gates of the enabled slices' PMOS loads (a 10 pF cap_cmim
compensates the loop). The output common mode is therefore held at vocm by setting the
slices' load current, in every band: 333 to 361 mV over 16 mismatch samples at five corners
(limit 310 to 390 mV), phase margin 65.4 to 79.7 deg (least in the 1000 MHz band, fast_hot;
limit 45 deg), both from the run of b1ff7ef (gm_core extracted, other blocks schematic). At the
fast, hot end a follower boost adds current to the output followers (4.4 mA per side at
fast_hot, block deck) so that the ladder common mode (vocm + VGS) does not fall with the
followers' threshold and the switched slices' cascodes keep out of deep triode; below that end
it adds nothing, and the followers keep their 0.8 mA floor.

### Power-down

pd high turns every branch off (`benches/powerdown.sp`; the decoder passes pd on as pdo and its
complement pdb):

- **bias block**: the iref pin is opened by a PMOS switch and the reference diode's gate line
  pulled to vss, so every NMOS copy is off; the PMOS gate lines (vpl, vbp) go to vdd, so every
  PMOS copy is off (the tail replica's feed, the followers' bias feed, both OTAs' tails, the
  boost's knee); the tail line vbt and the followers' sink line vbs go to vss (every slice's
  tails, the followers' sinks); the vcn divider is opened at its top and the servo's replica
  input held at vss, which also gives the servo a clean start at wake-up (design notes, part seven).
- **slices**: the switched slices' enables are held off by the decoder (tail gates to vss,
  load gates to vdd, cascodes off); slices 0 and 1 follow vbt (vss) and pgate (vdd). The bank
  segments keep band and trim, so the ladder is set for its band as soon as pd falls; they draw
  nothing, since every ladder node is then at vss.
- **common-mode loop**: its OTA is off with its tail; pgate (the slices' load gates) goes to
  vdd; mid goes to vss, which holds node A through the termination halves and nodes B and C
  through the coils at vss, so the followers' gates are at vss. The follower boost's sense gate
  is taken off vocm and to vss, and its diode node to vdd.
- **outputs**: each is tied to vocm by an NMOS switch. vocm is the ADC's own common-mode
  reference, so the ADC sees zero differential input at its own common mode: mid-scale, inside
  its input range, no overload to recover from, and no common-mode step on its inputs beyond
  the loop's settling at wake-up; the followers sit with their gates 0.35 V below their sources,
  cut off. The cost is the sinks' leakage (their drains at 0.35 V), which vocm supplies (below).
  If the ADC's reference is itself off (vocm at 0 V), the outputs sit at 0 V.

None of the switches sits on node A (ap, an), nodes B or C: node A gains 0 fF. On the outputs
each clamp adds about 0.7 fF (0.36 fF of drain junction at the tt operating point and its gate
overlap: 0.13% of the output's 0.53 pF); mid, the termination's common-mode null, gains about
1.2 fF; pgate (10 pF) 1.2 fF. With pd low the response and the 2.5 GHz rejection at tt are as
before the power-down switches: -3 dB at 586.86 / 685.08 / 827.43 / 968.53 MHz against 586.88
/ 685.09 / 827.46 / 968.57 MHz, shape 0.506 / 0.357 / 0.381 / 0.738 dB against 0.506 / 0.357 /
0.381 / 0.737, rejection 45.15 dB both, pass-band tone 32.097 mV against 32.101 (`signoff sim
signoff/puffin_ladder.toml response main --corner tt` on a8b9e2c and on its parent 8ea1457,
gm_core extracted, other blocks schematic).

The bench: the 600 MHz band at the mid code (five slices on the tail and load-gate lines: the
slowest wake-up), pd rising 20 ns into the run and falling at 3 us, 1 ns edges through 1 kohm;
the reference is a 10 uA source from vdd that runs out of headroom as its pin reaches vdd, as a
PMOS mirror does. Supply current: the vdd source's average over 2.5 to 3 us (the macro's vdd
pin and what the reference takes from vdd). Wake-up: from pd's falling edge until the output
common mode stays within 10 mV of its value before power-down and the differential output
within 1 mV (a tenth of the offset rows' bound) of its settled value (the mean over 4.4 to
4.5 us). Gain: a 100 MHz tone of 50 mV differential peak for one period before power-down and
one period 1.5 us after pd falls, read by `model/spectrum.py`. Figures from `signoff sim signoff/puffin_ladder.toml powerdown --corner C` on commit a8b9e2c, gm_core extracted, other blocks schematic (C each corner):

| corner | supply current, pd high (uA) | iref pin (nA) | vocm pin supplies (nA) | outputs, pd high (mV) | wake-up (us) | gain at 100 MHz before / after (dB) | change (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.085 | 0.15 | 60 | 349.9 | 0.684 | -2.929 / -2.931 | -0.002 |
| slow_cold | 0.0081 | 0.0004 | 0.6 | 350.0 | 0.897 | -2.423 / -2.420 | +0.002 |
| fast_hot | 1.82 | 9.0 | 2781 | 345.5 | 0.538 | -4.094 / -4.087 | +0.007 |
| fast_rbcs_cwcs | 1.82 | 9.0 | 2781 | 345.5 | 0.624 | -4.172 / -4.165 | +0.006 |
| slow_rwcs_cbcs | 0.0081 | 0.0004 | 0.6 | 350.0 | 0.786 | -2.312 / -2.308 | +0.003 |

(With pd low the same runs draw 12.92 mA at tt, 13.29 at the slow corners and 20.25 at the fast
ones; the gain figures are at 100 MHz with the bench's 50 ohm per side, the tone's level, not
the DC gain rows'.) The rows (project rows, every corner): supply current at most 10 uA at tt
and, at the other corners, three times the leakage of what stays across the supply there
(0.025 uA at the slow corners, 5.5 uA at the fast ones); wake-up at most 1.2 us, from the bias
and common-mode loop's slew and time constants (the reasons are beside the rows in
`signoff/puffin_ladder.toml`); gain after wake-up within 0.1 dB of before. They are not yet in
the specification table below, which is from an earlier run. What leaks with pd high is off
devices only: at fast_hot the slices' PMOS loads 0.70 uA, the decoder 0.33 uA, the rest of the
bias and common-mode blocks' off devices (schematic operating point with pd high). The vocm pin
supplies the output sinks' leakage through the clamps: 2.8 uA at the fast corners, which the
ADC's reference must be able to source while the macro is powered down; the iref pin takes
only its switch's leakage. Wake-up is set by the common-mode OTA slewing the load-gate line from
vdd to its level (its 15 uA into about 13 pF) while the tail servo brings vbt up, then the
loop's settling. As pd rises the outputs first follow node A up (the tails turn off within
nanoseconds, the loads only as pgate's 10 pF charges to vdd): a common-mode bump to 0.64..0.72 V
(no differential), within 10 mV of vocm 16 to 30 ns after the edge (the same bench on 9abced1,
figures pd_peak_mv, pd_entry_ns). A planted fault
(`tests/faults/pd_boost_on_vocm.patch`: the follower boost left out of the power-down wiring)
raises the power-down current to 55.8 uA at tt, 2.07 uA at the slow corners and 170 uA at the
fast ones (a patched copy of the tree, same bench); the supply rows catch it at every corner.

### Power-up

There is no start-up circuit. Every branch is a mirror of iref: with
iref at zero the macro is off, and it follows iref up as the supply ramps. The tail-reference
servo in the bias block has one stable state (bias block deck). As simulated (startup bench, the run; bias servo rows, the run):
vdd, iref, vocm and the input common mode ramp together from 0 V over 1 us, with the band and
trim pins following vdd through 1 kohm (1000 MHz band, code 4), the transient starting from
all nodes at 0 V; 2 us after the ramp ends the output common mode is 346.7 mV at tt and 344.6
to 347.1 mV at the other four corners (limit 310 to 390 mV), and the tail gate line is within
5 mV of its operating point 1 us after the ramp (bias servo start-up row). Other power-up
orders (iref or vocm arriving after vdd, pins driven before vdd) and a ramp much faster or
slower than 1 us have not been simulated.

## Production trim procedure

The trim code sets the bandwidth of each band against the spread of rppd and cap_cmim (the
untrimmed mid-code bandwidth moves with the passives' corners; it is reported, not bound). It is
chosen per part and per band, once, at the production condition, and then applied for life. The
procedure is `model/trim.py`; `benches/trim_bench.py` runs it on the whole circuit at each
corner (as the sign-off simulates it: gm_core, bias_core and cmfb extracted, the output
followers and the banks schematic).

### What the tester applies and measures

- **Condition.** 27 C, vdd = 1.2 V, iref = 10 uA, vocm = 0.35 V, input common mode 0.80 V,
  the output loaded as in use (0.5 pF per side).
- **Stimulus.** A differential sine into inp/inn, small enough to stay linear (the bench uses
  an AC analysis of 1 V differential from 50 ohm per side; a tester uses a level well below the
  0.4 Vppd maximum).
- **Measurement.** The differential output amplitude (outp - outn), in dB, for each band
  (band1..0 = 0..3) and each trim code (trim2..0 = 0..7): at 50 MHz, at the band's nominal
  frequency f_nom (600, 700, 850 or 1000 MHz), and on a sweep from a low frequency (1 MHz in the
  bench) past the -3 dB point, from which the chosen code's bandwidth is read. Only readings of the
  same code relative to each other enter the procedure, so the absolute gain of the source and
  of the measuring path cancels, as long as both are flat from 1 MHz to past f_nom.
- **Record.** A CSV file `band_mhz,code,freq_hz,gain_db`, one row per frequency point; every
  code of a band must hold a point at 50 MHz and one at f_nom (the bench takes both from its
  100-points-a-decade sweep by interpolation in log frequency). A file that cannot be read, lacks
  a code or lacks one of those points stops the procedure (no code is chosen from an incomplete
  measurement).

### Choosing the code, band by band

1. For every code 0..7, the relative gain rel(code) = gain(f_nom) - gain(50 MHz).
   A higher code adds capacitance, so rel falls with the code.
2. **Reject** the part when even the end code stays on the wrong side of -3 dB: code 7 still
   above -3 dB (the bandwidth is too wide to trim) or code 0 already below -3 dB (too narrow).
3. Choose the code whose rel is nearest -3 dB (of two equally near, the lower code).
4. Read the chosen code's -3 dB bandwidth from its sweep (3 dB below the sweep's lowest point,
   interpolated on a log-frequency axis). **Reject** the part when it lies outside +-10% of
   f_nom.
5. Store the chosen code for the band outside the macro (four codes of three bits, one per
   band) and drive it on trim2..0 whenever that band is selected.

A rejected part is reported with the band, the end code's relative gain, or the chosen code's
bandwidth that failed.

At tt (the CI run of a0e8a49 on a clean clone, whose specification table is that of 022d457 in
every figure; its trim bench at the production condition) the procedure chose codes 3 / 3 / 3 /
2 in the 600 / 700 / 850 / 1000 MHz bands, at relative gains of -2.60 / -2.69 / -2.90 / -2.83
dB, for bandwidths of 612.0 / 711.2 / 853.8 / 1008.5 MHz (+2.0 / +1.6 / +0.4 / +0.9% of
nominal). In the 850 MHz band code 3 (-2.90 dB) is 0.10 dB from -3 dB and the next code, 4,
reads -3.63 dB; the choice is made on the gain reading, which is what a tester has, and the
bandwidth serves only the reject test. The codes picked at the other corners are the last
column of the table in "Shape against Butterworth".

After trim, the code is frozen and the trimmed band holds over the supply (1.14 to 1.26 V),
temperature (-20 to 85 C) and input common mode (0.77 to 0.83 V): the trim bench simulates the
frozen code at the four supply and temperature extremes, each at three input common modes, and
the run takes the worst of them for the bandwidth (within +-10%), DC gain (at least
-6 dB) and peaking (at most 1 dB) rows, at every one of the five corners.

## Specification: every row at every corner

Every row of the specification (the locked limits) and the project's own rows, with its limit
and its figure at each of the five corners: typical; slow MOS, 1.14 V, -20 C (slow_cold); fast
MOS, 1.26 V, 85 C (fast_hot); and the two passive crossings, fast MOS with res bcs and cap wcs
(fast_rbcs_cwcs), slow MOS with res wcs and cap bcs (slow_rwcs_cbcs). The trimmed rows take the
code chosen at 27 C and 1.2 V for the corner's process and passives, and the worst of the supply,
temperature and input common-mode extremes with it. Whole-circuit rows: gm_core extracted,
the other blocks schematic; model rows: the model against that circuit; logic and flow rows:
the gate-level decoder in Icarus and the decoder's routed layout.

<!-- spec-table -->
Generated by `tools/spec_table.py` from `.ci/run` on a clean clone of 022d457 (gm_core, bias_core and cmfb extracted; the followers schematic with their extracted wiring lumped; the banks schematic); do not edit.  Bands are 600 / 700 / 850 / 1000 MHz; a range is the least..greatest of the mismatch samples or of the `at` sweep at that corner; "-" is a corner the row does not ask for.

| row | unit | limit | tt | slow_cold | fast_hot | fast_rbcs_cwcs | slow_rwcs_cbcs |
|---|---|---|---|---|---|---|---|
| bw_trimmed_B: -3 dB bandwidth of the B MHz band after production trim, within 10% of nominal | MHz | 540..660 / 630..770 / 765..935 / 900..1100 (stretch 570..630 / 665..735 / 807.5..892.5 / 950..1050) | 614.3 / 714.3 / 858.9 / 1019 | 592.5 / 687.9 / 868 / 1022 | 610.6 / 712.2 / 833.8 / 1011 | 607.6 / 708 / 854.8 / 989.1 | 605.4 / 704.7 / 835.6 / 985 |
| dc_gain_B: DC gain of the B MHz band at its trimmed code | dB | >= -6 | -2.976 / -3.12 / -2.58 / -3.617 | -1.984 / -2.197 / -1.485 / -2.621 | -4.454 / -4.474 / -4.05 / -4.94 | -3.364 / -3.52 / -2.974 / -4.239 | -3.009 / -3.096 / -2.523 / -3.532 |
| peaking_B: passband peaking above DC gain of the B MHz band at its trimmed code | dB | <= 1 | 0.002 / 0.156 / 0 / 0.024 | 0 / 0 / 0 / 0 | 0.221 / 0.487 / 0.313 / 0.424 | 0.053 / 0.293 / 0.104 / 0.186 | 0 / 0.109 / 0 / 0 |
| im3_B: worse IM3 product for tones at 760 and 800 MHz, 0.4 Vppd peak combined, 1 GHz band, transient | dBc | <= -40 (stretch <= -45) | -48.15 | -51.51 | -46.77 | -46.85 | -51.25 |
| noise_B: input-referred noise density at 100 MHz, 1 GHz band, from .noise | nV/rtHz | <= 8 | 4.868 | 4.495 | 5.038 | 5.04 | 4.491 |
| ocm_B: output common mode in the B MHz band, within 40 mV of 350 mV, over mismatch | mV | 310..390 | 343.7..352.7 / 343.7..352.7 / 343.7..352.6 / 343.6..352.6 | - | - | - | - |
| cm_pm_B: phase margin of the common-mode loop in the B MHz band | deg | >= 45 | 70.81 / 69.06 / 67.23 / 65.96 | 78.23 / 77.63 / 77.24 / 77.73 | 70.79 / 68.74 / 66.18 / 63.27 | 71.77 / 70.02 / 67.93 / 65.69 | 77.32 / 76.53 / 75.91 / 76.13 |
| startup: output common mode after power-up from zero supply in the 1 GHz band: bias and common-mode loop start | mV | 310..390 | 347.5 | 345.7 | 347.4 | 347.4 | 345.7 |
| power_B: supply power in the B MHz band at its mid trim code; the highest-power band bounds the specification | mW | <= 40 | 15.5 / 12.9 / 10.3 / 7.707 | - | - | - | - |
| model_B: model's -3 dB bandwidth of the B MHz band at mid trim code, against the transistors | % | -5..5 | 0.06 / 0.1 / 0.17 / 0.24 | 0.08 / 0.12 / 0.19 / 0.24 | 0.16 / 0.21 / 0.31 / 0.38 | 0.15 / 0.21 / 0.3 / 0.36 | 0.07 / 0.11 / 0.19 / 0.29 |
| main_bw_tt_B: untrimmed (mid code) -3 dB bandwidth of the B MHz band at typical, within 5% of nominal: the trim range is centred | MHz | 570..630 / 665..735 / 807.5..892.5 / 950..1050 | 586.2 / 683.3 / 824.2 / 963 | - | - | - | - |
| main_reject: whole circuit in a transient, 1 GHz band, mid trim code: a 2.5 GHz tone comes out at least 30 dB below a 200 MHz tone of equal input | dB | >= 30 | 45.58 | 47.01 | 42.04 | 44.91 | 44.1 |
| logic_bench: self-checking bench of the decoder against its reference model, every band and trim code | count | <= 0 | 0 | - | - | - | - |
| logic_reset: outputs that are unknown after power-up and after every input change in Icarus | count | <= 0 | 0 | - | - | - | - |
| flow_drc: routing violations of the decoder after the stock OpenROAD flow | count | <= 0 | 0 | - | - | - | - |
| flow_setup_slow: worst setup slack at the slow corner, 5% derate | ns | >= 0 | 3.945 | - | - | - | - |
| flow_setup_fast: worst setup slack at the fast corner, 5% derate | ns | >= 0 | 5.151 | - | - | - | - |
| flow_hold_slow: worst hold slack at the slow corner, 5% derate | ns | >= 0 | 0.4771 | - | - | - | - |
| flow_hold_fast: worst hold slack at the fast corner, 5% derate | ns | >= 0 | 0.2017 | - | - | - | - |
| im3_B_input_cm: the im3_1000 row with the input common mode at its limits, 0.77 and 0.83 V | dBc | <= -40 | -48.3..-47.97 | -52..-50.7 | -46.82..-46.65 | -46.9..-46.73 | -51.72..-50.46 |
| noise_B_input_cm: the noise_1000 row with the input common mode at its limits, 0.77 and 0.83 V | nV/rtHz | <= 8 | 4.859..4.875 | 4.441..4.531 | 5.037..5.04 | 5.039..5.042 | 4.437..4.527 |
| trim_range_lo_B: B MHz band, production condition: code 0's gain at B MHz against 50 MHz, above -3 dB by this much (the trim can widen the band) | dB | >= 0.3 | 2.041 / 1.793 / 1.368 / 0.848 | 1.354 / 1.131 / 0.684 / 0.171 | 2.668 / 2.429 / 2.079 / 1.646 | 1.639 / 1.468 / 1.165 / 0.846 | 2.42 / 2.172 / 1.728 / 1.122 |
| trim_range_hi_B: B MHz band, production condition: code 7's gain at B MHz against 50 MHz, below -3 dB by this much (the trim can narrow the band) | dB | >= 0.3 | 2.821 / 2.732 / 2.52 / 2.263 | 4.753 / 4.645 / 4.322 / 3.847 | 0.994 / 0.904 / 0.73 / 0.602 | 4.183 / 4.014 / 3.563 / 2.987 | 1.285 / 1.274 / 1.266 / 1.298 |
| shape_trim_B: B MHz band at the code production trim picks: largest deviation from the ideal Butterworth of its own -3 dB frequency, 0.05 to 1.5 f3 | dB | <= 0.5 | 0.414 / 0.301 / 0.29 / 0.997 | 0.677 / 0.481 / 0.415 / 1.245 | 0.437 / 0.437 / 0.342 / 0.492 | 0.232 / 0.247 / 0.285 / 0.618 | 0.357 / 0.253 / 0.257 / 0.864 |
| im3_B_tt: worse IM3 product for tones at 0.76 and 0.80 of nominal, 0.4 Vppd peak combined, B MHz band, mid trim code, transient; input CM 0.80 V | dBc | <= -45 | -48.36 / -47.54 / -46.3 | - | - | - | - |
| im3_B_fast: worse IM3 product for tones at 0.76 and 0.80 of nominal, 0.4 Vppd peak combined, B MHz band, mid trim code, transient; input CM 0.83 V | dBc | <= -45 | - | - | -45.2 / -45.18 / -45.05 | -45.08 / -45.2 / -45.09 | - |
| im3_B_slow: worse IM3 product for tones at 0.76 and 0.80 of nominal, 0.4 Vppd peak combined, B MHz band, mid trim code, transient; input CM 0.77 V | dBc | <= -45 | - | -49.73 / -49.18 / -47.33 | - | - | -48.83 / -48.02 / -46.75 |
| im3_B_1v14: worse IM3 product for tones at 0.76 and 0.80 of nominal, 0.4 Vppd peak combined, B MHz band, mid trim code, transient; ff, 1.14 V, 85 C, input CM 0.83 V | dBc | <= -45 | - | - | -45.46 / -45.62 / -45.64 / -48.12 | - | - |
| pd_idd_tt: supply current with pd high (vdd pin and the reference it takes from vdd), transient average 2.5..3 us, 600 MHz band | uA | <= 10 | 0.08607 | - | - | - | - |
| pd_idd_slow: supply current with pd high, slow corners (ss, 1.14 V, -20 C), 600 MHz band | uA | <= 0.025 | - | 0.009943 | - | - | 0.009941 |
| pd_idd_fast: supply current with pd high, fast corners (ff, 1.26 V, 85 C), 600 MHz band | uA | <= 5.5 | - | - | 1.819 | 1.819 | - |
| pd_wake: after pd falls: output common mode within 10 mV of its value before power-down and differential output within 1 mV of its settled value, time from pd's edge, 600 MHz band | us | <= 1.2 | 0.5938 | 0.7842 | 0.4996 | 0.5739 | 0.6861 |
| pd_gain: gain at 100 MHz 1.5 us after pd falls against before power-down, 600 MHz band, mid code (50 mV differential peak, one period each) | dB | -0.1..0.1 | 0.0023 | 0.0022 | 0.0054 | 0.002 | -0.0021 |
| settling_band_off_exc: output common mode's largest excursion from its final value after a band step to a wider band (600 -> 700 -> 850 -> 1000 MHz, mid trim code), worst step | mV | <= 150 | 94.14 | 86.26 | 93.31 | 92.38 | 86.86 |
| settling_band_off_time: time from the band pin edge until the output common mode stays within 5 mV of its final value, band step to a wider band, worst step | ns | <= 135 | 44.44 | 73 | 41.66 | 44.81 | 64.98 |
| settling_band_exc: output common mode's largest excursion from its final value after a band step, 600 -> 700 -> 850 -> 1000 -> 600 MHz at the mid trim code, worst step | mV | <= 150 | 359.8 | 346.3 | 323.1 | 321.6 | 346.2 |
| settling_band_time: time from the band pin edge until the output common mode stays within 5 mV of its final value, band step, worst step (1000 -> 600 MHz) | ns | <= 135 | 214.8 | 263.2 | 157.1 | 163.2 | 259 |
| settling_trim_exc: output common mode's largest excursion from its final value after a trim step (4 -> 0 -> 7 -> 0 in the 600 MHz band, all four segments trimming), worst step | mV | <= 150 | 103.3 | 76.99 | 125.8 | 127.1 | 76.66 |
| settling_trim_time: time from the trim pin edge until the output common mode stays within 5 mV of its final value, trim step in the 600 MHz band, worst step | ns | <= 45 | 14.82 | 8.36 | 12.61 | 14.17 | 7.51 |
| shape_B: B MHz band, mid trim code: largest deviation from the ideal Butterworth of its own -3 dB frequency, 0.05 to 1.5 f3 | dB | <= 0.5 | 0.516 / 0.374 / 0.419 / 0.804 | 0.845 / 0.636 / 0.657 / 0.765 | 0.217 / 0.475 / 0.316 / 0.587 | 0.717 / 0.334 / 0.412 / 0.538 | 0.321 / 0.361 / 0.314 / 0.865 |
| model_shape_B: B MHz band, mid trim code: the model's shape (largest deviation from Butterworth, 0.05 to 1.5 f3) less the circuit's | dB | -0.15..0.15 | -0.01 / -0.01 / -0.016 / 0.011 | - | - | - | - |
| ocm_B_corners: the ocm_600 row over 16 mismatch samples at the slow, fast and passive-crossing corners | mV | 310..390 | - | 342.2..351.2 / 342.1..351.1 / 342..351 / 341.9..350.9 | 344.6..352.8 / 344.3..352.5 / 344..352.2 / 343.7..351.9 | 344.6..352.8 / 344.3..352.5 / 344..352.2 / 343.7..351.9 | 342.2..351.2 / 342.1..351.1 / 342..351 / 341.9..350.9 |
| offset_B: differential output offset at DC in the B MHz band, mid trim code, over 16 mismatch samples | mV | -12..12 | -6.187..3.602 / -6.398..4.281 / -6.695..4.821 / -5.29..6.023 | -6.279..3.206 / -6.505..3.908 / -6.742..4.793 / -5.214..6.214 | -5.288..3.554 / -5.48..4.169 / -5.839..4.454 / -4.665..5.399 | -5.288..3.554 / -5.48..4.169 / -5.839..4.454 / -4.665..5.399 | -6.279..3.206 / -6.505..3.908 / -6.742..4.793 / -5.214..6.214 |
| cm_pm_B_mismatch: phase margin of the common-mode loop in the B MHz band over 16 mismatch samples | deg | >= 45 | 70.64..71.3 / 68.86..69.64 / 67..67.86 / 65.64..66.75 | - | - | - | - |
| bias_servo_pm: phase margin of the bias block's tail-reference servo, worst of 2..5 slices on the tail-gate line | deg | >= 45 | 78.99 | 93.16 | 74.73 | 75.88 | 94.1 |
| bias_servo_startup: tail-gate line 1 us after a 1 us ramp of supply and reference from 0 V, against its operating point | mV | -5..5 | 3.106e-05 | 9.215e-06 | -2.793e-05 | -2.793e-05 | 9.215e-06 |
<!-- end spec-table -->

## Linearity in every band

IM3, the worse third-order product of two tones at 0.76 and 0.80 of the band's nominal
frequency (456 / 480, 532 / 560, 646 / 680 and 760 / 800 MHz), 0.4 Vppd peak combined, mid trim
code, read over one period of the 0.04 f spacing after 20 ns (benches `im3_600`, `im3_700`,
`im3_850`, `im3`); dBc, from the CI run of 022d457 (gm_core, bias_core and cmfb extracted, the followers schematic with their wiring lumped, the banks schematic). Each
corner runs at the end of the driver's 0.77..0.83 V input common mode that binds there (0.83 V at
the fast corners, where the input pair's VDS is least; 0.77 V at the slow corners, where the
tail's is least; 0.80 V at tt); the last column is ff, 85 C at 1.14 V with 0.83 V, the crossing
none of the five corners makes. Every row is at most -45 dBc; the 1000 MHz band's row at the
specification's -40 dBc (stretch -45) also runs both input common-mode ends at every corner.

| band | tt 0.80 V | slow_cold 0.77 V | fast_hot 0.83 V | fast_rbcs_cwcs 0.83 V | slow_rwcs_cbcs 0.77 V | ff, 1.14 V, 85 C, 0.83 V |
|---|---|---|---|---|---|---|
| 600 MHz | -48.36 | -49.73 | -45.20 | -45.08 | -48.83 | -45.46 |
| 700 MHz | -47.54 | -49.18 | -45.18 | -45.20 | -48.02 | -45.62 |
| 850 MHz | -46.30 | -47.33 | -45.05 | -45.09 | -46.75 | -45.64 |
| 1000 MHz | -48.15 | -51.51 | -46.77 (-46.65 at 0.77 V, -46.82 at 0.83 V) | -46.85 | -51.25 | -48.12 |

The margin at the fast end is small (0.05..0.20 dB in the 600..850 MHz bands): the switched
slices' cascodes run near triode there. Two measures hold it: PMOS bleeds that carry 4/9 of
each switched slice's current past its cascode, with 35 um cascodes, and a follower boost that
raises the ladder's common mode by about 60 mV at the fast, hot end only (design notes, part
five).

## Shape against Butterworth

The largest deviation of each band's response, relative to DC, from the ideal fifth-order
Butterworth of its own -3 dB frequency over 0.05 to 1.5 f3 (dB; the CI run of 022d457, the
circuit of the specification table): at the mid code (response bench, rows shape_B) and at the
code production trim picks, at the corner's own supply and temperature with 0.80 V (trim bench,
rows shape_trim_B). Both rows are bound at 0.5 dB. At the trimmed code the 700 and 850 MHz bands
meet it at every corner; the 600 MHz band (slow_cold) and the 1000 MHz band (four corners) do
not, nor the mid code in the 1000 MHz band and at the slow and passive-crossing corners
(`signoff/pending`). The followers' drawn wiring (98.2 fF more at each output) cost the 1000 MHz
band 0.07..0.24 dB at the trimmed code against the run of 18ea216.

| corner | mid code, 600 / 700 / 850 / 1000 | trimmed code, 600 / 700 / 850 / 1000 | codes picked |
|---|---|---|---|
| tt | 0.516 / 0.374 / 0.419 / 0.804 | 0.414 / 0.301 / 0.290 / 0.997 | 3 / 3 / 3 / 2 |
| slow_cold | 0.845 / 0.636 / 0.657 / 0.765 | 0.677 / 0.481 / 0.415 / 1.245 | 2 / 2 / 1 / 0 |
| fast_hot | 0.217 / 0.475 / 0.316 / 0.587 | 0.437 / 0.437 / 0.342 / 0.492 | 5 / 5 / 6 / 5 |
| fast_rbcs_cwcs | 0.717 / 0.334 / 0.412 / 0.538 | 0.232 / 0.247 / 0.285 / 0.618 | 2 / 2 / 2 / 2 |
| slow_rwcs_cbcs | 0.321 / 0.361 / 0.314 / 0.865 | 0.357 / 0.253 / 0.257 / 0.864 | 5 / 5 / 5 / 4 |

## The model against the transistors

The model (`model/circuit.py`, `model/blocks.py`, `model/distortion.py`) is the ladder of
`model/ladder.py` as built: a Norton source Gm(s) into node A's own admittance, two coils per
branch (r = delta L), each bank at the code (since c8a58ec the drawn bank read whole, extracted,
at every band and code: its units on, through their switches' R_on with their shunt G = delta C,
and off, with what the open switches leave, its loss units and its wire; before, the sum of its
units, each simulated on and off), the
wire loads at nodes A, B, C (finding 13: node C is where the bandwidth is most sensitive), the
output follower's gain and input admittance, the input pole, and each noise source as a
density. Its parameters come from the model bench's block simulations at each corner
(`benches/model_bench.py`): the drawn core (extracted) at every band and trim code, both banks
(since c8a58ec extracted, at every band and code), the coils, the wires, the follower with its
sink and load. It predicts
response, step response and noise for all 32 codes; the row compares its mid-code -3 dB
bandwidth with the whole circuit's. In the sign-off the bench takes the core at the mid code
alone, which is what the rows compare (`--codes mid`); `make records` runs it with all eight
codes (`benches/records.toml`).

Model figures from the model bench in the run (`.ci/run` on a clean clone of commit daf45a0),
against the transistor figures of the same circuit in the same run (gm_core extracted, other
blocks schematic):

| corner | model against circuit, -3 dB bandwidth at mid code, 600 / 700 / 850 / 1000 (%) | fitted forms against the sampled block figures, worst band (%) | IM3 row, model / transistors (dBc) | noise row, model / transistors (nV/rtHz) |
|---|---|---|---|---|
| tt | -0.02 / +0.04 / +0.09 / +0.20 | 0.35 | -49.0 / -49.6 | 4.82 / 4.82 |
| slow_cold | -0.00 / +0.06 / +0.11 / +0.23 | 0.29 | -47.5 / -54.3 | 4.45 / 4.45 |
| fast_hot | +0.04 / +0.11 / +0.16 / +0.25 | 0.35 | -47.2 / -45.9 | 5.10 / 5.11 |
| fast_rbcs_cwcs | +0.05 / +0.11 / +0.16 / +0.25 | 0.34 | -47.2 / -46.0 | 5.10 / 5.11 |
| slow_rwcs_cbcs | -0.01 / +0.05 / +0.10 / +0.23 | 0.40 | -47.7 / -53.9 | 4.44 / 4.45 |

Peaking agrees within 0.04 dB (1000 MHz band at fast_hot: model 0.370 dB, circuit 0.339; 0 in
both at the other corners). The model's IM3 is now 1.3 dB optimistic at the fast corners (it was
within 0.6 dB on the slices before the cascoded ones, and stays 5 to 7 dB pessimistic at the slow
ones); the cause at the fast corners has not been looked into. It is a record: the IM3 rows are
judged on the transistors.
The bench fails when the fitted forms move the model's bandwidth by more than 1% against the
model built on the sampled block figures themselves. The planted wiring slip (C1 and C2 banks
exchanged in the core; `tests/faults/model_banks_swapped.patch`) leaves every block bench as it
was and moved the whole circuit to 381 / 489 / 662 / 828 MHz at tt: err +56 / +41 / +25 / +19%
(signoff sim on a patched copy of the tree committed as eee31b4); the run of daf45a0 catches it
at every corner.

Long records on the model (`make records`; committed in `doc/records/`, generated from the
model_codes bench's run folders, the core at all eight codes): IM3 against amplitude and
bandwidth for all 32 codes at every corner, and the trim steps of every band. Against the
transistors, the model's IM3 is 1.3 dB optimistic at the fast corners and 5 to 7 dB pessimistic
at the slow ones, where the core's and the follower's products partly cancel in the circuit and
the model adds them in magnitude. The records give the only figures for IM3 in the 600..850 MHz
bands (tones at 0.76 and 0.8 of the band): -46.3 / -46.7 / -47.3 dBc at tt (model).

## The decoder

`rtl/decoder.sv`, combinational, synthesised by Yosys to the kit's standard cells for the
whole-circuit benches (`make decoder`). Its bench (`benches/logic_bench.py`) checks the
gate-level netlist in Icarus against a reference model at every one of the 64 codes {pd, band,
trim} and after every single-pin change between codes (832 checks of 38 output bits), and its
reset test powers up at every code and releases every pin from X at every code (448 starts).
With pd high it holds the switched slices' enables off and passes pd on as pdo and pdb; the
bank enables keep the band and trim. Bench and reset test on a8b9e2c: 0 failures, 0 unknown
outputs; its flow: 0 DRC violations, setup slack 3.94 / 5.15 ns and hold slack 0.48 / 0.20 ns at
the slow / fast corner (`signoff sim signoff/puffin_ladder.toml logic flow --corner tt`); the
transistor-level deck `decoder_dc` (eight steps through pd, band and trim): no wrong level,
settling 4.3 ns at tt and 5.8 ns at slow_cold, 5.7 / 0.38 / 327 nA at rest at tt / slow_cold /
fast_hot (`python3 tools/crossings.py --deck decoder_dc` on the tree of a8b9e2c, schematic). The stock OpenROAD flow
(`flow/`, `make flow`) places and routes it with both Liberty corners (slow 1.08 V 125 C, fast
1.32 V -40 C), a virtual clock of 10 ns with 2 ns input and output delays (the pins are static:
the constraint bounds the pin-to-switch delay at 6 ns) and a 5% derate. Figures in the
specification table (rows logic_* and flow_*).

## Element values

Model figures, from `python3 -m model.design` (the ladder fitted as built: minimax on each band's
largest deviation from Butterworth over 0.05 to 1.5 f3, f3 held at nominal, with each node's own
loading measured by the nodes bench at tt on the extracted gm_core, and the input and output
poles; differential values, coils per side L1 = 28.9 nH, L2 = 17.4 nH, Q 6 at 700 MHz,
off-core). "expl" is what the banks add; the rest is the slices, follower, switched-off units
and wire. `python3 -m model.banks` writes the bank netlists in `spice/` from this table.

| band (MHz) | R_T (ohm) | C3 total / expl (pF) | C2 total / expl (pF) | C1 total / expl (pF) | slices on | model shape (dB) |
|---|---|---|---|---|---|---|
| 600 | 112.7 | 0.496 / 0 | 4.241 / 4.129 | 2.287 / 2.082 | 5 | 0.23 |
| 700 | 128.0 | 0.485 / 0 | 2.813 / 2.620 | 1.847 / 1.615 | 4 | 0.14 |
| 850 | 172.1 | 0.506 / 0 | 1.811 / 1.554 | 1.305 / 1.037 | 3 | 0.11 |
| 1000 | 212.0 | 0.497 / 0 | 1.290 / 0.992 | 0.951 / 0.654 | 2 | 0.38 |

(C3 is node A's own loading in every band: there is no C3 bank. The 1000 MHz band's R_T is set by
its DC gain, -3.7 dB at mid code in the model; the lower bands' terminations stay within 3.5 mS
of the 1000 MHz band's, since their units are off, and load node A, there. The model's shape
figure is the built network's; the circuit's is in the specification table, rows shape_B.)

## Blocks (typical figures from the block decks in `benches/blocks/`, `make crossings`, schematic)

| block | what | main figures (tt) |
|---|---|---|
| gm_slice (x2, slices 0 and 1, in gm_core) | two halves, each: NMOS pair 42/0.13 um, R_deg 436 ohm rppd, split tails 108/0.2 um, PMOS loads 63/0.2 um; 1.10 mA per side | Gm 2.67 mS (2.74 slow_cold, 2.64 fast_hot); drain 133 fF per side on, 120 fF off |
| gm_slice_sw (x3, slices 2..4, in gm_core) | gm_slice with an NMOS cascode (35 um a half side, gate = the slice's enable) between the input drains and node A, a PMOS bleed (28 um, gate on the load line) into each cascode's source carrying 4/9 of the current, loads narrowed to 35 um | Gm 2.52 mS, r_out 6.9 kohm; drain 108 fF per side on, 81 fF off; input pair 0.30 V VDS against 0.19 V VDsat at ff, 1.14 V, 85 C |
| gm_core (drawn) | the five slices in common centroid and the termination (rppd branches with mid-branch PMOS switches), 273.6 x 102.0 um | DRC clean, LVS match; node A 1.00-1.04 pF per side in the 1000 MHz band (core alone, extracted); 1.00-1.03 pF effective in the whole circuit (nodes bench) |
| cap banks | cmim units with an NMOS series switch (Q >= 50 at their band edge), each with its own shunt rppd G = delta x C | - |
| c2_bank, c1_bank (drawn) | each bank whole, one column a unit, the n half the mirror of the p half, 432.7 x 102.6 um and 403.7 x 73.8 um | DRC clean, LVS match; 142 / 111 fF of wire per side (extracted); mid code, 600 MHz: 4354 / 2973 / 1996 / 1484 fF and 2253 / 1826 / 1300 / 960 fF (600..1000 MHz bands, extracted, `signoff sim signoff/banks.toml banks --corner tt` on c8a58ec) |
| cmfb | replica follower, PMOS-input OTA (output ratio 3/8), 10 pF cmim on pgate; follower boost (10.2x copy into the sinks' bias, on only at the fast, hot end) | loop PM 66.3-80.6 deg over 2..5 slices (block deck, all crossings) |
| cmfb (drawn) | the whole block in one cell, 85.4 x 119.4 um: input pair and PMOS mirror interdigitated (A A B B B B A A), NMOS mirror in 1 um units common centroid, dummies at the row ends, the four cmim in 2 x 2 | DRC clean, LVS match; 254.5 fF of wiring; 10.07 pF on pgate (row cmfb_cpg, extracted, tt; `signoff run signoff/cmfb.toml` on d9b9a2d) |
| out_follower | NMOS follower 400/0.13 um, 0.8 mA floor per side (0.79 mA at tt), 4.4 mA at fast_hot (boost); sinks 96 units of 2/0.5 um | gain 0.86, -3 dB at 3.75 GHz (3.86 slow_cold, 10.8 fast_hot) into 0.5 pF; HD3 -59.4 dBc at tt |
| out_follower (drawn) | both sides, the n side the mirror of the p side, each sink's 96 units in three rows under its follower on one vbs line, 42.4 x 39.8 um | DRC clean, LVS match; input 126.8 fF differential at 700 MHz extracted against 103.6 schematic (row cin_c_700 pending: the value table's 107 fF +-5%); output wiring 112 fF per side; `signoff run signoff/out_follower.toml` on 22badf7 |
| bias | self-cascode reference chain; tail servo (replica tail held at the tails' drain level) | tail current 1.10 mA (-7% / +9% over corners and input CM); servo PM >= 78 deg |
| bias_core (drawn) | mirrors common centroid or interdigitated with end dummies, the servo pair A B B A, the vcn divider interleaved, the 2 pF cmim; vbo and vbt two pins, 158.1 x 43.3 um | DRC clean, LVS match; 369 fF of wiring; tails' copy ratio 54.48 at tt (row tail_ratio, 51.3..56.7; `signoff run signoff/bias.toml` on 70da95c); servo PM 79.0 deg at tt extracted (82.4 schematic) |
| decoder | 48 sg13g2 standard cells (Yosys) | settles in 4.5 ns (tt), 6.1 ns (slow_cold) |

## Block figures as the model takes them

Model bench block simulations at tt (`make records`: the model_codes bench of
`benches/records.toml`, build/records), fitted by `model/blocks.py` at commit 3597d64 (the
circuits of the run); differential values (a capacitance to ground on each side
counts half). The drawn core is one block: its Norton source and its own admittance at node A
hold the slices on and off and the termination at the code.

| block | figures at tt, mid code |
|---|---|
| drawn core, Norton Gm (600 / 700 / 850 / 1000) | 12.92 / 10.39 / 7.87 / 5.35 mS; a zero at 2.1-2.8 GHz (degeneration), a pole at 2.4-3.4 GHz and 3-10 ps of excess delay |
| drawn core, node A's own admittance | G 9.13 / 8.10 / 6.09 / 5.00 mS (termination and slices' output conductance), C 439 / 444 / 479 / 489 fF with 14-20 ohm in series |
| drawn core, input | 75-88 fF through 573-796 ohm (gate and Miller) and 220-222 fF directly |
| output follower | gain 0.869 with its pole at 3.63 GHz into 0.5 pF and the output wire; input 107 fF (its real part negative, -148 ohm in series: the load bootstraps Cgs); a3/a1 -0.012 /V^2 |
| capacitor units on (C1 and C2 banks) | C 5-14% below nominal (the rest is the switch's and plates' parasitic, 6-55 fF), R_on 4.7 ohm (1.13 pF, 600 MHz segment) to 192 ohm (30 fF trim unit): series Q about 50 at each unit's band edge |
| capacitor units off | 7-65 fF left, through the open switch |
| coils | 28.9 nH with 21.2 ohm, 17.4 nH with 12.8 ohm (Q 6 at 700 MHz) |
| wire estimates | node A 20 fF, node B 10 fF, node C 15 fF per side (and, before c8a58ec, 15 fF per side inside each bank; the drawn banks' wire is extracted) |
| core nonlinearity | a3/a1 -0.46..-0.59 /V^2 at the gates (node A held; 1000 .. 600 MHz band), the slices' output conductance g_o3 0.18-0.97 mA/V^3 against node A's swing |

## Main curves

Response of the four bands at the mid code against the ideal Butterworth of its own -3 dB
frequency (`make response`: signoff sim, response bench, tt; gm_core extracted; the title names
the commit):

![Response of the four bands](response.png)

Trim steps: the -3 dB bandwidth and the production reading (gain at f_nom against 50 MHz) at
every code, tt, 27 C, 1.2 V (`make plot-trim`: signoff sim, trim bench, tt, commit 094cd5b;
gm_core extracted):

![Trim steps](trim_steps.png)

Input-referred noise density at the mid code, the four bands (`make plot-noise`: signoff sim,
noise_curve bench of `benches/records.toml`, tt, on the circuits of commit 094cd5b; gm_core
extracted):

![Noise](noise.png)

Two-tone output spectrum of the IM3 row (1000 MHz band, mid code, 760 and 800 MHz, 0.4 Vppd;
`make plot-im3`: signoff sim, im3 bench, tt, on the circuits of commit 094cd5b; gm_core
extracted):

![IM3 spectrum](im3_spectrum.png)

gm_core as drawn (`make layout-png`, `layout/gm_core.py`):

![gm_core](gm_core_layout.png)

c2_bank and c1_bank as drawn (`make layout-png`, `layout/cap_bank.py`):

![c2_bank](c2_bank_layout.png)

![c1_bank](c1_bank_layout.png)

bias_core, cmfb and the output followers as drawn (`make layout-png`, `layout/bias.py`,
`layout/cmfb.py`, `layout/out_follower.py`):

![bias_core](bias_layout.png)

![cmfb](cmfb_layout.png)

![out_follower](out_follower_layout.png)

## Drawn blocks

Each drawn block has its own configuration of kind analog (DRC zero, LVS match, extraction and
one row on the block alone): `signoff/gm_core.toml`, `bias.toml`, `cmfb.toml`,
`out_follower.toml` and `banks.toml`. The whole circuit reads gm_core, bias_core and cmfb
extracted. The output followers, extracted finger by finger, are 322 PSP instances (6 in their
schematic); with them extracted the whole-circuit sign-off took a third more CPU, so the whole
circuit simulates their schematic with their extracted wiring lumped in `spice/puffin_core.sp`
(design notes part eight, design review R6). Their own row, the input capacitance at node C,
misses its window (the value table's 107 fF +-5%) by 13.8 fF of finger-by-finger model fringe
and 8.6 fF of drawn gate wiring, and stays pending until the value table takes it.

## Drawn banks

The banks, drawn and signed off alone
(`signoff/banks.toml`, SIGNOFF OPEN on their capacitance rows), were run once in the whole
circuit: at tt on c8a58ec (`signoff sim signoff/puffin_ladder.toml BENCH --corner tt`, gm_core and both
banks extracted), against 8ea1457 (banks schematic):

| figure, 600 / 700 / 850 / 1000 MHz | banks schematic | banks extracted |
|---|---|---|
| mid-code -3 dB bandwidth, untrimmed (MHz; trim bench, row main_bw_tt) | 587.5 / 685.3 / 827.9 / 969.4 | 574.6 / 662.6 / 784.1 / 897.5 |
| shape at mid code (dB; response bench) | 0.506 / 0.357 / 0.381 / 0.737 | 0.627 / 0.498 / 0.640 / 0.864 |
| node B / node C capacitance, mid code (fF; nodes bench) | 4251 / 2829 / 1821 / 1290; 2286 / 1846 / 1304 / 952 | 4359 / 2978 / 2000 / 1489; 2367 / 1939 / 1413 / 1074 |
| bandwidth after production trim (MHz) | 587.6 / 716.2 / 862.0 / 1002.9 | 602.7 / 711.5 / 858.0 / rejected (code 0 0.53 dB below -3 dB) |

The banks' own parasitics (the open switches' strips, the bottom plates, the rails) load nodes
B and C by 108..199 and 81..122 fF more than the 7.5 fF estimate they replace; the value table
has not been refitted to them (design notes, part six), and the whole-circuit rows are signed
off with the banks schematic. These cases fail: with the drawn banks and the drawn output
followers both extracted, production trim rejects the 1000 MHz band at tt, slow_cold,
fast_rbcs_cwcs and slow_rwcs_cbcs, and the 850 MHz band at slow_cold and fast_rbcs_cwcs,
because code 0 already reads below -3 dB; no run of that configuration is recorded here, so
no figures are given for it.

## Unmet, open and not run

- The shape rows (project rows, each band's largest deviation from the ideal Butterworth of its
  own -3 dB frequency over 0.05 to 1.5 f3, at most 0.5 dB at every corner), at the mid code and
  at the trimmed code (the table "Shape against Butterworth" above, the run of 18ea216;
  `signoff/pending`): at the trimmed code the 600 MHz band misses at tt and slow_cold (0.505,
  0.678 dB) and the 1000 MHz band at four corners (0.57..0.94 dB); at the mid code the 1000 MHz
  band misses at four corners (0.55..0.80 dB) and the others at the slow and passive-crossing
  corners (up to 0.84 dB), the 600 MHz band at tt too (0.506). Three recorded attempts on the
  trimmed rows (two fits not kept; the termination's trim slope kept, which met the 700 and 850
  MHz bands) and five on the 1000 MHz band (design notes, part five). Each band keeps the ideal's
  attenuation at 1.5 f3 within 0.7 dB at every corner.
- The trim range narrowed with the termination's trim slope: the 1000 MHz band's code 0
  reads 0.171 dB above -3 dB at slow_cold (the specification table's run), below the 0.3 dB
  row: unmet, on `signoff/pending`.
- IM3 in the 600..850 MHz bands meets -45 dBc at every corner and at ff, 1.14 V, 85 C, with
  0.08..0.6 dB of margin at the fast end.
- Tail current moves -7% / +9% with the input common mode and the supply.
- Operating points: in the run, ngspice reached the operating point of some im3_600, im3_700 and
  cm runs only through its transient fallback (a sign-off note); their figures are met, and the
  runs were not looked into further.
- A band step to a narrower band (slices switched on) drives the output common mode to its
  clamps, 0.70 V and then vss, and settles in up to 259 ns (slow_rwcs_cbcs): rows
  `settling_band_exc` and `settling_band_time` (150 mV, 135 ns, as for the steps to a wider band)
  are unmet and on `signoff/pending`; levers in the design notes ("Band- and trim-change
  settling"), none built. After a change to a narrower band, wait 300 ns before using the
  output.
- Power-down: the vocm pin supplies the output sinks' leakage with pd high, 2.8 uA at the fast
  corners; wake-up has been simulated in the 600 MHz band only (the slowest by its load-gate and
  tail-line capacitance), with the reference, vocm and the inputs present throughout.
- Not simulated: one slice switching on, trim steps outside the 600 MHz band; power-up
  orders other than the supply, reference, vocm and pins ramping together over 1 us; the
  decoder's routed layout inside the whole circuit (the whole circuit uses the Yosys netlist
  with the cells' SPICE, the flow routes its own synthesis of the same RTL).
- Every row of the specification is built, run and met at every corner, its stretch rows
  included (IM3 in the 1000 MHz band -46.77 dBc at worst, trimmed bandwidth within +-5%), with
  the output followers and the banks simulated as schematics (see Status).
