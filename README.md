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

## Overload

When a conversion returns code 0 or 255, the quantizer may have been
overloaded, and the residue that it leaves can be many LSB. The converter
therefore feeds no residue back into the next conversion. It resets the
residue capacitor that would carry it, and the buffer drives a zero residue
onto the top plates. The conversion after that resumes the noise shaping from
its own residue. A correct code of 0 or 255 trips the guard as well, so an
input within one LSB (7.0 mV differential) of either end of the range is
converted without noise shaping. Keep the signal more than one LSB inside full
scale where you rely on the shaped noise floor.

## Sleep

Raise `sleep` on lissar_ctrl to stop converting. It is sampled at rise 11,
so the conversion in progress ends with its word and `valid`, and `pd` rises
at the next rising edge. In sleep no control moves, `hold` stays high, every
register but the sleep sampler and the valid register is clock-gated through
the kit's sg13g2_lgcp_1, and `pd` opens each leg of the buffer's bias and the
Vct divider and pulls the bias lines to their off rails. You can leave the
clock running. The first rising edge that finds `sleep` low wakes the
converter: `pd` falls, and frame 0 starts 24 cycles (2 us) later, as an
unshaped conversion, with shaping from frame 1. Reset is the sleep state.

In the clean-clone CI run of commit 4022645 (2026-12-23, `bash .ci/run`) the
analog top drew 0.331 to 0.760 uA in sleep with the clock running and no load
on clk_logic (tt 0.507, ss_hot 0.408, ff_cold 0.760, ss_cold 0.331 uA; limit
2 uA); a load C on clk_logic adds about C x VDD x 12 MHz, 0.43 uA for 30 fF at
1.2 V. The power bench read 2.18 uW of sleep power at tt (0.60 uW analog,
1.58 uW logic; limit 3 uW), with clk_logic unloaded too.

Power at tt, by part, with no load on clk_logic (a load C there adds about
C x VDD^2 x 12 MHz to the analog top, awake and asleep: 0.52 uW for 30 fF at
1.2 V), in that run and in the clean-clone CI run of dcc1665 before the
control registers were gated to their edges and the clock trees built of the
smallest buffer:

| part | dcc1665 | 4022645 |
|---|---|---|
| residue buffer with its bias and divider, from VDD and VREF | 38.19 uW | 38.19 uW |
| rest of the analog top, from VDD | 3.64 uW | 3.64 uW |
| DAC reference charge, from VREF | 4.63 uW | 4.63 uW |
| routed logic with its clock trees, as OpenSTA counts it | 41.74 uW | 36.30 uW |
| total (design point 85 uW, limit 100 uW) | 88.19 uW | 82.75 uW |
| asleep, clock running | 2.18 uW | 2.18 uW |

The logic figure is OpenSTA's on the kit's typical Liberty as it stands, which
counts each flip-flop's unconditioned clock-pin table on top of its
conditioned ones, so it is higher than the cells draw (see
`doc/design_notes.md`).

`make agreement` runs the converter in transistors and the model on one tone
near the band edge (doc/agreement.md). `make signoff` stamps each run with
its commit, and `make datasheet` refuses a run from an uncommitted tree.

## Results

Every figure below is from one `signoff run` of each configuration in CI's
script (`.ci/run`) on a clean clone of commit 4022645, run on 2026-12-23. That
run took 35.8 minutes of wall time and 257 CPU minutes on 8 cores; both
configurations ended SIGNOFF PASS, and `signoff/pending` was empty. It now
lists the drawn capacitor array (the row dac_drawn_inl_lsb of
`signoff/dac.limits.toml` and the cell dac_core), which is not built yet and
has no configuration, so no run judges it; CI's CPU time, over its budget; and
the print of each bench's CPU minutes, not built. `doc/datasheet.md` is
generated from the same run. The sampler is simulated from its extracted layout
in every bench that uses it, the other blocks from their schematics, and the
logic in d_cosim or Icarus. The worst value over the corners tt, ss_hot,
ff_cold and ss_cold is given, with where it occurred.
signoff writes the same table to `build/signoff/NAME/spec/table.md`, and `make
datasheet` turns it into `doc/datasheet.md`.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| drawn sampler alone into the sampling capacitance | at most -70 dBc | -110.1 dBc | ss_cold | extracted | met |
| sampler THD, DAC as load, -1 dBFS | at most -70 dBc | -87.6 dBc | ss_cold | extracted sampler | met |
| sampler THD, four mismatch samples | at most -70 dBc | -93.5 dBc | tt, sample 4 | extracted sampler | met |
| sampler THD, stretch | at most -80 dBc | -94.8 dBc | tt | extracted sampler | met |
| switch stress at 1.32 V | at most 1.42 V | 1.375 V | ss_cold | extracted sampler | met |
| residue buffer gain | at least 0.93 | 0.955 | ss_hot | schematic | met |
| residue buffer settling at 167 ns | at most 2% | 0.96% | ss_hot | schematic | met |
| buffer phase margin | at least 55 deg | 103.0 deg | tt | schematic | met |
| CMFB phase margin | at least 55 deg | 114.7 deg | tt | schematic | met |
| converter DC error, at 27 C and 1.2 V and at every corner | at most 0.75 LSB | 0 LSB | every corner | schematic, extracted sampler | met |
| converter loop gain, each residue capacitor | 0.93 to 0.99 | 0.955 to 0.971 | ss_hot, ff_cold | schematic, extracted sampler | met |
| largest kept residue | at most 1.5 LSB | 0.84 LSB | ff_cold | schematic, extracted sampler | met |
| recovery after an overload | at most 2 LSB | 0.5 LSB | every corner | schematic, extracted sampler | met |
| lowest top plate | at least -0.05 V | -0.042 V | ff_cold | schematic, extracted sampler | met |
| analog top in sleep, VDD and VREF | at most 2 uA | 0.76 uA | ff_cold | schematic, extracted sampler | met |
| converter offset (reported, not bound) | none | 0 LSB | every corner | schematic, extracted sampler | reported |
| model SNDR, -1 dBFS at bin 61 of 4096, four mismatch samples | at least 64 dB | 66.5 dB | ss_hot, sample 4 | model, block parameters from schematics | met |
| model SNDR, stretch | at least 66 dB | 67.7 dB | tt | model | met |
| model against transistors, mean of eight codes | at most 0.4 LSB | 0.125 LSB | tt, ff_cold | model and transistors | met |
| power at tt | at most 100 uW | 82.75 uW | tt | schematic, extracted sampler, OpenSTA on the routed logic | met |
| power design point at tt | at most 85 uW | 82.75 uW | tt | as power | met |
| sleep power at tt, clock running | at most 3 uW | 2.18 uW | tt | as power | met |
| logic bench failures | 0 | 0 | | Icarus, model | met |
| outputs unknown after reset | 0 | 0 | | Icarus | met |
| routing violations of lissar_ctrl | 0 | 0 | | OpenROAD | met |
| setup slack, slow and fast corners | at least 0 ns | 19.21 ns | | OpenSTA in the flow | met |
| hold slack, slow and fast corners | at least 0 ns | 0.094 ns | | OpenSTA in the flow | met |
| sampler DRC and LVS | no error, match | | | extracted | met |
| planted faults (buffer feedback to its own side, buffer feedback capacitors at half size, overload guard on the wrong code, valid held high in sleep, open boot capacitor in the sampler layout) | caught | | | | all five caught |

The sampler bench integrates at reltol = 1e-3, where the numerics' own THD
floor lies between -88 and -97 dBc over the corners, so its THD rows read that
floor more than the sampler. At reltol = 1e-4 the same bench read -101.6 dBc
at tt and -100.7 dBc at ss_cold, in about 1.8 times the CPU time. The
converter runs at xtrtol = 7, which was checked at every corner against runs
without it (see `doc/design_notes.md`).

In that run each converter run took 21.3 to 22.2 minutes of wall time
(time-out 90), the power bench 10.8 (45), the flow 4.1 (20), each model run
at most 3.0 (20) and each sampler run at most 5.3 (60). A run of 3fde80c on
the same machine gave the same table in 32.4 minutes. Each bench's time-out
is at least three times the longest wall time measured for it.

## Tools

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its
Icarus d_cosim shim, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys,
OpenROAD with the stock flow scripts (`$FLOW_HOME`) and OpenSTA, Python 3 with
NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off command
(`signoff help` is its manual). `signoff run` judges every row of the
specification at every corner. Only a run whose last line reads SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## Set-up

Run the whole converter at 27 C and 1.2 V, with the logic in d_cosim:

    make typical

Run the tests:

    make test

`make typical` prints the codes of each DC input, the settled residue and the
buffer's output at sampling for every conversion, and the figures of the
converter bench. `make signoff` runs `signoff run` on every configuration in
`signoff/`. `make layout` draws the sampler and checks it, and `make
crossings` runs the shortest bench of each block at the crossings of the
specification's ranges (results in `doc/crossings.md`). `make flow` runs the
kit's stock OpenROAD flow on the control logic and prints its routing
violations and worst slack at the slow and fast corners.

`make model` runs the model bench at tt. The bench first simulates the blocks
at the corner and mismatch sample: the residue transfer of each residue
capacitor, a staircase of DC inputs through the sampler with every DAC step,
the comparator's trip point and its noise, and the buffer's noise with the
unit capacitor. Each noise term is printed as an estimate. It writes
`model.params` in its run folder, converts a -1 dBFS tone at bin 61 of 4096
through the real-number model in Icarus with lissar_ctrl, and prints
`sndr_db`, the noise terms and the loop gain of each capacitor. When the SNDR
misses its row, the bench prints what each group of terms costs. `make model`
then writes the spectrum to `doc/model_spectrum.png`.

`make datasheet` writes `doc/datasheet.md` from the tables that the last
`signoff run` of each configuration left in `build/signoff/`, with the frame
picture `doc/frame_timing.png` from an Icarus run of lissar_ctrl.

The `logic` bench runs lissar_ctrl around the model in Icarus, holds the codes
of DC inputs and a slow ramp to their expected values together with the frame
rules, the overload guard and the valid handshake, and counts the outputs left
unknown after reset. The `power` bench simulates the analog top over three
conversions at mid-scale and integrates the currents of VDD and VREF, in the
residue buffer and in the rest of the top, and late in reset for the sleep
current. It adds the logic's power from OpenSTA: the bench runs the kit's
stock flow on lissar_ctrl, simulates the routed netlist around the model in
Icarus for the pins' activity, awake and asleep with the clock running, and
`report_power` reads that activity with the routed netlist's extracted
wiring (SPEF), its clock trees and the constraints of `flow/constraint.sdc`.
You can run the logic part alone with
`python3 -m lissar.logic_power --folder build/logic_power --sleep`.

## Sampler layout

The sampler pair and its booster are the one drawn block. `make layout` runs
`layout/sampler.tcl` in Magic with the kit's device generators and writes
`build/layout/sampler.gds`. It then checks the layout with `signoff run
signoff/sampler.toml --only drc,lvs` and writes the extracted netlist,
capacitance only, to `build/extracted/sampler.spice`. The N half is the P half
mirrored about the horizontal axis, each boot capacitor is placed beside its
own half, and the shared track clock runs along the axis. `signoff/sampler.toml`
judges the drawn sampler alone into the array's sampling capacitance, and
`signoff/lissar.toml` simulates the extracted sampler in every bench that uses
it.

![Sampler layout, rendered from the GDS by layout/render.py](doc/sampler_layout.png)

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols (sampler, comparator, ota, ota_bias, cmfb, DAC switch cells) |
| `spice/` | dac, buffer and lissar_analog subcircuits, and the DAC netlist writer |
| `rtl/` | lissar_ctrl, the SAR and interleave control with its overload guard |
| `model/` | real-number model of the analog part and its testbench around lissar_ctrl |
| `flow/` | OpenROAD flow settings, constraints and timing script for lissar_ctrl |
| `benches/` | ngspice decks, the d_cosim wrapper and the Icarus testbenches of the logic |
| `lissar/` | spectrum code, the converter, model, logic, power and flow benches, the model's block simulations and runner, and the datasheet writer |
| `layout/` | Magic Tcl script of the sampler and its picture's renderer |
| `scripts/` | writers of the sampler and stress decks |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, outside CI |
| `tests/` | pytest tests, their inputs and the planted faults |
| `doc/` | datasheet, design review, design notes, crossings, and the spectrum, frame and layout pictures |
