* PUFFIN-LADDER main bench: the whole circuit in a transient, 1 GHz band, mid trim code.
* A 200 MHz and a 2.5 GHz tone of equal input (0.05 V differential peak each) drive it;
* model/spectrum.py reads both at the output over one 10 ns period after 10 ns: the
* rejection is how far the 2.5 GHz tone lies below the 200 MHz tone.  (Read after 20 ns, as
* first: the same 42.01 dB at tt, in 1.4 times the time.)
.include $ROOT/spice/puffin_levels.sp
.param band=3 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vcm cm 0 {vicm}
v1p sp x1p dc 0 sin(0 0.025 200meg)
v2p x1p cm dc 0 sin(0 0.025 2.5g)
v1n sn x1n dc 0 sin(0 -0.025 200meg)
v2n x1n cm dc 0 sin(0 -0.025 2.5g)
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long (an im3 run: 132 s against 12 s for 2 ns); KLU breaks only .noise
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save outp outn
tran 5p 20n 0 5p
let vod = v(outp)-v(outn)
wrdata main.txt vod
.endc
.end
