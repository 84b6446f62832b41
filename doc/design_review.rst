Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. Each finding below is a failing case worked through
the plan, the fix that the design carries, and the test or run that covers it.
Findings R14 to R17 come from a second reading of the plan and the
requirements, also without simulation. A row whose cover is not built yet says
so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first comparator decision fell on the sampling edge, before the
       bootstrapped switches opened and before mid-scale was applied, so the
       comparator saw only the fed-back residue. Half the codes of a ramp were
       wrong by up to 114 LSB.
     - fatal
     - The frame is written edge by edge: sampling at rise 2, mid-scale at
       fall 2, decisions at rise 3 to 10, DAC moves at fall 3 to 10, cr_on
       falls at rise 11, hold and ph at fall 11.
     - ``tests/test_ctrl.py`` (no DAC control moves while trk is high, at
       least 35 ns from the mid-scale load to the first fire), ``logic_bench``
       (the same frame rules around the model), converter bench
   * - R2
     - Both LSB arrays started at ground and trials only raised them, so each
       LSB step was half its weight and 8.5 LSB of every 16-LSB segment could
       not be reached. Inputs on the 16-code grid could not show it.
     - fatal
     - N-side LSBs go to VREF at the mid-scale load, and each trial raises the
       P capacitor and lowers the N one. Both arrays sit at ground in track.
     - converter bench input at 40.3 LSB, off the 16-code grid (printed as
       ``off_grid_error_lsb``); the model bench's DAC deck, which reads every
       unit and LSB step
   * - R3
     - With Vct at 0.30 V the low top plate fell to -0.08 V at full scale, and
       off switches to nodes held at Vct leaked 0.1 to 1.5 LSB at 105 C into
       the peaks of a sine.
     - serious
     - Vct = VREF/2 = 0.45 V keeps the top plates above about +0.06 V. The top
       plate switches are minimum-length NMOS, which leak less than the long
       ones at ff and 105 C.
     - ``converter_top_min_v``; the fast-hot crossing in ``make crossings``
       (``doc/crossings.md``)
   * - R4
     - The residue capacitor swap, the hold release and bias-on shared one edge,
       and a 0.1 to 0.3 ns overlap lost 6 to 36% of the residue.
     - serious
     - cr_on is its own control and falls at rise 11. hold falls at fall 11,
       and ph moves on the same edge through a break-before-make pair of NOR
       gates in the DAC. cr_on is low whenever ph moves, so a held capacitor
       never touches the top plates.
     - converter row ``converter_loop_gain`` (worse of the two capacitors);
       ``buffer_gain``
   * - R5
     - The buffer budget did not close: about 3 pF of real load, a 55 degree
       margin and the kick of the bottom plates returning to the input were
       left out.
     - serious
     - Loop unity-gain frequency of at least 16 MHz at ss_hot into the real
       load, bias lines kept alive with only branch currents switched, a short
       input pair, and the kick in the buffer bench.
     - ``buffer_settling``, ``buffer_phase_margin``
   * - R6
     - The noise budget missed 64 dB once top-plate noise is divided by the
       attenuation 0.87 and comparator noise is added.
     - serious
     - Cu = 150 fF, comparator noise at most 0.5 mV rms, buffer noise at most
       70 uV, sampler designed for -80 dBc at typical.
     - ``model_sndr`` at every corner and mismatch sample, with the noise
       terms printed by the model bench
   * - R7
     - Parasitic capacitance on the LSB node shortens the LSB range and leaves
       a sawtooth error every 16 LSB.
     - serious
     - The LSB node is on the MIM top plates, the bridge capacitor's bottom
       plate is on the top plate, and Ca is sized from LSB steps measured on
       the DAC netlist.
     - the model bench's DAC deck and ``model_sndr`` (see R27); converter
       input off the grid
   * - R8
     - The CPU time of a whole sign-off run was over the aim and the converter
       run was not measured.
     - serious
     - The converter run was timed at typical first, and its four inputs run
       side by side.
     - CPU time printed by the converter and model benches; the wall time of
       a whole CI run
   * - R9
     - In the AC loop bench the switched-capacitor CMFB is open at the
       operating point, so a small current mismatch puts the outputs on a rail.
     - serious
     - The loop bench sets its operating point through DC-only paths and
       prints the output common-mode error before the margins.
     - ``buffer_phase_margin``, ``cmfb_phase_margin``, ``op_cm_error_mv``
   * - R10
     - The sign and gain of the loop in the whole converter were held by no
       row, so a wrong cross-wiring would pass.
     - minor
     - The converter prints ``loop_gain``, and the project row
       ``converter_loop_gain`` holds it (see R16).
     - ``converter_loop_gain``
   * - R11
     - Start-up memory decays as G to the power n, so the mean of eight codes
       depends on the start state by up to 0.125 LSB.
     - minor
     - The model is to start from the transistor run's state after two frames.
       The converter prints the buffer output common mode per frame.
     - converter printout; ``model_agreement``, for which the converter bench
       runs the model from each run's held residue after the two discarded
       frames
   * - R12
     - At track start a plate at the opposite extreme to the input meets the
       boosted gate, which can push a bus switch towards 1.42 V.
     - minor
     - The stress bench starts each plate at the opposite extreme.
     - ``switch_stress``
   * - R13
     - The last DAC move is fed back unshaped, so it must settle to 0.02 LSB.
     - minor
     - Every DAC switch settles its capacitor in under 5 ns of the 41 ns
       half cycle.
     - converter residue printout
   * - R14
     - The previous code returned to the plates when trk fell, before mid-scale
       was applied at fall 2. After a full-scale step the P top plate reached
       about -0.33 V for 37 ns, where grounded-gate NMOS switches conduct and
       remove sampled charge.
     - serious
     - The DAC switches are enabled by dac_en, which rises at fall 2 and falls
       at fall 11, so the bottom plates float from the end of tracking until
       mid-scale is applied. The code registers are already at mid-scale by
       then.
     - the +-0.75 converter runs start at the opposite full scale and step
       between frames 1 and 2; ``tests/test_ctrl.py``
   * - R15
     - The planned buffer transconductance of 230 uS gives a loop bandwidth of
       5.5 MHz into 3 pF, not 16 MHz, and an undefined kick in the settling
       bench lets it pass.
     - serious
     - The buffer is designed for about 670 uS, and the settling bench applies
       a 0.31 V differential kick, the largest in-band sample-to-sample change,
       in both directions.
     - ``buffer_settling``
   * - R16
     - A weak loop (G = 0.6 from a slight overlap at one corner) passes every DC
       row, because the DC inputs are 96 LSB apart, and the model takes its
       gain from the buffer bench alone. The in-band noise then misses 64 dB.
     - serious
     - A project row holds the assembled converter's loop gain at 0.93 or more
       at every corner, for the worse of the two residue capacitors.
     - ``converter_loop_gain``
   * - R17
     - The buffer relied on an exact external bias current that nothing in the
       converter supplies.
     - serious
     - The bias is made inside the buffer from VREF through a kit rppd
       resistor into a diode-connected device, and the ibias port is gone.
     - every buffer and converter row runs with this bias

Findings R18 to R27 come from a review of the first converter that worked at
typical, made by reading its netlists, benches and waveforms and by a
clean-clone CI run, and from the work that followed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The loop gain measured 1.020 to 1.030. A behavioural loop at G = 1.026,
       held at 1.02 of full scale for 200 frames and then at 0.3 of full
       scale, kept code 255 for the 12 frames that followed, while G = 0.96
       recovered in one frame.
     - serious
     - Cf is sized for a gain near 0.96 at every corner. After a code of 0 or
       255, lissar_ctrl keeps hold high across the next ph toggle, so the
       incoming residue capacitor is reset and the buffer drives a zero
       residue. Inputs within one LSB of either rail are converted without
       shaping.
     - ``converter_loop_gain``, ``converter_loop_gain_max``,
       ``converter_overload_recovery_lsb`` (the +-0.75 runs start at 1.056 of
       the opposite full scale); guard checks in ``tests/tb_lissar_ctrl.sv``
       and ``logic_bench``; the datasheet states the shaped range, one LSB
       inside each rail
   * - R19
     - Every converter run at ff_cold stopped with "timestep too small", and
       the bench's retries hid the same stop at tt and ss_cold.
     - serious
     - A long step across a kit cell's edge or a regeneration failed Newton,
       and ngspice's OSDI devices do not recover from the failed iterate. The
       logic's output bridges switch in 50 ps and the bench sets
       chgtol = 1e-15. Runs start at a 1 ns maximum step, because at 2 ns
       the ff_cold zero and off-grid runs still stopped once, and one retry
       at 0.5 ns stays, printed as RETRY.
     - the converter rows at every corner
   * - R20
     - Under xtrtol = 7 a regeneration at ff_cold fell inside one 0.12 ns
       step, and a decision kept a trial unit with the DAC 13.4 LSB above the
       input. The mean of eight codes held.
     - serious
     - The bench keeps ngspice's own truncation tolerance and prints the
       largest kept residue and the largest input decided against.
     - ``converter_residue_max_lsb``
   * - R21
     - At the mid-scale load the NMOS half of each plate driver turned on
       first, and the top plates dipped to -0.093 V at tt (-0.19 V with the
       overloaded start).
     - minor
     - en rises a delay cell after en_b falls, the enable NMOS is 0.5/0.5 um,
       and the code bits are delayed to match.
     - ``converter_top_min_v`` (at least -0.05 V, overloaded frames included)
   * - R22
     - The sampler and stress benches held the top plates with an ideal source
       through 100 ohm. Held by the real buffer's long-channel hold switches
       instead, the sampler bench read -57 dBc at ss_hot, because those
       switches cannot settle the kick of a fixed code against a full-scale
       input.
     - serious
     - The sampler bench runs the buffer's own frame (biased in track, held
       from fall 2) and gives the DAC each frame's final code before fall 11,
       so the top plates are driven and kicked as in a conversion. The stress
       bench holds the buffer, which is its worst case for the bus switches.
     - ``sampler_thd``, ``sampler_thd_mismatch``, ``switch_stress``
   * - R23
     - The sampler schematic was written by a script as a grid of labelled
       devices with no wires.
     - minor
     - The schematic is drawn and edited as the source, and the layout is
       matched against it.
     - LVS in ``signoff/sampler.toml``
   * - R24
     - The converter bench stopped each ngspice run after 15 minutes of wall
       time, which a loaded CI machine can reach.
     - minor
     - The bench is bounded by its count of retries, and signoff's minutes
       bound the whole bench.
     - CI wall time
   * - R25
     - The DAC's floating plates and bus made the operating point fall back to
       a transient one in the block benches.
     - minor
     - The stress and sampler benches start the floating nodes at Vcm with
       ``.ic``. The sampler bench runs three frames ahead of its record, in
       which the error of the set start decays.
     - ``switch_stress``, ``sampler_thd``
   * - R26
     - At ss_cold the overloaded start gave codes 242 and 12, because the
       top-plate track switch (NMOS, gate at VDD) has about 0.55 V of gate
       drive when a kick lifts the plate above the buffer output.
     - serious
     - A 40/0.3 um PMOS beside each top-plate track switch, its gate driven
       from an inverter on VREF, carries the plate down to the buffer output.
     - ``converter_overload_recovery_lsb``, which is given only when frame 0
       reaches the rail
   * - R27
     - The bridge capacitor was sized from a weight check that was run outside
       the repository. The model bench's DAC deck and the sampler bench's fit
       both read every LSB step 3% heavy, which left a 0.46 LSB step at the
       end of every 16-code segment and cost about 3 dB of the model's SNDR.
     - serious
     - The bridge is sized for the LSB node's own 20 fF, and the model bench
       prints the total of the LSB weights.
     - ``model_sndr``; ``lsb_weight_total_lsb`` printed by the model bench

Findings S1 to S4 and M1 to M9 come from a third review: the sleep mode and
the power budget were added to the plan and read by a reviewer who had only
the requirements and the plan (S), and the landed model, logic, power and
datasheet were read and run from a clean clone (M).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - valid was cleared only by the edge that starts the next frame. With
       sleep taken at rise 11 and the registers gated at fall 11, valid stayed
       high through the whole sleep and the wake count, and a receiver taking
       a word on every rising edge with valid high took the same word again
       and again.
     - serious
     - The valid register and the sleep sampler stay on the running clock,
       and valid falls at the first rising edge after it rose, in sleep too.
     - ``logic_bench`` (valid one cycle per word across sleep entry, sleep
       pulses and wake); planted fault ``valid_held_in_sleep``
   * - S2
     - The power budget did not close by its own measures: the cuts it
       listed gave 85 to 87 uW, not 67 uW.
     - serious
     - Design point 85 uW at typical. The logic is budgeted as OpenSTA counts
       it, the output word and code registers are clock-gated to their loads,
       the MSB units to fall 2 to fall 6, the control registers to the edges
       at which they change, one inverted clock serves every falling-edge
       register, the clock trees use the smallest buffer, and the buffer's
       bias is halved.
     - ``power_design_point`` (project row, at most 85 uW at tt)
   * - S3
     - Starting every converter run with 2 us asleep adds 3 us of simulated
       time to each of the 16 CI runs and the power run.
     - minor
     - Reset is the sleep state, so the sleep current is averaged over two
       clock periods late in reset, and each run adds only the wake count.
       Sleep pulses, sleep in every cycle of a frame and release of reset in
       sleep are the logic bench's.
     - ``converter_sleep_current_ua`` at every corner; ``logic_bench``
   * - S4
     - With pd the logic has 37 output bits, and the d_cosim shim for Icarus
       moves each port as one 32-bit word and hangs on a wider one.
     - minor
     - Two output vectors of 28 and 9 bits, pd first in the first.
     - every converter run; ``tests/test_ctrl.py`` (port widths)
   * - M1
     - The datasheet named runs of a tree with uncommitted changes, so its
       figures could not be reproduced from any commit.
     - serious
     - ``make signoff`` stamps each run with its commit, changed files and
       result hashes. ``make datasheet`` refuses a run from a changed tree,
       or one whose results differ from the stamp, unless told to mark the
       datasheet not for release, and names each run's commit and time.
     - ``tests/test_datasheet.py`` (dirty tree refused and marked; missing,
       unfinished, overwritten and garbled stamps refused)
   * - M2
     - The source column read "schematic" for the sampler, mismatch, stretch
       and stress rows, which simulate the extracted sampler.
     - minor
     - The generator names the extracted blocks of each row's bench, from the
       configuration's drawn cells and the cells that the bench's deck or
       command simulates.
     - ``tests/test_datasheet.py`` (a deck bench with the sampler)
   * - M3
     - doc/crossings.md recorded a commit from before the bridge resize and
       the buffer's reset hold, with a three-code swing at ff_cold_wcs whose
       cause was not found.
     - serious until explained
     - The crossings are rerun on the design as it stands, and every figure
       is recorded.
     - doc/crossings.md
   * - M4
     - No transistor run converted a moving input, and the model agreed with
       the transistors only on means of eight codes of DC inputs.
     - serious
     - ``make agreement``, outside CI: the converter in transistors and the
       model from the same held residue on a -1 dBFS tone at 61.86 kHz for 24
       kept conversions, codes side by side and the count that differ by
       more than one.
     - doc/agreement.md
   * - M5
     - The buffer's output common mode sat about 30 mV below Vct in track, and
       converter_top_min_v was met by a few mV at ff_cold.
     - minor
     - Cause found and kept: a fixed charge of about 12 fC lands on the
       CMFB's floating sense node between its refresh in hold and the
       settled bias-up, and the loop returns that node to vbn, so the
       outputs settle that charge over the sense capacitors below Vct.
       Sense capacitors of twice the area halved the offset but took
       buffer_settling at ss_hot from 0.96% to 1.57%, so they were not kept
       (doc/design_notes.md).
     - ``converter_top_min_v``
   * - M6
     - The converter bench imported the model's block simulations and the
       model's parameter module imported the converter's ngspice runner.
     - minor
     - The runner and its failure check are in lissar/ngspice.py, which both
       import.
     - reading
   * - M7
     - One clean-clone CI run took 52.6 min and 331 CPU minutes on 8 cores,
       over the 45 minutes that a run may take. On a machine three times
       slower the converter bench (28 min wall here, 70 min time-out) and the
       sampler bench (9 min wall, 20 min time-out) would time out.
     - serious
     - Converter decks at xtrtol = 7 with chgtol = 1e-15, run at every corner
       against runs without it. Sampler deck at reltol = 1e-3, with its THD
       floor stated. Block decks of the model side by side. Each time-out
       three times the longest wall time of its bench in a whole CI run.
     - CI wall and CPU time; ``converter_residue_max_lsb`` and
       ``decision_against_max_mv`` for a wrong decision
   * - M8
     - The power row was met by 4.5 uW on a logic count from the synthesised
       netlist, which has no clock tree. On the routed netlist the row read
       108 uW.
     - serious
     - The power bench runs the stock flow and reads the logic on its routed
       netlist with the SPEF and Icarus activity of that netlist. Clock gates
       and trees on the gated clocks only bring the logic from 56.7 to
       41.7 uW.
     - ``power``, ``power_design_point``, ``power_sleep_uw`` at tt
   * - M9
     - Sleep current and power were stated without their condition: the
       converter bench leaves clk_logic unloaded, and a load C adds about
       C x VDD x 12 MHz.
     - minor
     - README and datasheet state the condition.
     - reading
