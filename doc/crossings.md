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

The figures below come from one `make crossings` run on commit 6fcfca4
(the top-plate PMOS switch in, the sampler drawn and extracted).

| bench | figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | limit |
|---|---|---|---|---|---|
| stress | vmax_v | 1.359 V | 1.366 V | 1.365 V | at most 1.42 V |
| buffer | gain | 0.949 | 0.959 | 0.960 | at least 0.93 |
| buffer | settle_error_pct | 0.137% | 0.148% | 0.027% | at most 2% |
| buffer_loop | phase_margin_deg | 104.4 | 107.1 | 104.1 | at least 55 |
| buffer_loop | cm_phase_margin_deg | 115.1 | 118.2 | 117.7 | at least 55 |
| buffer_loop | op_cm_error_mv | 0.73 | 0.08 | 2.05 | within 5 mV |
| converter_short | zero input, kept codes | 128 128 127 127 128 128 127 127 | 128 128 127 127 128 128 127 127 | 126 129 126 129 126 129 126 129 | |
| converter_short | +0.75 start, frame 0 code | 0 | 0 | 0 | 0 |
| converter_short | +0.75, guard frame code against kept mean | -0.5 LSB | -0.5 LSB | -1.5 LSB | at most 2 LSB |
| converter_short | largest kept residue | 0.40 LSB | 0.43 LSB | 1.09 LSB | at most 1.5 LSB |
| converter_short | lowest top plate, kept frames | 0.128 V | 0.125 V | 0.108 V | at least -0.05 V |
| converter_short | lowest top plate, overloaded frame | -0.097 V (-0.024 V, see below) | 0.034 V | -0.031 V | at least -0.05 V |

Every block works at every crossing. One figure misses its row:

- At ff_hot_low the top plates dipped to -0.097 V in the overloaded frame, at
  the mid-scale load after a start beyond full scale. Frame 0 tracked at a
  common mode left by power-up. Since the buffer is held in reset and the Vct
  decoupling is 216 fF, one converter_short run at ff_hot_low gave -0.024 V
  for that frame, with the kept frames as in the table. The other columns and
  the other benches were not rerun after that change.

The ff_cold_wcs run of the +0.75 start stopped once in ngspice with "timestep
too small" at 10.17 us and finished on the bench's retry at a 1 ns maximum
step. At ff_cold_wcs the zero input alternates between codes 126 and 129 with
residues near -1.1 LSB, as it does at the signoff corner ff_cold. The mean of
eight codes is right (127.5), but the cause of the three-code swing has not
been found.
