* PUFFIN-LADDER noise bench: input-referred noise density at 100 MHz, 1 GHz band, mid trim
* code (.noise, no KLU).  The 50 ohm source resistors are noiseless (rs_noisy=0): the figure
* is the filter's own.
.include $ROOT/spice/puffin_levels.sp
.param band=3 trim=4 vicm=0.8 rs_noisy=0
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
vcm cm 0 {vicm}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
.options method=gear reltol=1e-4
.control
set num_threads=1
ac lin 1 100meg 100meg
let gain_100m = mag(v(outp)-v(outn))
print gain_100m
noise v(outp,outn) vsp lin 1 100meg 100meg
setplot noise1
let in_100m_nv = 1e9*onoise_spectrum/ac1.gain_100m
let on_100m_nv = 1e9*onoise_spectrum
print on_100m_nv
print in_100m_nv
.endc
.end
