# Design notes

Each design failure met while building lissar, with its cause and the fix. A
figure names the bench and corner that produced it.

## LSB steps 3% short

The first DAC netlist sized the bridge capacitor for 15 fF of estimated wiring
on the LSB node (Ca = Cu + Cp_L/15). The weight check on the DAC netlist
(a deck run at tt outside the repository, not kept) measured the four LSB steps at 7.84, 3.83, 1.91 and 0.96
LSB, 14.55 LSB in all against 15. The array behaved as if the LSB node carried
about 90 fF. Ca was resized for that (10.2 um square), and the same check then
gave 8.08, 3.95, 1.97 and 0.99 LSB, 15.00 in all. This change was later undone,
because the benches in the repository read the steps 3% heavy (see "LSB array
3% heavy").

## Converter run hung in d_cosim

The first converter run never finished once the logic came out of reset.
Icarus' d_cosim shim passes each port as one 32-bit word and loops forever on
a wider one. The wrapper now has two output vectors, 27 and 9 bits wide.

## Converter run too slow

Two conversions took 7.3 CPU minutes at tt. XSPICE devices reduce trtol to 1,
and the bench first set xtrtol = 7, which cut the points of one conversion from
4937 to 2721. That option was later dropped, because it let a comparator
decision go the wrong way (see the next sections). The unit switch cell was
also reduced from a NAND and a NOR with three switches (11 transistors) to a
tri-state plate driver and the bus switch (5), with one code driver for each
code bit shared by both sides.

## Converter runs stop with "timestep too small"

Converter runs stopped with "timestep too small" a few ns after a clock edge.
At ff_cold the -0.75 run stopped at every maximum step the bench tried, and at
tt and ss_cold the bench's retries hid the same stop. The logic simulator is
not needed for it. When the control edges of a stopped ff_cold run were
replayed from a d_source file through the bench's own dac_bridges, with no
d_cosim and no feedback, the run stopped at the same instant (1086.44 ns) at
maximum steps of 0.7, 1, 2 and 5 ns. That stop fell 0.45 ns into the 1 ns
bridge ramp of cmp_clk, where the comparator's clock buffer switches. Giving
cmp_clk alone a 50 ps edge removed it, and giving the code bit that moved at
the same time a 50 ps edge instead only moved the stop to the next comparator
reset. The comparator with its clock and output buffers alone, and a second
copy of it on the real top plates clocked through a 1 ns ramp, did not stop,
so no device returns NaN in that state by itself.

Every stop that was examined follows a Newton failure from which ngspice does
not recover. The debug output reports NaN on vdd in the final cascade of step
cuts and nowhere before it. In the public ngspice source, a step that fails
Newton is retried from the failed iterate, and the OSDI models (PSP 103 and
r3_cmc, so every transistor and rppd here) are evaluated at that iterate.
Once an iterate holds NaN, every smaller step fails too, down to 1.25e-12 of
the maximum step. This is why reltol, gmin, rshunt, minbreak, itl4 = 100 and
ideal resistors in place of the rppd did not help. The installed ngspice 45
was not read against that source. The bench can only keep Newton from
failing, which it does in two ways:

- Fast logic edges. A long step across a kit cell's switching edge failed.
  The logic's output bridges now switch in 50 ps, close to a kit flip-flop
  driving a short wire, instead of 1 ns.
- A charge tolerance below the comparator's inner charges. With 50 ps edges
  an ss_cold run stopped in a decision on 3 mV, after steps of 150 to 200 ps
  while both latch outputs rose together. The inner nodes of the comparator
  and of the kit cells hold a few fC, below ngspice's default chgtol of
  10 fC, so the truncation check did not see them. The bench sets
  chgtol = 1e-15.

One stop remains unexplained. The ff_cold run at 40.3 LSB stopped once in
frame 9, exactly at a d_cosim output time (9919.28 ns), on a quiet circuit,
after steps of 572 and 443 ps. The bench therefore still repeats a stopped run
once with a 1 ns maximum step, prints RETRY with the stop line, and keeps the
stopped run's log beside the new one. A hysteresis band on the logic's input
bridge was tried early on and fed unknown states to the logic, which
double-clocked, so it is not used.

The cascode-bias drop resistor of the buffer first had the substrate as its
body, so VDD alone sat near the r3_cmc model's vmax and the model warned at
every failing iterate. Its body is now an n-well at VDD. The remaining vmax
warnings come from runaway iterates only.

## Step control and the comparator's decisions

With xtrtol = 7 a StrongARM regeneration at ff_cold fell inside one 0.12 ns
step, and one decision went the wrong way with 94 mV at the comparator inputs
(kept codes 33 32 30 48 16 30 33 30). The mean of eight codes held, so the DC
rows could not see it. The bench now keeps ngspice's own truncation tolerance
and prints two figures that see such an error: residue_max_lsb, the largest
settled residue of a kept frame (row converter_residue_max_lsb, at most
1.5 LSB), and decision_against_max_mv, the largest top-plate difference, read
1 ns before a fire, against which the comparator decided. In trial runs at the
four corners no decision went against more than 3.9 mV, which is the size of
the comparator's kickback and offset, and the largest residue was 1.0 LSB.

Dropping xtrtol and setting chgtol raised the CPU time of a 10-frame run at tt
from 4.1 to about 8 CPU minutes (about 7 to 9 at the other corners).

## Vct pulled down by the LSB-node reset

The LSB nodes were first reset to Vct in track. Every frame they fall by about
0.8 V when the LSB plates return to ground, and the reset then draws about 2 pC
from Vct, about 2 uA on average. The Vct divider carries 2 uA through about
112 kOhm, so Vct fell from 0.45 V to 0.21 V within one frame in the buffer
bench at tt. The LSB nodes are now reset to ground, which sets the same charge
on the bridge for both sides, and Vct carries no switched charge.

## Residue buffer

The buffer is a single-stage folded-cascode OTA with a PMOS input pair. Cf = Cu
runs from each output to the opposite input, which gives
V(outp) - V(outn) = +G r. During hold the inputs are held at Vicm = VREF/6, the
outputs at Vct and the CMFB sense node at vbn. Each branch current is switched
at a drain, so every bias line keeps its voltage while the buffer is off. The
bias is not self-biased: an rppd from VREF sets the reference current.

- Fold node in triode. The NMOS cascode bias first came from a long-channel
  diode, whose threshold is lower, so the fold node sat at 0.07 to 0.09 V and
  the sinks lost half the signal current. The cascode bias is now a replica of
  the cascode's own length over 0.2 V across an rppd.
- CMFB on the PMOS sources. Their small transconductance left 30 to 78 mV of
  output common-mode error at the operating point. The CMFB now drives the
  fold sinks, at about 1 mS.
- Finger width changes the current. At the same bias an NMOS gave 1.82 uA/um
  with 1 um fingers and 2.89 uA/um with 7 um fingers. Every mirrored device now
  uses its unit finger (1 um NMOS, 2 um PMOS).
- Mirror drain voltage. The NMOS-to-PMOS mirror ran at a different drain
  voltage from the sinks, so the mirror ratio moved by up to 30% across
  corners. Cascoding it to the fold-node voltage left less than 5 mV of output
  common-mode error at every corner.
- Zero-current state. Cascoding that mirror from vcn, whose current came from
  vbp, made a loop that settled with 1 nA of bias. The vcn branch is now fed
  from VREF.
- Switching the cascode gates disturbed the 1 uA bias lines by about 0.3 V at
  every turn-on, and settling at ss_hot was 1.46%. Switching at the drains
  brought it to 0.82%.
- Operating point at -40 C. With the OTA off, several nodes are held by leakage
  alone and the search failed, and the fallback dropped the held residue's
  initial condition. The buffer benches use a 1 TOhm shunt and a nodeset, and
  place the residue with a charge pulse.
- Input common mode from charge sharing. In track the input common mode sits
  about halfway between the held residue's 0.45 V and Vicm, not at Vicm, which
  is why the input pair is PMOS.

The loop crosses at 11 MHz at ss_hot, short of its 16 MHz design target, while the settling row reads 0.82% against its 2% limit there. The top
plates sit 22 to 34 mV below VREF/2 in track, and the cause has not been found.

## Sampler

Each side has one bootstrapped NMOS switch (8/0.13 um, 4 fingers) from its
input pin to the sampling bus, with its own booster. The boot capacitor
(cap_cmim, 26 x 26 um, about 1 pF, about seven times the 150 fF on vg) is
charged to VDD in hold by a PMOS whose well rides on the boosted node. In track
a 2 um PMOS connects the boosted node to vg, and vg settles about 0.88 VDD above
the input. vg also drives the DAC's 16 bus switches.

- Boot capacitor bottom driven to -0.5 V at track start. vg took its charge
  through the boot capacitor from the floating bottom plate, and the stress
  bench read 1.82 V across the device that starts the gate switch (tt, 1.32 V).
  The bottom plate is now held to ground by a 6 um NMOS for 0.25 ns after track
  starts (trkb_late), and the gate switch was cut from 4 to 2 um.
- Cascode pull-down at 1.62 V. With the vg pull-down returned to ground, the
  bottom device pulled the cascode source to 0 V at hold start while vg was
  still high. The pull-down now returns to the boot capacitor bottom, and a
  0.5 um PMOS parks the cascode source at VDD in track.
- Delay inverter kicked to 2.1 V. A delay inverter with 2 um long devices
  coupled the fast trkb edge onto its own output. The delay now comes from short
  weak devices driving a MOS capacitor.
- vg lagging the bottom plate at hold start put 1.42 V between vg and the bottom
  plate at ss_cold. The pull-up of trkb_late is now a weak 0.3/0.5 um PMOS, so
  the switch turns on over about 1.3 ns.
- Cascode source kicked above VDD (1.42 V at ss_cold). A 2/0.5 um PMOS
  capacitor to VDD now holds that node. An NMOS capacitor to ground was tried
  first and put its own gate at 1.43 V.
- Sampler bench stopped at a dac_en edge. With Gear integration ngspice stopped
  with a time step too small at the dac_en rise of frame 31 (ff_cold) and
  frame 36 (ss_cold), and raising itl4 to 50 did not help. The bench then used
  trapezoidal integration, until the real buffer replaced the ideal source and
  trap stopped at ss_cold (see "Sampler bench with the buffer held"). It writes
  no record when the transient ends early.
- Sampler bench too slow. A 0.5 ns print step limited the time step, and 4 us
  took 3 CPU minutes. The bench uses a 20 ns step and reads the samples from a
  linearised vector.

The sampler schematic is drawn and edited by hand in `xschem/sampler.sch`, with
wires on the signal path and the reason for each size beside its device. The
stress deck is still written from the sampler netlist by `scripts/stress_deck.py`.

## Sampler layout

`layout/sampler.tcl` draws the pair in Magic with the kit's device generators.
The N half is the P half mirrored about the horizontal axis, each boot
capacitor sits beside its own half, and the shared track clock runs along the
axis. The layout is 86.4 x 109.4 um and adds 206 fF of extracted wiring.

- Kit MOS generator on narrow devices. With its own vias, the generator left
  Metal2 and Via1 spacing errors on devices narrower than 1 um. With only the
  lower gate contact, its guard ring came within 0.3 um of the gate (pSD.i,
  pSD.j). Every device is now drawn with both gate contacts and no vias, and
  the script adds each via. The source and drain of narrow devices leave on
  Metal1 across a ring that has no side contacts or side metal. The side metal
  had first shorted those exits to the ring, which joined vdd and vss through
  trk_late.
- trkb lifted above VDD by trk. In the first extracted layout the trk and trkb
  trunks ran side by side, and the 5.5 fF between them lifted trkb 0.09 V
  above VDD on the trk edge. The stress bench read 1.408 V across M2 at tt. A
  supply or a slow net now lies between them (0.76 fF), and the extracted
  stress is 1.365 V at tt.
- sampler_core read after the switches opened. The first sampler_core bench
  read the bottom plates after vg fell and gave -34.9 dBc, because the bus
  switches' turn-off moved the bottom plates by 82 mV at full scale. In the
  array the top plates fix the charge before that, so the bench reads the
  bottom plates 3 ns before the trk source falls.

## Top plates dip below ground at the mid-scale load

The converter bench printed -0.093 V at tt as the lowest top plate, and a
trial at 0.99 of full scale reached -0.166 V at tt and -0.185 V at ff_cold.
The dip came at fall 2, when dac_en applies mid-scale to plates that floated
since the end of tracking. Each plate driver's NMOS half turned on with full
gate drive, while its PMOS half pulls up from VREF through two devices with
0.9 V of drive, so the plates going to ground dragged the top plate, and with
it the plates still rising, below ground. Delaying en alone left -0.095 V at
tt. Now en rises a dlygate4sd3_1 after en_b falls, and the enable NMOS of each
unit is 0.5/0.5 um. Because the new en falls later at fall 11, the code bits
also pass a dlygate4sd3_1, so the drivers are off before the mid-scale reload
arrives. Without that, the top plates fell to -0.3 V before the next sample,
and the first frame after a step was off by 0.1 LSB at tt. Trials then gave at
least +0.072 V at 0.75 of full scale and +0.005 V at 0.99 of full scale at
every corner. Between fall 11 and rise 0, outside the bench's window, the low
plate still reached -0.060 V at ss_cold for code 224 (-0.041 V before the
change), and the cause was not found.

## Loop gain above one

The assembled converter measured a loop gain of 1.020 to 1.030, and the
buffer bench 1.018 to 1.032. The held residue capacitor's node carries its
wiring estimate and the junctions of its two switches, while Cf was bare, so
the charge gain exceeded one. Above one, a residue left by an overloaded
quantizer grows from frame to frame instead of decaying, and a behavioural run
at G = 1.026 kept code 255 for every frame after the input came back in range.
Cf is now a 10.34 um square cap_cmim (about 162 fF against 152 fF for Cu). The
buffer bench then reads 0.960 at tt, 0.953 at ss_hot, 0.967 at ff_cold and
0.962 at ss_cold, with settling at most 0.68% and both phase margins above 104
degrees. The converter prints the gain of each residue capacitor, and the rows
converter_loop_gain and converter_loop_gain_max hold them between 0.93 and
0.99.

## Overload guard

After a code of 0 or 255, lissar_ctrl keeps hold high from fall 2 through the
next rise 0. The residue capacitor that ph brings to the buffer input at fall
11 is then reset by the input hold switches while Cf is reset. At rise 0 hold
falls as buf_on rises, and the buffer drives a zero residue with its normal
settling and offset. Leaving the top plates to the long-channel output hold
switches was rejected, because they would have to settle about 2.9 pF per
side after a 24 LSB kick. In converter trials at tt and ss_cold with two
overloaded frames, a +5.8 LSB residue read 0.00 LSB before rise 0, and the
next frame fed back about 0.96 of its held residue. A correct code at either
rail also trips the guard, so inputs within one LSB of either rail are
converted without shaping.

The converter bench tests the guard. Its +-0.75 runs start beyond the
opposite full scale, with one pin at 0.95 V and the other at 0 V (1.056 of
full scale), and the input steps after frame 0 samples. Frame 0 overloads,
frame 1 is the guard frame and is discarded, and frames 2 to 9 are kept. The
bench prints frame 0's code and overload_recovery_lsb, the larger distance of
frame 1's code from its run's kept mean. Before the guard, frame 1 read 7.4 to
8.6 LSB from the kept mean, because the overloaded frame left a residue of
about 6.4 LSB that the loop fed into frame 1. When frame 0 does not reach the
rail, the bench prints no recovery figure, so that row fails.

## Sampler bench with the buffer held

The sampler and stress benches first held the top plates with an ideal source
through 100 ohm. With the residue buffer held in its place, only its 1/1 um
hold switches reached the top plates, and THD on the extracted sampler was
-77.0 dBc at tt, -57.4 dBc at ss_hot and -67.2 dBc at ss_cold. Those switches
cannot settle the kick of the bottom plates returning from a fixed mid-scale
code to the input within track. Biasing the buffer in track with the same fixed
code gave -53 dBc at tt, because the kick from mid-scale reaches about 114 LSB
instead of the 56 LSB seen after a conversion. The sampler bench now runs the
buffer's own frame (biased from rise 0, held from fall 2 to fall 11, zero
residue) and loads each frame's final code at fall 10, so the top plates are
driven and kicked as in a conversion. The deck is written by
`scripts/sampler_deck.py`. The stress bench keeps the buffer held, which is the
worst case for the bus switches, and starts its floating nodes at Vcm with
`.ic`, so its operating point converges at every corner. In the sampler bench a
set start left 7.4 mV of error in the first sample, which decayed over two
frames and cost 19 dB of THD, so that bench still starts from ngspice's
transient operating point.

- Sampler bench stopped at 36 us. With periodic pulse sources, the ff_cold run
  stopped exactly at 36.000 us (rise 0 of frame 36) with a 2.5e-20 s time step,
  under Gear, under trap, and under Gear with rshunt = 1e12. The writer now
  gives every control as a PWL with its times written out, and the run
  finishes with Gear at all four corners. A 2.5e-20 s step is a few rounding
  steps of the time value at 36 us, which suggests two nearly coincident
  breakpoints, but the cause inside ngspice was not isolated.
- LSB array 3% heavy. The sampler bench fits each frame's DAC step and gives an
  LSB weight of 1.029 to 1.032 at every corner and sample, so LSB code 15 is
  worth 15.46 LSB and every 16-code segment ends with a 0.46 LSB step. This
  matches Ca (sized for 90 fF on the LSB node) against the netlist's 15 fF
  wiring plus the junctions on that node, and it disagrees with the earlier
  weight check, which gave 15.00. The bridge was resized later (see "LSB
  array 3% heavy").
- Plates and bus below ground after fall 11. When dac_en falls, the LSB arrays
  go to ground while the unit plates float, and the floating plates follow the
  LSB node down. In the sampler bench at ff_cold after code 13, topp fell from
  0.41 V to 0.105 V and busp reached -0.27 V. The stress bench starts from code
  0, so its LSB arrays do not move at that edge. A stress case from an
  LSB-heavy code has not been run.

## Top plates not settled at ss_cold after an overloaded start

At ss_cold the first conversion after start-up, with one pin at 0.95 V and the
other at 0 V, gave codes 242 and 12 instead of 255 and 0. The buffer output sat
near 0.53 V in that frame, so the 10/0.13 um NMOS track switch, with its gate at
VDD, had about 0.55 V of gate drive and carried only about 5 uA once the kick
lifted a plate above the buffer output. The P plate was still 107 mV above the
buffer output at the sampling instant. A wider NMOS was rejected, because its
leakage at ff, 1.08 V and 105 C grows with width (about 0.09 LSB in the first
trial at 40 um). Each switch now has a 40/0.3 um PMOS in parallel, which
carries the upward direction. At ss_cold and a 0.53 V buffer output this brings
the small-signal on-resistance from 6.3 to 2.8 kOhm, and the resistance for a
0.1 V upward kick from 21 to 1.5 kOhm. The converter bench then gave 255 and 0
at every corner, with the plates within 0.1 mV of the buffer output in every
frame after the first.

The PMOS gates are driven by a kit inverter powered from VREF. The plates can
dip below ground at the mid-scale load, and a gate at 1.32 V would then put
about 1.5 V across the device. With the gate at 0.9 V, the largest voltage on
the new devices in a 1.32 V ff_cold run was 1.32 V, on the inverter. The lower
off-state gate level makes the PMOS leak more from a high plate, 1.9 nA at
0.84 V at ff, 1.08 V, 105 C. The estimated differential leakage over a
full-scale conversion, from DC leakage at plate voltages from 0.06 to 0.84 V
summed over the eight trials, is 0.039 LSB against 0.023 LSB for the NMOS
alone. It is an estimate and has not been simulated as a conversion.

## Codes swing by three at fast and cold

At ff_cold and at the ff_cold_wcs crossing the zero input alternates between
codes 126 and 129, and the +0.75 input between 222 and 225, with settled
residues near -1.1 LSB in every other frame. The means of eight codes are
right, and no decision went against more than 1.9 mV. At the other corners the
same inputs alternate by one code. The cause has not been found.

## Real-number model: races with the control logic

The first model reset its comparator outputs on the falling edge of cmp_clk,
the same edge on which lissar_ctrl reads the decision, and Icarus resolved the
race against the logic. The outputs now return to zero 0.2 ns after cmp_clk
falls, as a StrongARM's latch would. In the same way, hold falls on the edge
that toggles ph in a normal frame, and the model took that for the overload
guard. The model samples hold 1 ns after a ph toggle, which is where the
break-before-make generator puts it in the circuit. Icarus 13 also refused an
unpacked array parameter for the parameter names, so they are a string array
variable, and `always @*` missed signals read inside a function, so the DAC
level takes msb and lsb as arguments.

## Power bench read no current

The first power run at tt stopped in its measures with "no such vector
i(vsupply)". The converter deck saves only the node voltages it needs, so
ngspice kept no branch currents for `meas ... avg`. The deck now also saves
the currents of the two board sources, VDD and VREF, when a bench asks for
them, and the power bench does. The next run at tt gave 42.1 uW from VDD and
9.1 uW from VREF over three kept conversions (`signoff sim
signoff/lissar.toml power --corner tt`, analog part only).

## Hold violations in the routed logic

An early routed run of lissar_ctrl through the stock flow ended with 56 hold
violations and -0.32 ns of hold slack. Timing repair now runs from the flow's
post-CTS hook instead of the stock step. The hook reads the design's SDC again
with the clock tree built, so the clock is propagated, and repairs setup and
hold with a 0.1 ns hold margin. The routed block then had a worst hold slack
of 0.096 ns (fast corner) and a worst setup slack of 18.9 ns (slow corner),
with no routing violation (`make flow`).
Which paths failed before the change was not recorded.

## Logic power from OpenSTA

The first synthesis for the power bench ran `dfflibmap` and `abc` before the
kit's cells were declared, so Yosys did not know their pin directions and
`check -assert` stopped on outputs without drivers. The Liberty is now read
with `read_liberty -lib` first. With only the netlist's own nets in the VCD,
OpenSTA annotated 40 of 656 pins and gave the rest its default activity. The
testbench now dumps the cell pins too, and the bench stops on any pin left
without simulated activity.

The power bench gave 44.1 uW for the logic at tt, against a 20 uW share of the
budget (`signoff sim signoff/lissar.toml power --corner tt`, total 95.35 uW,
so the row is met). Most of it is clock power in the 42 flip-flops, which
are clocked every cycle, and the kit has no falling-edge flip-flop, so each
of the 25 falling-edge registers gets its own clock inverter (about 4.2 uW).
Each flip-flop's clock pin in the kit's Liberty has state-dependent power
tables and also a default table without a condition, and OpenSTA adds the
default table at full weight on top of the others. On one sg13g2_dfrbpq_1
with D held low, a trial gave 0.643 uW as read and 0.260 uW with the default
table removed from a copy of the Liberty, against 0.258 uW worked out from the
tables. The bench reports OpenSTA's figure on the kit's Liberty as it stands,
which overstates the logic by about 18 uW. The netlist has no clock tree, so
the buffers that the flow adds are not counted. Clock gating with the kit's
sg13g2_lgcp_1 has not been tried.

## Model bench block simulations

The first DAC deck of the model bench ended on a 0.8 V input and stepped the
units one after another without returning them, so the top plates ended about
0.7 V off balance and the last unit read 10.2 LSB instead of 16. The zero
input now comes last, and each code line is toggled alone and back, so the
plates stay within one unit of balance. With 12 ns a step the LSB switches had
not settled at ss_hot and ss_cold, and the steps are now 25 ns long. The
comparator's bisection first lost its vectors, because each `tran` starts a
new plot, and it now keeps its state in `set` variables. The parameter file
was first written with `np.float64(...)` text, which the model could not read,
and nominal runs give an empty SIGNOFF_SEED, for which the bench uses seed 1.
The array deck took 82 CPU seconds. Driving the code lines straight, a
five-level staircase and reltol 1e-3, which moves a weight by under 0.005 LSB,
brought it to about 28 CPU seconds.

## LSB array 3% heavy

The model bench's DAC deck read the four LSB steps at 1.0314 times their
binary weights at every corner, 15.46 LSB in all against 15, and the sampler
bench's fit gave 1.029 to 1.032. Both read each step against the units' own
steps. The earlier weight check that led to the 10.2 um bridge was run outside
the repository and not kept, so why it read 3% short cannot be traced. The
heavy LSBs cost about 3 dB of the model's SNDR at tt and ss_hot, where it
stood 0.4 to 0.6 dB above 64 dB. The bridge is now sized for 20 fF on the LSB
node (15 fF of wiring and the reset switch's drain), 10.045 um square, and the
model bench at tt reads 15.03 LSB in all and 67.8 dB
(`signoff sim signoff/lissar.toml model --corner tt`, against 64.6 dB before).

## Residue deck against the converter

The model bench's first residue deck read its held residue off a floating
capacitor and placed Cr1's residue with a charge pulse. It ran 280 ns
transfers from the operating point, where the top plates sat near 0.57 V at
the ss corners and the residue capacitors' 1/0.13 um switches were nearly
off. One capacitor therefore read 0.03 to 0.05 above the converter's loop
gain (1.013 and 0.984 at ss_cold, 0.944 and 0.997 at ss_hot). The deck now
runs on the converter's frame after one settling frame. It steps the residue
onto the top plates at the last DAC step, reads it before cr_on falls as the
converter does, and takes the gain at the sampling instant. It gives 0.962
and 0.962 at tt, 0.955 and 0.955 at ss_hot, 0.965 and 0.964 at ss_cold, and
0.969 and 0.970 at ff_cold (`signoff sim signoff/lissar.toml model --corner
C --samples 0`), against 0.962, 0.954 and 0.962 for the worse capacitor in the
converter bench at tt, ss_hot and ss_cold. A steady frame keeps the top plates
near 0.45 V, where the switches conduct well. Whether a first frame after
reset meets the nearly-off switch in the converter has not been checked.

## Top plates below ground in the first frame after reset

The crossing ff, 1.08 V, 105 C (`make crossings`) gave -0.097 V on the top
plates in the overloaded frame of the +0.75 run, at the mid-scale load. The
level was flat, reached about 4 ns after dac_en rose, so it was where charge
conservation left the plate and not a race of the plate drivers. Frame 0
tracked at a buffer output of 0.334 V (0.438 V at tt, about 0.42 V in later
frames), for two reasons. The buffer's switched-capacitor CMFB is first set at
fall 2 of frame 0, so frame 0 tracked at whatever common mode power-up left.
Vct and Vicm come from an rppd divider from VREF with 2 pF on each, and Vct was
only about 0.36 V when frame 0 began, 320 ns after the supply ramp.

Holding the buffer in reset alone (lissar_ctrl resets its guard high, so hold
is high in reset and falls at rise 0 of frame 0, as after a rail code) gave
-0.126 V, because the held outputs followed the unsettled Vct. With the Vct
and Vicm capacitors also cut to 12 um squares (216 fF), Vct is within 2% 0.3
us after VREF, and the overloaded frame reached -0.024 V at that crossing
(`signoff sim crossings/crossings.toml converter_short --corner ff_hot_low`).
Both nodes are used only while hold is high, and their dip of about 20 mV when
hold falls has gone by the next hold. Frame 0 now tracks near the common mode
of every later frame, so at tt its overloaded frame reaches -0.019 V against
+0.005 V before (`signoff sim signoff/lissar.toml converter --corner tt`), and
the kept frames' codes and lowest top plate did not change. The buffer's
output common mode sits about 30 mV below Vct in track, which takes margin
from the overloaded frame at every corner, and its cause has not been looked
into.

The model's testbench placed its starting residue on Cr2 one period after
time zero. With hold now high in reset, the model took ph settling under reset
for a guard and cleared Cr2, so the agreement runs lost the transistor run's
held residue. The residue is now placed one period before the release of
reset, and a test holds that it moves the first code.

## Converter runs at ff_cold stopped at a 2 ns step

With the resized bridge and the buffer held in reset, the CI run's converter
bench at ff_cold stopped twice at a 2 ns maximum step, the zero input at
1.88 us and the off-grid input at 5.84 us, each with a 2.5e-21 s time step.
Both finished on the retry at 1 ns, but signoff voids a run whose output
reports a stop, so every converter row had no figure at ff_cold, and each
stopped run cost up to 6.5 CPU minutes before its retry. A 1 ns maximum step
took 9.0 to 10.9 CPU minutes a run against 10.4 to 11.1 at 2 ns, so the runs
now start at 1 ns and retry once at 0.5 ns. At ff_cold the four runs then
finished without a stop, and every converter row was met there
(`signoff sim signoff/lissar.toml converter --corner ff_cold`), with
model_error_lsb 0.125 and the lowest top plate at -0.046 V in the overloaded
frame.

## Residue deck under the planted buffer fault

The CI run's planted fault (the buffer's feedback capacitors at half their
area) left the model bench with no value at ss_cold sample 1, because the
residue deck found the two held residues of Cr2 only 0.095 mV apart and
refused a gain. Each held residue is the one before it times the loop gain
plus the deck's own step, and with the steps 2.5, 0.5, -4 and -2 LSB the
difference for Cr2 vanishes near a gain of 1.69, which the fault gave there.
signoff counts a fault as caught only when its row fails with values, so the
fault was not caught. The steps are now 0, 1.5, 1.5 and 3 LSB, for which the
differences are 1.5 (1 + G) and 1.5 (1 + G + G^2) LSB and never vanish. At
ss_cold the model bench then gave 67.16 to 68.23 dB over the four samples
and 57.98 to 58.51 dB under the fault
(`signoff sim signoff/lissar.toml model --corner ss_cold`).

## CI over its time

One clean-clone CI run of commit 21d005f took 52.6 min of wall time and
331 CPU minutes on 8 cores (`bash .ci/run`, 2026-12-23), against the 45 min
that one run may take. signoff's spec check took 2300 s and its planted
faults 806 s. The sixteen converter runs took 10.8 to 12.1 CPU minutes each
and the converter bench 28 min of wall time, with every bench sharing the
cores. The eight sampler runs took about 9 min, and the sixteen model runs of
the planted buffer fault went two at a time at about 90 s each, because the
model bench ran its block decks one after another. On a machine three times
slower, the converter bench (70 min time-out) and the sampler bench (20 min)
would have timed out, as the sampler bench did on the machine of one review.

- Converter decks at xtrtol = 7. The decks already set chgtol = 1e-15, which
  keeps the comparator's inner charges inside the truncation check, so the
  XSPICE bridges no longer need trtol cut to 1. In
  `signoff sim signoff/lissar.toml converter --corner tt,ss_hot,ff_cold,ss_cold`
  the runs took 8.0 to 8.9 CPU minutes each against 10.8 to 12.1 in the CI
  run above, under the same load. At tt, ff_cold and ss_cold every code was
  the same and every residue within 0.004 LSB. At ss_hot the -0.75 run took
  its last LSB decision of frame 4 the other way (codes 31 32 31 31 32 in
  frames 1 to 5 became 31 32 31 32 31), where the top plates were 0.011 LSB
  (0.08 mV) from the threshold, below the comparator's own offset of 0.43 mV
  at tt. The mean of eight codes stayed 31.5. The rows moved by less than
  their resolution except the lowest top plate at ff_cold, which read
  -0.0485 V against -0.0464 V, because a coarser step reads the short dip of
  the overloaded frame lower. That is still inside the -0.05 V row.
- Sampler deck at reltol = 1e-3. One run took about 390 CPU seconds against
  about 700 at 1e-4 (four runs side by side on 8 cores). Its samples and
  residues were within 0.005 LSB of those at 1e-4 at tt and within 0.012 LSB
  at ss_cold. The numerical floor of the THD rises, so
  the figures are worse than the circuit: -96.7, -90.5, -97.2 and -87.8 dBc
  at tt, ss_hot, ff_cold and ss_cold against -101.6 and -100.7 dBc at tt and
  ss_cold at 1e-4 (`signoff sim signoff/lissar.toml sampler --corner C
  --samples 0`). Each is far inside the -70 dBc row, and tt inside the
  -80 dBc stretch row. A trial at reltol = 3e-4, run beside the sixteen
  converter runs, passed the sampler bench's 20 min time-out at tt and ss_hot
  and gave no figure.
- The model bench runs its five block decks side by side, and the margin
  report, which runs only when the SNDR misses its row, runs its variants four
  at a time. One model run at tt took 55 s of wall time alone, with the same
  figures as before (67.90 dB).
- Each bench's time-out in signoff/lissar.toml is at least three times the
  longest wall time that a whole CI run measured for it. The benches were
  also listed longest first, but signoff still ran the plain decks (sampler,
  stress, buffer, buffer_loop) before the command benches, so the converter
  runs start about 6 min into the spec check.

## Sampler bench started from the transient operating point

The sampler bench's operating point failed gmin and source stepping at tt,
ff_cold and ss_cold and every mismatch sample, and ngspice fell back to a
transient operating point, because nothing holds the top plates, the bus, the
LSB nodes or the residue capacitors while hold is high. A set start with
`.ic` had left 7.4 mV in the first sample and cost 19 dB of THD. The deck now
starts those nodes at Vcm with `.ic`, as the stress bench does, and runs
three frames ahead of its 64-sample record, with the tone's phase moved so the
record is unchanged. The operating point then converges at all four corners,
and at reltol = 1e-4 the THD read -101.6 and -100.7 dBc at tt and ss_cold
against -101.5 and -100.2 dBc from the transient start. The three frames
cost about 5% more time.

## Logic power on the routed netlist

Counted on the synthesised netlist, which has no clock tree, the logic read
44.26 uW at tt. On the netlist that the stock flow routes, with its SPEF from
OpenRCX and activity from an Icarus run of that netlist, the same RTL read
56.66 uW (`signoff sim signoff/lissar.toml power --corner tt`): the clock
group rose from 4.3 to 13.7 uW and the gates from 2.9 to 10.6 uW, with 70
hold-fix delay cells among them. The power row then read 108 uW against its
100 uW limit, so the clock tree had taken it over, as feared.

The fixes, each read with `python3 -m lissar.logic_power --sleep` on the routed
netlist at tt (awake, asleep with the clock running):

| change | awake | asleep |
|---|---|---|
| routed, no clock gates | 56.66 uW | 40.54 uW |
| three kit clock gates (run, word, falling-edge code), one shared inverted clock | 53.79 uW | 9.46 uW |
| clock trees built on the gated clocks only, no delay buffers against the running clock | 44.33 uW | 1.58 uW |
| MSB unit registers behind a fourth gate, clocked at fall 2 to fall 6 only | 41.74 uW | 1.58 uW |
| clock trees of sg13g2_buf_1 in place of the flow's sg13g2_buf_4 | 39.19 uW | 1.58 uW |
| rising-edge control registers behind a fifth gate, clocked at rise 2, 3, 11 and 0 only | 37.44 uW | 1.58 uW |
| falling-edge control registers behind a sixth gate, clocked at fall 2, 10 and 11 only | 36.30 uW | 1.58 uW |

With the gates in, the tree synthesis balanced the running clock against the
gated trees with seven delay buffers and built an H-tree of three buffers on
the running clock, which drives only four pins. Those ten buffers toggled in
sleep and gave 7.9 of the 9.5 uW. `-delay_buffer_derate 0` alone left all
seven. Naming only the gated clocks in `-clk_nets`, with
`-no_insertion_delay` and `-dont_use_dummy_load`, leaves the running clock
unbuffered. The flow then met setup (19.5 ns) and hold (0.091 ns) slack with
no routing violation (`signoff sim signoff/lissar.toml flow`).

The first test benches of the gated logic set rst_n low in its declaration,
which makes no edge. Before the gates, a clock edge during reset ran the
reset branch; with the gated clocks stopped in reset, the falling-edge
registers stayed unknown. The benches now drive rst_n low just after time 0.

The clock-tree search stopped at the inverter in front of the falling-edge
gate and left its output with a fanout of 25 against the Liberty's 8. The
flow configuration names the gated clock nets, so each gets its own tree.

## Wake count and the halved bias

With pd in, the bias lines and Vct settled within 1% in 660 ns at worst
(vcp at ss_cold) after pd fell, inside the 1 us of a 12-cycle wake. Halving
the bias reference and every leg from VREF, with the mirrored devices at
half their finger width so the OTA's branch currents stay, and cutting the
OTA's branches by a tenth, took the buffer from 39.4 to 32.9 uW at tt by its
operating points, and left buffer_settling at 0.96% at ss_hot. The lines then
took up to 1.24 us (Vct at ss_hot), so the wake is now 24 cycles (2 us).
These figures come from trial decks of lissar_analog with pd switched, at the
four corners, which are not kept.

- A 2 um PMOS at the top of the Vct divider moved Vct 1.7 mV low, because Vct
  moves by half the switch's drop. At 4 um it moved 0.9 mV, and 0.5 mV once
  the divider current was halved.
- A quarter-micron mirror with a doubled resistor for the vcp leg gave vcp 28
  to 61 mV low, so that leg stays at the reference current, and the always-on
  current from VDD fell by 31%, not by half.
- With the OTA's devices in their drawn order, the buffer_loop bench's
  operating point failed at ss_cold. A `.nodeset` on the bias lines and the
  outputs fixed it, with the same figures at the other corners.

## Datasheet from a tree that no commit held

The datasheet of the model and logic stop named runs of a tree with
uncommitted changes, so its figures could not be reproduced from any commit.
`make signoff` now stamps each run with its commit, its changed files and the
hashes of the results it wrote, and `make datasheet` refuses a run whose tree
had changes, or whose results differ from the stamp, unless `--allow-dirty`
is given, which marks the datasheet as not for release. The source column
said "schematic" for the sampler rows, which simulate the extracted sampler.
It now names the extracted blocks of each row's bench.

## Power design point

The clean-clone CI run of dcc1665 read 88.19 uW at tt against the 85 uW
design point: 38.19 uW for the residue buffer with its bias and divider,
3.64 uW for the rest of the analog top from VDD, 4.63 uW of DAC reference
charge and 41.74 uW of routed logic as OpenSTA counts it. The power row
(100 uW) is met. The buffer draws 5 uW more in the converter than its two
operating points predict (32.9 uW), from its bias-up transient and the
CMFB's switched capacitors. Three further attempts missed:

- The OTA's tail, sources and sinks a further tenth lower (81, 16 and 58
  units) took buffer_settling to 1.96% at ss_hot against the 2% row
  (`signoff sim signoff/lissar.toml buffer`, four corners). It was not kept.
- The MSB unit gate fed from the inverted clock beside the code gate,
  instead of behind it, to shorten the hold-fix chains, gave 42.13 uW of
  logic against 41.74 uW (`python3 -m lissar.logic_power --sleep`).
- A hold margin of 0.03 ns in place of 0.1 ns in the flow gave 41.30 uW of
  logic, 0.44 uW less, for less hold margin. It was not kept.

The flow inserts 81 hold buffers (worst hold slack -0.42 ns before repair,
at the MSB unit registers and the data outputs) that draw about 4 uW.

OpenSTA's power of each routed instance (`report_power` per instance on the
netlist and activity of `python3 -m lissar.logic_power --sleep`) then showed
where the 41.74 uW went: 23.2 uW in the 47 flip-flops, 6.7 uW in the 14
sg13g2_buf_4 of the clock trees, 4.0 uW in the hold buffers, 4.2 uW in the
gates and 1.5 uW in the four clock gates. Eleven control registers (idle,
stopping, track, buf_request, cr_on, guard on the rising edge, and hold,
dac_en, ph and the comparator window on the falling edge) were clocked at
every edge of a frame but change at only three or four, and drew 0.6 to
0.8 uW each. Three changes, each read the same way (the table in "Logic power
on the routed netlist"), took the logic to 36.30 uW:

- clock trees of sg13g2_buf_1, which at 12 MHz and eight pins a buffer keep
  every clock edge under 0.1 ns (39.19 uW);
- the rising-edge control registers on a fifth gate behind the run gate,
  enabled at the edges where one of them may change (37.44 uW);
- the falling-edge control registers on a sixth gate beside the code gate,
  enabled at fall 2, 10 and 11 (36.30 uW).

The cycle counter stays on the run clock, and the gates' enables come from
it, as the word gate's does. The logic bench, the flow (setup slack 19.21 ns,
hold slack 0.094 ns, no routing violation) and the power bench at tt
(`signoff sim signoff/lissar.toml power --corner tt`: 82.75 uW, of which
38.19 uW buffer, 3.64 uW rest of the analog top, 4.63 uW reference and
36.30 uW logic; sleep 2.18 uW) were run on the change before it was kept.
The clean-clone CI run of 3fde80c read the same figures, with every row met
at every corner, so the row left signoff/pending.

## Converter runs stopped at the comparator reset

With the sleep mode in, the CI run of dcc1665 had five of its sixteen
converter runs stop with "timestep too small" (step 1.25e-21 s), all about
2.6 ns after a clock fall, as the comparator's outputs fell at its reset.
Each finished on the bench's retry at 0.5 ns, but a stop is a failed run,
so the tt and ff_cold rows gave no value. Replacing the kit's clock-gate
model with a behavioural one in Icarus, and an XSPICE latch that kept the
comparator's reset from reaching the logic, stopped at the same instants.
With d_cosim's output delay at 0.1 ns instead of its 1 ns default, all
sixteen runs finished at a 1 ns step (`signoff sim signoff/lissar.toml
converter`, four corners), with every converter row met. The logic then
answers about as fast as a kit flip-flop. At 0.3 ns the ff_cold -0.75 run
stopped earlier, at 3.13 us. The cause inside d_cosim is not known.

## Buffer output common mode below Vct

In the converter runs the buffer's outputs sit 20 to 30 mV below Vct while
they drive the top plates. A transient of the buffer bench's deck at tt
(run by hand from the deck that `signoff sim signoff/lissar.toml buffer
--corner tt` writes, with the output common mode, Vct and the CMFB sense
node saved) showed the output common mode 22.7 mV below Vct at the sampling
instant and 28.8 mV below it at 400 ns, while the sense node came back to
within 0.7 mV of vbn. The CMFB refreshes the sense node to vbn in hold with
the outputs at Vct, and the loop settles with the sense node at vbn again,
so the offset is a charge left on the floating sense node, about 12 fC over
its two 198 fF capacitors. With both capacitors at twice the area the offset
fell to 14.1 mV at 400 ns, which confirms a fixed charge. The likely source
is the sinks' gate charge, which belongs to the sense node and changes as
their branch switches close at bias-up; it was not isolated further. The
larger capacitors load the outputs, and buffer_settling at ss_hot rose from
0.96% to 1.57% against its 2% row, so they were not kept. The offset costs
margin on converter_top_min_v, which the converter bench holds at every
corner.

## Locked limits without a copy in the project

A clean-clone CI run of 6125ef1 failed signoff's lock check: the locked
limits had gained signoff/dac.limits.toml, for the drawn capacitor array,
and the project held no copy. The file is now copied unchanged, and since
the array and its configuration are not built, its row and the cell
dac_core stand in signoff/pending. `signoff lock` passed after the copy, and
both configurations ended SIGNOFF PASS in the clean-clone CI run of 0265669.
