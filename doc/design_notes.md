# Design notes

Each design failure met while building lissar, with its cause and the fix. A
figure names the bench and corner that produced it.

## LSB steps 3% short

The first DAC netlist sized the bridge capacitor for 15 fF of estimated wiring
on the LSB node (Ca = Cu + Cp_L/15). The weight check on the DAC netlist
(scratch bench, tt) measured the four LSB steps at 7.84, 3.83, 1.91 and 0.96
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
