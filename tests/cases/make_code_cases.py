"""Writes the code files in this folder (generated, do not edit by hand)."""
from pathlib import Path

import numpy as np

here = Path(__file__).parent
angle = 2 * np.pi * 0.49 * np.arange(16)
codes = np.round(511.5 + 480 * np.cos(angle + 0.4)).astype(int)
lines = [f" {index:.6e}\t{code:.6e}" for index, code in enumerate(codes)]

(here / "sine16.txt").write_text("\n".join(lines) + "\n")
(here / "sine16_truncated.txt").write_text("\n".join(lines[:11]) + "\n")
garbled = list(lines)
garbled[7] = " 7.000000e+00\t5.1#0000e+02"
(here / "sine16_garbled.txt").write_text("\n".join(garbled) + "\n")

# cut inside the last line, which still reads as index 15 and code 9
(here / "sine16_cut.txt").write_text("\n".join(lines)[:-11])
(here / "flat16.txt").write_text("\n".join(f" {index:.6e}\t{512:.6e}" for index in range(16)) + "\n")

# coherent sine for the spectrum, 13 cycles in 64 samples, with its broken copies
angle = 2 * np.pi * 13 / 64 * np.arange(64)
codes = np.round(511.5 + 480 * np.cos(angle + 0.4)).astype(int)
lines = [f" {index:.6e}\t{code:.6e}" for index, code in enumerate(codes)]
(here / "coherent64.txt").write_text("\n".join(lines) + "\n")
(here / "coherent64_truncated.txt").write_text("\n".join(lines[:40]) + "\n")
garbled = list(lines)
garbled[21] = " 2.100000e+01\t7.2e+02e+00"
(here / "coherent64_garbled.txt").write_text("\n".join(garbled) + "\n")

# cut inside the last line, which still reads as index 63 and code 8
(here / "coherent64_cut.txt").write_text("\n".join(lines)[:-11])
