* bias drawn-block bench: the tails' copy ratio that the bias block sets, from the 10 uA reference
* The block (the drawn cell bias_core, pd low; its servo loop closed here: vbo and vbt on one
* node, the join the core makes with its wire) is fed its reference through a 10 Mohm
* source and an ammeter at the iref pin, and drives one always-on gm_slice (spice/gm_slice.sp,
* schematic) on vbt, as the core's slices sit on it: inputs at the input common mode 0.80 V
* through 50 ohm per side, so the tails stand at their own drain level, and drains held at the
* ladder common mode 0.80 V by vl with the loads off (pgate at vdd): vl then carries the four
* tail sinks' current alone.  Prints tail_ratio, one sink's current over the pin's current
* (54 by design: 2 in xmn2:xmn0, 9 in xmp3:xmp1, 3 in one tail over the replica xmt), and
* itail_ua, iref_ua, vbt_v, vbs_v, vbp_v, vx_v, vxr_v, vcn_v, the block's lines and servo nodes.
* A sign-off deck (signoff/bias.toml): signoff supplies the block, extracted, or spice/bias.sp
* with --schematic; it does not include it.
.include $ROOT/spice/gm_slice.sp
.options klu
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd irefn 10u
riref vdd irefn 10meg
vmi irefn irefp 0
* the servo's join in the deck: the OTA's output vbo and the tail line vbt on one node
xb irefp vbt vbt vbs vdd vss vbp 0 vdd bias_core
vcm cm 0 0.80
rsp cm inp 50 noisy=0
rsn cm inn 50 noisy=0
vl vl 0 0.80
x0 inp inn vl vl vdd vbt vdd vss vdd vss gm_slice
.control
set num_threads=1
option method=gear reltol=1e-4
op
let itail_ua = -1e6*i(vl)/4
let iref_ua = 1e6*i(vmi)
let tail_ratio = itail_ua/iref_ua
let vbt_v = v(vbt)
let vbs_v = v(vbs)
let vbp_v = v(vbp)
let vx_v = v(xb.vx)
let vxr_v = v(xb.vxr)
let vcn_v = v(xb.vcn)
echo "tail_ratio = $&tail_ratio"
echo "itail_ua = $&itail_ua"
echo "iref_ua = $&iref_ua"
echo "vbt_v = $&vbt_v"
echo "vbs_v = $&vbs_v"
echo "vbp_v = $&vbp_v"
echo "vx_v = $&vx_v"
echo "vxr_v = $&vxr_v"
echo "vcn_v = $&vcn_v"
.endc
.end
