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
     - The rule is |Vgs|, |Vgd| and |Vds| within 1.32 V.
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
     - Open. The capture rule needs a deadline for each comparator, so that the first
       one to miss it reads 1 and every later bit reads 0.
     - not built, listed as capture_deadlines in signoff/pending
   * - S3
     - An ideal vrefp hides the reference droop that the DAC's charge causes, worth up
       to half an LSB of width at code 47 with 2 pF of decoupling.
     - serious
     - Benches drive vrefp through 10 ohm and vcm through 100 ohm, and the core holds
       8 pF on vrefp and 2.7 pF on vcm. The model has no droop term yet.
     - every converter bench; the model is not built
   * - S4
     - Inputs 0.1 LSB from the ideal transition are 0.38 to 0.58 LSB from the real
       one under a 3 % gain error, so comparator 2 decides fast after the largest DAC
       step and the spare reads high.
     - moderate
     - Open. The conversion bench must first find each real threshold at the same
       corner and trims.
     - not built, listed as conversion_thresholds in signoff/pending
   * - S5
     - A boosted gate that rises while the top plate is still low puts up to 1.6 V from
       gate to drain on a shorting switch or on the sampler switch.
     - serious
     - Track starts only when the reset pulse has returned the DAC to rest, and the
       calibration driver lifts boost to about 0.75 vdd above vcm. The sampler's own
       devices still reach 1.40 V at fast_cold.
     - sampler bench at fast_cold; stress in the sine and wake benches is not measured
       yet, listed as boost_stress in signoff/pending
