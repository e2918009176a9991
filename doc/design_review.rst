Design review
=============

The plan was reviewed before design work by readings that had only the requirements
and the plan, each hunting one kind of failure: ordinary operation, limits and mode
changes, and the budgets. A second reading of the plan and the specification later
added the cases S1 to S5. Each case below was worked by hand against the plan. The
last column names the bench or run that covers it in this project, and the status of
that coverage in the first-cut circuit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Series switches between the top plates and the comparators are nearly off at
       slow_cold (vcm 0.6 V, 1.08 V), so comparator 2 sees under half of the 0.3 V
       step when it fires.
     - serious
     - No series switches. The comparators sit on the top plates, and calibration
       goes through the top plates (R2).
     - conversion bench at slow_cold, transitions 48, 34 and 33 at +-0.1 LSB
   * - R2
     - Trims found with the inputs held at vcm miss the pedestal and the kicks of the
       comparators fired before, 25 to 70 mV of common mode, which leaves a trimmed
       comparator 0.2 to 0.44 LSB off.
     - serious
     - In calibration the samplers stay open, boosted NMOS shorting switches in each
       slice sample vcm on the top plates, hold keeps the DAC at rest, and the
       comparators fire in their chain as in conversion.
     - offset bench, 6 mismatch samples at slow_hot and fast_cold
   * - R3
     - Keeping a trim bit when the majority reads 1 sends every comparator with a
       positive offset to code 63.
     - serious
     - A bit is kept when the majority equals the decision that code 0 gives (0, by
       the trim DAC's wiring), and cleared otherwise.
     - logic bench, offsets of +0.5 and -0.5 LSB in every lane with both polarities
   * - R4
     - Six near-zero decisions in the last search step end past the capture, so the
       last comparator's vote is forced.
     - serious
     - In calibration each ready cell also fires the next comparator 0.4 ns after its
       own comparator's clock.
     - offset bench prints the last step's sixth decision time
   * - R5
     - An ideal bias current source charges the open ibias pin until a junction
       conducts, and its 10 uA lands in the power-down figure.
     - serious
     - Every bench feeds ibias from a kit PMOS mirror, and the macro opens the path
       with an NMOS.
     - powerdown bench prints v(ibias) and the pin current
   * - R6
     - A kit buffer ahead of the pd gate toggles 8 to 10 fF, 2.1 to 2.6 uA at
       fast_hot.
     - serious
     - The pd gate is the first cell on clk.
     - powerdown bench, clock running and held, difference printed
   * - R7
     - Top-plate parasitics overflow 34 Cu at Cu of 2 fF, so full scale shrinks and
       the test sine clips.
     - moderate
     - Cu of about 5 fF, fixed capacitor sized so that Ct is 96 Cu.
     - codewidth bench prints the gain from transitions 16 and 48
   * - R8
     - The CPU table left out the wake inside the sine bench, the codewidth search and
       the faults.
     - moderate
     - The sine bench converts with trims at code 32 and no wake, and the circuit
       faults print the model's figures at typical.
     - README, CPU time of each bench at typical
   * - R9
     - Eight votes can tie 4:4.
     - minor
     - A step ends at five equal votes or after eight codes, and a tie clears the bit.
     - logic bench, 4:4 patterns
   * - R10
     - 31.5 steps of 0.05 LSB cover less than five sigmas of offset.
     - minor
     - Step floor 0.055 LSB and input pair W L of at least 1.0 um2.
     - trim bench, step and range at every corner
   * - R11
     - A stress rule written between any two terminals is broken gate to bulk by every
       bootstrapped switch.
     - minor
     - The rule is \|Vgs\|, \|Vgd\| and \|Vds\| within 1.32 V.
     - sampler bench prints the largest of each at fast_cold
   * - R12
     - and2_1 and the flop's setup use 0.29 ns of the 0.4 ns spare.
     - minor
     - Capture gate and setup budgeted at 0.3 ns inside the spare.
     - conversion bench checks every code

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A transition search confined to +-0.25 LSB of the ideal place reports widths
       between 0.5 and 1.5 LSB whatever the converter does, so the code-width rows
       can't fail.
     - serious
     - The codewidth bench searches +-1.5 LSB around each transition and fails when
       the two ends of a window do not fall on both sides of it.
     - codewidth bench
   * - S2
     - A comparator that decides 0 just before the capture, after the ones it fired
       have decided 1, leaves a code 3 LSB or more below the transition, because the
       unfired bits read 0.
     - serious
     - Comparators 1 to 4 each have a deadline, two kit delay cells after their clock.
       A late flag is set when the next clock has not risen by then, and the first
       late comparator reads 1 and every later bit 0.
     - capture bench, four directed cases at every corner (capture_deadlines)
   * - S3
     - An ideal vrefp hides the reference droop that the DAC's charge causes, worth up
       to half an LSB of width at code 47 with 2 pF of decoupling.
     - serious
     - Benches drive vrefp through 10 ohm and vcm through 100 ohm, and the core holds
       8 pF on vrefp and 2.7 pF on vcm. The model's residue steps are settled steps,
       so it carries no droop.
     - every converter bench
   * - S4
     - Inputs 0.1 LSB from the ideal transition are 0.38 to 0.58 LSB from the real
       one under a 3 % gain error, so comparator 2 decides fast after the largest DAC
       step and the spare reads high.
     - moderate
     - The conversion bench first bisects each threshold at the same corner and
       trims, then converts 0.1 LSB either side of it.
     - conversion bench
   * - S5
     - A boosted gate that rises while the top plate is still low puts up to 1.6 V from
       gate to drain on a shorting switch or on the sampler switch.
     - serious
     - Track starts only when the reset pulse has returned the DAC to rest, and the
       calibration driver lifts boost to about 0.75 vdd above vcm. The sampler's own
       devices still reach 1.40 V at fast_cold.
     - sampler bench at fast_cold; stress in the sine and wake benches is not measured
       yet, listed as boost_stress in signoff/pending

Review of the first-cut circuit
-------------------------------

The first-cut converter was read against the specification and its own runs. The
findings C1 to C14 below carry the failing case that was measured on the first cut, and
D1 to D6 the faults that a further reading found in the budgets that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow_cold only four of the six decisions finish before clk rises. ck1 comes
       0.61 ns after clk falls, comparator 1 takes 0.70 ns at 0.1 LSB and each ready
       cell 0.30 to 0.37 ns.
     - serious
     - A budget at slow_cold on the schematic with wire loads: start 0.30 ns, each
       decision 0.25 ns at 1 LSB and 0.45 ns at 0.1 LSB, each ready 0.15 ns (0.22 ns
       for bit 1). Comparator lengths from a latch sweep with the slice's loads.
     - conversion bench, stage table at every corner
   * - C2
     - ck1 comes from a delay chain that races the sampler's turn-off and loses it by
       tens of picoseconds.
     - serious
     - ck1 fires from the switch gates (the samplers in conversion, the shorting
       switches in calibration), and rst clears on the same signal.
     - start bench, turn-off to ck1 at every corner
   * - C3
     - Bit 1 is 2.3 to 3.9 LSB from its settled value when comparator 2 integrates.
     - serious
     - Predrivers of fan-out four, hold gating out of the stacks, both halves switched
       together, and ck2 gated by a replica of the bit-1 driver.
     - conversion bench, settling at each next clock; dac bench
   * - C4
     - The ibias path passes 3.05 uA at slow_cold, and nbias is half way after the
       40 ns bias wait.
     - serious
     - A transmission-gate path switch, and a timed boost of the mirror during the
       bias wait.
     - bias bench (bias_path_current, bias_settle); wake bench prints nbias
   * - C5
     - The trim step at the 31 to 32 carry is 0.000 LSB at fast_cold.
     - serious
     - Identical units a bit, the top two bits as three thermometer segments of 16
       units, the integration nodes loaded only by the two clock switches.
     - trim bench (trim_step, trim_range); offset bench
   * - C6
     - The ready cell is an and-or-invert gate with a reset pulse, and drives the
       next clock unbuffered.
     - serious
     - A double pass-transistor XNOR on the comparator's own buffered outputs and their
       complements, an RS reset, and an 8 um clock driver in every cell.
     - ready bench, including both outputs sagging together
   * - C7
     - The wake figure times valid, and reads met at slow corners whose first codes
       are 4 and 6 LSB wrong.
     - serious
     - The wake time runs to the first valid code within 1 LSB of the input.
     - wake bench
   * - C8
     - The whole run costs 373 to 784 CPU minutes.
     - serious
     - Runs end once their figure is known, one session searches and then times, and
       the bridges have picosecond delays.
     - README, CPU time of each bench
   * - C9
     - The 50 ps step moves single spares by tens of picoseconds.
     - moderate
     - The timed conversions run at a 10 ps step.
     - conversion bench at slow_cold with the step quartered
   * - C10
     - The top-plate common mode falls 150 mV through a conversion.
     - moderate
     - Both DAC halves switched together; the kick is open.
     - conversion bench, common mode at each clock
   * - C11
     - The co-simulation bridges add an ideal 1 ns delay.
     - moderate
     - Bridge delays of 5 ps, so that the kit buffers set the edges.
     - wake and offset benches
   * - C12
     - The post scripts' figures have no tests.
     - moderate
     - The figure code is in the measurement package with its tests.
     - pytest
   * - C13
     - Documents disagree with the run and with each other.
     - minor
     - Each figure is quoted once with its run.
     - the next review
   * - C14
     - The Makefile and CI name this machine's Icarus.
     - minor
     - benches/icarus.py finds the Icarus that matches ngspice's d_cosim library and
       fails clearly without it.
     - .ci/run
   * - D1
     - The comparator budget needs a time constant that no table shows, and the XNOR
       would load the latch again.
     - serious
     - Latch length from a sweep with the slice's loads, the comparator's own buffers
       give both polarities, and the offset covers pair and latch together.
     - comparator bench and delay table
   * - D2
     - The 16 Cu step cannot settle inside a 0.15 ns ready.
     - serious
     - Bit 1's ready may take 0.22 ns, and a replica of its driver gates ck2.
     - conversion bench, settling at ck2
   * - D3
     - In calibration no sampler turns off, so ck1 has no trigger.
     - serious
     - ck1 fires once the switches that sampled are off, in both modes.
     - start bench, both modes
   * - D4
     - With hold high and cal low, six near-zero decisions run past the window.
     - moderate
     - The fallback is enabled whenever hold is high, with its delay set at slow_cold.
     - ready bench (fallback); offset bench
   * - D5
     - The CPU cap cannot close with the locked mismatch run.
     - serious
     - 360 CPU minutes in all and 20 for one run.
     - README, CPU time of each bench
   * - D6
     - The sequencer's clock tree switches through conversion, about 1 mW at typical.
     - serious
     - The kit's latch gate clocks the registers only during the search.
     - sine bench, power row; logic bench

Review of the power switch
--------------------------

The power block, which switches every block but the bias off in power-down, was read
by a reviewer with no part in it, who had the specification, the changed top level and
the block netlists, and who checked its cases in scratch ngspice decks of the core. P1
to P3 are what it found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At 0.1 LSB above mid-scale with trims at 32, the sixth decision comes 32 ps
       later at ss, -40 C, 1.08 V and 25 ps later at ss, 125 C, 1.08 V than without
       the switch, since vddcore averages 1.077 V with a low of 1.072 V in each
       conversion; the spare, already short, falls from 0.242 to 0.210 ns.
     - moderate
     - None. A wider switch gains about 6 ps for each 0.5 uA of leakage, and the
       spare misses by 0.1 to 0.25 ns with or without it. The cost is recorded.
     - conversion bench, slow corners
   * - P2
     - The wake had been run at three corners only. The register's reset ends 20 ns
       after vddcore passes half of vdd at ss, 125 C and 6.6 ns at ff, -40 C, and
       the inrush is 24.5 mA at ff, -40 C, outside the ranges first given.
     - minor
     - The ranges are given as measured, and the wake runs at every corner.
     - wake bench, every corner
   * - P3
     - The bias bench fed its trim DACs from vdd, while in the macro they come up
       with vddcore; nbias at the end of the bias wait at slow_cold was -1.53 % from
       final in the macro and -1.38 % in the old core.
     - minor
     - The bias bench feeds its slices through the power block.
     - bias bench, every corner

The same reading found no junction that forward-biases while vddcore is at 0 V
(nbias reaches the trim DACs' PMOS diffusions, but it is clamped in power-down and
leads vddcore by at most 0.5 V at wake, under 0.03 uA), the clamp and switch overlap
small (0.19 mA at wake, 1.3 mA at entry), pd glitches of 1 to 5 ns harmless, and
vrefcore at 99 % by 22 to 29 ns after a release. It did not check the switch's wiring
resistance, Monte Carlo, ESD or latch-up.

Coverage status
---------------

The status below is that of the circuits in this revision, from the single runs named
in the README and the block benches.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Id
     - Status
   * - R1, R2, R3, R9
     - Built. R3 and R9 pass the logic bench. R1 and R2 are covered by the wake
       bench at every corner and the offset bench's mismatch run.
   * - R4, D4
     - Built (the fallback is enabled while hold is high). In the run of
       benches/long.toml at 89f775b the offset bench puts the latest sixth decision
       of each run 2.93 to 3.11 ns after the falling edge at slow_hot and 1.18 to
       1.28 ns at fast_cold.
   * - R5, R6
     - Built. With every block but the bias behind a power switch the powerdown
       bench gives 1.46 uA at fast_hot, and 1.40 uA with the clock held.
   * - R7
     - Changed. The unit capacitor is 2.27 um square (8.1 fF) with no fixed
       capacitor; the six clock-to-plate capacitors take the place of the fixed
       part.
   * - R8, C8, D5
     - Open. At ce1adc2 the CI configuration's runs took 121 minutes and the
       conversion, offset and codewidth benches, which run outside CI from
       benches/long.toml, 422. The wake runs take 14.5 to 17.5 minutes, but the slow
       corners' conversion runs, one offset sample and three codewidth runs exceed
       20 minutes.
   * - R10, C5
     - Met at every corner in the trim bench with the top two bits as three
       thermometer segments. The mismatch run that shows monotonicity has not been
       run.
   * - R11, S5
     - The sampler rows are open at fast_cold (1.52 V). Stress in the sine and wake
       benches is not measured.
   * - R12, S2
     - Built. The capture bench passes its four cases at every corner.
   * - S1, S3
     - Built. The codewidth bench gives the widths at four corners; at slow_hot its
       window check stops it.
   * - S4
     - Built. The conversion bench found all six thresholds at typical and the fast
       corners; at the slow corners two searches did not close.
   * - C1, D1
     - Open. Met at typical and the fast corners (1.52 to 2.14 ns of spare); at the
       slow corners the stage table leaves 0.26 and 0.30 ns, short mostly in the start
       (0.42 ns) and bit 1's ready (0.35 ns).
   * - C2, D3
     - Built. The start bench shows ck1 after the turn-off at every corner, but the
       start is 0.41 ns at slow_cold (0.42 ns in the whole converter).
   * - C3, D2
     - Open. The dac bench reads bit 2 1.0 to 1.8 LSB from its step at ck3 while the
       whole converter at slow_cold reads 0.08 to 0.25 LSB; the plates take up to
       0.98 ns to return to rest, which leaves a memory at the slow corners.
   * - C4
     - Open. The path passes at least 9.83 uA at every corner, but nbias is within 1 %
       of final at 40 ns only at typical and the fast corners (2.32 % at slow_hot).
   * - C6
     - Built. The ready bench shows that two sagging outputs do not fire the next
       clock at every corner. The ready delay at slow_cold is 0.17 ns in the block
       bench and 0.21 to 0.23 ns in the whole converter (0.35 ns for bit 1).
   * - C7
     - Met. The wake bench times the first valid code within 1 LSB: 237 to 252 ns,
       and the first eight codes within 1 LSB, at every corner.
   * - C9
     - Done at slow_cold in a scratch run of two conversions: quartering the step
       from 10 ps to 2.5 ps moved each spare by 6 ps (0.313 to 0.319 ns and 0.336 to
       0.342 ns).
   * - C10
     - Built. A 16 fF capacitor from each comparator's clock to each top plate holds
       the common mode within +13 mV (slow_cold) and -33 mV (fast_hot) of its value
       at ck1 in scratch runs of the whole converter.
   * - C11
     - Built (5 ps bridge delays).
   * - C12
     - Built. The sampler's figure code moved into spenra/sampler.py with its tests.
   * - C13, C14
     - Built.

Review of the model
-------------------

The model, its block runs and its two circuit faults were read by a reviewer with no
part in them, who had the specification, the sequencer, the kit's mismatch library and
the code, rebuilt the search cycle by cycle from the sequencer's RTL (3000 random cases
agreed), and ran single-line changes of the model against its tests. M1 to M7 are what
it found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model set each trim step at once, so its residual offsets stayed within
       0.17 LSB, while the transistor offset runs left comparators beyond 1.5 LSB;
       one residual of 1.5 LSB gives a \|DNL\| of 1.44 LSB and 4 missing codes.
     - serious
     - A settling run measures the unit current after a step, and the search scales
       the trial's shift with it. The residuals now reach 0.35 LSB, still short of
       the transistors', which is listed (model_trim_settling).
     - model bench, every corner
   * - M2
     - The weights were read as the size of each step, so a bit whose plates moved
       against its decision passed as a right one (28 missing codes hidden).
     - serious
     - A 1 must take the top-plate difference down and a 0 up, and a step the other
       way is kept negative.
     - model tests, a reversed bit
   * - M3
     - The noise was divided by the root of the pair's share of its bias gm, right
       for the pair's own noise but not for the trim DAC's, which is 30 to 50 % of
       the total.
     - moderate
     - The model takes the upper bound, all of it divided by the share, and states
       both.
     - model bench prints both figures
   * - M4
     - The model's widths are in LSB at the top plates, the transistors' at the input.
     - moderate
     - Stated; the sampler's gain moves them by about 0.015 LSB.
     - doc/model.rst
   * - M5
     - Doubled mismatch, jitter or noise, a kept 4:4 tie and the fastest lane setting
       the step passed the tests.
     - moderate
     - Known-answer tests of the capacitor errors' sigma, the jitter-limited SNR, a
       tie with lanes of unequal length, and a harmonic round trip.
     - model tests
   * - M6
     - Code 31's check of the trim sum was printed and never judged.
     - minor
     - The run fails when code 31 lies more than a bit-0 step off the sum.
     - trim characteristic tests
   * - M7
     - A repeated line in the weights file was taken silently, and comments and the
       failure note described the trim ends before the always-on units.
     - minor
     - Repeats are refused, and the text is mended.
     - model tests
