* gm_slice block bench: Gm, differential r_out, drain capacitance, stack, input-referred noise
* One slice enabled, outputs held at the ladder common mode V_L = vocm + VGS(output SF),
* V_L made here by a copy of the output SF (w=400u l=0.13u ng=64, 0.8 mA, source at 0.35 V).
* A bench-only integrator on pgate nulls the DC current into the holding sources, as the
* common-mode loop does in the filter.  vbt comes from the bias block fed by 10 uA.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/gm_slice.sp
.param vicm=0.80
vdd vdd 0 {vdd}
vss vss 0 0
* reference current through a real source resistance (Norton source with 10 MOhm)
iref vdd irefn 10u
riref vdd irefn 10meg
xb irefn vbt vbs vdd vss vbp bias
* ladder common mode: copy of the output follower pulled to 0.35 V
xsf vdd vl vo vss sg13_lv_nmos w=400u l=0.13u ng=64
isf vo vss 0.8m
bvl vl 0 v = 0.8 - 0.4*tanh(2500*(v(vo)-0.35))
* differential input around vicm
vcm cm 0 {vicm}
vid di 0 dc 0 ac 1
einp inp cm di 0 0.5
einn inn cm di 0 -0.5
* device under test, enabled
ven en 0 {vdd}
venb enb 0 0
x1 inp inn ap an pg vbt en enb vdd vss gm_slice
* second, disabled slice for the disabled drain capacitance
x2 inp inn ap2 an2 pg vbt enb en vdd vss gm_slice
vh2p ap2 vl 0 ac 0
vh2n an2 vl 0 ac 0
* holding sources (AC probes) and the noiseless stand-in termination (rh: ~0 for Gm/r_out,
* 110 ohm per side for noise)
vhp ap apx 0 ac 0
vhn an anx 0 ac 0
rhp apx vl 1m noisy=0
rhn anx vl 1m noisy=0
* pgate integrator: the DC current leaving ap and an raises pgate; AC-grounded by 1 F
bpg pgx 0 v = 0.6 + 0.4*tanh(5e4*(i(vhp)+i(vhn)))
lpg pgx pg 1k
cpg pg 0 1
.nodeset v(vl)=0.8 v(pg)=0.6 v(vo)=0.35
.control
set num_threads=1
option method=gear reltol=1e-4
op
let vl_v = v(vl)
let pg_v = v(pg)
let ipos = -1000*i(vdd)
echo "vl_v = $&vl_v"
echo "pgate_v = $&pg_v"
echo "idd_ma = $&ipos"
* stack: VDS against VDsat (side p, half a: load xm6a, cascode xm13a, input xm2a, tail xm4a;
* id_tail is both halves)
let vds_load = v(vdd) - v(ap)
let vdsat_load = @n.x1.xm6a.nsg13_lv_pmos[vdss]
let vds_casc = v(ap) - v(x1.dpa)
let vdsat_casc = @n.x1.xm13a.nsg13_lv_nmos[vdss]
let vds_in = v(x1.dpa) - v(x1.sna)
let vdsat_in = @n.x1.xm2a.nsg13_lv_nmos[vdss]
let vds_tail = v(x1.sna)
let vdsat_tail = @n.x1.xm4a.nsg13_lv_nmos[vdss]
let id_tail = 2000*@n.x1.xm4a.nsg13_lv_nmos[ids]
echo "vds_load_v = $&vds_load"
echo "vdsat_load_v = $&vdsat_load"
echo "vds_casc_v = $&vds_casc"
echo "vdsat_casc_v = $&vdsat_casc"
echo "vds_in_v = $&vds_in"
echo "vdsat_in_v = $&vdsat_in"
echo "vds_tail_v = $&vds_tail"
echo "vdsat_tail_v = $&vdsat_tail"
echo "id_tail_ma = $&id_tail"
* Gm: current leaving ap per differential input volt, outputs held (1 MHz and 100 MHz)
ac lin 1 1meg 1meg
let gm_ms = 1000*real(i(vhp))
echo "gm_ms = $&gm_ms"
ac lin 1 100meg 100meg
let gm100_ms = 1000*mag(i(vhp))
echo "gm_100m_ms = $&gm100_ms"
* differential drive +-0.5 V on the holding sources, input quiet: r_out (differential, at
* 1 MHz) and the drain capacitance per side at 100 MHz.  The load gates are common to both
* sides, so in this (signal) mode they stay still.
alter vid acmag=0
alter vhp acmag=0.5
alter vhn acmag=-0.5
ac lin 1 1meg 1meg
let rout_ohm = 1/real(-i(vhp))
echo "rout_ohm = $&rout_ohm"
ac lin 1 100meg 100meg
let cdrain_ff = 1e15*imag(-i(vhp))/(2*pi*1e8*0.5)
echo "cdrain_ff = $&cdrain_ff"
* the same on the disabled slice
alter vhp acmag=0
alter vhn acmag=0
alter vh2p acmag=0.5
alter vh2n acmag=-0.5
ac lin 1 100meg 100meg
let cdis_ff = 1e15*imag(-i(vh2p))/(2*pi*1e8*0.5)
echo "cdrain_off_ff = $&cdis_ff"
alter vh2p acmag=0
alter vh2n acmag=0
* input-referred noise at 100 MHz into a 110 ohm/side noiseless termination
alter vid acmag=1
alter rhp = 110
alter rhn = 110
noise v(ap,an) vid lin 1 100meg 100meg
let in_100m_nv = 1e9*inoise_spectrum
echo "in_100m_nv = $&in_100m_nv"
.endc
.end
