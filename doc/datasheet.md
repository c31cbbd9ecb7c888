# PUFFIN-LADDER datasheet

Fully differential fifth-order Butterworth lowpass, 600 / 700 / 850 / 1000 MHz, for IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd). Hard macro for the baseband of a wideband receiver, driving its
ADC. Status: gm_core (the five slices and the termination) drawn, DRC clean and LVS matched;
every whole-circuit figure below is from the circuit with gm_core extracted and the other blocks
schematic, and names its run; the model's agreement and the decoder's own bench and flow are
not built yet. The README holds the sign-off table at all five corners.

## Pins

| pin | kind | value |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, -20 to 85 C |
| inp, inn | analog in | DC-coupled, common mode 0.80 V +- 30 mV from the driver; 0.4 Vppd (differential peak-to-peak) at most |
| outp, outn | analog out | into the ADC's 0.5 pF per side; common mode = vocm |
| vocm | analog in | the ADC's common-mode reference, 0.35 V; a MOS gate (no DC current) |
| iref | current in | 10 uA, sunk by the macro |
| band1, band0 | CMOS static | 0 = 600 MHz, 1 = 700, 2 = 850, 3 = 1000 |
| trim2..trim0 | CMOS static | 0..7; mid code 4; a higher code adds capacitance (lower bandwidth) |

## Operation

- **Bands.** Five identical transconductor slices drive node A; 5 - band of them are on
  (slices 0 and 1 always). Every bank (C1, C2, C3, termination) is a base segment (the 1000 MHz
  value) plus three band segments switched in as a thermometer.
- **Trim.** Each capacitor segment is 72% fixed plus sub-units of 7%, 14%, 28% (C = C_band x
  (0.72 + 0.07 x code)); the termination conductance falls 1.75% per code (sub-units on the
  inverted trim bits). One code moves the bandwidth by about 3.5%.
- **Production trim** (`model/trim.py`): per band, at 27 C and 1.2 V, the gain at the nominal
  frequency relative to 50 MHz is measured for each code and the code nearest -3 dB is chosen;
  the part is rejected when code 7 still reads above -3 dB or code 0 already below it, or when the
  chosen code's bandwidth lies outside +-10%. The code is then fixed for life.
- **Common mode.** The output common mode follows vocm through a loop that senses the
  termination's midpoint with a replica of the output follower and drives the slices' PMOS loads.
- **Bias.** All currents are copies of iref; the slices' tails copy it through a replica tail
  whose drain a servo holds at the tails' drain level, and the output followers' current rises
  only at the fast, hot end (follower boost). There is no start-up circuit: the macro starts
  from a supply ramp from 0 V (startup bench, bias servo start-up row).

## Element values

Model figures, from `python3 -m model.design` (ideal-element ladder fitted with each node's own loading
measured by the nodes bench; differential values, coils per side L1 = 28.9 nH, L2 = 17.4 nH,
Q 6 at 700 MHz, off-core). "expl" is what the banks add; the rest is the slices, follower,
switched-off units and wire. The bank netlists in `spice/` are generated from this table.

| band (MHz) | R_T built (ohm) | C3 total / expl (pF) | C2 total / expl (pF) | C1 total / expl (pF) | slices on |
|---|---|---|---|---|---|
| 600 | 109.9 | 0.442 / 0 | 4.318 / 4.205 | 2.259 / 2.056 | 5 |
| 700 | 145.8 | 0.522 / 0 | 2.765 / 2.563 | 1.807 / 1.576 | 4 |
| 850 | 187.1 | 0.589 / 0 | 1.599 / 1.323 | 1.292 / 1.026 | 3 |
| 1000 | 196.5 | 0.678 / 0 | 1.001 / 0.680 | 0.911 / 0.615 | 2 |

(C3 is node A's own loading in every band: there is no C3 bank. The loading is measured on the
extracted gm_core by the nodes bench at tt.)

## Blocks (typical figures from the block decks in `benches/blocks/`, `make crossings`, schematic)

| block | what | main figures (tt) |
|---|---|---|
| gm_slice (x5, in gm_core) | two halves, each: NMOS pair 42/0.13 um, R_deg 436 ohm rppd, split tails 108/0.2 um, PMOS loads 63/0.2 um; 1.10 mA per side | Gm 2.67 mS (2.74 slow_cold, 2.64 fast_hot); drain 133 fF per side on, 120 fF off |
| gm_core (drawn) | the five slices in common centroid and the termination (rppd branches with mid-branch PMOS switches), 257 x 80 um | DRC clean, LVS match; node A 1.15-1.17 pF per side in the 1000 MHz band (extracted, with 20 fF of outside wire) |
| cap banks | cmim units with an NMOS series switch (Q >= 50 at their band edge), each with its own shunt rppd G = delta x C | - |
| cmfb | replica follower, PMOS-input OTA (output ratio 3/8), 10 pF cmim on pgate; follower boost | loop PM 65.6-83.2 deg over 2..5 slices (block deck, all crossings) |
| out_follower | NMOS follower 400/0.13 um, 0.8 mA floor per side, 1.95 mA at fast_hot (boost) | gain 0.87, -3 dB at 4.0 GHz (4.2 slow_cold, 7.3 fast_hot) into 0.5 pF |
| bias | self-cascode reference chain; tail servo (replica tail held at the tails' drain level) | tail current 1.10 mA (-7% / +9% over corners and input CM); servo PM >= 78 deg |
| decoder | 48 sg13g2 standard cells (Yosys) | settles in 4.5 ns (tt), 6.1 ns (slow_cold) |

## Electrical characteristics (the README's run, gm_core extracted, worst of five corners)

| parameter | min | worst measured | max | unit |
|---|---|---|---|---|
| -3 dB bandwidth after trim, each band | -10% | 590..613 / 688..711 / 831..866 / 984..1009 | +10% | MHz |
| DC gain at the trimmed code | -6 | -4.65 (1000 MHz band, fast_hot and fast_rbcs_cwcs) | | dB |
| passband peaking | | 0.82 (1000 MHz band, fast_rbcs_cwcs) | 1 | dB |
| IM3, 760 and 800 MHz, 0.4 Vppd, 1 GHz band | | -44.4 (fast_hot, input CM 0.83 V) | -40 | dBc |
| input-referred noise, 100 MHz, 1 GHz band | | 5.10 (fast_hot) | 8 | nV/rtHz |
| output common mode, 16 mismatch samples, five corners | 310 | 337.1 .. 356.9 | 390 | mV |
| differential output offset, 16 samples, five corners | -12 | -5.0 .. 5.2 | 12 | mV |
| common-mode loop phase margin | 45 | 62.5 (1000 MHz band, fast_hot) | | deg |
| power, 600 MHz band (highest), tt | | 15.5 | 40 | mW |
| 2.5 GHz tone below 200 MHz tone (1 GHz band) | 30 | 39.7 (fast_hot) | | dB |

## Limitations of this cut

- The model's agreement with the transistors, the decoder's own bench, reset test and flow, and
  their planted faults are not built (`signoff/pending`).
- The 850 and 1000 MHz bands keep their -3 dB point and peaking but are less selective than
  Butterworth near the band edge (1000 MHz band: -14.6 dB at 1.5 f3 against -17.7 ideal),
  set by node A's own capacitance (design notes, node A).
- Node A is within its 1.2 pF per side budget in the 1000 MHz band, 1.3-3.4% over in the 700
  and 850 MHz bands.
- Tail current moves -7% / +9% with the input common mode and the supply; IM3 misses the
  -45 dBc stretch at the fast corners by up to 0.6 dB.
