* puffin_ladder: the PUFFIN-LADDER macro, a fully differential fifth-order Butterworth lowpass
* (600 / 700 / 850 / 1000 MHz by band1..0, trimmed by trim2..0) for IHP SG13G2.
* Pins: inp inn (input, common mode 0.80 V), outp outn (to the ADC, 0.5 pF per side,
* common mode = vocm), vocm (0.35 V reference, a gate), iref (10 uA sunk), band0 band1
* trim0 trim1 trim2 (CMOS static), pd (CMOS static, high: power-down), vdd vss (1.14..1.26 V).
* The core's common-mode loop break point (pgo, pgate) is closed here.
.subckt puffin_ladder inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 pd vdd vss
xcore inp inn outp outn vocm iref band0 band1 trim0 trim1 trim2 pd pgate pgate vdd vss puffin_core
.ends puffin_ladder
