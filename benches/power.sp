* PUFFIN-LADDER power bench: supply power in each band at the mid trim code, from one
* transient in which the band pins step 600 -> 700 -> 850 -> 1000 MHz every 200 ns through
* the decoder (100 ps edges through 1 kohm, a driving gate); the power is averaged over the
* last 50 ns of each step (idle current from a transient, not from an operating point).
* Steps of at most 1 ns: the figures are settled DC averages (the same to seven digits as with
* 200 ps steps at tt, in half the time).
* The surroundings are the fixture's; the band and trim pins are driven here.
.include $ROOT/spice/puffin_levels.sp
.param vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
vdd vdd 0 {vdd}
* band0: 0 1 0 1, band1: 0 0 1 1 over the four 200 ns steps; trim = 4
vb0 b0x 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
vb1 b1x 0 pwl(0 0 400n 0 400.1n {vdd})
rb0 b0x band0 1k
rb1 b1x band1 1k
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 vdd trim2 1k
vsp sp 0 {vicm}
vsn sn 0 {vicm}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long (an im3 run: 132 s against 12 s for 2 ns); KLU breaks only .noise
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save vdd vdd#branch outp outn band0 band1
tran 100p 800n 0 1n
let pw = -v(vdd)*i(vdd)
meas tran pavg_600 avg pw from=150n to=200n
meas tran pavg_700 avg pw from=350n to=400n
meas tran pavg_850 avg pw from=550n to=600n
meas tran pavg_1000 avg pw from=750n to=800n
let p_600_mw = 1000*pavg_600
let p_700_mw = 1000*pavg_700
let p_850_mw = 1000*pavg_850
let p_1000_mw = 1000*pavg_1000
print p_600_mw
print p_700_mw
print p_850_mw
print p_1000_mw
meas tran ocm_1000 avg v(outp) from=750n to=800n
let ocm_end_mv = 1000*ocm_1000
print ocm_end_mv
.endc
.end
