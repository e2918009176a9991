# Spenra

Spenra is a 6-bit, 200 MS/s loop-unrolled asynchronous SAR ADC hard macro in IHP
SG13G2, one slice of the interleaved receiver ADC of an automotive Ethernet PHY. Two
bootstrapped switches sample a 1.2 Vppd differential input on the top plates of a
binary cap_cmim DAC. Six StrongARM comparators sit on those top plates, one for each
bit, and fire each other through ready cells, so no SAR logic sits in the loop. The
buffered decision of comparator k drives the bottom plates of DAC bit k directly.
Every comparator carries a 6-bit current-steering trim that a SystemVerilog sequencer
searches on every wake from power-down, with the top plates shorted to the conversion
common mode.

```
 vinp --[sampler]--+                 vcm --[shorting switches, in every slice]--+
 vinn --[sampler]--+-- topp, topn -----------------------------------------------+
                   |                                                             |
                [ dac ] <-- dp1/dn1 .. dp5/dn5 -- [slice 1]-rdy-[slice 2]- .. -[slice 6]
                   ^ hold                          slice = comparator, trim DAC,
 clk --[pd gate, clock and reset, cal gate driver]--> ck1, rst, boost   shorting switches, ready cell
 ibias --[bias]-- nbias --> trim DACs          six bits --> [code register] --> dout[5:0]
 pd --> pd gate, bias, sequencer reset         dout --> [sequencer] --> trim[35:0], cal, hold, valid
```

This is the second cut of the circuit. The chain was rebuilt for the slow_cold
budget: comparator 1 fires from the switch gates once the samplers (or, in
calibration, the shorting switches) are off, each ready cell is a double
pass-transistor XNOR on the comparator's buffered outputs with an RS reset and its own
clock driver, the DAC's predrivers have a fan-out of about four with hold gating on
shared rails, the DAC rests while the samplers track, and the code register reads
each comparator against a deadline. The converter meets its spare, wake time and
first-code error at typical. At slow_cold the chain is still up to 0.3 ns longer than
the window, the sampler misses its time constant at the slow corners and its
stress limit at fast_cold, and one conversion of the whole converter costs about 30
CPU seconds, so the wake, offset and codewidth benches do not finish inside a
bench's time. signoff/pending lists every open row and part with its reason.

## Results

Figures come from the schematic netlists (the slice is not drawn yet), from single
benches run with `signoff sim` on the circuits of this revision.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| conversion_spare | at least 0.4 ns | 1.19 ns | typical | conversion bench at typical | met there |
| conversion_spare | at least 0.4 ns | negative: the sixth decision misses the capture | slow_cold | scratch run of five conversions | open |
| wake_time | at most 600 ns | 237 ns | typical | wake bench at typical | met there |
| function_corners | at most 1 LSB | 1 LSB, trims all at 31 after the search | typical | wake bench at typical | met there |
| function_typical | at most 1.0 LSB | 0.55 LSB | typical | sine bench | met |
| power | at most 2.0 mW | 1.45 mW | typical | sine bench | met |
| powerdown_current | at most 3 uA | 10.9 uA, sum of the blocks | fast_hot | leakage bench | open |
| residual_offset, code widths | | not measured, the benches do not finish in 20 minutes | | | open |
| dnl, missing_codes, sndr, model_agreement | | model not built | | | open |

The project's own rows hold the plan's block budgets. The trim step is 0.074 to 0.120
LSB and the range 8.9 to 15.3 sigmas over the five corners
(doc/trim_and_codewidth.rst). The bias passes 9.83 to 10.24 uA through its path and
settles to within 1 % at 40 ns at every corner but slow_hot (3.46 %). The capture
block gives the deadline rule's code in all four directed cases at every corner.

At typical the conversion bench's stage table gives a start of 258 ps, decisions of
215 to 220 ps at 0.1 LSB, ready delays of 250 ps for bit 1 (with its settling replica)
and 157 to 163 ps for the others, and transition 32 at -0.10 LSB and transitions 48,
40, 36, 34 and 33 at 15.95, 8.12, 3.95, 1.90 and 0.82 LSB. The top
plates are still 0.3 to 0.6 LSB from their settled value at the next clock after bit
1, and their common mode falls from 0.66 V to 0.47 V through a conversion.

## Sign-off

The project needs the `signoff` command, installed on the machine, which judges every
row of signoff/spenra.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

| Command | What it does |
|---|---|
| `make wake` | a wake from power-down and the first eight codes at typical, with the sequencer co-simulated |
| `make check` | the Python tests, the tables and `signoff run signoff/spenra.toml`, then prints signoff/pending |
| `make conversion`, `make sine`, `make powerdown` | one bench at its corner |
| `make offset`, `make codewidth` | the mismatch run and the transition benches |
| `make logic` | the sequencer's Icarus bench and reset test, and the ORFS flow |
| `make tables` | the gm/ID and comparator-delay tables and doc/plots/gmid.png |

The tools are the machine's own: ngspice 45 with the kit's OSDI models, Icarus
Verilog (benches/icarus.py finds the one whose version matches the libvvp that
ngspice's d_cosim loads, and the Makefile fails clearly without it),
OpenROAD-flow-scripts in $FLOW_HOME and the kit in $PDK_ROOT/ihp-sg13g2. `.ci/run`
installs pytest, numpy and matplotlib from PyPI and calls `make check`.

## Benches

CPU time of one run, from the single runs named above.

| Bench | Deck or script | Corners | CPU a run |
|---|---|---|---|
| conversion | benches/conversion.py, a threshold search of 44 conversions at a 50 ps step, then 14 timed conversions at 10 ps | all | 25.9 min at typical |
| wake | benches/wake.py with the sequencer in Icarus, until eight valid codes | all | 23.0 min at typical (55 conversions) |
| sine | benches/sine.sp, 40 conversions of a -0.5 dBFS 95 MHz sine | typical | 14.9 min |
| offset | benches/offset.py with the sequencer, search then an adaptive readout | slow_hot, fast_cold, 6 samples | over its 20 minutes |
| codewidth | benches/codewidth.py, trim search then bisection of six transitions | all | over its 20 minutes |
| trim | benches/trim.sp, one comparator with its trim DAC at four codes | all | 1 to 2 min |
| capture, ready, dac, comparator, start, sampler, bias, leakage | block benches | all | 1 to 5 min |
| logic, flow | Icarus, and ORFS on sg13g2_stdcell | one | under 3 min |

A conversion of the whole converter costs about 30 CPU seconds at a 50 ps step, about
twice the first cut's, because the trim DACs, the kit flops of the capture block and
the wider devices add up to about 1900 transistors. The wake, offset and codewidth
runs are therefore far above the 20 CPU minutes that a run may take.

## Documents

- doc/design_review.rst, the review of the plan and how each finding is covered.
- doc/failures.rst, the design failures met while bringing the circuit up.
- doc/sequencer.rst, the sequencer's ports, wake sequence and flow.
- doc/trim_and_codewidth.rst, the trim and codewidth benches and the trim figures.
