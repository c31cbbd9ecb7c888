* Static band and trim pins of PUFFIN-LADDER's benches: CMOS levels from the parameters band
* (0..3) and trim (0..7), through 1 kohm (a driving gate's output resistance).
vb0 b0x 0 {vdd*(band - 2*floor(band/2))}
vb1 b1x 0 {vdd*floor(band/2)}
vt0 t0x 0 {vdd*(trim - 2*floor(trim/2))}
vt1 t1x 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vt2 t2x 0 {vdd*floor(trim/4)}
rb0 b0x band0 1k
rb1 b1x band1 1k
rt0 t0x trim0 1k
rt1 t1x trim1 1k
rt2 t2x trim2 1k
