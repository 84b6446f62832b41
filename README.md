# lissar

lissar is a first-order noise-shaping SAR ADC for the sensor inputs of a
general-purpose microcontroller on IHP SG13G2. An 8-bit quantizer runs at
1 MS/s from a 12 MHz clock, and error feedback through the DAC's own residue
capacitors shapes its quantization noise, so that an oversampling ratio of 8
gives 64 dB SNDR in a 62.5 kHz band. It runs from one 1.08 to 1.32 V supply
over -40 to 105 C, with full scale 1.8 Vpp differential against a 0.9 V
reference (LSB 7.03 mV).

At the end of each conversion the residue on the DAC top plates is the
quantization error. One of two residue capacitors holds it, and during the next
track phase a low-gain residue buffer drives it back onto the top plates while
the bottom plates track the input. The quantizer therefore converts
vin[n] - G r[n-1], which places the noise transfer zero at 1 - G z^-1 without
an integrator.

```
 inp --[1k]--+                                          +------------+
 inn --[1k]--+  sampler: bootstrapped pair + booster    | comparator |-- cmp_p, cmp_n --+
             +-- busp, busn, vgp, vgn --+               +-----^------+                  |
                                        v                     | topp, topn              v
                 +---- dac: 15 MSB units + dummy, bridge, 4 LSBs -----+        lissar_ctrl
                 |     residue capacitors Cr1, Cr2                     |<-- trk, trk_top, cr_on,
                 +------^-------------------------------+--------------+    ph, dac_en, msb, lsb,
                        | top plates (track)            | held Cr           cmp_clk, buf_on, hold
                 +------+-------------------------------v--------------+    data[7:0], valid
                 | residue buffer: folded-cascode OTA, Cf = Cu,         |
                 | bias from VREF, Vct divider, switched-capacitor CMFB |
                 +------------------------------------------------------+
```

## Results

Every figure below is from one `signoff run signoff/lissar.toml` on this
tree, with every block simulated from its schematic (no layout is extracted
yet) and the logic in d_cosim. The worst value over the corners tt, ss_hot,
ff_cold and ss_cold is given, with where it occurred. signoff writes the same
table to `build/signoff/lissar/spec/table.md`.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| sampler THD, DAC as load, -1 dBFS | at most -70 dBc | -102.9 dBc | ss_hot | schematic | met |
| sampler THD, four mismatch samples | at most -70 dBc | -107.0 dBc | tt, sample 2 | schematic | met |
| sampler THD, stretch | at most -80 dBc | -107.1 dBc | tt | schematic | met |
| switch stress at 1.32 V | at most 1.42 V | 1.383 V | ss_hot | schematic | met |
| residue buffer gain | at least 0.93 | 1.018 | ss_hot | schematic | met |
| residue buffer settling at 167 ns | at most 2% | 0.84% | ss_hot | schematic | met |
| buffer phase margin | at least 55 deg | 104.3 deg | tt | schematic | met |
| CMFB phase margin | at least 55 deg | 117.2 deg | tt | schematic | met |
| converter DC error at 27 C, 1.2 V | at most 0.75 LSB | 0.125 LSB | tt | schematic | met |
| converter DC error, every corner | at most 0.75 LSB | 0.25 LSB | ss_hot, ss_cold | schematic | no value at ff_cold (pending) |
| converter loop gain, worse residue capacitor | at least 0.93 | 1.020 | ss_hot | schematic | no value at ff_cold (pending) |
| converter offset (reported, not bound) | none | 0.125 LSB | ss_hot | schematic | stretch, no value at ff_cold |
| model SNDR, model agreement, power, logic bench, reset test, flow | | | | | not built yet (pending) |

At ff_cold the converter's -0.75 run stops in ngspice with "timestep too
small" at every maximum step that the bench tries, so that corner has no
converter figure. `signoff/pending` lists it with every part that is not built
yet, and the run ends SIGNOFF OPEN, not SIGNOFF PASS.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its
Icarus d_cosim shim, xschem, Icarus Verilog, Python 3 with NumPy and pytest,
and `signoff`, the project's sign-off command (`signoff help` is its manual).
`signoff run` judges every row of the specification at every corner. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Set-up

Run the whole converter at 27 C and 1.2 V, with the logic in d_cosim:

    make typical

Run the tests:

    make test

`make typical` prints the mean code of each DC input, the settled residue and
the buffer's output at sampling for every conversion, and the figures of the
converter bench. `make signoff` runs `signoff run` on every configuration in
`signoff/`. `make layout`, `make model` and `make datasheet` are not built yet
and stop with an error that says so.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols (sampler, comparator, ota, ota_bias, cmfb, DAC switch cells) |
| `spice/` | dac, buffer and lissar_analog subcircuits, and the DAC netlist writer |
| `rtl/` | lissar_ctrl, the SAR and interleave control |
| `benches/` | ngspice decks and the d_cosim wrapper |
| `lissar/` | spectrum code and the converter bench |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest tests and their inputs |
| `doc/` | design review and design notes |
