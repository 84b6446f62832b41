# Design notes

Each design failure met while building lissar, with its cause and the fix. A
figure names the bench and corner that produced it.

## LSB steps 3% short

The first DAC netlist sized the bridge capacitor for 15 fF of estimated wiring
on the LSB node (Ca = Cu + Cp_L/15). The weight check on the DAC netlist
(a deck run at tt outside the repository, not kept) measured the four LSB steps at 7.84, 3.83, 1.91 and 0.96
LSB, 14.55 LSB in all against 15. The array behaved as if the LSB node carried
about 90 fF. Ca was resized for that (10.2 um square), and the same check then
gave 8.08, 3.95, 1.97 and 0.99 LSB, 15.00 in all.

## Converter run hung in d_cosim

The first converter run never finished once the logic came out of reset.
Icarus' d_cosim shim passes each port as one 32-bit word and loops forever on
a wider one. The wrapper now has two output vectors, 27 and 9 bits wide.

## Converter run too slow

Two conversions took 7.3 CPU minutes at tt. XSPICE devices reduce trtol to 1,
which made the time step seven times finer than the analog blocks need. The
bench sets xtrtol = 7, which cut the points of one conversion from 4937 to 2721.
The unit switch cell was also reduced from a NAND and a NOR with three
switches (11 transistors) to a tri-state plate driver and the bus switch (5),
with one kit buffer and one inverter for each code bit shared by both sides.

## Converter runs stop with "timestep too small"

Converter runs at tt stopped with "timestep too small" a few ns after a clock
edge: at a DAC move, at a comparator fire or at a track start. Where a run
stopped was repeatable for one deck and moved with anything that changed the
step sequence (the maximum step, the bridge delays, the integration method),
and a 0.5 ns maximum step did not remove it. With ngspice's debug output the
failing Newton iterations showed NaN on vdd, with the r3_cmc resistor model
warning that V(i1,c) exceeded its vmax. The first resistor named was the
cascode-bias drop resistor from VDD, whose body was the substrate, so VDD alone
sat near the model's vmax. Its body is now an n-well at VDD. After that change
the warning moved to other resistors, which only exceed vmax in a runaway
iterate, so the NaN is not fully explained.

Because the stop point moves with the step sequence, the converter bench
repeats a stopped run with another maximum step (2, 1, 5, then 0.7 ns), and says
so in its output. Trapezoidal integration stopped the same way. A hysteresis band
on the logic's input bridge avoided the stop but fed unknown states to the logic,
which double-clocked, so it was not used.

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
  frame 36 (ss_cold), and raising itl4 to 50 did not help. The sampler bench
  uses trapezoidal integration, and it writes no record when the transient ends
  early.
- Sampler bench too slow. A 0.5 ns print step limited the time step, and 4 us
  took 3 CPU minutes. The bench uses a 20 ns step and reads the samples from a
  linearised vector.

The sampler schematic and the stress deck are written by scripts in
`scripts/`, from one table of sizes and from the sampler netlist.

## Top plates dip below ground at the mid-scale load

The converter bench prints the lowest top-plate voltage in each conversion. In
the signoff run it was -0.093 V at tt, -0.019 V at ss_hot and -0.029 V at
ss_cold, against the +0.06 V expected at full scale from the array's
attenuation. The dip lasts
about 1 ns at fall 2, when dac_en applies mid-scale to plates that floated
since the end of tracking: the NMOS half of each plate driver turns on before
the PMOS half, so the plates going to ground lead those going to VREF. The
codes and residues were not affected at these corners. It is not fixed yet, and
the fast-hot crossing, where leakage through a forward-biased junction would
show, has not been run.

## Loop gain above one

The assembled converter measured a loop gain of 1.020 to 1.030 (signoff run,
tt, ss_hot, ss_cold), and the buffer bench 1.018 to 1.032. The held capacitor's
node carries its wiring estimate and switch junctions, while Cf is bare, so the
charge gain exceeds one. A gain above one keeps the noise shaping, but a
residue left by an overloaded quantizer then grows from frame to frame instead
of decaying. An early bench run whose inputs lay beyond full scale, through a
scaling error in the bench since corrected, showed this: its codes stayed at
the rails after the input came back in range. The step runs start at 0.99 of
full scale. Cf is to be trimmed for a gain near
0.96.
