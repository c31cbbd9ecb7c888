* PUFFIN-LADDER response bench: the differential AC response of the whole circuit in each band
* at the mid trim code, written to resp_<band>.txt (frequency, gain in dB) for the plot of
* `make response` (tools/plot_response.py); it prints each band's -3 dB frequency.
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vcm cm 0 {vicm}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
* KLU (no .noise runs here); the operating point by dynamic gmin stepping in steps of 100
* (benches/trim_bench.py, OP_SETTING, has the measurements)
.options method=gear reltol=1e-4 klu gminfactor=100
.control
set num_threads=1
* the bands change by `alter` of the band pins' sources (no reset: one parse), at the supply
let vpin = @vdd[dc]
* band 0: 600 MHz (the deck's own band parameter)
ac dec 50 1meg 5g
let gdb = db(v(outp)-v(outn))
wrdata resp_600.txt gdb
let g0 = gdb[0]
meas ac f3_600 when gdb=g0-3 fall=1
let f3_600_mhz = f3_600/1e6
print f3_600_mhz
* band 1: 700 MHz
alter vb0 dc = vpin
ac dec 50 1meg 5g
let gdb = db(v(outp)-v(outn))
wrdata resp_700.txt gdb
let g0 = gdb[0]
meas ac f3_700 when gdb=g0-3 fall=1
let f3_700_mhz = f3_700/1e6
print f3_700_mhz
* band 2: 850 MHz
alter vb0 dc = 0
alter vb1 dc = vpin
ac dec 50 1meg 5g
let gdb = db(v(outp)-v(outn))
wrdata resp_850.txt gdb
let g0 = gdb[0]
meas ac f3_850 when gdb=g0-3 fall=1
let f3_850_mhz = f3_850/1e6
print f3_850_mhz
* band 3: 1000 MHz
alter vb0 dc = vpin
ac dec 50 1meg 5g
let gdb = db(v(outp)-v(outn))
wrdata resp_1000.txt gdb
let g0 = gdb[0]
meas ac f3_1000 when gdb=g0-3 fall=1
let f3_1000_mhz = f3_1000/1e6
print f3_1000_mhz
.endc
.end
