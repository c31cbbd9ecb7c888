Design-review table
===================

One table for every finding held against PUFFIN-LADDER: the plan review (findings 1 to 6), the
second review of the plan (cases A and B), the review of the first cut (findings 7 to 11), the
review of the phase-two plan (findings 12 to 16), the review of the model and decoder work
(findings 17 to 19), the review of the signed-off cut and the phase-three plan
(findings 20 to 25), the review of the phase-three cut and the phase-four plan (findings 26
to 35), and the project's own review of the power-down, settling and drawn-block work and of the
CI time (findings R1 to R6).  Each row gives the failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and its status.

"Run" is ``.ci/run`` (``signoff run`` on every configuration in ``signoff/``) on the tree
named in the README; its figures are in the README and in ``doc/design-notes.md``, each marked
schematic, extracted or model.  Every whole-circuit bench simulates gm_core, bias_core and cmfb
extracted; the output followers and the banks, drawn and signed off alone, are simulated as
their schematics (the followers with their extracted wiring lumped).
Severity: high (a row can be missed or a part shipped wrong), medium (margin or coverage
lost), low (bookkeeping).

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 24 18

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - 1
     - Node A's own capacitance (five slices' drains, switches, wire) cannot fit the 1 GHz
       band's C3 as budgeted.
     - high
     - C3 is node A's own loading in every band; R_T, C2, C1 refitted around it
       (``model/design.py``); each node's loading measured per band (nodes bench) and fed to
       the fit; node A budgeted at 1.2 pF per side.
     - nodes bench; ``benches/blocks/gm_core.sp`` (``node_a_1000``); rows ``main_bw_tt_*``,
       ``peaking_*`` in the run
     - met in the 1000 MHz band (see 7 and 14); the 700 and 850 MHz bands stand 2-4% over
       the 1.2 pF budget (design notes, node A)
   * - 2
     - Slice Gm, current and input VGS did not agree.
     - high
     - Gm re-derived from the gm_slice block deck; the slice is now sized to the gain row
       (0.73 of the first cut's widths and current, T about 1.5).
     - ``benches/blocks/gm_slice.sp`` at every crossing (``make crossings``); rows
       ``dc_gain_*`` and ``gmrt_*`` in the run
     - met: DC gain at least -6 dB at every corner (worst figure in the README)
   * - 3
     - The headroom stack fails at both ends (loads at slow_cold, input pair at fast_hot).
     - high
     - Follower boost (``follower_boost`` in ``spice/cmfb.sp``): the followers' current rises
       only at the fast, hot end, so V_L falls 50 mV less there (0.731 V at fast_hot) while
       slow_cold keeps the 0.8 mA floor; slices sized to the gain row (less node-A swing).
     - gm_slice block deck at the crossings (stack table, design notes); rows ``im3_1000``,
       ``im3_1000_input_cm``, ``dc_gain_*`` at slow_cold and fast_hot
     - met; the thinnest are the tails at slow_cold with 0.77 V input CM (23 mV above VDsat
       at rest) and the loads at slow_cold (61 mV), design notes
   * - 4
     - Peaking at the fast corner under-estimated (R_T against C with ideal coils).
     - high
     - R_T centred 10% above the fit; termination conductance trimmed -1.75% per code; the
       model varies rppd and cmim independently. Since part five the termination is built at
       the fit and its conductance rises 1.75% per code (finding 27): peaking after trim
       0.426 dB at worst (fast_hot, 700 MHz band).
     - rows ``peaking_*`` at fast_hot and at the two passive corners (finding 16)
     - met (worst figure in the README)
   * - 5
     - The common-mode loop was to be compensated in the wrong band (N = 5 instead of 2).
     - high
     - Compensated at two slices with a fixed 10 pF cmim on pgate, independent of band.
     - rows ``cm_pm_*`` in all four bands at every corner, ``cm_pm_*_mismatch`` (16 samples,
       tt); planted fault ``tests/faults/cm_compensation.patch`` caught by ``cm_pm_1000``
     - met; fault caught at every corner
   * - 6
     - Production trim silently shipped an untrimmable part.
     - high
     - ``model/trim.py`` rejects a part whose end code stays on the wrong side of -3 dB or
       whose chosen code lies outside +-10%; the trim bench fails a rejected band.
     - ``tests/test_trim.py`` (untrimmable part, chosen code outside 10%)
     - covered by the tests
   * - A
     - The trim bench trimmed again at every corner, trimming out the drift it should show.
     - high
     - The code is chosen at 27 C and 1.2 V for the corner's process and frozen; the rows take
       the worst of the supply and temperature extremes at 0.77 / 0.80 / 0.83 V input CM.
     - ``benches/trim_bench.py``; ``tests/test_trim_bench.py``; rows ``bw_trimmed_*``,
       ``dc_gain_*``, ``peaking_*``
     - met at five corners
   * - B
     - The driver's input common-mode range (0.80 V +- 30 mV) was in no bench.
     - high
     - The trim bench covers 0.77..0.83 V; project rows ``im3_1000_input_cm`` and
       ``noise_1000_input_cm`` run IM3 and noise at 0.77 and 0.83 V at every corner.
     - those rows; gm_slice block deck at 0.77 / 0.83 V (crossings)
     - met
   * - 7
     - Node A over budget: the 850 and 1000 MHz bands are not Butterworth in shape.
     - high
     - Node A cut by slices sized to the gain row (0.8, then 0.73 of the first cut), unit
       switches sized at their own band edge, and no C3 bank (its off units loaded node A in
       three bands to serve one); the drawn core added 220 fF per side of its own metal.
       The 1000 MHz band meets the 1.2 pF budget; the shape does not reach Butterworth: at
       1.5 f3 the 1000 MHz band stands 3 dB above the ideal.  No cheaper lever is left: the
       600 MHz band's Gm sets the slices' total width, and only two of five slices are on in
       the 1000 MHz band (design notes, node A).
     - node-A contributor table and the Butterworth comparison (``make response``, the
       second panel of ``doc/response.png``); row ``node_a_1000`` on the extracted core;
       peaking rows
     - budget met in the 1000 MHz band; shape open, recorded with its figures
   * - 8
     - IM3 margin about 2 dB at the fast end.
     - medium
     - The follower boost (finding 3's fix); attempts and their figures in the design notes
       (headroom and IM3).
     - rows ``im3_1000`` and ``im3_1000_input_cm`` at five corners; crossings
     - aim (-43 dBc at every corner and input CM) met; the -45 dBc stretch missed at the fast
       corners by up to 0.6 dB (stretch, gates nothing)
   * - 9
     - Tail currents spread -16% / +19% over corners.
     - medium
     - The tails copy the reference through a replica tail whose drain a servo OTA holds at the
       tails' drain level (``bias_core``); a self-cascode reference chain with equal fingers.
       Its stability and start-up are project rows (``bias_servo_pm``, ``bias_servo_startup``).
     - gm_slice block deck (``id_tail_ma``) at every crossing (``doc/crossings.md``)
     - improved from -20% / +23% to -7% / +9% over corners and input CM; the rest follows the
       input CM and the supply, which the bias block does not see (fix identified, not in this
       cut: design notes, tail current)
   * - 10
     - Mismatch run only at tt and only on the output CM.
     - medium
     - Project rows with 16 fixed-seed samples: ``ocm_*_corners`` (the four other corners),
       ``offset_*`` (differential output offset, +-12 mV, every corner),
       ``cm_pm_*_mismatch`` (tt).
     - those rows in the run
     - met
   * - 11
     - Blocks that stay schematic carried no inner wire loads.
     - medium
     - Estimated ``cparasitic`` loads on the inner nets of bias, cmfb and out_follower, each
       with its wire-length reason.
     - rows ``cm_pm_*``, ``ocm_*``, ``startup`` in the run
     - done; the CM loop margin is least 62 deg (1000 MHz band, fast_hot) in the run
   * - 12
     - A servo that holds VGS(SF) starves the follower at slow_cold and puts the 1000 MHz band
       out of trim range.
     - high
     - No servo on VGS: a one-sided, open-loop boost that leaves the followers at their 0.8 mA
       floor (pole 4.0 GHz or more) at tt and slow_cold.
     - rows ``bw_trimmed_1000`` and ``main_bw_tt_1000``; the trim at slow_cold and at
       slow_rwcs_cbcs
     - met: the 1000 MHz band trims at slow_cold and slow_rwcs_cbcs (bandwidth rows)
   * - 13
     - The model leaves out node C's loads (follower input admittance, node B/C wire).
     - medium
     - The model bench (``benches/model_bench.py``) simulates the output follower with its
       sink (bias and follower boost) into the ADC's 0.5 pF and the output wire, and gives the
       model its input admittance (about 0.11 pF differential at tt, with its Miller part) and
       gain; the wire estimates at nodes A, B, C, the input and the output are read from
       ``spice/puffin_core.sp`` and from the banks, and simulated as kit parasitic
       capacitors at the corner.
     - rows ``model_600`` .. ``model_1000`` (the model against the whole circuit at mid code,
       +-5%) at the five corners; the planted fault ``model_banks_swapped``
     - met (figures in the README and the design notes, part three)
   * - 14
     - Levers (a) and (b) reach about 1.2 pF per side, not 1.0.
     - medium
     - As predicted: the 1000 MHz band lands at 1.16-1.17 pF per side with the drawn core,
       not at the 1.0 aim; the table by contributor, band and corner is kept.
     - node-A table (design notes); row ``node_a_1000`` (gm_core's share, 1180 fF)
     - budget met in the 1000 MHz band; 1.0 aim missed
   * - 15
     - The planted layout fault would be caught only if drawn 20% short or more.
     - medium
     - gm_core's own rows: the core's DC gain Gm*R_T per band (``gmrt_*``, +-8% about the tt
       schematic) and node A's capacitance (``node_a_1000``).  A termination body drawn long
       turned out to be caught by LVS as well (it compares rppd lengths), so the planted
       layout fault is one LVS passes: the dummy half-slices tied to node A (shorted dummies
       are dropped by LVS), caught by ``node_a_1000`` with 42% to spare (1445 fF at least against 1020).
     - ``tests/faults/layout_dummies_on_node_a.patch`` in ``signoff/gm_core.toml``
     - caught at every corner
   * - 16
     - Passives against each other were not crossed (res bcs with cap wcs peaked 1.08 dB).
     - high
     - Two more corners in the project's configuration, fast_rbcs_cwcs and slow_rwcs_cbcs;
       every row runs there.
     - the run at five corners (``peaking_1000`` at fast_rbcs_cwcs is the thinnest row)
     - met
   * - 17
     - The model's block forms: single residuals of 6-27% rms on the small switched-off units,
       so a gate on each element's fit could not be set, and none meant nothing.
     - medium
     - The model bench builds the model twice, on the fitted forms and on the sampled block
       figures, and fails when their bandwidths differ by more than 1% (design notes, part
       three).
     - the model bench at every corner (``fit_bw_B_pct``, printed)
     - met: 0.28% at worst (the run, fast_hot)
   * - 18
     - The model's IM3 adds the core's and the follower's products in magnitude: 5-6 dB
       pessimistic at the slow corners against the im3 bench.
     - low
     - None: a bound, not an estimate; stated with the records (``doc/records/README.md``)
       and the datasheet. IM3 is judged on the transistors (``im3_1000``).
     - ``make records``; the model bench's ``model_im3_1000_dbc`` against the im3 row
     - open, documented
   * - 19
     - The decoder's flow lays out its own synthesis of ``rtl/decoder.sv``, not the netlist the
       whole-circuit benches simulate (``rtl/synth.tcl``).
     - low
     - None yet: both come from the same RTL and pass the same bench; the routed netlist was
       run once through the bench by hand (0 failures, 0 unknown outputs), not in CI.
     - rows ``logic_bench``, ``logic_reset`` (the Yosys netlist); the flow rows (the routed one)
     - open, documented
   * - 20
     - The value fit gives up the band edge: RMS fit to 2.5 f0 and the termination 10% above it;
       the circuit deviated 0.31 / 0.63 / 2.06 / 3.57 dB from Butterworth (tt), 14.5 dB at
       1.5 f3 in the 1000 MHz band against 17.7.
     - high
     - Minimax over 0.05..1.5 f3 on the network as built, f3 held, no margin; a peaking bound
       after the production trim emulated on the model at the fast and passive-crossing corners
       (0.65 dB), end codes and DC gain bounded; the termination a thermometer of up units
       (gm_core takes sgb0 and trb3..5); ``python3 -m model.design`` prints each band's shape.
     - rows ``shape_B`` (response bench, at most 0.5 dB at every corner; ``model/shape.py`` with
       its tests); ``peaking_B`` and ``trim_range_*`` in the run
     - 0.43 / 0.33 / 0.39 / 0.74 dB at tt, 17.4..17.7 dB at 1.5 f3 (the run of daf45a0; 0.50 / 0.35 / 0.37 / 0.75 in the run of b1ff7ef); the 1000 MHz band
       misses 0.5 dB after three attempts, and the other bands at the slow and passive-crossing
       corners (0.52..0.66 dB): in ``signoff/pending``
   * - 21
     - Node A's effective loading limits the 1000 MHz band and blocks a wider band: 1372 fF per
       side effective (nodes bench), 207 fF above the contributors' sum.
     - high
     - The 207 fF was the input pair's gate-drain overlap feeding the input forward into node A,
       read 2.5 times by the nodes bench in that band. Slices 2..4, switched by band, are
       cascoded by their own enable (``gm_slice_sw``): off, they leave node A; slices 0 and 1,
       always on, are unchanged and keep the input pair's headroom. Each lever measured and
       tabled by band and attempt (design notes, part four); the termination's off branches
       cannot move under the R_on <= 10% rule. The nodes bench and the value table take both
       slice kinds' Gm.
     - the nodes bench at five corners (by hand, outside CI: the bench has no row); gm_core's
       ``node_a_1000`` (1080 fF: the 1.10 pF budget less 20 fF of outside wire) and ``gmrt_*``;
       the layout fault against it
     - 1.10 pF per side met: 995..1031 fF at the five corners (extracted, 1000 MHz band); core
       alone 1003..1036 fF; the 0.84 pF a 1200 MHz band needs is not reached
   * - 22
     - The trim range has no guard: on the tree before the refit the 1000 MHz band's code 7 read
       -3.21 dB at fast_hot, 0.21 dB from rejection.
     - medium
     - The trim bench prints each band's end-code margins from -3 dB at the production
       condition; the refit holds them at 0.3 dB or more in the model's trim emulation.
     - rows ``trim_range_lo_B``, ``trim_range_hi_B`` (at least 0.3 dB, every corner)
     - met: 0.70 dB at worst (the run of daf45a0), 0.67 dB (the run of b1ff7ef)
   * - 23
     - CI takes 58 minutes and 343 CPU-minutes on 8 cores.
     - medium
     - Pin changes by ``alter`` inside one parse, gmin stepped by 100, KLU where no ``.noise``
       runs, linear trim sweeps holding 50 MHz and f_nom, the model bench's sign-off run at the
       mid code (all codes in ``make records``), the noise curve out of the sign-off, shorter
       transients where the figures stay; no corner, sample, code or condition dropped
       (design notes, part four, with the timing table).
     - ``.ci/run`` on a clean clone, timed
     - met: 20 min 11 s and 128 CPU-minutes (the run of daf45a0)
   * - 24
     - The README's main command fails on a fresh clone (no drawn core's GDS).
     - high
     - ``make response`` builds the layout it simulates; ``.ci/run`` runs it on its clean clone.
     - ``.ci/run``
     - met (the runs of daf45a0 and b1ff7ef)
   * - 25
     - Mode changes are not characterised: settling after a band or trim change, and no
       power-down.
     - medium
     - Band and trim change settling as datasheet figures from a bench: ``benches/settling.sp``
       steps the band pins 600 -> 700 -> 850 -> 1000 -> 600 MHz and the trim pins 4 -> 0 -> 7
       -> 0 through the decoder, ``model/settling.py`` reads each step's excursion and time to
       within 5 mV; six rows at every corner, each bound from the loop's crossover and the
       step's mechanism.
       Power-down: a ``pd`` pin (decoder, bias, cmfb, out_follower) that turns every
       branch off, opens iref and holds the outputs at vocm; ``benches/powerdown.sp`` with rows
       pd_idd_tt / pd_idd_slow / pd_idd_fast, pd_wake, pd_gain and the planted fault
       pd_boost_on_vocm.
     - rows ``settling_band_off_exc``, ``settling_band_off_time``, ``settling_band_exc``,
       ``settling_band_time``, ``settling_trim_exc``, ``settling_trim_time`` (signoff sim of the
       settling bench at the five corners on 0a2a120); ``tests/test_settling.py``; power-down: ``signoff sim signoff/puffin_ladder.toml powerdown`` at the
       five corners on 9abced1, the fault on a patched copy misses at every corner
     - partly met: band steps to a wider band 112 mV / 90 ns at worst and trim steps 128 mV /
       15 ns, met at every corner; the step to a narrower band (1000 -> 600 MHz) reaches the
       output's clamps, 357 mV / 259 ns at worst against 150 mV / 135 ns: unmet, pending (levers
       in the design notes, none built); power-down: rows met (signoff sim at the five
       corners on 9abced1)
   * - 26
     - The cascoded slices cost the lower bands 4..10 dB of IM3: the 600 MHz band -44.1 dBc at
       fast_hot and -39.2 dBc at ff, 1.14 V, 85 C with 0.83 V (tones at 0.76 and 0.80 of
       nominal, 0.4 Vppd, mid code, extracted core), with no row on those bands.
     - high
     - IM3 benches for the 600, 700 and 850 MHz bands and rows at -45 dBc in every band (26's
       rows: see 31 and 34); the switched slices' headroom (32): PMOS bleeds into the cascodes'
       sources, loads narrowed, cascodes 35 um (``spice/gm_slice.sp``); the follower boost at
       the fast end (design notes part five).
     - rows ``im3_B_tt``, ``im3_B_fast``, ``im3_B_slow``, ``im3_B_1v14`` (benches
       ``im3_600``, ``im3_700``, ``im3_850``, ``im3``)
     - met: every IM3 row at -45 dBc or below at every corner and at the 1.14 V crossing; worst -45.08 dBc (850 MHz band, fast_hot, 0.83 V) (the run of b1ff7ef)
   * - 27
     - The shape rows judge a code no user runs: the mid code at slow_cold and fast_rbcs_cwcs
       (0.52..0.66 dB in the 600..850 MHz bands) is cmim and rppd moved against fixed coils.
     - medium
     - The trim bench reads each band's shape at the code production picks, at the corner's own
       supply and temperature, 0.80 V, from its own sweep (extended to 1.5 f3 where it stops
       short), with the response bench's measure (``model/shape.py``); the mid-code rows stay.
     - rows ``shape_trim_B`` (at most 0.5 dB, every corner); ``tests/test_trim_bench.py``
     - partly met: with the termination trimmed with the capacitors (+1.75% per code, the third
       attempt, design notes part five) shape_trim_700 and shape_trim_850 are met at every
       corner (0.465 and 0.406 dB at worst); shape_trim_600 (0.670 dB, slow_cold) and
       shape_trim_1000 (0.448..0.934 dB, four corners) stay pending after three recorded
       attempts (two fits not kept, 33; the slope kept)
   * - 28
     - The model misses the 1000 MHz band's shape by half (model 0.37 dB, circuit 0.74 dB at
       tt): node loadings at 600 MHz as one C and one G, the slices' Gm flat.
     - medium
     - The model bench reads gm_core as a two-port (Y22 with the inputs quiet, Y21 and the input
       admittance with node A held) and the model and the value table take Gm(jw), Y22(jw), the
       banks' switch time constants and the follower's droop as frequency forms (see 35).
     - rows ``model_shape_B`` (model bench, model against circuit within 0.15 dB at tt);
       ``tests/test_model_freq.py``
     - met at tt: model minus circuit 0.000 / -0.006 / -0.031 / -0.060 dB (the run of b1ff7ef) (0.37 against 0.74 dB in the 1000 MHz band before)
   * - 29
     - Band steps move the output common mode 103..176 mV, back within 5 mV in 43..91 ns.
     - low
     - Covered by the band- and trim-change settling rows (finding 25): the steps to a wider
       band that this finding read are bound at 150 mV (the switched slice's load charge on node
       A's common-mode capacitance) and 135 ns (the decoder, then the loop's time constant at
       its slowest crossover from 150 mV to 5 mV).
     - rows ``settling_band_off_exc``, ``settling_band_off_time`` (signoff sim of the settling
       bench at the five corners on 0a2a120)
     - met: 67..112 mV, 44..90 ns over the five corners; the step back to 600 MHz, which the
       finding did not read, reaches the output's clamps (25)
   * - 30
     - A new import circle: ``model/ladder.py`` takes the shape measure from ``model/shape.py``,
       which takes the Butterworth magnitude and band metrics back.
     - low
     - The Butterworth magnitude and the band metrics in ``model/butterworth.py``, which imports
       neither; ``model.shape`` reads it, ``model.ladder`` reads both.
     - ``tests/test_model.py::test_model_imports_have_no_circle``
     - met
   * - 31
     - The new IM3 rows would break the CI budget: 45 runs at three input CMs and 10 ps steps,
       about 220 CPU-minutes in all.
     - high
     - Each corner once at its binding input CM (0.83 V at the fast corners, 0.77 V at the slow,
       0.80 V at tt) plus one 1.14 V crossing row per band: 19 runs; steps of 125 a period of
       the upper tone (the same IM3 within 0.01 dB at half the step, tt); the CPU table in the
       design notes.
     - ``.ci/run`` on a clean clone, timed (at most 30 minutes, 180 CPU-minutes)
     - met: 24 min 40 s and 161 CPU-minutes on 8 cores (the run of b1ff7ef; its 19 IM3 runs about 27 CPU-minutes)
   * - 32
     - No listed lever closes the switched slices' headroom within node A's budget: the input
       pair at VDsat at ff, 1.14 V, 85 C, 0.83 V under a cascode in triode.
     - high
     - One lever table at tt, slow_cold 0.77 V, fast_hot 0.83 V and ff 1.14 V 85 C 0.83 V
       (stack, node A, IM3 by band, noise, excess phase): the bleed alone and the wider cascode
       alone each fall short; built, bleeds of 4/9 of the load with 35 um cascodes (pair
       278 mV against 193 VDsat at the crossing, node A -13 fF per side in the 1000 MHz band);
       the tail lever failed (its servo copy not scaled); node A's common mode at the fast end
       by the follower boost (design notes part five).
     - the im3 rows of 26; gm_core's ``node_a_1000``; the nodes bench at tt and fast_hot
     - met by the IM3 rows: bleeds and 35 um cascodes bring the fast_hot rows to -45.1..-45.2 dBc, the follower boost at 10.2x with 96-unit sinks the 1.14 V crossing to -45.42 / -45.60 / -45.62 dBc (the run of b1ff7ef); node A 1004..1032 fF per side (core alone, gm_core.toml)
   * - 33
     - The trimmed-code shape is held to a fit made at the mid code: node A has no trim, so a
       code moves its weight against C1 and C2.
     - medium
     - The value fit minimises the worst shape over the mid code and the codes the model's
       trim emulation picks at the five corners, codes and fit iterated until the codes stop
       moving; ``python3 -m model.design`` prints both.
     - rows ``shape_trim_B``; ``tests/test_model_freq.py``
     - open: the fit over trimmed codes was built twice and its banks not kept (trim_range_hi_1000 0.196 and 0.188 dB at fast_hot; the model's trim step about 8% too large); the value table is the mid-code fit that wrote the built banks (design notes part five). The code's weight against the fixed coils is now met in part by the termination's trim slope (27)
   * - 34
     - The IM3 rows' tones were left open: a wider spacing moves the upper product nearer the
       band edge, another figure.
     - medium
     - Tones at 0.76 and 0.80 of nominal, read over one period of the 0.04 f spacing after the
       1 GHz bench's 20 ns; another pair would be another row.
     - the decks ``benches/im3_600.sp``, ``im3_700.sp``, ``im3_850.sp``; ``tests/test_spectrum.py``
       (the windows, known products at 646/680 and 456/480 MHz, a short record refused)
     - met
   * - 35
     - A loading read over frequency from the nodes bench chases the fit: the effective figure
       carries the ladder's own v_in/v_A.
     - medium
     - The core's own Y22(jw) and Y21(jw) over frequency in the model (the model bench's
       two-port decks), Gm(jw) and Y22(jw) apart; the nodes bench's effective figure printed
       as a check.
     - rows ``model_shape_B``; ``tests/test_model_freq.py``
     - met in the model bench (28); the value table does not take the forms (33)
   * - R1
     - A band step to a narrower band (1000 -> 600 MHz, three slices switched on at once) drives
       the output common mode to its clamps (0.70 V, then vss for about 70 ns at tt) and takes
       160..259 ns to settle: the off slices' gate lines, at the rails, share charge with vbt
       and pgate.
     - medium
     - Attempt 1 built and not kept: capacitors from the slice enables into vbt and pgate
       (charge cancellation at the core level) brought the step to 208..302 mV in 48..132 ns
       but moved the steps to a wider band to 183..324 mV (tt, slow_cold, fast_hot; design
       notes, "Attempt 1 on the step to a narrower band"). Attempt 2 built (33d76cf) and not
       kept: the switched slices' tails left on vbt with a 52 fF cancel from slb into vbt, a
       435 fF precharge capacitor on each load-gate line from a skewed inverter, the cascodes'
       gates through 2 kohm; the step 1000 -> 600 MHz read 46.6..149.7 mV and 38.4..86.8 ns at
       four corners and 251.5 mV / 81.8 ns at fast_rbcs_cwcs, the steps to a wider band
       33.5..68.9 mV (design notes, "Attempt 2 on the step to a narrower band"): the
       precharge's charge follows pgate, the line's vdd - pgate, and no single size holds both
       passive crossings. Next: keep attempt 2's tail side and cascode delay and precharge the
       load-gate line from a replica of the loads' gate level. The datasheet asks the user to
       wait 300 ns after such a change.
     - rows ``settling_band_exc``, ``settling_band_time`` (150 mV, 135 ns, as for the steps to
       a wider band)
     - unmet, pending
   * - R2
     - The drawn banks load nodes B and C 108..199 and 81..122 fF per side beyond the value
       table (open switches' strips, bottom plates, rails); with them extracted the 1000 MHz
       band is rejected by production trim at tt.
     - high
     - None built yet: the whole-circuit sign-off keeps the banks schematic; the refit on the
       extracted loading is blocked by the trim-range bound at fast_hot (design notes part six).
       Next: smaller switch strips (they scale with the Q >= 50 widths) or a trim that reaches
       further, then the refit.
     - ``signoff run signoff/banks.toml`` (rows ``c2_bank_c_B``, ``c1_bank_c_B``, +-5% of the
       value table); whole circuit at tt with the banks extracted, design notes part six
     - unmet, pending (banks rows); the whole circuit not yet on the drawn banks
   * - R3
     - Since the termination trims with the capacitors, the 1000 MHz band's code 0 at
       slow_cold reads only 0.317 dB above -3 dB (row 0.3): the trim range is nearly used up
       at the slow end.
     - medium
     - None: the row is met; a wider trim step in the 1000 MHz band would restore it (and is
       what R2's refit needs as well).
     - row ``trim_range_lo_1000``
     - unmet since the followers' drawn wiring is in the whole circuit: 0.171 dB at slow_cold
       (CI run of 82c37c5), pending; met at the other corners
   * - R4
     - CI takes 39 min 50 s and 238 CPU-minutes on this machine (the run of 022d457; 31 minutes
       and 205 CPU-minutes in the run of 8ea1457 with gm_core alone extracted), over the 30
       minutes and 180 CPU-minutes aimed at: the operating points from nothing (700..1000
       Newton iterations each by gmin stepping) and the device loading of the blocks
       extracted finger by finger are most of it.
     - medium
     - Solver options tried (design notes, "CI time on this machine"); the trim bench's
       operating points seeded by .nodeset, built and not kept (slow corners); the followers
       kept schematic in the whole circuit (R6). Next: fewer, wider fingers in the drawn
       blocks; the floating plates of R5.
     - ``.ci/run``; per-bench table in the design notes, part eight
     - open
   * - R5
     - While a bank unit is on, its switch's inner nodes (the cmim bottom plates x and y) have
       no DC path but the switch itself and the off pull-downs: their level is set by leakage,
       so the operating point is ill-conditioned there. A sweep whose operating point was found
       from another start (gmin and source stepping at -20 C) read 0.016 dB off at 5 MHz and
       0.02% off in bandwidth; the same effect made the operating point by transient 0.014 dB
       off.
     - low
     - None built yet: a high-value rppd from each inner node to vss while the unit is on (at
       the differential null, so the differential response does not see it) would define the
       level and the switch's VGS; the banks' layout and the value table's loss would follow.
       They also make a seeded operating point (.nodeset from a solution at the same header)
       fail or fall back at the slow corners, which is why the trim bench's seeds were not
       kept (design notes, "The trim bench's operating points").
     - trim bench, seeded against from nothing: at tt every figure the same; at slow_cold the
       seeded decks through source stepping and the transient operating point
     - open
   * - R6
     - Magic extracts every finger as its own device: the drawn output followers are 322 PSP
       instances against 6 in their schematic (bias_core 100 against 36, cmfb 71 against 24).
       With all three extracted the whole-circuit sign-off took 249 CPU-minutes (run of
       d7f1ff9) against 182 for the same stage before; on two cores CI would overrun its 120
       minutes. The followers' extracted input capacitance is 23 fF (differential) above the
       schematic's, 13.8 fF of it the kit model's outer fringe charged once a finger.
     - medium
     - The whole circuit keeps the followers' schematic with their extracted wiring lumped in
       ``spice/puffin_core.sp`` (design notes part eight); bias_core and cmfb are read
       extracted. Next: wider follower fingers and sink units (with the copy ratio re-checked),
       then the followers extracted and the value table on their input.
     - ``signoff run signoff/out_follower.toml`` (row ``cin_c_700``); whole circuit, ``.ci/run``
     - open; ``cin_c_700`` pending
   * - R7
     - The datasheet gave old tt trim codes, read the unmet 1000 MHz trim range as met, and
       omitted that followers and banks are schematic.
     - low
     - Restated from the CI runs of 022d457 and a0e8a49.
     - ``doc/datasheet.md`` against ``signoff/pending``
     - met
