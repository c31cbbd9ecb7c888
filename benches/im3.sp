* PUFFIN-LADDER im3 bench: two tones at 760 and 800 MHz, 0.1 V differential peak each
* (0.4 Vppd peak combined), 1 GHz band, mid trim code; transient, then model/spectrum.py
* reads the output over one 25 ns period of the 40 MHz tone spacing after 20 ns of settling
.include $ROOT/spice/puffin_levels.sp
.param band=3 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vcm cm 0 {vicm}
v1p sp x1p dc 0 sin(0 0.05 760meg)
v2p x1p cm dc 0 sin(0 0.05 800meg)
v1n sn x1n dc 0 sin(0 -0.05 760meg)
v2n x1n cm dc 0 sin(0 -0.05 800meg)
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long (an im3 run: 132 s against 12 s for 2 ns); KLU breaks only .noise
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save outp outn
* steps of at most 10 ps: 125 a period of the upper tone; 5 ps gave the same IM3 (-49.17 dBc at
* tt, the tones 0.06% apart) in twice the time
tran 10p 45n 0 10p
let vod = v(outp)-v(outn)
wrdata im3.txt vod
.endc
.end
