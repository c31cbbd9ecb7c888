* gm_core block bench: the core's DC gain Gm*R_T = v(ap,an)/v(inp,inn) at 1 MHz, per band
* The five slices and the termination bank together (the drawn cell, extracted in sign-off):
* in each band the slices on and the termination branches on are those the decoder sets at
* mid trim code 4 (rtl/decoder.sv), so the figure is N*Gm_slice times R_T with the slices'
* r_out and the switches' R_on inside it.  Biased by the project's own blocks, wired as in
* spice/puffin_core.sp: bias from a 10 uA reference (10 Mohm source), the common-mode loop
* from mid against vocm = 0.35 V with its output pgo joined to pgate.  Input at 0.8 V common
* mode through 50 ohm per side.  Prints gmrt_600_vv .. gmrt_1000_vv (V/V) and
* mid_B_v, the common mode the loop settles.
* Node A's own capacitance (design review findings 1, 7, 14): with the inputs quiet (0.8 V
* through 50 ohm per side, as the filter's source), a floating AC current i into ap and out of
* an at 600 MHz; the differential admittance Yd = i/v(ap,an) of equal capacitances C to ground
* on each side is j*w*C/2, so C per side = 2*Im(Yd)/w (a capacitance Cx across ap-an counts
* as 2*Cx per side).  Everything of the core at node A is in it: the slices on and off, the
* termination's rppd and switches, and on the extracted core its wire.  Prints ca_600_ff ..
* ca_1000_ff (fF per side).
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cmfb.sp
.param band=0 trim=4 vicm=0.80
vdd vdd 0 {vdd}
vss vss 0 0
* reference current through a real source resistance
iref vdd irefn 10u
riref vdd irefn 10meg
* the bias block with its servo loop closed: vbt on both vbo and vbt, as the core joins them
xb irefn vbt vbt vbs vdd vss vbp 0 vdd bias_core
* common-mode loop: mid -> replica follower -> OTA against vocm -> pgate
vocm vocm 0 0.35
xcm mid vocm pgate vbs vdd vss vbp 0 vdd cmfb
* differential input around vicm, 50 ohm per side
vcm cm 0 {vicm}
vid di 0 dc 0 ac 1
einp inps cm di 0 0.5
einn inns cm di 0 -0.5
rsp inps inp 50
rsn inns inn 50
* node-A probe: a floating AC current into ap and out of an, zero at DC and in the gain run
iinj an ap dc 0 ac 0
* decoder outputs at (band, trim), as rtl/decoder.sv sets them:
*   slice k+2 on when k+2 < 5 - band; segment s1 on for band <= 2, s2 for band <= 1,
*   s3 for band = 0; tcb[3s+k] = not(segment s on and trim[k]), active low
.param t0={trim - 2*floor(trim/2)} t1={floor(trim/2) - 2*floor(trim/4)} t2={floor(trim/4)}
.param s1={band <= 2 ? 1 : 0} s2={band <= 1 ? 1 : 0} s3={band < 0.5 ? 1 : 0}
vsl0 sl0 0 {vdd*s1}
vsl1 sl1 0 {vdd*s2}
vsl2 sl2 0 {vdd*s3}
vslb0 slb0 0 {vdd*(1 - s1)}
vslb1 slb1 0 {vdd*(1 - s2)}
vslb2 slb2 0 {vdd*(1 - s3)}
vsgb0 sgb0 0 {vdd*(1 - s1)}
vsgb1 sgb1 0 {vdd*(1 - s2)}
vsgb2 sgb2 0 {vdd*(1 - s3)}
vtcb0 tcb0 0 {vdd*(1 - t0)}
vtcb1 tcb1 0 {vdd*(1 - t1)}
vtcb2 tcb2 0 {vdd*(1 - t2)}
vtcb3 tcb3 0 {vdd*(1 - s1*t0)}
vtcb4 tcb4 0 {vdd*(1 - s1*t1)}
vtcb5 tcb5 0 {vdd*(1 - s1*t2)}
vtcb6 tcb6 0 {vdd*(1 - s2*t0)}
vtcb7 tcb7 0 {vdd*(1 - s2*t1)}
vtcb8 tcb8 0 {vdd*(1 - s2*t2)}
vtcb9 tcb9 0 {vdd*(1 - s3*t0)}
vtcb10 tcb10 0 {vdd*(1 - s3*t1)}
vtcb11 tcb11 0 {vdd*(1 - s3*t2)}
* device under test
xdut inp inn ap an mid pgate vbt sl0 sl1 sl2 slb0 slb1 slb2 sgb0 sgb1 sgb2 tcb0 tcb1 tcb2
+ tcb3 tcb4 tcb5 tcb6 tcb7 tcb8 tcb9 tcb10 tcb11 vdd vss gm_core
.nodeset v(mid)=0.8 v(ap)=0.8 v(an)=0.8 v(pgate)=0.6
.control
set num_threads=1
option method=gear reltol=1e-4
* one pass per band: op (the common-mode loop settles mid), then the 1 MHz transresistance,
* then node A's capacitance at 600 MHz with the input source quiet and the probe on
foreach b 0 1 2 3
  alterparam band=$b
  reset
  op
  let vmid = v(mid)
  set vmidv = "$&vmid"
  ac lin 1 1meg 1meg
  let rt = real((v(ap) - v(an))/(v(inp) - v(inn)))
  set rtv = "$&rt"
  alter @vid[acmag]=0
  alter @iinj[acmag]=1
  ac lin 1 600meg 600meg
  let ca = 2*imag(1/(v(ap) - v(an)))/(2*pi*600e6)*1e15
  set cav = "$&ca"
  alter @vid[acmag]=1
  alter @iinj[acmag]=0
  if $b = 0
    set fname = gmrt_600_vv
    set mname = mid_600_v
    set cname = ca_600_ff
  end
  if $b = 1
    set fname = gmrt_700_vv
    set mname = mid_700_v
    set cname = ca_700_ff
  end
  if $b = 2
    set fname = gmrt_850_vv
    set mname = mid_850_v
    set cname = ca_850_ff
  end
  if $b = 3
    set fname = gmrt_1000_vv
    set mname = mid_1000_v
    set cname = ca_1000_ff
  end
  echo "$fname = $rtv"
  echo "$mname = $vmidv"
  echo "$cname = $cav"
end
.endc
.end
