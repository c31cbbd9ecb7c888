* PUFFIN-LADDER power-down bench: the pd pin in the 600 MHz band (five slices on the tail and
* load-gate lines, the slowest wake-up) at the mid trim code.  One transient from the operating
* point with pd low:
*   0..20 ns    a 100 MHz tone, 50 mV differential peak (two periods; the second is read)
*   20 ns       pd rises (1 ns edge through 1 kohm, a driving gate) as the tone stops; the
*               outputs' common-mode peak after it, and the time until they stay within 10 mV
*               of their power-down level, are read
*   2.5..3 us   supply current averaged, pd high (the ladder's floating plates discharge through
*               their 100 kohm pull-downs with a time constant of about 0.2 us: after 2.5 us
*               what is left of it is below a picoampere)
*   3 us        pd falls
*   3..4.5 us   wake-up read: the output common mode back within 10 mV of its value before
*               power-down, and the differential output within 1 mV (a tenth of the offset
*               rows' bound) of its settled value, its mean over 4.4..4.5 us (the mean over the
*               tone's period before power-down keeps 0.2-0.4 mV of the tone's start), time
*               from pd's falling edge
*   4.5..4.52 us  the same tone again: model/spectrum.py (post) reads both and prints the gain
*               change
* Surroundings as benches/fixture.sp, except the reference: a current source from vdd that runs
* out of headroom as a PMOS mirror does (its current falls to nothing as its pin reaches vdd),
* so that an open iref pin shows as an open pin; the ideal source of the fixture would lift it
* 100 V through its 10 Mohm.  The tone is gated at zero crossings by a 0/1 line, so that the
* 3 us without it run on long steps.
.include $ROOT/spice/puffin_levels.sp
.param band=0 trim=4 vicm=0.8
.include $ROOT/benches/pins.sp
vdd vdd 0 {vdd}
* reference: 10 uA while vdd - v(iref) > 0.1 V, 0.45 nA at v(iref) = vdd; 0 V ammeter into the pin
biref vdd irefs i = 10u*(1 + tanh((v(vdd) - v(irefs) - 0.05)/0.01))/2
riref vdd irefs 10meg
viref irefs iref 0
vvocm vocmx 0 0.35
rvocm vocmx vocm 1k
vpd pdx 0 pwl(0 0 20n 0 21n {vdd} 3u {vdd} 3.001u 0)
rpd pdx pd 1k
vcm cm 0 {vicm}
vtone tone 0 sin(0 1 100meg)
vgate gate 0 pwl(0 1 20n 1 20.01n 0 4.5u 0 4.50001u 1)
bsp sp cm v = 0.025*v(tone)*v(gate)
bsn sn cm v = -0.025*v(tone)*v(gate)
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 pd vdd 0 puffin_ladder
clp outp 0 0.5p
cln outn 0 0.5p
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long (an im3 run: 132 s against 12 s for 2 ns); KLU breaks only .noise
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save outp outn vdd#branch viref#branch vvocm#branch xdut.pgate
* steps of at most 10 ns: the tone windows and the wake-up take their own shorter steps
tran 1n 4.52u 0 10n
let vod = v(outp)-v(outn)
let ocm = (v(outp)+v(outn))/2
wrdata powerdown.txt vod
* before power-down: over the tone's second period (its mean is the DC level)
meas tran ocm_on avg ocm from=10n to=20n
meas tran idd_on avg i(vdd) from=10n to=20n
meas tran pgate_on avg v(xdut.pgate) from=10n to=20n
* power-down
meas tran idd_off avg i(vdd) from=2.5u to=3u
meas tran iref_off avg i(viref) from=2.5u to=3u
meas tran ivocm_off avg i(vvocm) from=2.5u to=3u
meas tran ocm_off avg ocm from=2.5u to=3u
* entering power-down: the outputs' common-mode peak after pd rises, and the time until they stay
* within 10 mV of their power-down level
meas tran ocm_peak max ocm from=20n to=2.5u
let wentry = (time ge 20n) and (time le 2.5u)
let tentry = vecmax((abs(ocm - ocm_off) gt 0.01) * wentry * time)
let pd_entry_ns = 1e9*(tentry - 20n)
if tentry lt 20n
  let pd_entry_ns = 0
end
* wake-up: the last time in 3..4.5 us that either is off its band (1.5 us, the window's end, when
* it never settles: the row fails)
let win = (time ge 3u) and (time le 4.5u)
meas tran vod_end avg vod from=4.4u to=4.5u
let bad = (abs(ocm - ocm_on) gt 0.01) + (abs(vod - vod_end) gt 0.001)
let tlast = vecmax((bad gt 0) * win * time)
let wake_us = 1e6*(tlast - 3u)
if tlast lt 3u
  let wake_us = 0
end
meas tran ocm_end avg ocm from=4.4u to=4.5u
let pd_idd_ua = -1e6*idd_off
let pd_iref_na = 1e9*iref_off
let pd_ivocm_na = -1e9*ivocm_off
let pd_ocm_mv = 1000*ocm_off
let pd_peak_mv = 1000*ocm_peak
let on_idd_ma = -1000*idd_on
let on_ocm_mv = 1000*ocm_on
let end_ocm_mv = 1000*ocm_end
print on_idd_ma on_ocm_mv pgate_on
print pd_idd_ua pd_iref_na pd_ivocm_na pd_ocm_mv pd_peak_mv pd_entry_ns
print wake_us end_ocm_mv
.endc
.end
