* PUFFIN-LADDER settling bench: the output common mode after band and trim pin changes, the
* whole macro through its synthesised decoder, in one transient from the operating point in
* the 600 MHz band at the mid trim code.  The pins step:
*    30 ns  band 600 -> 700 MHz (band0 up), held 200 ns
*   230 ns  band 700 -> 850 MHz (band0 down, band1 up), held 200 ns
*   430 ns  band 850 -> 1000 MHz (band0 up), held 200 ns
*   630 ns  band 1000 -> 600 MHz (band0 and band1 down), held 400 ns: three slices switch on
*           at once, their tail-gate and load-gate lines join the bias lines, and the common-
*           mode loop slews back (design notes, "Band and trim change settling")
*  1030 ns  trim 4 -> 0 in the 600 MHz band (trim2 down), which brings the code to one end,
*           held 150 ns
*  1180 ns  trim 0 -> 7 (all three trim pins up): full scale, every segment's sub-units, 150 ns
*  1330 ns  trim 7 -> 0 (all three down), 150 ns; the record ends at 1480 ns
* Each hold is at least 70 ns longer than its step's settling at the slowest corner, so that
* its last 20 ns give the final value.  Each pin is a driving gate: a 100 ps edge through
* 1 kohm (as the startup and power benches drive them).  The trim steps run in the 600 MHz
* band, where all four segments of both banks and of the termination switch their sub-units
* with the code (the most switched charge).  model/settling.py reads the record (v_cm and the
* five pins at the macro's pins) and prints each step's excursion and settling time to within
* 5 mV, and the worst of each kind.
.include $ROOT/spice/puffin_levels.sp
.param vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
vdd vdd 0 {vdd}
vb0 b0x 0 pwl(0 0 30n 0 30.1n {vdd} 230n {vdd} 230.1n 0 430n 0 430.1n {vdd} 630n {vdd}
+ 630.1n 0)
vb1 b1x 0 pwl(0 0 230n 0 230.1n {vdd} 630n {vdd} 630.1n 0)
vt0 t0x 0 pwl(0 0 1180n 0 1180.1n {vdd} 1330n {vdd} 1330.1n 0)
vt1 t1x 0 pwl(0 0 1180n 0 1180.1n {vdd} 1330n {vdd} 1330.1n 0)
vt2 t2x 0 pwl(0 {vdd} 1030n {vdd} 1030.1n 0 1180n 0 1180.1n {vdd} 1330n {vdd} 1330.1n 0)
rb0 b0x band0 1k
rb1 b1x band1 1k
rt0 t0x trim0 1k
rt1 t1x trim1 1k
rt2 t2x trim2 1k
vsp sp 0 {vicm}
vsn sn 0 {vicm}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long (an im3 run: 132 s against 12 s for 2 ns); KLU breaks only .noise.  The
* operating point by dynamic gmin stepping in steps of 100 (as the cm bench): with steps of 10
* every stepping failed and ngspice's transient fallback left the off capacitor units' inner
* plates at the ladder's common mode instead of at vss, where their leakage holds them, and
* the trim step that switched them on read that charge (design notes)
.options method=gear reltol=1e-4 klu gminfactor=100
.control
set num_threads=1
save outp outn band0 band1 trim0 trim1 trim2
* steps of at most 2 ns; the step control refines them at every edge's kick.  At slow_cold
* 2 ns, 1 ns and 0.2 ns steps give the same figures within 0.15 mV and 0.15 ns (75, 88 and
* 165 CPU-s); the loop's time constant is 17..37 ns
tran 2n 1480n 0 2n
let vcm = 0.5*(v(outp)+v(outn))
wrdata settling.txt vcm v(band0) v(band1) v(trim0) v(trim1) v(trim2)
.endc
.end
