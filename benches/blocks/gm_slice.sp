* gm_slice block bench: Gm and its excess phase, differential r_out, drain capacitance, stack,
* input-referred noise of both slice kinds: gm_slice (always on) and gm_slice_sw (cascoded,
* switched by band; its figures end in _sw).
* Each kind enabled once, outputs held at the ladder common mode V_L = vocm + VGS(output SF),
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
* the bias block with its servo loop closed: vbt on both vbo and vbt, as the core joins them
xb irefn vbt vbt vbs vdd vss vbp 0 vdd bias_core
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
* the cascoded kind, enabled (x3, outputs held through 1 mohm like x1's) and disabled (x4)
x3 inp inn ap3 an3 pg vbt en enb vdd vss gm_slice_sw
vh3p ap3 ap3x 0 ac 0
vh3n an3 an3x 0 ac 0
rh3p ap3x vl 1m noisy=0
rh3n an3x vl 1m noisy=0
x4 inp inn ap4 an4 pg vbt enb en vdd vss gm_slice_sw
vh4p ap4 vl 0 ac 0
vh4n an4 vl 0 ac 0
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
* stack: VDS against VDsat (side p, half a: load xm6a, input xm2a, tail xm4a; id_tail is both halves)
let vds_load = v(vdd) - v(ap)
let vdsat_load = @n.x1.xm6a.nsg13_lv_pmos[vdss]
let vds_in = v(ap) - v(x1.sna)
let vdsat_in = @n.x1.xm2a.nsg13_lv_nmos[vdss]
let vds_tail = v(x1.sna)
let vdsat_tail = @n.x1.xm4a.nsg13_lv_nmos[vdss]
let id_tail = 2000*@n.x1.xm4a.nsg13_lv_nmos[ids]
echo "vds_load_v = $&vds_load"
echo "vdsat_load_v = $&vdsat_load"
echo "vds_in_v = $&vds_in"
echo "vdsat_in_v = $&vdsat_in"
echo "vds_tail_v = $&vds_tail"
echo "vdsat_tail_v = $&vdsat_tail"
echo "id_tail_ma = $&id_tail"
* the cascoded kind's stack: load xm6a, cascode xm13a, input xm2a, tail xm4a; the cascode's
* current (half a, side p) and the bleed's into its source (xm15a)
let vds_load_sw = v(vdd) - v(ap3)
let vds_casc_sw = v(ap3) - v(x3.dpa)
let vdsat_casc_sw = @n.x3.xm13a.nsg13_lv_nmos[vdss]
let vds_in_sw = v(x3.dpa) - v(x3.sna)
let vdsat_in_sw = @n.x3.xm2a.nsg13_lv_nmos[vdss]
let vds_tail_sw = v(x3.sna)
let id_tail_sw = 2000*@n.x3.xm4a.nsg13_lv_nmos[ids]
echo "vds_load_sw_v = $&vds_load_sw"
echo "vds_casc_sw_v = $&vds_casc_sw"
echo "vdsat_casc_sw_v = $&vdsat_casc_sw"
echo "vds_in_sw_v = $&vds_in_sw"
echo "vdsat_in_sw_v = $&vdsat_in_sw"
echo "vds_tail_sw_v = $&vds_tail_sw"
echo "id_tail_sw_ma = $&id_tail_sw"
let vdsat_load_sw = @n.x3.xm6a.nsg13_lv_pmos[vdss]
let vdsat_tail_sw = @n.x3.xm4a.nsg13_lv_nmos[vdss]
let id_casc_sw = 1000*@n.x3.xm13a.nsg13_lv_nmos[ids]
let id_bleed_sw = 1000*@n.x3.xm15a.nsg13_lv_pmos[ids]
echo "vdsat_load_sw_v = $&vdsat_load_sw"
echo "vdsat_tail_sw_v = $&vdsat_tail_sw"
echo "id_casc_sw_ma = $&id_casc_sw"
echo "id_bleed_sw_ma = $&id_bleed_sw"
* Gm: current leaving ap per differential input volt, outputs held (1 MHz and 100 MHz)
ac lin 1 1meg 1meg
let gm_ms = 1000*real(i(vhp))
echo "gm_ms = $&gm_ms"
let gm_sw_ms = 1000*real(i(vh3p))
echo "gm_sw_ms = $&gm_sw_ms"
ac lin 1 100meg 100meg
let gm100_ms = 1000*mag(i(vhp))
echo "gm_100m_ms = $&gm100_ms"
let gm100_sw_ms = 1000*mag(i(vh3p))
echo "gm_100m_sw_ms = $&gm100_sw_ms"
* excess phase of Gm at 1 GHz (deg; 0 for an ideal transconductor): the input pair's drain
* pole, and in the cascoded kind the pole at the cascode's source
ac lin 1 1g 1g
let gm1g_deg = 180/pi*cph(i(vhp))
echo "gm_1g_deg = $&gm1g_deg"
let gm1g_sw_deg = 180/pi*cph(i(vh3p))
echo "gm_1g_sw_deg = $&gm1g_sw_deg"
* differential drive +-0.5 V on the holding sources, input quiet: r_out (differential, at
* 1 MHz) and the drain capacitance per side at 100 MHz.  The load gates are common to both
* sides, so in this (signal) mode they stay still.
alter vid acmag=0
alter vhp acmag=0.5
alter vhn acmag=-0.5
alter vh3p acmag=0.5
alter vh3n acmag=-0.5
ac lin 1 1meg 1meg
let rout_ohm = 1/real(-i(vhp))
echo "rout_ohm = $&rout_ohm"
let rout_sw_ohm = 1/real(-i(vh3p))
echo "rout_sw_ohm = $&rout_sw_ohm"
ac lin 1 100meg 100meg
let cdrain_ff = 1e15*imag(-i(vhp))/(2*pi*1e8*0.5)
echo "cdrain_ff = $&cdrain_ff"
let cdrain_sw_ff = 1e15*imag(-i(vh3p))/(2*pi*1e8*0.5)
echo "cdrain_sw_ff = $&cdrain_sw_ff"
* the same on the disabled slice
alter vhp acmag=0
alter vhn acmag=0
alter vh3p acmag=0
alter vh3n acmag=0
alter vh2p acmag=0.5
alter vh2n acmag=-0.5
alter vh4p acmag=0.5
alter vh4n acmag=-0.5
ac lin 1 100meg 100meg
let cdis_ff = 1e15*imag(-i(vh2p))/(2*pi*1e8*0.5)
echo "cdrain_off_ff = $&cdis_ff"
let cdis_sw_ff = 1e15*imag(-i(vh4p))/(2*pi*1e8*0.5)
echo "cdrain_off_sw_ff = $&cdis_sw_ff"
alter vh2p acmag=0
alter vh2n acmag=0
alter vh4p acmag=0
alter vh4n acmag=0
* input-referred noise at 100 MHz into a 110 ohm/side noiseless termination
alter vid acmag=1
alter rhp = 110
alter rhn = 110
alter rh3p = 110
alter rh3n = 110
noise v(ap,an) vid lin 1 100meg 100meg
let in_100m_nv = 1e9*inoise_spectrum
echo "in_100m_nv = $&in_100m_nv"
noise v(ap3,an3) vid lin 1 100meg 100meg
let in_100m_sw_nv = 1e9*inoise_spectrum
echo "in_100m_sw_nv = $&in_100m_sw_nv"
.endc
.end
