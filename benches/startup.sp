* PUFFIN-LADDER startup bench: power-up from zero supply in the 1 GHz band at the mid trim
* code.  The supply ramps from 0 V to {vdd} in 1 us; the band and trim pins follow it through
* 1 kohm (band1 = band0 = 1, trim2 = 1); the transient starts from all nodes at 0 V (uic).
* The output common mode 3 us after the ramp starts shows that the bias and the common-mode
* loop came up.
.include $ROOT/spice/puffin_levels.sp
.param band=3 trim=4 vicm=0.8 rs_noisy=1
vdd vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u 10u)
riref vdd iref 10meg
vvocm vocmx 0 pwl(0 0 1u 0.35)
rvocm vocmx vocm 1k
rb0 vdd band0 1k
rb1 vdd band1 1k
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 vdd trim2 1k
vcm cm 0 pwl(0 0 1u {vicm})
rsp cm inp 50
rsn cm inn 50
xdut inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 0 vdd 0 puffin_ladder
clp outp 0 0.5p
cln outn 0 0.5p
* KLU: with the extracted core's coupling capacitors the default solver's factorisation takes
* ten times as long (an im3 run: 132 s against 12 s for 2 ns); KLU breaks only .noise
.options method=gear reltol=1e-4 klu
.control
set num_threads=1
save outp outn
tran 1n 3u 0 2n uic
meas tran ocm_end avg v(outp) from=2.9u to=3u
meas tran ocn_end avg v(outn) from=2.9u to=3u
let ocm_mv = 500*(ocm_end+ocn_end)
print ocm_mv
.endc
.end
