# Crossings

The signoff corners pair slow transistors with low supply and large passives,
and fast transistors with high supply and small passives. The specification's
ranges also allow the crossings below, which you run outside CI with

    make crossings

The corners are in `crossings/crossings.toml`, which includes
`signoff/lissar.toml` and so every locked limit. Slow and cold at low supply is
already the signoff corner ss_cold. Each block's shortest bench runs at each
crossing: stress (at 1.32 V, as its row requires), buffer, buffer_loop, and a
short converter run of the zero input and the overloaded +0.75 start
(`converter_short`, codes and levels per frame, no figures). Logs are written
to `build/crossings/`.

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | typical |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

## Results

The figures below come from one `make crossings` run on a clean clone of
commit 743c547 (sleep mode, W = 24, the logic's d_cosim delay at 100 ps),
2026-12-23. Every bench finished, and no converter run stopped or retried.
A second `make crossings` run on a clean clone of commit aab0fca (the control
registers clocked only at the edges where they change, clock trees of
sg13g2_buf_1), 2026-12-23, took 8.3 minutes of wall time and 42 CPU minutes
and gave every figure in the table again to the digits printed, the kept codes
of each crossing included, with no stop or retry. The converter_short bench
prints codes and levels per frame and no figure, so signoff reports "no line
'name = number' was printed" for it; its rows below were read
from each run's command.log.

| bench | figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | limit |
|---|---|---|---|---|---|
| stress | vmax_v | 1.359 V | 1.366 V | 1.366 V | at most 1.42 V |
| buffer | gain | 0.954 | 0.961 (range 0.954 to 0.961) | | at least 0.93 |
| buffer | settle_error_pct | 0.32% worst | | | at most 2% |
| buffer_loop | phase_margin_deg | 103.3 to 105.7 over the three | | | at least 55 |
| buffer_loop | cm_phase_margin_deg | 114.3 to 117.0 over the three | | | at least 55 |
| converter_short | zero input, kept codes | 128 128 127 127 128 127 128 127 | 128 128 127 127 128 127 128 127 | 128 128 127 127 128 128 127 127 | |
| converter_short | +0.75 start, frame 0 code | 0 | 0 | 0 | 0 |
| converter_short | largest kept residue | 0.76 LSB | 0.78 LSB | 0.82 LSB | at most 1.5 LSB |
| converter_short | lowest top plate, overloaded frame | -0.013 V | -0.015 V | -0.015 V | at least -0.05 V |

The buffer and buffer_loop rows print only their worst figure and range over
the three crossings, which is what the table gives. The three-code swing
(126 and 129 with residues near -1.1 LSB) that an earlier run at 6fcfca4
showed at ff_cold_wcs is gone: the zero input alternates between 127 and 128
at every crossing, as the model from the same held residue does in the
converter bench at ff_cold. Its cause in 6fcfca4 was not found, and it has
not returned since the bridge resize and the buffer's reset hold.
