* term_unit, term_fixed: termination bank units of PUFFIN-LADDER (R_T at node A)
* Differential conductance g between p and n, at the ladder common mode (0.70..0.93 V).
* rppd: R = 260 ohm/sq * l/(w + 0.012 um) + 2 * 35 ohm*um / w; l = (R - 70/w)(w + 0.012)/260
*   (um, ohm) with w = max(1 um, 800 ohm*um / R) (a low value is wide and 2.8 um long).
* PMOS switch (gate 0 V on, body vdd): R_on*W = 8000 ohm*um design worst case (5580
*   measured at fast_hot with the source at 0.705 V, 6290 at 0.68 V), 4870 ohm*um
*   typical at 0.81 V; the typical R_on is taken out of the rppd halves so that the on
*   conductance is g at typical.
*   (benches/blocks/unit_kit.sp)

.subckt term_unit p n enb vdd vss g=1m
* PMOS R_on <= 10% of the branch 1/g at the worst corner: W = 8000/(0.1/g) um
.param wp = {max(0.5, 8000*g/0.1)}
.param ngp = {2*floor(floor(wp/10 + 0.999)/2) + 1}
* each half: (1/g - typical R_on)/2
.param rh = {(1/g - 4870/wp)/2}
.param wr = {max(1, 800/rh)}
.param lr = {(rh - 70/wr)*(wr + 0.012)/260}
xrp p a vss rppd w={wr*1e-6} l={lr*1e-6}
* switch in the middle of the branch: at the differential null, its junctions load
* only the common mode; <= 10 um a finger, odd finger count (ends alike)
xmsw a enb b vdd sg13_lv_pmos w={wp*1e-6} l=0.13u ng={ngp}
xrn b n vss rppd w={wr*1e-6} l={lr*1e-6}
.ends term_unit

.subckt term_fixed p n mid vss g=1m
* two halves of 1/(2g); mid is the common-mode sense node
.param rh = {1/(2*g)}
.param wr = {max(1, 800/rh)}
.param lr = {(rh - 70/wr)*(wr + 0.012)/260}
xrp p mid vss rppd w={wr*1e-6} l={lr*1e-6}
xrn mid n vss rppd w={wr*1e-6} l={lr*1e-6}
.ends term_fixed
