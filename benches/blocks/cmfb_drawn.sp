* cmfb_drawn block bench: the common-mode loop's compensation capacitance on pgate, cmfb alone
* The block as in spice/puffin_core.sp: bias from a 10 uA reference (10 Mohm source), vocm =
* 0.35 V, pd low.  Nothing of the core is at pgate, so the figure is the block's own: the four
* cmim, the output devices' and the power-down switch's drains and, extracted, the drawn wire.
* Operating point: the OTA's gain is thousands, so the bench holds pgate at 0.6 V (about where
* the whole loop settles it, 0.594..0.596 V at tt in the cmfb_loop block deck) with a servo on
* mid that acts at DC only (mid = 0.78 V + 100 x (0.6 V - pgate low-passed with 1e9 s)): mid
* sits where the OTA balances, and at every frequency of the AC runs it is quiet.
* Runs (AC, the servo open):
*   1. a current into pgate: Y = i/v(pgate) = G + jwC; C = Im(Y)/w at 7.4 MHz, the loop's
*      crossover at N = 2 (tt, spice/cmfb.sp), where the loop reads it.  A known capacitor
*      reads back exactly.  Prints cpg_pf.
*   2. v(mid) driven: the block's transfer pgate/mid at 1 kHz (its DC gain, on pgate's own
*      capacitance and the OTA's output resistance) and at 7.4 MHz (magnitude and phase).
* Also prints the balanced operating point: mid, the replica's source vr against vocm (the
* OTA's systematic offset; mismatch is not run here) and the OTA's tail node.
.include $ROOT/spice/bias.sp
.param iac=0 vac=0
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd irefn 10u
riref vdd irefn 10meg
xb irefn vbt vbt vbs vdd vss vbp 0 vdd bias_core
vocm vocm 0 0.35
* DC-only servo on mid; vinj carries the AC of run 2
rlp pgate pf 1g
clp pf 0 1
emid ms 0 value={0.78 + 100*(0.6 - v(pf))}
vinj ms mid dc 0 ac {vac}
* run 1's probe: AC current into pgate, zero at DC
iinj 0 pgate dc 0 ac {iac}
xdut mid vocm pgate vbs vdd vss vbp 0 vdd cmfb
.nodeset v(pgate)=0.6 v(pf)=0.6 v(mid)=0.78
* KLU: no .noise runs here
.options klu
.control
set num_threads=1
option method=gear reltol=1e-4
op
let vmid = v(mid)
let vpg = v(pgate)
let vrep = v(xdut.vr)
let offs = 1000*(v(xdut.vr) - v(vocm))
let vts = v(xdut.ts)
echo "mid_v = $&vmid"
echo "pgate_v = $&vpg"
echo "replica_v = $&vrep"
echo "offset_mv = $&offs"
echo "ts_v = $&vts"
* run 1: pgate's admittance
alterparam iac=1
alterparam vac=0
reset
ac lin 1 7.4meg 7.4meg
let y = 1/v(pgate)
let cpg = 1e12*imag(y)/(2*pi*7.4e6)
let gpg = 1e6*real(y)
echo "cpg_pf = $&cpg"
echo "gpg_us = $&gpg"
* run 2: the transfer pgate/mid
alterparam iac=0
alterparam vac=1
reset
ac lin 1 1k 1k
let h0 = db(v(pgate)/v(mid))
echo "gain_dc_db = $&h0"
ac lin 1 7.4meg 7.4meg
let h = v(pgate)/v(mid)
let hdb = db(h)
let hph = 180*cph(h)/pi
echo "gain_xo_db = $&hdb"
echo "phase_xo_deg = $&hph"
.endc
.end
