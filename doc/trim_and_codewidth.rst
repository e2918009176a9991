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
block fed with 10 uA from the kit PMOS mirror of the bench fixture. Each
comparator is clocked through a kit ``sg13g2_inv_4`` and sits on two 480 fF
``cap_cmim`` plates, one top plate's worth, which a bench switch with a lifted
gate samples from 50 ohm sources at vcm (0.7 V) plus half the differential
level a side. Its outputs carry 15 fF on dp and dn and 8 fF on dpb and dnb.

Every transient runs the same history: a first decision at -4 LSB from 0.2 ns,
1.5 ns of reset from 1.0 ns, the level sampled from 1.1 ns, and the measured
decision on the clock edge at 2.5 ns, read at 4.45 ns. The threshold of each
copy is found by bisection in the deck's control section, ten halvings with
all four codes in one transient a halving. The windows are +-80 mV for codes 0
and 63 and +-10 mV for codes 31 and 32, so the last step is 0.16 mV
(0.008 LSB) and 0.02 mV (0.001 LSB). The deck writes every level and both
outputs to ``trim_search.txt``. The script stops unless every halving decided,
and takes each threshold halfway between the highest level decided 0 and the
lowest decided 1, which must lie above it.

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
the input pair's mismatch (3.9 mV um over the square root of W L for each device of
``circuits/comparator.sp``, the kit's lv NMOS coefficient) and the latch's, referred
to the input by the factors in ``spenra/tables.py``. Those factors were measured on an
earlier latch and have not been measured again on the present sizes.

The plan bounds the step to 0.055 to 0.12 LSB at every corner and asks for a
range of at least five sigmas. These are the plan's figures, not the
specification's.

Code width bench
----------------

``benches/codewidth.py`` is a command bench that runs one ngspice session on
``adc_core`` with the sequencer co-simulated. pd is released after the supply ramp,
and the sequencer searches the six trims as on any wake. Once valid has risen, the
bench reads the trim codes and converts at the same trims, so that the widths include
only the offset that the search leaves. The inputs come through 50 ohm and change in
track.

The bench searches transitions 15, 16, 31, 32, 47 and 48 together. Each window is the
ideal transition +-1.0 LSB. The first round converts both ends of every window, and
the bench exits with an error unless the low end gives a code below the transition and
the high end a code at or above it. Each later round converts the middle of every
bracket still wider than 0.04 LSB, and converts a middle shared by two brackets once.
Every code narrows every bracket, so the end of one window can halve its neighbour's.
The bench stops with an error if two conversions give codes out of the order of their
inputs, or if the brackets are still open after 12 rounds. A transition is the middle
of its final bracket.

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

A wake takes about 50 conversions and the search 42 more, and a conversion of the
whole converter costs about 20 CPU seconds, so a run takes 30 to 40 CPU minutes, over
the 20 allowed to one run.

Results
-------

The trim figures below come from the trim bench in the CI run of commit d5f14bd, with
the top two bits as three thermometer segments and one unit on each side always on.
Thresholds are in mV of differential input, and sigma is the computed offset sigma of
pair and latch.

========== ======== ======== ======== ======== ======== ========== =========== ==============
Corner     Code 0   Code 31  Code 32  Code 63  Sigma    step_lsb   range_lsb   range_sigmas
========== ======== ======== ======== ======== ======== ========== =========== ==============
typical    +64.30   +0.95    -0.95    -64.45   3.87     0.1010     6.867       16.63
slow_hot   +53.83   +0.69    -0.69    -53.98   4.26     0.0740     5.750       12.64
slow_cold  +77.58   +0.91    -0.95    -77.58   3.80     0.0990     8.275       20.43
fast_cold  +68.20   +1.10    -1.10    -68.20   3.71     0.1177     7.275       18.38
fast_hot   +54.61   +0.83    -0.83    -54.61   4.04     0.0885     5.825       13.51
========== ======== ======== ======== ======== ======== ========== =========== ==============

Before the always-on units, codes 0 and 63 sat about 24 mV inside the line of the other
codes at typical (+41.48 and -41.80 mV in the run of b9b3c6b), because the empty side's
drain node floated (doc/failures.rst). The model's trim run in the same CI run measures eleven
codes, and at typical bits 0 to 3 move the threshold by -1.90, -3.66, -7.47 and -15.09 mV
against code 32, each within 0.4 mV of twice the one below (doc/model.rst).

Code 63 reads as a positive input at every corner. The step meets the plan's bound at
every corner, with fast_cold at its upper edge. The mismatch run, which shows
monotonicity under mismatch, has not been run on these sizes.
