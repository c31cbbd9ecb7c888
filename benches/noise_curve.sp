* PUFFIN-LADDER noise curve bench (datasheet curve): input-referred noise density from 10 MHz
* to 1.5 GHz, 20 points a decade, in each of the four bands at the mid trim code (.noise, no
* KLU).  As in the noise bench, the 50 ohm source resistors are noiseless (rs_noisy=0) and the
* output noise is referred to the input by the differential gain of an AC run on the same
* frequency grid (1 V differential, 0.5 V on each source in antiphase).  Writes
* noise_600.txt .. noise_1000.txt (frequency, input-referred density in nV/rtHz) for
* tools/plot_noise.py, and prints the density at 100 MHz in each band as in_100m_B_nv.
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8 rs_noisy=0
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
* ngspice numbers its plots with one counter across analyses, so each block takes its AC plot's
* name from curplot; after .noise the current plot is the integrated noise, the one before it
* the density.  On the grid 10 MHz x 10^(k/20), point 20 is 100 MHz.
* band 0: 600 MHz (the deck's own band parameter)
ac dec 20 10meg 1.5g
let gain = mag(v(outp)-v(outn))
set acplot = $curplot
noise v(outp,outn) vsp dec 20 10meg 1.5g
setplot previous
let in_nv = 1e9*onoise_spectrum/{$acplot}.gain
wrdata noise_600.txt in_nv
let in_100m_600_nv = in_nv[20]
print in_100m_600_nv
* band 1: 700 MHz
alterparam band=1
reset
ac dec 20 10meg 1.5g
let gain = mag(v(outp)-v(outn))
set acplot = $curplot
noise v(outp,outn) vsp dec 20 10meg 1.5g
setplot previous
let in_nv = 1e9*onoise_spectrum/{$acplot}.gain
wrdata noise_700.txt in_nv
let in_100m_700_nv = in_nv[20]
print in_100m_700_nv
* band 2: 850 MHz
alterparam band=2
reset
ac dec 20 10meg 1.5g
let gain = mag(v(outp)-v(outn))
set acplot = $curplot
noise v(outp,outn) vsp dec 20 10meg 1.5g
setplot previous
let in_nv = 1e9*onoise_spectrum/{$acplot}.gain
wrdata noise_850.txt in_nv
let in_100m_850_nv = in_nv[20]
print in_100m_850_nv
* band 3: 1000 MHz
alterparam band=3
reset
ac dec 20 10meg 1.5g
let gain = mag(v(outp)-v(outn))
set acplot = $curplot
noise v(outp,outn) vsp dec 20 10meg 1.5g
setplot previous
let in_nv = 1e9*onoise_spectrum/{$acplot}.gain
wrdata noise_1000.txt in_nv
let in_100m_1000_nv = in_nv[20]
print in_100m_1000_nv
.endc
.end
