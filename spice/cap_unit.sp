* cap_unit, cap_fixed: capacitor bank units of PUFFIN-LADDER (C1, C2, C3 banks)
* Capacitances are floating differential values between p and n (c across p-n is
* 2c to vss per side). Every unit carries its own shunt loss g = delta*c across p-n,
* delta = 2*pi*700 MHz / 6 = 7.33e8 rad/s, so each capacitor has the coils' loss ratio
* (lossy-ladder predistortion). p and n sit at the ladder common mode, 0.70..0.93 V.
*
* Kit figures the sizes use (benches/blocks/unit_kit.sp):
*   cap_cmim: 1.5 fF/um^2 + 0.04 fF/um of perimeter (typical). Side s of a square
*     plate for C (fF): 1.5 s^2 + 0.16 s = C, s = (sqrt(0.0256 + 6 C) - 0.16)/3 um,
*     not below 2 um. In cap_unit the top plate (plus, TopMetal1) faces p or n and the
*     bottom plate (Metal5) the inner node, which is at the differential null when on.
*   rppd: R = 260 ohm/sq * l/(w + 0.012 um) + 2 * 35 ohm*um / w (body + two ends).
*     l = (R - 70/w) * (w + 0.012)/260 (um, ohm), with w = max(1 um, 800 ohm*um / R)
*     so a low value gets a wide, short body (l = 2.8 um) instead of a sub-micron one.
*   NMOS switch R_on*W = 650 ohm*um design value (VGS = vdd, VS = 0; 624 measured at
*     slow_cold, 600 typical, 650 fast_hot, the worst).
*   PMOS switch R_on*W = 8000 ohm*um design value (gate 0 V, body vdd, source at the
*     ladder common mode; 5580 measured at fast_hot with 0.705 V and 6290 with
*     0.68 V, about 4600 at slow_cold with 0.89 V), and 4870 ohm*um typical at 0.81 V
*     for the on value.

.subckt cap_unit p n en enb vdd vss c=100f fe=1e9
* --- switched capacitance: p -2c- x -switch- y -2c- n
.param sc = {max(2, (sqrt(0.0256 + 6e15*2*c) - 0.16)/3)*1e-6}
* switch series Q >= 50 at the band edge fe (the highest band in which the unit is on) at
* every corner: 2*pi*fe*R_on*c <= 0.02, R_on = 650/W
.param wn = {max(0.5, 650*6.2832*fe*c/0.02)}
* fingers: odd (source and drain diffusions alike, x and y loaded alike), <= 10 um each
.param ngn = {2*floor(floor(wn/10 + 0.999)/2) + 1}
* --- shunt loss branch: p -rh- a -PMOS- b -rh- n, total 1/g with the typical R_on
.param gsh = {7.33e8*c}
* PMOS R_on <= 10% of the branch at the worst corner: W = 8000/(0.1/g) um
.param wp = {max(0.5, 8000*gsh/0.1)}
.param ngp = {2*floor(floor(wp/10 + 0.999)/2) + 1}
.param rh = {(1/gsh - 4870/wp)/2}
.param wr = {max(1, 800/rh)}
.param lr = {(rh - 70/wr)*(wr + 0.012)/260}

* two cmim of 2c each, top plates at p and n (side from the area rule above)
xcp p x cap_cmim w={sc} l={sc}
xcn n y cap_cmim w={sc} l={sc}
* series switch at 0 V: full vdd gate drive; W from the Q >= 50 rule, <= 10 um a finger
xmsw x en y vss sg13_lv_nmos w={wn*1e-6} l=0.13u ng={ngn}
* inner plates to vss when on (gate en): they set the switch's source level only and
* sit at the differential null. They are long and weak (about 100 kohm on, 93..122
* kohm over the corners) so that the common mode does not see 2c to vss from p and n
* above a few MHz: the ladder's floating capacitors stay floating for the common-mode
* loop. Off, x and y are left to the off devices' leakage, which holds them near vss
* with no loss and almost no capacitance. A large rppd to vss does not do here: its
* own substrate capacitance makes a lossy RC line, and with it a 50 fF unit keeps 47%
* of its capacitance off.
xmpx x en vss vss sg13_lv_nmos w=0.15u l=5u ng=1
xmpy y en vss vss sg13_lv_nmos w=0.15u l=5u ng=1

* shunt conductance delta*c: two rppd halves, PMOS switch in the middle (at the
* differential null, so its junctions load only the common mode); odd fingers <= 10 um
xrsp p a vss rppd w={wr*1e-6} l={lr*1e-6}
xmsh a enb b vdd sg13_lv_pmos w={wp*1e-6} l=0.13u ng={ngp}
xrsn b n vss rppd w={wr*1e-6} l={lr*1e-6}
.ends cap_unit

.subckt cap_fixed p n vss c=100f
* two cmim of c/2 in antiparallel (top plate of one at p, of the other at n): the same
* area as one plate of c, a quarter of two 2c plates in series, and each side carries
* one top and one bottom plate, so the bottom-plate parasitic loads p and n alike.
.param sh = {max(2, (sqrt(0.0256 + 6e15*c/2) - 0.16)/3)*1e-6}
.param gsh = {7.33e8*c}
.param rs = {1/gsh}
.param wr = {max(1, 800/rs)}
.param lr = {(rs - 70/wr)*(wr + 0.012)/260}
xca p n cap_cmim w={sh} l={sh}
xcb n p cap_cmim w={sh} l={sh}
* unswitched shunt delta*c, one rppd p-n (its substrate capacitance splits to both ends)
xrs p n vss rppd w={wr*1e-6} l={lr*1e-6}
.ends cap_fixed
