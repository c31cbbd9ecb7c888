# Design-review table

Each finding of the plan's design review, with the test or run that covers it in this project
and its status. "Run" means the sign-off run `signoff run signoff/puffin_ladder.toml` (schematic;
the core is not drawn yet), unless a hand run is named.

| # | finding (short) | fix taken | test or run that covers it | status |
|---|---|---|---|---|
| 1 | node A's capacitance cannot fit the 1 GHz band's C3 | C3 held at node A's own loading in every band; R_T, C2, C1 refitted around it; each node's loading measured per band by the nodes bench and fed to the value table (`model/design.py`, `LOADING`) | `benches/nodes.sp` (node A's own loading 0.56..0.74 pF differential over the bands, tt: `LOADING`); rows `main_bw_tt_850`, `main_bw_tt_1000`, `peaking_850`, `peaking_1000` in the run | met on the schematic; node A is over the plan's 1.2 pF per side budget in the 1000 MHz band (1.5 pF per side, effective); the 1000 MHz band's peaking (worst 0.94 dB) is the thin margin this leaves (design notes 6) |
| 2 | slice Gm, current and VGS did not agree | Gm 3.68 mS at 1.5 mA per side, T about 1.5 (gm/ID came out 12.5, above the plan's 10) | `benches/blocks/gm_slice.sp` at the three corners (hand runs); rows `dc_gain_*` in the run | met: DC gain -1.75 dB worst (1000 MHz band, fast_hot) against -6 dB |
| 3 | the headroom stack fails at both ends | follower at 1.9 uA/um; input pair 12.5 uA/um; loads at L = 0.2 um; stack printed by the cm bench at every corner; gain, bandwidth and peaking taken over 0.77..0.83 V input common mode by the trim bench, IM3 and noise by the project's rows `im3_1000_input_cm`, `noise_1000_input_cm` | cm bench (stack), trim bench, rows `im3_1000`, `im3_1000_input_cm`, `noise_1000_input_cm` at slow_cold and fast_hot | met on the schematic; the crossing run "ff at 1.14 V, 85 C" is not run yet |
| 4 | peaking at the fast corner under-estimated | R_T centred 10% above the fit; termination trimmed -1.75% per code (inverted trim bits); the model varies rppd and cmim independently (`band_network(res=, cap=)`) | rows `peaking_*` at fast_hot in the run | met: worst 0.94 dB (1000 MHz band, fast_hot); the crossings "res bcs with cap wcs and back" are not run yet |
| 5 | CM loop compensated in the wrong band | compensated at two slices; a fixed 10 pF cmim on pgate, much larger than the load gates, keeps its capacitance independent of band | `benches/cmloop.sp` (double injection) in all four bands at every corner; `benches/blocks/cmfb_loop.sp` | met: worst 62.5 deg (1000 MHz band, fast_hot). The planted fault on the compensation is not built yet (pending) |
| 6 | production trim shipped an untrimmable part | `model/trim.py` rejects the part when an end code stays on the wrong side of -3 dB or the chosen code's bandwidth is outside +-10% | `tests/test_trim.py::test_untrimmable_part_is_rejected`, `::test_chosen_code_outside_ten_percent_is_rejected`; the trim bench fails a band whose part is rejected | covered by the tests; seen on transistors in the first trim run (design notes 1) |

The cases of the second review are in `doc/design_review.rst`.
