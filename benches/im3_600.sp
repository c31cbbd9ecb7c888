* PUFFIN-LADDER im3_600 bench: two tones at 456 and 480 MHz (0.76 and 0.80 of nominal), 0.1 V
* differential peak each (0.4 Vppd peak combined), 600 MHz band, mid trim code; transient, then
* model/spectrum.py reads the output over one 41.67 ns period of the 24 MHz tone spacing
* (0.04 of nominal) after 20 ns of settling, as the im3 bench does in the 1 GHz band
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vcm cm 0 {vicm}
v1p sp x1p dc 0 sin(0 0.05 456meg)
v2p x1p cm dc 0 sin(0 0.05 480meg)
v1n sn x1n dc 0 sin(0 -0.05 456meg)
v2n x1n cm dc 0 sin(0 -0.05 480meg)
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long; KLU breaks only .noise
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save outp outn
* steps of at most 16.7ps: 125 a period of the upper tone, as the im3 bench's 10 ps at 800 MHz;
* stop just past the end of the window (20 ns + 41.67 ns)
tran 16.7p 61.7n 0 16.7p
let vod = v(outp)-v(outn)
wrdata im3_600.txt vod
.endc
.end
