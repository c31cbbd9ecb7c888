* PUFFIN-LADDER power bench: supply power in each band at the mid trim code, averaged over
* the last 10 ns of a 30 ns transient (idle current from a transient, not an operating point)
.include $ROOT/spice/puffin_levels.sp
.param band=3 trim=4 vicm=0.8 rs_noisy=1
.include $ROOT/benches/fixture.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 vdd 0 puffin_ladder
vsp sp 0 {vicm}
vsn sn 0 {vicm}
.options method=gear reltol=1e-4
.control
set num_threads=1
alterparam band=0
reset
tran 50p 30n
let pw = -v(vdd)*i(vdd)
meas tran pavg_600 avg pw from=20n to=30n
let p_600_mw = 1000*pavg_600
print p_600_mw
alterparam band=1
reset
tran 50p 30n
let pw = -v(vdd)*i(vdd)
meas tran pavg_700 avg pw from=20n to=30n
let p_700_mw = 1000*pavg_700
print p_700_mw
alterparam band=2
reset
tran 50p 30n
let pw = -v(vdd)*i(vdd)
meas tran pavg_850 avg pw from=20n to=30n
let p_850_mw = 1000*pavg_850
print p_850_mw
alterparam band=3
reset
tran 50p 30n
let pw = -v(vdd)*i(vdd)
meas tran pavg_1000 avg pw from=20n to=30n
let p_1000_mw = 1000*pavg_1000
print p_1000_mw
.endc
.end
