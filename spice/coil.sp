* coil: the specification's lumped model of an off-core coil (not a kit device: the kit has
* no inductor model, and the coils stay outside the drawn core).  A series L with the series
* resistance that gives Q = 6 at 700 MHz: r = delta*L, delta = 2*pi*700 MHz / 6 = 7.3304e8 /s.
* Every coil has the same loss ratio r/L, which the shunt rppd of the capacitor banks repeat
* (lossy-ladder predistortion).  l: inductance per side.
.subckt coil a b l=10n
l1 a x {l}                  $ the coil's inductance
r1 x b {l*7.3304e8}         $ its loss, Q = 6 at 700 MHz
.ends coil
