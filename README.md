# PUFFIN-LADDER

A hard macro for IHP SG13G2: a fully differential fifth-order Butterworth lowpass for the
baseband of a wideband receiver, ahead of its high-speed ADC. Its -3 dB bandwidth is 600, 700,
850 or 1000 MHz, chosen by two band pins, and held within 10% after production trim through
three trim pins. It runs from 1.14 to 1.26 V over -20 to 85 C, on sg13_lv MOS, cap_cmim and
rppd.

The technique is lossy-ladder predistortion. The coils stay outside the core as series-R
models with Q 6 at 700 MHz, so every coil has the same loss ratio delta = r/L. The element
values come from the Butterworth response shifted by that ratio, H(s - delta), and a shunt
rppd across every capacitor gives it the same ratio G/C = delta, so the lossy ladder lands on
the Butterworth poles (*Design of a Tunable Passive Integrated Lowpass Filter*, section 2.3).
The transconductor makes up the flat loss this costs.

```
 inp/inn --> GM: 5 degenerated NMOS slices --> node A -- L2 --> node B -- L1 --> node C --> SF --> outp/outn
 (50 ohm/side    (5 - band on, PMOS loads     | term_bank (mid = CM sense)  | C2 bank  | C1 bank   (0.5 pF/side,
  source)         from the CM loop)           | C3 bank                     |          |           CM = vocm)
                      ^ pgate                 '-- mid --> replica SF --> CMFB OTA (vs vocm) --'
 iref 10 uA --> bias mirrors          band[1:0], trim[2:0] --> decoder (sg13g2 cells) --> switch enables
```

## What is here

| path | what |
|---|---|
| `spice/` | one block a file: `gm_slice`, `bias`, `cmfb`, `out_follower`, `cap_unit` (with `cap_fixed`), `term_unit` (with `term_fixed`), `coil`; the generated banks `c1_bank`, `c2_bank`, `c3_bank`, `term_bank`; the core and the top (`puffin_core`, `puffin_ladder`) |
| `rtl/` | the band and trim decoder (SystemVerilog) and its Yosys script; `make decoder` writes it as standard-cell SPICE (`build/decoder/decoder.sp`) |
| `model/` | the ladder model and its synthesis from H(s - delta) (`ladder.py`), the value table and bank generator (`design.py`, `banks.py`), the production trim procedure (`trim.py`), the tone measurements (`spectrum.py`) |
| `benches/` | the sign-off benches (plain ngspice decks, the trim command bench) and the block decks (`benches/blocks/`) |
| `signoff/` | the sign-off configuration, the locked limits and `pending`, the list of what is not met or not built |
| `doc/` | the datasheet, design notes, design-review table and plots |

The element values are computed, not typed: `python3 -m model.design` prints the value table
and `make banks` writes the four bank netlists from it (see `doc/datasheet.md`).

## Set-up and use

Two commands do everything on a fresh machine of this project's kind (ngspice, Yosys, Icarus
and `signoff` are on the machine; the commands install make and the Python packages):

    make response    # the main job: the four bands' response at tt, on transistors -> build/response.png
    make test        # the tests: trim procedure, tone measurements, ladder model, decoder RTL

`make signoff` runs the sign-off, `signoff run signoff/puffin_ladder.toml`, and `.ci/run` runs
the install, `make test`, `make signoff` and prints `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command: it runs every bench at the typical, slow and
fast corners (and 16 mismatch samples where the row asks for them) and holds each figure to the
locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Today it
ends in `SIGNOFF OPEN`: every failure is on `signoff/pending` (the model's agreement, the
decoder's own bench and flow, the drawn core and the planted faults are not built yet).

## Results

All figures are from the **schematic** (hand-written blocks with estimated wire loads; the core
is not drawn yet, so no figure is extracted), from `signoff run signoff/puffin_ladder.toml`
(the run named in each section below). Worst over the three corners unless a corner is named.

Run: `signoff run signoff/puffin_ladder.toml` on the tree of the commit that adds this table
(verdict SIGNOFF OPEN: 34 of 45 rows met, the 11 others not built and pending); the trimmed
rows take the code chosen at 27 C and 1.2 V and the worst of the supply, temperature and input
common-mode extremes with it (`benches/trim_bench.py`).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| bandwidth after trim, 600 / 700 / 850 / 1000 MHz band (MHz) | +-10% | 593 / 688 / 861 / 1015 | 610 / 708 / 873 / 983 | 593 / 690 / 859 / 989 |
| DC gain at the trimmed code, four bands (dB) | >= -6 | -0.28 / 0.47 / 0.67 / -1.65 | 0.32 / 0.92 / 0.96 / -1.47 | -0.88 / 0.02 / 0.39 / -1.75 |
| peaking at the trimmed code, four bands (dB) | <= 1 | 0.00 / 0.00 / 0.17 / 0.94 | 0.00 / 0.00 / 0.09 / 0.68 | 0.09 / 0.02 / 0.36 / 0.94 |
| mid-code bandwidth, untrimmed (MHz) | tt: +-5% | 595 / 691 / 827 / 985 | 562 / 655 / 787 / 947 (reported) | 632 / 733 / 874 / 1033 (reported) |
| IM3, 760 + 800 MHz, 0.4 Vppd, 1 GHz band (dBc) | <= -40 (stretch -45) | -48.7 | -50.7 | -43.1 |
| the same at input common mode 0.77 / 0.83 V (dBc) | <= -40 | -48.6 / -48.8 | -50.0 / -51.2 | -43.9 / -42.1 |
| input-referred noise at 100 MHz, 1 GHz band (nV/rtHz) | <= 8 | 3.90 | 3.70 | 4.14 |
| the same at input common mode 0.77 / 0.83 V | <= 8 | 3.89 / 3.91 | 3.68 / 3.71 | 4.13 / 4.15 |
| output common mode, 16 mismatch samples, every band (mV) | 310..390 | 340.2..357.3 | - | - |
| common-mode loop phase margin, 600 / 700 / 850 / 1000 (deg) | >= 45 | 78.4 / 76.4 / 73.3 / 67.8 | 82.1 / 80.9 / 79.1 / 76.3 | 76.0 / 73.5 / 69.6 / 62.5 |
| output common mode after power-up from 0 V (mV) | 310..390 | 349.6 | 348.0 | 349.7 |
| power, 600 / 700 / 850 / 1000 MHz band, mid code (mW) | tt: <= 40 | 20.8 / 17.2 / 13.6 / 10.0 | - | - |
| 2.5 GHz tone below a 200 MHz tone, whole circuit transient (dB) | >= 30 | 43.0 | 44.3 | 41.5 |
| model against transistors; decoder bench, reset test, flow | - | not built (pending) | | |

The specification asks for the bandwidth, gain, peaking, IM3 and noise rows on the extracted
layout: these figures are the schematic's, and the drawn core stands in `signoff/pending`.
The spread of the untrimmed bandwidth over the corners is reported, not bound.
The plot below is from `make response` (the response bench at tt, schematic, mid code).

![Response of the four bands at mid trim code](doc/response.png)
