Converter model
===============

The model (spenra/model.py) converts with the loop-unrolled algorithm on numbers that
block runs at the same corner supply, and gives the rows that a transient run of the
whole converter cannot reach: the largest \|DNL\| and the missing codes of 200
converters with mismatch, and the SNDR of 20 of them with noise and jitter. The model
bench (benches/model.py, ``make model``) makes the block runs and the model in one run
a corner, and the codewidth bench calls the same block runs for its agreement row.

Conversion
----------

The held differential input ``r1``, in LSB, meets comparator 1 at its threshold
``t1``. Each decision moves the residue by the bit's measured step, down on a 1 and up
on a 0, and the next comparator decides on what is left::

    b_k     = 1 if r_k > t_k + n_k else 0
    r_k+1   = r_k - D_k   if b_k = 1
              r_k + U_k   if b_k = 0            (k = 1 to 5)
    code    = sum of b_k 2^(6-k)                (k = 1 to 6)

``n_k`` is the comparator's noise, drawn afresh at every decision. ``D_k`` and ``U_k``
are the residue steps of bit k, each the sum of the two half steps, one on each top
plate. The mismatch of each half scales it by ``1 + e``, where ``e`` is drawn with a
sigma of 1 % over the root of the half's area in um2, the kit's cmim mismatch
coefficient (2.27 um units, 16 to 1 a half).

Trim search
-----------

Each comparator's threshold is its offset plus the trim DAC's shift at its code::

    t_k = o_k + T(c_k)

``o_k`` is drawn with the input pair's and latch's sigma, which the comparator's gate
areas and the latch referral of doc/trim_and_codewidth.rst give. The search follows the
sequencer exactly (doc/sequencer.rst): from the MSB, a step sets its bit, takes up to
eight decisions at zero input with noise, and keeps the bit when five of them give 0,
the decision of code 0. All six lanes step together, so a step lasts until the slowest
lane has five votes, and the model counts the wake in clock cycles from that.

A step switches trim units in all six lanes at once, their gates charge from the
shared nbias, and the unit current recovers over the following votes. The settling run
measures the unit current at each of the eight votes after a step of 96 unit gates
against its settled value, ``g_j``. For a step that switches ``n`` gates in all lanes
together, the trial's shift from the balance point (halfway between codes 31 and 32)
shrinks in proportion::

    t_k,j = o_k + T_bal + (T(trial) - T_bal) (1 - (1 - g_j) n / 96)

``n`` counts the trial bit's units and, when the bit before was cleared, that bit's
units, which move back to the other side.

``T(c)`` comes from the trim run as a sum about code 32, where both sides of the trim
DAC hold units::

    T(c) = T(32) + sum over bits 0 to 3 of b_i S_i + G(c >> 4)

``S_i`` is the shift of code ``32 + 2^i`` against code 32 and ``G`` the level of zero
to three 16-unit segments (code 8 less its bit 3, codes 16, 32 and 48). Codes 0 and 63
are taken as measured, and code 31 checks the sum: the run fails when it lies more
than a bit-0 step off.

Sampler and spectrum
--------------------

The sampler run holds 40 samples of a 95 MHz, 0.3 V sine on one side with the top
plate as integrated. A fit of the fundamental and its first four harmonics gives the
gain and, for each harmonic, its amplitude and phase against the fundamental. The two
sides cancel the even harmonics and keep the odd ones, which scale with the amplitude
to their order less one. The model's input is a -0.5 dBFS sine of 1949 cycles in 4096
samples, the prime count next to 95 MHz, sampled with 0.5 ps rms jitter. SNDR is the
power in the signal bin against the rest of the spectrum, DC aside.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - residue steps ``D_k``, ``U_k``
     - benches/model/weights.sp: the DAC on the top plates of both samplers (open), six
       slices in reset and the wire of adc_core, each bit decided in turn 2 ns apart
   * - trim shift ``T(c)``
     - spenra/trimcode.py: one comparator with its bias and trim DAC at eleven codes,
       bisected to 0.15 mV in one transient a halving
   * - offset sigma
     - the comparator's netlist and the latch referral
   * - noise sigma
     - spenra/noise.py: ``.noise`` of the comparator with ck high and its integration
       nodes held halfway through the window, over a window that ends when they have
       fallen by the gate-source voltage at which a latch NMOS carries 100 nA a square,
       then divided by the share ``f`` of its bias gm that the pair carries through that
       window
   * - sampler gain and harmonics
     - benches/sampler.sp, the sine record
   * - unit current after a step ``g_j``
     - benches/model/settling.sp: the bias with six comparators and trim DACs clocked at
       200 MHz, every lane stepping from code 32 to 48 1 ns after a rising edge; a unit
       replica on nbias, read as each integration starts

The noise sigma is an estimate from ``.noise``, since ngspice has no periodic noise
analysis. Referred to the input, the pair's own noise grows as ``1/sqrt(f)`` and the
trim DAC's as ``1/f``, and the run does not split them, so the model takes the second,
an upper bound (1.8 mV at typical in the CI run of d5f14bd, against 0.78 mV if all of
it were the pair's). It leaves out 1/f noise, which each wake's search takes up, the
latch's own noise after its NMOS turn on, and the sampled kT/C noise of the top plates.

The kit's mismatch library draws one error a cmim instance, scaled by the area of one
unit whatever its multiplier, so a mismatch run of the netlist gives a 16-unit half four
times the sigma that the model draws for 16 separate units.

What the model leaves out
-------------------------

- The settling's dependence on which lanes switch which units, beyond their count, and
  on the bias's own state at each step; the run measures one step of 96 gates from a
  settled bias. On transistors the offset runs left comparators beyond 1.5 LSB in two
  of ten samples, and the model's residual offsets are the figure to compare with them.
- The conversion memory that the conversion bench shows at the slow corners: a scratch
  run at slow_cold on the working tree after 02aba70 put the top plates 0.17 LSB apart
  for the same input after codes 31 and 32, and 0.4 LSB off after a full-scale step.
- The DAC's settling at the next comparator's clock, and the top-plate common mode's
  pull on each comparator's threshold. On transistors at typical codes 15 and 47 are
  1.25 and 0.75 LSB wide, where the model gives about 1.0, so the agreement row is
  open. The model's widths are in LSB at the top plates, and the sampler's gain (0.985
  at 95 MHz) is not divided out, which moves them by about 0.015 LSB.
- The reference's droop within a conversion, since the residue steps are settled steps.
- The mismatch of the trim units and of the clock switches, and a kickback shift
  between calibration and conversion, which fire the same comparators in the same
  order.
