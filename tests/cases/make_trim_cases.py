"""Writes the hand-made trim measurement cases of this folder (trim_truncated.csv,
trim_garbled.csv): a 700 MHz band measured at four frequencies for every code, then cut
inside a line (truncated) or with one unreadable gain (garbled).  Run from this folder."""
from pathlib import Path

import numpy as np

here = Path(__file__).parent
lines = ["band_mhz,code,freq_hz,gain_db"]
for code in range(8):
    for f in (1e6, 50e6, 700e6, 1.4e9):
        g = -1.0 - 10 * np.log10(1 + (f / (700e6 * (1.14 - 0.035 * code))) ** 10)
        lines.append(f"700,{code},{f:.9g},{g:.6f}")
trunc = lines[:2 + 4 * 5] + ["700,5,50000000,-1.0"]     # stops inside code 5
(here / "trim_truncated.csv").write_text("\n".join(trunc)[:-3] + "\n")
garb = list(lines)
garb[7] = "700,1,7e8,-3.1x"
(here / "trim_garbled.csv").write_text("\n".join(garb) + "\n")
