Second review of the plan: cases
================================

Cases found by reading the plan and the specification, each checked here by the shortest run
that shows it. Figures are from the schematic.

1. The trim bench trimmed again at every corner
-----------------------------------------------

Held for the plan. A part is trimmed once in production and keeps its code over supply and
temperature; a bench that chose a new code at each corner's own supply and temperature trimmed
any drift out before measuring it (slice output resistance and the PMOS switches' resistance,
both inside the termination, move with supply and temperature).

Fixed in ``benches/trim_bench.py``: for the corner's process, resistor and capacitor corner,
the code is chosen at 27 C and 1.2 V and frozen; the trimmed rows (``bw_trimmed_*``,
``dc_gain_*``, ``peaking_*``) then take the worst of the four supply and temperature extremes
(1.14 / 1.26 V by -20 / 85 C) at the three input common modes, with that code. The locked rows
themselves now carry the case. Sign-off run: met at every corner (worst peaking 0.94 dB, 1000
MHz band; worst bandwidth 983 MHz, 1000 MHz band, slow_cold).

2. The input common-mode range was in no bench
----------------------------------------------

Held for the plan. The port table allows the driver 0.77 to 0.83 V, but the headroom budget
and the benches used 0.80 V only; the margins of the stack are tens of millivolts.

Fixed: the trim bench takes gain, bandwidth and peaking over 0.77 / 0.80 / 0.83 V (case 1);
the project's own rows ``im3_1000_input_cm`` and ``noise_1000_input_cm`` in
``signoff/puffin_ladder.toml`` run the IM3 and noise benches at 0.77 and 0.83 V at every
corner. Sign-off run: IM3 worst -42.1 dBc at fast_hot with 0.83 V (against -43.1 dBc at
0.80 V), noise worst 4.15 nV/rtHz. The headroom stack at the hurting limits (slow_cold with
0.77 V, fast_hot with 0.83 V) is in ``doc/design-notes.md``.
