Trim DAC and code width benches
===============================

Two benches measure the converter's static accuracy on transistors. The trim
bench runs one comparator with its trim DAC as a block and gives the trim step
and range. The codewidth bench searches six code transitions of ``adc_core``
and gives the widths of the codes below the mid-scale and the two
quarter-scale transitions. Both run at every corner of the signoff
configuration and print their figures in LSB of 18.75 mV.

Trim DAC bench
--------------

``benches/trim.sp`` is a plain deck with its script ``benches/trim_post.py``.
It holds four copies of one slice's comparator and trim DAC, with the trim
codes 0, 31, 32 and 63 set by kit tie cells. Each copy has its own ``bias``
block fed with 10 uA from the kit PMOS mirror of the bench fixture, so that
each trim DAC kicks its bias as it would alone. Each comparator is clocked
through a kit ``sg13g2_inv_4`` from the kit-buffered 200 MHz clock, and fires
on the falling clock edge. Its inputs sit on 480 fF ``cap_cmim`` loads, one
top plate's worth, driven through 1 kohm from vcm (0.7 V) plus a differential
level. Each output carries about 8 fF of ``cap_cmim``.

The threshold of each copy is found by a narrowing search in the deck's
control section. A run decides nine equal levels across a window, one every
two clock periods, the first at 94 ns once the bias has settled at every
corner. Each level is set 3 ns after the decision before it, so that a slow
decision near the threshold ends undisturbed, and the outputs are read 2.9 ns
after the falling clock edge. The next window spans the two levels around the first decision of 1,
widened a side by a quarter step and by 0.5 % of the threshold. The second
term covers the bias, which at slow_hot is still settling to that 0.5 % when
the first levels are decided, and so moves the large thresholds of codes 0
and 63 by more than a step between runs. The first window is -8 to +8 LSB, and five
runs bring the level step down to 0.0025 LSB (46 uV). Finer steps are not
used, because single decisions scatter by 20 to 50 uV at slow_hot. Each level
follows a decision forced to 0 by an input 1 LSB lower, because the comparator
with its trim DAC keeps a trace of its last decision of about 50 uV, which
otherwise makes the decisions alternate. The deck writes every level and both
outputs to ``trim_search.txt``. The script checks that each run of each code
brackets its threshold with a decision at every level, and takes the
threshold from the last run as the 50 % point of its decisions. The step is
then known to about 0.003 LSB, and the range to about 0.01 LSB.

========================= ===================================================
Figure                    Definition
========================= ===================================================
``step_lsb``              threshold at code 31 minus threshold at code 32,
                          in the polarity of the whole range
``range_lsb``             magnitude of threshold at code 0 minus threshold at
                          code 63
``range_sigmas``          half the range over the input pair's offset sigma
========================= ===================================================

The sequencer keeps a trim bit by the decision that code 0 gives, so either
polarity of the whole trim range works. The step is therefore signed by the
range: a negative ``step_lsb`` means that the most significant trim bit moves
the threshold against the other five, and the search can't converge through
it. The script also prints each threshold and the polarity that it found.

The offset sigma is computed, not simulated. It is the root sum of squares of
3.9 mV um over the square root of W L for each input device of
``circuits/comparator.sp`` (the lv NMOS mismatch of the kit), which gives
5.41 mV for the 8 um by 0.13 um pair.

The plan bounds the step to 0.055 to 0.12 LSB at every corner and asks for a
range of at least five sigmas. These are the plan's figures, not the
specification's.

Code width bench
----------------

``benches/codewidth.py`` is a command bench. It writes one deck a run that
includes the signoff header and cell netlist, the bench fixture,
``circuits/slice.sp`` and ``circuits/adc_core.sp``, runs ngspice on it in the
run folder, and reads the captured codes with the helpers of
``spenra/converter.py``. The deck is the conversion bench's: 50 ohm inputs
about vcm, the kit-buffered clock, the PMOS ibias mirror, a 2 ns supply ramp
and a dummy first conversion. Each later period converts one input, which
changes in track and is held through the falling clock edge. The bench checks
that the recorded inputs at the falling edges are the levels that it asked for.

Every trim is at code 32 in this bench. The trim search on the slices is not
built yet, so the widths include each comparator's offset at that code, and
the bench says so in its output.

The bench searches transitions 15, 16, 31, 32, 47 and 48 together. Each
window is the ideal transition +-1.5 LSB. The first run converts both ends of
every window, and the bench exits with an error unless the low end gives a
code below the transition and the high end a code at or above it. Each later
run converts the middle of every bracket still wider than 0.02 LSB, and
converts a middle shared by two brackets once. Every code narrows every
bracket, so the end of one window can halve its neighbour's. The bench stops
with an error if any two conversions give codes out of the order of their
inputs, or if the brackets are still open after 12 runs. A transition is the
middle of its final bracket.

===================== =======================================================
Figure                Definition
===================== =======================================================
``width_low_lsb``     transition 16 minus transition 15 (code 15)
``width_mid_lsb``     transition 32 minus transition 31 (code 31)
``width_high_lsb``    transition 48 minus transition 47 (code 47)
``gain``              (transition 48 minus transition 16) / 32 LSB
===================== =======================================================

The specification holds the three widths within 0.5 LSB of ideal. The gain
is printed for the plan's 3 % bound and gates nothing. The agreement of these
widths with the model is not printed, because the model is not built.

The first run converts 12 inputs and each later one at most 6, so a corner
costs the first run plus seven halvings from the 2 LSB that the window ends
leave, about 320 ns of transient in eight runs. At the 3.7 s of CPU for each
nanosecond that ``adc_core`` takes at typical, that is about 20 CPU minutes a
corner when every window brackets. A window that does not bracket stops the
bench after the first run, which takes 4.4 CPU minutes.

Results
-------

The figures below come from the schematic netlists in the whole ``signoff run``
of ``.ci/run`` on a fresh clone of commit 2c718eb, with the configuration's
``reltol=1e-3``. Thresholds are in mV of differential input.

========== ======== ======== ======== ======== ========== =========== ==============
Corner     Code 0   Code 31  Code 32  Code 63  step_lsb   range_lsb   range_sigmas
========== ======== ======== ======== ======== ========== =========== ==============
typical    +48.65   +1.17    -0.30    -47.90   0.0788     5.149       8.93
slow_hot   +43.07   +1.47    -0.60    -42.23   0.1105     4.549       7.89
slow_cold  +21.86   +0.80    -0.65    -21.78   0.0772     2.328       4.04
fast_cold  +45.76   +0.20    +0.20    -45.44   0.0000     4.864       8.43
fast_hot   none     none     none     none     none       none        none
========== ======== ======== ======== ======== ========== =========== ==============

Code 63 reads as a positive input at every corner where the bench ended. The
step meets the plan's bound at typical, slow_hot and slow_cold. At fast_cold
codes 31 and 32 give the same threshold, so bit 5 is worth no more than bits 0
to 4 together. At fast_hot the search lost the threshold of code 0 in its fifth
run and the bench printed no figure. The range falls short of five sigmas at
slow_cold.

The codewidth bench in the same run gave these figures, with every trim at
code 32. At slow_hot and slow_cold the conversions do not finish in the
window, and the bench stopped with no figure.

========== ================ ================ ================= =======
Corner     width_low_lsb    width_mid_lsb    width_high_lsb    gain
========== ================ ================ ================= =======
typical    1.8438           1.0156           0.4062            0.9873
fast_cold  2.0156           1.0000           0.2656            0.9531
fast_hot   2.4219           0.9844           0.0000            0.9297
========== ================ ================ ================= =======

Transition 16 sits high and transition 48 low, both by about 0.6 to 1.4 LSB,
which points at the residue that comparator 2 sees after the largest DAC step.
At typical the bench took 8 ngspice runs and 5.9 CPU minutes.
