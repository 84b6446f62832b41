# Agreement on a moving input

`make agreement` runs, outside CI, the converter in transistors at tt and the
real-number model on the same -1 dBFS tone at 61.86 kHz (6 cycles in 97
conversions), just inside the 62.5 kHz band. The transistor run converts 26
frames and keeps the last 24. The model starts from the residue that the
transistors held after the two discarded frames, with block parameters measured
at tt and no noise. The bench prints both code sequences side by side and the
count that differ by more than one code.

## Results

| commit | run | codes that differ by more than one | codes that differ by one |
|---|---|---|---|
| ebfd5cc (before the sleep mode) | `make agreement`, 2026-12-23 | 0 of 24 | 6 of 24 |
| 743c547 (sleep mode, W = 24, logic delay 100 ps) | `make agreement` on a clean clone, 2026-12-23 | 0 of 24 | 9 of 24 |
| aab0fca (control registers clocked only at the edges where they change) | `make agreement` on a clean clone, 2026-12-23, 14.9 min wall, 16.1 CPU min | 0 of 24 | 9 of 24 |

In the run of 743c547 the transistor codes were 126 170 208 232 242 234 210 174 132
88 51 24 13 21 42 77 119 164 201 229 242 236 215 181, and the model's 127 171
207 232 242 234 210 174 131 88 50 24 14 20 42 77 120 164 202 229 242 236 215
181. The largest settled residue was 1.01 LSB (frame 12, near the bottom of
the tone). The run of aab0fca gave the same two sequences, code for code,
from a held residue of +0.087 LSB after the discarded frames. The count of
codes one apart for 743c547 was first written here as 10; counted again from
the sequences above it is 9 (frames 0, 1, 2, 8, 10, 12, 13, 16 and 18).
Codes one apart are expected, because the model has no noise and
the transistor run's residues differ from the model's by a fraction of an LSB.
